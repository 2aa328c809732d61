havloop model bench, wake and the far read wordline to Q on the extracted array
* The array at the deck's top level with the wordline drivers, the write
* drivers, the read receivers and the power switch, as in the macro. The
* array starts asleep on VRET with row 15 at 0xFFFF and every other row at
* 0x0000. The switch releases at 1 ns, and row 15 is read from 10 ns to 20 ns.

.options rshunt=1e12 klu

* supplies
VDD vdd 0 {vdd}
VRET vret 0 {vret}
XTIELO low vdd 0 sg13g2_tielo

* latched SLEEP, the read enable and the RBL hold as control drives them
VSLEEP sleep_src 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
XBSLEEP sleepl sleep_src vdd 0 sg13g2_buf_4
VHOLD hold_src 0 PWL(0 {vdd} 9.9n {vdd} 9.95n 0 20.6n 0 20.65n {vdd})
XBHOLD hold hold_src vdd 0 sg13g2_buf_8
VREN ren_src 0 PWL(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
XBREN ren ren_src vdd 0 sg13g2_buf_8
XBROW row15 vdd vdd 0 sg13g2_buf_2

XPOWER sleepl vdd vret vdda 0 power_switch

* wordline drivers, row 15 selected

XWL0 low ren low sleepl rwl0 rwlb0 wwl0 wwlb0 vdd 0 wordline_driver
XWL1 low ren low sleepl rwl1 rwlb1 wwl1 wwlb1 vdd 0 wordline_driver
XWL2 low ren low sleepl rwl2 rwlb2 wwl2 wwlb2 vdd 0 wordline_driver
XWL3 low ren low sleepl rwl3 rwlb3 wwl3 wwlb3 vdd 0 wordline_driver
XWL4 low ren low sleepl rwl4 rwlb4 wwl4 wwlb4 vdd 0 wordline_driver
XWL5 low ren low sleepl rwl5 rwlb5 wwl5 wwlb5 vdd 0 wordline_driver
XWL6 low ren low sleepl rwl6 rwlb6 wwl6 wwlb6 vdd 0 wordline_driver
XWL7 low ren low sleepl rwl7 rwlb7 wwl7 wwlb7 vdd 0 wordline_driver
XWL8 low ren low sleepl rwl8 rwlb8 wwl8 wwlb8 vdd 0 wordline_driver
XWL9 low ren low sleepl rwl9 rwlb9 wwl9 wwlb9 vdd 0 wordline_driver
XWL10 low ren low sleepl rwl10 rwlb10 wwl10 wwlb10 vdd 0 wordline_driver
XWL11 low ren low sleepl rwl11 rwlb11 wwl11 wwlb11 vdd 0 wordline_driver
XWL12 low ren low sleepl rwl12 rwlb12 wwl12 wwlb12 vdd 0 wordline_driver
XWL13 low ren low sleepl rwl13 rwlb13 wwl13 wwlb13 vdd 0 wordline_driver
XWL14 low ren low sleepl rwl14 rwlb14 wwl14 wwlb14 vdd 0 wordline_driver
XWL15 row15 ren low sleepl rwl15 rwlb15 wwl15 wwlb15 vdd 0 wordline_driver

* write drivers holding WBL low
XWD0 low sleepl wbl0 vdd 0 write_driver
XWD1 low sleepl wbl1 vdd 0 write_driver
XWD2 low sleepl wbl2 vdd 0 write_driver
XWD3 low sleepl wbl3 vdd 0 write_driver
XWD4 low sleepl wbl4 vdd 0 write_driver
XWD5 low sleepl wbl5 vdd 0 write_driver
XWD6 low sleepl wbl6 vdd 0 write_driver
XWD7 low sleepl wbl7 vdd 0 write_driver
XWD8 low sleepl wbl8 vdd 0 write_driver
XWD9 low sleepl wbl9 vdd 0 write_driver
XWD10 low sleepl wbl10 vdd 0 write_driver
XWD11 low sleepl wbl11 vdd 0 write_driver
XWD12 low sleepl wbl12 vdd 0 write_driver
XWD13 low sleepl wbl13 vdd 0 write_driver
XWD14 low sleepl wbl14 vdd 0 write_driver
XWD15 low sleepl wbl15 vdd 0 write_driver

* read receivers, Q at 0 with the sg13g2_buf_1 input on each
XRR0 rbl0 ren hold sleepl q0 vdd 0 read_receiver
XRR1 rbl1 ren hold sleepl q1 vdd 0 read_receiver
XRR2 rbl2 ren hold sleepl q2 vdd 0 read_receiver
XRR3 rbl3 ren hold sleepl q3 vdd 0 read_receiver
XRR4 rbl4 ren hold sleepl q4 vdd 0 read_receiver
XRR5 rbl5 ren hold sleepl q5 vdd 0 read_receiver
XRR6 rbl6 ren hold sleepl q6 vdd 0 read_receiver
XRR7 rbl7 ren hold sleepl q7 vdd 0 read_receiver
XRR8 rbl8 ren hold sleepl q8 vdd 0 read_receiver
XRR9 rbl9 ren hold sleepl q9 vdd 0 read_receiver
XRR10 rbl10 ren hold sleepl q10 vdd 0 read_receiver
XRR11 rbl11 ren hold sleepl q11 vdd 0 read_receiver
XRR12 rbl12 ren hold sleepl q12 vdd 0 read_receiver
XRR13 rbl13 ren hold sleepl q13 vdd 0 read_receiver
XRR14 rbl14 ren hold sleepl q14 vdd 0 read_receiver
XRR15 rbl15 ren hold sleepl q15 vdd 0 read_receiver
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

* array, every n-well on VDD
XARRAY rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0
+ rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1
+ wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 wbl0
+ wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2
+ rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdda vdd 0 array

* stored words, each cell preset through its node at ground, and the output latches
.ic v(xarray.x0_0.s)=0 v(xarray.x0_1.s)=0 v(xarray.x0_2.s)=0 v(xarray.x0_3.s)=0 v(xarray.x0_4.s)=0 v(xarray.x0_5.s)=0 v(xarray.x0_6.s)=0 v(xarray.x0_7.s)=0
.ic v(xarray.x0_8.s)=0 v(xarray.x0_9.s)=0 v(xarray.x0_10.s)=0 v(xarray.x0_11.s)=0 v(xarray.x0_12.s)=0 v(xarray.x0_13.s)=0 v(xarray.x0_14.s)=0 v(xarray.x0_15.s)=0
.ic v(xarray.x1_0.s)=0 v(xarray.x1_1.s)=0 v(xarray.x1_2.s)=0 v(xarray.x1_3.s)=0 v(xarray.x1_4.s)=0 v(xarray.x1_5.s)=0 v(xarray.x1_6.s)=0 v(xarray.x1_7.s)=0
.ic v(xarray.x1_8.s)=0 v(xarray.x1_9.s)=0 v(xarray.x1_10.s)=0 v(xarray.x1_11.s)=0 v(xarray.x1_12.s)=0 v(xarray.x1_13.s)=0 v(xarray.x1_14.s)=0 v(xarray.x1_15.s)=0
.ic v(xarray.x2_0.s)=0 v(xarray.x2_1.s)=0 v(xarray.x2_2.s)=0 v(xarray.x2_3.s)=0 v(xarray.x2_4.s)=0 v(xarray.x2_5.s)=0 v(xarray.x2_6.s)=0 v(xarray.x2_7.s)=0
.ic v(xarray.x2_8.s)=0 v(xarray.x2_9.s)=0 v(xarray.x2_10.s)=0 v(xarray.x2_11.s)=0 v(xarray.x2_12.s)=0 v(xarray.x2_13.s)=0 v(xarray.x2_14.s)=0 v(xarray.x2_15.s)=0
.ic v(xarray.x3_0.s)=0 v(xarray.x3_1.s)=0 v(xarray.x3_2.s)=0 v(xarray.x3_3.s)=0 v(xarray.x3_4.s)=0 v(xarray.x3_5.s)=0 v(xarray.x3_6.s)=0 v(xarray.x3_7.s)=0
.ic v(xarray.x3_8.s)=0 v(xarray.x3_9.s)=0 v(xarray.x3_10.s)=0 v(xarray.x3_11.s)=0 v(xarray.x3_12.s)=0 v(xarray.x3_13.s)=0 v(xarray.x3_14.s)=0 v(xarray.x3_15.s)=0
.ic v(xarray.x4_0.s)=0 v(xarray.x4_1.s)=0 v(xarray.x4_2.s)=0 v(xarray.x4_3.s)=0 v(xarray.x4_4.s)=0 v(xarray.x4_5.s)=0 v(xarray.x4_6.s)=0 v(xarray.x4_7.s)=0
.ic v(xarray.x4_8.s)=0 v(xarray.x4_9.s)=0 v(xarray.x4_10.s)=0 v(xarray.x4_11.s)=0 v(xarray.x4_12.s)=0 v(xarray.x4_13.s)=0 v(xarray.x4_14.s)=0 v(xarray.x4_15.s)=0
.ic v(xarray.x5_0.s)=0 v(xarray.x5_1.s)=0 v(xarray.x5_2.s)=0 v(xarray.x5_3.s)=0 v(xarray.x5_4.s)=0 v(xarray.x5_5.s)=0 v(xarray.x5_6.s)=0 v(xarray.x5_7.s)=0
.ic v(xarray.x5_8.s)=0 v(xarray.x5_9.s)=0 v(xarray.x5_10.s)=0 v(xarray.x5_11.s)=0 v(xarray.x5_12.s)=0 v(xarray.x5_13.s)=0 v(xarray.x5_14.s)=0 v(xarray.x5_15.s)=0
.ic v(xarray.x6_0.s)=0 v(xarray.x6_1.s)=0 v(xarray.x6_2.s)=0 v(xarray.x6_3.s)=0 v(xarray.x6_4.s)=0 v(xarray.x6_5.s)=0 v(xarray.x6_6.s)=0 v(xarray.x6_7.s)=0
.ic v(xarray.x6_8.s)=0 v(xarray.x6_9.s)=0 v(xarray.x6_10.s)=0 v(xarray.x6_11.s)=0 v(xarray.x6_12.s)=0 v(xarray.x6_13.s)=0 v(xarray.x6_14.s)=0 v(xarray.x6_15.s)=0
.ic v(xarray.x7_0.s)=0 v(xarray.x7_1.s)=0 v(xarray.x7_2.s)=0 v(xarray.x7_3.s)=0 v(xarray.x7_4.s)=0 v(xarray.x7_5.s)=0 v(xarray.x7_6.s)=0 v(xarray.x7_7.s)=0
.ic v(xarray.x7_8.s)=0 v(xarray.x7_9.s)=0 v(xarray.x7_10.s)=0 v(xarray.x7_11.s)=0 v(xarray.x7_12.s)=0 v(xarray.x7_13.s)=0 v(xarray.x7_14.s)=0 v(xarray.x7_15.s)=0
.ic v(xarray.x8_0.s)=0 v(xarray.x8_1.s)=0 v(xarray.x8_2.s)=0 v(xarray.x8_3.s)=0 v(xarray.x8_4.s)=0 v(xarray.x8_5.s)=0 v(xarray.x8_6.s)=0 v(xarray.x8_7.s)=0
.ic v(xarray.x8_8.s)=0 v(xarray.x8_9.s)=0 v(xarray.x8_10.s)=0 v(xarray.x8_11.s)=0 v(xarray.x8_12.s)=0 v(xarray.x8_13.s)=0 v(xarray.x8_14.s)=0 v(xarray.x8_15.s)=0
.ic v(xarray.x9_0.s)=0 v(xarray.x9_1.s)=0 v(xarray.x9_2.s)=0 v(xarray.x9_3.s)=0 v(xarray.x9_4.s)=0 v(xarray.x9_5.s)=0 v(xarray.x9_6.s)=0 v(xarray.x9_7.s)=0
.ic v(xarray.x9_8.s)=0 v(xarray.x9_9.s)=0 v(xarray.x9_10.s)=0 v(xarray.x9_11.s)=0 v(xarray.x9_12.s)=0 v(xarray.x9_13.s)=0 v(xarray.x9_14.s)=0 v(xarray.x9_15.s)=0
.ic v(xarray.x10_0.s)=0 v(xarray.x10_1.s)=0 v(xarray.x10_2.s)=0 v(xarray.x10_3.s)=0 v(xarray.x10_4.s)=0 v(xarray.x10_5.s)=0 v(xarray.x10_6.s)=0 v(xarray.x10_7.s)=0
.ic v(xarray.x10_8.s)=0 v(xarray.x10_9.s)=0 v(xarray.x10_10.s)=0 v(xarray.x10_11.s)=0 v(xarray.x10_12.s)=0 v(xarray.x10_13.s)=0 v(xarray.x10_14.s)=0 v(xarray.x10_15.s)=0
.ic v(xarray.x11_0.s)=0 v(xarray.x11_1.s)=0 v(xarray.x11_2.s)=0 v(xarray.x11_3.s)=0 v(xarray.x11_4.s)=0 v(xarray.x11_5.s)=0 v(xarray.x11_6.s)=0 v(xarray.x11_7.s)=0
.ic v(xarray.x11_8.s)=0 v(xarray.x11_9.s)=0 v(xarray.x11_10.s)=0 v(xarray.x11_11.s)=0 v(xarray.x11_12.s)=0 v(xarray.x11_13.s)=0 v(xarray.x11_14.s)=0 v(xarray.x11_15.s)=0
.ic v(xarray.x12_0.s)=0 v(xarray.x12_1.s)=0 v(xarray.x12_2.s)=0 v(xarray.x12_3.s)=0 v(xarray.x12_4.s)=0 v(xarray.x12_5.s)=0 v(xarray.x12_6.s)=0 v(xarray.x12_7.s)=0
.ic v(xarray.x12_8.s)=0 v(xarray.x12_9.s)=0 v(xarray.x12_10.s)=0 v(xarray.x12_11.s)=0 v(xarray.x12_12.s)=0 v(xarray.x12_13.s)=0 v(xarray.x12_14.s)=0 v(xarray.x12_15.s)=0
.ic v(xarray.x13_0.s)=0 v(xarray.x13_1.s)=0 v(xarray.x13_2.s)=0 v(xarray.x13_3.s)=0 v(xarray.x13_4.s)=0 v(xarray.x13_5.s)=0 v(xarray.x13_6.s)=0 v(xarray.x13_7.s)=0
.ic v(xarray.x13_8.s)=0 v(xarray.x13_9.s)=0 v(xarray.x13_10.s)=0 v(xarray.x13_11.s)=0 v(xarray.x13_12.s)=0 v(xarray.x13_13.s)=0 v(xarray.x13_14.s)=0 v(xarray.x13_15.s)=0
.ic v(xarray.x14_0.s)=0 v(xarray.x14_1.s)=0 v(xarray.x14_2.s)=0 v(xarray.x14_3.s)=0 v(xarray.x14_4.s)=0 v(xarray.x14_5.s)=0 v(xarray.x14_6.s)=0 v(xarray.x14_7.s)=0
.ic v(xarray.x14_8.s)=0 v(xarray.x14_9.s)=0 v(xarray.x14_10.s)=0 v(xarray.x14_11.s)=0 v(xarray.x14_12.s)=0 v(xarray.x14_13.s)=0 v(xarray.x14_14.s)=0 v(xarray.x14_15.s)=0
.ic v(xarray.x15_0.sb)=0 v(xarray.x15_1.sb)=0 v(xarray.x15_2.sb)=0 v(xarray.x15_3.sb)=0 v(xarray.x15_4.sb)=0 v(xarray.x15_5.sb)=0 v(xarray.x15_6.sb)=0 v(xarray.x15_7.sb)=0
.ic v(xarray.x15_8.sb)=0 v(xarray.x15_9.sb)=0 v(xarray.x15_10.sb)=0 v(xarray.x15_11.sb)=0 v(xarray.x15_12.sb)=0 v(xarray.x15_13.sb)=0 v(xarray.x15_14.sb)=0 v(xarray.x15_15.sb)=0
.ic v(xrr0.z)={vdd} v(xrr0.zb)=0 v(xrr1.z)={vdd} v(xrr1.zb)=0
.ic v(xrr2.z)={vdd} v(xrr2.zb)=0 v(xrr3.z)={vdd} v(xrr3.zb)=0
.ic v(xrr4.z)={vdd} v(xrr4.zb)=0 v(xrr5.z)={vdd} v(xrr5.zb)=0
.ic v(xrr6.z)={vdd} v(xrr6.zb)=0 v(xrr7.z)={vdd} v(xrr7.zb)=0
.ic v(xrr8.z)={vdd} v(xrr8.zb)=0 v(xrr9.z)={vdd} v(xrr9.zb)=0
.ic v(xrr10.z)={vdd} v(xrr10.zb)=0 v(xrr11.z)={vdd} v(xrr11.zb)=0
.ic v(xrr12.z)={vdd} v(xrr12.zb)=0 v(xrr13.z)={vdd} v(xrr13.zb)=0
.ic v(xrr14.z)={vdd} v(xrr14.zb)=0 v(xrr15.z)={vdd} v(xrr15.zb)=0

* Start the switch asleep. Without these the operating point needed gmin
* stepping, which took most of the run.
.nodeset v(vdda)={vret} v(xpower.sleepb)=0 v(xpower.na)={vdd} v(xpower.nab)=0 v(xpower.ga)={vdd}
.nodeset v(xpower.nr)=0 v(xpower.nrb)={vdd} v(xpower.gr)=0
.save v(sleepl) v(vdda) v(ren) v(rwl15) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* a Q that follows RBL only after the read enable falls is still timed
.tran 0.2n 22n

* release to VDDA within 5 % of VDD
.meas tran release when v(sleepl)='vdd/2' fall=1
.meas tran recovered when v(vdda)='0.95*vdd' rise=1
.meas tran t_wake param='recovered - release'
.meas tran wordline when v(rwl15)='vdd/2' rise=1
