* havloop power switch bench, VDDA recovering from VRET onto VDD

* supplies
VDD vdd 0 {vdd}
VRET vret 0 {vret}

* SLEEP through a kit buffer, falling at 2 ns once VDDA sits on VRET
VSLEEP sleep_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
XSLEEP sleep sleep_source vdd 0 sg13g2_buf_1

XDUT sleep vdd vret vdda 0 power_switch

* the array as in sleep: wordlines inactive, bitlines held low
XARRAY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vdd 0 array

* every cell holds 0
.ic v(xarray.x0_0.s)=0 v(xarray.x0_0.sb)={vret} v(xarray.x0_0.q)=0 v(xarray.x0_1.s)=0
+ v(xarray.x0_1.sb)={vret} v(xarray.x0_1.q)=0 v(xarray.x0_2.s)=0 v(xarray.x0_2.sb)={vret}
+ v(xarray.x0_2.q)=0 v(xarray.x0_3.s)=0 v(xarray.x0_3.sb)={vret} v(xarray.x0_3.q)=0
+ v(xarray.x0_4.s)=0 v(xarray.x0_4.sb)={vret} v(xarray.x0_4.q)=0 v(xarray.x0_5.s)=0
+ v(xarray.x0_5.sb)={vret} v(xarray.x0_5.q)=0 v(xarray.x0_6.s)=0 v(xarray.x0_6.sb)={vret}
+ v(xarray.x0_6.q)=0 v(xarray.x0_7.s)=0 v(xarray.x0_7.sb)={vret} v(xarray.x0_7.q)=0
+ v(xarray.x0_8.s)=0 v(xarray.x0_8.sb)={vret} v(xarray.x0_8.q)=0 v(xarray.x0_9.s)=0
+ v(xarray.x0_9.sb)={vret} v(xarray.x0_9.q)=0 v(xarray.x0_10.s)=0 v(xarray.x0_10.sb)={vret}
+ v(xarray.x0_10.q)=0 v(xarray.x0_11.s)=0 v(xarray.x0_11.sb)={vret} v(xarray.x0_11.q)=0
+ v(xarray.x0_12.s)=0 v(xarray.x0_12.sb)={vret} v(xarray.x0_12.q)=0 v(xarray.x0_13.s)=0
+ v(xarray.x0_13.sb)={vret} v(xarray.x0_13.q)=0 v(xarray.x0_14.s)=0 v(xarray.x0_14.sb)={vret}
+ v(xarray.x0_14.q)=0 v(xarray.x0_15.s)=0 v(xarray.x0_15.sb)={vret} v(xarray.x0_15.q)=0
+ v(xarray.x1_0.s)=0 v(xarray.x1_0.sb)={vret} v(xarray.x1_0.q)=0 v(xarray.x1_1.s)=0
+ v(xarray.x1_1.sb)={vret} v(xarray.x1_1.q)=0 v(xarray.x1_2.s)=0 v(xarray.x1_2.sb)={vret}
+ v(xarray.x1_2.q)=0 v(xarray.x1_3.s)=0 v(xarray.x1_3.sb)={vret} v(xarray.x1_3.q)=0
+ v(xarray.x1_4.s)=0 v(xarray.x1_4.sb)={vret} v(xarray.x1_4.q)=0 v(xarray.x1_5.s)=0
+ v(xarray.x1_5.sb)={vret} v(xarray.x1_5.q)=0 v(xarray.x1_6.s)=0 v(xarray.x1_6.sb)={vret}
+ v(xarray.x1_6.q)=0 v(xarray.x1_7.s)=0 v(xarray.x1_7.sb)={vret} v(xarray.x1_7.q)=0
+ v(xarray.x1_8.s)=0 v(xarray.x1_8.sb)={vret} v(xarray.x1_8.q)=0 v(xarray.x1_9.s)=0
+ v(xarray.x1_9.sb)={vret} v(xarray.x1_9.q)=0 v(xarray.x1_10.s)=0 v(xarray.x1_10.sb)={vret}
+ v(xarray.x1_10.q)=0 v(xarray.x1_11.s)=0 v(xarray.x1_11.sb)={vret} v(xarray.x1_11.q)=0
+ v(xarray.x1_12.s)=0 v(xarray.x1_12.sb)={vret} v(xarray.x1_12.q)=0 v(xarray.x1_13.s)=0
+ v(xarray.x1_13.sb)={vret} v(xarray.x1_13.q)=0 v(xarray.x1_14.s)=0 v(xarray.x1_14.sb)={vret}
+ v(xarray.x1_14.q)=0 v(xarray.x1_15.s)=0 v(xarray.x1_15.sb)={vret} v(xarray.x1_15.q)=0
+ v(xarray.x2_0.s)=0 v(xarray.x2_0.sb)={vret} v(xarray.x2_0.q)=0 v(xarray.x2_1.s)=0
+ v(xarray.x2_1.sb)={vret} v(xarray.x2_1.q)=0 v(xarray.x2_2.s)=0 v(xarray.x2_2.sb)={vret}
+ v(xarray.x2_2.q)=0 v(xarray.x2_3.s)=0 v(xarray.x2_3.sb)={vret} v(xarray.x2_3.q)=0
+ v(xarray.x2_4.s)=0 v(xarray.x2_4.sb)={vret} v(xarray.x2_4.q)=0 v(xarray.x2_5.s)=0
+ v(xarray.x2_5.sb)={vret} v(xarray.x2_5.q)=0 v(xarray.x2_6.s)=0 v(xarray.x2_6.sb)={vret}
+ v(xarray.x2_6.q)=0 v(xarray.x2_7.s)=0 v(xarray.x2_7.sb)={vret} v(xarray.x2_7.q)=0
+ v(xarray.x2_8.s)=0 v(xarray.x2_8.sb)={vret} v(xarray.x2_8.q)=0 v(xarray.x2_9.s)=0
+ v(xarray.x2_9.sb)={vret} v(xarray.x2_9.q)=0 v(xarray.x2_10.s)=0 v(xarray.x2_10.sb)={vret}
+ v(xarray.x2_10.q)=0 v(xarray.x2_11.s)=0 v(xarray.x2_11.sb)={vret} v(xarray.x2_11.q)=0
+ v(xarray.x2_12.s)=0 v(xarray.x2_12.sb)={vret} v(xarray.x2_12.q)=0 v(xarray.x2_13.s)=0
+ v(xarray.x2_13.sb)={vret} v(xarray.x2_13.q)=0 v(xarray.x2_14.s)=0 v(xarray.x2_14.sb)={vret}
+ v(xarray.x2_14.q)=0 v(xarray.x2_15.s)=0 v(xarray.x2_15.sb)={vret} v(xarray.x2_15.q)=0
+ v(xarray.x3_0.s)=0 v(xarray.x3_0.sb)={vret} v(xarray.x3_0.q)=0 v(xarray.x3_1.s)=0
+ v(xarray.x3_1.sb)={vret} v(xarray.x3_1.q)=0 v(xarray.x3_2.s)=0 v(xarray.x3_2.sb)={vret}
+ v(xarray.x3_2.q)=0 v(xarray.x3_3.s)=0 v(xarray.x3_3.sb)={vret} v(xarray.x3_3.q)=0
+ v(xarray.x3_4.s)=0 v(xarray.x3_4.sb)={vret} v(xarray.x3_4.q)=0 v(xarray.x3_5.s)=0
+ v(xarray.x3_5.sb)={vret} v(xarray.x3_5.q)=0 v(xarray.x3_6.s)=0 v(xarray.x3_6.sb)={vret}
+ v(xarray.x3_6.q)=0 v(xarray.x3_7.s)=0 v(xarray.x3_7.sb)={vret} v(xarray.x3_7.q)=0
+ v(xarray.x3_8.s)=0 v(xarray.x3_8.sb)={vret} v(xarray.x3_8.q)=0 v(xarray.x3_9.s)=0
+ v(xarray.x3_9.sb)={vret} v(xarray.x3_9.q)=0 v(xarray.x3_10.s)=0 v(xarray.x3_10.sb)={vret}
+ v(xarray.x3_10.q)=0 v(xarray.x3_11.s)=0 v(xarray.x3_11.sb)={vret} v(xarray.x3_11.q)=0
+ v(xarray.x3_12.s)=0 v(xarray.x3_12.sb)={vret} v(xarray.x3_12.q)=0 v(xarray.x3_13.s)=0
+ v(xarray.x3_13.sb)={vret} v(xarray.x3_13.q)=0 v(xarray.x3_14.s)=0 v(xarray.x3_14.sb)={vret}
+ v(xarray.x3_14.q)=0 v(xarray.x3_15.s)=0 v(xarray.x3_15.sb)={vret} v(xarray.x3_15.q)=0
+ v(xarray.x4_0.s)=0 v(xarray.x4_0.sb)={vret} v(xarray.x4_0.q)=0 v(xarray.x4_1.s)=0
+ v(xarray.x4_1.sb)={vret} v(xarray.x4_1.q)=0 v(xarray.x4_2.s)=0 v(xarray.x4_2.sb)={vret}
+ v(xarray.x4_2.q)=0 v(xarray.x4_3.s)=0 v(xarray.x4_3.sb)={vret} v(xarray.x4_3.q)=0
+ v(xarray.x4_4.s)=0 v(xarray.x4_4.sb)={vret} v(xarray.x4_4.q)=0 v(xarray.x4_5.s)=0
+ v(xarray.x4_5.sb)={vret} v(xarray.x4_5.q)=0 v(xarray.x4_6.s)=0 v(xarray.x4_6.sb)={vret}
+ v(xarray.x4_6.q)=0 v(xarray.x4_7.s)=0 v(xarray.x4_7.sb)={vret} v(xarray.x4_7.q)=0
+ v(xarray.x4_8.s)=0 v(xarray.x4_8.sb)={vret} v(xarray.x4_8.q)=0 v(xarray.x4_9.s)=0
+ v(xarray.x4_9.sb)={vret} v(xarray.x4_9.q)=0 v(xarray.x4_10.s)=0 v(xarray.x4_10.sb)={vret}
+ v(xarray.x4_10.q)=0 v(xarray.x4_11.s)=0 v(xarray.x4_11.sb)={vret} v(xarray.x4_11.q)=0
+ v(xarray.x4_12.s)=0 v(xarray.x4_12.sb)={vret} v(xarray.x4_12.q)=0 v(xarray.x4_13.s)=0
+ v(xarray.x4_13.sb)={vret} v(xarray.x4_13.q)=0 v(xarray.x4_14.s)=0 v(xarray.x4_14.sb)={vret}
+ v(xarray.x4_14.q)=0 v(xarray.x4_15.s)=0 v(xarray.x4_15.sb)={vret} v(xarray.x4_15.q)=0
+ v(xarray.x5_0.s)=0 v(xarray.x5_0.sb)={vret} v(xarray.x5_0.q)=0 v(xarray.x5_1.s)=0
+ v(xarray.x5_1.sb)={vret} v(xarray.x5_1.q)=0 v(xarray.x5_2.s)=0 v(xarray.x5_2.sb)={vret}
+ v(xarray.x5_2.q)=0 v(xarray.x5_3.s)=0 v(xarray.x5_3.sb)={vret} v(xarray.x5_3.q)=0
+ v(xarray.x5_4.s)=0 v(xarray.x5_4.sb)={vret} v(xarray.x5_4.q)=0 v(xarray.x5_5.s)=0
+ v(xarray.x5_5.sb)={vret} v(xarray.x5_5.q)=0 v(xarray.x5_6.s)=0 v(xarray.x5_6.sb)={vret}
+ v(xarray.x5_6.q)=0 v(xarray.x5_7.s)=0 v(xarray.x5_7.sb)={vret} v(xarray.x5_7.q)=0
+ v(xarray.x5_8.s)=0 v(xarray.x5_8.sb)={vret} v(xarray.x5_8.q)=0 v(xarray.x5_9.s)=0
+ v(xarray.x5_9.sb)={vret} v(xarray.x5_9.q)=0 v(xarray.x5_10.s)=0 v(xarray.x5_10.sb)={vret}
+ v(xarray.x5_10.q)=0 v(xarray.x5_11.s)=0 v(xarray.x5_11.sb)={vret} v(xarray.x5_11.q)=0
+ v(xarray.x5_12.s)=0 v(xarray.x5_12.sb)={vret} v(xarray.x5_12.q)=0 v(xarray.x5_13.s)=0
+ v(xarray.x5_13.sb)={vret} v(xarray.x5_13.q)=0 v(xarray.x5_14.s)=0 v(xarray.x5_14.sb)={vret}
+ v(xarray.x5_14.q)=0 v(xarray.x5_15.s)=0 v(xarray.x5_15.sb)={vret} v(xarray.x5_15.q)=0
+ v(xarray.x6_0.s)=0 v(xarray.x6_0.sb)={vret} v(xarray.x6_0.q)=0 v(xarray.x6_1.s)=0
+ v(xarray.x6_1.sb)={vret} v(xarray.x6_1.q)=0 v(xarray.x6_2.s)=0 v(xarray.x6_2.sb)={vret}
+ v(xarray.x6_2.q)=0 v(xarray.x6_3.s)=0 v(xarray.x6_3.sb)={vret} v(xarray.x6_3.q)=0
+ v(xarray.x6_4.s)=0 v(xarray.x6_4.sb)={vret} v(xarray.x6_4.q)=0 v(xarray.x6_5.s)=0
+ v(xarray.x6_5.sb)={vret} v(xarray.x6_5.q)=0 v(xarray.x6_6.s)=0 v(xarray.x6_6.sb)={vret}
+ v(xarray.x6_6.q)=0 v(xarray.x6_7.s)=0 v(xarray.x6_7.sb)={vret} v(xarray.x6_7.q)=0
+ v(xarray.x6_8.s)=0 v(xarray.x6_8.sb)={vret} v(xarray.x6_8.q)=0 v(xarray.x6_9.s)=0
+ v(xarray.x6_9.sb)={vret} v(xarray.x6_9.q)=0 v(xarray.x6_10.s)=0 v(xarray.x6_10.sb)={vret}
+ v(xarray.x6_10.q)=0 v(xarray.x6_11.s)=0 v(xarray.x6_11.sb)={vret} v(xarray.x6_11.q)=0
+ v(xarray.x6_12.s)=0 v(xarray.x6_12.sb)={vret} v(xarray.x6_12.q)=0 v(xarray.x6_13.s)=0
+ v(xarray.x6_13.sb)={vret} v(xarray.x6_13.q)=0 v(xarray.x6_14.s)=0 v(xarray.x6_14.sb)={vret}
+ v(xarray.x6_14.q)=0 v(xarray.x6_15.s)=0 v(xarray.x6_15.sb)={vret} v(xarray.x6_15.q)=0
+ v(xarray.x7_0.s)=0 v(xarray.x7_0.sb)={vret} v(xarray.x7_0.q)=0 v(xarray.x7_1.s)=0
+ v(xarray.x7_1.sb)={vret} v(xarray.x7_1.q)=0 v(xarray.x7_2.s)=0 v(xarray.x7_2.sb)={vret}
+ v(xarray.x7_2.q)=0 v(xarray.x7_3.s)=0 v(xarray.x7_3.sb)={vret} v(xarray.x7_3.q)=0
+ v(xarray.x7_4.s)=0 v(xarray.x7_4.sb)={vret} v(xarray.x7_4.q)=0 v(xarray.x7_5.s)=0
+ v(xarray.x7_5.sb)={vret} v(xarray.x7_5.q)=0 v(xarray.x7_6.s)=0 v(xarray.x7_6.sb)={vret}
+ v(xarray.x7_6.q)=0 v(xarray.x7_7.s)=0 v(xarray.x7_7.sb)={vret} v(xarray.x7_7.q)=0
+ v(xarray.x7_8.s)=0 v(xarray.x7_8.sb)={vret} v(xarray.x7_8.q)=0 v(xarray.x7_9.s)=0
+ v(xarray.x7_9.sb)={vret} v(xarray.x7_9.q)=0 v(xarray.x7_10.s)=0 v(xarray.x7_10.sb)={vret}
+ v(xarray.x7_10.q)=0 v(xarray.x7_11.s)=0 v(xarray.x7_11.sb)={vret} v(xarray.x7_11.q)=0
+ v(xarray.x7_12.s)=0 v(xarray.x7_12.sb)={vret} v(xarray.x7_12.q)=0 v(xarray.x7_13.s)=0
+ v(xarray.x7_13.sb)={vret} v(xarray.x7_13.q)=0 v(xarray.x7_14.s)=0 v(xarray.x7_14.sb)={vret}
+ v(xarray.x7_14.q)=0 v(xarray.x7_15.s)=0 v(xarray.x7_15.sb)={vret} v(xarray.x7_15.q)=0
+ v(xarray.x8_0.s)=0 v(xarray.x8_0.sb)={vret} v(xarray.x8_0.q)=0 v(xarray.x8_1.s)=0
+ v(xarray.x8_1.sb)={vret} v(xarray.x8_1.q)=0 v(xarray.x8_2.s)=0 v(xarray.x8_2.sb)={vret}
+ v(xarray.x8_2.q)=0 v(xarray.x8_3.s)=0 v(xarray.x8_3.sb)={vret} v(xarray.x8_3.q)=0
+ v(xarray.x8_4.s)=0 v(xarray.x8_4.sb)={vret} v(xarray.x8_4.q)=0 v(xarray.x8_5.s)=0
+ v(xarray.x8_5.sb)={vret} v(xarray.x8_5.q)=0 v(xarray.x8_6.s)=0 v(xarray.x8_6.sb)={vret}
+ v(xarray.x8_6.q)=0 v(xarray.x8_7.s)=0 v(xarray.x8_7.sb)={vret} v(xarray.x8_7.q)=0
+ v(xarray.x8_8.s)=0 v(xarray.x8_8.sb)={vret} v(xarray.x8_8.q)=0 v(xarray.x8_9.s)=0
+ v(xarray.x8_9.sb)={vret} v(xarray.x8_9.q)=0 v(xarray.x8_10.s)=0 v(xarray.x8_10.sb)={vret}
+ v(xarray.x8_10.q)=0 v(xarray.x8_11.s)=0 v(xarray.x8_11.sb)={vret} v(xarray.x8_11.q)=0
+ v(xarray.x8_12.s)=0 v(xarray.x8_12.sb)={vret} v(xarray.x8_12.q)=0 v(xarray.x8_13.s)=0
+ v(xarray.x8_13.sb)={vret} v(xarray.x8_13.q)=0 v(xarray.x8_14.s)=0 v(xarray.x8_14.sb)={vret}
+ v(xarray.x8_14.q)=0 v(xarray.x8_15.s)=0 v(xarray.x8_15.sb)={vret} v(xarray.x8_15.q)=0
+ v(xarray.x9_0.s)=0 v(xarray.x9_0.sb)={vret} v(xarray.x9_0.q)=0 v(xarray.x9_1.s)=0
+ v(xarray.x9_1.sb)={vret} v(xarray.x9_1.q)=0 v(xarray.x9_2.s)=0 v(xarray.x9_2.sb)={vret}
+ v(xarray.x9_2.q)=0 v(xarray.x9_3.s)=0 v(xarray.x9_3.sb)={vret} v(xarray.x9_3.q)=0
+ v(xarray.x9_4.s)=0 v(xarray.x9_4.sb)={vret} v(xarray.x9_4.q)=0 v(xarray.x9_5.s)=0
+ v(xarray.x9_5.sb)={vret} v(xarray.x9_5.q)=0 v(xarray.x9_6.s)=0 v(xarray.x9_6.sb)={vret}
+ v(xarray.x9_6.q)=0 v(xarray.x9_7.s)=0 v(xarray.x9_7.sb)={vret} v(xarray.x9_7.q)=0
+ v(xarray.x9_8.s)=0 v(xarray.x9_8.sb)={vret} v(xarray.x9_8.q)=0 v(xarray.x9_9.s)=0
+ v(xarray.x9_9.sb)={vret} v(xarray.x9_9.q)=0 v(xarray.x9_10.s)=0 v(xarray.x9_10.sb)={vret}
+ v(xarray.x9_10.q)=0 v(xarray.x9_11.s)=0 v(xarray.x9_11.sb)={vret} v(xarray.x9_11.q)=0
+ v(xarray.x9_12.s)=0 v(xarray.x9_12.sb)={vret} v(xarray.x9_12.q)=0 v(xarray.x9_13.s)=0
+ v(xarray.x9_13.sb)={vret} v(xarray.x9_13.q)=0 v(xarray.x9_14.s)=0 v(xarray.x9_14.sb)={vret}
+ v(xarray.x9_14.q)=0 v(xarray.x9_15.s)=0 v(xarray.x9_15.sb)={vret} v(xarray.x9_15.q)=0
+ v(xarray.x10_0.s)=0 v(xarray.x10_0.sb)={vret} v(xarray.x10_0.q)=0 v(xarray.x10_1.s)=0
+ v(xarray.x10_1.sb)={vret} v(xarray.x10_1.q)=0 v(xarray.x10_2.s)=0 v(xarray.x10_2.sb)={vret}
+ v(xarray.x10_2.q)=0 v(xarray.x10_3.s)=0 v(xarray.x10_3.sb)={vret} v(xarray.x10_3.q)=0
+ v(xarray.x10_4.s)=0 v(xarray.x10_4.sb)={vret} v(xarray.x10_4.q)=0 v(xarray.x10_5.s)=0
+ v(xarray.x10_5.sb)={vret} v(xarray.x10_5.q)=0 v(xarray.x10_6.s)=0 v(xarray.x10_6.sb)={vret}
+ v(xarray.x10_6.q)=0 v(xarray.x10_7.s)=0 v(xarray.x10_7.sb)={vret} v(xarray.x10_7.q)=0
+ v(xarray.x10_8.s)=0 v(xarray.x10_8.sb)={vret} v(xarray.x10_8.q)=0 v(xarray.x10_9.s)=0
+ v(xarray.x10_9.sb)={vret} v(xarray.x10_9.q)=0 v(xarray.x10_10.s)=0 v(xarray.x10_10.sb)={vret}
+ v(xarray.x10_10.q)=0 v(xarray.x10_11.s)=0 v(xarray.x10_11.sb)={vret} v(xarray.x10_11.q)=0
+ v(xarray.x10_12.s)=0 v(xarray.x10_12.sb)={vret} v(xarray.x10_12.q)=0 v(xarray.x10_13.s)=0
+ v(xarray.x10_13.sb)={vret} v(xarray.x10_13.q)=0 v(xarray.x10_14.s)=0
+ v(xarray.x10_14.sb)={vret} v(xarray.x10_14.q)=0 v(xarray.x10_15.s)=0
+ v(xarray.x10_15.sb)={vret} v(xarray.x10_15.q)=0 v(xarray.x11_0.s)=0 v(xarray.x11_0.sb)={vret}
+ v(xarray.x11_0.q)=0 v(xarray.x11_1.s)=0 v(xarray.x11_1.sb)={vret} v(xarray.x11_1.q)=0
+ v(xarray.x11_2.s)=0 v(xarray.x11_2.sb)={vret} v(xarray.x11_2.q)=0 v(xarray.x11_3.s)=0
+ v(xarray.x11_3.sb)={vret} v(xarray.x11_3.q)=0 v(xarray.x11_4.s)=0 v(xarray.x11_4.sb)={vret}
+ v(xarray.x11_4.q)=0 v(xarray.x11_5.s)=0 v(xarray.x11_5.sb)={vret} v(xarray.x11_5.q)=0
+ v(xarray.x11_6.s)=0 v(xarray.x11_6.sb)={vret} v(xarray.x11_6.q)=0 v(xarray.x11_7.s)=0
+ v(xarray.x11_7.sb)={vret} v(xarray.x11_7.q)=0 v(xarray.x11_8.s)=0 v(xarray.x11_8.sb)={vret}
+ v(xarray.x11_8.q)=0 v(xarray.x11_9.s)=0 v(xarray.x11_9.sb)={vret} v(xarray.x11_9.q)=0
+ v(xarray.x11_10.s)=0 v(xarray.x11_10.sb)={vret} v(xarray.x11_10.q)=0 v(xarray.x11_11.s)=0
+ v(xarray.x11_11.sb)={vret} v(xarray.x11_11.q)=0 v(xarray.x11_12.s)=0
+ v(xarray.x11_12.sb)={vret} v(xarray.x11_12.q)=0 v(xarray.x11_13.s)=0
+ v(xarray.x11_13.sb)={vret} v(xarray.x11_13.q)=0 v(xarray.x11_14.s)=0
+ v(xarray.x11_14.sb)={vret} v(xarray.x11_14.q)=0 v(xarray.x11_15.s)=0
+ v(xarray.x11_15.sb)={vret} v(xarray.x11_15.q)=0 v(xarray.x12_0.s)=0 v(xarray.x12_0.sb)={vret}
+ v(xarray.x12_0.q)=0 v(xarray.x12_1.s)=0 v(xarray.x12_1.sb)={vret} v(xarray.x12_1.q)=0
+ v(xarray.x12_2.s)=0 v(xarray.x12_2.sb)={vret} v(xarray.x12_2.q)=0 v(xarray.x12_3.s)=0
+ v(xarray.x12_3.sb)={vret} v(xarray.x12_3.q)=0 v(xarray.x12_4.s)=0 v(xarray.x12_4.sb)={vret}
+ v(xarray.x12_4.q)=0 v(xarray.x12_5.s)=0 v(xarray.x12_5.sb)={vret} v(xarray.x12_5.q)=0
+ v(xarray.x12_6.s)=0 v(xarray.x12_6.sb)={vret} v(xarray.x12_6.q)=0 v(xarray.x12_7.s)=0
+ v(xarray.x12_7.sb)={vret} v(xarray.x12_7.q)=0 v(xarray.x12_8.s)=0 v(xarray.x12_8.sb)={vret}
+ v(xarray.x12_8.q)=0 v(xarray.x12_9.s)=0 v(xarray.x12_9.sb)={vret} v(xarray.x12_9.q)=0
+ v(xarray.x12_10.s)=0 v(xarray.x12_10.sb)={vret} v(xarray.x12_10.q)=0 v(xarray.x12_11.s)=0
+ v(xarray.x12_11.sb)={vret} v(xarray.x12_11.q)=0 v(xarray.x12_12.s)=0
+ v(xarray.x12_12.sb)={vret} v(xarray.x12_12.q)=0 v(xarray.x12_13.s)=0
+ v(xarray.x12_13.sb)={vret} v(xarray.x12_13.q)=0 v(xarray.x12_14.s)=0
+ v(xarray.x12_14.sb)={vret} v(xarray.x12_14.q)=0 v(xarray.x12_15.s)=0
+ v(xarray.x12_15.sb)={vret} v(xarray.x12_15.q)=0 v(xarray.x13_0.s)=0 v(xarray.x13_0.sb)={vret}
+ v(xarray.x13_0.q)=0 v(xarray.x13_1.s)=0 v(xarray.x13_1.sb)={vret} v(xarray.x13_1.q)=0
+ v(xarray.x13_2.s)=0 v(xarray.x13_2.sb)={vret} v(xarray.x13_2.q)=0 v(xarray.x13_3.s)=0
+ v(xarray.x13_3.sb)={vret} v(xarray.x13_3.q)=0 v(xarray.x13_4.s)=0 v(xarray.x13_4.sb)={vret}
+ v(xarray.x13_4.q)=0 v(xarray.x13_5.s)=0 v(xarray.x13_5.sb)={vret} v(xarray.x13_5.q)=0
+ v(xarray.x13_6.s)=0 v(xarray.x13_6.sb)={vret} v(xarray.x13_6.q)=0 v(xarray.x13_7.s)=0
+ v(xarray.x13_7.sb)={vret} v(xarray.x13_7.q)=0 v(xarray.x13_8.s)=0 v(xarray.x13_8.sb)={vret}
+ v(xarray.x13_8.q)=0 v(xarray.x13_9.s)=0 v(xarray.x13_9.sb)={vret} v(xarray.x13_9.q)=0
+ v(xarray.x13_10.s)=0 v(xarray.x13_10.sb)={vret} v(xarray.x13_10.q)=0 v(xarray.x13_11.s)=0
+ v(xarray.x13_11.sb)={vret} v(xarray.x13_11.q)=0 v(xarray.x13_12.s)=0
+ v(xarray.x13_12.sb)={vret} v(xarray.x13_12.q)=0 v(xarray.x13_13.s)=0
+ v(xarray.x13_13.sb)={vret} v(xarray.x13_13.q)=0 v(xarray.x13_14.s)=0
+ v(xarray.x13_14.sb)={vret} v(xarray.x13_14.q)=0 v(xarray.x13_15.s)=0
+ v(xarray.x13_15.sb)={vret} v(xarray.x13_15.q)=0 v(xarray.x14_0.s)=0 v(xarray.x14_0.sb)={vret}
+ v(xarray.x14_0.q)=0 v(xarray.x14_1.s)=0 v(xarray.x14_1.sb)={vret} v(xarray.x14_1.q)=0
+ v(xarray.x14_2.s)=0 v(xarray.x14_2.sb)={vret} v(xarray.x14_2.q)=0 v(xarray.x14_3.s)=0
+ v(xarray.x14_3.sb)={vret} v(xarray.x14_3.q)=0 v(xarray.x14_4.s)=0 v(xarray.x14_4.sb)={vret}
+ v(xarray.x14_4.q)=0 v(xarray.x14_5.s)=0 v(xarray.x14_5.sb)={vret} v(xarray.x14_5.q)=0
+ v(xarray.x14_6.s)=0 v(xarray.x14_6.sb)={vret} v(xarray.x14_6.q)=0 v(xarray.x14_7.s)=0
+ v(xarray.x14_7.sb)={vret} v(xarray.x14_7.q)=0 v(xarray.x14_8.s)=0 v(xarray.x14_8.sb)={vret}
+ v(xarray.x14_8.q)=0 v(xarray.x14_9.s)=0 v(xarray.x14_9.sb)={vret} v(xarray.x14_9.q)=0
+ v(xarray.x14_10.s)=0 v(xarray.x14_10.sb)={vret} v(xarray.x14_10.q)=0 v(xarray.x14_11.s)=0
+ v(xarray.x14_11.sb)={vret} v(xarray.x14_11.q)=0 v(xarray.x14_12.s)=0
+ v(xarray.x14_12.sb)={vret} v(xarray.x14_12.q)=0 v(xarray.x14_13.s)=0
+ v(xarray.x14_13.sb)={vret} v(xarray.x14_13.q)=0 v(xarray.x14_14.s)=0
+ v(xarray.x14_14.sb)={vret} v(xarray.x14_14.q)=0 v(xarray.x14_15.s)=0
+ v(xarray.x14_15.sb)={vret} v(xarray.x14_15.q)=0 v(xarray.x15_0.s)=0 v(xarray.x15_0.sb)={vret}
+ v(xarray.x15_0.q)=0 v(xarray.x15_1.s)=0 v(xarray.x15_1.sb)={vret} v(xarray.x15_1.q)=0
+ v(xarray.x15_2.s)=0 v(xarray.x15_2.sb)={vret} v(xarray.x15_2.q)=0 v(xarray.x15_3.s)=0
+ v(xarray.x15_3.sb)={vret} v(xarray.x15_3.q)=0 v(xarray.x15_4.s)=0 v(xarray.x15_4.sb)={vret}
+ v(xarray.x15_4.q)=0 v(xarray.x15_5.s)=0 v(xarray.x15_5.sb)={vret} v(xarray.x15_5.q)=0
+ v(xarray.x15_6.s)=0 v(xarray.x15_6.sb)={vret} v(xarray.x15_6.q)=0 v(xarray.x15_7.s)=0
+ v(xarray.x15_7.sb)={vret} v(xarray.x15_7.q)=0 v(xarray.x15_8.s)=0 v(xarray.x15_8.sb)={vret}
+ v(xarray.x15_8.q)=0 v(xarray.x15_9.s)=0 v(xarray.x15_9.sb)={vret} v(xarray.x15_9.q)=0
+ v(xarray.x15_10.s)=0 v(xarray.x15_10.sb)={vret} v(xarray.x15_10.q)=0 v(xarray.x15_11.s)=0
+ v(xarray.x15_11.sb)={vret} v(xarray.x15_11.q)=0 v(xarray.x15_12.s)=0
+ v(xarray.x15_12.sb)={vret} v(xarray.x15_12.q)=0 v(xarray.x15_13.s)=0
+ v(xarray.x15_13.sb)={vret} v(xarray.x15_13.q)=0 v(xarray.x15_14.s)=0
+ v(xarray.x15_14.sb)={vret} v(xarray.x15_14.q)=0 v(xarray.x15_15.s)=0
+ v(xarray.x15_15.sb)={vret} v(xarray.x15_15.q)=0

.tran 10p 9n
.save v(sleep) v(vdda) v(xdut.ga) v(xdut.gr)

* VDDA settled on VRET before the release
.meas tran vdda_asleep find v(vdda) at=1.9n

* SLEEP at half supply to VDDA within 5 % of VDD
.meas tran wake trig v(sleep) val='vdd/2' fall=1 targ v(vdda) val='0.95 * vdd' rise=1
.meas tran wake_ns param='wake * 1e9'

.end
