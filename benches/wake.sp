* havloop wake bench
.include ../circuits/havloop.sp

* release lead, SLEEP falling at the pin to the read edge
* The shortest lead that still wakes the macro for that edge is about 0.1 ns (ss at
* -20 C, fs at 85 C), so 0.5 ns is the worst legal phase.
.param lead=0.5n

* supplies, with 1 TOhm from every node to ground, so the operating point
* converges at ss and -20 C
VDD vdd 0 {vdd}
VRET vret 0 {vret}
.options rshunt=1e12 klu

* clock, 50 MHz, rising at 5 ns and every 20 ns after
VCLK clkin 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
XCLK clk clkin vdd 0 sg13g2_buf_4

* Launch flops, reset to a read of row 0. The cycles from 5 ns are: read row 0,
* which row 0's preset 0x0000 answers, write 0xFFFF to row 15, three cycles
* asleep, read row 15.
VRESET reset 0 pwl 0 0 2n 0 2.05n {vdd}
VA anext 0 {vdd}
VWE wenext 0 pwl 0 {vdd} 15n {vdd} 15.05n 0
VD dnext 0 {vdd}
XFA a clk anext reset vdd 0 sg13g2_dfrbpq_1
XFWE we clk wenext reset vdd 0 sg13g2_dfrbpq_1
XFD d clk dnext reset vdd 0 sg13g2_dfrbpq_1

* SLEEP flop on its own launch clock, rising about 0.1 ns after the macro sees CLK fall
* at 35 ns, at the end of the write of row 15, and falling lead before it sees CLK rise
* at 105 ns
* The edges are early by the flop's clock-to-Q less the clock buffer delay (67 ps at tt).
VSLEEP sleepnext 0 pwl 0 {vdd} 60n {vdd} 60.05n 0
VSCLK sleepclk 0 pwl 0 0 35.02n 0 35.07n {vdd} 50n {vdd} 50.05n 0
+ {104.933n-lead} 0 {104.983n-lead} {vdd}
XFS sleep sleepclk sleepnext reset vdd 0 sg13g2_dfrbpq_1

* row 0 holds 0x0000 and row 15 0x0000 before the write
.ic v(xdut.xarray.x0_0.s)=0 v(xdut.xarray.x0_0.sb)={vdd} v(xdut.xarray.x0_1.s)=0 v(xdut.xarray.x0_1.sb)={vdd} v(xdut.xarray.x0_2.s)=0 v(xdut.xarray.x0_2.sb)={vdd} v(xdut.xarray.x0_3.s)=0 v(xdut.xarray.x0_3.sb)={vdd}
.ic v(xdut.xarray.x0_4.s)=0 v(xdut.xarray.x0_4.sb)={vdd} v(xdut.xarray.x0_5.s)=0 v(xdut.xarray.x0_5.sb)={vdd} v(xdut.xarray.x0_6.s)=0 v(xdut.xarray.x0_6.sb)={vdd} v(xdut.xarray.x0_7.s)=0 v(xdut.xarray.x0_7.sb)={vdd}
.ic v(xdut.xarray.x0_8.s)=0 v(xdut.xarray.x0_8.sb)={vdd} v(xdut.xarray.x0_9.s)=0 v(xdut.xarray.x0_9.sb)={vdd} v(xdut.xarray.x0_10.s)=0 v(xdut.xarray.x0_10.sb)={vdd} v(xdut.xarray.x0_11.s)=0 v(xdut.xarray.x0_11.sb)={vdd}
.ic v(xdut.xarray.x0_12.s)=0 v(xdut.xarray.x0_12.sb)={vdd} v(xdut.xarray.x0_13.s)=0 v(xdut.xarray.x0_13.sb)={vdd} v(xdut.xarray.x0_14.s)=0 v(xdut.xarray.x0_14.sb)={vdd} v(xdut.xarray.x0_15.s)=0 v(xdut.xarray.x0_15.sb)={vdd}
.ic v(xdut.xarray.x15_0.s)=0 v(xdut.xarray.x15_0.sb)={vdd} v(xdut.xarray.x15_1.s)=0 v(xdut.xarray.x15_1.sb)={vdd} v(xdut.xarray.x15_2.s)=0 v(xdut.xarray.x15_2.sb)={vdd} v(xdut.xarray.x15_3.s)=0 v(xdut.xarray.x15_3.sb)={vdd}
.ic v(xdut.xarray.x15_4.s)=0 v(xdut.xarray.x15_4.sb)={vdd} v(xdut.xarray.x15_5.s)=0 v(xdut.xarray.x15_5.sb)={vdd} v(xdut.xarray.x15_6.s)=0 v(xdut.xarray.x15_6.sb)={vdd} v(xdut.xarray.x15_7.s)=0 v(xdut.xarray.x15_7.sb)={vdd}
.ic v(xdut.xarray.x15_8.s)=0 v(xdut.xarray.x15_8.sb)={vdd} v(xdut.xarray.x15_9.s)=0 v(xdut.xarray.x15_9.sb)={vdd} v(xdut.xarray.x15_10.s)=0 v(xdut.xarray.x15_10.sb)={vdd} v(xdut.xarray.x15_11.s)=0 v(xdut.xarray.x15_11.sb)={vdd}
.ic v(xdut.xarray.x15_12.s)=0 v(xdut.xarray.x15_12.sb)={vdd} v(xdut.xarray.x15_13.s)=0 v(xdut.xarray.x15_13.sb)={vdd} v(xdut.xarray.x15_14.s)=0 v(xdut.xarray.x15_14.sb)={vdd} v(xdut.xarray.x15_15.s)=0 v(xdut.xarray.x15_15.sb)={vdd}

* macro, critical path with the array's VDDA load
XDUT clk a a a a we d d d d d d d d d d d d d d d d
+ sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vret 0 havloop_path

* output loads
XLOAD0 out0 q0 vdd 0 sg13g2_buf_1
XLOAD1 out1 q1 vdd 0 sg13g2_buf_1
XLOAD2 out2 q2 vdd 0 sg13g2_buf_1
XLOAD3 out3 q3 vdd 0 sg13g2_buf_1
XLOAD4 out4 q4 vdd 0 sg13g2_buf_1
XLOAD5 out5 q5 vdd 0 sg13g2_buf_1
XLOAD6 out6 q6 vdd 0 sg13g2_buf_1
XLOAD7 out7 q7 vdd 0 sg13g2_buf_1
XLOAD8 out8 q8 vdd 0 sg13g2_buf_1
XLOAD9 out9 q9 vdd 0 sg13g2_buf_1
XLOAD10 out10 q10 vdd 0 sg13g2_buf_1
XLOAD11 out11 q11 vdd 0 sg13g2_buf_1
XLOAD12 out12 q12 vdd 0 sg13g2_buf_1
XLOAD13 out13 q13 vdd 0 sg13g2_buf_1
XLOAD14 out14 q14 vdd 0 sg13g2_buf_1
XLOAD15 out15 q15 vdd 0 sg13g2_buf_1

* starting guesses for the rest of the operating point, which otherwise falls
* back to gmin stepping
.include include/wake_nodeset.sp

.save v(vdd) v(clk) v(sleep) v(xdut.xperiphery.sleepl) v(xdut.vdda) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.save v(xdut.xarray.x15_0.s) v(xdut.xarray.x15_1.s) v(xdut.xarray.x15_2.s) v(xdut.xarray.x15_3.s) v(xdut.xarray.x15_4.s) v(xdut.xarray.x15_5.s) v(xdut.xarray.x15_6.s) v(xdut.xarray.x15_7.s) v(xdut.xarray.x15_8.s) v(xdut.xarray.x15_9.s) v(xdut.xarray.x15_10.s) v(xdut.xarray.x15_11.s) v(xdut.xarray.x15_12.s) v(xdut.xarray.x15_13.s) v(xdut.xarray.x15_14.s) v(xdut.xarray.x15_15.s)
.tran 0.5n 117n

.control
run
rusage time
.include measure/wake.ctl
.endc

.end
