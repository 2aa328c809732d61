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
commit 1ca8aba on a clean clone with nothing beside it and an empty HOME. The access and
retention benches, the whole-macro pattern and the model bench's transistor
runs simulate the drawn array as extracted by Magic (capacitance only). The
other benches simulate the schematic: the write, hold, disturb and idle
benches hold a few cells, and the wake and power benches keep the
critical-path netlist with its estimated wire loads. Where a row holds over
mismatch, the worst of its fixed-seed samples is given. Note that sign-off's
own tables (spec/values.csv and table.md) label every run of this kind-models
configuration "schematic"; the decks of those runs hold the extracted array
("array, extracted by Magic" heads their netlist). The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the same figures as a user guide,
and [doc/sweeps.md](doc/sweeps.md) the longer runs outside CI. The read
access at ss depends on the time step by about 10 ps (2.4547 ns at steps of
at most 0.1 ns, 2.4627 ns at 0.05 ns, in a trial on one deck), which
[doc/failures.md](doc/failures.md) records.

| Row | Limit | Worst figure | Where | From | Status |
|---|---|---|---|---|---|
| Read access, CLK to Q | at most 5 ns | 2.45 ns (2.4546) | ss, -20 C | extracted array | met |
| Write, WWL rise to S and Q settled | at most 3 ns | 0.289 ns | ss, sample 6 of 40 | schematic | met |
| Hold noise margin at 0.75 V | at least 90 mV | 253.5 mV | fs, sample 19 of 40 | schematic | met |
| Cells flipped by a read of the opposite value | 0 | 0 | every corner, 40 samples | schematic | met |
| Wake-up, release to the first correct read | at most 30 ns | 2.26 ns | ss, -20 C | schematic, critical path | met |
| Retention current, ff, 85 C, 0.75 V | at most 400 nA | 281.3 nA | ff, all ones stored | extracted array | met |
| Supply power, tt, 50 MHz | at most 200 uW | 42.9 uW | tt | schematic, critical path | met |
| Bits read wrong, whole macro, tt | 0 | 0 | tt | extracted array in the whole macro | met |
| Bits read wrong, whole macro, every corner | 0 | 0 | tt, ss, ff, sf, fs | extracted array in the whole macro | met |
| Model against the extracted transistors | at most 15 % | 1.46 % | ff | model against extracted array | met |
| March C- testbench, wrong verdicts | 0 | 0 of 27 cases | tt (model) | model and RTL | met |
| Unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| Route violations of the controller | 0 | 0 | stock OpenROAD flow | layout of the controller | met |
| Setup and hold slack, slow corner, 5 % derate | at least 0 ns | 13.24 and 0.384 ns | slow Liberty | routed controller | met |
| Setup and hold slack, fast corner, 5 % derate | at least 0 ns | 14.27 and 0.163 ns | fast Liberty | routed controller | met |
| Flips on a 0.6 V retention rail (stretch) | 0 | 0 | every corner | extracted array | met, gates nothing |
| VDDA below VRET in sleep (project row) | at most 20 mV | 1.25 mV | ff | extracted array | met |
| VDDA below VRET in sleep, tt (project row, target of a planted fault) | at most 20 mV | 0.039 mV | tt | extracted array | met |
| Only the addressed row's wordlines active (project row) | 0 | 0 | every corner | schematic, cells as loads | met |
| Retention current at VDD 1.08 V (project row) | at most 400 nA | 302.5 nA | ff, 85 C | extracted array | met |
| Retention current over mismatch (project row) | at most 400 nA | 329.2 nA | ff, sample 3 of 5 | extracted array | met |
| Hold noise margin at VDD 1.32 V (project row) | at least 90 mV | 241.2 mV | fs, sample 19 of 40 | schematic | met |
| Receiver current of an unread column, awake (project row) | at most 0.1 uA | 0.0122 uA | ff | schematic | met |
| Read access at tt, 85 C (project row, target of a planted fault) | at most 5 ns | 1.28 ns | tt, 85 C | extracted array | met |
| Model's read access at tt (project row, target of a planted fault) | at most 5 ns | 1.27 ns | tt | model | met |

The array's own configuration (`signoff/array.toml`) ended in
SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match, and the far
cell's read onto its bitline (row array_read, at most 2 ns) at
0.677 ns worst (ss, extracted). The planted layout fault, a tie-column loop
that stops one step short, failed DRC (LU.b) as it must.

The macro's run ended in SIGNOFF PASS. Its four planted faults were caught:
the retention-phase fault (VDDA floating in sleep) failed retention_rail_tt
(655 mV), the output latch enabled on the low phase failed read_access_tt
(every bit missing, 20 ns) and model_access_tt (the model's access rose to
10.46 ns), and the March element stepped the wrong way failed bist_bench
(two coupling faults escaped). The lock comparison is not applicable in a
clone with nothing beside it; `signoff lock` in the working checkout passed.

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
| Setup of every input to the rising edge | at least 0.1 ns | 19.8 ps needed at worst (ss, 85 C), `make input-timing` on the schematic without wire loads |
| Hold of every input after the rising edge | at least 0.1 ns | 36.3 ps needed at worst (ss, 85 C), same search |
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
models, Magic, netgen, KLayout with its Python module, Icarus Verilog,
Verilator, Yosys, OpenROAD with the stock flow (OpenROAD-flow-scripts) at
`$FLOW_HOME`, GNU make, Python 3 and `signoff`, the project's sign-off tool,
which is installed on every machine and in CI (`signoff help`). Only a run whose last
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
run. `make bist` runs the self-test controller's testbench and reset test,
`make flow` builds the controller through the stock flow, and
`make model-test` tests the model. `make nodesets` types out again the
starting guesses of the operating points of the access, wake, retention and
write benches and of the model bench's long decks (`benches/include/*_nodeset.sp`)
from their typical runs; run it after a change to a circuit, because a stale
guess sends the operating point back to gmin stepping, which costs time.
The long sweeps of `doc/sweeps.md` are
`make montecarlo`, `make fullpattern`, `make retention-floor` and
`make input-timing`, and `make plots` draws the datasheet's plots from
simulation runs (it needs matplotlib, which CI does not install).

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE subcircuits. `array.sp`, `array_path.sp`, `wires.sp`, `havloop_periphery.sp` and `havloop.sp` (the whole macro and the critical path) are generated by `circuits/generate.py`. |
| layout/ | The Magic script of the drawn array, the picture script and the layout-margin measurement. |
| benches/ | ngspice decks, one for each bench. The measurements that they share with their tests are in `benches/measure/`, the typed-out presets and probes of the array in `benches/include/` (generated by `circuits/generate.py`), and beside them the starting guesses of the operating points (typed out by `benches/make_nodesets.py` from typical runs). `benches/model/` holds the model bench (block decks and the script that runs them, the model and the extracted array), `benches/bist/` the controller's testbench and reset test, and `benches/sweeps.toml` the full-pattern sweep, whose deck `benches/make_fullpattern.py` types out. |
| signoff/ | The sign-off configurations of the macro and of the drawn array, the locked limits, the list of open items, and the crossings script with its configuration. |
| tests/ | Tests of the benches' measurements, of the layout margins and of the starting-guess script on synthetic cases (`tests/cases/`), the planted faults (`tests/faults/`), and the sign-off script. |
| model/ | The timed SystemVerilog model of the macro and the testbench that times its read access. |
| rtl/ | The March C- self-test controller. |
| flow/ | The stock OpenROAD flow's configuration for the controller and the script that runs it and reports its figures. |
| sweeps/ | The retention-floor and input-timing characterisations, outside CI. |
| doc/ | The datasheet, the design review table, the notes on design failures, the crossings, the sweeps, the datasheet's plots and their script (`doc/plots/`). |

## Benches

Each bench is an ngspice deck under `benches/` unless it is a command. The
critical-path netlist keeps rows 0 and 15 and column 15 as cells and the
other cells as estimated loads. The times come from the sign-off run above,
in which up to eight runs shared eight cores, and are each run's time from
its deck to its log (for the model bench, from its netlist to its log, with
two ngspice runs side by side). They add up to 225 minutes, against the
13,621 CPU-s (227 CPU-minutes) of user and system time that
`tests/signoff.sh` printed for the macro's sign-off, planted faults included.
The whole `.ci/run` took 32 minutes 31 s (1,948 s in its own count, 231
CPU-minutes); the macro's sign-off took 1,847 s of it (1,694 s for the rows
and 152 s for the planted faults), and the array's own sign-off about 70 s.

That machine was slower than the one of the earlier run of 905deb8: the
benches that did not change since (decode, power, hold, idle and flow) took
38.1 minutes against 26.2, 1.45 times as long; in the run of cbb4ed6 an
hour earlier the same five took 1.52 times as long. The last column
scales each bench by 1.45, so that it compares with the earlier table; at
that speed the sign-off would be about 155 CPU-minutes (151 for the rows
alone) and the whole run about 22 minutes, against about 204 CPU-minutes and
29 minutes 54 s for 905deb8. The access, wake, retention, write and disturb
benches and the model bench's long decks now start their operating points
from typed-out guesses (`benches/include/*_nodeset.sp`), and none of their
runs fell back to gmin stepping in that run (the model bench's 3-second write
deck and the idle bench still do).

| Bench | Circuit | Runs in CI | Time a run | Time in CI | At the earlier speed |
|---|---|---|---|---|---|
| pattern | whole macro with the extracted array, 8 cycles, rows 0, 5, 10 and 15, the first write from the flip-flops' reset | 5 | 621 s | 51.7 min | 35.6 min |
| disturb | one row and the rule cells through the macro's switch, first read after a release, two full receivers | 200 | 9.0 s | 30.1 min | 20.7 min |
| access | extracted array at the top level beside the periphery, data and Q preset, two reads | 10 | 175 s | 29.2 min | 20.1 min |
| decode | address path, every address written and read, cells as loads | 5 | 289 s | 24.1 min | 16.6 min |
| wake | critical-path netlist, sleep race, sleep, release 0.5 ns before the read | 10 | 138 s | 22.9 min | 15.7 min |
| retention | extracted array, power switch and the line holds, all ones then all zeros | 16 | 83 s | 22.0 min | 15.1 min |
| model | block decks, the model in Icarus, and the extracted array's read access (command) | 5 | 157 s, two runs side by side | 13.1 min | 9.0 min |
| write | one column with its drivers, preset to 0, 1 written over 0 and 0 over 1 | 200 | 3.7 s | 12.4 min | 8.5 min |
| power | critical-path netlist, 8 cycles alternating write and read | 1 | 328 s | 5.5 min | 3.8 min |
| hold | one cell on VRET, butterfly at DC | 240 | 1.1 s | 4.2 min | 2.9 min |
| flow | the controller through the stock OpenROAD flow, then OpenSTA at both corners (command) | 1 | 138 s | 2.3 min | 1.6 min |
| idle | four columns with their receivers, unread for 1 ms | 5 | 24 s | 2.0 min | 1.4 min |
| bist | testbench and reset test of the controller in Icarus (command) | 1 | 1.0 s | 0.0 min | 0.0 min |
| planted faults | output latch (access bench at tt, model bench at tt), retention phase, March direction | 4 | 1.0 to 143 s | 5.6 min | 3.9 min |
| array_read | far cell of the extracted array onto its bitline (array configuration) | 3 | 27 s | 1.3 min | 0.9 min |

The macro's sign-off takes 227 CPU-minutes on that machine, about 155 at
the earlier speed, over the 150 CPU-minutes set aside for it, and the whole
run took 32 minutes 31 s, over the 30-minute aim (about 22 minutes at the
earlier speed). No bench needs more than the default 30 minutes.
`tests/measures.sh` feeds every bench's measurement with synthetic waveforms
of known answer (77 cases, all passing in that run), and `tests/margins.sh`
feeds the layout-margin measurement with drawn cases (22 cases). The model's
self-test, the tests of the model's access bench (16 cases) and of the model
bench's measurement, of the flow's figures (16), of the sweeps' measurements
(38), of the starting-guess script (14), of the CPU figure (6) and of the
plot reader also ran and passed.

## Open items

Everything that is not met is listed in `signoff/pending`, which CI prints.
Every row of the specification is met and both sign-off runs end in
SIGNOFF PASS. The one open item is the project's own CPU budget: the macro's
sign-off took 227 CPU-minutes in the run of 1ca8aba (about 155 at the speed
of the machine of the earlier run, 151 for the rows alone) against the 150
set aside for it, and the whole run took 32 minutes 31 s (about 22 minutes
at that speed) against the 30-minute aim. A last run of 6d47a9d, with the
same decks, took 34 minutes 59 s and 245 CPU-minutes with the same figures,
so single runs on that machine differ by up to a quarter. The pattern, disturb and access
benches take more than half of it. The five recorded attempts and what is
left to try are in [doc/attempts/ci_cpu_budget.md](doc/attempts/ci_cpu_budget.md).
