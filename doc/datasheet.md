# havloop datasheet

havloop is a 16-word by 16-bit static memory for IHP SG13G2, built from
sg13_lv devices on a 1.2 V supply. It is meant as the frame-statistics buffer
of a duty-cycled image sensor. Between frames you put it to sleep, and the
array then keeps its data on a 0.75 V retention rail while the periphery stays
on VDD, so the macro wakes and reads again within a few nanoseconds.

Each bit is a ten-transistor cell with feedback-loop isolation. Two inverters
store the bit, and their loop closes through a feedback transmission gate. A
write opens that gate and drives the storage node from a single-ended write
bitline, so nothing fights the write. A read leaves through a third
transmission gate from the output of the second inverter, so the cell drives
its read bitline rail to rail and no precharge is needed.

```
CLK ──► control ──┬──► input latches ◄── A[3:0] WE D[15:0] SLEEP
                  │         │
                  │         ▼
                  │    row decoder ──► wordline drivers ──► RWL RWLB WWL WWLB [16 rows]
                  │                         ▲ sleep clamps          │
                  │                         │                       ▼
                  │    write drivers ──► WBL[15:0] ───────►  cell array 16 × 16 ──► RBL[15:0]
                  │                                                 ▲                 │
                  └──────────────────────────────────────►  read receivers ◄──────────┘
                                                                    │
latched SLEEP ──► power switch: VDD or VRET ──► VDDA (array rail)   ▼
                                                                 Q[15:0]
```

The macro holds no feedback amplifier and no self-biased block, so no
stability or start-up figure applies to it.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock, up to 50 MHz at 50 % duty. A rising edge starts an access, and the high phase is the wordline window. |
| A[3:0] | input | Word address. |
| WE | input | 1 writes D into word A, 0 reads word A. |
| D[15:0] | input | Write data. |
| Q[15:0] | output | Read data, valid one access time after the rising edge of a read and held until the next read. Each output can drive an sg13g2_buf_1 input. |
| SLEEP | input | 1 moves the array onto VRET, blocks every access and clamps every write wordline. |
| VDD | supply | 1.2 V, from 1.08 to 1.32 V. It stays on in sleep, and every n-well of the macro is tied to it. |
| VRET | supply | Retention rail, 0.75 V. |
| VSS | ground | |

## Operation

Every input is captured at the rising edge of CLK. The address and WE latches
are transparent while CLK is low, so the address is decoded before the edge.
The data and SLEEP latches take a clock that rises with CLK and falls only
after the write wordlines have closed, so you can launch the next word from
flip-flops on the same rising edge.

A read raises one read wordline pair for the high phase of CLK. The cells of
that row drive their read bitlines rail to rail, and each receiver passes its
bitline into an output latch that is transparent during the high phase and
closes when CLK falls. Q then holds until the next read. Outside a read every
read bitline is held low, so an unread column draws no crowbar current, and a
read that selects no row returns 0.

A write raises one write wordline pair for the high phase, which opens the
write gates and closes the feedback gates of the 16 cells of the word. Each
row is one word, so no cell is ever half-selected. Q does not change in a
write.

### Sleep and wake

Raise SLEEP while CLK is low, or from 0.1 ns after the falling edge of the
last access. The latched SLEEP then turns the supply switch off before the
retention switch turns on, clamps every write wordline, forces the write data
low and holds every read bitline low. The array rail then falls from VDD to
VRET over a few tens of nanoseconds. At every sleep entry the VRET source
must sink the charge that VDDA gives up as it falls from VDD to VRET, from
its 3.7 pF of decoupling and from the array itself, so more than 3.7 pF
times that fall.

Lower SLEEP at least 0.5 ns before the rising edge of the first access after
a sleep. The release turns the retention switch off before the supply switch
turns on, and the read enable needs the latched SLEEP low, so no access can
start before the release. The first read after a wake is the hardest read of
the cell, a 1 onto bitlines that sleep held low, and it is the one that the
wake-up figure times.

![Wake waveform](wake.png)

### Timing

| Parameter | Value | Condition |
|---|---|---|
| Clock period | 20 ns at least | 50 % duty |
| Setup of A, WE and D to the rising edge | at least 0.1 ns | 0.038 ns needed at worst (A falling, ss, -20 C) |
| Hold of A and WE after the rising edge | at least 0.15 ns | 0.141 ns needed at worst (rising, ss, -20 C) |
| Hold of D after the rising edge | at least 0.25 ns | 0.216 ns needed at worst (D rising, ss, -20 C) |
| SLEEP rising before the rising edge that it must block | at least 0.7 ns | 0.657 ns needed at worst (ss, -20 C), 0.393 ns at tt |
| SLEEP falling before the rising edge of the first access after a sleep | at least 0.5 ns | the first read was correct down to 0.03 ns at ss (-20 C), in a search on the critical-path schematic |
| SLEEP rising after the falling edge of the last access | from 0.1 ns | the word written in that cycle is kept (wake bench) |

The setup and hold figures are those of the Liberty views (below), searched
on the extracted macro at ss, tt and ff. They hold with CLK on a ramp of
0.1 ns (20 to 80 %), with each input on a ramp of 0.1 or 0.02 ns, and with
every input at its own figure at once; a slower CLK edge was not
characterised. The timed model still checks every input against 0.1 ns (an
open item). A SLEEP that
rises later than its setup does not block the access at that edge: at tt a
rise 0.32 ns before the edge let the read through.

## Electrical characteristics

Every figure below gives its corner and its source. The corners are tt
(1.2 V, 27 C), ss (1.08 V, -20 C unless stated), ff (1.32 V, 85 C unless
stated), sf and fs (1.08 V, 85 C), with the retention rail at 0.75 V. Every
block of the macro is drawn. "Extracted" means that the bench simulated the
drawn array and every drawn block that it reaches as extracted by Magic,
"schematic cells" that its few cells are the hand-written cell netlist
beside extracted periphery blocks, "critical path" the netlist that keeps
rows 0 and 15 and column 15 as cells with each line loaded by its own
extracted wiring, and "model" that the figure comes from the timed
SystemVerilog model. Every figure comes from the sign-off run of commit
a3e679f (`.ci/run` on a clean clone; the run of 690bd96 printed the same),
unless the table names another run.
Figures over mismatch are the worst of 40 fixed-seed samples (5 for the
retention current and the access over mismatch).

| Parameter | Limit | Typical (tt) | Worst | Corner of the worst | Source |
|---|---|---|---|---|---|
| Read access, CLK to Q | at most 5 ns | 1.38 ns (-20 C) | 2.64 ns | ss, -20 C (run of 52b1ebb) | extracted, straps between the leaves |
| Read access over 5 mismatch samples | at most 5 ns | | 2.74 ns | ss, -20 C, sample 4 (`make montecarlo`, commit f4eb737, before the straps between the leaves) | extracted |
| Read access of the model | within 15 % of the transistors | 1.31 ns | 2.53 ns (0.60 % from 2.55 ns) | ss, -20 C | model |
| Write, write wordline to S and Q settled | at most 3 ns | 0.174 ns | 0.308 ns | ss, -20 C, sample 4 | schematic cells |
| Wake-up, release to the first correct read | at most 30 ns | 1.84 ns (-20 C) | 3.54 ns | ss, -20 C (run of 52b1ebb) | critical path, straps between the leaves |
| Hold margin on the 0.75 V rail | at least 90 mV | 286.3 mV | 253.5 mV | fs, 85 C, sample 19 | schematic cell |
| Hold margin on 0.75 V with VDD at 1.32 V | at least 90 mV | | 241.2 mV | fs, 85 C, sample 19 | schematic cell |
| Cells flipped by a read | 0 | 0 | 0 | every corner | schematic cells |
| Storage node to its trip point, first read of 1 after a wake | | | 249.2 mV | sf, sample 14 | schematic cells |
| Storage node to its trip point, read gate on against RBL at VDD | | | 220.4 mV | fs, sample 38 | schematic cells |
| Supply power, alternating write and read at 50 MHz | at most 200 uW | 77.0 uW | | tt (run of 52b1ebb) | critical path, straps between the leaves |
| Retention current from VRET | at most 400 nA | 6.63 nA | 280.8 nA | ff, 85 C | extracted |
| Retention current with VDD at 1.08 V | at most 400 nA | | 302.5 nA | ff, 85 C | extracted |
| Retention current over mismatch | at most 400 nA | | 326.1 nA | ff, 85 C, sample 5 of 5 | extracted |
| Current from VRET, whole macro asleep | at most 400 nA | 6.38 nA | 281.0 nA | ff, 85 C | extracted |
| VDDA below VRET in sleep | at most 20 mV | 0.040 mV | 1.25 mV | ff, 85 C | extracted |
| Receiver current of an unread column, awake | at most 0.1 uA | 0.00017 uA | 0.0131 uA | ff, 85 C | schematic cells |
| Bits read wrong, whole macro, 8 accesses | 0 | 0 | 0 | every corner | extracted |
| Bits read wrong, assembled macro through write, read, sleep, wake and read | 0 | 0 | 0 | tt, ss, ff (run of 52b1ebb) | whole assembled macro, one extraction |
| Read after the wake in that sequence, CLK to the slowest Q | | 1.13 ns | 2.48 ns | ss, -20 C (run of 52b1ebb) | whole assembled macro, one extraction |
| Slowest Q settling in that pattern | | 1.33 ns | 2.58 ns | ss, -20 C | extracted |

Typical figures over mismatch are the worst of the samples at tt. The access
rows hold at -20 C and 85 C at every corner, and the fastest read of the
sign-off run is 0.81 ns at ff, -20 C. Compared with the run of 1ca8aba, in
which only the array was drawn, the drawn periphery and the extracted line
loads made the read access at ss 0.10 ns slower, the first read after a wake
1.2 ns slower and the supply power 31 uW higher. The access figure at ss
depends on the simulator's time step by about 10 ps: on one deck at ss,
-20 C it read 2.4547 ns with steps of at most 0.1 ns, as the bench runs, and
2.4627 ns with steps of at most 0.05 ns (before the periphery was drawn).

![Read access against corner and temperature](access_corners.png)

The plot above is drawn by `make plots` from the sign-off run of commit
acf8f0a (extracted array, schematic periphery), and the plots below from
runs of `make plots` on commit 03e6591: the wake waveform from the wake
bench at tt (schematic, critical path with the estimated line loads), the
retention current from the retention bench at ff (extracted array), and the
butterfly from the cell at tt and fs (schematic). The access and wake
plots predate the drawn periphery and were not drawn again for it, so take
their figures from the tables.

## Retention

In sleep the array sits on VRET with every n-well on VDD, which back-biases
the cell's PMOS by 0.33 to 0.57 V and cuts their leakage. The current that
the array draws from VRET rises steeply with temperature and is highest at
the fast corner.

![Retention current against temperature](retention_temperature.png)

| Temperature | Retention current (ff, 1.32 V, 0.75 V) | VDDA below VRET |
|---|---|---|
| -20 C | 10.5 nA | 0.050 mV |
| 27 C | 35.1 nA | 0.164 mV |
| 55 C | 95.3 nA | 0.434 mV |
| 85 C | 281.3 nA | 1.253 mV |

These come from the retention bench on the extracted array, the worse of
all ones and all zeros, in the runs of `make plots` on commit 03e6591.

The hold margin on the 0.75 V rail is the smaller lobe of the butterfly of
the cell's two inverters. Every cell kept its data down to a retention rail of
0.31 V in a 10 s hold with mismatch (fs, 85 C, VDD at 1.32 V, schematic,
`make retention-floor`). Below that rail a stored 0 is lost first.

![Hold butterfly at 0.75 V](butterfly.png)

## Standby and sleep

With the clock stopped low the macro draws only leakage. Awake, VDD feeds
the periphery and, through the supply switch, the array; asleep, VDD feeds
the periphery and VRET the array. The current into VRET is slightly negative
while the macro is awake, because the retention switch leaks from the array
rail back into VRET.

| Corner | VDD, awake | VDD, asleep | VRET, asleep | Power asleep |
|---|---|---|---|---|
| tt (1.2 V, 27 C) | 54.9 nA | 23.0 nA | 6.38 nA | 32.4 nW |
| ss (1.08 V, -20 C) | 5.82 nA | 1.18 nA | 1.02 nA | 2.04 nW |
| ff (1.32 V, 85 C) | 2.40 uA | 1.36 uA | 281.0 nA | 2.01 uW |
| sf (1.08 V, 85 C) | 516 nA | 371 nA | 16.8 nA | 413 nW |
| fs (1.08 V, 85 C) | 304 nA | 139 nA | 113.0 nA | 235 nW |

These come from the standby bench (`make standby`) on commit f4eb737, whose
circuits and layouts are those of the sign-off run above: the whole macro
with every block drawn and extracted, every cell holding 1 (the worse value
for VRET), 200 us awake and then 200 us asleep, each current averaged over
the last 100 us of its state. At ff the sleeping periphery draws five times
what the array draws from VRET, so at the hot corners most of the sleep power
goes into the periphery's leakage from VDD.

## Liberty views

liberty/havloop_ss.lib, havloop_tt.lib and havloop_ff.lib describe the
macro for static timing at the corners of the electrical characteristics
(ss at -20 C). They are generated by `make liberty`, which characterises the
extracted assembled macro with the kit's models and writes
liberty/summary.md beside them with the run of every figure. The committed
files come from three invocations of its characterisation on the layout of
commit 52b1ebb, which has not changed since: the arcs, pins, leakage and
SLEEP search in one, the address and WE searches in a second and the data
search in a third, side by side on 8 cores from 03:52 to 06:36 (the first
invocation's own address, WE and data searches ran out of their time limits
and are not used). Every pin is scalar, VDD and VRET are power pins and VSS
the ground pin, and the area is 19,217 um2.

| Figure | ss | tt | ff | Transistor figure beside it |
|---|---|---|---|---|
| CLK to Q, read of 1, at 1 / 10 / 50 fF | 2.735 / 2.793 / 2.953 ns | 1.440 / 1.481 / 1.590 ns | 0.911 / 0.941 / 1.021 ns | read access of the extracted array and leaves, one sg13g2_buf_1 on Q: 2.632, 1.370 and 0.856 ns (model bench) |
| CLK to Q, read of 0, at 1 / 10 / 50 fF | 0.947 / 1.004 / 1.182 ns | 0.585 / 0.622 / 0.739 ns | 0.411 / 0.438 / 0.527 ns | |
| Q transition (20 to 80 %) at 10 fF, rise / fall | 0.128 / 0.134 ns | 0.090 / 0.089 ns | 0.070 / 0.068 ns | |
| CLK to Q at one sg13g2_buf_1 input (2.26 fF) | 2.743 ns | 1.446 ns | 0.915 ns | 4.2, 5.5 and 6.9 % above the transistor figure (row liberty_clk_to_q) |
| Setup of A and WE, rise / fall | -0.084 / 0.038 ns | -0.056 / 0.019 ns | -0.038 / 0.009 ns | |
| Hold of A and WE, rise / fall | 0.141 / 0.019 ns | 0.094 / 0.028 ns | 0.075 / 0.038 ns | |
| Setup of D, rise / fall | -0.150 / 0.028 ns | -0.094 / 0 ns | -0.066 / -0.019 ns | |
| Hold of D, rise / fall | 0.216 / 0.028 ns | 0.141 / 0.047 ns | 0.103 / 0.056 ns | |
| Setup of SLEEP, rise / fall | 0.657 / 0.013 ns | 0.393 / -0.007 ns | 0.247 / -0.017 ns | |
| Capacitance of CLK | 19.2 fF | 19.5 fF | 19.8 fF | |
| Capacitance of A, WE, D, SLEEP | 7.7 to 9.3 fF | 7.8 to 9.3 fF | 8.1 to 9.4 fF | |
| Leakage power awake / asleep | 6.19 / 1.94 nW | 65.6 / 32.1 nW | 3,251 / 2,098 nW | standby bench: VRET asleep 1.02, 6.38 and 281.0 nA, as the Liberty's leakage run |

The read of 1 after 0 sets CLK to Q, from CLK at half supply to the worst
of the 16 bits at half supply, with CLK an ideal ramp of 0.1 ns (20 to
80 %) and an ideal capacitor on every Q. The transistor figure beside it is
the model bench's read access on the extracted array and leaves with the
straps between the leaves loaded, driven through an sg13g2_buf_8, in the
sign-off run of commit 52b1ebb. A setup or hold test passes when the access
at that edge does its own operation on the right row and no other. Each
test is first bisected to 9.4 ps with only the input under test moving near
the edge; a closing run then repeats it with every test at its figure, on
the views' ramps and with the input under test on a ramp of 0.02 ns, and
the data with bits moving both ways in one word, and moves a test that
fails one bisection step past the offset where it failed, until every test
passes. A negative
figure means that the input may change that long after (setup) or before
(hold) the edge. Pin capacitance is the charge over the swing with CLK low,
so that the latches are open. Minimum pulse width and period are not in the
views.

## Timed model

model/havloop.sv is a timed SystemVerilog model with the macro's ports and
real-valued VDD and VRET inputs, for chip-level simulation. Its read access
is the sum of its block delays: a bit read as 1 arrives at
T_CLK_WL + T_WL_RBL + T_RBL_Q after the edge, and a bit read as 0 at
T_CLK_REN + T_REN_Q, because the bitline is already low. After a wake the
wordline waits for the array rail (T_WAKE). The model drives X on Q for a
setup, hold or wake violation, returns 0 for a read that selects no row, and
loses every word when VRET falls below V_RET_MIN while the macro sleeps or
VDD falls below 1.08 V. Set its parameters from the model bench of the
corner that you simulate:

| Parameter (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| T_CLK_WL | 0.518 | 0.848 | 0.362 | 0.655 | 0.671 |
| T_WL_RBL | 0.551 | 1.019 | 0.359 | 0.681 | 0.754 |
| T_RBL_Q | 0.241 | 0.667 | 0.097 | 0.354 | 0.247 |
| T_CLK_REN | 0.288 | 0.452 | 0.210 | 0.358 | 0.377 |
| T_REN_Q | 0.199 | 0.354 | 0.127 | 0.251 | 0.250 |
| T_WRITE | 0.612 | 0.999 | 0.431 | 0.773 | 0.796 |
| T_WAKE | 2.363 | 2.944 | 1.892 | 2.344 | 2.775 |
| Model access (read of 1) | 1.311 | 2.533 | 0.818 | 1.690 | 1.672 |
| Extracted array and periphery (read of 1) | 1.325 | 2.548 | 0.829 | 1.707 | 1.691 |
| Model against transistors | 1.08 % | 0.60 % | 1.31 % | 1.02 % | 1.11 % |

These come from the model bench in the sign-off run of a3e679f, with every
block drawn and extracted. The corners are those of the electrical
characteristics (ss at -20 C). The defaults of the model are the tt column,
with T_SETUP and T_HOLD at 0.1 ns, T_SLEEP_LEAD at 0.5 ns and V_RET_MIN at
0.31 V.

## Self-test

rtl/march_bist.sv is a March C- controller for the macro, to be built with
sg13g2_stdcell. It runs {any(w0); up(r0,w1); up(r1,w0); down(r0,w1);
down(r1,w0); any(r0)} over the 16 words, once with the solid background
(0x0000 and 0xFFFF) and once with the checkerboard (0x5555 and 0xAAAA), in
320 accesses. It launches A, WE and D from the rising edge of CLK, compares Q
two cycles after each read, and raises done at the end with fail sticky.
Reset is synchronous and active low.

| Port | Direction | Function |
|---|---|---|
| clk | input | The macro's CLK. |
| rst_n | input | Synchronous reset, active low. |
| start | input | Starts the test once after each reset. |
| done | output | High once the last compare is made. |
| fail | output | High from the first wrong word on. |
| mem_a, mem_we, mem_d | outputs | To A, WE and D of the macro. |
| mem_q | input | From Q of the macro. |

The controller passed its testbench around the model (27 cases: the
fault-free run and stuck-at, transition, address-decoder, idempotent and
inversion coupling faults with the aggressor above and below the victim, 0
wrong verdicts) and its reset test (0 unknown outputs).

rtl/havloop_bist.sv joins the controller to the macro, and flow/ places and
routes the two together through the stock OpenROAD flow at a 20 ns clock,
with sg13g2_stdcell, the macro as a hard block from its LEF, GDS and
Liberty, a power grid of its own (Metal5 stripes over the macro's Metal4
straps, VRET as a second power net with a pin of its own) and an antenna
diode beside each macro input and each gate that a Q drives. In the
sign-off run of commit 87fdc2b it left no route violation, every supply
strap of the macro on the grid, and with a 5 % derate a worst setup and hold
slack of 14.32 and 0.385 ns at the slow corner (macro at ss) and 15.31 and
0.110 ns at the fast corner (macro at ff), the paths to and from the macro
timed through its Liberty.
