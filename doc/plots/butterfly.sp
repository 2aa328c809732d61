havloop butterfly curves: one cell on the 0.75 V retention rail, DC

* This deck follows the hold bench. It sets the cell up alike, takes the same
* butterfly sweeps and margin measurement, and writes both transfer curves to
* butterfly.txt in its run folder.

* cell as it sits in sleep
VDDA vdda 0 {vret}
VNW vnw 0 {vdd}
VWWL wwl 0 0
VWWLB wwlb 0 {vdd}
VRWL rwl 0 0
VRWLB rwlb 0 {vdd}
VWBL wbl 0 0
VRBL rbl 0 0
xdut wbl rbl wwl wwlb rwl rwlb vdda vnw 0 cell

* butterfly sources and sweeps of the hold bench
.include ../../benches/measure/hold.cir

.control
.include ../../benches/measure/hold.ctl

* write S and SB of both curves, curve A first
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata butterfly.txt s_a sb_a s_b sb_b
.endc
.end
