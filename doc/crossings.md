# Crossings of the specification's ranges

The sign-off corners pair slow transistors with low supply and cold, and
fast transistors with high supply and hot. The specification's ranges allow
the other pairings too, so the shortest bench of each block was run once at
each crossing, outside CI. Every figure here comes from the schematic, except
the retention bench, which simulates the extracted array. No crossing broke
a block or missed a row, so no project row was added for them.

## How the runs were made

`make crossings` runs `signoff/crossings/run.sh`, which calls `signoff sim`
for each bench and crossing and writes its log to
`build/crossings/BENCH-CROSSING.log`. The wire-load crossings use
`signoff/crossings/wires.toml`, which adds the kit's low (bcs) and high (wcs)
capacitor and resistor corners to every MOS corner. Rows with mismatch ran
5 samples (`--samples 5`), and the retention bench ran without samples.

| Crossing | Options of `signoff sim` |
|---|---|
| ss_cold_high | `--corner ss --at vdd=1.32 --at temp=-20` |
| ss_hot_low | `--corner ss --at vdd=1.08 --at temp=85` |
| ff_cold_high | `--corner ff --at vdd=1.32 --at temp=-20` |
| ff_hot_low | `--corner ff --at vdd=1.08 --at temp=85` |
| sf_cold | `--corner sf --at temp=-20` (1.08 V) |
| fs_cold | `--corner fs --at temp=-20` (1.08 V) |
| P_wcs, P_bcs | `signoff/crossings/wires.toml --corner P_wcs` or `P_bcs`, for tt, sf and fs, with ss_bcs and ff_wcs (ss_wcs and ff_bcs are sign-off corners) |

The hold and write runs were made on a copy of the working tree at commit
92c3fd1, whose cell, drivers, benches and measurements are those of the
commit that added this page. The decode, disturb, idle and retention runs
were made on a copy of commit 3c361e9 in which only the disturb
measurement differed: it found its trip points from three separate operating
points instead of one sweep, which gives the same points.

## Results

Each cell gives the worst figure over the run (over 5 samples where the
bench has mismatch rows) and whether its row was met.

| Bench (block) | Figure | ss_cold_high | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| hold (cell) | snm_mv, at least 90 | 289.95 met | 288.67 met | 307.34 met | 278.01 met | 292.04 met | 272.62 met |
| write (write and wordline drivers) | write_ns, at most 3 | 0.156 met | 0.269 met | 0.100 met | 0.152 met | 0.192 met | 0.197 met |
| decode (control, latches, decoder, wordline drivers) | errors, 0 | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met |
| disturb (cell, receiver, switch) | flips, 0, with margin_mv | 0, 274.7 met | 0, 271.4 met | 0, 287.3 met | 0, 215.2 met | 0, 267.7 met | 0, 243.0 met |
| idle (receiver) | receiver_ua, at most 0.1 | 0.00003 met | 0.00014 met | 0.00042 met | 0.0104 met | 0.00006 met | 0.00005 met |
| retention (switch, extracted array) | iret_na, at most 400 | 1.02 met | 3.41 met | 10.49 met | 302.5 met | 5.32 met | 2.57 met |
| retention (switch, extracted array) | vdda_drop_mv, at most 20 | 0.011 met | 0.025 met | 0.050 met | 1.175 met | 0.026 met | 0.018 met |
| retention (switch, extracted array) | flips at 0.6 V, 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The wire-load crossings ran the decode bench once and the write bench over
5 samples at each corner.

| Corner | decode errors | write_ns, worst of 5 |
|---|---|---|
| tt_wcs | 0 met | 0.153 met |
| tt_bcs | 0 met | 0.150 met |
| ss_bcs | 0 met | 0.254 met |
| ff_wcs | 0 met | 0.110 met |
| sf_wcs | 0 met | 0.201 met |
| sf_bcs | 0 met | 0.197 met |
| fs_wcs | 0 met | 0.204 met |
| fs_bcs | 0 met | 0.200 met |
