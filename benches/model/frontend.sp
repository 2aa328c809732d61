havloop model bench, clock to wordline and to the read enable
* The periphery in full with row 15 (0xFFFF) and row 0 (0x0000) as its only
* cells. Row 15 is read at 4 ns and row 0 at 24 ns, so Q falls in the second
* read as soon as the output latch opens onto the low RBLs.

.options rshunt=1e12 klu

* supplies
VDD vdd 0 {vdd}
VRET vret 0 {vret}

* clock and flop reset, as in the access bench
VCLK clk_src 0 PULSE(0 {vdd} 4n 50p 50p 9.95n 20n)
XBCLK clk clk_src vdd 0 sg13g2_buf_8
XBCLKF clkf clk_src vdd 0 sg13g2_buf_4
VRST rst_src 0 PWL(0 0 2n 0 2.1n {vdd})
XBRST rstb rst_src vdd 0 sg13g2_buf_2

* address flops, row 15 from reset, row 0 captured at 4 ns
VA a_in 0 {vdd}
XFA0 a_q0 a0 clkf a_in rstb vdd 0 sg13g2_dfrbp_1
XFA1 a_q1 a1 clkf a_in rstb vdd 0 sg13g2_dfrbp_1
XFA2 a_q2 a2 clkf a_in rstb vdd 0 sg13g2_dfrbp_1
XFA3 a_q3 a3 clkf a_in rstb vdd 0 sg13g2_dfrbp_1
XTIE low vdd 0 sg13g2_tielo

XPERIPHERY clk a0 a1 a2 a3 low low low low low low low low low low low low low low low low low low q0 q1 q2
+ q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vret 0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8
+ wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8
+ wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9
+ wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 vdda havloop_periphery

* rows 0 and 15, with 12 fF of wire on each of their wordlines
XC0_0 wbl0 rbl0 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_1 wbl1 rbl1 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_2 wbl2 rbl2 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_3 wbl3 rbl3 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_4 wbl4 rbl4 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_5 wbl5 rbl5 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_6 wbl6 rbl6 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_7 wbl7 rbl7 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_8 wbl8 rbl8 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_9 wbl9 rbl9 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_10 wbl10 rbl10 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_11 wbl11 rbl11 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_12 wbl12 rbl12 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_13 wbl13 rbl13 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_14 wbl14 rbl14 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC0_15 wbl15 rbl15 wwl0 wwlb0 rwl0 rwlb0 vdda vdd 0 cell
XC15_0 wbl0 rbl0 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_1 wbl1 rbl1 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_2 wbl2 rbl2 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_3 wbl3 rbl3 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_4 wbl4 rbl4 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_5 wbl5 rbl5 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_6 wbl6 rbl6 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_7 wbl7 rbl7 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_8 wbl8 rbl8 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_9 wbl9 rbl9 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_10 wbl10 rbl10 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_11 wbl11 rbl11 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_12 wbl12 rbl12 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_13 wbl13 rbl13 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_14 wbl14 rbl14 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XC15_15 wbl15 rbl15 wwl15 wwlb15 rwl15 rwlb15 vdda vdd 0 cell
XCR0 rwl0 0 cparasitic c=12f
XCRB0 rwlb0 0 cparasitic c=12f
XCW0 wwl0 0 cparasitic c=12f
XCWB0 wwlb0 0 cparasitic c=12f
XCR15 rwl15 0 cparasitic c=12f
XCRB15 rwlb15 0 cparasitic c=12f
XCW15 wwl15 0 cparasitic c=12f
XCWB15 wwlb15 0 cparasitic c=12f

* the other 14 cells of each column on its bitlines and the other 224 on VDDA
XCVDDA vdda 0 cparasitic c=112f
XCRBL0 rbl0 0 cparasitic c=14.2f
XCRBL1 rbl1 0 cparasitic c=14.2f
XCRBL2 rbl2 0 cparasitic c=14.2f
XCRBL3 rbl3 0 cparasitic c=14.2f
XCRBL4 rbl4 0 cparasitic c=14.2f
XCRBL5 rbl5 0 cparasitic c=14.2f
XCRBL6 rbl6 0 cparasitic c=14.2f
XCRBL7 rbl7 0 cparasitic c=14.2f
XCRBL8 rbl8 0 cparasitic c=14.2f
XCRBL9 rbl9 0 cparasitic c=14.2f
XCRBL10 rbl10 0 cparasitic c=14.2f
XCRBL11 rbl11 0 cparasitic c=14.2f
XCRBL12 rbl12 0 cparasitic c=14.2f
XCRBL13 rbl13 0 cparasitic c=14.2f
XCRBL14 rbl14 0 cparasitic c=14.2f
XCRBL15 rbl15 0 cparasitic c=14.2f

* output loads
XLQ0 ql0 q0 vdd 0 sg13g2_buf_1
XLQ1 ql1 q1 vdd 0 sg13g2_buf_1
XLQ2 ql2 q2 vdd 0 sg13g2_buf_1
XLQ3 ql3 q3 vdd 0 sg13g2_buf_1
XLQ4 ql4 q4 vdd 0 sg13g2_buf_1
XLQ5 ql5 q5 vdd 0 sg13g2_buf_1
XLQ6 ql6 q6 vdd 0 sg13g2_buf_1
XLQ7 ql7 q7 vdd 0 sg13g2_buf_1
XLQ8 ql8 q8 vdd 0 sg13g2_buf_1
XLQ9 ql9 q9 vdd 0 sg13g2_buf_1
XLQ10 ql10 q10 vdd 0 sg13g2_buf_1
XLQ11 ql11 q11 vdd 0 sg13g2_buf_1
XLQ12 ql12 q12 vdd 0 sg13g2_buf_1
XLQ13 ql13 q13 vdd 0 sg13g2_buf_1
XLQ14 ql14 q14 vdd 0 sg13g2_buf_1
XLQ15 ql15 q15 vdd 0 sg13g2_buf_1

* stored words, Q of every receiver at 0
.ic v(xc15_0.s)={vdd} v(xc15_0.sb)=0 v(xc15_1.s)={vdd} v(xc15_1.sb)=0 v(xc15_2.s)={vdd} v(xc15_2.sb)=0
.ic v(xc15_3.s)={vdd} v(xc15_3.sb)=0 v(xc15_4.s)={vdd} v(xc15_4.sb)=0 v(xc15_5.s)={vdd} v(xc15_5.sb)=0
.ic v(xc15_6.s)={vdd} v(xc15_6.sb)=0 v(xc15_7.s)={vdd} v(xc15_7.sb)=0 v(xc15_8.s)={vdd} v(xc15_8.sb)=0
.ic v(xc15_9.s)={vdd} v(xc15_9.sb)=0 v(xc15_10.s)={vdd} v(xc15_10.sb)=0 v(xc15_11.s)={vdd} v(xc15_11.sb)=0
.ic v(xc15_12.s)={vdd} v(xc15_12.sb)=0 v(xc15_13.s)={vdd} v(xc15_13.sb)=0 v(xc15_14.s)={vdd} v(xc15_14.sb)=0
.ic v(xc15_15.s)={vdd} v(xc15_15.sb)=0
.ic v(xc0_0.s)=0 v(xc0_0.sb)={vdd} v(xc0_1.s)=0 v(xc0_1.sb)={vdd} v(xc0_2.s)=0 v(xc0_2.sb)={vdd}
.ic v(xc0_3.s)=0 v(xc0_3.sb)={vdd} v(xc0_4.s)=0 v(xc0_4.sb)={vdd} v(xc0_5.s)=0 v(xc0_5.sb)={vdd}
.ic v(xc0_6.s)=0 v(xc0_6.sb)={vdd} v(xc0_7.s)=0 v(xc0_7.sb)={vdd} v(xc0_8.s)=0 v(xc0_8.sb)={vdd}
.ic v(xc0_9.s)=0 v(xc0_9.sb)={vdd} v(xc0_10.s)=0 v(xc0_10.sb)={vdd} v(xc0_11.s)=0 v(xc0_11.sb)={vdd}
.ic v(xc0_12.s)=0 v(xc0_12.sb)={vdd} v(xc0_13.s)=0 v(xc0_13.sb)={vdd} v(xc0_14.s)=0 v(xc0_14.sb)={vdd}
.ic v(xc0_15.s)=0 v(xc0_15.sb)={vdd}
.ic v(xperiphery.xrr0.z)={vdd} v(xperiphery.xrr0.zb)=0 v(xperiphery.xrr1.z)={vdd} v(xperiphery.xrr1.zb)=0
.ic v(xperiphery.xrr2.z)={vdd} v(xperiphery.xrr2.zb)=0 v(xperiphery.xrr3.z)={vdd} v(xperiphery.xrr3.zb)=0
.ic v(xperiphery.xrr4.z)={vdd} v(xperiphery.xrr4.zb)=0 v(xperiphery.xrr5.z)={vdd} v(xperiphery.xrr5.zb)=0
.ic v(xperiphery.xrr6.z)={vdd} v(xperiphery.xrr6.zb)=0 v(xperiphery.xrr7.z)={vdd} v(xperiphery.xrr7.zb)=0
.ic v(xperiphery.xrr8.z)={vdd} v(xperiphery.xrr8.zb)=0 v(xperiphery.xrr9.z)={vdd} v(xperiphery.xrr9.zb)=0
.ic v(xperiphery.xrr10.z)={vdd} v(xperiphery.xrr10.zb)=0 v(xperiphery.xrr11.z)={vdd} v(xperiphery.xrr11.zb)=0
.ic v(xperiphery.xrr12.z)={vdd} v(xperiphery.xrr12.zb)=0 v(xperiphery.xrr13.z)={vdd} v(xperiphery.xrr13.zb)=0
.ic v(xperiphery.xrr14.z)={vdd} v(xperiphery.xrr14.zb)=0 v(xperiphery.xrr15.z)={vdd} v(xperiphery.xrr15.zb)=0

.save v(clk) v(rwl15) v(xperiphery.ren) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* a Q that follows RBL only after CLK falls is still timed in the first read
.tran 0.2n 28n

* Clock to the far read wordline and to the read enable, first edge. Q falls
* from the read enable of the second edge.
.meas tran edge1 when v(clk)='vdd/2' rise=1
.meas tran edge2 when v(clk)='vdd/2' rise=2
.meas tran t_clk_wl trig v(clk) val='vdd/2' rise=1 targ v(rwl15) val='vdd/2' rise=1
.meas tran t_clk_ren trig v(clk) val='vdd/2' rise=1 targ v(xperiphery.ren) val='vdd/2' rise=1
.meas tran ren2 when v(xperiphery.ren)='vdd/2' rise=2
