* havloop array read bench, far cell on the extracted array
* Cell X15_15 sits farthest from the wordline drivers (left) and from the read
* receivers (bottom). Row 15 holds 0xFFFF and every other row 0x0000, so every
* read bitline rises from 0 V together. Only the read of row 15 is simulated.

* supplies
VDD vdd 0 {vdd}

* read wordline pair of row 15, each through a kit buffer
VRD read_in 0 PWL(0 0 0.3n 0 0.35n {vdd})
VRDB read_in_b 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)
XDRV rwl15 read_in vdd 0 sg13g2_buf_8
XDRVB rwlb15 read_in_b vdd 0 sg13g2_buf_8

* bitline hold, released before the wordline rises
VHOLD hold 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0)

* the array, idle wordlines and write bitlines held by their drivers
XARRAY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd rwlb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6
+ rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd vdd 0 array

* receiver load on every read bitline: bitline inverter and hold NMOS
XLP0 out0 rbl0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN0 out0 rbl0 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH0 rbl0 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP1 out1 rbl1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN1 out1 rbl1 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH1 rbl1 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP2 out2 rbl2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN2 out2 rbl2 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH2 rbl2 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP3 out3 rbl3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN3 out3 rbl3 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH3 rbl3 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP4 out4 rbl4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN4 out4 rbl4 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH4 rbl4 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP5 out5 rbl5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN5 out5 rbl5 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH5 rbl5 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP6 out6 rbl6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN6 out6 rbl6 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH6 rbl6 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP7 out7 rbl7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN7 out7 rbl7 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH7 rbl7 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP8 out8 rbl8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN8 out8 rbl8 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH8 rbl8 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP9 out9 rbl9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN9 out9 rbl9 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH9 rbl9 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP10 out10 rbl10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN10 out10 rbl10 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH10 rbl10 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP11 out11 rbl11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN11 out11 rbl11 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH11 rbl11 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP12 out12 rbl12 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN12 out12 rbl12 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH12 rbl12 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP13 out13 rbl13 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN13 out13 rbl13 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH13 rbl13 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP14 out14 rbl14 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN14 out14 rbl14 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH14 rbl14 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLP15 out15 rbl15 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN15 out15 rbl15 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XLH15 rbl15 hold 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* stored data, row 15 all ones
.ic v(xarray.x0_0.s)=0 v(xarray.x0_0.sb)={vdd} v(xarray.x0_0.q)=0 v(xarray.x0_1.s)=0
+ v(xarray.x0_1.sb)={vdd} v(xarray.x0_1.q)=0 v(xarray.x0_2.s)=0 v(xarray.x0_2.sb)={vdd}
+ v(xarray.x0_2.q)=0 v(xarray.x0_3.s)=0 v(xarray.x0_3.sb)={vdd} v(xarray.x0_3.q)=0
+ v(xarray.x0_4.s)=0 v(xarray.x0_4.sb)={vdd} v(xarray.x0_4.q)=0 v(xarray.x0_5.s)=0
+ v(xarray.x0_5.sb)={vdd} v(xarray.x0_5.q)=0 v(xarray.x0_6.s)=0 v(xarray.x0_6.sb)={vdd}
+ v(xarray.x0_6.q)=0 v(xarray.x0_7.s)=0 v(xarray.x0_7.sb)={vdd} v(xarray.x0_7.q)=0
+ v(xarray.x0_8.s)=0 v(xarray.x0_8.sb)={vdd} v(xarray.x0_8.q)=0 v(xarray.x0_9.s)=0
+ v(xarray.x0_9.sb)={vdd} v(xarray.x0_9.q)=0 v(xarray.x0_10.s)=0 v(xarray.x0_10.sb)={vdd}
+ v(xarray.x0_10.q)=0 v(xarray.x0_11.s)=0 v(xarray.x0_11.sb)={vdd} v(xarray.x0_11.q)=0
+ v(xarray.x0_12.s)=0 v(xarray.x0_12.sb)={vdd} v(xarray.x0_12.q)=0 v(xarray.x0_13.s)=0
+ v(xarray.x0_13.sb)={vdd} v(xarray.x0_13.q)=0 v(xarray.x0_14.s)=0 v(xarray.x0_14.sb)={vdd}
+ v(xarray.x0_14.q)=0 v(xarray.x0_15.s)=0 v(xarray.x0_15.sb)={vdd} v(xarray.x0_15.q)=0
+ v(xarray.x1_0.s)=0 v(xarray.x1_0.sb)={vdd} v(xarray.x1_0.q)=0 v(xarray.x1_1.s)=0
+ v(xarray.x1_1.sb)={vdd} v(xarray.x1_1.q)=0 v(xarray.x1_2.s)=0 v(xarray.x1_2.sb)={vdd}
+ v(xarray.x1_2.q)=0 v(xarray.x1_3.s)=0 v(xarray.x1_3.sb)={vdd} v(xarray.x1_3.q)=0
+ v(xarray.x1_4.s)=0 v(xarray.x1_4.sb)={vdd} v(xarray.x1_4.q)=0 v(xarray.x1_5.s)=0
+ v(xarray.x1_5.sb)={vdd} v(xarray.x1_5.q)=0 v(xarray.x1_6.s)=0 v(xarray.x1_6.sb)={vdd}
+ v(xarray.x1_6.q)=0 v(xarray.x1_7.s)=0 v(xarray.x1_7.sb)={vdd} v(xarray.x1_7.q)=0
+ v(xarray.x1_8.s)=0 v(xarray.x1_8.sb)={vdd} v(xarray.x1_8.q)=0 v(xarray.x1_9.s)=0
+ v(xarray.x1_9.sb)={vdd} v(xarray.x1_9.q)=0 v(xarray.x1_10.s)=0 v(xarray.x1_10.sb)={vdd}
+ v(xarray.x1_10.q)=0 v(xarray.x1_11.s)=0 v(xarray.x1_11.sb)={vdd} v(xarray.x1_11.q)=0
+ v(xarray.x1_12.s)=0 v(xarray.x1_12.sb)={vdd} v(xarray.x1_12.q)=0 v(xarray.x1_13.s)=0
+ v(xarray.x1_13.sb)={vdd} v(xarray.x1_13.q)=0 v(xarray.x1_14.s)=0 v(xarray.x1_14.sb)={vdd}
+ v(xarray.x1_14.q)=0 v(xarray.x1_15.s)=0 v(xarray.x1_15.sb)={vdd} v(xarray.x1_15.q)=0
+ v(xarray.x2_0.s)=0 v(xarray.x2_0.sb)={vdd} v(xarray.x2_0.q)=0 v(xarray.x2_1.s)=0
+ v(xarray.x2_1.sb)={vdd} v(xarray.x2_1.q)=0 v(xarray.x2_2.s)=0 v(xarray.x2_2.sb)={vdd}
+ v(xarray.x2_2.q)=0 v(xarray.x2_3.s)=0 v(xarray.x2_3.sb)={vdd} v(xarray.x2_3.q)=0
+ v(xarray.x2_4.s)=0 v(xarray.x2_4.sb)={vdd} v(xarray.x2_4.q)=0 v(xarray.x2_5.s)=0
+ v(xarray.x2_5.sb)={vdd} v(xarray.x2_5.q)=0 v(xarray.x2_6.s)=0 v(xarray.x2_6.sb)={vdd}
+ v(xarray.x2_6.q)=0 v(xarray.x2_7.s)=0 v(xarray.x2_7.sb)={vdd} v(xarray.x2_7.q)=0
+ v(xarray.x2_8.s)=0 v(xarray.x2_8.sb)={vdd} v(xarray.x2_8.q)=0 v(xarray.x2_9.s)=0
+ v(xarray.x2_9.sb)={vdd} v(xarray.x2_9.q)=0 v(xarray.x2_10.s)=0 v(xarray.x2_10.sb)={vdd}
+ v(xarray.x2_10.q)=0 v(xarray.x2_11.s)=0 v(xarray.x2_11.sb)={vdd} v(xarray.x2_11.q)=0
+ v(xarray.x2_12.s)=0 v(xarray.x2_12.sb)={vdd} v(xarray.x2_12.q)=0 v(xarray.x2_13.s)=0
+ v(xarray.x2_13.sb)={vdd} v(xarray.x2_13.q)=0 v(xarray.x2_14.s)=0 v(xarray.x2_14.sb)={vdd}
+ v(xarray.x2_14.q)=0 v(xarray.x2_15.s)=0 v(xarray.x2_15.sb)={vdd} v(xarray.x2_15.q)=0
+ v(xarray.x3_0.s)=0 v(xarray.x3_0.sb)={vdd} v(xarray.x3_0.q)=0 v(xarray.x3_1.s)=0
+ v(xarray.x3_1.sb)={vdd} v(xarray.x3_1.q)=0 v(xarray.x3_2.s)=0 v(xarray.x3_2.sb)={vdd}
+ v(xarray.x3_2.q)=0 v(xarray.x3_3.s)=0 v(xarray.x3_3.sb)={vdd} v(xarray.x3_3.q)=0
+ v(xarray.x3_4.s)=0 v(xarray.x3_4.sb)={vdd} v(xarray.x3_4.q)=0 v(xarray.x3_5.s)=0
+ v(xarray.x3_5.sb)={vdd} v(xarray.x3_5.q)=0 v(xarray.x3_6.s)=0 v(xarray.x3_6.sb)={vdd}
+ v(xarray.x3_6.q)=0 v(xarray.x3_7.s)=0 v(xarray.x3_7.sb)={vdd} v(xarray.x3_7.q)=0
+ v(xarray.x3_8.s)=0 v(xarray.x3_8.sb)={vdd} v(xarray.x3_8.q)=0 v(xarray.x3_9.s)=0
+ v(xarray.x3_9.sb)={vdd} v(xarray.x3_9.q)=0 v(xarray.x3_10.s)=0 v(xarray.x3_10.sb)={vdd}
+ v(xarray.x3_10.q)=0 v(xarray.x3_11.s)=0 v(xarray.x3_11.sb)={vdd} v(xarray.x3_11.q)=0
+ v(xarray.x3_12.s)=0 v(xarray.x3_12.sb)={vdd} v(xarray.x3_12.q)=0 v(xarray.x3_13.s)=0
+ v(xarray.x3_13.sb)={vdd} v(xarray.x3_13.q)=0 v(xarray.x3_14.s)=0 v(xarray.x3_14.sb)={vdd}
+ v(xarray.x3_14.q)=0 v(xarray.x3_15.s)=0 v(xarray.x3_15.sb)={vdd} v(xarray.x3_15.q)=0
+ v(xarray.x4_0.s)=0 v(xarray.x4_0.sb)={vdd} v(xarray.x4_0.q)=0 v(xarray.x4_1.s)=0
+ v(xarray.x4_1.sb)={vdd} v(xarray.x4_1.q)=0 v(xarray.x4_2.s)=0 v(xarray.x4_2.sb)={vdd}
+ v(xarray.x4_2.q)=0 v(xarray.x4_3.s)=0 v(xarray.x4_3.sb)={vdd} v(xarray.x4_3.q)=0
+ v(xarray.x4_4.s)=0 v(xarray.x4_4.sb)={vdd} v(xarray.x4_4.q)=0 v(xarray.x4_5.s)=0
+ v(xarray.x4_5.sb)={vdd} v(xarray.x4_5.q)=0 v(xarray.x4_6.s)=0 v(xarray.x4_6.sb)={vdd}
+ v(xarray.x4_6.q)=0 v(xarray.x4_7.s)=0 v(xarray.x4_7.sb)={vdd} v(xarray.x4_7.q)=0
+ v(xarray.x4_8.s)=0 v(xarray.x4_8.sb)={vdd} v(xarray.x4_8.q)=0 v(xarray.x4_9.s)=0
+ v(xarray.x4_9.sb)={vdd} v(xarray.x4_9.q)=0 v(xarray.x4_10.s)=0 v(xarray.x4_10.sb)={vdd}
+ v(xarray.x4_10.q)=0 v(xarray.x4_11.s)=0 v(xarray.x4_11.sb)={vdd} v(xarray.x4_11.q)=0
+ v(xarray.x4_12.s)=0 v(xarray.x4_12.sb)={vdd} v(xarray.x4_12.q)=0 v(xarray.x4_13.s)=0
+ v(xarray.x4_13.sb)={vdd} v(xarray.x4_13.q)=0 v(xarray.x4_14.s)=0 v(xarray.x4_14.sb)={vdd}
+ v(xarray.x4_14.q)=0 v(xarray.x4_15.s)=0 v(xarray.x4_15.sb)={vdd} v(xarray.x4_15.q)=0
+ v(xarray.x5_0.s)=0 v(xarray.x5_0.sb)={vdd} v(xarray.x5_0.q)=0 v(xarray.x5_1.s)=0
+ v(xarray.x5_1.sb)={vdd} v(xarray.x5_1.q)=0 v(xarray.x5_2.s)=0 v(xarray.x5_2.sb)={vdd}
+ v(xarray.x5_2.q)=0 v(xarray.x5_3.s)=0 v(xarray.x5_3.sb)={vdd} v(xarray.x5_3.q)=0
+ v(xarray.x5_4.s)=0 v(xarray.x5_4.sb)={vdd} v(xarray.x5_4.q)=0 v(xarray.x5_5.s)=0
+ v(xarray.x5_5.sb)={vdd} v(xarray.x5_5.q)=0 v(xarray.x5_6.s)=0 v(xarray.x5_6.sb)={vdd}
+ v(xarray.x5_6.q)=0 v(xarray.x5_7.s)=0 v(xarray.x5_7.sb)={vdd} v(xarray.x5_7.q)=0
+ v(xarray.x5_8.s)=0 v(xarray.x5_8.sb)={vdd} v(xarray.x5_8.q)=0 v(xarray.x5_9.s)=0
+ v(xarray.x5_9.sb)={vdd} v(xarray.x5_9.q)=0 v(xarray.x5_10.s)=0 v(xarray.x5_10.sb)={vdd}
+ v(xarray.x5_10.q)=0 v(xarray.x5_11.s)=0 v(xarray.x5_11.sb)={vdd} v(xarray.x5_11.q)=0
+ v(xarray.x5_12.s)=0 v(xarray.x5_12.sb)={vdd} v(xarray.x5_12.q)=0 v(xarray.x5_13.s)=0
+ v(xarray.x5_13.sb)={vdd} v(xarray.x5_13.q)=0 v(xarray.x5_14.s)=0 v(xarray.x5_14.sb)={vdd}
+ v(xarray.x5_14.q)=0 v(xarray.x5_15.s)=0 v(xarray.x5_15.sb)={vdd} v(xarray.x5_15.q)=0
+ v(xarray.x6_0.s)=0 v(xarray.x6_0.sb)={vdd} v(xarray.x6_0.q)=0 v(xarray.x6_1.s)=0
+ v(xarray.x6_1.sb)={vdd} v(xarray.x6_1.q)=0 v(xarray.x6_2.s)=0 v(xarray.x6_2.sb)={vdd}
+ v(xarray.x6_2.q)=0 v(xarray.x6_3.s)=0 v(xarray.x6_3.sb)={vdd} v(xarray.x6_3.q)=0
+ v(xarray.x6_4.s)=0 v(xarray.x6_4.sb)={vdd} v(xarray.x6_4.q)=0 v(xarray.x6_5.s)=0
+ v(xarray.x6_5.sb)={vdd} v(xarray.x6_5.q)=0 v(xarray.x6_6.s)=0 v(xarray.x6_6.sb)={vdd}
+ v(xarray.x6_6.q)=0 v(xarray.x6_7.s)=0 v(xarray.x6_7.sb)={vdd} v(xarray.x6_7.q)=0
+ v(xarray.x6_8.s)=0 v(xarray.x6_8.sb)={vdd} v(xarray.x6_8.q)=0 v(xarray.x6_9.s)=0
+ v(xarray.x6_9.sb)={vdd} v(xarray.x6_9.q)=0 v(xarray.x6_10.s)=0 v(xarray.x6_10.sb)={vdd}
+ v(xarray.x6_10.q)=0 v(xarray.x6_11.s)=0 v(xarray.x6_11.sb)={vdd} v(xarray.x6_11.q)=0
+ v(xarray.x6_12.s)=0 v(xarray.x6_12.sb)={vdd} v(xarray.x6_12.q)=0 v(xarray.x6_13.s)=0
+ v(xarray.x6_13.sb)={vdd} v(xarray.x6_13.q)=0 v(xarray.x6_14.s)=0 v(xarray.x6_14.sb)={vdd}
+ v(xarray.x6_14.q)=0 v(xarray.x6_15.s)=0 v(xarray.x6_15.sb)={vdd} v(xarray.x6_15.q)=0
+ v(xarray.x7_0.s)=0 v(xarray.x7_0.sb)={vdd} v(xarray.x7_0.q)=0 v(xarray.x7_1.s)=0
+ v(xarray.x7_1.sb)={vdd} v(xarray.x7_1.q)=0 v(xarray.x7_2.s)=0 v(xarray.x7_2.sb)={vdd}
+ v(xarray.x7_2.q)=0 v(xarray.x7_3.s)=0 v(xarray.x7_3.sb)={vdd} v(xarray.x7_3.q)=0
+ v(xarray.x7_4.s)=0 v(xarray.x7_4.sb)={vdd} v(xarray.x7_4.q)=0 v(xarray.x7_5.s)=0
+ v(xarray.x7_5.sb)={vdd} v(xarray.x7_5.q)=0 v(xarray.x7_6.s)=0 v(xarray.x7_6.sb)={vdd}
+ v(xarray.x7_6.q)=0 v(xarray.x7_7.s)=0 v(xarray.x7_7.sb)={vdd} v(xarray.x7_7.q)=0
+ v(xarray.x7_8.s)=0 v(xarray.x7_8.sb)={vdd} v(xarray.x7_8.q)=0 v(xarray.x7_9.s)=0
+ v(xarray.x7_9.sb)={vdd} v(xarray.x7_9.q)=0 v(xarray.x7_10.s)=0 v(xarray.x7_10.sb)={vdd}
+ v(xarray.x7_10.q)=0 v(xarray.x7_11.s)=0 v(xarray.x7_11.sb)={vdd} v(xarray.x7_11.q)=0
+ v(xarray.x7_12.s)=0 v(xarray.x7_12.sb)={vdd} v(xarray.x7_12.q)=0 v(xarray.x7_13.s)=0
+ v(xarray.x7_13.sb)={vdd} v(xarray.x7_13.q)=0 v(xarray.x7_14.s)=0 v(xarray.x7_14.sb)={vdd}
+ v(xarray.x7_14.q)=0 v(xarray.x7_15.s)=0 v(xarray.x7_15.sb)={vdd} v(xarray.x7_15.q)=0
+ v(xarray.x8_0.s)=0 v(xarray.x8_0.sb)={vdd} v(xarray.x8_0.q)=0 v(xarray.x8_1.s)=0
+ v(xarray.x8_1.sb)={vdd} v(xarray.x8_1.q)=0 v(xarray.x8_2.s)=0 v(xarray.x8_2.sb)={vdd}
+ v(xarray.x8_2.q)=0 v(xarray.x8_3.s)=0 v(xarray.x8_3.sb)={vdd} v(xarray.x8_3.q)=0
+ v(xarray.x8_4.s)=0 v(xarray.x8_4.sb)={vdd} v(xarray.x8_4.q)=0 v(xarray.x8_5.s)=0
+ v(xarray.x8_5.sb)={vdd} v(xarray.x8_5.q)=0 v(xarray.x8_6.s)=0 v(xarray.x8_6.sb)={vdd}
+ v(xarray.x8_6.q)=0 v(xarray.x8_7.s)=0 v(xarray.x8_7.sb)={vdd} v(xarray.x8_7.q)=0
+ v(xarray.x8_8.s)=0 v(xarray.x8_8.sb)={vdd} v(xarray.x8_8.q)=0 v(xarray.x8_9.s)=0
+ v(xarray.x8_9.sb)={vdd} v(xarray.x8_9.q)=0 v(xarray.x8_10.s)=0 v(xarray.x8_10.sb)={vdd}
+ v(xarray.x8_10.q)=0 v(xarray.x8_11.s)=0 v(xarray.x8_11.sb)={vdd} v(xarray.x8_11.q)=0
+ v(xarray.x8_12.s)=0 v(xarray.x8_12.sb)={vdd} v(xarray.x8_12.q)=0 v(xarray.x8_13.s)=0
+ v(xarray.x8_13.sb)={vdd} v(xarray.x8_13.q)=0 v(xarray.x8_14.s)=0 v(xarray.x8_14.sb)={vdd}
+ v(xarray.x8_14.q)=0 v(xarray.x8_15.s)=0 v(xarray.x8_15.sb)={vdd} v(xarray.x8_15.q)=0
+ v(xarray.x9_0.s)=0 v(xarray.x9_0.sb)={vdd} v(xarray.x9_0.q)=0 v(xarray.x9_1.s)=0
+ v(xarray.x9_1.sb)={vdd} v(xarray.x9_1.q)=0 v(xarray.x9_2.s)=0 v(xarray.x9_2.sb)={vdd}
+ v(xarray.x9_2.q)=0 v(xarray.x9_3.s)=0 v(xarray.x9_3.sb)={vdd} v(xarray.x9_3.q)=0
+ v(xarray.x9_4.s)=0 v(xarray.x9_4.sb)={vdd} v(xarray.x9_4.q)=0 v(xarray.x9_5.s)=0
+ v(xarray.x9_5.sb)={vdd} v(xarray.x9_5.q)=0 v(xarray.x9_6.s)=0 v(xarray.x9_6.sb)={vdd}
+ v(xarray.x9_6.q)=0 v(xarray.x9_7.s)=0 v(xarray.x9_7.sb)={vdd} v(xarray.x9_7.q)=0
+ v(xarray.x9_8.s)=0 v(xarray.x9_8.sb)={vdd} v(xarray.x9_8.q)=0 v(xarray.x9_9.s)=0
+ v(xarray.x9_9.sb)={vdd} v(xarray.x9_9.q)=0 v(xarray.x9_10.s)=0 v(xarray.x9_10.sb)={vdd}
+ v(xarray.x9_10.q)=0 v(xarray.x9_11.s)=0 v(xarray.x9_11.sb)={vdd} v(xarray.x9_11.q)=0
+ v(xarray.x9_12.s)=0 v(xarray.x9_12.sb)={vdd} v(xarray.x9_12.q)=0 v(xarray.x9_13.s)=0
+ v(xarray.x9_13.sb)={vdd} v(xarray.x9_13.q)=0 v(xarray.x9_14.s)=0 v(xarray.x9_14.sb)={vdd}
+ v(xarray.x9_14.q)=0 v(xarray.x9_15.s)=0 v(xarray.x9_15.sb)={vdd} v(xarray.x9_15.q)=0
+ v(xarray.x10_0.s)=0 v(xarray.x10_0.sb)={vdd} v(xarray.x10_0.q)=0 v(xarray.x10_1.s)=0
+ v(xarray.x10_1.sb)={vdd} v(xarray.x10_1.q)=0 v(xarray.x10_2.s)=0 v(xarray.x10_2.sb)={vdd}
+ v(xarray.x10_2.q)=0 v(xarray.x10_3.s)=0 v(xarray.x10_3.sb)={vdd} v(xarray.x10_3.q)=0
+ v(xarray.x10_4.s)=0 v(xarray.x10_4.sb)={vdd} v(xarray.x10_4.q)=0 v(xarray.x10_5.s)=0
+ v(xarray.x10_5.sb)={vdd} v(xarray.x10_5.q)=0 v(xarray.x10_6.s)=0 v(xarray.x10_6.sb)={vdd}
+ v(xarray.x10_6.q)=0 v(xarray.x10_7.s)=0 v(xarray.x10_7.sb)={vdd} v(xarray.x10_7.q)=0
+ v(xarray.x10_8.s)=0 v(xarray.x10_8.sb)={vdd} v(xarray.x10_8.q)=0 v(xarray.x10_9.s)=0
+ v(xarray.x10_9.sb)={vdd} v(xarray.x10_9.q)=0 v(xarray.x10_10.s)=0
+ v(xarray.x10_10.sb)={vdd} v(xarray.x10_10.q)=0 v(xarray.x10_11.s)=0
+ v(xarray.x10_11.sb)={vdd} v(xarray.x10_11.q)=0 v(xarray.x10_12.s)=0
+ v(xarray.x10_12.sb)={vdd} v(xarray.x10_12.q)=0 v(xarray.x10_13.s)=0
+ v(xarray.x10_13.sb)={vdd} v(xarray.x10_13.q)=0 v(xarray.x10_14.s)=0
+ v(xarray.x10_14.sb)={vdd} v(xarray.x10_14.q)=0 v(xarray.x10_15.s)=0
+ v(xarray.x10_15.sb)={vdd} v(xarray.x10_15.q)=0 v(xarray.x11_0.s)=0
+ v(xarray.x11_0.sb)={vdd} v(xarray.x11_0.q)=0 v(xarray.x11_1.s)=0 v(xarray.x11_1.sb)={vdd}
+ v(xarray.x11_1.q)=0 v(xarray.x11_2.s)=0 v(xarray.x11_2.sb)={vdd} v(xarray.x11_2.q)=0
+ v(xarray.x11_3.s)=0 v(xarray.x11_3.sb)={vdd} v(xarray.x11_3.q)=0 v(xarray.x11_4.s)=0
+ v(xarray.x11_4.sb)={vdd} v(xarray.x11_4.q)=0 v(xarray.x11_5.s)=0 v(xarray.x11_5.sb)={vdd}
+ v(xarray.x11_5.q)=0 v(xarray.x11_6.s)=0 v(xarray.x11_6.sb)={vdd} v(xarray.x11_6.q)=0
+ v(xarray.x11_7.s)=0 v(xarray.x11_7.sb)={vdd} v(xarray.x11_7.q)=0 v(xarray.x11_8.s)=0
+ v(xarray.x11_8.sb)={vdd} v(xarray.x11_8.q)=0 v(xarray.x11_9.s)=0 v(xarray.x11_9.sb)={vdd}
+ v(xarray.x11_9.q)=0 v(xarray.x11_10.s)=0 v(xarray.x11_10.sb)={vdd} v(xarray.x11_10.q)=0
+ v(xarray.x11_11.s)=0 v(xarray.x11_11.sb)={vdd} v(xarray.x11_11.q)=0 v(xarray.x11_12.s)=0
+ v(xarray.x11_12.sb)={vdd} v(xarray.x11_12.q)=0 v(xarray.x11_13.s)=0
+ v(xarray.x11_13.sb)={vdd} v(xarray.x11_13.q)=0 v(xarray.x11_14.s)=0
+ v(xarray.x11_14.sb)={vdd} v(xarray.x11_14.q)=0 v(xarray.x11_15.s)=0
+ v(xarray.x11_15.sb)={vdd} v(xarray.x11_15.q)=0 v(xarray.x12_0.s)=0
+ v(xarray.x12_0.sb)={vdd} v(xarray.x12_0.q)=0 v(xarray.x12_1.s)=0 v(xarray.x12_1.sb)={vdd}
+ v(xarray.x12_1.q)=0 v(xarray.x12_2.s)=0 v(xarray.x12_2.sb)={vdd} v(xarray.x12_2.q)=0
+ v(xarray.x12_3.s)=0 v(xarray.x12_3.sb)={vdd} v(xarray.x12_3.q)=0 v(xarray.x12_4.s)=0
+ v(xarray.x12_4.sb)={vdd} v(xarray.x12_4.q)=0 v(xarray.x12_5.s)=0 v(xarray.x12_5.sb)={vdd}
+ v(xarray.x12_5.q)=0 v(xarray.x12_6.s)=0 v(xarray.x12_6.sb)={vdd} v(xarray.x12_6.q)=0
+ v(xarray.x12_7.s)=0 v(xarray.x12_7.sb)={vdd} v(xarray.x12_7.q)=0 v(xarray.x12_8.s)=0
+ v(xarray.x12_8.sb)={vdd} v(xarray.x12_8.q)=0 v(xarray.x12_9.s)=0 v(xarray.x12_9.sb)={vdd}
+ v(xarray.x12_9.q)=0 v(xarray.x12_10.s)=0 v(xarray.x12_10.sb)={vdd} v(xarray.x12_10.q)=0
+ v(xarray.x12_11.s)=0 v(xarray.x12_11.sb)={vdd} v(xarray.x12_11.q)=0 v(xarray.x12_12.s)=0
+ v(xarray.x12_12.sb)={vdd} v(xarray.x12_12.q)=0 v(xarray.x12_13.s)=0
+ v(xarray.x12_13.sb)={vdd} v(xarray.x12_13.q)=0 v(xarray.x12_14.s)=0
+ v(xarray.x12_14.sb)={vdd} v(xarray.x12_14.q)=0 v(xarray.x12_15.s)=0
+ v(xarray.x12_15.sb)={vdd} v(xarray.x12_15.q)=0 v(xarray.x13_0.s)=0
+ v(xarray.x13_0.sb)={vdd} v(xarray.x13_0.q)=0 v(xarray.x13_1.s)=0 v(xarray.x13_1.sb)={vdd}
+ v(xarray.x13_1.q)=0 v(xarray.x13_2.s)=0 v(xarray.x13_2.sb)={vdd} v(xarray.x13_2.q)=0
+ v(xarray.x13_3.s)=0 v(xarray.x13_3.sb)={vdd} v(xarray.x13_3.q)=0 v(xarray.x13_4.s)=0
+ v(xarray.x13_4.sb)={vdd} v(xarray.x13_4.q)=0 v(xarray.x13_5.s)=0 v(xarray.x13_5.sb)={vdd}
+ v(xarray.x13_5.q)=0 v(xarray.x13_6.s)=0 v(xarray.x13_6.sb)={vdd} v(xarray.x13_6.q)=0
+ v(xarray.x13_7.s)=0 v(xarray.x13_7.sb)={vdd} v(xarray.x13_7.q)=0 v(xarray.x13_8.s)=0
+ v(xarray.x13_8.sb)={vdd} v(xarray.x13_8.q)=0 v(xarray.x13_9.s)=0 v(xarray.x13_9.sb)={vdd}
+ v(xarray.x13_9.q)=0 v(xarray.x13_10.s)=0 v(xarray.x13_10.sb)={vdd} v(xarray.x13_10.q)=0
+ v(xarray.x13_11.s)=0 v(xarray.x13_11.sb)={vdd} v(xarray.x13_11.q)=0 v(xarray.x13_12.s)=0
+ v(xarray.x13_12.sb)={vdd} v(xarray.x13_12.q)=0 v(xarray.x13_13.s)=0
+ v(xarray.x13_13.sb)={vdd} v(xarray.x13_13.q)=0 v(xarray.x13_14.s)=0
+ v(xarray.x13_14.sb)={vdd} v(xarray.x13_14.q)=0 v(xarray.x13_15.s)=0
+ v(xarray.x13_15.sb)={vdd} v(xarray.x13_15.q)=0 v(xarray.x14_0.s)=0
+ v(xarray.x14_0.sb)={vdd} v(xarray.x14_0.q)=0 v(xarray.x14_1.s)=0 v(xarray.x14_1.sb)={vdd}
+ v(xarray.x14_1.q)=0 v(xarray.x14_2.s)=0 v(xarray.x14_2.sb)={vdd} v(xarray.x14_2.q)=0
+ v(xarray.x14_3.s)=0 v(xarray.x14_3.sb)={vdd} v(xarray.x14_3.q)=0 v(xarray.x14_4.s)=0
+ v(xarray.x14_4.sb)={vdd} v(xarray.x14_4.q)=0 v(xarray.x14_5.s)=0 v(xarray.x14_5.sb)={vdd}
+ v(xarray.x14_5.q)=0 v(xarray.x14_6.s)=0 v(xarray.x14_6.sb)={vdd} v(xarray.x14_6.q)=0
+ v(xarray.x14_7.s)=0 v(xarray.x14_7.sb)={vdd} v(xarray.x14_7.q)=0 v(xarray.x14_8.s)=0
+ v(xarray.x14_8.sb)={vdd} v(xarray.x14_8.q)=0 v(xarray.x14_9.s)=0 v(xarray.x14_9.sb)={vdd}
+ v(xarray.x14_9.q)=0 v(xarray.x14_10.s)=0 v(xarray.x14_10.sb)={vdd} v(xarray.x14_10.q)=0
+ v(xarray.x14_11.s)=0 v(xarray.x14_11.sb)={vdd} v(xarray.x14_11.q)=0 v(xarray.x14_12.s)=0
+ v(xarray.x14_12.sb)={vdd} v(xarray.x14_12.q)=0 v(xarray.x14_13.s)=0
+ v(xarray.x14_13.sb)={vdd} v(xarray.x14_13.q)=0 v(xarray.x14_14.s)=0
+ v(xarray.x14_14.sb)={vdd} v(xarray.x14_14.q)=0 v(xarray.x14_15.s)=0
+ v(xarray.x14_15.sb)={vdd} v(xarray.x14_15.q)=0 v(xarray.x15_0.s)={vdd}
+ v(xarray.x15_0.sb)=0 v(xarray.x15_0.q)={vdd} v(xarray.x15_1.s)={vdd} v(xarray.x15_1.sb)=0
+ v(xarray.x15_1.q)={vdd} v(xarray.x15_2.s)={vdd} v(xarray.x15_2.sb)=0
+ v(xarray.x15_2.q)={vdd} v(xarray.x15_3.s)={vdd} v(xarray.x15_3.sb)=0
+ v(xarray.x15_3.q)={vdd} v(xarray.x15_4.s)={vdd} v(xarray.x15_4.sb)=0
+ v(xarray.x15_4.q)={vdd} v(xarray.x15_5.s)={vdd} v(xarray.x15_5.sb)=0
+ v(xarray.x15_5.q)={vdd} v(xarray.x15_6.s)={vdd} v(xarray.x15_6.sb)=0
+ v(xarray.x15_6.q)={vdd} v(xarray.x15_7.s)={vdd} v(xarray.x15_7.sb)=0
+ v(xarray.x15_7.q)={vdd} v(xarray.x15_8.s)={vdd} v(xarray.x15_8.sb)=0
+ v(xarray.x15_8.q)={vdd} v(xarray.x15_9.s)={vdd} v(xarray.x15_9.sb)=0
+ v(xarray.x15_9.q)={vdd} v(xarray.x15_10.s)={vdd} v(xarray.x15_10.sb)=0
+ v(xarray.x15_10.q)={vdd} v(xarray.x15_11.s)={vdd} v(xarray.x15_11.sb)=0
+ v(xarray.x15_11.q)={vdd} v(xarray.x15_12.s)={vdd} v(xarray.x15_12.sb)=0
+ v(xarray.x15_12.q)={vdd} v(xarray.x15_13.s)={vdd} v(xarray.x15_13.sb)=0
+ v(xarray.x15_13.q)={vdd} v(xarray.x15_14.s)={vdd} v(xarray.x15_14.sb)=0
+ v(xarray.x15_14.q)={vdd} v(xarray.x15_15.s)={vdd} v(xarray.x15_15.sb)=0
+ v(xarray.x15_15.q)={vdd} v(rbl0)=0 v(rbl1)=0 v(rbl2)=0 v(rbl3)=0 v(rbl4)=0 v(rbl5)=0
+ v(rbl6)=0 v(rbl7)=0 v(rbl8)=0 v(rbl9)=0 v(rbl10)=0 v(rbl11)=0 v(rbl12)=0 v(rbl13)=0
+ v(rbl14)=0 v(rbl15)=0

.tran 20p 1.5n
.save v(rwl15) v(rwlb15) v(rbl15) v(xarray.x15_15.q) v(xarray.x15_15.s)

* wordline at half supply to the far bitline at half supply
.meas tran read_time trig v(rwl15) val='vdd/2' rise=1 targ v(rbl15) val='vdd/2' rise=1
.meas tran read_ns param='read_time * 1e9'
* stored 1 kept through the read
.meas tran q_min min v(xarray.x15_15.q) from=0.3n to=1.5n
.meas tran q_droop_mv param='(vdd - q_min) * 1e3'

.end
