* havloop pattern bench

* Writes rows 0, 5, 10 and 15 with 0x0000, 0xFFFF, 0x5555 and 0xAAAA, then
* reads them back, on the whole macro in transistors.

.include ../circuits/havloop.sp

* supplies, ramped from 0 V while the flip-flops are held in reset
* The operating point of the powered macro fails to converge at ss and -20 C.
VDD vdd 0 pwl(0 0 1n {vdd})
VRET vret 0 pwl(0 0 1n {vret})

* bench clock, 50 MHz, rising edges at 5 ns + 20 ns * k
VCK clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
XCLOCK clk clock_source vdd 0 sg13g2_buf_8

* flip-flop reset for the first 2 ns
VRST reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
XRESET reset_b reset_source vdd 0 sg13g2_buf_4

* operations, one per cycle, launched at the edge before the one that executes
* them; the first comes from the flip-flops' reset state and runs at the first
* edge, 3 ns after reset
*   1 write row 0  0x0000    5 read row 0
*   2 write row 5  0xFFFF    6 read row 5
*   3 write row 10 0x5555    7 read row 10
*   4 write row 15 0xAAAA    8 read row 15
VA02 a02_next 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0
+ 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd})
VA13 a13_next 0 pwl(0 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0 95n 0 95.1n {vdd})
VWEN we_n_next 0 pwl(0 0 55n 0 55.1n {vdd})
VDE d_even_next 0 pwl(0 {vdd} 35n {vdd} 35.1n 0)
VDO d_odd_next 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)

* input flip-flops; WE from an inverted output, so that reset means a write
XFA0 a0 clk a02_next reset_b vdd 0 sg13g2_dfrbpq_1
XFA1 a1 clk a13_next reset_b vdd 0 sg13g2_dfrbpq_1
XFA2 a2 clk a02_next reset_b vdd 0 sg13g2_dfrbpq_1
XFA3 a3 clk a13_next reset_b vdd 0 sg13g2_dfrbpq_1
XFWE we_q we clk we_n_next reset_b vdd 0 sg13g2_dfrbp_1
XFD0 d0 clk d_even_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD1 d1 clk d_odd_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD2 d2 clk d_even_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD3 d3 clk d_odd_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD4 d4 clk d_even_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD5 d5 clk d_odd_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD6 d6 clk d_even_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD7 d7 clk d_odd_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD8 d8 clk d_even_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD9 d9 clk d_odd_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD10 d10 clk d_even_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD11 d11 clk d_odd_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD12 d12 clk d_even_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD13 d13 clk d_odd_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD14 d14 clk d_even_next reset_b vdd 0 sg13g2_dfrbpq_1
XFD15 d15 clk d_odd_next reset_b vdd 0 sg13g2_dfrbpq_1
XTIE sleep vdd 0 sg13g2_tielo

* macro
XMACRO clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sleep
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vret 0 havloop

* output loads
XL0 l0 q0 vdd 0 sg13g2_buf_1
XL1 l1 q1 vdd 0 sg13g2_buf_1
XL2 l2 q2 vdd 0 sg13g2_buf_1
XL3 l3 q3 vdd 0 sg13g2_buf_1
XL4 l4 q4 vdd 0 sg13g2_buf_1
XL5 l5 q5 vdd 0 sg13g2_buf_1
XL6 l6 q6 vdd 0 sg13g2_buf_1
XL7 l7 q7 vdd 0 sg13g2_buf_1
XL8 l8 q8 vdd 0 sg13g2_buf_1
XL9 l9 q9 vdd 0 sg13g2_buf_1
XL10 l10 q10 vdd 0 sg13g2_buf_1
XL11 l11 q11 vdd 0 sg13g2_buf_1
XL12 l12 q12 vdd 0 sg13g2_buf_1
XL13 l13 q13 vdd 0 sg13g2_buf_1
XL14 l14 q14 vdd 0 sg13g2_buf_1
XL15 l15 q15 vdd 0 sg13g2_buf_1

.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15)
* KLU cuts the time of each iteration on this netlist by a third
.options klu
.tran 0.2n 162n

.control
run
.include measure/pattern.ctl
.endc
.end
