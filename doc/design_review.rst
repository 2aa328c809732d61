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
       flip, S at least 283 mV from its trip point.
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
       Closed: VDDA droop 46.7 mV worst.
   * - 5
     - The 34-cycle whole-macro pattern takes 35 to 140 minutes a corner.
     - serious
     - Pattern cut to 8 cycles. Access, wake and power run on the
       critical-path netlist. Every bench is timed at tt.
     - bench timing table of the README. Closed: CI took 42 minutes on
       8 cores.
   * - 6
     - The planted fault "one finger in the read wordline driver" moves no
       figure past its limit.
     - serious
     - Fault replaced by an output latch enabled on the low phase.
     - open: the fault is planted with the model.
   * - 7
     - A retention switch driven from the wrong phase leaves VDDA floating,
       and the retention current row still passes.
     - serious
     - The retention bench prints VDDA's drop below VRET, held by the
       project row retention_rail (at most 20 mV at every corner).
     - retention bench, row retention_rail (1.46 mV worst). The planted
       fault is open.
   * - 8
     - Retention current at ff, 85 C reaches 370 to 390 nA once held
       bitlines and the wide inverter-2 PMOS are counted.
     - major
     - The bench presets all ones and all zeros and reports the worse. Every
       n-well is on VDD and leaking devices keep minimum length.
     - retention bench at ff. Closed: 326.9 nA, 348.1 nA at VDD 1.08 V.
   * - 9
     - SLEEP falling late in the low phase pushes the first read a period
       later, to 31.5 ns.
     - major
     - The latched release starts a low phase, VDDA settles within 5 ns and
       the first read is at the next rising edge.
     - wake bench at the worst legal phase. Closed: 2.29 ns worst.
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
     - open: the March C- controller is not built yet.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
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
   * - 13
     - Rows 0, 5, 10 and 15 have A[3:2] equal to A[1:0], so the pattern
       cannot see a decoder that ignores half of the address.
     - major
     - Project row decode_select: every address is written and read on the
       address path with cells as loads, and only the addressed row's
       wordline pair may be active.
     - decode bench at every corner, and the synthetic case
       decode_upper_aliased of its measurement.
   * - 14
     - Retention current is checked only at VDD 1.32 V, where the PMOS
       back-bias is largest (0.57 V). At 1.08 V it is only 0.33 V. Hold
       margin at fs is never run at 1.32 V.
     - major
     - Project rows retention_current_low_vdd (ff, 85 C, VDD 1.08 V) and
       hold_snm_high_vdd (fs, VDD 1.32 V). The back-bias range is 0.33 to
       0.57 V.
     - retention and hold benches under those rows.
