* havloop read receiver bench, far cell of the extracted array

* supplies
VDD vdd 0 {vdd}

* read wordline pair of row 15, each through a kit buffer
VRD read_in 0 PWL(0 0 0.3n 0 0.35n {vdd})
VRDB read_in_b 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)
XDRV rwl15 read_in vdd 0 sg13g2_buf_8
XDRVB rwlb15 read_in_b vdd 0 sg13g2_buf_8

* read enable high from before the wordline until 2.3 ns
VREN ren_in 0 PWL(0 0 0.2n 0 0.25n {vdd} 2.3n {vdd} 2.35n 0)
XREN ren ren_in vdd 0 sg13g2_buf_2

* awake, bitline holds released
XTHOLD hold vdd 0 sg13g2_tielo
XTSLEEP sleep vdd 0 sg13g2_tielo

* Column 15 reads the 1 of X15_15 onto RBL15 from 0 V. Column 14 reads the 0 of
* X15_14 onto RBL14, which the macro holds low between reads, so its output
* latch holds the 1 of an earlier read and Q14 falls once REN opens the latch.
* Each Q drives a kit buffer.
XRX15 rbl15 ren hold sleep q15 vdd 0 read_receiver
XRX14 rbl14 ren hold sleep q14 vdd 0 read_receiver
XQ15 q15_load q15 vdd 0 sg13g2_buf_1
XQ14 q14_load q14 vdd 0 sg13g2_buf_1

* the array, idle wordlines off, every write bitline and the unread read
* bitlines at 0 V
XARRAY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd rwlb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 rbl14 rbl15 vdd vdd 0 array

* receivers holding the opposite of what they read
.ic v(rbl15)=0 v(xrx15.y)={vdd} v(xrx15.z)={vdd} v(xrx15.zb)=0 v(xrx15.w)={vdd} v(q15)=0
.ic v(rbl14)=0 v(xrx14.y)={vdd} v(xrx14.z)=0 v(xrx14.zb)={vdd} v(xrx14.w)=0 v(q14)={vdd}

* stored data, X15_15 at 1 and every other cell at 0
* (benches/include/far_cell_preset.sp, typed out by circuits/generate.py)
.include include/far_cell_preset.sp

.tran 10p 3.5n
.save v(ren) v(rwl15) v(rbl15) v(rbl14) v(q15) v(q14)

* read of 1 from RBL at half supply, read of 0 from REN at half supply, to Q at half supply
.meas tran read1_time trig v(rbl15) val='vdd/2' rise=1 targ v(q15) val='vdd/2' rise=1
.meas tran read0_time trig v(ren) val='vdd/2' rise=1 targ v(q14) val='vdd/2' fall=1
.meas tran read_ns param='max(read1_time, read0_time) * 1e9'

.end
