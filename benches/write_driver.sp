* havloop write driver bench, WBL of the extracted array

* supplies
VDD vdd 0 {vdd}

* data from a kit buffer, rising at 0.5 ns and falling at 3.5 ns
VD data_in 0 PWL(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0)
XDATA dl data_in vdd 0 sg13g2_buf_1

* awake
XTLO sleep vdd 0 sg13g2_tielo

* driver of column 15
XWD dl sleep wbl15 vdd 0 write_driver

* Hold every wordline off so that no cell is written or read. The other write
* bitlines and every read bitline sit at 0 V, as their drivers and holds keep
* them.
XARRAY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wbl15 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 vdd vdd 0 array

* stored data, every cell 0, preset through each storage node
* (benches/include/retention_preset.sp, typed out by circuits/generate.py)
.param preset=0
.include include/retention_preset.sp

.tran 10p 7n
.save v(dl) v(wbl15)

* data at half supply to WBL within 10 % of its new rail
.meas tran rise_time trig v(dl) val='vdd/2' rise=1 targ v(wbl15) val='0.9*vdd' rise=1
.meas tran fall_time trig v(dl) val='vdd/2' fall=1 targ v(wbl15) val='0.1*vdd' fall=1
.meas tran wbl_ns param='max(rise_time, fall_time) * 1e9'

.end
