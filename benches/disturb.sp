havloop read disturb: the first read after a wake
* The read of 1 into a low RBL is the hardest read of the cell, and the first
* read after a wake is its worst case: sleep holds every RBL low, and VDDA is
* still near VRET when the read wordline opens. Row A (0xFFFF) takes that read
* through the macro's own SLEEP latch, control and power switch, and the run
* ends 2 ns after its wordline closes.
*
* A read of 0 never meets a high RBL in the macro, because RBL is held low
* outside a read. That case is kept as the sizing rule itself: row C stores 0
* with its read gate held on and RBL held at VDD for the whole run, which is
* harder than any read. XS1 is the same rule for a stored 1 with RBL at 0 V.
*
* 1 TOhm from every node to ground, so the operating point converges at ss and
* -20 C. It adds 1 pA a volt, far below the leakage of any cell.
.options rshunt=1e12

* supplies and the array rail through the power switch
VDD vdd 0 {vdd}
VRET vret 0 {vret}
XLO lo vdd 0 sg13g2_tielo
XSW sleepl vdd vret vdda 0 power_switch

* the other 240 cells of the array on VDDA, 0.5 fF each as in the critical-path netlist
XCVDDA vdda 0 cparasitic c=120f

* clock, 50 MHz, held low in sleep, first rising edge at 3 ns
VCLK clk_src 0 PULSE(0 {vdd} 3n 50p 50p 9.95n 20n)
XBCLK clk clk_src vdd 0 sg13g2_buf_8

* SLEEP falls 0.5 ns before the first edge, the minimum lead of the port timing
VSLP sleep_src 0 PWL(0 {vdd} 2.51n {vdd} 2.56n 0)
XBSLP sleep sleep_src vdd 0 sg13g2_buf_8

* row A selected throughout
XBRA rowa vdd vdd 0 sg13g2_buf_2

* control and the SLEEP latch of the macro, reads only
XCTRL clk lo sleepl clki clkb clkd clkdb ren wen vdd 0 control
XLSLP sleep sleepl clkd clkdb vdd 0 input_latch

* Start the operating points asleep with the clock low, from guesses for
* every node that the .ic lines leave free. With guesses for the switch and
* the control alone, every run at ss and about half of those at sf and fs
* still fell back to gmin stepping, which took a third of such a run.
.include include/disturb_nodeset.sp

* wordline driver of row A, 12 fF of wire on each wordline
XWA rowa ren wen sleepl rwla rwlba wwla wwlba vdd 0 wordline_driver
XCRWLA rwla 0 cparasitic c=12f
XCRWLBA rwlba 0 cparasitic c=12f
XCWWLA wwla 0 cparasitic c=12f
XCWWLBA wwlba 0 cparasitic c=12f

* row A, 0xFFFF; every n-well on VDD
XA0 lo rbl0 wwla wwlba rwla rwlba vdda vdd 0 cell
XA1 lo rbl1 wwla wwlba rwla rwlba vdda vdd 0 cell
XA2 lo rbl2 wwla wwlba rwla rwlba vdda vdd 0 cell
XA3 lo rbl3 wwla wwlba rwla rwlba vdda vdd 0 cell
XA4 lo rbl4 wwla wwlba rwla rwlba vdda vdd 0 cell
XA5 lo rbl5 wwla wwlba rwla rwlba vdda vdd 0 cell
XA6 lo rbl6 wwla wwlba rwla rwlba vdda vdd 0 cell
XA7 lo rbl7 wwla wwlba rwla rwlba vdda vdd 0 cell
XA8 lo rbl8 wwla wwlba rwla rwlba vdda vdd 0 cell
XA9 lo rbl9 wwla wwlba rwla rwlba vdda vdd 0 cell
XA10 lo rbl10 wwla wwlba rwla rwlba vdda vdd 0 cell
XA11 lo rbl11 wwla wwlba rwla rwlba vdda vdd 0 cell
XA12 lo rbl12 wwla wwlba rwla rwlba vdda vdd 0 cell
XA13 lo rbl13 wwla wwlba rwla rwlba vdda vdd 0 cell
XA14 lo rbl14 wwla wwlba rwla rwlba vdda vdd 0 cell
XA15 lo rbl15 wwla wwlba rwla rwlba vdda vdd 0 cell

* each RBL carries the column's other 15 cells (0.3 fF each) and 10 fF of wire
XCR0 rbl0 0 cparasitic c=14.5f
XCR1 rbl1 0 cparasitic c=14.5f
XCR2 rbl2 0 cparasitic c=14.5f
XCR3 rbl3 0 cparasitic c=14.5f
XCR4 rbl4 0 cparasitic c=14.5f
XCR5 rbl5 0 cparasitic c=14.5f
XCR6 rbl6 0 cparasitic c=14.5f
XCR7 rbl7 0 cparasitic c=14.5f
XCR8 rbl8 0 cparasitic c=14.5f
XCR9 rbl9 0 cparasitic c=14.5f
XCR10 rbl10 0 cparasitic c=14.5f
XCR11 rbl11 0 cparasitic c=14.5f
XCR12 rbl12 0 cparasitic c=14.5f
XCR13 rbl13 0 cparasitic c=14.5f
XCR14 rbl14 0 cparasitic c=14.5f
XCR15 rbl15 0 cparasitic c=14.5f

* The receivers of columns 0 and 15 are simulated in full, and Q carries the
* input of an sg13g2_buf_1 as its Liberty pin capacitance. The others keep
* only the receiver's RBL side, which is all that the bitline sees: both holds
* and the bitline inverter, at the sizes of the read receiver. They must be
* changed with the read receiver, which they copy.
.subckt receiver_input RBL HOLD SLEEP VDD VSS
XMNH RBL SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB RBL HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPS Y RBL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNS Y RBL VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends receiver_input
XR0 rbl0 ren clkdb sleepl q0 vdd 0 read_receiver
XR1 rbl1 clkdb sleepl vdd 0 receiver_input
XR2 rbl2 clkdb sleepl vdd 0 receiver_input
XR3 rbl3 clkdb sleepl vdd 0 receiver_input
XR4 rbl4 clkdb sleepl vdd 0 receiver_input
XR5 rbl5 clkdb sleepl vdd 0 receiver_input
XR6 rbl6 clkdb sleepl vdd 0 receiver_input
XR7 rbl7 clkdb sleepl vdd 0 receiver_input
XR8 rbl8 clkdb sleepl vdd 0 receiver_input
XR9 rbl9 clkdb sleepl vdd 0 receiver_input
XR10 rbl10 clkdb sleepl vdd 0 receiver_input
XR11 rbl11 clkdb sleepl vdd 0 receiver_input
XR12 rbl12 clkdb sleepl vdd 0 receiver_input
XR13 rbl13 clkdb sleepl vdd 0 receiver_input
XR14 rbl14 clkdb sleepl vdd 0 receiver_input
XR15 rbl15 ren clkdb sleepl q15 vdd 0 read_receiver
XCQ0 q0 0 cparasitic c=2.3f
XCQ15 q15 0 cparasitic c=2.3f

* the sizing rule: row C, 0 into RBL at VDD, and XS1, 1 into RBL at 0 V
XC0 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC1 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC2 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC3 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC4 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC5 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC6 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC7 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC8 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC9 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC10 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC11 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC12 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC13 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC14 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XC15 lo vdd 0 vdd vdd 0 vdd vdd 0 cell
XS1 lo 0 0 vdd vdd 0 vdd vdd 0 cell

* stored values, on the retention rail in row A; the rule cells set
* their own Q against the held RBL
.ic v(xa0.s)={vret} v(xa0.sb)=0 v(xa0.q)={vret}
.ic v(xa1.s)={vret} v(xa1.sb)=0 v(xa1.q)={vret}
.ic v(xa2.s)={vret} v(xa2.sb)=0 v(xa2.q)={vret}
.ic v(xa3.s)={vret} v(xa3.sb)=0 v(xa3.q)={vret}
.ic v(xa4.s)={vret} v(xa4.sb)=0 v(xa4.q)={vret}
.ic v(xa5.s)={vret} v(xa5.sb)=0 v(xa5.q)={vret}
.ic v(xa6.s)={vret} v(xa6.sb)=0 v(xa6.q)={vret}
.ic v(xa7.s)={vret} v(xa7.sb)=0 v(xa7.q)={vret}
.ic v(xa8.s)={vret} v(xa8.sb)=0 v(xa8.q)={vret}
.ic v(xa9.s)={vret} v(xa9.sb)=0 v(xa9.q)={vret}
.ic v(xa10.s)={vret} v(xa10.sb)=0 v(xa10.q)={vret}
.ic v(xa11.s)={vret} v(xa11.sb)=0 v(xa11.q)={vret}
.ic v(xa12.s)={vret} v(xa12.sb)=0 v(xa12.q)={vret}
.ic v(xa13.s)={vret} v(xa13.sb)=0 v(xa13.q)={vret}
.ic v(xa14.s)={vret} v(xa14.sb)=0 v(xa14.q)={vret}
.ic v(xa15.s)={vret} v(xa15.sb)=0 v(xa15.q)={vret}
.ic v(xc0.s)=0 v(xc0.sb)={vdd} v(xc1.s)=0 v(xc1.sb)={vdd} v(xc2.s)=0 v(xc2.sb)={vdd} v(xc3.s)=0 v(xc3.sb)={vdd}
.ic v(xc4.s)=0 v(xc4.sb)={vdd} v(xc5.s)=0 v(xc5.sb)={vdd} v(xc6.s)=0 v(xc6.sb)={vdd} v(xc7.s)=0 v(xc7.sb)={vdd}
.ic v(xc8.s)=0 v(xc8.sb)={vdd} v(xc9.s)=0 v(xc9.sb)={vdd} v(xc10.s)=0 v(xc10.sb)={vdd} v(xc11.s)=0 v(xc11.sb)={vdd}
.ic v(xc12.s)=0 v(xc12.sb)={vdd} v(xc13.s)=0 v(xc13.sb)={vdd} v(xc14.s)=0 v(xc14.sb)={vdd} v(xc15.s)=0 v(xc15.sb)={vdd}
.ic v(xs1.s)={vdd} v(xs1.sb)=0

* trip-point followers and the measurement
.include measure/disturb.cir

.control
.include measure/disturb.ctl
.endc
