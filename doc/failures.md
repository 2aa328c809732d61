# Design failures

Each entry gives what failed, in which run, its cause and the fix.

## Data latches took the next word (pattern bench, tt)

The first whole-macro pattern at tt read 24 wrong bits. Rows 0 and 10 read
0xFFFF. Each write had stored the data of the following cycle, because the
bench's flip-flops launch the next word on the same rising edge. CLKD was the
OR of the buffered clock and its replica, with a weak pull-down in the NOR, so
it rose about 0.3 ns after CLK, while the flip-flop output moved about 0.2 ns
after it. The data latches were still open when the next word arrived.

The NOR of control now takes the CLK pin itself, with a pull-down four times
stronger, so the data latches close within two stages of the edge, as the
address latches do.

## Read of 1 came too close to the trip point (disturb bench, fs)

With a 0.7 um pull-up in inverter 2 (4.7 times the read NMOS), Q stayed only
166 mV above inverter 1's trip point in the worst of 40 samples at fs, with
RBL held at 0 V and the read gate on. The rule asks for 200 mV. The read NMOS
and PMOS together sink more than the pull-up sources once mismatch weakens it.
The pull-up is now 1.0 um, and the worst sample sits 309 mV above the trip
point.

## Stored 1 leaked too much at VDD 1.08 V (cell leakage check, ff, 85 C)

With a 0.3 um PMOS in inverter 1, a cell storing 1 drew 1.58 nA from the
0.75 V rail at VDD 1.08 V, over the 1.45 nA share of a cell. The n-well sits on
VDD, so at 1.08 V the PMOS is back-biased by only 0.33 V. The PMOS is now at
minimum width, which gives 1.40 nA. Its matching did not measurably change
the hold margin.

## Read and write wordline pairs were 40 ps apart (access bench, tt)

RWLB went through one more inverter than RWL, so the pair opened about 40 ps
apart against the 20 ps target, and the write pair by 43 ps. An always-on
transmission gate now stands in for the extra inverter ahead of RWL and WWL,
and the middle inverter of the complement path is skewed high, so both edges
of both pairs match within 11 ps at every corner tried. The replica of the
write wordline in control got the same gate, so the data latches still open
after the real wordline has fallen.

## No operating point at ss, -20 C (access bench)

The critical-path netlist found no operating point at ss and -20 C. Gmin
stepping, source stepping and the transient fallback all failed, with NaN on
many nodes. The supplies now ramp from 0 V over 1 ns while the input
flip-flops are held in reset until 2 ns, so the transient starts from a
trivial operating point. The access bench has since moved to DC supplies with
the 1 TOhm shunt of the disturb bench and `.ic` presets on the array, and it
converges at ss and -20 C.

## NMOS decoupling leaked from the retention rail (retention check, ff, 85 C)

Four 10 um by 10 um NMOS gates on VDDA drew 71 nA of gate leakage from VRET
at ff, 85 C and 0.75 V, against about 30 nA for the switch and the clamps.
The decoupling is now seven PMOS (20 um wide, 2 um long, gate on VSS, well on
VDD), about 3.7 pF, which leak about 11 nA. The 2 um fingers keep the channel
time constant near 65 ps, where 10 um fingers gave about 1.6 ns.

## Preset cells flipped before the retention run started (retention bench)

With `.nodeset` presets the operating point lost them under source and gmin
stepping, and every cell flipped. `.ic` on 512 nodes of two macros made each
iteration of the operating point take about 0.7 s. The bench now runs one
macro at a time, with `.ic` only on the node of each cell that sits at
ground.

## Wake bench found no operating point at ss, -20 C (sign-off run)

The first whole sign-off run failed the wake-up row at ss and -20 C with
"Transient op failed, timestep too small", and the disturb bench failed the
same way at ss in every sample. The wake bench now ramps its supplies from
0 V while its flip-flops are held in reset, as the access bench does, and
writes both rows before it reads them instead of presetting them. The disturb
bench keeps its DC trip-point runs and adds a 1 TOhm shunt from every node
to ground, which lets gmin stepping converge and adds 1 pA a volt. The wake
bench has since returned to DC supplies with the same shunt, and presets
rows 0 and 15 by `.ic` on S and SB, which converges at every corner and
saves two cycles.

## Wake read could be timed against a stale Q (wake bench)

The wake bench first read row 0 in whatever state power-up had left it, and
timed the first rise of each Q after the wake edge. Where power-up left row 0
at ones, Q was already high and no rise was found. The bench now reads
row 0, preset to 0x0000, before the sleep, so every Q is low when the wake
read starts.

## Retention current near its limit over mismatch (retention bench, ff, 85 C)

Five mismatch samples of the landed cell drew 375.7 to 395.7 nA from the
retention rail against the 400 nA limit, because each cell's leakage grows on
average with its threshold spread. A stored 1 leaked through four paths, and
three of them were NMOS at 0.15 um. SG13G2's narrow-width effect makes a
0.15 um NMOS leak 0.40 nA at ff, 85 C and 0.75 V, against 0.32 nA at 0.2 um.
The write and read NMOS are now 0.2 um wide. The read NMOS pulls Q no harder
than before (the static rule margin moved by less than 3 mV), and the write
gate is a little stronger. The worst of five samples is now 329.2 nA on the
extracted array.

## Measurements printed figures from missing waveforms (measurement tests)

Once every must-fail case had to show that its figure is absent, the pattern,
decode and power measurements failed their own missing-waveform cases. Each
printed an error and then a figure built from the waveforms that were there,
so a run with a missing output could still be judged on a partial count. The
three measurements now check every waveform first and print no figure when
one is missing.

## RBL hold turned on under an open read wordline (access bench, ff and ss)

The first RBL hold took CLKDB as it was. CLKDB rises after the replica of
the write wordline path has fallen, but the read wordline has one stage more
(the read enable), so the hold turned on 80 to 180 ps before RWL had fallen
to 10 % (ff at 85 C, ss at -20 C) and fought the last cell still driving its
bitline. Two slow stages in the replica now delay only the fall of CLKR, so
CLKDB rises after the far read wordline has closed. The data latches open
correspondingly later, well inside the low phase.

## Disturb runs spent their time in operating points (disturb bench)

The lighter disturb bench first spent about 24 s of each run in source
stepping, because the cross-coupled gates of the power switch had no start
state, and its three trip-point operating points each needed gmin stepping.
The bench now starts its operating point asleep with the clock low by
`.nodeset`, and finds the trip points in one sweep of the retention rail
that starts each point from the last.

## Access runs took about 5 minutes (access bench)

With the array at the deck's top level and three reads, each access run took
about 295 s at tt, and the row runs at 10 corners and temperatures. The first
of the three reads only set Q to 0, so it was replaced by an `.ic` on the
output latches, and KLU cut each iteration by about a third. A run now takes
about 3 minutes, almost all of it in the transient. The operating point falls
back to gmin stepping on a singular PSP noise node, but it takes only about
7 s, and start states for the switch and the control by `.nodeset` saved
about 5 %, so they were not kept.

## Disturb run ended before its last receiver sample (disturb bench, ss and fs)

In the shortened disturb run, the slower clock buffer at ss and fs moved the
second read edge so far that the run ended before the receivers of row B
were sampled. Row B's receivers are now sampled 8.5 ns after the edge, and a
run that ends before that sample fails instead of reporting a figure.

## Disturb runs spent most of their time on a read that stresses no cell (disturb bench)

Row B was read as 0x0000 at the second edge, onto bitlines that the hold had
already taken low, and the run went on to 32.6 ns for it. That read took
about 60 % of each run but moved no storage node toward its trip point,
because a read of 0 never meets a high RBL in the macro. The read of 0 onto a
high RBL is held by row C, whose read gates stay on against RBL at VDD for the
whole run. Row B is gone, and the run ends 2 ns after row A's wordline
closes, at 15.5 ns, which cut a run from about 15 s to about 6 s at tt.

## A coarser print step stopped the pattern at ss (pattern bench)

The pattern bench prints every 0.1 ns, which also caps ngspice's step, so
1,820 of its 3,241 time points at tt are forced. With 0.5 ns the run took
332 s against 454 s at tt with the same figures, but at ss it stopped at
4.35 ns with "timestep too small" on the clock buffer, and the full-pattern
sweep stopped the same way. The pattern bench now prints every 0.2 ns, with
which ss ran (0 errors, 421 s against 468 s), and the full-pattern sweep
keeps 0.1 ns. The decode bench went from 0.5 to 1 ns (0 errors at ss and tt),
and the wake bench took 0.5 ns and ran at every corner at both temperatures
(2.2646 against 2.28 ns at ss, -20 C).

An `uic` start of the access bench, which would skip its operating point,
left the decoupling of VDDA to charge from 0 V and moved access at ss by
1.3 %, so it was not kept.

## A shorter sleep in the wake bench read an unsettled rail (wake bench)

Cutting the sleep from three cycles to one put the release 30 ns after the
sleep entry, when VDDA had not yet fallen to VRET at ss. The wake read then
started from a higher rail and came out faster (2.14 against 2.28 ns at ss,
-20 C), which is optimistic, so the bench keeps its three cycles asleep.

## The output-latch fault voided its runs instead of failing them (access bench, model bench)

With the output latch enabled on the low phase, Q follows RBL as soon as
CLK falls and returns to 0 once the hold pulls RBL low, so a read of 0 finds
Q already low and no crossing to time. In the access bench the measure that
found no crossing made sign-off void the run, which counts as a crash and
not as a caught fault; the bench now lists that measure in may_fail, and the
measurement counts the bit as missing with the whole window as its delay
(20 ns). In the model bench the read enable to Q delay came out as 0, which
the model's access bench refused. A delay of 0 is now allowed for that path
only, and the model's access rose to 10.46 ns at tt with the fault.

## One write sample found no operating point (write bench, ss, Monte Carlo)

In the 1,000-sample sweep of the write bench at ss, sample 272 stopped in its
operating point with "timestep too small", so it gives no figure. The other
999 met the limit (0.2932 ns worst). The cause was not found; the 40 samples
that CI runs are not affected. It is kept as a miss in the sweeps.

## Sign-off voided the full-pattern runs (full-pattern sweep)

The sweep's configuration did not list the settle measure in may_fail, as
the pattern bench does, and a bit that keeps its value from one read to the
next has no crossing to time. Every run was voided although it printed its
figures. The configuration now lists it, and the figures of that sweep were
read from the run logs.

## Operating points with .ic lines fell back to gmin stepping (access, wake, retention, write, disturb and model benches)

The first Newton solve of these operating points stopped on a singular
matrix at an internal node of a PSP transistor, or did not converge, and
ngspice went on to dynamic gmin stepping. With the .ic lines of the preset
data, gmin stepping took more than half of each run: 246 of 385 s in an
access run at tt, 85 C, and up to 190 s of a retention run with mismatch,
where the plain `op` of the same circuit took 11 s. Cause: started from
0 V, the latches, the switch and the flip-flops leave the first Newton solve
singular; in trials on the access deck, guesses for the periphery alone or
for the flip-flops alone still fell back, and only both together did not.
Fix: each of these decks includes starting guesses for every
node that its .ic lines leave free, typed out by benches/make_nodesets.py
from the operating point of its typical run (`make nodesets`). The access
run fell to 202 s with the same figures to 1 fs, and wake at ss, -20 C read
2.2646 ns as before. At ff the retention current read 281.3 against 280.8 nA:
the two operating points agree to 3 uV, and the difference comes from the
transient's averaged current. The stored data are still fixed by .ic lines:
guessing them with .nodeset lines instead lost row 0's zeros to gmin
stepping in a trial, so it was not kept. The disturb bench had guesses for
the switch and the control only, and in the sign-off run of cbb4ed6 86 of
its 200 runs (all 40 at ss) still fell back to gmin stepping, at about 19
against 12 s a run at ss; with guesses for every free node, none of the 40
runs at ss did, and the trip-point margins moved by less than 1 mV.

## Read access depends on the time step (access bench, ss)

At ss and -20 C the access time read 2.4394 ns with steps of at most 1 ns,
2.4424 ns at 0.2 ns, 2.4547 ns at 0.1 ns and 2.4627 ns at 0.05 ns, on the
same deck with starting guesses. At tt and 85 C steps of at most 1 ns moved
it by only 0.5 ps. Longer steps, which would have saved a fifth of the
transient, were therefore not taken, and the bench keeps its 0.1 ns. The
figure at ss carries about 10 ps (0.4 %) from the step, far inside the
5 ns limit; the model bench's transistor reference runs at 0.2 ns steps and
reads 12 ps lower than the access bench at that corner.

## The drawn input latch was 30 % slower than its schematic (input latch bench, ss)

The first drawn input latch passed D to Q in 0.232 ns at ss against 0.179 ns
on its schematic, over the 20 % that a drawn leaf may lose. Splitting the path
showed that the storage inverter's stage had grown most, from 78 to 113 ps:
XB carries 2.4 fF of drawn wiring, because it crosses the clock pair on
Metal3 and climbs to the output inverter above the core. A storage inverter
1.5 times as wide gave 23 %, and twice as wide (0.6 and 1.2 um) 17 %.

That latch had VSS rails at both edges, so it could not abut the read
receiver, whose lower edge is a VDD rail. With the output inverter moved
below the core, the core's VSS rail shared and a VDD rail at each edge, Q had
to climb past the core to the receiver's DL track, and the latch was 29 %
slower again (0.230 ns). The core is now drawn upside down, PMOS half at the
lower VDD rail, with the output inverter above its VSS rail and the top VDD
rail shared with the receiver. XB and Q are short again, and the drawn latch
takes 0.208 ns against 0.179 ns at ss (17 %), 13 % at tt and 10 % at ff.

## The read receiver missed its share of the read access (read receiver bench, ss)

On the far column of the drawn array, RBL rises from 10 to 90 % in about
1.6 ns at ss, and the receiver's 0.5 um bitline NMOS pulled Y down slowly
through it. The drawn receiver took 0.695 ns from RBL at half supply to Q for
the read of 1, and its schematic on the same extracted bitline 0.611 ns,
against the receiver's 0.6 ns share of the read access. The bitline NMOS is
now 1.0 um, which lowers the trip point toward the rising RBL and gives
0.540 ns drawn (0.478 ns on the schematic). RBL never falls during a read,
because it is held low between reads, so the read of 0 is now timed from the
read enable, which is what opens the latch onto a low RBL. The disturb
bench's copy of the receiver's bitline side and the array bench's receiver
loads follow the new width.

## The drawn row decoder was 2.8 times slower than its schematic (row decoder bench)

The eight predecoded lines are about 100 um of Metal3 each, with 14 to 38 fF
of wiring, and the first drawing drove them from single inverters and tapped
them with long Metal2 runs across the bus. Four parallel inverters on every
predecoded line and every address complement, interleaved lines and row gates
moved next to the lines brought the drawn decoder to 26 to 30 % slower than
its schematic. That is still over the 20 % that a drawn leaf may lose, and
doc/attempts/decoder_drawn_delay.md records the attempts.

## Mirrored rows left a pSD hole between them (abutment of the wordline drivers)

Magic writes the implants of each instance, and where two rows mirrored about
their shared VDD rail placed PMOS actives only 0.39 um apart, the two pSD
layers left a gap under 0.25 um2 between them, which pSD.l refuses. Neither
leaf's own DRC can see it. The drivers and the decoder now keep PMOS actives
across the rail at least 0.48 um apart.

## Two device sizes came out as one generated cell (control and power switch)

The kit's generator gave the same cell name to a PMOS of 1.0 um in two
fingers and one of 2.0 um in six, so the second call redrew the first, and
the layout held the wrong device (DRC and LVS failed). Both scripts now name
each generated cell after its size and keep it.

## The replica's margin stages slowed with their wiring (control bench)

With the replica's margin stages laid along the main 4 um channel of the
control, the drawn CLKD fell 34 to 37 % later than on the schematic. They now
sit in a short mirrored row under the VSS rail, and the drawn CLKD falls 17 to
21 % later than the schematic's, which is the safe side: the data latches open
later after the write wordline has fallen.

## Three leaves left a net with no way out (assembly of the macro)

The data latch was drawn with no track for the receiver's Q above it, the A
and WE latches, placed upside down under the wordline drivers, have their D
at the top edge, and the control leaves CLKB, CLKD and CLKDB only on Metal1
drain strips inside its outline. Each leaf passed its own checks. The
assembly now takes Q across each data latch on Metal4 (no leaf uses Metal4),
brings each side latch's D up its free Metal3 track, and reaches the
control's clocks with via stacks on their drain strips. The macro's LVS is
what shows that each of these joins lands on the right net.

## The benches built from leaves lacked the wiring between them (assembled macro)

Every bench that instantiates the periphery simulated each leaf as
extracted, but the straps between the leaves exist only in the assembled
layout. Its extraction holds 18.8 fF more on SLEEPL, 10.3 fF on WEL, 9.7 fF
on REN and 7 to 10 fF on each latched address line than the leaves' own
extractions. The read after a wake on the whole extracted macro was 12 %
slower at tt than on the leaves (1.132 against 1.008 ns, macro bench). The
strap capacitance of each net is now measured (layout/top_loads.py) and
loaded onto the periphery of the access, standby, wake, power and model
decks, which moved the read access at ss, -20 C from 2.557 to 2.639 ns and
the wake-up there from 3.466 to 3.540 ns.

## The datasheet's input timing came from the schematic (Liberty characterisation)

The setup and hold of 0.1 ns in the datasheet and in the timed model came
from a search on the schematic latches without wire loads, made before the
periphery was drawn. On the extracted assembled macro at ss, D needs
0.150 ns of hold, A and WE 0.103 ns, and SLEEP must rise 0.647 ns before the
edge that it blocks, because the drawn clock and enable lines are slower
than the schematic's. The datasheet and the Liberty views now give the
searched figures; the model still checks 0.1 ns (signoff/pending,
model_input_timing).

## The slow view's hold of D was short (Liberty characterisation, ss)

The view havloop_ss.lib of 52b1ebb gave D a hold of 0.150 ns rising and
-0.019 ns falling. On the extracted macro at ss, a write of 0x0F0F whose D
turned to 0xF0F0 0.150 ns after CLK stored 0xFFFF, and with each bit at its
own hold (the falling bits 0.019 ns before CLK) it stored 0xF0F0: 24 wrong
bits in the first two writes of the row liberty_data_hold (signoff sim of
signoff/macro.toml, bench data_hold at ss, against the old views). At tt the
falling bits at the view's 0 ns were taken too (8 wrong bits, one write).
Four things made the figures short:

- The data search moved every address bit and every data bit near the same
  edges, so a data verdict depended on where the address stood in its own
  bisection.
- The searches of A, WE and D ran at reltol 1e-3. D rising 0.150 ns after
  CLK at ss stayed out of its latch at 1e-3 and was taken at 1e-4 and at
  1e-5, because the verdict is a race with CLKD, which rises about 0.32 ns
  after CLK.
- No run checked the found figures together. With the falling bits of a
  word moving at the same moment, a rising bit needed one step (9.4 ps)
  more of hold at ss.
- Every input moved on the view's ramp of 0.1 ns (20 to 80 %). A data bit
  on an edge of 0.02 ns reaches its latch sooner: at ss, D rising 0.169 ns
  after CLK on such an edge was taken (8 wrong bits), where on the view's
  ramp it was kept out. A sharp CLK closes the latches sooner instead (CLKD
  0.284 against 0.319 ns after CLK).

The address and the data now have searches of their own, in which nothing
else moves within 5 ns of an edge, and every search runs at reltol 1e-4. A
closing run repeats each search with every test at its final offset, also
with the input under test on edges of 0.02 ns and, for D, on words that move
both ways, each bit at its own figure and every bit together at the latest
hold, and widens any test that fails there. The row liberty_data_hold checks
each committed view in CI with three writes: every bit together at the
latest hold, each bit at its own, and every bit together on sharp edges.
The views characterised again this way give D a hold of 0.216 ns rising and
0.028 ns falling at ss (0.141 and 0.047 ns at tt, 0.103 and 0.056 ns at ff),
and A and WE 0.141 ns rising at ss; the datasheet's rule for the hold of D
rose from 0.2 to 0.25 ns. Against these views the row liberty_data_hold found
no wrong bit at ss, tt or ff (signoff sim of signoff/macro.toml, bench
data_hold, about 2 minutes a corner).

## The sleep-entry charge of VRET counted the decoupling alone (documents)

The datasheet and the README said that the VRET source sinks about 1.7 pC at
every sleep entry, the 3.7 pF of decoupling on VDDA times its fall. The
array's cells and the VDDA wiring add to that capacitance, so a retention
supply sized from the documents would be short. Both now say that the source
sinks the charge that VDDA gives up from its decoupling and from the array,
more than 3.7 pF times the fall, and give no figure, as no run of the
project has measured it.
