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

The figures below come from the sign-off run (`signoff run` on
`signoff/havloop.toml` and `signoff/array.toml`, called by `.ci/run`) of
commit 3c361e9 on a clean clone with nothing beside it. The access and
retention benches and the whole-macro pattern simulate the drawn array as
extracted by Magic (capacitance only). The other benches simulate the
schematic: the write, hold, disturb and idle benches hold a few cells, and the
wake and power benches keep the critical-path netlist with its estimated wire
loads. No figure comes from the model yet. Where a row holds over mismatch,
the worst of its fixed-seed samples is given.

| Row | Limit | Worst figure | Where | From | Status |
|---|---|---|---|---|---|
| Read access, CLK to Q | at most 5 ns | 2.45 ns | ss, -20 C | extracted array | met |
| Write, WWL rise to S and Q settled | at most 3 ns | 0.278 ns | ss, sample 13 of 40 | schematic | met |
| Hold noise margin at 0.75 V | at least 90 mV | 253.5 mV | fs, sample 19 of 40 | schematic | met |
| Cells flipped by a read of the opposite value | 0 | 0 (S stayed 262.6 mV from its trip point in the first read of 1 after a wake, and 217.9 mV in the read of 0 onto a high RBL) | every corner, 40 samples | schematic | met |
| Wake-up, release to the first correct read | at most 30 ns | 2.28 ns | ss, -20 C | schematic, critical path | met |
| Retention current, ff, 85 C, 0.75 V | at most 400 nA | 281.3 nA | ff, all ones stored | extracted array | met |
| Supply power, tt, 50 MHz | at most 200 uW | 42.9 uW | tt | schematic, critical path | met |
| Bits read wrong, whole macro, tt | 0 | 0 | tt | extracted array in the whole macro | met |
| Bits read wrong, whole macro, every corner | 0 | 0 | tt, ss, ff, sf, fs | extracted array in the whole macro | met |
| Flips on a 0.6 V retention rail (stretch) | 0 | 0 | every corner | extracted array | met, gates nothing |
| VDDA below VRET in sleep (project row) | at most 20 mV | 1.25 mV | ff | extracted array | met |
| VDDA below VRET in sleep, tt (project row, target of a planted fault) | at most 20 mV | 0.039 mV | tt | extracted array | met |
| Only the addressed row's wordlines active (project row) | 0 | 0 | every corner | schematic, cells as loads | met |
| Retention current at VDD 1.08 V (project row) | at most 400 nA | 302.5 nA | ff, 85 C | extracted array | met |
| Retention current over mismatch (project row) | at most 400 nA | 329.2 nA | ff, sample 3 of 5 | extracted array | met |
| Hold noise margin at VDD 1.32 V (project row) | at least 90 mV | 241.2 mV | fs, sample 19 of 40 | schematic | met |
| Receiver current of an unread column, awake (project row) | at most 0.1 uA | 0.0122 uA (RBL at 0.05 mV) | ff | schematic | met |
| Model against the extracted transistors | at most 15 % | not built | | | open |
| March C- bench, reset test, route and slacks | as locked | not built | | | open |

The array's own configuration (`signoff/array.toml`) ended in
SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match, and the far
cell's read onto its bitline (row array_read, at most 2 ns) at
0.677 ns worst (ss, extracted). The planted layout fault, a tie-column loop
that stops one step short, failed DRC (LU.b) as it must, and the planted
retention-phase fault, which leaves VDDA floating in sleep, failed the row
retention_rail_tt.

The macro run ended in SIGNOFF OPEN: every row that failed is listed in
`signoff/pending`, so the macro is not signed off.

## Layout

The array is drawn by `layout/array.tcl`, a Magic script that places the
kit's own device generators (`make layout` writes `build/layout/array.gds`).
Each cell is 3.5 by 6.215 um, and the array of 16 by 16 cells with its three
substrate-tie columns is 62.0 by 99.44 um. Odd rows are mirrored, so each
pair of rows shares its VSS and VDDA rails and one n-well band, and the two
inverters of a cell are drawn alike. Wordlines run on Metal2 along the rows,
and WBL, RBL and the storage nodes on Metal3 along the columns. Tie columns at
both edges and in the middle carry the substrate and n-well ties and the
supply straps.

![The drawn array](doc/array.png)

`layout/margins.py` measures two of the kit's rules on the GDS
(`make margins`, in the same run):

| Figure | Limit | Value | Margin |
|---|---|---|---|
| Farthest N+ point outside a well from a substrate tie (LU.b) | 20 um | 14.47 um | 5.53 um |
| Space beside a Metal1 line wider than 0.3 um | 0.22 um | no such line | none |
| Space beside a Metal2 line wider than 0.39 um | 0.24 um | no such line | none |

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

Between reads every RBL is held low, from the close of one wordline window to
the next rising edge, so an unread column draws no crowbar current in its
receiver and a read that selects no row returns 0.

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
`make netlists` types out the array, the critical-path array, the wire loads,
the top levels and the benches' preset and probe files again from
`circuits/generate.py`. `make layout` draws the array, `make layout-plots`
draws its pictures, `make margins` measures the layout margins and
`make crossings` runs the crossings of `doc/crossings.md`, which CI does not
run. Magic, netgen and KLayout with its Python module must be installed.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE subcircuits. `array.sp`, `array_path.sp`, `wires.sp` and `havloop.sp` (the periphery, the whole macro and the critical path) are generated by `circuits/generate.py`. |
| layout/ | The Magic script of the drawn array, the picture script and the layout-margin measurement. |
| benches/ | ngspice decks, one for each bench. The measurements that they share with their tests are in `benches/measure/`, and the typed-out presets and probes of the array in `benches/include/` (generated). |
| signoff/ | The sign-off configurations of the macro and of the drawn array, the locked limits, the list of open items, and the crossings script with its configuration. |
| tests/ | Tests of the benches' measurements and of the layout margins on synthetic cases (`tests/cases/`), the planted faults (`tests/faults/`), and the sign-off script. |
| doc/ | The design review table, the notes on design failures, the crossings and the pictures of the layout. |

## Benches

Each bench is an ngspice deck under `benches/`. The critical-path netlist
keeps rows 0 and 15 and column 15 as cells and the other cells as estimated
loads. CPU times come from the sign-off run above, in which up to eight runs
shared eight cores. The whole `.ci/run` took 27 minutes 51 s (1,671 s) and
196 CPU-minutes of user and system time. The sign-off of the macro took
1,598 s of it and the array's own sign-off 44 s. A second run on a clean clone
of commit 41a025c, which changes only documents, gave the same figures in
29 minutes 32 s and 211 CPU-minutes, so the 30-minute aim has little room
left.

| Bench | Circuit | Runs in CI | CPU a run at tt | CPU in CI |
|---|---|---|---|---|
| pattern | whole macro with the extracted array, 8 cycles, rows 0, 5, 10 and 15 | 5 | 441 s | 36.2 min |
| access | extracted array at the top level beside the periphery, data and Q preset, two reads | 10 | 203 s | 32.4 min |
| disturb | two rows and the rule cells through the macro's switch, first read after a release, two full receivers | 200 | 16.6 s | 48.2 min |
| retention | extracted array, power switch and the line holds, all ones then all zeros | 16 | 93 s | 21.8 min |
| wake | critical-path netlist, sleep race, sleep, release 0.5 ns before the read | 10 | 113 s | 18.4 min |
| decode | address path, every address written and read, cells as loads | 5 | 185 s | 15.4 min |
| write | one column with its drivers | 200 | 5.3 s | 14.6 min |
| hold | one cell on VRET, butterfly at DC | 240 | 0.8 s | 4.4 min |
| power | critical-path netlist, 8 cycles alternating write and read | 1 | 195 s | 3.2 min |
| idle | four columns with their receivers, unread for 1 ms | 5 | 12.7 s | 1.1 min |
| retention, planted fault | retention bench on a patched copy, tt only | 1 | 85 s | 1.4 min |
| array_read | far cell of the extracted array onto its bitline | 3 | 20 s | 1.0 min |

The runs of the macro's main batch add up to about 196 CPU-minutes, over
the 150 CPU-minutes that the plan sets aside for them so that the model and
the controller still fit. Each CPU time is the time from a run's deck to its
log, with one ngspice thread a run. No bench needs more than the
default 30 minutes. `tests/measures.sh` feeds every bench's measurement with
synthetic waveforms of known answer (72 cases, all passing in that run), and
`tests/margins.sh` feeds the layout-margin measurement with drawn cases
(22 cases, all passing).

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`,
which CI prints. The timed SystemVerilog model, the March C- self-test
controller with its flow, their two planted faults and the datasheet are not
built yet. The main batch of CI is over its CPU budget, as the bench table
shows.
