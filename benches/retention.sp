* havloop retention bench
.include ../circuits/havloop.sp

* The array sits at the deck's top level with the power switch and the
* drivers that hold its lines in sleep, so that the extracted array takes its
* place and the probe and .ic names reach its nodes. No clock runs.
.include include/storage_probes.sp

* stored value of every cell, 1 in the first run and 0 in the second
.param preset=1
.include include/retention_preset.sp

* supplies
VDD vdd 0 {vdd}
VRET vret 0 {vret}

* clock stopped low: address, enables and data low, the RBL hold on
XTIELO low vdd 0 sg13g2_tielo
XTIEHI high vdd 0 sg13g2_tiehi

* asleep from the start, wake at 12 ns
* Each cell is preset through the node that sits at ground, so the operating
* point is the settled sleep state and no sleep entry is simulated.
VSLEEP sleep_in 0 pwl 0 {vdd} 12n {vdd} 12.1n 0
XSLEEP sleep sleep_in vdd 0 sg13g2_buf_1

* power switch, driven by SLEEP as the latched SLEEP drives it in the macro
XPOWER sleep vdd vret vdda 0 power_switch

* wordline holds

XWL0 low low low sleep rwl0 rwlb0 wwl0 wwlb0 vdd 0 wordline_driver
XWL1 low low low sleep rwl1 rwlb1 wwl1 wwlb1 vdd 0 wordline_driver
XWL2 low low low sleep rwl2 rwlb2 wwl2 wwlb2 vdd 0 wordline_driver
XWL3 low low low sleep rwl3 rwlb3 wwl3 wwlb3 vdd 0 wordline_driver
XWL4 low low low sleep rwl4 rwlb4 wwl4 wwlb4 vdd 0 wordline_driver
XWL5 low low low sleep rwl5 rwlb5 wwl5 wwlb5 vdd 0 wordline_driver
XWL6 low low low sleep rwl6 rwlb6 wwl6 wwlb6 vdd 0 wordline_driver
XWL7 low low low sleep rwl7 rwlb7 wwl7 wwlb7 vdd 0 wordline_driver
XWL8 low low low sleep rwl8 rwlb8 wwl8 wwlb8 vdd 0 wordline_driver
XWL9 low low low sleep rwl9 rwlb9 wwl9 wwlb9 vdd 0 wordline_driver
XWL10 low low low sleep rwl10 rwlb10 wwl10 wwlb10 vdd 0 wordline_driver
XWL11 low low low sleep rwl11 rwlb11 wwl11 wwlb11 vdd 0 wordline_driver
XWL12 low low low sleep rwl12 rwlb12 wwl12 wwlb12 vdd 0 wordline_driver
XWL13 low low low sleep rwl13 rwlb13 wwl13 wwlb13 vdd 0 wordline_driver
XWL14 low low low sleep rwl14 rwlb14 wwl14 wwlb14 vdd 0 wordline_driver
XWL15 low low low sleep rwl15 rwlb15 wwl15 wwlb15 vdd 0 wordline_driver

* bitline holds
XWD0 low sleep wbl0 vdd 0 write_driver
XWD1 low sleep wbl1 vdd 0 write_driver
XWD2 low sleep wbl2 vdd 0 write_driver
XWD3 low sleep wbl3 vdd 0 write_driver
XWD4 low sleep wbl4 vdd 0 write_driver
XWD5 low sleep wbl5 vdd 0 write_driver
XWD6 low sleep wbl6 vdd 0 write_driver
XWD7 low sleep wbl7 vdd 0 write_driver
XWD8 low sleep wbl8 vdd 0 write_driver
XWD9 low sleep wbl9 vdd 0 write_driver
XWD10 low sleep wbl10 vdd 0 write_driver
XWD11 low sleep wbl11 vdd 0 write_driver
XWD12 low sleep wbl12 vdd 0 write_driver
XWD13 low sleep wbl13 vdd 0 write_driver
XWD14 low sleep wbl14 vdd 0 write_driver
XWD15 low sleep wbl15 vdd 0 write_driver
XRR0 rbl0 low high sleep q0 vdd 0 read_receiver
XRR1 rbl1 low high sleep q1 vdd 0 read_receiver
XRR2 rbl2 low high sleep q2 vdd 0 read_receiver
XRR3 rbl3 low high sleep q3 vdd 0 read_receiver
XRR4 rbl4 low high sleep q4 vdd 0 read_receiver
XRR5 rbl5 low high sleep q5 vdd 0 read_receiver
XRR6 rbl6 low high sleep q6 vdd 0 read_receiver
XRR7 rbl7 low high sleep q7 vdd 0 read_receiver
XRR8 rbl8 low high sleep q8 vdd 0 read_receiver
XRR9 rbl9 low high sleep q9 vdd 0 read_receiver
XRR10 rbl10 low high sleep q10 vdd 0 read_receiver
XRR11 rbl11 low high sleep q11 vdd 0 read_receiver
XRR12 rbl12 low high sleep q12 vdd 0 read_receiver
XRR13 rbl13 low high sleep q13 vdd 0 read_receiver
XRR14 rbl14 low high sleep q14 vdd 0 read_receiver
XRR15 rbl15 low high sleep q15 vdd 0 read_receiver

* array, every n-well on VDD
XARRAY rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0
+ rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1
+ wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 wbl0
+ wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2
+ rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdda vdd 0 array

* Starting guesses for the sleep state of the switch, the line holds and the
* receivers. Without them the operating point needed gmin stepping, which took
* more than half of each run.
.include include/retention_nodeset.sp

.save i(VRET) v(vdd) v(vret) v(vdda) v(sleep)
.tran 0.5n 24n

* KLU cuts the time of each iteration on this netlist by a third
.options klu

.control
.include measure/retention.ctl
.endc
.end
