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

The figures below come from the sign-off run of commit 87fdc2b: `.ci/run`
on a clean clone with nothing beside it and an empty HOME, which ran
`signoff run` on signoff/havloop.toml beside signoff/macro.toml (the
assembled macro) and the configurations of the eight drawn blocks. Every
block of the macro is drawn, and every bench simulates each block that it
reaches as drawn and extracted by Magic (capacitance only). The pattern
bench and the assembled macro's bench simulate the whole assembled macro as
one extraction. The access, standby, wake and power benches and the model
bench build the macro from its extracted leaves and load the nets between
them with the straps of the assembled layout (circuits/top_loads.csv, see
Layout). Only the cells of the mismatch benches stay on the schematic (one
cell for hold, one row for disturb, one column for write, four columns for
idle), and the critical-path netlist of the wake and power benches keeps rows
0 and 15 and column 15 as schematic cells, with the other cells as gate loads
and every line loaded with its own wiring capacitance from the array's
extraction (circuits/line_loads.csv). The decode, disturb, idle, retention
and write benches build only part of the periphery and carry none of the
straps between the leaves. Where a row holds over mismatch, the worst of its
fixed-seed samples is given. Sign-off's own tables (spec/values.csv and
table.md) label every run of this kind-models configuration "schematic";
the netlist of each run heads every drawn block "extracted by Magic". The
datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same figures as
a user guide, and [doc/sweeps.md](doc/sweeps.md) the longer runs outside CI.

| Row | Limit | Worst figure | Where | From | Status |
|---|---|---|---|---|---|
| Read access, CLK to Q | at most 5 ns | 2.64 ns (2.6385) | ss, -20 C | extracted array and periphery, straps between the leaves | met |
| Write, WWL rise to S and Q settled | at most 3 ns | 0.308 ns | ss, sample 4 of 40 | schematic column, extracted wordline and write drivers | met |
| Hold noise margin at 0.75 V | at least 90 mV | 253.5 mV | fs, sample 19 of 40 | schematic cell | met |
| Cells flipped by a read of the opposite value | 0 | 0 | every corner, 40 samples | schematic row, extracted switch, control, latches, wordline driver and receivers | met |
| Wake-up, release to the first correct read | at most 30 ns | 3.54 ns (3.5398) | ss, -20 C | critical path, extracted periphery, extracted line loads and straps | met |
| Retention current, ff, 85 C, 0.75 V | at most 400 nA | 280.8 nA | ff, all ones stored | extracted array, switch, drivers and receivers | met |
| Supply power, tt, 50 MHz | at most 200 uW | 77.0 uW | tt | critical path, extracted periphery, extracted line loads and straps | met |
| Bits read wrong, whole macro, tt | 0 | 0 | tt | whole assembled macro, one extraction | met |
| Bits read wrong, whole macro, every corner | 0 | 0 | tt, ss, ff, sf, fs | whole assembled macro, one extraction | met |
| Model against the extracted transistors | at most 15 % | 1.22 % | ff | model against the extracted array and periphery | met |
| March C- testbench, wrong verdicts | 0 | 0 of 27 cases | tt (model) | model and RTL | met |
| Unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| Route violations of the controller beside the macro | 0 | 0 | stock OpenROAD flow | layout of the controller and the macro | met |
| Setup and hold slack, slow corner, 5 % derate | at least 0 ns | 14.32 and 0.385 ns | slow Liberty, macro at ss | routed controller and macro | met |
| Setup and hold slack, fast corner, 5 % derate | at least 0 ns | 15.31 and 0.110 ns | fast Liberty, macro at ff | routed controller and macro | met |
| Flips on a 0.6 V retention rail (stretch) | 0 | 0 | every corner | extracted array, switch, drivers and receivers | met, gates nothing |
| VDDA below VRET in sleep (project row) | at most 20 mV | 1.25 mV | ff | as the retention current | met |
| VDDA below VRET in sleep, tt (project row, target of a planted fault) | at most 20 mV | 0.040 mV | tt | as the retention current | met |
| Only the addressed row's wordlines active (project row) | 0 | 0 | every corner | extracted control, latches, decoder and wordline drivers, cells as loads | met |
| Retention current at VDD 1.08 V (project row) | at most 400 nA | 302.5 nA | ff, 85 C | as the retention current | met |
| Retention current over mismatch (project row) | at most 400 nA | 326.1 nA | ff, sample 5 of 5 | as the retention current | met |
| Hold noise margin at VDD 1.32 V (project row) | at least 90 mV | 241.2 mV | fs, sample 19 of 40 | schematic cell | met |
| Receiver current of an unread column, awake (project row) | at most 0.1 uA | 0.0131 uA | ff | schematic columns, extracted receivers, switch, control and wordline drivers | met |
| Current from VRET, whole macro asleep (project row) | at most 400 nA | 281.0 nA | ff (tt and ff only) | whole macro, every block extracted | met |
| Read access at tt, 85 C (project row, target of a planted fault) | at most 5 ns | 1.361 ns | tt, 85 C | extracted array and periphery | met |
| Model's read access at tt (project row, target of a planted fault) | at most 5 ns | 1.356 ns | tt | model | met |
| Liberty view's CLK to Q against the transistors (project row) | at most 10 % | 6.86 % | ff (4.24 % at ss, 5.53 % at tt) | committed Liberty against the extracted array and periphery with the straps | met |
| Macro supply straps off the flow's power grid (project row) | 0 | 0 of 5 | stock OpenROAD flow | controller and macro, routed | met |
| Bits read wrong, assembled macro through write, read, sleep and wake (signoff/macro.toml) | 0 | 0 | tt, ss, ff | whole assembled macro, one extraction | met |
| Bits written wrong with D turning at the Liberty view's holds (signoff/macro.toml) | 0 | 0 | tt, ss, ff | whole assembled macro, one extraction, against the committed view of the corner | met |

The standby row runs at tt and ff only: tt is the typical corner and ff,
85 C the corner of the largest leakage, so the 400 us run costs two
simulations; `make standby` runs it at every corner for the datasheet. The
drawn periphery moved the read access at ss, -20 C from 2.45 ns (schematic
periphery, run of 1ca8aba) to 2.56 ns, and the wake-up figure from 2.26 ns
on the estimated line loads to 3.47 ns. Over 5 fixed-seed mismatch samples
at ss (`make montecarlo`, run on commit f4eb737, whose circuits and layouts
are those of a3e679f), the read access reached 2.74 ns (2.7365, -20 C,
sample 4) against 2.56 ns nominal; that run predates the straps between the
leaves, which moved the nominal figure to 2.64 ns, and was not repeated.

Each drawn block's own configuration ended in SIGNOFF PASS (zero DRC errors
in the kit's deck, an LVS match and its own row, below), and so did the
assembled macro's and the macro's. The assembled macro's planted fault (the
receivers' hold line drawn to CLKD in place of CLKDB) failed its LVS. The
macro's four planted faults were caught in the same run. In earlier runs,
with the receiver and the switch drawn, the retention-phase fault (VDDA floating in sleep, planted in
the switch's schematic and layout) failed retention_rail_tt (655 mV), the
output latch enabled on the low phase (planted in the receiver's schematic
and layout) failed read_access_tt (every bit missing, 20 ns) and
model_access_tt (10.55 ns), and the March element stepped the wrong way
failed bist_bench (two coupling faults escaped). The array's tie-column
fault failed DRC (LU.b). The lock comparison is not applicable in a clone
with nothing beside it; `signoff lock` in the working checkout passed.

## Layout

Every block is drawn by a short Magic script under layout/ that places the
kit's own device generators (`make layout` writes build/layout/BLOCK.gds for
each). layout/shapes.tcl holds the three drawing primitives that every
script uses, and layout/gates.tcl the gate placement of the control and the
switch. The array's cell is 3.5 by 6.215 um, and the array of 16 by 16 cells
with its three substrate-tie columns is 62.0 by 99.44 um. Odd rows are
mirrored, so each pair of rows shares its VSS and VDDA rails and one n-well
band, and the two inverters of a cell are drawn alike. Wordlines run on
Metal2 along the rows, and WBL, RBL and the storage nodes on Metal3 along the
columns.

The other blocks are leaves drawn for abutment. The wordline driver is one
row high and meets the array's left edge with its four wordlines on the
array's Metal2 tracks; the decoder carries the 16 row gates at the same
pitch, with the predecoders below row 0. The write driver, the read receiver
and the data latch are one column wide and stack below each column, with a
2.0 um gap at each tie column, and WBL and RBL on the array's Metal3
tracks. DL runs on Metal3 at 0.745 um from the column's left edge, from the
data latch up through the receiver to the write driver. Q leaves the
receiver's lower edge on Metal3 at 0.32 um, and the assembly takes it past
the data latch on Metal4. The power switch sits on the array's upper edge,
and the control has a free footprint. Each leaf ties its own substrate and
n-well.

| Block | Size (um) | Area (um2) | Wiring (fF) | Its own row | Limit | tt | ss | ff | Drawn against schematic at ss |
|---|---|---|---|---|---|---|---|---|---|
| array | 62.0 x 99.44 | 6,202 | 2,616 | far cell onto its RBL | 2 ns | 0.392 | 0.693 | 0.263 | |
| wordline_driver | 25.7 x 6.215 | 167.7 | 31.6 | enable to the wordline at the array's row | 0.8 ns | 0.246 | 0.393 | 0.176 | 14.5 % slower |
| row_decoder | 24.0 x 124.3 | 2,995 | 239.6 | address to ROW, 0 rows wrong | 10 ns | 0.338 | 0.554 | 0.232 | 30 % slower (open item) |
| write_driver | 3.5 x 6.12 | 23.1 | 4.80 | DL to WBL within 10 % | 8 ns | 0.239 | 0.366 | 0.178 | 1.8 % slower |
| read_receiver | 3.5 x 9.48 | 38.5 | 12.6 | RBL (read of 1) or REN (read of 0) to Q | 0.6 ns | 0.220 | 0.540 | 0.100 | 13 % slower |
| input_latch | 3.5 x 9.93 | 37.4 | 8.85 | D to Q through the open latch | 1 ns | 0.124 | 0.208 | 0.084 | 17 % slower |
| power_switch | 61.0 x 26.8 | 1,635 | 149.8 | SLEEP falling to VDDA within 5 % of VDD | 5 ns | 2.31 | 2.85 | 1.87 | 6 % slower |
| control | 44.8 x 15.1 | 676.5 | 55.1 | CLK to REN; CLKD's fall after the far WWL | 0.4 ns; at least 0 | 0.206; 0.502 | 0.326; 0.724 | 0.150; 0.405 | 7 % slower; margin larger |

Areas and wiring capacitances are signoff's CELL.area_um2 and CELL.wiring_fF
in the run above; the row figures come from the same run, in ns, extracted.
The last column compares each leaf's drawn row with the same row on its
schematic, with the array extracted in both where it is the load (scratch
runs outside CI). The control's CLKD falls 17 to 21 % later drawn than on
its schematic, which widens the margin over the far write wordline. The
drawn decoder is 26 to 30 % slower than its schematic, over the 20 % that a
drawn leaf may lose, because each of its eight predecoded lines is about
100 um of Metal3 (doc/attempts/decoder_drawn_delay.md).

![The drawn array](doc/array.png)

The array's Metal1 rails at odd row boundaries and its strap stubs below the
array are VDDA, the switched rail. The wordline driver's VDD rail stops
0.3 um short of its array edge, its VSS rail continues the array's, and the
column-side leaves keep every shape inside their 3.5 um, so no VDD shape
touches VDDA. A leaf's own LVS cannot see such a short, so scratch assemblies
outside the project (the array with 16 wordline drivers and the decoder, with
the switch, and with 16 columns of write drivers, receivers and latches)
were run through the kit's DRC and extracted: each passed, and VDD stayed
apart from VDDA. The pictures below show the row side and the column side
against the array's lower left corner, drawn by `make layout-plots`.

![Row side against the array](doc/row_edge.png)

![Column side against the array](doc/column_edge.png)

`layout/margins.py` measures two of the kit's rules on every drawn block
(`make margins`, in the same run):

| Block | Farthest N+ point from a substrate tie (LU.b, at most 20 um) | Space beside a wide Metal1 line (at least 0.22 um) | Space beside a wide Metal2 line (at least 0.24 um) |
|---|---|---|---|
| array | 14.47 um | no such line | no such line |
| input_latch | 2.39 um | no such line | no such line |
| row_decoder | 15.84 um | 0.355 um | no such line |
| wordline_driver | 11.36 um | 0.455 um | no such line |
| write_driver | 5.86 um | no such line | no such line |
| read_receiver | 7.37 um | no such line | no such line |
| power_switch | 2.89 um | 0.420 um | 3.350 um |
| control | 3.14 um | 1.035 um | no such line |
| havloop (assembled) | 15.84 um | 0.355 um | 3.350 um |

### The assembled macro

layout/havloop.tcl places the drawn leaves by abutment and draws only what
abutment cannot make: the rails and straps of the tie-column gaps, the
latched address lines in a channel under the decoder, the enables and
clocks along the row side and under the column side, Q across each data
latch on Metal4, VDDA from the switch into the array's straps, and five
upright Metal4 supply straps over the whole height. `make layout` writes
build/layout/havloop.gds and Magic's abstract, build/layout/havloop.lef.
Neither is committed.

![The assembled macro](doc/macro.png)

The macro is 111.7 by 172.04 um (19,217 um2) with its origin at the lower
left corner, and its extraction carries 4,254 fF of wiring capacitance
(signoff's havloop.area_um2 and havloop.wiring_fF in the run of
signoff/macro.toml given under Results). The decoder and the wordline
drivers sit left of the array, the switch above it, the write drivers,
receivers and data latches below each column, the SLEEP latch beside
column 0, the A and WE latches upside down under the wordline drivers, and
the control in the lower left corner. Every signal pin is a 0.2 um Metal3
line that starts at the lower edge:

| Pin | x of its centre (um) | Reaches up to (um) |
|---|---|---|
| CLK | 1.10 | 9.45 |
| A0, A1, A2, A3, WE | 28.49, 31.99, 35.49, 38.99, 42.49 | 25.32 |
| SLEEP | 48.49 | 22.37 |
| D0 to D15 | 51.99 + 3.5 c, plus 2.0 for c of 8 and above | 22.37 |
| Q0 to Q15 | 1.71 right of the D of its bit | 19.37 |

| Supply strap (Metal4, 0 to 172.04 um) | x (um) |
|---|---|
| VSS | 20.8 to 22.7 |
| VDD | 23.1 to 24.9 |
| VSS | 49.8 to 51.6 |
| VRET | 78.6 to 81.6 |
| VDD | 108.7 to 111.7 |

Nothing is drawn on Metal5 or above, so a chip's power grid can cross the
straps with Metal5 stripes. Metal4 carries only the straps and the Q
crossings. The macro's LVS joins the leaves, so it is the check that VDD
never touches VDDA: a short drawn from a VDDA stub to a VDD stub in a
scratch copy of the GDS made it fail, with the array's VDDA net missing and
VDD holding the cells' PMOS.

The straps between the leaves add 0.1 to 18.8 fF to each net that the
leaves' own extractions do not hold (SLEEPL 18.8 fF, WEL 10.3 fF, REN
9.7 fF, the latched address lines 7 to 10 fF, CLKB, CLKDB, CLKI and CLKD 4
to 8 fF, each DL 2.3 fF, each ROW line 0.1 fF). layout/top_loads.py takes
them from the assembled macro's extraction less its leaves' extractions into
circuits/top_loads.csv (`make line-loads`, checked against a fresh
extraction in CI), and circuits/generate.py types them out as the subcircuit
top_wires. The access, standby, wake and power benches and the model bench's
front end and access deck load their periphery with it; the pattern bench
and the assembled macro's own bench simulate the whole extracted macro, and
the benches that build only part of the periphery (decode, disturb, idle,
retention and write) carry none of these straps.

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

Each input has its own setup and hold time to the rising edge of CLK. The
address and WE latches are transparent while CLK is low. The data and SLEEP
latches take CLKD, which rises with CLK and falls only after the replica of
the write wordline has fallen, so a controller may launch the next word from
the same rising edge.

| Parameter | Value | Condition |
|---|---|---|
| Setup of A, WE and D to the rising edge | at least 0.1 ns | 0.038 ns needed at worst (A falling, ss, -20 C), Liberty views of the extracted macro |
| Hold of A and WE after the rising edge | at least 0.15 ns | 0.141 ns needed at worst (rising, ss, -20 C), same views |
| Hold of D after the rising edge | at least 0.25 ns | 0.216 ns needed at worst (D rising, ss, -20 C), same views |
| SLEEP rising before the rising edge that it must block | at least 0.7 ns | 0.657 ns needed at worst (ss, -20 C), 0.393 ns at tt, same views |
| SLEEP falling before the rising edge of the first access | at least 0.5 ns | the first read was correct down to 0.03 ns at ss (-20 C) and 0.07 ns at fs (85 C), and at 0.4 ns at tt, in a search on the critical-path schematic outside CI |
| SLEEP rising after the falling edge of the last access | from 0.1 ns | the word written in that cycle is kept (wake bench) |

Between reads every RBL is held low, from the close of one wordline window to
the next rising edge, so an unread column draws no crowbar current in its
receiver and a read that selects no row returns 0.

A read can never start before the power switch releases, because the read
enable needs the latched SLEEP low. The first read after a wake is the read
of 1 onto bitlines held low in sleep, which is the hardest read of the cell,
and it is the one that the wake bench checks. At every sleep entry the VRET
source must sink the charge that VDDA gives up as it falls from VDD to VRET,
from its 3.7 pF of decoupling and from the array itself, so more than 3.7 pF
times that fall.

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
`make bench BENCH=access CORNER=ss` runs one bench at one corner, and every
target that simulates draws the layouts first. `make netlists` types out the
array, the critical-path array, the wire loads, the top levels and the
benches' preset and probe files again from `circuits/generate.py`, and
`make line-loads` measures the wiring of the array's lines on its extraction
for the wire loads, with the straps between the leaves from the assembled
macro's extraction. `make layout` draws every block and assembles the macro, `make layout-plots`
draws the pictures, `make margins` measures the layout margins and
`make crossings` runs the crossings of `doc/crossings.md`, which CI does not
run. `make bist` runs the self-test controller's testbench and reset test,
`make flow` builds the controller beside the macro through the stock flow,
`make liberty` characterises the extracted macro into its Liberty views
(outside CI; the committed views took three invocations side by side on 8
cores, 2 h 44 min in all) and `make liberty-test` reads them
in OpenSTA, and
`make model-test` tests the model. `make nodesets` types out again the
starting guesses of the operating points of the access, wake, retention,
write, disturb and standby benches and of the model bench's long decks
(`benches/include/*_nodeset.sp`)
from their typical runs; run it after a change to a circuit, because a stale
guess sends the operating point back to gmin stepping, which costs time.
The long sweeps of `doc/sweeps.md` are
`make montecarlo` (which also runs the read access over 5 mismatch samples
at ss), `make fullpattern`, `make retention-floor` and `make input-timing`,
`make standby` gives the standby and sleep currents at every corner, and `make plots` draws the datasheet's plots from
simulation runs (it needs matplotlib, which CI does not install).

## Using the macro in a chip

A chip team places havloop as a hard macro from four views, all built from
this repository:

| View | File | Made by |
|---|---|---|
| Layout | build/layout/havloop.gds, cell havloop | `make layout` |
| Abstract | build/layout/havloop.lef, class BLOCK, pins and obstructions written by Magic from the same layout | `make layout` |
| Timing | liberty/havloop_ss.lib, havloop_tt.lib and havloop_ff.lib, committed | `make liberty`, outside CI |
| Behaviour | model/havloop.sv, the timed model | by hand |

In synthesis the macro is a black box of scalar pins (A0, not A[0]) that
its Liberty defines. In place and route, read the LEF and the GDS as a
macro's, the ss Liberty at the slow corner and the ff Liberty at the fast
corner, and connect VDD, VSS and VRET with a grid of your own: the
platform's grid reaches neither the macro's Metal4 straps nor a net named
VRET. Cross the straps with horizontal Metal5 stripes and bring VRET out as
a second power net. Put an antenna diode beside each of the macro's input
pins and each gate that a Q drives, because the abstract carries no antenna
values.

flow/ does exactly this for the March C- controller beside the macro, and
is the example to copy: rtl/havloop_bist.sv instantiates both, and
flow/config.mk names the views, the macro's place (flow/macro_place.tcl),
the grid (flow/pdn.tcl) and the diodes (flow/antenna_diodes.tcl) for the
stock OpenROAD flow. `make flow` runs it and prints the figures of the
flow's rows.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE subcircuits. `array.sp`, `array_path.sp`, `wires.sp`, `havloop_periphery.sp` and `havloop.sp` (the whole macro and the critical path) are generated by `circuits/generate.py`, `line_loads.csv` by `layout/line_loads.py` from the array's extraction, and `top_loads.csv` by `layout/top_loads.py` from the assembled macro's. |
| layout/ | One Magic script a drawn block with their shared drawing primitives, the assembly of the whole macro (`havloop.tcl`), the picture script, the layout-margin measurement and the line-load and strap-load measurements. |
| benches/ | ngspice decks, one for each bench. The measurements that they share with their tests are in `benches/measure/`, the typed-out presets and probes of the array in `benches/include/` (generated by `circuits/generate.py`), and beside them the starting guesses of the operating points (typed out by `benches/make_nodesets.py` from typical runs). `benches/model/` holds the model bench (block decks and the script that runs them, the model and the extracted array), `benches/bist/` the controller's testbench and reset test, and `benches/sweeps.toml` the full-pattern sweep, whose deck `benches/make_fullpattern.py` types out, and the mismatch run of the read access. Each drawn block has a bench of its own row, named after the block. |
| signoff/ | The sign-off configurations of the macro, of the assembled macro (`macro.toml`) and of each drawn block, the locked limits, the list of open items, and the crossings script with its configuration. |
| tests/ | Tests of the benches' measurements, of the layout margins, of the line-load measurement and of the starting-guess script on synthetic cases (`tests/cases/`), the planted faults (`tests/faults/`), and the sign-off script. |
| model/ | The timed SystemVerilog model of the macro and the testbench that times its read access. |
| rtl/ | The March C- self-test controller, and the top level that joins it to the macro for the flow. |
| flow/ | The stock OpenROAD flow's configuration for the controller beside the macro, its floorplan, power grid and antenna-diode scripts, and the script that runs it and reports its figures. |
| liberty/ | The characterisation of the extracted macro, its Liberty views at ss, tt and ff (generated, committed) with their summary, and the reader of CLK to Q that the model bench uses. |
| sweeps/ | The retention-floor and input-timing characterisations, outside CI. |
| doc/ | The datasheet, the design review table, the notes on design failures, the crossings, the sweeps, the datasheet's plots and their script (`doc/plots/`). |

## Benches

Each bench is an ngspice deck under `benches/` unless it is a command. The
times come from the sign-off run above and are each run's time from its deck
to its log (for the model bench, from its netlist to its last log, with two
ngspice runs side by side). The macro's configuration ran on seven cores,
the assembled macro's on two beside it, and the eight drawn blocks'
configurations one after another on the last (`tests/signoff.sh`), ten jobs
on eight cores.

| Bench | Circuit | Runs in CI | Time a run | Time in CI |
|---|---|---|---|---|
| pattern | whole assembled macro as one extraction, 8 cycles, rows 0, 5, 10 and 15, the first write from the flip-flops' reset | 5 | 364 to 410 s | 31.6 min |
| access | extracted array at the top level beside the extracted periphery and its straps, data and Q preset, two reads | 10 | 121 to 148 s | 21.8 min |
| disturb | one row and the rule cells through the macro's switch, first read after a release, two full receivers | 200 | 4.6 to 9.4 s | 19.0 min |
| wake | critical-path netlist with the straps, sleep race, sleep, release 0.5 ns before the read | 10 | 76 to 98 s | 14.4 min |
| retention | extracted array, power switch and the line holds, all ones then all zeros | 16 | 35 to 47 s | 10.5 min |
| decode | address path, every address written and read, cells as loads | 5 | 119 to 135 s | 10.4 min |
| write | one column with its drivers, preset to 0, 1 written over 0 and 0 over 1 | 200 | 1.6 to 4.0 s | 7.7 min |
| model | block decks, the model in Icarus, the extracted array's read access and the Liberty view of the corner (command) | 5 | 74 to 86 s, two runs side by side | 6.7 min |
| power | critical-path netlist with the straps, 8 cycles alternating write and read | 1 | 196 s | 3.3 min |
| hold | one cell on VRET, butterfly at DC | 240 | 0.5 to 1.1 s | 2.5 min |
| standby | whole macro from its leaves with the straps, clock stopped, 200 us awake then 200 us asleep | 2 | 45 to 48 s | 1.5 min |
| flow | the controller beside the macro through the stock OpenROAD flow, then OpenSTA at both corners (command) | 1 | 86 s | 1.4 min |
| idle | four columns with their receivers, unread for 1 ms | 5 | 8.4 to 10.2 s | 0.8 min |
| bist | testbench and reset test of the controller in Icarus (command) | 1 | 0.6 s | 0.0 min |
| planted faults | output latch (access bench at tt, model bench at tt), retention phase, March direction | 4 | | 108 s of wall time |
| macro (signoff/macro.toml) | whole assembled macro as one extraction: two writes, two reads, one cycle asleep with a write presented, the read after the wake; with its DRC, LVS, LEF and one planted fault | 3 | 259 to 304 s | 716 s and 19 CPU-minutes on two cores, with data_hold |
| data_hold (signoff/macro.toml, command) | whole assembled macro as one extraction: three writes whose D turns at the holds of the committed Liberty view of the corner | 3 | 135 to 168 s | in the macro's 716 s |
| drawn blocks' configurations | DRC, LVS and extraction of each block, and its row (array_read, wordline_driver, row_decoder, write_driver, read_receiver, input_latch, switch_wake, control_timing) at 3 corners | 8 configurations, 24 runs | 16 to 260 s a configuration | 745 CPU-s (12 CPU-minutes) on one core |

The whole `.ci/run` of 87fdc2b took 22 minutes 9 s (1,326 s in its own
count) and 154 CPU-minutes of user and system time (152 min 56 s and 1 min
25 s), within the 30 minutes and the 180 CPU-minutes that CI has. Of that,
the sign-off of every configuration took 1,268 s and 9,194 CPU-s (153
CPU-minutes): the macro's configuration 7,326 CPU-s (122 CPU-minutes, its
rows 1,159 s and its planted faults 108 s of wall time), the assembled
macro's 1,119 CPU-s and the eight drawn blocks' 745 CPU-s beside it. The
machine was faster than that of the run of 52b1ebb, which took 27 minutes
59 s and 189 CPU-minutes without the data_hold bench: every unchanged bench
took 0.66 to 0.89 of its time there (see the open items). To scale these
figures to another machine, compare the benches that did not change: hold
took 240 runs of 0.5 to 1.1 s (2.5 minutes) and the bist bench under 1 s.
On a machine of 2 cores the macro's configuration gets one core and the
others share the other.

No bench needs more than the default 30 minutes. In the same run
`tests/measures.sh` fed every bench's measurement with synthetic waveforms
of known answer (85 cases), `tests/margins.sh` fed the layout-margin
measurement with drawn cases, and `tests/line_loads_test.py` fed the
line-load and strap-load measurements with small netlists (20). The model's
self-test (80), the tests of the model's access bench (16) and of the model
bench's measurement (24), of the flow's figures (32), of the sweeps'
measurements (38), of the starting-guess script (14), of the CPU figure (6),
of the Liberty views, their readers and the characterisation's measurements
and search (182), the controller's lint and the plot reader also ran and
passed.

## Open items

Everything that is not met is listed in `signoff/pending`, which CI prints.
Every row of the specification is met, and every configuration ends in
SIGNOFF PASS. Three items are open. The CPU budget of CI is not yet met
with margin: the run of 87fdc2b took 154 CPU-minutes against 180 and 22
minutes 9 s, on a machine that ran every unchanged bench in 0.66 to 0.89 of
its time in the run of 52b1ebb, which took 189 CPU-minutes with one bench
fewer, so at that machine's speed the run would be over the 180 again; the
record of its attempts is in
[doc/attempts/ci_cpu_budget.md](doc/attempts/ci_cpu_budget.md). The drawn
row decoder is 26 to 30 % slower than its schematic on its own row (0.554
against 0.427 ns at ss), over the 20 % that a drawn leaf may lose, although
its row meets its 10 ns limit with a wide margin; its three recorded
attempts are in
[doc/attempts/decoder_drawn_delay.md](doc/attempts/decoder_drawn_delay.md).
The timed model still checks every input against a setup and hold of
0.1 ns, while the Liberty views of the extracted macro need up to 0.216 ns
of hold on D, 0.141 ns on A and WE, and a SLEEP rise 0.657 ns before the
edge at ss; the datasheet and the Liberty views give the searched figures.
