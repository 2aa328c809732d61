* havloop wake bench
.include ../circuits/havloop.sp

* release lead, SLEEP falling at the pin to the read edge
* The shortest lead that still wakes the macro for that edge is about 0.1 ns (ss at
* -20 C, fs at 85 C), so 0.5 ns is the worst legal phase.
.param lead=0.5n

* supplies
VDD vdd 0 {vdd}
VRET vret 0 {vret}
XTIE high vdd 0 sg13g2_tiehi

* clock, 50 MHz, rising at 5 ns and every 20 ns after
VCLK clkin 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
XCLK clk clkin vdd 0 sg13g2_buf_4

* launch flops, reset to address 0, read, data 0 and awake
VRESET reset 0 pwl 0 0 1n 0 1.05n {vdd}
VWE wenext 0 pwl 0 {vdd} 15n {vdd} 15.05n 0
VD dnext 0 pwl 0 {vdd} 15n {vdd} 15.05n 0
XFA a clk high reset vdd 0 sg13g2_dfrbpq_1
XFWE we clk wenext reset vdd 0 sg13g2_dfrbpq_1
XFD d clk dnext reset vdd 0 sg13g2_dfrbpq_1

* SLEEP flop on its own launch clock, rising about 0.1 ns after the macro sees CLK fall
* at 35 ns and falling lead before it sees CLK rise at 165 ns
* The edges are early by the flop's clock-to-Q less the clock buffer delay (67 ps at tt).
VSLEEP sleepnext 0 pwl 0 {vdd} 100n {vdd} 100.05n 0
VSCLK sleepclk 0 pwl 0 0 35.02n 0 35.07n {vdd} 60n {vdd} 60.05n 0
+ {164.933n-lead} 0 {164.983n-lead} {vdd}
XFS sleep sleepclk sleepnext reset vdd 0 sg13g2_dfrbpq_1

* macro, critical path with the array's VDDA load
XDUT clk a a a a we d d d d d d d d d d d d d d d d
+ sleep q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vret 0 havloop_path

* output loads
XLOAD0 out0 q0 vdd 0 sg13g2_buf_1
XLOAD1 out1 q1 vdd 0 sg13g2_buf_1
XLOAD2 out2 q2 vdd 0 sg13g2_buf_1
XLOAD3 out3 q3 vdd 0 sg13g2_buf_1
XLOAD4 out4 q4 vdd 0 sg13g2_buf_1
XLOAD5 out5 q5 vdd 0 sg13g2_buf_1
XLOAD6 out6 q6 vdd 0 sg13g2_buf_1
XLOAD7 out7 q7 vdd 0 sg13g2_buf_1
XLOAD8 out8 q8 vdd 0 sg13g2_buf_1
XLOAD9 out9 q9 vdd 0 sg13g2_buf_1
XLOAD10 out10 q10 vdd 0 sg13g2_buf_1
XLOAD11 out11 q11 vdd 0 sg13g2_buf_1
XLOAD12 out12 q12 vdd 0 sg13g2_buf_1
XLOAD13 out13 q13 vdd 0 sg13g2_buf_1
XLOAD14 out14 q14 vdd 0 sg13g2_buf_1
XLOAD15 out15 q15 vdd 0 sg13g2_buf_1

* preset rows 0 and 15 and column 15 to 0
.ic v(xdut.xarray.x15_0.s)=0 v(xdut.xarray.x15_1.s)=0 v(xdut.xarray.x15_2.s)=0 v(xdut.xarray.x15_3.s)=0 v(xdut.xarray.x15_4.s)=0 v(xdut.xarray.x15_5.s)=0 v(xdut.xarray.x15_6.s)=0 v(xdut.xarray.x15_7.s)=0 v(xdut.xarray.x15_8.s)=0 v(xdut.xarray.x15_9.s)=0 v(xdut.xarray.x15_10.s)=0 v(xdut.xarray.x15_11.s)=0 v(xdut.xarray.x15_12.s)=0 v(xdut.xarray.x15_13.s)=0 v(xdut.xarray.x15_14.s)=0 v(xdut.xarray.x15_15.s)=0
.ic v(xdut.xarray.x0_0.s)=0 v(xdut.xarray.x0_1.s)=0 v(xdut.xarray.x0_2.s)=0 v(xdut.xarray.x0_3.s)=0 v(xdut.xarray.x0_4.s)=0 v(xdut.xarray.x0_5.s)=0 v(xdut.xarray.x0_6.s)=0 v(xdut.xarray.x0_7.s)=0 v(xdut.xarray.x0_8.s)=0 v(xdut.xarray.x0_9.s)=0 v(xdut.xarray.x0_10.s)=0 v(xdut.xarray.x0_11.s)=0 v(xdut.xarray.x0_12.s)=0 v(xdut.xarray.x0_13.s)=0 v(xdut.xarray.x0_14.s)=0 v(xdut.xarray.x0_15.s)=0
.ic v(xdut.xarray.x1_15.s)=0 v(xdut.xarray.x2_15.s)=0 v(xdut.xarray.x3_15.s)=0 v(xdut.xarray.x4_15.s)=0 v(xdut.xarray.x5_15.s)=0 v(xdut.xarray.x6_15.s)=0 v(xdut.xarray.x7_15.s)=0 v(xdut.xarray.x8_15.s)=0 v(xdut.xarray.x9_15.s)=0 v(xdut.xarray.x10_15.s)=0 v(xdut.xarray.x11_15.s)=0 v(xdut.xarray.x12_15.s)=0 v(xdut.xarray.x13_15.s)=0 v(xdut.xarray.x14_15.s)=0

.save v(vdd) v(clk) v(sleep) v(xdut.sleepl) v(xdut.vdda) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.tran 0.1n 177n

.control
* save the cells of row 15
let col = 0
while col < 16
  set c = "$&col"
  save xdut.xarray.x15_{$c}.s
  let col = col + 1
end
run
rusage time

* phases of SLEEP at the pin against CLK
let half = v(vdd)[0] / 2
meas tran clockfall when v(clk)=$&half fall=2
meas tran sleeprise when v(sleep)=$&half rise=1
meas tran sleepfall when v(sleep)=$&half fall=1
meas tran readedge when v(clk)=$&half rise=9
let sleep_after_fall_ns = (sleeprise - clockfall) * 1e9
let release_lead_ns = (readedge - sleepfall) * 1e9
print sleep_after_fall_ns release_lead_ns

* read of row 15 after the wake, and its cells at the end
meas tran release when v(xdut.sleepl)=$&half fall=1
meas tran vdda_edge find v(xdut.vdda) at=$&readedge
let nearly = v(vdd)[0] * 0.95
meas tran recovered when v(xdut.vdda)=$&nearly rise=1 from=$&release
let vdda_recover_ns = (recovered - release) * 1e9
let last = 0
let read_errors = 0
let flips = 0
let bit = 0
while bit < 16
  set b = "$&bit"
  let out = v(q{$b})
  let cell = v(xdut.xarray.x15_{$b}.s)
  if out[length(out) - 1] < half
    let read_errors = read_errors + 1
  end
  if cell[length(cell) - 1] < half
    let flips = flips + 1
  end
  let bit = bit + 1
end
let vdda_edge_mv = vdda_edge * 1e3
print read_errors flips vdda_edge_mv vdda_recover_ns

* wake-up time, only for a correct read
if read_errors + flips = 0
  let bit = 0
  while bit < 16
    set b = "$&bit"
    let valid = 1
    meas tran valid when v(q{$b})=$&half rise=1 from=$&readedge
    let last = max(last, valid)
    let bit = bit + 1
  end
  let wake_ns = (last - release) * 1e9
  print wake_ns
end
.endc

.end
