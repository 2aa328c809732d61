havloop retention floor: four cells held in sleep on a low retention rail

* sleep state of the array
VDDA vdda 0 {vret}
VNW vnw 0 {vdd}
VWWL wwl 0 0
VWWLB wwlb 0 {vdd}
VRWL rwl 0 0
VRWLB rwlb 0 {vdd}
VWBL wbl 0 0
VRBL rbl 0 0

* two cells storing 0 and two storing 1, each its own mismatch draw
xzero1 wbl rbl wwl wwlb rwl rwlb vdda vnw 0 cell
xzero2 wbl rbl wwl wwlb rwl rwlb vdda vnw 0 cell
xone1 wbl rbl wwl wwlb rwl rwlb vdda vnw 0 cell
xone2 wbl rbl wwl wwlb rwl rwlb vdda vnw 0 cell

* preset each loop at its own rails
.ic v(xzero1.s)=0 v(xzero1.sb)={vret} v(xzero1.q)=0
.ic v(xzero2.s)=0 v(xzero2.sb)={vret} v(xzero2.q)=0
.ic v(xone1.s)={vret} v(xone1.sb)=0 v(xone1.q)={vret}
.ic v(xone2.s)={vret} v(xone2.sb)=0 v(xone2.q)={vret}

.save v(vdda) v(vnw) v(xzero1.s) v(xzero2.s) v(xone1.s) v(xone2.s)

* Hold for 10 s with steps of up to 100 ms. The slowest flips came after
* about 0.1 s (ss, -20 C), and holds of 2 ms at fs and 1 s at ss with steps
* of at most 0.5 us and 100 us ended in the same states.
.control
tran 1u 10 0 100m
set wr_vecnames
set wr_singlescale
wrdata hold_waves.txt v(vdda) v(vnw) v(xzero1.s) v(xzero2.s) v(xone1.s) v(xone2.s)
.endc
.end
