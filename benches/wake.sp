* havloop wake bench
.include ../circuits/havloop.sp

* release lead, SLEEP falling at the pin to the read edge
* The shortest lead that still wakes the macro for that edge is about 0.1 ns (ss at
* -20 C, fs at 85 C), so 0.5 ns is the worst legal phase.
.param lead=0.5n

* Supplies. They ramp up from 0 V, because the operating point of this netlist
* fails to converge at ss and -20 C, and the flops stay in reset until 2 ns.
VDD vdd 0 pwl 0 0 1n {vdd}
VRET vret 0 pwl 0 0 1n {vret}

* clock, 50 MHz, rising at 5 ns and every 20 ns after
VCLK clkin 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
XCLK clk clkin vdd 0 sg13g2_buf_4

* Launch flops, reset to address 0, write and data 0. The cycles from 5 ns are:
* write 0x0000 to row 0, read row 0, write 0xFFFF to row 15, five cycles
* asleep, read row 15. The array powers up in no known state, so both rows are
* written before they are read. WE is the Q_N of its flop, so it resets to a write.
VRESET reset 0 pwl 0 0 2n 0 2.05n {vdd}
VA anext 0 pwl 0 0 15n 0 15.05n {vdd}
VRD readnext 0 pwl 0 {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd}
VD dnext 0 pwl 0 0 15n 0 15.05n {vdd} 35n {vdd} 35.05n 0
XFA a clk anext reset vdd 0 sg13g2_dfrbpq_1
XFWE read we clk readnext reset vdd 0 sg13g2_dfrbp_1
XFD d clk dnext reset vdd 0 sg13g2_dfrbpq_1

* SLEEP flop on its own launch clock, rising about 0.1 ns after the macro sees CLK fall
* at 55 ns, at the end of the write of row 15, and falling lead before it sees CLK rise
* at 165 ns
* The edges are early by the flop's clock-to-Q less the clock buffer delay (67 ps at tt).
VSLEEP sleepnext 0 pwl 0 {vdd} 100n {vdd} 100.05n 0
VSCLK sleepclk 0 pwl 0 0 55.02n 0 55.07n {vdd} 80n {vdd} 80.05n 0
+ {164.933n-lead} 0 {164.983n-lead} {vdd}
XFS sleep sleepclk sleepnext reset vdd 0 sg13g2_dfrbpq_1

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

.save v(vdd) v(clk) v(sleep) v(xdut.sleepl) v(xdut.vdda) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.save v(xdut.xarray.x15_0.s) v(xdut.xarray.x15_1.s) v(xdut.xarray.x15_2.s) v(xdut.xarray.x15_3.s) v(xdut.xarray.x15_4.s) v(xdut.xarray.x15_5.s) v(xdut.xarray.x15_6.s) v(xdut.xarray.x15_7.s) v(xdut.xarray.x15_8.s) v(xdut.xarray.x15_9.s) v(xdut.xarray.x15_10.s) v(xdut.xarray.x15_11.s) v(xdut.xarray.x15_12.s) v(xdut.xarray.x15_13.s) v(xdut.xarray.x15_14.s) v(xdut.xarray.x15_15.s)
.tran 0.1n 177n

.control
run
rusage time
.include measure/wake.ctl
.endc

.end
