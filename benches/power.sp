* havloop power bench

* Critical-path netlist: rows 0 and 15 and column 15 are cells, every other
* cell is a cparasitic load. Every column of rows 0 and 15 is a cell.
.include ../circuits/havloop.sp

* Supplies. The macro has its own VDD source, so that the flip-flops and
* buffers of the bench are not counted. They ramp up from 0 V, because the
* operating point of this netlist fails to converge at ss and -20 C.
VDD vdd 0 PWL(0 0 1n {vdd})
VDDM vddm 0 PWL(0 0 1n {vdd})
VRET vret 0 PWL(0 0 1n {vret})

* bench clock, 50 MHz, rising edges at 4 ns and every 20 ns on
VCLK clk_src 0 PULSE(0 {vdd} 4n 50p 50p 9.95n 20n)
XBCLK clk clk_src vdd 0 sg13g2_buf_8
XBCLKF clkf clk_src vdd 0 sg13g2_buf_4

* flip-flop reset, released before the first edge
VRST rst_src 0 PWL(0 0 2n 0 2.1n {vdd})
XBRST rstb rst_src vdd 0 sg13g2_buf_2

* Each flip-flop input changes 10 ns after an edge and reaches the macro at
* the next edge. WE and the odd data bits come from Q_N, so the reset state
* writes 0xAAAA to row 0 at 4 ns, and 24 ns reads it back. The measured
* cycles from 44 ns are: write 0x5555 to row 0, read row 0, write 0xAAAA to
* row 15, read row 15, write 0x5555 to row 15, read row 15, write 0xAAAA to
* row 0, read row 0.
VWEN we_in 0 PWL(0 {vdd} 14n {vdd} 14.1n 0 34n 0 34.1n {vdd} 54n {vdd} 54.1n 0 74n 0 74.1n {vdd}
+ 94n {vdd} 94.1n 0 114n 0 114.1n {vdd} 134n {vdd} 134.1n 0 154n 0 154.1n {vdd})
VA a_in 0 PWL(0 0 54n 0 54.1n {vdd} 134n {vdd} 134.1n 0)
VD d_in 0 PWL(0 0 14n 0 14.1n {vdd} 54n {vdd} 54.1n 0 94n 0 94.1n {vdd} 134n {vdd} 134.1n 0)
VSL sleep_in 0 0

* input flip-flops
XFA0 a0 clkf a_in rstb vdd 0 sg13g2_dfrbpq_1
XFA1 a1 clkf a_in rstb vdd 0 sg13g2_dfrbpq_1
XFA2 a2 clkf a_in rstb vdd 0 sg13g2_dfrbpq_1
XFA3 a3 clkf a_in rstb vdd 0 sg13g2_dfrbpq_1
XFWE we_n we clkf we_in rstb vdd 0 sg13g2_dfrbp_1
XFD0 d0 clkf d_in rstb vdd 0 sg13g2_dfrbpq_1
XFD2 d2 clkf d_in rstb vdd 0 sg13g2_dfrbpq_1
XFD4 d4 clkf d_in rstb vdd 0 sg13g2_dfrbpq_1
XFD6 d6 clkf d_in rstb vdd 0 sg13g2_dfrbpq_1
XFD8 d8 clkf d_in rstb vdd 0 sg13g2_dfrbpq_1
XFD10 d10 clkf d_in rstb vdd 0 sg13g2_dfrbpq_1
XFD12 d12 clkf d_in rstb vdd 0 sg13g2_dfrbpq_1
XFD14 d14 clkf d_in rstb vdd 0 sg13g2_dfrbpq_1
XFD1 d1_n d1 clkf d_in rstb vdd 0 sg13g2_dfrbp_1
XFD3 d3_n d3 clkf d_in rstb vdd 0 sg13g2_dfrbp_1
XFD5 d5_n d5 clkf d_in rstb vdd 0 sg13g2_dfrbp_1
XFD7 d7_n d7 clkf d_in rstb vdd 0 sg13g2_dfrbp_1
XFD9 d9_n d9 clkf d_in rstb vdd 0 sg13g2_dfrbp_1
XFD11 d11_n d11 clkf d_in rstb vdd 0 sg13g2_dfrbp_1
XFD13 d13_n d13 clkf d_in rstb vdd 0 sg13g2_dfrbp_1
XFD15 d15_n d15 clkf d_in rstb vdd 0 sg13g2_dfrbp_1
XFSL sleep clkf sleep_in rstb vdd 0 sg13g2_dfrbpq_1

* macro
XDUT clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm vret 0 havloop_path

* output loads
XLQ0 ql0 q0 vdd 0 sg13g2_buf_1
XLQ1 ql1 q1 vdd 0 sg13g2_buf_1
XLQ2 ql2 q2 vdd 0 sg13g2_buf_1
XLQ3 ql3 q3 vdd 0 sg13g2_buf_1
XLQ4 ql4 q4 vdd 0 sg13g2_buf_1
XLQ5 ql5 q5 vdd 0 sg13g2_buf_1
XLQ6 ql6 q6 vdd 0 sg13g2_buf_1
XLQ7 ql7 q7 vdd 0 sg13g2_buf_1
XLQ8 ql8 q8 vdd 0 sg13g2_buf_1
XLQ9 ql9 q9 vdd 0 sg13g2_buf_1
XLQ10 ql10 q10 vdd 0 sg13g2_buf_1
XLQ11 ql11 q11 vdd 0 sg13g2_buf_1
XLQ12 ql12 q12 vdd 0 sg13g2_buf_1
XLQ13 ql13 q13 vdd 0 sg13g2_buf_1
XLQ14 ql14 q14 vdd 0 sg13g2_buf_1
XLQ15 ql15 q15 vdd 0 sg13g2_buf_1

.save v(clk) v(vddm) v(q0) v(q1) i(VDDM)
* KLU cuts the time of each iteration on this netlist by a third
.options klu
.tran 0.5n 204n

.control
run
.include measure/power.ctl
.endc
.end
