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
low and holds every read bitline low. The array rail falls from VDD to VRET
within about 30 ns, and the VRET source must sink about 1.7 pC at every sleep
entry as the 3.7 pF of decoupling on the array rail discharges.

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
| Setup of A, WE, D and SLEEP to the rising edge | @SETUP@ | @SETUP_WHERE@ |
| Hold of A, WE, D and SLEEP after the rising edge | @HOLD@ | @HOLD_WHERE@ |
| SLEEP falling before the first access after a sleep | at least 0.5 ns | the first read was correct down to 0.03 ns at ss (-20 C), in a search on the critical-path schematic |
| SLEEP rising after the falling edge of the last access | from 0.1 ns | the word written in that cycle is kept (wake bench) |

## Electrical characteristics

Every figure below gives its corner and its source. The corners are tt
(1.2 V, 27 C), ss (1.08 V, -20 C unless stated), ff (1.32 V, 85 C unless
stated), sf and fs (1.08 V, 85 C), with the retention rail at 0.75 V.
"Extracted" means that the bench simulated the array as drawn and extracted
by Magic, "schematic" that it simulated the hand-written netlists with
estimated wire loads, and "model" that the figure comes from the timed
SystemVerilog model. @RUN@

@TABLE@

![Read access against corner and temperature](access_corners.png)

## Retention

In sleep the array sits on VRET with every n-well on VDD, which back-biases
the cell's PMOS by 0.33 to 0.57 V and cuts their leakage. The current that
the array draws from VRET rises steeply with temperature and is highest at
the fast corner.

![Retention current against temperature](retention_temperature.png)

@RETENTION_TABLE@

The hold margin on the 0.75 V rail is the smaller lobe of the butterfly of
the cell's two inverters. Data are kept down to a retention rail of
@VRET_MIN@.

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

@MODEL_TABLE@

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

@BIST_TABLE@
