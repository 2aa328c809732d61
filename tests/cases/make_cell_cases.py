#!/usr/bin/env python3
"""Types out the synthetic cases of the hold and disturb measurements."""

import math

from make_cases import HEADER, HERE, SUPPLY, pwl

RETENTION = 0.75
OWN_ANALYSES = "* analyses: own\n"


def header(title, measure):
    return HEADER.replace("make_cases.py", "make_cell_cases.py").format(title=title, measure=measure) + OWN_ANALYSES


def write(name, lines):
    (HERE / f"{name}.sp").write_text("\n".join(lines))
    print(f"make_cell_cases: {name}.sp")


# hold: a pair of tanh inverters on the retention rail in place of the cell
def inverter(trip, gain):
    return lambda x: RETENTION / 2 * (1 - math.tanh(gain * (x - trip)))


def states(first, second, noise):
    """Storage levels S of the pair with a series noise source of noise volts at each inverter's input."""
    grid = [-0.1 + (RETENTION + 0.2) * step / 8000 for step in range(8001)]
    error = [second(first(s + noise) - noise) - s for s in grid]
    return [grid[step] for step in range(8000) if error[step] == 0 or error[step] * error[step + 1] < 0]


# Take the expected margins from the series noise sources that define them,
# not from a butterfly, so that a case checks the geometry of the measurement.
def margins(first, second):
    """Noise at which each state is lost, in mV, found by bisection on the count of states."""
    found = {"s0": 0.0, "s1": 0.0}
    if len(states(first, second, 0.0)) < 3:
        return found
    for sign in (1, -1):
        low, high = 0.0, RETENTION
        while high - low > 1e-6:
            middle = (low + high) / 2
            if len(states(first, second, sign * middle)) >= 3:
                low = middle
            else:
                high = middle
        survivor = states(first, second, sign * high)[0]
        found["s0" if survivor > RETENTION / 2 else "s1"] = 1000 * low
    return found


def hold_case(name, title, first, second, expects=None, complement="sb", instance="xdut"):
    """first and second are (trip, gain) of inverters 1 and 2; expects None takes the margins from the pair."""
    if expects is None:
        found = margins(inverter(*first), inverter(*second))
        expects = [f"snm_s0_mv {found['s0']:.2f} 0.5", f"snm_s1_mv {found['s1']:.2f} 0.5",
                   f"snm_mv {min(found.values()):.2f} 0.5"]
    lines = [header(title, "hold")]
    lines += [f"* expect: {line}" for line in expects]
    lines += ["", f".param vdd={SUPPLY} vret={RETENTION}", "VDDA vdda 0 {vret}", "", ".subckt pair vdda"]
    lines.append(f"B1 o1 0 V = v(vdda)/2*(1 - tanh({first[1]}*(v(s) - {first[0]})))")
    lines.append(f"R1 o1 {complement} 1k")
    lines.append(f"B2 o2 0 V = v(vdda)/2*(1 - tanh({second[1]}*(v({complement}) - {second[0]})))")
    lines.append("R2 o2 s 1k")
    lines += [".ends", f"{instance} vdda pair", ".end", ""]
    write(name, lines)


# disturb: rows A (stored 1) and B (stored 0) with S drawn by sources, trip
# point 0.4 VDDA + 50 mV, reads at 24 ns (B), 44 ns (A) and 64 ns (B)
def trip(rail):
    return 0.4 * rail + 0.05


def disturb_case(name, title, expects, moves=None, droop=(), outputs=None, drop=(), stuck=()):
    """moves maps a cell (xa3, xs1) to (ns, volts) steps of its S, droop holds (ns, volts)
    steps of VDD - VDDA, outputs maps a bit to its steps, drop names what is left out,
    and the cells in stuck have inverter 1 tied low."""
    moves = moves or {}
    lines = [header(title, "disturb")]
    lines += [f"* expect: {line}" for line in expects]
    lines += ["", f".param vdd={SUPPLY}", "VDD vdd 0 {vdd}", f"VDROOP droop 0 {pwl(droop)}",
              "BVDDA vdda 0 V = v(vdd) - v(droop)", ""]

    # place cells whose S follows its source through 1 kOhm and whose Q copies it
    lines += [".subckt cell drive supply", "RS drive s 1k",
              "BINV sb 0 V = 2*(0.4*v(supply) + 0.05) - v(s)", "EQ q 0 drive 0 1", ".ends", ""]
    # place a stuck variant with inverter 1 tied to 0 V
    lines += [".subckt stuck drive supply", "RS drive s 1k", "VINV sb 0 0", "EQ q 0 drive 0 1", ".ends", ""]
    cells = [(f"xa{bit}", SUPPLY, "vdda") for bit in range(16)] + [(f"xb{bit}", 0.0, "vdda") for bit in range(16)]
    cells += [("xs1", 0.0, "vdd"), ("xs0", SUPPLY, "vdd")]
    for cell, start, supply in cells:
        if cell not in drop:
            lines.append(f"V{cell.upper()} d{cell} 0 {pwl(moves.get(cell, []), start)}")
            lines.append(f"{cell.upper()} d{cell} {supply} {'stuck' if cell in stuck else 'cell'}")

    # draw receiver outputs, high through the read of row A
    lines.append("")
    for bit in range(16):
        steps = (outputs or {}).get(bit, [(45.5, SUPPLY), (56.0, 0.0)])
        if f"q{bit}" not in drop:
            lines.append(f"VQ{bit} q{bit} 0 {pwl(steps)}")
    lines += [".end", ""]
    write(name, lines)


def main():
    hold_case("hold_symmetric", "Hold check, equal tanh inverters, equal lobes", (0.375, 10), (0.375, 10))
    hold_case("hold_stored0_worse", "Hold check, inverter 1 trips low, smaller lobe on the stored 0",
              (0.30, 10), (0.40, 10))
    hold_case("hold_stored1_worse", "Hold check, inverter 2 trips low, smaller lobe on the stored 1",
              (0.40, 10), (0.30, 10))
    hold_case("hold_one_state", "Hold check, inverters of low gain and far apart trip points, one state",
              (0.15, 3), (0.60, 3), ["snm_mv 0 0.01", "snm_s0_mv 0 0.01"])
    hold_case("hold_missing_node", "Hold check, complement node named otherwise", (0.375, 10), (0.375, 10),
              ["fail"], complement="sbar")
    hold_case("hold_missing_cell", "Hold check, pair placed under another instance name", (0.375, 10), (0.375, 10),
              ["fail"], instance="xcell")

    # Cell 0 of row A dips to 0.80 V while VDDA droops by 100 mV, so its trip
    # point is 0.49 V, and cell 15 of row B rises to 0.25 V against 0.53 V.
    # Cell 4 of row A dips at 38 ns and VDDA droops at 29 ns, both outside the
    # read of row A, so neither must count.
    rule = {"xs1": [(1.0, 0.9), (30.0, 0.75), (31.0, 0.9)], "xs0": [(1.0, 0.2), (60.0, 0.25), (61.0, 0.2)]}
    rail = SUPPLY - 0.1
    disturb_case("disturb_read0_worse", "Disturb check, read of 0 closer, worst cells first in row A and last in row B",
                 ["flips 0 0.1", "read_errors 0 0.1", "droop_mv 100 0.5",
                  f"margin1_mv {1000 * (0.80 - trip(rail)):.1f} 1", f"margin0_mv {1000 * (trip(SUPPLY) - 0.25):.1f} 1",
                  f"margin_mv {1000 * (trip(SUPPLY) - 0.25):.1f} 1",
                  f"static1_mv {1000 * (0.75 - trip(SUPPLY)):.1f} 1", f"static0_mv {1000 * (trip(SUPPLY) - 0.25):.1f} 1"],
                 moves={"xa0": [(46, 0.80), (50, SUPPLY)], "xa9": [(47, 0.85), (49, SUPPLY)],
                        "xa4": [(38, 0.40), (40, SUPPLY)],
                        "xb4": [(66, 0.20), (70, 0.0)], "xb15": [(67, 0.25), (69, 0.0)], **rule},
                 droop=[(29, 0.2), (31, 0.0), (45, 0.1), (51, 0.0)])

    # Cell 15 of row A dips to 0.70 V with VDDA 60 mV down, cell 0 of row B rises to 0.20 V.
    rail = SUPPLY - 0.06
    disturb_case("disturb_read1_worse", "Disturb check, read of 1 closer, worst cells last in row A and first in row B",
                 ["flips 0 0.1", "read_errors 0 0.1", "droop_mv 60 0.5",
                  f"margin1_mv {1000 * (0.70 - trip(rail)):.1f} 1", f"margin0_mv {1000 * (trip(SUPPLY) - 0.20):.1f} 1",
                  f"margin_mv {1000 * (0.70 - trip(rail)):.1f} 1"],
                 moves={"xa15": [(46, 0.70), (50, SUPPLY)], "xa6": [(47, 0.75), (49, SUPPLY)],
                        "xb0": [(26, 0.20), (30, 0.0)], "xb10": [(27, 0.15), (29, 0.0)], **rule},
                 droop=[(45, 0.06), (51, 0.0)])

    # Cell 3 of row A falls after its read, cells 7 and 12 of row B rise in theirs.
    disturb_case("disturb_flips", "Disturb check, three cells flipped",
                 ["flips 3 0.1", "read_errors 0 0.1", f"margin0_mv {1000 * (trip(SUPPLY) - SUPPLY):.1f} 1",
                  f"margin_mv {1000 * (trip(SUPPLY) - SUPPLY):.1f} 1", f"margin1_mv {1000 * (SUPPLY - trip(SUPPLY)):.1f} 1"],
                 moves={"xa3": [(60, 0.0)], "xb7": [(66, SUPPLY)], "xb12": [(70, SUPPLY)], **rule})

    # Bit 2 misses the read of 1 and bit 9 holds a 1 into the last read of 0.
    disturb_case("disturb_read_errors", "Disturb check, bit 2 stays low and bit 9 rises late",
                 ["flips 0 0.1", "read_errors 2 0.1"], moves=rule,
                 outputs={2: [], 9: [(45.5, SUPPLY), (56.0, 0.0), (70.0, SUPPLY)]})
    disturb_case("disturb_missing_cell", "Disturb check, cell 15 of row B missing", ["fail"], moves=rule, drop=["xb15"])
    disturb_case("disturb_stuck_inverter", "Disturb check, inverter 1 of cell 15 in row A stuck low", ["fail"],
                 moves=rule, stuck=["xa15"])
    disturb_case("disturb_missing_output", "Disturb check, receiver output 7 missing", ["fail"], moves=rule, drop=["q7"])


if __name__ == "__main__":
    main()
