# Sweeps outside CI

These runs are too long for CI. Each section gives the command, the commit
whose benches it ran, and every result, failures included. All of them
simulate the schematic unless they say otherwise, with fixed seeds.

## Monte Carlo, 1,000 samples

`make montecarlo` runs the hold, write and disturb benches with 1,000
fixed-seed mismatch samples, each at its worst corner: the hold margin at fs
(where the hold row is lowest), the write at ss, and the disturb at fs (the
corner of the read of 1 in the sizing rule). The three benches ran as three
separate `signoff sim` commands, the same as the target's three lines, with
`-j 3` and `-j 2` so that they could share the machine, on the benches of
commit 03e6591 (the benches are unchanged in e411692, which adds the
target).

| Bench | Corner | Samples | Result | Worst sample |
|---|---|---|---|---|
| hold | fs, 1.08 V, 85 C | 1,000 | every sample met 90 mV | 236.75 mV (sample 74) |
| hold | fs, 1.32 V, 85 C | 1,000 | every sample met 90 mV | 224.33 mV (sample 74) |
| write | ss, 1.08 V, -20 C | 1,000 | 999 met 3 ns, 1 did not simulate | 0.2932 ns |
| disturb | fs, 1.08 V, 85 C | 1,000 | no flip and no read error in any sample | S 267.5 mV from its trip point in the first read of 1 after a wake, 214.0 mV in the rule cell reading 0 onto RBL at VDD |

Sample 272 of the write bench at ss stopped in its operating point
("Transient op failed, timestep too small"), so it gives no figure. That
sample is not one of the 40 that CI runs. It is a failure of the run, not a
write that missed its limit, and it is listed here as a miss.

The write bench has changed since these runs: its column starts from a
preset 0, it runs the two timed writes only, its operating point starts from
typed-out guesses, and its data flip-flop is another kit cell, which changes
the mismatch draw of every sample. The 1,000-sample write run was not
repeated on the changed bench.

The 1,000-sample runs predate the drawn periphery and were not repeated on
it.

## Read access over mismatch

`make montecarlo` also runs the access bench over 5 fixed-seed mismatch
samples at ss and both temperatures (row read_access_mismatch of
`benches/sweeps.toml`), on the extracted array and periphery. It ran with
`-j 6` on commit f4eb737, whose circuits and layouts are those of the
sign-off run of a3e679f.

| Temperature | Nominal | Samples | Worst sample |
|---|---|---|---|
| -20 C | 2.5568 ns | 5 | 2.7365 ns (sample 4), the best 2.6399 ns |
| 85 C | 2.4122 ns | 5 | 2.5830 ns (sample 4), the best 2.4783 ns |

Every sample met the 5 ns limit.

## Standby and sleep currents

`make standby` runs the standby bench at every corner (the whole macro with
every block drawn and extracted, clock stopped low, every cell holding 1,
200 us awake and then 200 us asleep, each current averaged over the last
100 us of its state), on commit f4eb737. The datasheet gives the table; the
largest current from VRET is 281.0 nA at ff, 85 C, and the largest sleep
power 2.01 uW there.

## Full pattern

`make fullpattern` writes every word with its own value and reads all 16
back on the whole macro in transistors, with the extracted array, at every
corner (`benches/fullpattern.sp`, typed out by `benches/make_fullpattern.py`).
It ran on commit e411692 with `-j 5`.

| Corner | Bits read wrong | Slowest Q settling |
|---|---|---|
| tt | 0 | 1.268 ns |
| ff | 0 | 0.816 ns |
| sf | 0 | 1.634 ns |
| fs | 0 | 1.623 ns |
| ss | 0 | 2.388 ns |

Two things went wrong in that run. At ss the transient stopped at 4.41 ns
with "timestep too small" on the clock buffer, because the deck printed
every 0.5 ns and so let ngspice take steps that long; the pattern bench had
the same failure at ss. The full-pattern deck now prints every 0.1 ns
(commit e09706f), with which ss ran again on its own
(`signoff sim benches/sweeps.toml fullpattern --corner ss`). And sign-off voided every run, because a
bit that keeps its value from one read to the next has no crossing to time
and the configuration did not yet list that measure in may_fail. The
figures above are the ones that each run printed in its log, and the ss
rerun was voided the same way because it started before the fix. The
configuration now lists that measure in may_fail (commit acf8f0a).

## Lowest retention rail

`make retention-floor` holds four cells, two at each stored value and each
its own mismatch draw, in the sleep state of the hold bench for 10 s, and
counts the cells whose storage node has crossed mid-rail, with 10 samples at
each rail. A DC butterfly is not valid at these rails, because the 1e15 Ohm
loop-breaking resistor of the hold bench carries more current than the cell's
pull-up near 0.25 V at ss. The latest flips came after 74 ms at ss and -20 C,
so a short hold would miss them. Ran on the benches of commit 03e6591 (the
scripts are committed in 1b0a9af).

| Condition | Lowest rail with no flip | Next rail down |
|---|---|---|
| fs, 85 C, 1.32 V | 0.31 V | 0.30 V, 3 of 40 cells flipped |
| fs, 85 C, 1.08 V | 0.29 V | 0.28 V, 1 flip |
| ss, -20 C, 1.08 V | 0.26 V | 0.25 V, 1 flip |
| tt, 27 C, 1.2 V | 0.25 V | 0.20 V, 6 flips |
| ff, 85 C, 1.32 V | 0.25 V | 0.20 V, 1 flip |
| sf, 85 C, 1.08 V | 0.20 V and below | not reached |

Every flip above 0.20 V lost a stored 0, through the minimum-width
inverter-1 PMOS, which the n-well on VDD back-biases most at 1.32 V. The
model's V_RET_MIN is therefore 0.31 V.

## Setup and hold of the inputs

`make input-timing` searches, by bisection to 7.8 ps, the setup and hold of
each input kind to the rising edge of CLK, on a deck with the control block
and one latch of each kind with its real load. Schematic, no wire loads, no
mismatch, on the benches of commit 03e6591.

| Corner | Worst setup | Worst hold |
|---|---|---|
| ff, 85 C, 1.32 V | 8.6 ps (A, WE falling) | 21.2 ps (D, SLEEP rising) |
| tt, 27 C, 1.2 V | 14.4 ps (A, WE falling) | 21.5 ps (D, SLEEP rising) |
| ss, -20 C, 1.08 V | 19.6 ps (every input falling) | 35.4 ps (D, SLEEP rising) |
| ss, 85 C, 1.08 V | 19.8 ps (A, WE falling) | 36.3 ps (D, SLEEP rising) |

The datasheet specifies 0.1 ns for both, which leaves about 60 ps for wire
loads and mismatch, and the model takes the same values.
