havloop read disturb: a row of 0xFFFF read onto RBLs at 0 V, then a row of 0x0000 onto RBLs at VDD
* A read of 1 into a low read bitline, and a read of 0 into a high one, must
* leave every cell of the row as it was. VDDA comes through the macro's power
* switch, so the 0xFFFF read also sags the array rail.
*
* Two rows of 16 cells in transistors share the 16 read bitlines: row A holds
* 0xFFFF and row B 0x0000 (preset by .ic; every RBL starts at 0 V). Reads:
*   24 ns  row B, 0x0000: drives every RBL to 0 V (0x0000 before the 0xFFFF)
*   44 ns  row A, 0xFFFF onto RBLs at 0 V: the read of 1 against the bitline
*   64 ns  row B, 0x0000 onto RBLs at VDD: the read of 0 against the bitline
* Each RBL carries its column's other 14 cells as 0.3 fF loads and 10 fF of
* wire, and its read receiver, whose Q drives an sg13g2_buf_1.
*
* Figures:
*   flips      cells (of 32) whose S ends on the wrong side of VDDA/2 at 78 ns
*   margin_mv  closest approach of S to the trip point of the same cell's
*              inverter 1 during the three reads, in mV, positive on the side
*              of the stored value: min over cells and over time of
*              S - Vm (stored 1) or Vm - S (stored 0), taken from each rising
*              clock edge of a read to 2 ns after its falling edge. Vm is the
*              cell's own trip point in this mismatch sample (DC, inverter 1
*              with its output tied to its input through an ideal follower),
*              taken at VDD and at VDD - 0.15 V and followed linearly with
*              VDDA during the run, so a sagging rail moves it.
*   margin1_mv, margin0_mv   the same for the read of 1 (row A) and of 0 (row B)
*   droop_mv   largest drop of VDDA below VDD during the 0xFFFF read
*   read_errors  receiver outputs wrong at the end of a read's high phase
*   static1_mv, static0_mv   the sizing rule itself, on two more cells fed
*              straight from VDD, with the read gate held on and RBL held at
*              the opposite rail: Q - Vm for a stored 1 with RBL at 0 V, and
*              Vm - Q for a stored 0 with RBL at VDD, in mV (the rule asks
*              200 mV or more, at fs for the 1 and at sf for the 0)
* 1 TOhm from every node to ground, so the operating point converges at ss and
* -20 C, where gmin and source stepping both fail. It adds 1 pA a volt, far
* below the leakage of any cell.
.options rshunt=1e12

* supplies: SLEEP low, so the active switch feeds VDDA from VDD
VDD vdd 0 {vdd}
VRET vret 0 {vret}
VSLP slp 0 0
VWEN wen 0 0
VWBL wbl 0 0
XSW slp vdd vret vdda 0 power_switch

* bench clock, 50 MHz, rising edges at 4, 24, 44 and 64 ns
VCLK clk_src 0 PULSE(0 {vdd} 4n 50p 50p 9.95n 20n)
XBCLK clk clk_src vdd 0 sg13g2_buf_8
XICLK clkn clk vdd 0 sg13g2_inv_2

* flip-flop reset, released before the first edge
VRST rst_src 0 PWL(0 0 1n 0 1.1n {vdd})
XBRST rstb rst_src vdd 0 sg13g2_buf_2

* Row selects and the read request are launched by kit flip-flops on the
* falling edge, as the macro's address latches settle in the low phase, and
* REN is the high phase of CLK gated by the read request (kit AND2 and buffer).
* Flop inputs change mid high phase: row B captured at 14 ns, row A at 34 ns,
* row B at 54 ns. The first high phase, before any capture, reads nothing.
VSA sa_in 0 PWL(0 0 29n 0 29.1n {vdd} 49n {vdd} 49.1n 0)
VSB sb_in 0 PWL(0 {vdd} 29n {vdd} 29.1n 0 49n 0 49.1n {vdd})
VRD rd_in 0 {vdd}
XFSA rowa clkn sa_in rstb vdd 0 sg13g2_dfrbpq_1
XFSB rowb clkn sb_in rstb vdd 0 sg13g2_dfrbpq_1
XFRD rd clkn rd_in rstb vdd 0 sg13g2_dfrbpq_1
XAND renx clk rd vdd 0 sg13g2_and2_1
XBREN ren renx vdd 0 sg13g2_buf_8

* wordline drivers of the two rows, write enable low, and 12 fF of wire on
* each wordline
XWA rowa ren wen slp rwla rwlba wwla wwlba vdd 0 wordline_driver
XWB rowb ren wen slp rwlb rwlbb wwlb wwlbb vdd 0 wordline_driver
XCRWLA rwla 0 cparasitic c=12f
XCRWLBA rwlba 0 cparasitic c=12f
XCWWLA wwla 0 cparasitic c=12f
XCWWLBA wwlba 0 cparasitic c=12f
XCRWLB rwlb 0 cparasitic c=12f
XCRWLBB rwlbb 0 cparasitic c=12f
XCWWLB wwlb 0 cparasitic c=12f
XCWWLBB wwlbb 0 cparasitic c=12f

* row A, 0xFFFF, and row B, 0x0000; every n-well on VDD
XA0 wbl rbl0 wwla wwlba rwla rwlba vdda vdd 0 cell
XA1 wbl rbl1 wwla wwlba rwla rwlba vdda vdd 0 cell
XA2 wbl rbl2 wwla wwlba rwla rwlba vdda vdd 0 cell
XA3 wbl rbl3 wwla wwlba rwla rwlba vdda vdd 0 cell
XA4 wbl rbl4 wwla wwlba rwla rwlba vdda vdd 0 cell
XA5 wbl rbl5 wwla wwlba rwla rwlba vdda vdd 0 cell
XA6 wbl rbl6 wwla wwlba rwla rwlba vdda vdd 0 cell
XA7 wbl rbl7 wwla wwlba rwla rwlba vdda vdd 0 cell
XA8 wbl rbl8 wwla wwlba rwla rwlba vdda vdd 0 cell
XA9 wbl rbl9 wwla wwlba rwla rwlba vdda vdd 0 cell
XA10 wbl rbl10 wwla wwlba rwla rwlba vdda vdd 0 cell
XA11 wbl rbl11 wwla wwlba rwla rwlba vdda vdd 0 cell
XA12 wbl rbl12 wwla wwlba rwla rwlba vdda vdd 0 cell
XA13 wbl rbl13 wwla wwlba rwla rwlba vdda vdd 0 cell
XA14 wbl rbl14 wwla wwlba rwla rwlba vdda vdd 0 cell
XA15 wbl rbl15 wwla wwlba rwla rwlba vdda vdd 0 cell
XB0 wbl rbl0 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB1 wbl rbl1 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB2 wbl rbl2 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB3 wbl rbl3 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB4 wbl rbl4 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB5 wbl rbl5 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB6 wbl rbl6 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB7 wbl rbl7 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB8 wbl rbl8 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB9 wbl rbl9 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB10 wbl rbl10 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB11 wbl rbl11 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB12 wbl rbl12 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB13 wbl rbl13 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB14 wbl rbl14 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell
XB15 wbl rbl15 wwlb wwlbb rwlb rwlbb vdda vdd 0 cell

* each read bitline: the column's other 14 cells (0.3 fF each) and 10 fF of
* wire, its read receiver, and the receiver's load
XCR0 rbl0 0 cparasitic c=14.2f
XR0 rbl0 ren slp q0 vdd 0 read_receiver
XL0 ql0 q0 vdd 0 sg13g2_buf_1
XCR1 rbl1 0 cparasitic c=14.2f
XR1 rbl1 ren slp q1 vdd 0 read_receiver
XL1 ql1 q1 vdd 0 sg13g2_buf_1
XCR2 rbl2 0 cparasitic c=14.2f
XR2 rbl2 ren slp q2 vdd 0 read_receiver
XL2 ql2 q2 vdd 0 sg13g2_buf_1
XCR3 rbl3 0 cparasitic c=14.2f
XR3 rbl3 ren slp q3 vdd 0 read_receiver
XL3 ql3 q3 vdd 0 sg13g2_buf_1
XCR4 rbl4 0 cparasitic c=14.2f
XR4 rbl4 ren slp q4 vdd 0 read_receiver
XL4 ql4 q4 vdd 0 sg13g2_buf_1
XCR5 rbl5 0 cparasitic c=14.2f
XR5 rbl5 ren slp q5 vdd 0 read_receiver
XL5 ql5 q5 vdd 0 sg13g2_buf_1
XCR6 rbl6 0 cparasitic c=14.2f
XR6 rbl6 ren slp q6 vdd 0 read_receiver
XL6 ql6 q6 vdd 0 sg13g2_buf_1
XCR7 rbl7 0 cparasitic c=14.2f
XR7 rbl7 ren slp q7 vdd 0 read_receiver
XL7 ql7 q7 vdd 0 sg13g2_buf_1
XCR8 rbl8 0 cparasitic c=14.2f
XR8 rbl8 ren slp q8 vdd 0 read_receiver
XL8 ql8 q8 vdd 0 sg13g2_buf_1
XCR9 rbl9 0 cparasitic c=14.2f
XR9 rbl9 ren slp q9 vdd 0 read_receiver
XL9 ql9 q9 vdd 0 sg13g2_buf_1
XCR10 rbl10 0 cparasitic c=14.2f
XR10 rbl10 ren slp q10 vdd 0 read_receiver
XL10 ql10 q10 vdd 0 sg13g2_buf_1
XCR11 rbl11 0 cparasitic c=14.2f
XR11 rbl11 ren slp q11 vdd 0 read_receiver
XL11 ql11 q11 vdd 0 sg13g2_buf_1
XCR12 rbl12 0 cparasitic c=14.2f
XR12 rbl12 ren slp q12 vdd 0 read_receiver
XL12 ql12 q12 vdd 0 sg13g2_buf_1
XCR13 rbl13 0 cparasitic c=14.2f
XR13 rbl13 ren slp q13 vdd 0 read_receiver
XL13 ql13 q13 vdd 0 sg13g2_buf_1
XCR14 rbl14 0 cparasitic c=14.2f
XR14 rbl14 ren slp q14 vdd 0 read_receiver
XL14 ql14 q14 vdd 0 sg13g2_buf_1
XCR15 rbl15 0 cparasitic c=14.2f
XR15 rbl15 ren slp q15 vdd 0 read_receiver
XL15 ql15 q15 vdd 0 sg13g2_buf_1

* the sizing rule: a stored 1 with its read gate on into RBL held at 0 V, and a
* stored 0 into RBL held at VDD, each on its own cell and straight on VDD
VRON ron 0 {vdd}
VROFF roff 0 0
VSR1 srbl1 0 0
VSR0 srbl0 0 {vdd}
XS1 wbl srbl1 0 vdd ron roff vdd vdd 0 cell
XS0 wbl srbl0 0 vdd ron roff vdd vdd 0 cell

* stored values and bitlines at the start
.ic v(xa0.s)={vdd} v(xa0.sb)=0 v(xa0.q)={vdd} v(xb0.s)=0 v(xb0.sb)={vdd} v(xb0.q)=0 v(rbl0)=0
.ic v(xa1.s)={vdd} v(xa1.sb)=0 v(xa1.q)={vdd} v(xb1.s)=0 v(xb1.sb)={vdd} v(xb1.q)=0 v(rbl1)=0
.ic v(xa2.s)={vdd} v(xa2.sb)=0 v(xa2.q)={vdd} v(xb2.s)=0 v(xb2.sb)={vdd} v(xb2.q)=0 v(rbl2)=0
.ic v(xa3.s)={vdd} v(xa3.sb)=0 v(xa3.q)={vdd} v(xb3.s)=0 v(xb3.sb)={vdd} v(xb3.q)=0 v(rbl3)=0
.ic v(xa4.s)={vdd} v(xa4.sb)=0 v(xa4.q)={vdd} v(xb4.s)=0 v(xb4.sb)={vdd} v(xb4.q)=0 v(rbl4)=0
.ic v(xa5.s)={vdd} v(xa5.sb)=0 v(xa5.q)={vdd} v(xb5.s)=0 v(xb5.sb)={vdd} v(xb5.q)=0 v(rbl5)=0
.ic v(xa6.s)={vdd} v(xa6.sb)=0 v(xa6.q)={vdd} v(xb6.s)=0 v(xb6.sb)={vdd} v(xb6.q)=0 v(rbl6)=0
.ic v(xa7.s)={vdd} v(xa7.sb)=0 v(xa7.q)={vdd} v(xb7.s)=0 v(xb7.sb)={vdd} v(xb7.q)=0 v(rbl7)=0
.ic v(xa8.s)={vdd} v(xa8.sb)=0 v(xa8.q)={vdd} v(xb8.s)=0 v(xb8.sb)={vdd} v(xb8.q)=0 v(rbl8)=0
.ic v(xa9.s)={vdd} v(xa9.sb)=0 v(xa9.q)={vdd} v(xb9.s)=0 v(xb9.sb)={vdd} v(xb9.q)=0 v(rbl9)=0
.ic v(xa10.s)={vdd} v(xa10.sb)=0 v(xa10.q)={vdd} v(xb10.s)=0 v(xb10.sb)={vdd} v(xb10.q)=0 v(rbl10)=0
.ic v(xa11.s)={vdd} v(xa11.sb)=0 v(xa11.q)={vdd} v(xb11.s)=0 v(xb11.sb)={vdd} v(xb11.q)=0 v(rbl11)=0
.ic v(xa12.s)={vdd} v(xa12.sb)=0 v(xa12.q)={vdd} v(xb12.s)=0 v(xb12.sb)={vdd} v(xb12.q)=0 v(rbl12)=0
.ic v(xa13.s)={vdd} v(xa13.sb)=0 v(xa13.q)={vdd} v(xb13.s)=0 v(xb13.sb)={vdd} v(xb13.q)=0 v(rbl13)=0
.ic v(xa14.s)={vdd} v(xa14.sb)=0 v(xa14.q)={vdd} v(xb14.s)=0 v(xb14.sb)={vdd} v(xb14.q)=0 v(rbl14)=0
.ic v(xa15.s)={vdd} v(xa15.sb)=0 v(xa15.q)={vdd} v(xb15.s)=0 v(xb15.sb)={vdd} v(xb15.q)=0 v(rbl15)=0
.ic v(xs1.s)={vdd} v(xs1.sb)=0 v(xs1.q)={vdd} v(xs0.s)=0 v(xs0.sb)={vdd} v(xs0.q)=0

* trip-point followers and the measurement
.include measure/disturb.cir

.control
.include measure/disturb.ctl
.endc
