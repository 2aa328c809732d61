* havloop input timing circuit

* supply, ramped from 0 V with every latch open
VDD vdd 0 pwl(0 0 1n {vdd})
VSS_TIE low 0 0

* chip clock, rising edges at 5 ns + 20 ns * k
VCK clock_source 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
XCLOCK clk clock_source vdd 0 sg13g2_buf_8

* Each input rises before edge 1, falls before edge 2, rises after edge 3
* and falls after edge 4. The change times are offsets from those edges at
* the clock source, set by the search.
.param edge1=25n edge2=45n edge3=65n edge4=85n ramp=50p
VA a_source 0 pwl(0 0 {edge1+a1} 0 {edge1+a1+ramp} {vdd} {edge2+a2} {vdd} {edge2+a2+ramp} 0
+ {edge3+a3} 0 {edge3+a3+ramp} {vdd} {edge4+a4} {vdd} {edge4+a4+ramp} 0)
VWE we_source 0 pwl(0 0 {edge1+we1} 0 {edge1+we1+ramp} {vdd} {edge2+we2} {vdd} {edge2+we2+ramp} 0
+ {edge3+we3} 0 {edge3+we3+ramp} {vdd} {edge4+we4} {vdd} {edge4+we4+ramp} 0)
VD d_source 0 pwl(0 0 {edge1+d1} 0 {edge1+d1+ramp} {vdd} {edge2+d2} {vdd} {edge2+d2+ramp} 0
+ {edge3+d3} 0 {edge3+d3+ramp} {vdd} {edge4+d4} {vdd} {edge4+d4+ramp} 0)
VSLEEP sleep_source 0 pwl(0 0 {edge1+sleep1} 0 {edge1+sleep1+ramp} {vdd} {edge2+sleep2} {vdd} {edge2+sleep2+ramp} 0
+ {edge3+sleep3} 0 {edge3+sleep3+ramp} {vdd} {edge4+sleep4} {vdd} {edge4+sleep4+ramp} 0)
XBA a0 a_source vdd 0 sg13g2_buf_1
XBWE we we_source vdd 0 sg13g2_buf_1
XBD d0 d_source vdd 0 sg13g2_buf_1
XBSLEEP sleep sleep_source vdd 0 sg13g2_buf_1

* control block and the latches under test
XCONTROL clk wel sleepl clki clkb clkd clkdb ren wen vdd 0 control
XLA0 a0 al0 clki clkb vdd 0 input_latch
XLWE we wel clki clkb vdd 0 input_latch
XLD0 d0 dl0 clkd clkdb vdd 0 input_latch
XLSLEEP sleep sleepl clkd clkdb vdd 0 input_latch

* the other latches on the same clocks, inputs low
XLA1 low al1 clki clkb vdd 0 input_latch
XLA2 low al2 clki clkb vdd 0 input_latch
XLA3 low al3 clki clkb vdd 0 input_latch
XLD1 low dl1 clkd clkdb vdd 0 input_latch
XLD2 low dl2 clkd clkdb vdd 0 input_latch
XLD3 low dl3 clkd clkdb vdd 0 input_latch
XLD4 low dl4 clkd clkdb vdd 0 input_latch
XLD5 low dl5 clkd clkdb vdd 0 input_latch
XLD6 low dl6 clkd clkdb vdd 0 input_latch
XLD7 low dl7 clkd clkdb vdd 0 input_latch
XLD8 low dl8 clkd clkdb vdd 0 input_latch
XLD9 low dl9 clkd clkdb vdd 0 input_latch
XLD10 low dl10 clkd clkdb vdd 0 input_latch
XLD11 low dl11 clkd clkdb vdd 0 input_latch
XLD12 low dl12 clkd clkdb vdd 0 input_latch
XLD13 low dl13 clkd clkdb vdd 0 input_latch
XLD14 low dl14 clkd clkdb vdd 0 input_latch
XLD15 low dl15 clkd clkdb vdd 0 input_latch

* loads of the latches under test
XDECODER al0 al1 al2 al3 row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ vdd 0 row_decoder
XWRITE dl0 sleepl wbl0 vdd 0 write_driver
XCWBL wbl0 0 cparasitic c=10f

* The rest of the latched SLEEP load is lumped into two gates: the power
* switch, 16 wordline drivers, 15 more write drivers and 16 read receivers.
XSLEEPP vdd sleepl vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=10
XSLEEPN 0 sleepl 0 0 sg13_lv_nmos w=18.4u l=0.13u ng=16

* RBL hold gates of the 16 read receivers on CLKDB
XHOLDN 0 clkdb 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2
