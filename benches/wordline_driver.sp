* havloop wordline driver bench, row 15 of the extracted array

* supplies
VDD vdd 0 {vdd}

* row selected, awake
XROW row vdd 0 sg13g2_tiehi
XSLEEP sleep vdd 0 sg13g2_tielo

* read enable from 0.3 ns to 1.5 ns, then write enable from 2.0 ns
VREN ren_in 0 PWL(0 0 0.3n 0 0.35n {vdd} 1.5n {vdd} 1.55n 0)
VWEN wen_in 0 PWL(0 0 2.0n 0 2.05n {vdd})
XBREN ren ren_in vdd 0 sg13g2_buf_1
XBWEN wen wen_in vdd 0 sg13g2_buf_1

* driver under test on row 15
XDUT row ren wen sleep rwl15 rwlb15 wwl15 wwlb15 vdd 0 wordline_driver

* the array, other rows inactive, write bitlines low
XARRAY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd rwlb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd wwlb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6
+ rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd vdd 0 array

* receiver hold on every read bitline
XH0 rbl0 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH1 rbl1 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH2 rbl2 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH3 rbl3 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH4 rbl4 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH5 rbl5 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH6 rbl6 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH7 rbl7 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH8 rbl8 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH9 rbl9 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH10 rbl10 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH11 rbl11 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH12 rbl12 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH13 rbl13 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH14 rbl14 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XH15 rbl15 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

.tran 10p 3.5n
.save v(ren) v(wen) v(rwl15) v(rwlb15) v(wwl15) v(wwlb15)

* Time each line at the driver's output pin. The array is extracted with
* capacitance only, so each wordline is one node and the far cell sees this
* edge; the 62 um of Metal2 add about 30 ohms, about 1 ps at these loads.
* enable at half supply to each line at half supply
.meas tran rwl_time trig v(ren) val='vdd/2' rise=1 targ v(rwl15) val='vdd/2' rise=1
.meas tran rwlb_time trig v(ren) val='vdd/2' rise=1 targ v(rwlb15) val='vdd/2' fall=1
.meas tran wwl_time trig v(wen) val='vdd/2' rise=1 targ v(wwl15) val='vdd/2' rise=1
.meas tran wwlb_time trig v(wen) val='vdd/2' rise=1 targ v(wwlb15) val='vdd/2' fall=1
.meas tran rwl_ns param='rwl_time * 1e9'
.meas tran rwlb_ns param='rwlb_time * 1e9'
.meas tran wwl_ns param='wwl_time * 1e9'
.meas tran wwlb_ns param='wwlb_time * 1e9'
.meas tran enable_ns param='max(max(rwl_ns, rwlb_ns), max(wwl_ns, wwlb_ns))'

.end
