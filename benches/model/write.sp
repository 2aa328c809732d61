havloop model bench, write wordline to the stored word
* One row of 16 cells with its wordline driver, the write drivers and 12 fF
* of wire on each wordline, on VDDA through the power switch. The row holds
* 0x0000 and is written with 0xFFFF at 2 ns.

.options rshunt=1e12 klu

* supplies
VDD vdd 0 {vdd}
VRET vret 0 {vret}
XTIELO low vdd 0 sg13g2_tielo
XPOWER low vdd vret vdda 0 power_switch

* row select, write enable and data from kit buffers
XBROW row vdd vdd 0 sg13g2_buf_2
VWEN wen_src 0 PWL(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
XBWEN wen wen_src vdd 0 sg13g2_buf_8
VDATA data_src 0 PWL(0 0 1n 0 1.05n {vdd})
XBDATA data data_src vdd 0 sg13g2_buf_8
XWL row low wen low rwl rwlb wwl wwlb vdd 0 wordline_driver
XCR rwl 0 cparasitic c=12f
XCRB rwlb 0 cparasitic c=12f
XCW wwl 0 cparasitic c=12f
XCWB wwlb 0 cparasitic c=12f

* write drivers and cells; each RBL held low by a receiver's hold in the macro

XWD0 data low wbl0 vdd 0 write_driver
XWD1 data low wbl1 vdd 0 write_driver
XWD2 data low wbl2 vdd 0 write_driver
XWD3 data low wbl3 vdd 0 write_driver
XWD4 data low wbl4 vdd 0 write_driver
XWD5 data low wbl5 vdd 0 write_driver
XWD6 data low wbl6 vdd 0 write_driver
XWD7 data low wbl7 vdd 0 write_driver
XWD8 data low wbl8 vdd 0 write_driver
XWD9 data low wbl9 vdd 0 write_driver
XWD10 data low wbl10 vdd 0 write_driver
XWD11 data low wbl11 vdd 0 write_driver
XWD12 data low wbl12 vdd 0 write_driver
XWD13 data low wbl13 vdd 0 write_driver
XWD14 data low wbl14 vdd 0 write_driver
XWD15 data low wbl15 vdd 0 write_driver
XC0 wbl0 rbl0 wwl wwlb rwl rwlb vdda vdd 0 cell
XC1 wbl1 rbl1 wwl wwlb rwl rwlb vdda vdd 0 cell
XC2 wbl2 rbl2 wwl wwlb rwl rwlb vdda vdd 0 cell
XC3 wbl3 rbl3 wwl wwlb rwl rwlb vdda vdd 0 cell
XC4 wbl4 rbl4 wwl wwlb rwl rwlb vdda vdd 0 cell
XC5 wbl5 rbl5 wwl wwlb rwl rwlb vdda vdd 0 cell
XC6 wbl6 rbl6 wwl wwlb rwl rwlb vdda vdd 0 cell
XC7 wbl7 rbl7 wwl wwlb rwl rwlb vdda vdd 0 cell
XC8 wbl8 rbl8 wwl wwlb rwl rwlb vdda vdd 0 cell
XC9 wbl9 rbl9 wwl wwlb rwl rwlb vdda vdd 0 cell
XC10 wbl10 rbl10 wwl wwlb rwl rwlb vdda vdd 0 cell
XC11 wbl11 rbl11 wwl wwlb rwl rwlb vdda vdd 0 cell
XC12 wbl12 rbl12 wwl wwlb rwl rwlb vdda vdd 0 cell
XC13 wbl13 rbl13 wwl wwlb rwl rwlb vdda vdd 0 cell
XC14 wbl14 rbl14 wwl wwlb rwl rwlb vdda vdd 0 cell
XC15 wbl15 rbl15 wwl wwlb rwl rwlb vdda vdd 0 cell
XMH0 rbl0 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH1 rbl1 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH2 rbl2 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH3 rbl3 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH4 rbl4 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH5 rbl5 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH6 rbl6 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH7 rbl7 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH8 rbl8 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH9 rbl9 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH10 rbl10 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH11 rbl11 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH12 rbl12 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH13 rbl13 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH14 rbl14 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH15 rbl15 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* 0x0000 stored
.ic v(xc0.s)=0 v(xc0.sb)={vdd} v(xc1.s)=0 v(xc1.sb)={vdd} v(xc2.s)=0 v(xc2.sb)={vdd} v(xc3.s)=0 v(xc3.sb)={vdd}
.ic v(xc4.s)=0 v(xc4.sb)={vdd} v(xc5.s)=0 v(xc5.sb)={vdd} v(xc6.s)=0 v(xc6.sb)={vdd} v(xc7.s)=0 v(xc7.sb)={vdd}
.ic v(xc8.s)=0 v(xc8.sb)={vdd} v(xc9.s)=0 v(xc9.sb)={vdd} v(xc10.s)=0 v(xc10.sb)={vdd} v(xc11.s)=0 v(xc11.sb)={vdd}
.ic v(xc12.s)=0 v(xc12.sb)={vdd} v(xc13.s)=0 v(xc13.sb)={vdd} v(xc14.s)=0 v(xc14.sb)={vdd} v(xc15.s)=0 v(xc15.sb)={vdd}
.save v(wwl) v(xc0.s) v(xc1.s) v(xc2.s) v(xc3.s) v(xc4.s) v(xc5.s) v(xc6.s) v(xc7.s) v(xc8.s) v(xc9.s) v(xc10.s) v(xc11.s) v(xc12.s) v(xc13.s) v(xc14.s) v(xc15.s)

.tran 0.1n 6n
.meas tran wordline when v(wwl)='vdd/2' rise=1
