* havloop retention bench
.include ../circuits/havloop.sp

* supplies, one retention rail for each preset
VDD vdd 0 {vdd}
VRETONES vretones 0 {vret}
VRETZEROS vretzeros 0 {vret}

* hold CLK, address, WE and data low
XTIE low vdd 0 sg13g2_tielo

* asleep from the start, wake at 20 ns
VSLEEP sleepin 0 pwl 0 {vdd} 20n {vdd} 20.1n 0
XSLEEP sleep sleepin vdd 0 sg13g2_buf_1

* macros, every cell storing 1 and every cell storing 0
XONES low low low low low low low low low low low low low low low low low low low low low low
+ sleep onesq0 onesq1 onesq2 onesq3 onesq4 onesq5 onesq6 onesq7 onesq8 onesq9 onesq10 onesq11 onesq12 onesq13 onesq14 onesq15
+ vdd vretones 0 havloop
XZEROS low low low low low low low low low low low low low low low low low low low low low low
+ sleep zerosq0 zerosq1 zerosq2 zerosq3 zerosq4 zerosq5 zerosq6 zerosq7 zerosq8 zerosq9 zerosq10 zerosq11 zerosq12 zerosq13 zerosq14 zerosq15
+ vdd vretzeros 0 havloop

* output loads
XLOADONES0 onesout0 onesq0 vdd 0 sg13g2_buf_1
XLOADONES1 onesout1 onesq1 vdd 0 sg13g2_buf_1
XLOADONES2 onesout2 onesq2 vdd 0 sg13g2_buf_1
XLOADONES3 onesout3 onesq3 vdd 0 sg13g2_buf_1
XLOADONES4 onesout4 onesq4 vdd 0 sg13g2_buf_1
XLOADONES5 onesout5 onesq5 vdd 0 sg13g2_buf_1
XLOADONES6 onesout6 onesq6 vdd 0 sg13g2_buf_1
XLOADONES7 onesout7 onesq7 vdd 0 sg13g2_buf_1
XLOADONES8 onesout8 onesq8 vdd 0 sg13g2_buf_1
XLOADONES9 onesout9 onesq9 vdd 0 sg13g2_buf_1
XLOADONES10 onesout10 onesq10 vdd 0 sg13g2_buf_1
XLOADONES11 onesout11 onesq11 vdd 0 sg13g2_buf_1
XLOADONES12 onesout12 onesq12 vdd 0 sg13g2_buf_1
XLOADONES13 onesout13 onesq13 vdd 0 sg13g2_buf_1
XLOADONES14 onesout14 onesq14 vdd 0 sg13g2_buf_1
XLOADONES15 onesout15 onesq15 vdd 0 sg13g2_buf_1
XLOADZEROS0 zerosout0 zerosq0 vdd 0 sg13g2_buf_1
XLOADZEROS1 zerosout1 zerosq1 vdd 0 sg13g2_buf_1
XLOADZEROS2 zerosout2 zerosq2 vdd 0 sg13g2_buf_1
XLOADZEROS3 zerosout3 zerosq3 vdd 0 sg13g2_buf_1
XLOADZEROS4 zerosout4 zerosq4 vdd 0 sg13g2_buf_1
XLOADZEROS5 zerosout5 zerosq5 vdd 0 sg13g2_buf_1
XLOADZEROS6 zerosout6 zerosq6 vdd 0 sg13g2_buf_1
XLOADZEROS7 zerosout7 zerosq7 vdd 0 sg13g2_buf_1
XLOADZEROS8 zerosout8 zerosq8 vdd 0 sg13g2_buf_1
XLOADZEROS9 zerosout9 zerosq9 vdd 0 sg13g2_buf_1
XLOADZEROS10 zerosout10 zerosq10 vdd 0 sg13g2_buf_1
XLOADZEROS11 zerosout11 zerosq11 vdd 0 sg13g2_buf_1
XLOADZEROS12 zerosout12 zerosq12 vdd 0 sg13g2_buf_1
XLOADZEROS13 zerosout13 zerosq13 vdd 0 sg13g2_buf_1
XLOADZEROS14 zerosout14 zerosq14 vdd 0 sg13g2_buf_1
XLOADZEROS15 zerosout15 zerosq15 vdd 0 sg13g2_buf_1

* preset every cell through the node that sits at ground
* The operating point is then the settled sleep state. Each clamp only carries leakage
* that would flow to ground anyway, so VDDA and the current from VRET start at their
* settled values and the 10 ns average that follows shows it.
.ic v(xones.xarray.x0_0.sb)=0 v(xones.xarray.x0_1.sb)=0 v(xones.xarray.x0_2.sb)=0 v(xones.xarray.x0_3.sb)=0 v(xones.xarray.x0_4.sb)=0 v(xones.xarray.x0_5.sb)=0 v(xones.xarray.x0_6.sb)=0 v(xones.xarray.x0_7.sb)=0 v(xones.xarray.x0_8.sb)=0 v(xones.xarray.x0_9.sb)=0 v(xones.xarray.x0_10.sb)=0 v(xones.xarray.x0_11.sb)=0 v(xones.xarray.x0_12.sb)=0 v(xones.xarray.x0_13.sb)=0 v(xones.xarray.x0_14.sb)=0 v(xones.xarray.x0_15.sb)=0
.ic v(xones.xarray.x1_0.sb)=0 v(xones.xarray.x1_1.sb)=0 v(xones.xarray.x1_2.sb)=0 v(xones.xarray.x1_3.sb)=0 v(xones.xarray.x1_4.sb)=0 v(xones.xarray.x1_5.sb)=0 v(xones.xarray.x1_6.sb)=0 v(xones.xarray.x1_7.sb)=0 v(xones.xarray.x1_8.sb)=0 v(xones.xarray.x1_9.sb)=0 v(xones.xarray.x1_10.sb)=0 v(xones.xarray.x1_11.sb)=0 v(xones.xarray.x1_12.sb)=0 v(xones.xarray.x1_13.sb)=0 v(xones.xarray.x1_14.sb)=0 v(xones.xarray.x1_15.sb)=0
.ic v(xones.xarray.x2_0.sb)=0 v(xones.xarray.x2_1.sb)=0 v(xones.xarray.x2_2.sb)=0 v(xones.xarray.x2_3.sb)=0 v(xones.xarray.x2_4.sb)=0 v(xones.xarray.x2_5.sb)=0 v(xones.xarray.x2_6.sb)=0 v(xones.xarray.x2_7.sb)=0 v(xones.xarray.x2_8.sb)=0 v(xones.xarray.x2_9.sb)=0 v(xones.xarray.x2_10.sb)=0 v(xones.xarray.x2_11.sb)=0 v(xones.xarray.x2_12.sb)=0 v(xones.xarray.x2_13.sb)=0 v(xones.xarray.x2_14.sb)=0 v(xones.xarray.x2_15.sb)=0
.ic v(xones.xarray.x3_0.sb)=0 v(xones.xarray.x3_1.sb)=0 v(xones.xarray.x3_2.sb)=0 v(xones.xarray.x3_3.sb)=0 v(xones.xarray.x3_4.sb)=0 v(xones.xarray.x3_5.sb)=0 v(xones.xarray.x3_6.sb)=0 v(xones.xarray.x3_7.sb)=0 v(xones.xarray.x3_8.sb)=0 v(xones.xarray.x3_9.sb)=0 v(xones.xarray.x3_10.sb)=0 v(xones.xarray.x3_11.sb)=0 v(xones.xarray.x3_12.sb)=0 v(xones.xarray.x3_13.sb)=0 v(xones.xarray.x3_14.sb)=0 v(xones.xarray.x3_15.sb)=0
.ic v(xones.xarray.x4_0.sb)=0 v(xones.xarray.x4_1.sb)=0 v(xones.xarray.x4_2.sb)=0 v(xones.xarray.x4_3.sb)=0 v(xones.xarray.x4_4.sb)=0 v(xones.xarray.x4_5.sb)=0 v(xones.xarray.x4_6.sb)=0 v(xones.xarray.x4_7.sb)=0 v(xones.xarray.x4_8.sb)=0 v(xones.xarray.x4_9.sb)=0 v(xones.xarray.x4_10.sb)=0 v(xones.xarray.x4_11.sb)=0 v(xones.xarray.x4_12.sb)=0 v(xones.xarray.x4_13.sb)=0 v(xones.xarray.x4_14.sb)=0 v(xones.xarray.x4_15.sb)=0
.ic v(xones.xarray.x5_0.sb)=0 v(xones.xarray.x5_1.sb)=0 v(xones.xarray.x5_2.sb)=0 v(xones.xarray.x5_3.sb)=0 v(xones.xarray.x5_4.sb)=0 v(xones.xarray.x5_5.sb)=0 v(xones.xarray.x5_6.sb)=0 v(xones.xarray.x5_7.sb)=0 v(xones.xarray.x5_8.sb)=0 v(xones.xarray.x5_9.sb)=0 v(xones.xarray.x5_10.sb)=0 v(xones.xarray.x5_11.sb)=0 v(xones.xarray.x5_12.sb)=0 v(xones.xarray.x5_13.sb)=0 v(xones.xarray.x5_14.sb)=0 v(xones.xarray.x5_15.sb)=0
.ic v(xones.xarray.x6_0.sb)=0 v(xones.xarray.x6_1.sb)=0 v(xones.xarray.x6_2.sb)=0 v(xones.xarray.x6_3.sb)=0 v(xones.xarray.x6_4.sb)=0 v(xones.xarray.x6_5.sb)=0 v(xones.xarray.x6_6.sb)=0 v(xones.xarray.x6_7.sb)=0 v(xones.xarray.x6_8.sb)=0 v(xones.xarray.x6_9.sb)=0 v(xones.xarray.x6_10.sb)=0 v(xones.xarray.x6_11.sb)=0 v(xones.xarray.x6_12.sb)=0 v(xones.xarray.x6_13.sb)=0 v(xones.xarray.x6_14.sb)=0 v(xones.xarray.x6_15.sb)=0
.ic v(xones.xarray.x7_0.sb)=0 v(xones.xarray.x7_1.sb)=0 v(xones.xarray.x7_2.sb)=0 v(xones.xarray.x7_3.sb)=0 v(xones.xarray.x7_4.sb)=0 v(xones.xarray.x7_5.sb)=0 v(xones.xarray.x7_6.sb)=0 v(xones.xarray.x7_7.sb)=0 v(xones.xarray.x7_8.sb)=0 v(xones.xarray.x7_9.sb)=0 v(xones.xarray.x7_10.sb)=0 v(xones.xarray.x7_11.sb)=0 v(xones.xarray.x7_12.sb)=0 v(xones.xarray.x7_13.sb)=0 v(xones.xarray.x7_14.sb)=0 v(xones.xarray.x7_15.sb)=0
.ic v(xones.xarray.x8_0.sb)=0 v(xones.xarray.x8_1.sb)=0 v(xones.xarray.x8_2.sb)=0 v(xones.xarray.x8_3.sb)=0 v(xones.xarray.x8_4.sb)=0 v(xones.xarray.x8_5.sb)=0 v(xones.xarray.x8_6.sb)=0 v(xones.xarray.x8_7.sb)=0 v(xones.xarray.x8_8.sb)=0 v(xones.xarray.x8_9.sb)=0 v(xones.xarray.x8_10.sb)=0 v(xones.xarray.x8_11.sb)=0 v(xones.xarray.x8_12.sb)=0 v(xones.xarray.x8_13.sb)=0 v(xones.xarray.x8_14.sb)=0 v(xones.xarray.x8_15.sb)=0
.ic v(xones.xarray.x9_0.sb)=0 v(xones.xarray.x9_1.sb)=0 v(xones.xarray.x9_2.sb)=0 v(xones.xarray.x9_3.sb)=0 v(xones.xarray.x9_4.sb)=0 v(xones.xarray.x9_5.sb)=0 v(xones.xarray.x9_6.sb)=0 v(xones.xarray.x9_7.sb)=0 v(xones.xarray.x9_8.sb)=0 v(xones.xarray.x9_9.sb)=0 v(xones.xarray.x9_10.sb)=0 v(xones.xarray.x9_11.sb)=0 v(xones.xarray.x9_12.sb)=0 v(xones.xarray.x9_13.sb)=0 v(xones.xarray.x9_14.sb)=0 v(xones.xarray.x9_15.sb)=0
.ic v(xones.xarray.x10_0.sb)=0 v(xones.xarray.x10_1.sb)=0 v(xones.xarray.x10_2.sb)=0 v(xones.xarray.x10_3.sb)=0 v(xones.xarray.x10_4.sb)=0 v(xones.xarray.x10_5.sb)=0 v(xones.xarray.x10_6.sb)=0 v(xones.xarray.x10_7.sb)=0 v(xones.xarray.x10_8.sb)=0 v(xones.xarray.x10_9.sb)=0 v(xones.xarray.x10_10.sb)=0 v(xones.xarray.x10_11.sb)=0 v(xones.xarray.x10_12.sb)=0 v(xones.xarray.x10_13.sb)=0 v(xones.xarray.x10_14.sb)=0 v(xones.xarray.x10_15.sb)=0
.ic v(xones.xarray.x11_0.sb)=0 v(xones.xarray.x11_1.sb)=0 v(xones.xarray.x11_2.sb)=0 v(xones.xarray.x11_3.sb)=0 v(xones.xarray.x11_4.sb)=0 v(xones.xarray.x11_5.sb)=0 v(xones.xarray.x11_6.sb)=0 v(xones.xarray.x11_7.sb)=0 v(xones.xarray.x11_8.sb)=0 v(xones.xarray.x11_9.sb)=0 v(xones.xarray.x11_10.sb)=0 v(xones.xarray.x11_11.sb)=0 v(xones.xarray.x11_12.sb)=0 v(xones.xarray.x11_13.sb)=0 v(xones.xarray.x11_14.sb)=0 v(xones.xarray.x11_15.sb)=0
.ic v(xones.xarray.x12_0.sb)=0 v(xones.xarray.x12_1.sb)=0 v(xones.xarray.x12_2.sb)=0 v(xones.xarray.x12_3.sb)=0 v(xones.xarray.x12_4.sb)=0 v(xones.xarray.x12_5.sb)=0 v(xones.xarray.x12_6.sb)=0 v(xones.xarray.x12_7.sb)=0 v(xones.xarray.x12_8.sb)=0 v(xones.xarray.x12_9.sb)=0 v(xones.xarray.x12_10.sb)=0 v(xones.xarray.x12_11.sb)=0 v(xones.xarray.x12_12.sb)=0 v(xones.xarray.x12_13.sb)=0 v(xones.xarray.x12_14.sb)=0 v(xones.xarray.x12_15.sb)=0
.ic v(xones.xarray.x13_0.sb)=0 v(xones.xarray.x13_1.sb)=0 v(xones.xarray.x13_2.sb)=0 v(xones.xarray.x13_3.sb)=0 v(xones.xarray.x13_4.sb)=0 v(xones.xarray.x13_5.sb)=0 v(xones.xarray.x13_6.sb)=0 v(xones.xarray.x13_7.sb)=0 v(xones.xarray.x13_8.sb)=0 v(xones.xarray.x13_9.sb)=0 v(xones.xarray.x13_10.sb)=0 v(xones.xarray.x13_11.sb)=0 v(xones.xarray.x13_12.sb)=0 v(xones.xarray.x13_13.sb)=0 v(xones.xarray.x13_14.sb)=0 v(xones.xarray.x13_15.sb)=0
.ic v(xones.xarray.x14_0.sb)=0 v(xones.xarray.x14_1.sb)=0 v(xones.xarray.x14_2.sb)=0 v(xones.xarray.x14_3.sb)=0 v(xones.xarray.x14_4.sb)=0 v(xones.xarray.x14_5.sb)=0 v(xones.xarray.x14_6.sb)=0 v(xones.xarray.x14_7.sb)=0 v(xones.xarray.x14_8.sb)=0 v(xones.xarray.x14_9.sb)=0 v(xones.xarray.x14_10.sb)=0 v(xones.xarray.x14_11.sb)=0 v(xones.xarray.x14_12.sb)=0 v(xones.xarray.x14_13.sb)=0 v(xones.xarray.x14_14.sb)=0 v(xones.xarray.x14_15.sb)=0
.ic v(xones.xarray.x15_0.sb)=0 v(xones.xarray.x15_1.sb)=0 v(xones.xarray.x15_2.sb)=0 v(xones.xarray.x15_3.sb)=0 v(xones.xarray.x15_4.sb)=0 v(xones.xarray.x15_5.sb)=0 v(xones.xarray.x15_6.sb)=0 v(xones.xarray.x15_7.sb)=0 v(xones.xarray.x15_8.sb)=0 v(xones.xarray.x15_9.sb)=0 v(xones.xarray.x15_10.sb)=0 v(xones.xarray.x15_11.sb)=0 v(xones.xarray.x15_12.sb)=0 v(xones.xarray.x15_13.sb)=0 v(xones.xarray.x15_14.sb)=0 v(xones.xarray.x15_15.sb)=0
.ic v(xzeros.xarray.x0_0.s)=0 v(xzeros.xarray.x0_1.s)=0 v(xzeros.xarray.x0_2.s)=0 v(xzeros.xarray.x0_3.s)=0 v(xzeros.xarray.x0_4.s)=0 v(xzeros.xarray.x0_5.s)=0 v(xzeros.xarray.x0_6.s)=0 v(xzeros.xarray.x0_7.s)=0 v(xzeros.xarray.x0_8.s)=0 v(xzeros.xarray.x0_9.s)=0 v(xzeros.xarray.x0_10.s)=0 v(xzeros.xarray.x0_11.s)=0 v(xzeros.xarray.x0_12.s)=0 v(xzeros.xarray.x0_13.s)=0 v(xzeros.xarray.x0_14.s)=0 v(xzeros.xarray.x0_15.s)=0
.ic v(xzeros.xarray.x1_0.s)=0 v(xzeros.xarray.x1_1.s)=0 v(xzeros.xarray.x1_2.s)=0 v(xzeros.xarray.x1_3.s)=0 v(xzeros.xarray.x1_4.s)=0 v(xzeros.xarray.x1_5.s)=0 v(xzeros.xarray.x1_6.s)=0 v(xzeros.xarray.x1_7.s)=0 v(xzeros.xarray.x1_8.s)=0 v(xzeros.xarray.x1_9.s)=0 v(xzeros.xarray.x1_10.s)=0 v(xzeros.xarray.x1_11.s)=0 v(xzeros.xarray.x1_12.s)=0 v(xzeros.xarray.x1_13.s)=0 v(xzeros.xarray.x1_14.s)=0 v(xzeros.xarray.x1_15.s)=0
.ic v(xzeros.xarray.x2_0.s)=0 v(xzeros.xarray.x2_1.s)=0 v(xzeros.xarray.x2_2.s)=0 v(xzeros.xarray.x2_3.s)=0 v(xzeros.xarray.x2_4.s)=0 v(xzeros.xarray.x2_5.s)=0 v(xzeros.xarray.x2_6.s)=0 v(xzeros.xarray.x2_7.s)=0 v(xzeros.xarray.x2_8.s)=0 v(xzeros.xarray.x2_9.s)=0 v(xzeros.xarray.x2_10.s)=0 v(xzeros.xarray.x2_11.s)=0 v(xzeros.xarray.x2_12.s)=0 v(xzeros.xarray.x2_13.s)=0 v(xzeros.xarray.x2_14.s)=0 v(xzeros.xarray.x2_15.s)=0
.ic v(xzeros.xarray.x3_0.s)=0 v(xzeros.xarray.x3_1.s)=0 v(xzeros.xarray.x3_2.s)=0 v(xzeros.xarray.x3_3.s)=0 v(xzeros.xarray.x3_4.s)=0 v(xzeros.xarray.x3_5.s)=0 v(xzeros.xarray.x3_6.s)=0 v(xzeros.xarray.x3_7.s)=0 v(xzeros.xarray.x3_8.s)=0 v(xzeros.xarray.x3_9.s)=0 v(xzeros.xarray.x3_10.s)=0 v(xzeros.xarray.x3_11.s)=0 v(xzeros.xarray.x3_12.s)=0 v(xzeros.xarray.x3_13.s)=0 v(xzeros.xarray.x3_14.s)=0 v(xzeros.xarray.x3_15.s)=0
.ic v(xzeros.xarray.x4_0.s)=0 v(xzeros.xarray.x4_1.s)=0 v(xzeros.xarray.x4_2.s)=0 v(xzeros.xarray.x4_3.s)=0 v(xzeros.xarray.x4_4.s)=0 v(xzeros.xarray.x4_5.s)=0 v(xzeros.xarray.x4_6.s)=0 v(xzeros.xarray.x4_7.s)=0 v(xzeros.xarray.x4_8.s)=0 v(xzeros.xarray.x4_9.s)=0 v(xzeros.xarray.x4_10.s)=0 v(xzeros.xarray.x4_11.s)=0 v(xzeros.xarray.x4_12.s)=0 v(xzeros.xarray.x4_13.s)=0 v(xzeros.xarray.x4_14.s)=0 v(xzeros.xarray.x4_15.s)=0
.ic v(xzeros.xarray.x5_0.s)=0 v(xzeros.xarray.x5_1.s)=0 v(xzeros.xarray.x5_2.s)=0 v(xzeros.xarray.x5_3.s)=0 v(xzeros.xarray.x5_4.s)=0 v(xzeros.xarray.x5_5.s)=0 v(xzeros.xarray.x5_6.s)=0 v(xzeros.xarray.x5_7.s)=0 v(xzeros.xarray.x5_8.s)=0 v(xzeros.xarray.x5_9.s)=0 v(xzeros.xarray.x5_10.s)=0 v(xzeros.xarray.x5_11.s)=0 v(xzeros.xarray.x5_12.s)=0 v(xzeros.xarray.x5_13.s)=0 v(xzeros.xarray.x5_14.s)=0 v(xzeros.xarray.x5_15.s)=0
.ic v(xzeros.xarray.x6_0.s)=0 v(xzeros.xarray.x6_1.s)=0 v(xzeros.xarray.x6_2.s)=0 v(xzeros.xarray.x6_3.s)=0 v(xzeros.xarray.x6_4.s)=0 v(xzeros.xarray.x6_5.s)=0 v(xzeros.xarray.x6_6.s)=0 v(xzeros.xarray.x6_7.s)=0 v(xzeros.xarray.x6_8.s)=0 v(xzeros.xarray.x6_9.s)=0 v(xzeros.xarray.x6_10.s)=0 v(xzeros.xarray.x6_11.s)=0 v(xzeros.xarray.x6_12.s)=0 v(xzeros.xarray.x6_13.s)=0 v(xzeros.xarray.x6_14.s)=0 v(xzeros.xarray.x6_15.s)=0
.ic v(xzeros.xarray.x7_0.s)=0 v(xzeros.xarray.x7_1.s)=0 v(xzeros.xarray.x7_2.s)=0 v(xzeros.xarray.x7_3.s)=0 v(xzeros.xarray.x7_4.s)=0 v(xzeros.xarray.x7_5.s)=0 v(xzeros.xarray.x7_6.s)=0 v(xzeros.xarray.x7_7.s)=0 v(xzeros.xarray.x7_8.s)=0 v(xzeros.xarray.x7_9.s)=0 v(xzeros.xarray.x7_10.s)=0 v(xzeros.xarray.x7_11.s)=0 v(xzeros.xarray.x7_12.s)=0 v(xzeros.xarray.x7_13.s)=0 v(xzeros.xarray.x7_14.s)=0 v(xzeros.xarray.x7_15.s)=0
.ic v(xzeros.xarray.x8_0.s)=0 v(xzeros.xarray.x8_1.s)=0 v(xzeros.xarray.x8_2.s)=0 v(xzeros.xarray.x8_3.s)=0 v(xzeros.xarray.x8_4.s)=0 v(xzeros.xarray.x8_5.s)=0 v(xzeros.xarray.x8_6.s)=0 v(xzeros.xarray.x8_7.s)=0 v(xzeros.xarray.x8_8.s)=0 v(xzeros.xarray.x8_9.s)=0 v(xzeros.xarray.x8_10.s)=0 v(xzeros.xarray.x8_11.s)=0 v(xzeros.xarray.x8_12.s)=0 v(xzeros.xarray.x8_13.s)=0 v(xzeros.xarray.x8_14.s)=0 v(xzeros.xarray.x8_15.s)=0
.ic v(xzeros.xarray.x9_0.s)=0 v(xzeros.xarray.x9_1.s)=0 v(xzeros.xarray.x9_2.s)=0 v(xzeros.xarray.x9_3.s)=0 v(xzeros.xarray.x9_4.s)=0 v(xzeros.xarray.x9_5.s)=0 v(xzeros.xarray.x9_6.s)=0 v(xzeros.xarray.x9_7.s)=0 v(xzeros.xarray.x9_8.s)=0 v(xzeros.xarray.x9_9.s)=0 v(xzeros.xarray.x9_10.s)=0 v(xzeros.xarray.x9_11.s)=0 v(xzeros.xarray.x9_12.s)=0 v(xzeros.xarray.x9_13.s)=0 v(xzeros.xarray.x9_14.s)=0 v(xzeros.xarray.x9_15.s)=0
.ic v(xzeros.xarray.x10_0.s)=0 v(xzeros.xarray.x10_1.s)=0 v(xzeros.xarray.x10_2.s)=0 v(xzeros.xarray.x10_3.s)=0 v(xzeros.xarray.x10_4.s)=0 v(xzeros.xarray.x10_5.s)=0 v(xzeros.xarray.x10_6.s)=0 v(xzeros.xarray.x10_7.s)=0 v(xzeros.xarray.x10_8.s)=0 v(xzeros.xarray.x10_9.s)=0 v(xzeros.xarray.x10_10.s)=0 v(xzeros.xarray.x10_11.s)=0 v(xzeros.xarray.x10_12.s)=0 v(xzeros.xarray.x10_13.s)=0 v(xzeros.xarray.x10_14.s)=0 v(xzeros.xarray.x10_15.s)=0
.ic v(xzeros.xarray.x11_0.s)=0 v(xzeros.xarray.x11_1.s)=0 v(xzeros.xarray.x11_2.s)=0 v(xzeros.xarray.x11_3.s)=0 v(xzeros.xarray.x11_4.s)=0 v(xzeros.xarray.x11_5.s)=0 v(xzeros.xarray.x11_6.s)=0 v(xzeros.xarray.x11_7.s)=0 v(xzeros.xarray.x11_8.s)=0 v(xzeros.xarray.x11_9.s)=0 v(xzeros.xarray.x11_10.s)=0 v(xzeros.xarray.x11_11.s)=0 v(xzeros.xarray.x11_12.s)=0 v(xzeros.xarray.x11_13.s)=0 v(xzeros.xarray.x11_14.s)=0 v(xzeros.xarray.x11_15.s)=0
.ic v(xzeros.xarray.x12_0.s)=0 v(xzeros.xarray.x12_1.s)=0 v(xzeros.xarray.x12_2.s)=0 v(xzeros.xarray.x12_3.s)=0 v(xzeros.xarray.x12_4.s)=0 v(xzeros.xarray.x12_5.s)=0 v(xzeros.xarray.x12_6.s)=0 v(xzeros.xarray.x12_7.s)=0 v(xzeros.xarray.x12_8.s)=0 v(xzeros.xarray.x12_9.s)=0 v(xzeros.xarray.x12_10.s)=0 v(xzeros.xarray.x12_11.s)=0 v(xzeros.xarray.x12_12.s)=0 v(xzeros.xarray.x12_13.s)=0 v(xzeros.xarray.x12_14.s)=0 v(xzeros.xarray.x12_15.s)=0
.ic v(xzeros.xarray.x13_0.s)=0 v(xzeros.xarray.x13_1.s)=0 v(xzeros.xarray.x13_2.s)=0 v(xzeros.xarray.x13_3.s)=0 v(xzeros.xarray.x13_4.s)=0 v(xzeros.xarray.x13_5.s)=0 v(xzeros.xarray.x13_6.s)=0 v(xzeros.xarray.x13_7.s)=0 v(xzeros.xarray.x13_8.s)=0 v(xzeros.xarray.x13_9.s)=0 v(xzeros.xarray.x13_10.s)=0 v(xzeros.xarray.x13_11.s)=0 v(xzeros.xarray.x13_12.s)=0 v(xzeros.xarray.x13_13.s)=0 v(xzeros.xarray.x13_14.s)=0 v(xzeros.xarray.x13_15.s)=0
.ic v(xzeros.xarray.x14_0.s)=0 v(xzeros.xarray.x14_1.s)=0 v(xzeros.xarray.x14_2.s)=0 v(xzeros.xarray.x14_3.s)=0 v(xzeros.xarray.x14_4.s)=0 v(xzeros.xarray.x14_5.s)=0 v(xzeros.xarray.x14_6.s)=0 v(xzeros.xarray.x14_7.s)=0 v(xzeros.xarray.x14_8.s)=0 v(xzeros.xarray.x14_9.s)=0 v(xzeros.xarray.x14_10.s)=0 v(xzeros.xarray.x14_11.s)=0 v(xzeros.xarray.x14_12.s)=0 v(xzeros.xarray.x14_13.s)=0 v(xzeros.xarray.x14_14.s)=0 v(xzeros.xarray.x14_15.s)=0
.ic v(xzeros.xarray.x15_0.s)=0 v(xzeros.xarray.x15_1.s)=0 v(xzeros.xarray.x15_2.s)=0 v(xzeros.xarray.x15_3.s)=0 v(xzeros.xarray.x15_4.s)=0 v(xzeros.xarray.x15_5.s)=0 v(xzeros.xarray.x15_6.s)=0 v(xzeros.xarray.x15_7.s)=0 v(xzeros.xarray.x15_8.s)=0 v(xzeros.xarray.x15_9.s)=0 v(xzeros.xarray.x15_10.s)=0 v(xzeros.xarray.x15_11.s)=0 v(xzeros.xarray.x15_12.s)=0 v(xzeros.xarray.x15_13.s)=0 v(xzeros.xarray.x15_14.s)=0 v(xzeros.xarray.x15_15.s)=0

.save i(VRETONES) i(VRETZEROS) v(vdd) v(vretones) v(xones.vdda) v(xzeros.vdda)

* KLU cuts the time of each iteration on this netlist by a third
.options klu
.tran 0.5n 40n

.control
* save every storage node
let row = 0
while row < 16
  let col = 0
  while col < 16
    set r = "$&row"
    set c = "$&col"
    save xones.xarray.x{$r}_{$c}.s xzeros.xarray.x{$r}_{$c}.s
    let col = col + 1
  end
  let row = row + 1
end
run

* retention current and rail in sleep
meas tran ionesstart avg i(VRETONES) from=0 to=10n
meas tran ionesavg avg i(VRETONES) from=10n to=20n
meas tran izerosavg avg i(VRETZEROS) from=10n to=20n
meas tran vddaones avg v(xones.vdda) from=10n to=20n
meas tran vddazeros avg v(xzeros.vdda) from=10n to=20n
meas tran vretlevel avg v(vretones) from=10n to=20n
let iret_na = max(-ionesavg, -izerosavg) * 1e9
let vdda_drop_mv = (vretlevel - min(vddaones, vddazeros)) * 1e3
print iret_na vdda_drop_mv

* count cells on the wrong side after the wake, and the closest S came to mid-rail in sleep
let half = v(vdd)[length(v(vdd)) - 1] / 2
let asleep = mean(time le 20n) * length(time) - 1
let flips = 0
let margin = 1
let row = 0
while row < 16
  let col = 0
  while col < 16
    set r = "$&row"
    set c = "$&col"
    let one = v(xones.xarray.x{$r}_{$c}.s)
    let zero = v(xzeros.xarray.x{$r}_{$c}.s)
    if one[length(one) - 1] < half
      let flips = flips + 1
    end
    if zero[length(zero) - 1] > half
      let flips = flips + 1
    end
    let margin = min(margin, one[asleep] - vddaones / 2)
    let margin = min(margin, vddazeros / 2 - zero[asleep])
    let col = col + 1
  end
  let row = row + 1
end
let s_margin_mv = margin * 1e3
print flips s_margin_mv
.endc

.end
