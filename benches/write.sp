* havloop write bench

.include ../circuits/cell.sp
.include ../circuits/wordline_driver.sp
.include ../circuits/write_driver.sp

* supplies
VDD vdd 0 {vdd}

* bench clock, 50 MHz, first rising edge at 2 ns
VCLK clk_src 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
XBCLK clk clk_src vdd 0 sg13g2_buf_4
XICLK clkn clk_src vdd 0 sg13g2_inv_1

* flip-flop reset, released before the first edge
VRST rst_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
XBRST rstb rst_src vdd 0 sg13g2_buf_1

* Write data from a flip-flop on the falling edge, as the data latch opens
* only after the wordline has closed. The column is preset to 0. The flop's
* inverted output, high from reset, writes 1 over 0 at 2 ns; the falling edge
* at 12 ns takes D high, and 0 is written over 1 at 22 ns.
VD d_in 0 PWL(0 0 5n 0 5.1n {vdd})
XFD dl_n dl clkn d_in rstb vdd 0 sg13g2_dfrbp_1

* static controls from tie cells
XTROW row vdd 0 sg13g2_tiehi
XTLO low vdd 0 sg13g2_tielo

* write driver, WBL with its wire
XWD dl low wbl vdd 0 write_driver
XCWBL wbl 0 cparasitic c=10f

* wordline driver of row 15, enabled by the clock
XWL row low clk low rwl rwlb wwl wwlb vdd 0 wordline_driver

* Load row 15's wordlines with their wire and the other 15 cells of the row.
XCWWL wwl 0 cparasitic c=19.5f
XCWWLB wwlb 0 cparasitic c=19.5f
XCRWL rwl 0 cparasitic c=15.75f
XCRWLB rwlb 0 cparasitic c=15.75f

* inactive wordlines of rows 0 to 14
XTWWL wwl_off vdd 0 sg13g2_tielo
XTWWLB wwlb_off vdd 0 sg13g2_tiehi
XTRWL rwl_off vdd 0 sg13g2_tielo
XTRWLB rwlb_off vdd 0 sg13g2_tiehi

* column of 16 cells storing 0, row 15 written
.ic v(xcell0.s)=0 v(xcell0.sb)={vdd} v(xcell1.s)=0 v(xcell1.sb)={vdd} v(xcell2.s)=0 v(xcell2.sb)={vdd}
.ic v(xcell3.s)=0 v(xcell3.sb)={vdd} v(xcell4.s)=0 v(xcell4.sb)={vdd} v(xcell5.s)=0 v(xcell5.sb)={vdd}
.ic v(xcell6.s)=0 v(xcell6.sb)={vdd} v(xcell7.s)=0 v(xcell7.sb)={vdd} v(xcell8.s)=0 v(xcell8.sb)={vdd}
.ic v(xcell9.s)=0 v(xcell9.sb)={vdd} v(xcell10.s)=0 v(xcell10.sb)={vdd} v(xcell11.s)=0 v(xcell11.sb)={vdd}
.ic v(xcell12.s)=0 v(xcell12.sb)={vdd} v(xcell13.s)=0 v(xcell13.sb)={vdd} v(xcell14.s)=0 v(xcell14.sb)={vdd}
.ic v(xcell15.s)=0 v(xcell15.sb)={vdd}
XCELL0 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL1 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL2 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL3 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL4 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL5 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL6 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL7 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL8 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL9 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL10 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL11 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL12 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL13 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL14 wbl rbl wwl_off wwlb_off rwl_off rwlb_off vdd vdd 0 cell
XCELL15 wbl rbl wwl wwlb rwl rwlb vdd vdd 0 cell
XCRBL rbl 0 cparasitic c=10f

* starting guesses for the rest of the operating point, which otherwise falls
* back to gmin stepping
.include include/write_nodeset.sp

.save v(vdd) v(wwl) v(xcell15.s) v(xcell15.q)
.tran 0.5n 32n

.control
run
.include measure/write.ctl
.endc
.end
