#!/usr/bin/env python3
"""Types out the synthetic cases of the wake and retention measurements."""

from make_cases import CLOCK, HEADER, HERE, SUPPLY, edge, pwl

RETENTION = 0.75
OWN_ANALYSES = "* analyses: own\n"


def header(title, measure, own=False):
    text = HEADER.replace("make_cases.py", "make_power_cases.py").format(title=title, measure=measure)
    return text + (OWN_ANALYSES if own else "")


def write(name, lines):
    (HERE / f"{name}.sp").write_text("\n".join(lines))
    print(f"make_power_cases: {name}.sp")


def points(pairs):
    return "pwl(" + " ".join(f"{time:.4f}n {level:.6g}" for time, level in pairs) + ")"


def interpolate(pairs, time):
    """Level of a list of (ns, volts) corners at time."""
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return pairs[-1][1]


def ramped(changes, start, time):
    """Level at time of the 100 ps ramps that pwl() draws through (ns, level) changes."""
    level = start
    for moment, new in sorted(changes):
        if time >= moment + 0.05:
            level = new
        elif time > moment - 0.05:
            return level + (new - level) * (time - moment + 0.05) / 0.1
    return level


def crossing(pairs, level, after):
    """First time after after at which the corners rise through level."""
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t1 > after and v0 < level <= v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise ValueError("no crossing")


# wake: VDD ramps up over 1 ns, row 0 is read at edge 1, row 15 is written at
# edge 2, CLK falls at 35.05 ns, sleep, row 15 is read at edge 6; the latched
# SLEEP follows the pin by 0.3 ns on entry and 0.2 ns on release
FALL = edge(2) + 10.0
READ = edge(6)


def wake_case(name, title, expects, after=0.1, lead=0.5, delays=None, stale=(), unread=(), lost=(),
              extra=None, drop=()):
    """delays maps a bit to its settling after the read edge in ns, 1.3 unless given; bits in
    stale keep their power-up 1 through the read of row 0, bits in unread stay low in the wake
    read, cells in lost fall during sleep, extra adds (ns after the read edge, level) to a bit."""
    enter, leave = FALL + after, READ - lead
    release = leave + 0.2
    rail = [(0, SUPPLY), (enter + 0.8, SUPPLY), (enter + 4.8, RETENTION), (release, RETENTION),
            (release + 2.5, SUPPLY), (READ + 12, SUPPLY)]
    if expects is None:
        settled = [[(delays or {}).get(bit, 1.3)] + [time for time, level in (extra or {}).get(bit, []) if level]
                   for bit in range(16)]
        slowest = max(max(times) for times in settled)
        expects = [f"sleep_after_fall_ns {after:.2f} 0.01", f"release_lead_ns {lead:.2f} 0.01",
                   "read_errors 0 0.1", "flips 0 0.1",
                   f"vdda_edge_mv {1000 * interpolate(rail, READ):.1f} 1",
                   f"vdda_recover_ns {crossing(rail, 0.95 * SUPPLY, release) - release:.3f} 0.01",
                   f"wake_ns {READ + slowest - release:.2f} 0.01"]
    lines = [header(title, "wake")]
    lines += [f"* expect: {line}" for line in expects]
    lines += ["", CLOCK.replace("vdd 0 1.2", "vdd 0 pwl(0 0 1n 1.2)")]
    lines.append("VSLEEP sleep 0 " + pwl([(enter, SUPPLY), (leave, 0.0)]))

    # draw the outputs, high from power-up until the read of row 0
    for bit in range(16):
        changes = [] if bit in stale else [(edge(1) + 1.1, 0.0)]
        if bit not in unread:
            changes.append((READ + (delays or {}).get(bit, 1.3), SUPPLY))
        changes += [(READ + time, level) for time, level in (extra or {}).get(bit, [])]
        if f"q{bit}" not in drop:
            lines.append(f"VQ{bit} q{bit} 0 {pwl(changes, SUPPLY)}")

    # place the latched SLEEP, VDDA and the cells of row 15, written 1 at edge 2
    lines += ["", ".subckt cell drive", "ES s 0 drive 0 1", ".ends", "", ".subckt row"]
    for bit in range(16):
        changes = [(edge(2) + 1.0, SUPPLY)] + ([(70.0, 0.0)] if bit in lost else [])
        if f"x15_{bit}" not in drop:
            lines += [f"VS{bit} drive{bit} 0 {pwl(changes)}", f"x15_{bit} drive{bit} cell"]
    lines += [".ends", "", ".subckt periphery"]
    if "sleepl" not in drop:
        lines.append("VSLEEPL sleepl 0 " + pwl([(enter + 0.3, SUPPLY), (release, 0.0)]))
    lines += [".ends", "", ".subckt path", "xperiphery periphery"]
    lines += [f"VVDDA vdda 0 {points(rail)}", "xarray row", ".ends", "XDUT path", ".tran 10p 118n", ".end", ""]
    write(name, lines)


# retention: one run per stored value, asleep to 20.1 ns, awake to 40 ns; the
# figures average over the second half of the sleep, and the margin spans all of it
def sleep_rail(drop):
    """VDDA settling 80 mV low, then drop volts under VRET from 9.5 ns, then on VDD."""
    return [(0, RETENTION - 0.08), (9, RETENTION - 0.08), (9.5, RETENTION - drop), (20.2, RETENTION - drop),
            (21.2, SUPPLY), (40, SUPPLY)]


def retention_case(name, title, runs, expects=None, drop=()):
    """runs maps each stored value to (nA, rail drop in V, moves); moves maps a cell (row, col)
    to (ns, fraction of VDDA) steps of S toward the other rail, where 1 is a flip."""
    cells = sorted({cell for _, _, moves in runs.values() for cell in moves})
    if expects is None:
        currents, drops, flips, margins = [], [], 0, []
        for stored, (current, rail_drop, moves) in runs.items():
            rail = sleep_rail(rail_drop)
            currents.append(current)
            drops.append(1000 * rail_drop)
            for steps in moves.values():
                flips += ramped(steps, 0.0, 40) > 0.5
            for step in range(2001):
                time = step / 100
                deepest = max([ramped(steps, 0.0, time) for steps in moves.values()] + [0.0])
                margins.append(interpolate(rail, time) * (0.5 - deepest))
        expects = [f"iret_na {max(currents):.2f} 0.01", f"vdda_drop_mv {max(drops):.2f} 0.01",
                   f"flips {flips} 0.1", f"s_margin_mv {1000 * min(margins):.2f} 0.5"]
    lines = [header(title, "retention", own=True)]
    lines += [f"* expect: {line}" for line in expects]
    lines += ["", f".param vdd={SUPPLY} vret={RETENTION} preset=1", "VDD vdd 0 {vdd}",
              f"{'VRETX' if 'VRET' in drop else 'VRET'} vret 0 {{vret}}"]

    # draw each run: current from VRET, VDDA, stored value and the moves of S
    for stored in (1, 0):
        current, rail_drop, moves = runs[stored]
        side = 2 * stored - 1
        lines += ["", ".if (preset == 1)" if stored else ".else", f"VSTORED stored 0 {stored}",
                  "ILOAD vret 0 " + points([(0, 200e-9), (9, 200e-9), (9.5, current * 1e-9), (20.5, current * 1e-9),
                                            (21, 2e-6), (40, 2e-6)]),
                  f"VRAIL rail 0 {points(sleep_rail(rail_drop))}"]
        lines += [f"VF{row}_{col} f{row}_{col} 0 {pwl([(t, -side * f) for t, f in moves.get((row, col), [])])}"
                  for row, col in cells]
    lines.append(".endif")

    # 256 storage nodes at the top level, each VDDA times the stored value plus its move
    rail = "vddax" if "vdda" in drop else "vdda"
    lines += ["", f"E{rail.upper()} {rail} 0 rail 0 1", "VSTILL still 0 0",
              f"VSLEEP sleep 0 {points([(0, SUPPLY), (20.05, SUPPLY), (20.15, 0), (40, 0)])}"]
    for row in range(16):
        for col in range(16):
            if (row, col) not in drop:
                move = f"f{row}_{col}" if (row, col) in cells else "still"
                lines.append(f"BS{row}_{col} s{row}_{col} 0 V = v({rail})*(v(stored) + v({move}))")
    lines += [".tran 0.5n 40n", ".end", ""]
    write(name, lines)


def main():
    wake_case("wake_clean", "Wake check, every bit 1.3 ns after the read edge", None)
    wake_case("wake_slow_first", "Wake check, bit 0 slowest", None, delays={0: 2.1, 9: 1.7})
    wake_case("wake_slow_last", "Wake check, bit 15 slowest", None, delays={15: 2.1, 6: 1.7})
    wake_case("wake_sleep_before_fall", "Wake check, SLEEP rises 0.2 ns before CLK falls, 1.5 ns lead", None,
              after=-0.2, lead=1.5)
    wake_case("wake_bounce", "Wake check, bit 4 rises at 1.0 ns, falls back and settles at 2.0 ns", None,
              extra={4: [(1.5, 0.0), (2.0, SUPPLY)]}, delays={4: 1.0})
    wake_case("wake_read_errors", "Wake check, bits 2 and 11 stay low in the wake read",
              ["read_errors 2 0.1", "flips 0 0.1", "release_lead_ns 0.50 0.01"], unread=(2, 11))
    wake_case("wake_stale_high", "Wake check, bit 5 keeps its power-up 1 through the read of row 0", ["fail wake_ns"],
              stale=(5,))
    wake_case("wake_flips", "Wake check, cells 3 and 12 of row 15 fall in sleep",
              ["read_errors 0 0.1", "flips 2 0.1"], lost=(3, 12))
    wake_case("wake_missing_output", "Wake check, output 7 missing", ["fail wake_ns read_errors"], drop=("q7",))
    wake_case("wake_missing_cell", "Wake check, cell 15 of row 15 missing", ["fail wake_ns flips"], drop=("x15_15",))
    wake_case("wake_missing_release", "Wake check, latched SLEEP missing", ["fail vdda_recover_ns wake_ns"], drop=("sleepl",))

    # Dips lie inside the sleep window but away from its end, and each case
    # holds a deeper dip after the wake that must not count.
    late = [(30, 0.45), (32, 0.0)]
    retention_case("retention_one_worse", "Retention check, stored 1 worse in current and margin, stored 0 in drop",
                   {1: (8.0, 0.010, {(0, 0): [(14, 0.25), (16, 0.0)], (9, 4): [(6, 0.15), (8, 0.0)]}),
                    0: (5.0, 0.030, {(15, 15): [(12, 0.20), (14, 0.0)], (3, 3): late})})
    retention_case("retention_zero_worse", "Retention check, stored 0 worse in current and margin, stored 1 in drop",
                   {1: (5.0, 0.030, {(0, 0): [(12, 0.20), (14, 0.0)], (3, 3): late}),
                    0: (8.0, 0.010, {(15, 15): [(14, 0.25), (16, 0.0)], (9, 4): [(6, 0.15), (8, 0.0)]})})
    retention_case("retention_flips", "Retention check, one cell flips in sleep and two after the wake",
                   {1: (6.0, 0.020, {(2, 3): [(15, 1.0)], (11, 8): [(25, 1.0)]}),
                    0: (6.0, 0.020, {(7, 14): [(25, 1.0)], (3, 3): late})})
    flat = {1: (6.0, 0.020, {(0, 0): late}), 0: (6.0, 0.020, {(0, 0): late})}
    retention_case("retention_missing_cell", "Retention check, cell 7 of row 9 missing", flat, ["fail iret_na flips s_margin_mv"], drop=((9, 7),))
    retention_case("retention_missing_supply", "Retention check, retention source renamed", flat, ["fail iret_na"],
                   drop=("VRET",))
    retention_case("retention_missing_rail", "Retention check, array rail named otherwise", flat, ["fail iret_na vdda_drop_mv"],
                   drop=("vdda",))


if __name__ == "__main__":
    main()
