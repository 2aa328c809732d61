* havloop access circuit, periphery and preset output latches beside the array


* output latches holding 0
.ic v(xperiphery.xrr0.z)={vdd} v(xperiphery.xrr0.zb)=0 v(xperiphery.xrr1.z)={vdd} v(xperiphery.xrr1.zb)=0
.ic v(xperiphery.xrr2.z)={vdd} v(xperiphery.xrr2.zb)=0 v(xperiphery.xrr3.z)={vdd} v(xperiphery.xrr3.zb)=0
.ic v(xperiphery.xrr4.z)={vdd} v(xperiphery.xrr4.zb)=0 v(xperiphery.xrr5.z)={vdd} v(xperiphery.xrr5.zb)=0
.ic v(xperiphery.xrr6.z)={vdd} v(xperiphery.xrr6.zb)=0 v(xperiphery.xrr7.z)={vdd} v(xperiphery.xrr7.zb)=0
.ic v(xperiphery.xrr8.z)={vdd} v(xperiphery.xrr8.zb)=0 v(xperiphery.xrr9.z)={vdd} v(xperiphery.xrr9.zb)=0
.ic v(xperiphery.xrr10.z)={vdd} v(xperiphery.xrr10.zb)=0 v(xperiphery.xrr11.z)={vdd} v(xperiphery.xrr11.zb)=0
.ic v(xperiphery.xrr12.z)={vdd} v(xperiphery.xrr12.zb)=0 v(xperiphery.xrr13.z)={vdd} v(xperiphery.xrr13.zb)=0
.ic v(xperiphery.xrr14.z)={vdd} v(xperiphery.xrr14.zb)=0 v(xperiphery.xrr15.z)={vdd} v(xperiphery.xrr15.zb)=0

* 1 TOhm from every node to ground, so the operating point converges at ss and -20 C
.options rshunt=1e12 klu

* supplies
VDD vdd 0 {vdd}
VRET vret 0 {vret}

* bench clock, 50 MHz, rising edges at 4 ns and every 20 ns on
VCLK clk_src 0 PULSE(0 {vdd} 4n 50p 50p 9.95n 20n)
XBCLK clk clk_src vdd 0 sg13g2_buf_8
XBCLKF clkf clk_src vdd 0 sg13g2_buf_4

* flip-flop reset, released before the first edge
VRST rst_src 0 PWL(0 0 2n 0 2.1n {vdd})
XBRST rstb rst_src vdd 0 sg13g2_buf_2

* Address flops, from their inverted outputs: row 15 from reset, then row 0
* captured at 4 ns.
VA a_in 0 {vdd}
XFA0 a_q0 a0 clkf a_in rstb vdd 0 sg13g2_dfrbp_1
XFA1 a_q1 a1 clkf a_in rstb vdd 0 sg13g2_dfrbp_1
XFA2 a_q2 a2 clkf a_in rstb vdd 0 sg13g2_dfrbp_1
XFA3 a_q3 a3 clkf a_in rstb vdd 0 sg13g2_dfrbp_1

* read only, awake, data low
XTIE low vdd 0 sg13g2_tielo

* periphery and array
XPERIPHERY clk a0 a1 a2 a3 low low low low low low low low low low low low low low low low low low q0 q1 q2
+ q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vret 0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8
+ wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8
+ wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9
+ wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 vdda havloop_periphery
XARRAY rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0
+ rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1
+ wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 wbl0
+ wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2
+ rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdda vdd 0 array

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

