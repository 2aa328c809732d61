havloop hold noise margin: one cell on the 0.75 V retention rail, butterfly in DC

* The cell as it sits in sleep: VDDA on the retention rail, every n-well on
* VDD, every wordline inactive, and WBL and RBL held low as the write drivers
* and the read receivers hold them in sleep.
VDDA vdda 0 {vret}
VNW vnw 0 {vdd}
VWWL wwl 0 0
VWWLB wwlb 0 {vdd}
VRWL rwl 0 0
VRWLB rwlb 0 {vdd}
VWBL wbl 0 0
VRBL rbl 0 0
xdut wbl rbl wwl wwlb rwl rwlb vdda vnw 0 cell

* butterfly sources and sweeps
.include measure/hold.cir

.control
.include measure/hold.ctl
.endc
