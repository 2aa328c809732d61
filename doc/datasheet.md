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
VRET over a few tens of nanoseconds, and the VRET source must sink about
1.7 pC at every sleep entry as the 3.7 pF of decoupling on the array rail
discharges.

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
| Setup of A, WE, D and SLEEP to the rising edge | at least 0.1 ns | 19.8 ps needed at worst (A and WE falling, ss, 85 C), schematic search without wire loads (`make input-timing`, see the sweeps) |
| Hold of A, WE, D and SLEEP after the rising edge | at least 0.1 ns | 36.3 ps needed at worst (D and SLEEP rising, ss, 85 C), same search |
| SLEEP falling before the first access after a sleep | at least 0.5 ns | the first read was correct down to 0.03 ns at ss (-20 C), in a search on the critical-path schematic |
| SLEEP rising after the falling edge of the last access | from 0.1 ns | the word written in that cycle is kept (wake bench) |

## Electrical characteristics

Every figure below gives its corner and its source. The corners are tt
(1.2 V, 27 C), ss (1.08 V, -20 C unless stated), ff (1.32 V, 85 C unless
stated), sf and fs (1.08 V, 85 C), with the retention rail at 0.75 V.
"Extracted" means that the bench simulated the array as drawn and extracted
by Magic, "schematic" that it simulated the hand-written netlists with
estimated wire loads, and "model" that the figure comes from the timed
SystemVerilog model. Every figure comes from the sign-off run of commit
1ca8aba (`.ci/run` on a clean clone), unless the table names another run.
Figures over mismatch are the worst of 40 fixed-seed samples (5 for the
retention current).

| Parameter | Limit | Typical (tt) | Worst | Corner of the worst | Source |
|---|---|---|---|---|---|
| Read access, CLK to Q | at most 5 ns | 1.28 ns | 2.45 ns | ss, -20 C | extracted |
| Read access of the model | within 15 % of the transistors | 1.27 ns | 2.43 ns (0.67 % from 2.44 ns) | ss, -20 C | model |
| Write, write wordline to S and Q settled | at most 3 ns | 0.162 ns | 0.289 ns | ss, -20 C, sample 6 | schematic |
| Wake-up, release to the first correct read | at most 30 ns | 1.36 ns | 2.26 ns | ss, -20 C | schematic, critical path |
| Hold margin on the 0.75 V rail | at least 90 mV | 286.3 mV | 253.5 mV | fs, 85 C, sample 19 | schematic |
| Hold margin on 0.75 V with VDD at 1.32 V | at least 90 mV | | 241.2 mV | fs, 85 C, sample 19 | schematic |
| Cells flipped by a read | 0 | 0 | 0 | every corner | schematic |
| Storage node to its trip point, first read of 1 after a wake | | | 264.8 mV | every corner, 40 samples each | schematic |
| Storage node to its trip point, read gate on against RBL at VDD | | | 234.0 mV | every corner, 40 samples each | schematic |
| Supply power, alternating write and read at 50 MHz | at most 200 uW | 42.9 uW | | tt | schematic, critical path |
| Retention current from VRET | at most 400 nA | 35.1 nA (plot run) | 281.3 nA | ff, 85 C | extracted |
| Retention current with VDD at 1.08 V | at most 400 nA | | 302.5 nA | ff, 85 C | extracted |
| Retention current over mismatch | at most 400 nA | | 329.2 nA | ff, 85 C, sample 3 of 5 | extracted |
| VDDA below VRET in sleep | at most 20 mV | 0.039 mV | 1.25 mV | ff, 85 C | extracted |
| Receiver current of an unread column, awake | at most 0.1 uA | 0.00017 uA | 0.0122 uA | ff, 85 C | schematic |
| Bits read wrong, whole macro, 8 accesses | 0 | 0 | 0 | every corner | extracted array in the whole macro |
| Slowest Q settling in that pattern | | 1.29 ns | 2.47 ns | ss, -20 C | extracted array in the whole macro |

The typical retention current marked "plot run" comes from the runs of
`make plots` on commit 03e6591. Typical figures over mismatch are the worst
of the 40 samples at tt. The access rows hold at -20 C and 85 C at every
corner, and the fastest read of the sign-off run is 0.79 ns at ff, -20 C.
The access figure at ss depends on the simulator's time step: on one deck at
ss, -20 C it read 2.4547 ns with steps of at most 0.1 ns, as the bench runs,
and 2.4627 ns with steps of at most 0.05 ns, so take it as good to about
10 ps. The model bench's transistor reference runs at 0.2 ns steps and reads
2.442 ns at that corner.

![Read access against corner and temperature](access_corners.png)

The plot above is drawn by `make plots` from the sign-off run of commit
acf8f0a (extracted array), and the plots below from runs of `make plots` on
commit 03e6591: the wake waveform from the wake bench at tt (schematic,
critical path), the retention current from the retention bench at ff
(extracted array), and the butterfly from the cell at tt and fs
(schematic).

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
| T_CLK_WL | 0.423 | 0.672 | 0.303 | 0.537 | 0.542 |
| T_WL_RBL | 0.530 | 0.984 | 0.344 | 0.656 | 0.721 |
| T_RBL_Q | 0.314 | 0.770 | 0.159 | 0.446 | 0.356 |
| T_CLK_REN | 0.224 | 0.342 | 0.168 | 0.279 | 0.290 |
| T_REN_Q | 0.162 | 0.276 | 0.106 | 0.203 | 0.202 |
| T_WRITE | 0.504 | 0.797 | 0.364 | 0.635 | 0.653 |
| T_WAKE | 2.241 | 2.744 | 1.816 | 2.210 | 2.614 |
| Model access (read of 1) | 1.267 | 2.426 | 0.806 | 1.639 | 1.619 |
| Extracted array (read of 1) | 1.280 | 2.442 | 0.818 | 1.651 | 1.637 |
| Model against transistors | 1.02 % | 0.67 % | 1.46 % | 0.71 % | 1.10 % |

The corners are those of the electrical characteristics (ss at -20 C). The
defaults of the model are the tt column, with T_SETUP and T_HOLD at 0.1 ns,
T_SLEEP_LEAD at 0.5 ns and V_RET_MIN at 0.31 V.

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
wrong verdicts) and its reset test (0 unknown outputs). Built with
sg13g2_stdcell through the stock OpenROAD flow at a 20 ns clock, it has 265
instances on a 160 by 160 um die, no route violation, and with a 5 % derate
a worst setup and hold slack of 13.24 and 0.384 ns at the slow corner and
14.27 and 0.163 ns at the fast corner.
