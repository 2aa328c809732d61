Design review
=============

The plan was reviewed before any circuit was designed. Each finding below is a
case that breaks the plan, with its severity, the fix that the design carries
and the bench or run that covers it. A second set of cases, found later by
reading the plan and the specification, follows in the same form. "Open" means
that the covering run has not yet passed at every corner that it needs.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Read of 1 with RBL at 0 V at fs, 1.08 V, 85 C: RBL drags Q down, S
       follows through the feedback gate and the cell flips.
     - serious
     - Cell sized in currents: Q stays 0.2 V on its side of inverter 1's trip
       point with RBL at the opposite rail. Inverter-2 PMOS about 4.5 times
       the read NMOS, read gate at minimum width.
     - disturb bench, row read_disturb (40 samples, 5 corners). Closed: no
       flip, S at least 262.6 mV from its trip point in the first read of 1
       after a wake, and 217.9 mV in the rule cell that reads 0 onto RBL at
       VDD.
   * - 2
     - CLKD delayed both edges, so the data latches stayed open after the
       rising edge and took the next word from a flip-flop launched on the
       same edge.
     - serious
     - CLKD is CLK OR a replica-delayed CLK. The data latches close with the
       address latches and open after every write wordline has fallen.
     - pattern bench, whose inputs come from kit flip-flops on the bench
       clock. Closed: 0 errors at every corner, after the data-latch clock
       was mended (see Design failures).
   * - 3
     - SLEEP raised 0.1 ns after CLK fell forced WBL low under a still-open
       write wordline, so the word just written became 0.
     - serious
     - SLEEP is latched on CLKD, so the switch, the clamps, the WBL forcing
       and the RBL hold act only after every wordline has closed.
     - wake bench (write 0xFFFF, SLEEP 0.1 ns after CLK falls, sleep, wake,
       read). Closed: the word read back at every corner.
   * - 4
     - A read of 0xFFFF after 0x0000 charges 16 RBLs from VDDA and sags it
       to about 0.5 V.
     - major
     - Active switch of about 0.5 kOhm and about 3.5 pF of MOS decoupling on
       VDDA, for at most 0.1 V of droop.
     - disturb bench (a whole row through the switch), access bench.
       Closed: VDDA droop 46.7 mV worst in the landed run. The disturb bench
       now reads 0xFFFF while VDDA is still rising from VRET, so its droop
       figure (up to 459 mV below VDD) includes the recovery.
   * - 5
     - The 34-cycle whole-macro pattern takes 35 to 140 minutes a corner.
     - serious
     - Pattern cut to 8 cycles. Access, wake and power run on the
       critical-path netlist. Every bench is timed at tt.
     - bench timing table of the README. Closed: CI took 27 minutes 51 s on
       8 cores (see 15 and 20 for the CPU budget).
   * - 6
     - The planted fault "one finger in the read wordline driver" moves no
       figure past its limit.
     - serious
     - Fault replaced by an output latch enabled on the low phase.
     - faults output_latch_phase_access and output_latch_phase_model, one
       patch each on the one-corner rows read_access_tt and model_access_tt.
       Closed: in the run of 1ca8aba the row read_access_tt failed at 20 ns
       (every bit missing) and model_access_tt at 10.46 ns.
   * - 7
     - A retention switch driven from the wrong phase leaves VDDA floating,
       and the retention current row still passes.
     - serious
     - The retention bench prints VDDA's drop below VRET, held by the
       project row retention_rail (at most 20 mV at every corner).
     - retention bench, row retention_rail at every corner. The planted
       fault retention_phase (the retention gate takes the sleep complement)
       is caught by the one-corner project row retention_rail_tt (655 mV
       drop at tt in a run on a patched copy).
   * - 8
     - Retention current at ff, 85 C reaches 370 to 390 nA once held
       bitlines and the wide inverter-2 PMOS are counted.
     - major
     - The bench presets all ones and all zeros and reports the worse. Every
       n-well is on VDD and leaking devices keep minimum length.
     - retention bench at ff. Closed: 281.3 nA, and 302.5 nA at VDD 1.08 V,
       on the extracted array.
   * - 9
     - SLEEP falling late in the low phase pushes the first read a period
       later, to 31.5 ns.
     - major
     - The latched release starts a low phase, VDDA settles within 5 ns and
       the first read is at the next rising edge.
     - wake bench at the worst legal phase. Closed: 2.28 ns worst.
   * - 10
     - A 180 mV nominal hold margin leaves about 90 mV for the worst of 40
       samples.
     - major
     - 200 mV nominal at sf and fs, inverters wider than minimum.
     - hold bench, 40 samples at 5 corners. Closed: 253.5 mV worst.
   * - 11
     - A descending March element stepped ascending escapes a bench of
       stuck-at faults alone.
     - major
     - The logic bench injects coupling faults with the aggressor above and
       below the victim.
     - bench of the March C- controller, row bist_bench, and the fault
       march_direction. Closed: in the run of 1ca8aba the clean controller
       had 0 wrong verdicts in 27 cases and the planted fault let two
       coupling faults escape, which failed bist_bench.

Cases of the second reading
---------------------------

These cases were found by the project itself and are numbered R1 to R3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SLEEP may fall just before a rising edge, and that edge reads the
       array before VDDA has recovered from the retention rail.
     - major
     - The read enable needs the latched SLEEP low, so a read can never start
       before the switch releases. Simulation found that the first read is
       correct and no cell flips for SLEEP falling as little as 0.03 to
       0.07 ns before the edge (tt, ss at -20 C, fs at 85 C). The port timing
       asks for 0.5 ns.
     - wake bench, which releases SLEEP exactly 0.5 ns before the read edge
       and reads 0xFFFF onto bitlines held low.
   * - R2
     - Rows 0, 5, 10 and 15 have A[3:2] equal to A[1:0], so the pattern
       cannot see a decoder that ignores half of the address.
     - major
     - Project row decode_select: every address is written and read on the
       address path with cells as loads, and only the addressed row's
       wordline pair may be active.
     - decode bench at every corner, and the synthetic case
       decode_upper_aliased of its measurement.
   * - R3
     - Retention current is checked only at VDD 1.32 V, where the PMOS
       back-bias is largest (0.57 V). At 1.08 V it is only 0.33 V. Hold
       margin at fs is never run at 1.32 V.
     - major
     - Project rows retention_current_low_vdd (ff, 85 C, VDD 1.08 V) and
       hold_snm_high_vdd (fs, VDD 1.32 V). The back-bias range is 0.33 to
       0.57 V.
     - retention and hold benches under those rows.

Review of the first landed macro
--------------------------------

The landed netlists and benches were read, and each case below was run on
scratch decks built from the landed blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - An unread column floats while the macro is awake. Its RBL settles
       where the leakage of ones and zeros balances (0.68 V within about
       7 us at ff, 85 C) and the receiver's bitline inverter draws up to
       20.6 uA, about 0.33 mA over 16 columns.
     - serious
     - RBL is held low outside a read by an NMOS on CLKDB in every receiver.
       CLKDB falls at the rising edge of CLK and rises only after the
       replica of the wordline path has fallen, which now has two slow
       stages so that the hold turns on after the far read wordline has
       closed.
     - idle bench, project row idle_receiver (at most 0.1 uA a column, every
       corner). Closed: 0.0122 uA worst (ff), RBL 0.05 mV.
   * - 13
     - The first read after a wake reaches the array with VDDA still near
       VRET, and no mismatch sample of the disturb row sees it.
     - major
     - The disturb bench reads 0xFFFF as the first read after a release at
       the 0.5 ns SLEEP lead, with VDDA rising from VRET through the macro's
       own switch.
     - disturb bench, row read_disturb (40 samples, 5 corners). Closed: no
       flip, S at least 262.6 mV from its trip point in that read.
   * - 14
     - Retention current without mismatch was 326.9 nA, and five mismatch
       samples drew up to 395.7 nA against 400 nA.
     - major
     - The write and read NMOS of the cell are 0.2 um wide, where SG13G2's
       narrow-width effect gives the least leakage (see Design failures).
     - retention bench, project row retention_current_mismatch (ff, 5
       samples). Closed: 329.2 nA in the worst sample, on the extracted
       array.
   * - 15
     - CI took 42 minutes and 323 CPU-minutes before the layout was added.
     - major
     - Lighter disturb netlist, retention on the array with the switch and
       the line holds, access on two reads with preset data, KLU and trimmed
       transients in the long benches, and faults aimed at one-corner rows.
     - bench table of the README, .ci/run time and the CPU line of
       tests/signoff.sh. Open, as finding 25: with every block drawn,
       `.ci/run` took 24 minutes 26 s and 169 CPU-minutes in the run of
       a3e679f and 26 minutes 55 s and 185 CPU-minutes in the run of
       690bd96, against 30 minutes and 180 CPU-minutes.
   * - 16
     - A must-fail case of the measurement tests passed on any error line.
     - minor
     - Each must-fail case names the figures that must be absent, and
       tests/measures.sh fails the case if any of them is printed. This
       found three measurements that printed figures from partial inputs.
     - tests/measures.sh. Closed: 72 cases pass.

Review of the plan for the drawn array
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The access bench instantiated the critical-path top level, which no
       layout key reaches, so read access would have stayed a schematic
       figure.
     - serious
     - The access bench instantiates the array at its top level beside the
       periphery (havloop_periphery), presets the data by .ic and simulates
       two reads. The whole-macro top level lost the estimated wire loads,
       and the critical-path netlist keeps them.
     - access bench, row read_access at 5 corners and both temperatures on
       the extracted array. Closed: 2.45 ns worst (ss, -20 C).
   * - 18
     - Hierarchical .ic and probe names built at run time do not reach the
       extracted array, and the retention runs would fail.
     - serious
     - The retention bench instantiates the array at its top level. Its
       .ic presets and one follower for every storage node are typed out by
       circuits/generate.py into benches/include/.
     - retention bench at ff with the layout key, run before the change
       landed (281.3 nA, 0 flips).
   * - 19
     - A late output printed an Error line and no figure, which counts as a
       crash and not as a caught fault.
     - serious
     - Each bit is timed up to the next rising edge. A bit still wrong there
       counts as missing and takes the whole window as its delay, and a bit
       that settles after CLK falls counts as late.
     - access measurement cases access_late_bit (10.3 ns) and
       access_bit_never_rises, and the planted output-latch fault, which the
       row read_access_tt fails at 20 ns (every bit missing). Closed.
   * - 20
     - With the layout, the model and the controller, the main batch would
       reach about 199 CPU-minutes, past 30 minutes on 8 cores.
     - serious
     - As for 15, and the disturb bench reads one row only. Each circuit
       fault aims at a one-corner project row (retention_rail_tt,
       read_access_tt, model_access_tt), and the model bench runs the
       extracted array beside its block decks.
     - bench table of the README, .ci/run time. Open, as for 15.
   * - 21
     - A keeper on RBL would return the previous word for a read that selects
       no row, so March C- would miss a dead row.
     - serious
     - RBL is held low outside a read, so such a read returns 0.
     - idle and pattern benches, the model's self-test (a read of an address
       that selects no row returns 0), and the controller's testbench, whose
       address-decoder cases (an address that reaches no word, two addresses
       that reach one word) are caught. Closed.

Review of the model, the controller and the flow
------------------------------------------------

These cases were found by the project itself and are numbered M1 to M5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model with one access delay for every bit gets the read of 0
       wrong: with RBL held low outside a read, a bit read as 0 passes as
       soon as the output latch opens and does not wait for the wordline.
     - major
     - The model times a bit read as 1 through T_CLK_WL + T_WL_RBL + T_RBL_Q
       and a bit read as 0 through T_CLK_REN + T_REN_Q, and the model bench
       measures both paths on their own blocks.
     - model bench, row model_agreement at every corner (worse of the reads
       of 0 and 1).
   * - M2
     - With the output latch on the low phase, Q is already low when a read
       of 0 starts, so the read-enable-to-Q delay has no crossing and the
       model bench stops instead of showing the fault.
     - major
     - A bit that already sits at its value when the read enable rises has
       a delay of 0, and only that path may be 0. A read whose transistor
       delay is 0 is left out of the agreement, and one read must count.
     - tests/model/bench_test.py (frontend_already_low,
       frontend_missing_fall), model access bench case enable_to_q_0, and the
       fault output_latch_phase_model (10.46 ns at tt).
   * - M3
     - Icarus reports a bad -P value and still builds with the default, so a
       lost block delay would time the model's placeholder.
     - major
     - The model's access bench has no defaults for the path delays and
       stops on a missing one, and the model bench fails on any error that
       iverilog prints.
     - tests/model/access_tb_test.sh (delay_unset, delay_garbled).
   * - M4
     - A descending March element stepped upwards still catches a coupling
       fault on bits that the checkerboard background inverts, so a planted
       direction fault could go unseen.
     - minor
     - The testbench holds coupling faults with aggressor and victim on odd
       bits as well, where the checkerboard keeps the solid polarity.
     - fault march_direction on row bist_bench (two coupling cases escape).
   * - M5
     - A synchronous reset leaves the controller's outputs unknown until the
       first clock edge in reset, so the macro sees an unknown WE at its
       first edge.
     - minor
     - Reset is held for several cycles, and every test writes the whole
       array before it reads, so that first edge loses nothing that is
       checked.
     - reset test, row bist_reset (outputs counted after release).

Review of the CPU budget
------------------------

These cases were found by the project itself and are numbered C1 and C2.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - An operating point with .ic lines that falls back to gmin stepping
       takes more than half of its run (246 of 385 s in an access run at tt,
       85 C), so the access, wake, retention, write, disturb and model
       benches could not fit the CPU budget however their transients were
       cut.
     - major
     - Starting guesses for every node that the .ic lines leave free, typed
       out by benches/make_nodesets.py from each deck's typical run; the
       stored data stay fixed by .ic lines.
     - tests/nodesets_test.py and the logs of the sign-off runs: none of the
       access, wake, retention and write runs and none of the model bench's
       frontend, column and access decks used gmin stepping in the run of
       cbb4ed6 (the model bench's 3-second write deck still does). The
       disturb bench, whose hand-typed guesses covered the switch and the
       control only, still did in 86 of its 200 runs there; with typed-out
       guesses none of them did in the run of 1ca8aba. Closed.
   * - C2
     - Longer time steps would understate read access: at ss and -20 C it
       read 2.4394 ns with steps of at most 1 ns against 2.4547 ns at 0.1 ns
       and 2.4627 ns at 0.05 ns.
     - minor
     - The access bench keeps steps of at most 0.1 ns, and the datasheet
       gives the figure's step dependence (about 10 ps at ss).
     - access bench, row read_access; the step trial is in the design
       failures.

Review of the landed macro and of the plan for the drawn periphery
------------------------------------------------------------------

The landed macro was run in a clean clone, read, and measured on scratch
decks, and the plan for the drawn periphery and the assembled macro was then
reviewed against it. The numbers follow those of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Once the receiver and the switch are drawn, the benches simulate the
       extraction of their unpatched layouts, so the output-latch and
       retention-phase patches, which edit only the schematics, either stop
       the run on a mismatched extraction or plant nothing.
     - serious
     - Each circuit patch plants the same slip in the block's layout script,
       and its fault entries rebuild the layouts (build = "make layout").
     - faults retention_phase, output_latch_phase_access and
       output_latch_phase_model. Closed: with every periphery block drawn
       and extracted, the three entries were first run on their own, and
       the patched copies failed read_access_tt at 20.0 ns (every bit
       missing), model_access_tt at 10.54 ns and retention_rail_tt at
       655 mV. In each case the patched layout matched the patched
       schematic in LVS.
   * - 23
     - The array's Metal1 rails at odd row boundaries and its strap stubs are
       VDDA. A row-side leaf whose VDD rail continues them, or a column-side
       VDD shape on a stub, joins VDD to VDDA past the switch, and in sleep
       VRET to VDD. Each leaf's own LVS passes.
     - serious
     - The wordline driver's VDD rail stops at least one Metal1 space short
       of its array edge, VSS rails continue the array's even rails, and the
       column-side leaves keep every VDD shape inside their 3.5 um.
     - signoff/macro.toml, lvs. Closed: the assembled macro (layout/havloop.tcl)
       matches circuits/havloop.sp with VDDA a net of its own, and a short
       drawn from a VDDA stub to a VDD stub in a scratch copy of its GDS
       made that LVS fail with VDD holding the cells' PMOS. Before the
       assembly, scratch assemblies of the row side, the switch and the
       column side against the array had passed the kit's DRC with VDD
       apart from VDDA. doc/row_edge.png, doc/column_edge.png and
       doc/macro.png show the edges and the whole macro.
   * - 24
     - A Liberty view cannot be typed in CI from benches that share no
       results, and kind analog has no Liberty check, so OpenSTA reading the
       file would be the only proof of the view.
     - serious
     - A characterisation target on the extracted macro writes the .lib
       files, which are committed with their generator, and a row compares
       each corner's CLK to Q in them with the transistors' access.
     - row liberty_clk_to_q (model bench at ss, tt and ff) and
       tests/liberty_test.py (OpenSTA reads every committed file with no
       warning). Closed: `make liberty` characterised the extracted
       assembled macro into liberty/havloop_{ss,tt,ff}.lib, and in the
       sign-off run of 52b1ebb their CLK to Q at one sg13g2_buf_1 input lay
       4.2, 5.5 and 6.9 % above the transistors' read access at ss, tt and
       ff.
   * - 25
     - A standby bench at five corners, seven leaf configurations one after
       another, an extracted periphery in every bench and a fully extracted
       macro sequence would take about 200 CPU-minutes and over 40 minutes.
     - serious
     - The configurations run side by side under one count of cores
       (tests/signoff.sh), and the standby bench runs awake and asleep in one
       run at tt and ff only.
     - Open: in the run of a3e679f `.ci/run` took 24 minutes 26 s and
       169 CPU-minutes on 8 cores (the macro's configuration 153
       CPU-minutes on seven cores, the eight drawn blocks' configurations
       15 CPU-minutes on the eighth), and in the last run, of 690bd96 with
       the same decks, 26 minutes 55 s and 185 CPU-minutes, and of 8cbc166
       29 minutes 7 s and 203 CPU-minutes. With the assembled macro's
       configuration and the flow beside the macro added, the run of
       52b1ebb took 27 minutes 59 s and 189 CPU-minutes, over the 180, and
       the run of 87fdc2b, with a bench of the Liberty views' hold added,
       22 minutes 9 s and 154 CPU-minutes on a machine that ran the
       unchanged hold bench in two thirds of the time (pending row
       ci_cpu_budget). The README's bench table gives each
       bench's time.
   * - 26
     - The stock power grid reaches neither a macro's Metal4 pins nor a net
       named VRET, and the flow's figures would report a clean placement
       with the macro's supplies open.
     - serious
     - The macro's supply pins become upright Metal4 straps, the flow gets a
       PDN script of its own with VRET as a second power net, and a row
       counts macro supply pins off the grid.
     - the flow's command bench, rows bist_route, bist_setup_slow,
       bist_hold_slow, bist_setup_fast, bist_hold_fast and
       macro_supply_grid. Closed: flow/pdn.tcl crosses the macro's five
       Metal4 straps with Metal5 stripes and brings VRET to a pin of its
       own, and flow/supply_pins.py counts the strap shapes that no via of
       the routed grid lands on (0 in the sign-off run of 52b1ebb, tested
       on DEF cases with one and several shapes off the grid).
       flow/antenna_diodes.tcl puts a diode beside every macro input and
       every gate that a Q drives before global routing.
   * - 27
     - The wake and power benches ran on the critical-path netlist with
       estimated line loads 2 to 3 times below the extraction, so the first
       read after a wake, the slowest read of the macro, read optimistic.
     - major
     - The critical-path netlist takes each line's wiring capacitance from
       the extraction of the drawn array (layout/line_loads.py into
       circuits/line_loads.csv, checked against a fresh extraction in CI),
       and the read access also runs over 5 mismatch samples at ss
       (make montecarlo).
     - wake bench, row wake_up. Closed: on the extracted line loads and the
       drawn periphery the first read after a wake takes 3.47 ns at ss,
       -20 C (2.26 ns on the estimates); the read access over 5 mismatch
       samples at ss reached 2.74 ns against 2.56 ns nominal.

Review of the assembled macro and its views
-------------------------------------------

The assembled macro, its benches and its views were read and run on scratch
decks before they were signed off. These cases are numbered V1 to V5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The benches that build the macro from its leaves simulate each leaf
       extracted, but none of the straps between them, which only the
       assembled layout holds: 18.8 fF on SLEEPL, 10.3 fF on WEL, 9.7 fF on
       REN and 7 to 10 fF on each latched address line. On the whole
       extracted macro the read after a wake was 12 % slower at tt than on
       the leaves (1.132 against 1.008 ns).
     - major
     - layout/top_loads.py measures each strap as the assembled macro's
       extraction less its leaves' (circuits/top_loads.csv), and the
       access, standby, wake, power and model decks load the periphery with
       it; the pattern bench and the macro bench simulate the whole
       extracted macro.
     - check-generated (a fresh extraction in CI), tests/line_loads_test.py,
       and the access, wake and power rows. Scratch runs: the read access at
       ss, -20 C moved from 2.557 to 2.639 ns, the wake-up from 3.466 to
       3.540 ns, the supply power at tt from 73.5 to 77.0 uW. The decode,
       disturb, idle, retention and write benches build only part of the
       periphery and carry none of the straps.
   * - V2
     - Every join that the assembly makes into a leaf with no exit for it (Q
       across the data latch, D of the upside-down A and WE latches, the
       control's clocks on its drain strips) passes each leaf's own checks
       whether it lands on the right net or not.
     - major
     - The assembled macro's LVS against circuits/havloop.sp and every leaf
       schematic; a planted slip in the top level must fail it.
     - signoff/macro.toml, lvs (3,941 devices and 42 ports match), and its
       fault hold_strap: the receivers' hold line drawn to CLKD in place of
       CLKDB failed lvs (and drc, on a via pad left too small).
   * - V3
     - The datasheet's setup and hold of 0.1 ns, and the model's T_SETUP and
       T_HOLD, came from a search on the schematic before the periphery was
       drawn. On the extracted assembled macro at ss, D needs 0.216 ns of
       hold, A and WE 0.141 ns, and SLEEP must rise 0.657 ns before the
       edge that it blocks.
     - major
     - The Liberty views carry the searched figures, so a chip's timing
       holds them, and the datasheet's timing table takes them with margin
       (hold 0.15 and 0.25 ns, SLEEP setup 0.7 ns).
     - liberty/summary.md (make liberty, outside CI). Open for the timed
       model, which still checks 0.1 ns (signoff/pending,
       model_input_timing).
   * - V4
     - The flow times the macro's ss view (-20 C) beside standard cells at
       125 C and its ff view (85 C) beside cells at -40 C, because the kit's
       cell corners and the macro's differ. The macro reads faster at ff
       and -20 C than at ff and 85 C, so the fast corner's CLK to Q in the
       view is longer than a cold macro's, which is optimistic for hold
       paths that start at Q.
     - minor
     - The macro's read access varies little with temperature at ff (0.840
       ns at -20 C against 0.856 ns at 85 C on the access bench, 17 ps), and
       the fast corner's hold slack of 0.110 ns (run of 87fdc2b) is several
       times that difference. A cold ff view is not built.
     - access bench at ff and both temperatures; the flow's row
       bist_hold_fast.
   * - V5
     - At ss, D rising at the slow view's 0.150 ns hold was written: its search
       moved the address too.
     - major
     - One input moving per search; closing runs at final offsets.
     - row liberty_data_hold.
