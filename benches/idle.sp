havloop idle bench: unread columns with their receivers, clock stopped after a read

* Four columns of 16 cells, one for each corner of the data mix: the RBL
* leakage of the unread cells pulls up with every stored 1, and the output
* latch holds the value of row 0, so the extremes are 16 ones, 16 zeros, a 0
* read among 15 ones and a 1 read among 15 zeros. With RBL held low the
* latch state sets the current, and the stored mix moves it by less than
* 0.1 %. Each receiver has its own supply source, and its Q drives an
* sg13g2_buf_1.

* supplies and the array rail through the switch, SLEEP low
VDD vdd 0 {vdd}
VRET vret 0 {vret}
XLO lo vdd 0 sg13g2_tielo
XHI hi vdd 0 sg13g2_tiehi
XSW lo vdd vret vdda 0 power_switch

* one read at 5 ns, then the clock stops low
VCLK clk_src 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
XBCLK clk clk_src vdd 0 sg13g2_buf_4

* control, reading and awake
XCTRL clk lo lo clki clkb clkd clkdb ren wen vdd 0 control

* row 0 is selected; the other rows keep their wordlines at the rails
XWL0 hi ren wen lo rwl0 rwlb0 wwl0 wwlb0 vdd 0 wordline_driver
XCRWL0 rwl0 0 cparasitic c=12f
XCRWLB0 rwlb0 0 cparasitic c=12f
XCWWL0 wwl0 0 cparasitic c=12f
XCWWLB0 wwlb0 0 cparasitic c=12f

* column 0, 16 ones
XC0_0 lo rbl0 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_1 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_2 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_3 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_4 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_5 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_6 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_7 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_8 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_9 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_10 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_11 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_12 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_13 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_14 lo rbl0 lo hi lo hi vdda vdd 0 cell
XC0_15 lo rbl0 lo hi lo hi vdda vdd 0 cell
XW0 rbl0 0 cparasitic c=10f
VREC0 vrec0 0 {vdd}
XR0 rbl0 ren clkdb lo q0 vrec0 0 read_receiver
XQ0 ql0 q0 vdd 0 sg13g2_buf_1

* column 1, 16 zeros
XC1_0 lo rbl1 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC1_1 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_2 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_3 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_4 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_5 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_6 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_7 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_8 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_9 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_10 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_11 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_12 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_13 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_14 lo rbl1 lo hi lo hi vdda vdd 0 cell
XC1_15 lo rbl1 lo hi lo hi vdda vdd 0 cell
XW1 rbl1 0 cparasitic c=10f
VREC1 vrec1 0 {vdd}
XR1 rbl1 ren clkdb lo q1 vrec1 0 read_receiver
XQ1 ql1 q1 vdd 0 sg13g2_buf_1

* column 2, read 0, 15 ones
XC2_0 lo rbl2 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC2_1 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_2 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_3 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_4 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_5 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_6 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_7 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_8 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_9 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_10 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_11 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_12 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_13 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_14 lo rbl2 lo hi lo hi vdda vdd 0 cell
XC2_15 lo rbl2 lo hi lo hi vdda vdd 0 cell
XW2 rbl2 0 cparasitic c=10f
VREC2 vrec2 0 {vdd}
XR2 rbl2 ren clkdb lo q2 vrec2 0 read_receiver
XQ2 ql2 q2 vdd 0 sg13g2_buf_1

* column 3, read 1, 15 zeros
XC3_0 lo rbl3 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC3_1 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_2 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_3 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_4 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_5 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_6 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_7 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_8 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_9 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_10 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_11 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_12 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_13 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_14 lo rbl3 lo hi lo hi vdda vdd 0 cell
XC3_15 lo rbl3 lo hi lo hi vdda vdd 0 cell
XW3 rbl3 0 cparasitic c=10f
VREC3 vrec3 0 {vdd}
XR3 rbl3 ren clkdb lo q3 vrec3 0 read_receiver
XQ3 ql3 q3 vdd 0 sg13g2_buf_1

* stored data
.ic v(xc0_0.s)={vdd} v(xc0_0.sb)=0 v(xc0_0.q)={vdd} v(xc0_1.s)={vdd} v(xc0_1.sb)=0 v(xc0_1.q)={vdd} v(xc0_2.s)={vdd} v(xc0_2.sb)=0 v(xc0_2.q)={vdd} v(xc0_3.s)={vdd} v(xc0_3.sb)=0 v(xc0_3.q)={vdd}
.ic v(xc0_4.s)={vdd} v(xc0_4.sb)=0 v(xc0_4.q)={vdd} v(xc0_5.s)={vdd} v(xc0_5.sb)=0 v(xc0_5.q)={vdd} v(xc0_6.s)={vdd} v(xc0_6.sb)=0 v(xc0_6.q)={vdd} v(xc0_7.s)={vdd} v(xc0_7.sb)=0 v(xc0_7.q)={vdd}
.ic v(xc0_8.s)={vdd} v(xc0_8.sb)=0 v(xc0_8.q)={vdd} v(xc0_9.s)={vdd} v(xc0_9.sb)=0 v(xc0_9.q)={vdd} v(xc0_10.s)={vdd} v(xc0_10.sb)=0 v(xc0_10.q)={vdd} v(xc0_11.s)={vdd} v(xc0_11.sb)=0 v(xc0_11.q)={vdd}
.ic v(xc0_12.s)={vdd} v(xc0_12.sb)=0 v(xc0_12.q)={vdd} v(xc0_13.s)={vdd} v(xc0_13.sb)=0 v(xc0_13.q)={vdd} v(xc0_14.s)={vdd} v(xc0_14.sb)=0 v(xc0_14.q)={vdd} v(xc0_15.s)={vdd} v(xc0_15.sb)=0 v(xc0_15.q)={vdd}
.ic v(xc1_0.s)=0 v(xc1_0.sb)={vdd} v(xc1_0.q)=0 v(xc1_1.s)=0 v(xc1_1.sb)={vdd} v(xc1_1.q)=0 v(xc1_2.s)=0 v(xc1_2.sb)={vdd} v(xc1_2.q)=0 v(xc1_3.s)=0 v(xc1_3.sb)={vdd} v(xc1_3.q)=0
.ic v(xc1_4.s)=0 v(xc1_4.sb)={vdd} v(xc1_4.q)=0 v(xc1_5.s)=0 v(xc1_5.sb)={vdd} v(xc1_5.q)=0 v(xc1_6.s)=0 v(xc1_6.sb)={vdd} v(xc1_6.q)=0 v(xc1_7.s)=0 v(xc1_7.sb)={vdd} v(xc1_7.q)=0
.ic v(xc1_8.s)=0 v(xc1_8.sb)={vdd} v(xc1_8.q)=0 v(xc1_9.s)=0 v(xc1_9.sb)={vdd} v(xc1_9.q)=0 v(xc1_10.s)=0 v(xc1_10.sb)={vdd} v(xc1_10.q)=0 v(xc1_11.s)=0 v(xc1_11.sb)={vdd} v(xc1_11.q)=0
.ic v(xc1_12.s)=0 v(xc1_12.sb)={vdd} v(xc1_12.q)=0 v(xc1_13.s)=0 v(xc1_13.sb)={vdd} v(xc1_13.q)=0 v(xc1_14.s)=0 v(xc1_14.sb)={vdd} v(xc1_14.q)=0 v(xc1_15.s)=0 v(xc1_15.sb)={vdd} v(xc1_15.q)=0
.ic v(xc2_0.s)=0 v(xc2_0.sb)={vdd} v(xc2_0.q)=0 v(xc2_1.s)={vdd} v(xc2_1.sb)=0 v(xc2_1.q)={vdd} v(xc2_2.s)={vdd} v(xc2_2.sb)=0 v(xc2_2.q)={vdd} v(xc2_3.s)={vdd} v(xc2_3.sb)=0 v(xc2_3.q)={vdd}
.ic v(xc2_4.s)={vdd} v(xc2_4.sb)=0 v(xc2_4.q)={vdd} v(xc2_5.s)={vdd} v(xc2_5.sb)=0 v(xc2_5.q)={vdd} v(xc2_6.s)={vdd} v(xc2_6.sb)=0 v(xc2_6.q)={vdd} v(xc2_7.s)={vdd} v(xc2_7.sb)=0 v(xc2_7.q)={vdd}
.ic v(xc2_8.s)={vdd} v(xc2_8.sb)=0 v(xc2_8.q)={vdd} v(xc2_9.s)={vdd} v(xc2_9.sb)=0 v(xc2_9.q)={vdd} v(xc2_10.s)={vdd} v(xc2_10.sb)=0 v(xc2_10.q)={vdd} v(xc2_11.s)={vdd} v(xc2_11.sb)=0 v(xc2_11.q)={vdd}
.ic v(xc2_12.s)={vdd} v(xc2_12.sb)=0 v(xc2_12.q)={vdd} v(xc2_13.s)={vdd} v(xc2_13.sb)=0 v(xc2_13.q)={vdd} v(xc2_14.s)={vdd} v(xc2_14.sb)=0 v(xc2_14.q)={vdd} v(xc2_15.s)={vdd} v(xc2_15.sb)=0 v(xc2_15.q)={vdd}
.ic v(xc3_0.s)={vdd} v(xc3_0.sb)=0 v(xc3_0.q)={vdd} v(xc3_1.s)=0 v(xc3_1.sb)={vdd} v(xc3_1.q)=0 v(xc3_2.s)=0 v(xc3_2.sb)={vdd} v(xc3_2.q)=0 v(xc3_3.s)=0 v(xc3_3.sb)={vdd} v(xc3_3.q)=0
.ic v(xc3_4.s)=0 v(xc3_4.sb)={vdd} v(xc3_4.q)=0 v(xc3_5.s)=0 v(xc3_5.sb)={vdd} v(xc3_5.q)=0 v(xc3_6.s)=0 v(xc3_6.sb)={vdd} v(xc3_6.q)=0 v(xc3_7.s)=0 v(xc3_7.sb)={vdd} v(xc3_7.q)=0
.ic v(xc3_8.s)=0 v(xc3_8.sb)={vdd} v(xc3_8.q)=0 v(xc3_9.s)=0 v(xc3_9.sb)={vdd} v(xc3_9.q)=0 v(xc3_10.s)=0 v(xc3_10.sb)={vdd} v(xc3_10.q)=0 v(xc3_11.s)=0 v(xc3_11.sb)={vdd} v(xc3_11.q)=0
.ic v(xc3_12.s)=0 v(xc3_12.sb)={vdd} v(xc3_12.q)=0 v(xc3_13.s)=0 v(xc3_13.sb)={vdd} v(xc3_13.q)=0 v(xc3_14.s)=0 v(xc3_14.sb)={vdd} v(xc3_14.q)=0 v(xc3_15.s)=0 v(xc3_15.sb)={vdd} v(xc3_15.q)=0

.save v(clk) v(ren) v(clkdb) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(q0) v(q1) v(q2) v(q3)
.save i(vrec0) i(vrec1) i(vrec2) i(vrec3)

* Steps of up to 10 us, because the spell is quiet once the hold has taken RBL.
.tran 50p 1m 0 10u

.control
run
.include measure/idle.ctl
.endc
.end
