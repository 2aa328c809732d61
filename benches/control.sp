* havloop control bench, clock to the enables and to the data-latch clock

* supplies
VDD vdd 0 {vdd}

* clock, 50 MHz, rising at 1 ns and 21 ns
VCLK clk_source 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
XCLK clk clk_source vdd 0 sg13g2_buf_4

* latched WE, low for the read at 1 ns and high for the write at 21 ns
VWE we_source 0 pwl(0 0 14n 0 14.05n {vdd})
XWE wel we_source vdd 0 sg13g2_buf_1
XSLEEP sleepl vdd 0 sg13g2_tielo

XDUT clk wel sleepl clki clkb clkd clkdb ren wen vdd 0 control

* address and WE latches on CLKI and CLKB, 5 of each gate pair
XLAP vdd clki vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=5
XLAN 0 clki 0 0 sg13_lv_nmos w=0.75u l=0.13u ng=5
XLBN 0 clkb 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=5
XLBP vdd clkb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=5

* read and write selects of 16 wordline drivers
XRENP vdd ren vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=16
XRENN 0 ren 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=16
XWENP vdd wen vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=16
XWENN 0 wen 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=16

* data and SLEEP latches on CLKD and CLKDB, 17 of each gate pair
XLDP vdd clkd vdd vdd sg13_lv_pmos w=10.2u l=0.13u ng=17
XLDN 0 clkd 0 0 sg13_lv_nmos w=2.55u l=0.13u ng=17
XLDBN 0 clkdb 0 0 sg13_lv_nmos w=5.1u l=0.13u ng=17
XLDBP vdd clkdb vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=17

* bitline holds of 16 read receivers on CLKDB
XHOLD 0 clkdb 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16

.tran 10p 36n
.save v(clk) v(wel) v(ren) v(wen) v(clkd) v(clkdb) v(clki) v(xdut.rw)

* read cycle: CLK rising to REN
.meas tran ren_rise trig v(clk) val='vdd/2' rise=1 targ v(ren) val='vdd/2' rise=1
.meas tran ren_ns param='ren_rise * 1e9'

* write cycle: CLK rising to WEN, CLK falling to WEN and to CLKD
.meas tran wen_rise trig v(clk) val='vdd/2' td=20n rise=1 targ v(wen) val='vdd/2' td=20n rise=1
.meas tran wen_ns param='wen_rise * 1e9'
.meas tran wen_fall trig v(clk) val='vdd/2' td=20n fall=1 targ v(wen) val='vdd/2' td=20n fall=1
.meas tran wen_fall_ns param='wen_fall * 1e9'
.meas tran clkd_fall trig v(clk) val='vdd/2' td=20n fall=1 targ v(clkd) val='vdd/2' td=20n fall=1
.meas tran clkd_fall_ns param='clkd_fall * 1e9'

* Estimate when the far write wordline has fallen: WEN's fall, then the replica
* of the driver and wordline from CLKI at half supply to RW at 10 %.
.meas tran replica_fall trig v(clki) val='vdd/2' td=20n fall=1 targ v(xdut.rw) val='0.1 * vdd' td=20n fall=1
.meas tran wordline_fall_ns param='(wen_fall + replica_fall) * 1e9'
.meas tran clkd_margin_ns param='clkd_fall_ns - wordline_fall_ns'

.end
