# havloop

havloop is a 16-word by 16-bit static memory macro for IHP SG13G2 (sg13_lv
devices, 1.2 V). It buffers the frame statistics of a duty-cycled image
sensor, which sleeps between frames and must wake and read quickly. In sleep
the array moves to a 0.75 V retention rail while the periphery stays on VDD.

Each bit is a ten-transistor cell with feedback-loop isolation. Two inverters
store the bit, and their loop closes through a feedback transmission gate. A
write opens that gate and drives the storage node from a single-ended write
bitline through a write gate, so nothing fights the write. A read leaves
through a third transmission gate from the output of the second inverter, so
the cell drives its read bitline rail to rail and no precharge is needed.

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

## Results

Every figure below comes from the schematic, with estimated wire loads and
no layout, in the sign-off run (`signoff run signoff/havloop.toml`, called by
`.ci/run`) of commit 32de301 on a clean clone. No figure comes from an
extracted layout or from the model yet. Where a row holds over mismatch, the
worst of 40 fixed-seed samples is given.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Read access, CLK to Q (critical-path netlist) | at most 5 ns | 1.55 ns | ss, -20 C | met on the schematic; the extracted column is open |
| Write, WWL rise to S and Q settled | at most 3 ns | 0.268 ns | ss, sample 28 | met |
| Hold noise margin at 0.75 V | at least 90 mV | 253.5 mV | fs, sample 19 | met |
| Cells flipped by a read of the opposite value | 0 | 0 (S stayed 283 mV or more from its trip point) | every corner, every sample | met |
| Wake-up, release to the first correct read | at most 30 ns | 2.29 ns | ss, -20 C | met |
| Retention current, ff, 85 C, 0.75 V | at most 400 nA | 326.9 nA | ff, all ones stored | met |
| Supply power, tt, 50 MHz (critical-path netlist) | at most 200 uW | 41.9 uW | tt | met |
| Bits read wrong, whole macro, tt | 0 | 0 | tt | met |
| Bits read wrong, whole macro, every corner | 0 | 0 | tt, ss, ff, sf, fs | met |
| Flips on a 0.6 V retention rail (stretch) | 0 | 0 | every corner | met, gates nothing |
| VDDA below VRET in sleep (project row) | at most 20 mV | 1.46 mV | ff | met |
| Only the addressed row's wordlines active (project row) | 0 | 0 | every corner | met |
| Retention current at VDD 1.08 V (project row) | at most 400 nA | 348.1 nA | ff, 85 C | met |
| Hold noise margin at VDD 1.32 V (project row) | at least 90 mV | 241.2 mV | fs, sample 19 | met |
| Model against the extracted transistors | at most 15 % | not built | | open |
| March C- bench, reset test, route and slacks | as locked | not built | | open |

The run ended in SIGNOFF OPEN: every row that fails is listed in
`signoff/pending`, so the macro is not signed off.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock, 50 MHz, 50 % duty. A rising edge starts an access and the high phase is the wordline window. |
| A[3:0] | input | Word address, captured at the rising edge. |
| WE | input | 1 writes D into word A, 0 reads word A. |
| D[15:0] | input | Write data. |
| Q[15:0] | output | Read data, valid one access time after the rising edge of a read and held until the next read. |
| SLEEP | input | 1 moves the array onto VRET, blocks every access and clamps every write wordline. It is captured like D, so it acts only after every wordline has closed. |
| VDD | supply | 1.2 V (1.08 to 1.32 V). Stays on in sleep. Every n-well of the macro is tied to it. |
| VRET | supply | Retention rail, 0.75 V. |
| VSS | ground | |

All inputs share one setup and one hold time to the rising edge of CLK. The
address and WE latches are transparent while CLK is low. The data and SLEEP
latches take CLKD, which rises with CLK and falls only after the replica of
the write wordline has fallen, so a controller may launch the next word from
the same rising edge.

| Parameter | Value | Condition |
|---|---|---|
| SLEEP falling before the rising edge of the first access | at least 0.5 ns | the first read was correct down to 0.03 ns at ss (-20 C) and 0.07 ns at fs (85 C), and at 0.4 ns at tt, in a search on the critical-path schematic outside CI |
| SLEEP rising after the falling edge of the last access | from 0.1 ns | the word written in that cycle is kept (wake bench) |

A read can never start before the power switch releases, because the read
enable needs the latched SLEEP low. The first read after a wake is the read
of 1 onto bitlines held low in sleep, which is the hardest read of the cell,
and it is the one that the wake bench checks. The VRET source must sink
about 1.7 pC at every sleep entry, when VDDA falls from VDD to the retention
rail on its 3.7 pF of decoupling.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with the PDK's OSDI
models, GNU make, Python 3 and `signoff`, the project's sign-off tool, which
is installed on every machine and in CI (`signoff help`). Only a run whose last
line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed
only on items listed in `signoff/pending`.

On a fresh machine these two commands set it up and use it. The first
installs the packages that CI needs and runs CI's check (the netlists and
cases typed out again and compared, the measurement tests and the whole
sign-off), and the second runs the pattern on the whole macro at the typical
corner:

    bash .ci/run
    make pattern

`make test` runs CI's check without installing anything.
`make bench BENCH=access CORNER=ss` runs one bench at one corner, and
`make netlists` types out the array, the critical-path array, the wire loads
and the top levels again from `circuits/generate.py`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE subcircuits. `array.sp`, `array_path.sp`, `wires.sp` and `havloop.sp` are generated by `circuits/generate.py`. |
| benches/ | ngspice decks, one for each bench. The measurements that they share with their tests are in `benches/measure/`. |
| signoff/ | The sign-off configuration, the locked limits it includes and the list of open items. |
| tests/ | Tests of the benches' measurements on synthetic cases (`tests/cases/`), and the sign-off script. |
| doc/ | The design review table and the notes on design failures. |

## Benches

Each bench is an ngspice deck under `benches/`. The critical-path netlist
keeps rows 0 and 15 and column 15 as cells and the other cells as estimated
loads. CPU times are per run, at tt, from the sign-off run above, where eight
runs shared eight cores. The whole `.ci/run` took 42 minutes (2,520 s), of
which the sign-off took 2,507 s and about 323 CPU-minutes.

| Bench | Circuit | Runs in CI | CPU a run at tt | CPU in CI |
|---|---|---|---|---|
| pattern | whole macro, 8 cycles, rows 0, 5, 10 and 15 | 5 | 611 s | 50 min |
| decode | address path, every address written and read, cells as loads | 5 | 266 s | 20 min |
| access | critical-path netlist, reads of 0 and 1 after the opposite value | 10 | 100 s | 17 min |
| write | one column with its drivers | 200 | 4 s | 15 min |
| hold | one cell on VRET, butterfly at DC | 240 | 1 s | 4 min |
| disturb | two rows through the power switch, with receivers | 200 | 43 s | 151 min |
| wake | critical-path netlist, sleep race, sleep, release 0.5 ns before the read | 10 | 207 s | 34 min |
| retention | whole macro preset by .ic, all ones then all zeros | 11 | 148 s | 28 min |
| power | critical-path netlist, 8 cycles alternating write and read | 1 | 289 s | 5 min |

No bench needs more than the default 30 minutes. `tests/measures.sh` feeds
every bench's measurement with synthetic waveforms of known answer (58 cases,
all passing in that run).

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`,
which CI prints. The timed SystemVerilog model, the March C- self-test
controller, the drawn array and the datasheet are not built yet.
