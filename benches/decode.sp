* havloop decode bench

* Steps every address through a write and a read on the address path alone
* (latches, control, decoder and wordline drivers) and checks that only the
* addressed row's wordline pair is active in each cycle. Cells are loads.

.include ../circuits/wires.sp

* supplies, ramped from 0 V while the flip-flops are held in reset
* The operating point of the powered macro fails to converge at ss and -20 C.
VDD vdd 0 pwl(0 0 1n {vdd})

* bench clock, 50 MHz, rising edges at 5 ns + 20 ns * k
VCK clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
XCLOCK clk clock_source vdd 0 sg13g2_buf_8
VRST reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
XRESET reset_b reset_source vdd 0 sg13g2_buf_4

* cycle c writes address (c-1)/2 when c is odd and reads it when c is even
VA0 a0_next 0 pulse(0 {vdd} 35n 100p 100p 39.9n 80n)
VA1 a1_next 0 pulse(0 {vdd} 75n 100p 100p 79.9n 160n)
VA2 a2_next 0 pulse(0 {vdd} 155n 100p 100p 159.9n 320n)
VA3 a3_next 0 pulse(0 {vdd} 315n 100p 100p 319.9n 640n)
VWE we_next 0 pulse({vdd} 0 15n 100p 100p 19.9n 40n)

* input flip-flops
XFA0 a0 clk a0_next reset_b vdd 0 sg13g2_dfrbpq_1
XFA1 a1 clk a1_next reset_b vdd 0 sg13g2_dfrbpq_1
XFA2 a2 clk a2_next reset_b vdd 0 sg13g2_dfrbpq_1
XFA3 a3 clk a3_next reset_b vdd 0 sg13g2_dfrbpq_1
XFWE we clk we_next reset_b vdd 0 sg13g2_dfrbpq_1
XTIE sleep vdd 0 sg13g2_tielo

* address path of the macro
XCONTROL clk wel sleepl clki clkb clkd clkdb ren wen vdd 0 control
XLA0 a0 al0 clki clkb vdd 0 input_latch
XLA1 a1 al1 clki clkb vdd 0 input_latch
XLA2 a2 al2 clki clkb vdd 0 input_latch
XLA3 a3 al3 clki clkb vdd 0 input_latch
XLWE we wel clki clkb vdd 0 input_latch
XLSLEEP sleep sleepl clkd clkdb vdd 0 input_latch
XDECODER al0 al1 al2 al3 row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ vdd 0 row_decoder
XWL0 row0 ren wen sleepl rwl0 rwlb0 wwl0 wwlb0 vdd 0 wordline_driver
XWL1 row1 ren wen sleepl rwl1 rwlb1 wwl1 wwlb1 vdd 0 wordline_driver
XWL2 row2 ren wen sleepl rwl2 rwlb2 wwl2 wwlb2 vdd 0 wordline_driver
XWL3 row3 ren wen sleepl rwl3 rwlb3 wwl3 wwlb3 vdd 0 wordline_driver
XWL4 row4 ren wen sleepl rwl4 rwlb4 wwl4 wwlb4 vdd 0 wordline_driver
XWL5 row5 ren wen sleepl rwl5 rwlb5 wwl5 wwlb5 vdd 0 wordline_driver
XWL6 row6 ren wen sleepl rwl6 rwlb6 wwl6 wwlb6 vdd 0 wordline_driver
XWL7 row7 ren wen sleepl rwl7 rwlb7 wwl7 wwlb7 vdd 0 wordline_driver
XWL8 row8 ren wen sleepl rwl8 rwlb8 wwl8 wwlb8 vdd 0 wordline_driver
XWL9 row9 ren wen sleepl rwl9 rwlb9 wwl9 wwlb9 vdd 0 wordline_driver
XWL10 row10 ren wen sleepl rwl10 rwlb10 wwl10 wwlb10 vdd 0 wordline_driver
XWL11 row11 ren wen sleepl rwl11 rwlb11 wwl11 wwlb11 vdd 0 wordline_driver
XWL12 row12 ren wen sleepl rwl12 rwlb12 wwl12 wwlb12 vdd 0 wordline_driver
XWL13 row13 ren wen sleepl rwl13 rwlb13 wwl13 wwlb13 vdd 0 wordline_driver
XWL14 row14 ren wen sleepl rwl14 rwlb14 wwl14 wwlb14 vdd 0 wordline_driver
XWL15 row15 ren wen sleepl rwl15 rwlb15 wwl15 wwlb15 vdd 0 wordline_driver

* wire loads, bitlines left idle
XWIRES rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 0 wires

* gate loads of 16 cells on each wordline
XCR0 rwl0 0 cparasitic c=4f
XCRB0 rwlb0 0 cparasitic c=4f
XCW0 wwl0 0 cparasitic c=8f
XCWB0 wwlb0 0 cparasitic c=8f
XCR1 rwl1 0 cparasitic c=4f
XCRB1 rwlb1 0 cparasitic c=4f
XCW1 wwl1 0 cparasitic c=8f
XCWB1 wwlb1 0 cparasitic c=8f
XCR2 rwl2 0 cparasitic c=4f
XCRB2 rwlb2 0 cparasitic c=4f
XCW2 wwl2 0 cparasitic c=8f
XCWB2 wwlb2 0 cparasitic c=8f
XCR3 rwl3 0 cparasitic c=4f
XCRB3 rwlb3 0 cparasitic c=4f
XCW3 wwl3 0 cparasitic c=8f
XCWB3 wwlb3 0 cparasitic c=8f
XCR4 rwl4 0 cparasitic c=4f
XCRB4 rwlb4 0 cparasitic c=4f
XCW4 wwl4 0 cparasitic c=8f
XCWB4 wwlb4 0 cparasitic c=8f
XCR5 rwl5 0 cparasitic c=4f
XCRB5 rwlb5 0 cparasitic c=4f
XCW5 wwl5 0 cparasitic c=8f
XCWB5 wwlb5 0 cparasitic c=8f
XCR6 rwl6 0 cparasitic c=4f
XCRB6 rwlb6 0 cparasitic c=4f
XCW6 wwl6 0 cparasitic c=8f
XCWB6 wwlb6 0 cparasitic c=8f
XCR7 rwl7 0 cparasitic c=4f
XCRB7 rwlb7 0 cparasitic c=4f
XCW7 wwl7 0 cparasitic c=8f
XCWB7 wwlb7 0 cparasitic c=8f
XCR8 rwl8 0 cparasitic c=4f
XCRB8 rwlb8 0 cparasitic c=4f
XCW8 wwl8 0 cparasitic c=8f
XCWB8 wwlb8 0 cparasitic c=8f
XCR9 rwl9 0 cparasitic c=4f
XCRB9 rwlb9 0 cparasitic c=4f
XCW9 wwl9 0 cparasitic c=8f
XCWB9 wwlb9 0 cparasitic c=8f
XCR10 rwl10 0 cparasitic c=4f
XCRB10 rwlb10 0 cparasitic c=4f
XCW10 wwl10 0 cparasitic c=8f
XCWB10 wwlb10 0 cparasitic c=8f
XCR11 rwl11 0 cparasitic c=4f
XCRB11 rwlb11 0 cparasitic c=4f
XCW11 wwl11 0 cparasitic c=8f
XCWB11 wwlb11 0 cparasitic c=8f
XCR12 rwl12 0 cparasitic c=4f
XCRB12 rwlb12 0 cparasitic c=4f
XCW12 wwl12 0 cparasitic c=8f
XCWB12 wwlb12 0 cparasitic c=8f
XCR13 rwl13 0 cparasitic c=4f
XCRB13 rwlb13 0 cparasitic c=4f
XCW13 wwl13 0 cparasitic c=8f
XCWB13 wwlb13 0 cparasitic c=8f
XCR14 rwl14 0 cparasitic c=4f
XCRB14 rwlb14 0 cparasitic c=4f
XCW14 wwl14 0 cparasitic c=8f
XCWB14 wwlb14 0 cparasitic c=8f
XCR15 rwl15 0 cparasitic c=4f
XCRB15 rwlb15 0 cparasitic c=4f
XCW15 wwl15 0 cparasitic c=8f
XCWB15 wwlb15 0 cparasitic c=8f
* idle bitlines
RWBL0 wbl0 0 1meg
RRBL0 rbl0 0 1meg
RWBL1 wbl1 0 1meg
RRBL1 rbl1 0 1meg
RWBL2 wbl2 0 1meg
RRBL2 rbl2 0 1meg
RWBL3 wbl3 0 1meg
RRBL3 rbl3 0 1meg
RWBL4 wbl4 0 1meg
RRBL4 rbl4 0 1meg
RWBL5 wbl5 0 1meg
RRBL5 rbl5 0 1meg
RWBL6 wbl6 0 1meg
RRBL6 rbl6 0 1meg
RWBL7 wbl7 0 1meg
RRBL7 rbl7 0 1meg
RWBL8 wbl8 0 1meg
RRBL8 rbl8 0 1meg
RWBL9 wbl9 0 1meg
RRBL9 rbl9 0 1meg
RWBL10 wbl10 0 1meg
RRBL10 rbl10 0 1meg
RWBL11 wbl11 0 1meg
RRBL11 rbl11 0 1meg
RWBL12 wbl12 0 1meg
RRBL12 rbl12 0 1meg
RWBL13 wbl13 0 1meg
RRBL13 rbl13 0 1meg
RWBL14 wbl14 0 1meg
RRBL14 rbl14 0 1meg
RWBL15 wbl15 0 1meg
RRBL15 rbl15 0 1meg

.save v(clk) v(vdd) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9)
+ v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4)
+ v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(rwlb0) v(rwlb1) v(rwlb2) v(rwlb3) v(rwlb4) v(rwlb5) v(rwlb6) v(rwlb7) v(rwlb8) v(rwlb9)
+ v(rwlb10) v(rwlb11) v(rwlb12) v(rwlb13) v(rwlb14) v(rwlb15) v(wwlb0) v(wwlb1) v(wwlb2) v(wwlb3)
+ v(wwlb4) v(wwlb5) v(wwlb6) v(wwlb7) v(wwlb8) v(wwlb9) v(wwlb10) v(wwlb11) v(wwlb12) v(wwlb13)
+ v(wwlb14) v(wwlb15)
* KLU and a 0.5 ns print step cut the run by a third, and glitches still set the time step
.options klu
.tran 1n 657n

.control
run
.include measure/decode.ctl
.endc
.end
