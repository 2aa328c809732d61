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
* only after the wordline has closed. Reset writes 0 at 2 ns, then 1 at
* 22 ns over 0, then 0 at 42 ns over 1.
VD d_in 0 PWL(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
XFD dl clkn d_in rstb vdd 0 sg13g2_dfrbpq_1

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

* column of 16 cells, row 15 written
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

.save v(vdd) v(wwl) v(xcell15.s) v(xcell15.q)
.tran 0.5n 52n

.control
run
.include measure/write.ctl
.endc
.end
