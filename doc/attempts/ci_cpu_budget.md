# CPU budget of the main batch of CI

The plan sets aside 150 CPU-minutes for the rows of the macro's sign-off, so
that one `.ci/run` fits 30 minutes on 8 cores with the model, the controller
and the planted faults in it. The best figure is about 197 CPU-minutes
(run of 905deb8, with every bench and the model bench in it), and that run
took 29 minutes 54 s in all.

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

## Analysis

The rows fix the count of runs (10 access runs, 200 disturb and write runs,
16 retention runs, 5 whole-macro patterns), and the whole-macro pattern
alone takes about 40 CPU-minutes because each of its 8 cycles simulates about
4,000 transistors with the extracted array. The access and model runs spend
about a quarter of their time in an operating point that falls back to gmin
stepping on a singular PSP noise node. Below 150 CPU-minutes would need a
cheaper whole-macro pattern or fewer runs than the rows ask for.
