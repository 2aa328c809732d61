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

* every cell holds 0, preset through each storage node
* (benches/include/retention_preset.sp, typed out by circuits/generate.py)
.param preset=0
.include include/retention_preset.sp

.tran 10p 9n
.save v(sleep) v(vdda) v(xdut.ga) v(xdut.gr)

* VDDA settled on VRET before the release
.meas tran vdda_asleep find v(vdda) at=1.9n

* SLEEP at half supply to VDDA within 5 % of VDD
.meas tran wake trig v(sleep) val='vdd/2' fall=1 targ v(vdda) val='0.95 * vdd' rise=1
.meas tran wake_ns param='wake * 1e9'

.end
