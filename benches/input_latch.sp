* havloop input latch bench

* supplies
VDD vdd 0 {vdd}

* clock held low, so the latch is open; CLKB from the same kind of buffer
XTIELO low vdd 0 sg13g2_tielo
XTIEHI high vdd 0 sg13g2_tiehi
XCLK clk low vdd 0 sg13g2_buf_4
XCLKB clkb high vdd 0 sg13g2_buf_4

* D from a kit buffer, rising at 1 ns and falling at 4 ns
VD d_in 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
XD d d_in vdd 0 sg13g2_buf_1

XLATCH d q clk clkb vdd 0 input_latch

* Q drives address bit 0 of the decoder: its complement inverter and the
* true inputs of two predecoder NAND2 gates
XLIP qb q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLIN qb q 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
XLAP n1 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XLAN n1 q s1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XLBP n2 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XLBN n2 q s2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XLAS s1 high 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XLBS s2 high 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1

.save v(d) v(q)
.tran 5p 7n

* D at half supply to Q at half supply, both edges
.meas tran rise_time trig v(d) val='vdd/2' rise=1 targ v(q) val='vdd/2' rise=1
.meas tran fall_time trig v(d) val='vdd/2' fall=1 targ v(q) val='vdd/2' fall=1
.meas tran d_to_q_ns param='max(rise_time, fall_time) * 1e9'
.meas tran rise_ns param='rise_time * 1e9'
.meas tran fall_ns param='fall_time * 1e9'

.end
