# CPU budget of the main batch of CI

The plan sets aside 150 CPU-minutes for the rows of the macro's sign-off, so
that one `.ci/run` fits 30 minutes on 8 cores with the model, the controller
and the planted faults in it. The best figure is the run of cbb4ed6: 259
CPU-minutes of user and system time on a machine that ran the unchanged
benches 1.49 times slower than the machine of the run of 905deb8, which is
about 173 CPU-minutes at that machine's speed (about 204 before, rows and
faults). That `.ci/run` took 36 minutes 55 s, or about 25 minutes at the
earlier speed.

## Attempt 1: lighter benches (commit 3c361e9)

The disturb bench took one row through the macro's switch instead of the
whole macro, the retention bench the array with the switch and the line
holds, the access bench two reads with preset data, and KLU went into the
long benches. CI went from 323 to about 196 CPU-minutes, before the model
and the controller were in it.

## Attempt 2: runs cut without touching the checks (commits 03e6591 to 905deb8)

The disturb bench dropped a second read that stressed no cell (about 15 s
to 8.5 s a run), the retention bench starts its operating point from the
sleep state (gmin stepping gone), the wake, pattern and decode benches print
at 0.5, 0.2 and 1 ns, and the model bench runs the extracted array beside
its block decks. The old benches lost about 25 CPU-minutes, and the model
bench (about 23), the flow (2) and the new faults took them back.

## Attempt 3: solver settings, tried and not kept

`reltol=1e-3` saved 8 to 29 % on access, wake and retention and nothing on
disturb, and moved access at ss by 0.016 ns. A 0.5 ns print step stopped
the pattern bench at ss with "timestep too small". Starting the access
bench with `uic` skipped its operating point but left the decoupling of
VDDA to charge from 0 V, and moved access at ss by 1.3 %. None of them was
kept, because each either weakens a check or cannot run at every corner.

## Attempt 4: starting guesses for the operating points, and two writes (commit cbb4ed6)

A profile of one access run at tt, 85 C (ngspice `rusage all`) showed 246 of
its 385 s in the operating point: with the .ic lines of the preset data, the
first Newton solve failed and dynamic gmin stepping took each iteration about
0.5 s, against 35 ms in the transient. The access, wake, retention and write
benches and the model bench's frontend, column and access decks now include
starting guesses for every node that their .ic lines leave free, typed out
from their typical runs by benches/make_nodesets.py (`make nodesets`). The
write bench presets its column to 0 and runs only the two timed writes (32
in place of 52 ns). In the sign-off run none of those decks fell back to
gmin stepping, and every figure that they give is the same as before to the
printed digits, except where a change of the write bench's flip-flop drew
new mismatch samples (write at ss 0.2889 against 0.278 ns) and the retention
current's averaged transient (281.3 against 280.8 nA at ff).

Tried and not kept: steps of at most 1 ns in the access bench (a fifth
fewer transient iterations) moved access at ss, -20 C from 2.4547 to
2.4394 ns, and 0.2 and 0.5 ns moved it too, so the bench keeps 0.1 ns; the
same limit on the pattern bench gave a tenth fewer iterations and the same
settling at tt, but was not kept, because it was not tried at the slow
corners, where the access bench showed what the step does;
2 ns steps in the decode bench saved 3 %.

The sign-off run of cbb4ed6 (`.ci/run` on a clean clone, empty HOME) took
2,090 s and 15,560 CPU-s (259 CPU-minutes of user and system time, faults
included), and the whole `.ci/run` 36 min 55 s. The machine of that run was
slower: the benches that did not change (pattern, disturb, decode, power,
hold, idle, flow) took 145.2 CPU-minutes against 97.4 in the run of 905deb8,
1.49 times as long. Scaled by that ratio the run is about 173 CPU-minutes and
25 minutes, against about 204 (rows and faults) before. The changed benches
took 27 % (access), 14 % (wake), 30 % (retention), 23 % (write) and 44 %
(model) less than before at the same scale, and the faults 55 % less.

## Analysis

The rows fix the count of runs (10 access runs, 200 disturb and write runs,
16 retention runs, 5 whole-macro patterns). The whole-macro pattern takes a
fifth of the budget because each of its 8 cycles simulates about 4,000
transistors with the extracted array (profiled at tt with ngspice's `rusage
all`): 10,853 Newton iterations at about 37 ms
of device evaluation and 15 ms of matrix factoring each, on 13,635
equations. A disturb run and a write run, profiled alone at tt, spent 32
and 39 % of their time reading
the kit's model files and expanding the subcircuits of their mismatch
models, which no deck of the project controls. What is left without
weakening a check: 86 of the 200 disturb runs (all 40 at ss) still fall back
to gmin stepping in the trip-point sweep and the transient's operating point,
which costs about 7 of their 48 CPU-minutes on the slower machine, and the
pattern bench's first cycle, which reads the unwritten row 0 after power-up
and could carry the first write instead (about a tenth of the pattern). Both
together do not bring the sign-off to 150 CPU-minutes; below that would need
fewer runs than the rows ask for or a cheaper whole-macro pattern.
