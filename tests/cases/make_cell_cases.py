#!/usr/bin/env python3
"""Types out the synthetic cases of the hold, disturb and idle measurements."""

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


# disturb: row A (stored 1) on VDDA, row C (stored 0) and XS1 (stored 1) on
# VDD, S drawn by sources, trip point 0.4 rail + 50 mV. SLEEP falls at 2.5 ns
# and VDDA ramps from VRET to VDD over 2 ns. Row A is read at 3 ns with a high
# phase of 10 ns, and the measurement runs to 15.5 ns.
RELEASE, RAMP = 2.5, 2.0
EDGES, FALLS = (3.0,), (13.0,)
FIGURES = "flips margin_mv margin1_mv margin0_mv droop_mv read_errors static1_mv static0_mv lead_ns vdda_read_mv"


def trip(rail):
    return 0.4 * rail + 0.05


def rail_at(time):
    """VDDA of the clean wake, in volts, at time in ns."""
    return RETENTION + (SUPPLY - RETENTION) * min(max(time - RELEASE, 0.0) / RAMP, 1.0)


def disturb_case(name, title, expects, moves=None, droop=(), outputs=None, drop=(), stuck=(), bow=0.0,
                 wake=None):
    """moves maps a cell (xa3, xc1, xs1) to (ns, volts) steps: the dip of S below VDDA in
    row A, S itself elsewhere. droop holds (ns, volts) steps of a sag of VDDA, outputs maps
    a bit to its steps, drop names what is left out, and the cells in stuck have inverter 1
    tied low. bow lifts the trip point by bow (rail - VRET)(VDD - rail), and wake holds
    (ns, volts) corners of VDDA above VRET in place of the 2 ns ramp."""
    moves = moves or {}
    wake = wake or [(RELEASE, 0.0), (RELEASE + RAMP, SUPPLY - RETENTION)]
    corners = " ".join(f"{time}n {level:.4g}" for time, level in wake)
    lines = [header(title, "disturb")]
    lines += [f"* expect: {line}" for line in expects]
    lines += ["", f".param vdd={SUPPLY} vret={RETENTION}", "VDD vdd 0 {vdd}", "VRET vret 0 {vret}",
              f"VWAKE wake 0 pwl(0 0 {corners})",
              f"VDROOP droop 0 {pwl(droop)}", "BVDDA vdda 0 V = v(vret) + v(wake) - v(droop)", ""]

    # place cells whose S follows its source through 1 kOhm and whose Q copies it
    bowed = f"{bow}*(v(supply) - {RETENTION})*({SUPPLY} - v(supply))"
    lines += [".subckt cell drive supply", "RS drive s 1k",
              f"BINV sb 0 V = 2*(0.4*v(supply) + 0.05 + {bowed}) - v(s)", "EQ q 0 drive 0 1", ".ends", ""]
    # place a stuck variant with inverter 1 tied to 0 V
    lines += [".subckt stuck drive supply", "RS drive s 1k", "VINV sb 0 0", "EQ q 0 drive 0 1", ".ends", ""]
    cells = [(f"xa{bit}", None, "vdda") for bit in range(16)]
    cells += [(f"xc{bit}", 0.0, "vdd") for bit in range(16)] + [("xs1", SUPPLY, "vdd")]
    for cell, start, supply in cells:
        if cell in drop:
            continue
        if start is None:
            lines.append(f"VDIP{cell.upper()} dip{cell} 0 {pwl(moves.get(cell, []))}")
            lines.append(f"B{cell.upper()} d{cell} 0 V = v(vdda) - v(dip{cell})")
        else:
            lines.append(f"V{cell.upper()} d{cell} 0 {pwl(moves.get(cell, []), start)}")
        lines.append(f"{cell.upper()} d{cell} {supply} {'stuck' if cell in stuck else 'cell'}")

    # draw the pins and the receiver outputs, high from the read of row A on
    lines.append("")
    clock = [(time, level) for edge, fall in zip(EDGES, FALLS) for time, level in ((edge, SUPPLY), (fall, 0.0))]
    for node, steps, start in (("clk", clock, 0.0), ("sleep", [(RELEASE, 0.0)], SUPPLY)):
        if node not in drop:
            lines.append(f"V{node.upper()} {node} 0 {pwl(steps, start)}")
    for bit in range(16):
        steps = (outputs or {}).get(bit, [(4.5, SUPPLY)])
        if f"q{bit}" not in drop:
            lines.append(f"VQ{bit} q{bit} 0 {pwl(steps)}")
    lines += [".end", ""]
    write(name, lines)


# idle: four receiver supplies loaded by resistors and four RBLs held by sources
IDLE_RUN = "1m"


def idle_case(name, title, expects, loads, levels, extra=(), drop=(), stop=IDLE_RUN):
    """loads are the resistors in ohms on the four receiver supplies, levels the RBLs in
    volts, extra holds more lines, and drop names what is left out."""
    lines = [HEADER.replace("make_cases.py", "make_cell_cases.py").format(title=title, measure="idle")]
    lines += [f"* expect: {line}" for line in expects]
    lines += ["", f".param vdd={SUPPLY}"]
    for column, (load, level) in enumerate(zip(loads, levels)):
        if f"vrec{column}" not in drop:
            lines += [f"VREC{column} vrec{column} 0 {{vdd}}", f"RREC{column} vrec{column} 0 {load:g}"]
        if f"rbl{column}" not in drop:
            lines.append(f"VRBL{column} rbl{column} 0 {level}")
    lines += list(extra) + [f".tran 1u {stop}", ".end", ""]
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
              ["fail snm_mv"], complement="sbar")
    hold_case("hold_missing_cell", "Hold check, pair placed under another instance name", (0.375, 10), (0.375, 10),
              ["fail snm_mv"], instance="xcell")

    # With no dip, S of row A rides on the rail, so the read of 1 comes closest
    # at the release, 0.6 VRET - 50 mV. A measure that kept the trip point of
    # VDD would find 220 mV there.
    top = 1000 * (SUPPLY - trip(SUPPLY))
    disturb_case("disturb_clean_wake", "Disturb check, no cell moves, the wake ramp alone",
                 ["flips 0 0.1", "read_errors 0 0.1", f"margin1_mv {1000 * (rail_at(RELEASE) - trip(rail_at(RELEASE))):.1f} 1",
                  f"margin0_mv {1000 * trip(SUPPLY):.1f} 1", f"static0_mv {1000 * trip(SUPPLY):.1f} 1",
                  f"static1_mv {top:.1f} 1", f"vdda_read_mv {1000 * rail_at(EDGES[0]):.1f} 0.5", "lead_ns 0.5 0.005"])

    # Cell 15 of row A dips 0.5 V below VDDA in its read, and cell 0 of row C
    # rises to 0.35 V. VDDA sags 350 mV in the read of 1, more than the
    # 337.5 mV still missing at its edge, and less than the 450 mV missing at
    # the release, which must not count.
    disturb_case("disturb_read1_worse", "Disturb check, read of 1 closer, worst cells last in row A and first in row C",
                 ["flips 0 0.1", "read_errors 0 0.1", "droop_mv 350 0.5",
                  f"margin1_mv {1000 * (SUPPLY - 0.5 - trip(SUPPLY)):.1f} 1",
                  f"margin0_mv {1000 * (trip(SUPPLY) - 0.35):.1f} 1", f"margin_mv {1000 * (SUPPLY - 0.5 - trip(SUPPLY)):.1f} 1",
                  f"static0_mv {1000 * (trip(SUPPLY) - 0.35):.1f} 1", f"static1_mv {1000 * (0.9 - trip(SUPPLY)):.1f} 1"],
                 moves={"xa15": [(8, 0.5), (10, 0.0)], "xa6": [(8.5, 0.45), (10, 0.0)],
                        "xc0": [(6, 0.35), (7, 0.0)], "xc10": [(7.5, 0.30), (8.5, 0.0)],
                        "xs1": [(12, 0.9), (12.8, SUPPLY)]},
                 droop=[(11, 0.35), (12, 0.0)])

    # VDDA rests halfway for 3 ns, where a trip point bowed by 0.4 V/V2 lies
    # 20 mV above the straight line from VRET to VDD, and cell 5 of row A dips
    # 0.4 V there. A measure that took the straight line would find 135 mV.
    middle = (SUPPLY + RETENTION) / 2
    bowed = trip(middle) + 0.4 * (middle - RETENTION) * (SUPPLY - middle)
    disturb_case("disturb_bowed_trip", "Disturb check, trip point bowed above the line, dip with VDDA halfway",
                 ["flips 0 0.1", f"margin1_mv {1000 * (middle - 0.4 - bowed):.2f} 1",
                  f"margin_mv {1000 * (middle - 0.4 - bowed):.2f} 1"],
                 moves={"xa5": [(4.5, 0.4), (5.5, 0.0)]}, bow=0.4,
                 wake=[(RELEASE, 0.0), (3.0, middle - RETENTION), (6.0, middle - RETENTION), (6.5, SUPPLY - RETENTION)])

    # Cell 0 of row A dips 0.42 V and cell 15 of row C rises to 0.40 V. Cell 4
    # of row A dips 0.9 V at 1.5 ns, before the release, and VDDA sags 500 mV
    # at 1.5 ns, before the read edge, so neither must count.
    disturb_case("disturb_read0_worse", "Disturb check, read of 0 closer, worst cells first in row A and last in row C",
                 ["flips 0 0.1", "read_errors 0 0.1", "droop_mv 360 0.5",
                  f"margin1_mv {1000 * (SUPPLY - 0.42 - trip(SUPPLY)):.1f} 1",
                  f"margin0_mv {1000 * (trip(SUPPLY) - 0.40):.1f} 1", f"margin_mv {1000 * (trip(SUPPLY) - 0.40):.1f} 1",
                  f"static0_mv {1000 * (trip(SUPPLY) - 0.40):.1f} 1", f"static1_mv {1000 * (0.75 - trip(SUPPLY)):.1f} 1"],
                 moves={"xa0": [(8, 0.42), (10, 0.0)], "xa9": [(9, 0.40), (10, 0.0)], "xa4": [(1.5, 0.9), (2.0, 0.0)],
                        "xc15": [(10, 0.40), (12, 0.0)], "xc2": [(11, 0.30), (12, 0.0)],
                        "xs1": [(12, 0.75), (12.8, SUPPLY)]},
                 droop=[(1.5, 0.5), (2.0, 0.0), (11, 0.36), (12, 0.0)])

    # Cell 3 of row A falls at the end of its read, cell 12 of row C rises,
    # and XS1 falls.
    disturb_case("disturb_flips", "Disturb check, three cells flipped",
                 ["flips 3 0.1", "read_errors 0 0.1", f"margin1_mv {-1000 * trip(SUPPLY):.1f} 1",
                  f"margin0_mv {1000 * (trip(SUPPLY) - SUPPLY):.1f} 1", f"margin_mv {1000 * (trip(SUPPLY) - SUPPLY):.1f} 1",
                  f"static1_mv {-1000 * trip(SUPPLY):.1f} 1"],
                 moves={"xa3": [(14, SUPPLY)], "xc12": [(10, SUPPLY)], "xs1": [(12, 0.0)]})

    # Bit 0 misses the read of 1 and bit 15 falls back before the sample, at
    # 12.25 ns; the bench simulates only these two receivers in full.
    disturb_case("disturb_read_errors", "Disturb check, bit 0 stays low and bit 15 falls back",
                 ["flips 0 0.1", "read_errors 2 0.1"], outputs={0: [], 15: [(4.5, SUPPLY), (11.5, 0.0)]})

    failed = "fail " + FIGURES
    disturb_case("disturb_missing_cell", "Disturb check, cell 12 of row A missing", [failed], drop=["xa12"])
    disturb_case("disturb_missing_rule_cell", "Disturb check, cell 7 of row C missing", [failed], drop=["xc7"])
    disturb_case("disturb_stuck_inverter", "Disturb check, inverter 1 of cell 15 in row A stuck low", [failed],
                 stuck=["xa15"])
    disturb_case("disturb_missing_output", "Disturb check, receiver output 15 missing", [failed], drop=["q15"])
    disturb_case("disturb_missing_clock", "Disturb check, clock pin missing", [failed], drop=["clk"])
    disturb_case("disturb_missing_release", "Disturb check, SLEEP pin missing", [failed], drop=["sleep"])

    # idle: 12 MOhm on 1.2 V draws 0.1 uA, 24 MOhm 0.05 uA
    ladder = [12e6, 24e6, 48e6, 120e6]
    idle_case("idle_first_worst", "Idle check, column 0 draws most and holds RBL highest",
              ["receiver_ua 0.1 0.001", "receiver_mid_ua 0.1 0.001", "worst_column 0 0.1", "rbl_mv 2.0 0.01",
               "receiver3_ua 0.01 0.0002", "rbl3_mv 0 0.01"],
              ladder, [0.002, 0.001, 0.0005, 0.0])
    idle_case("idle_last_worst", "Idle check, column 3 draws most, column 0 holds RBL highest",
              ["receiver_ua 0.1 0.001", "worst_column 3 0.1", "rbl_mv 3.0 0.01", "receiver0_ua 0.01 0.0002"],
              ladder[::-1], [0.003, 0.001, 0.0005, 0.0002])

    # Column 1 draws 20 uA for its first 100 us, as a floating RBL would, then
    # 80 nA more than its resistor. Only the late windows count.
    idle_case("idle_settling", "Idle check, column 1 draws 20 uA early and settles to 0.13 uA",
              ["receiver_ua 0.13 0.001", "receiver_mid_ua 0.13 0.001", "worst_column 1 0.1", "receiver1_ua 0.13 0.001"],
              ladder, [0.0, 0.0, 0.0, 0.0], extra=["IEXTRA vrec1 0 pwl(0 20u 100u 20u 200u 80n)"])

    # Column 2 still drifts: 25 nA and a ramp from 0 at 0.3 ms to 0.2 uA at 1 ms,
    # 67.9 nA in the middle window and 210.7 nA in the last.
    idle_case("idle_drifting", "Idle check, column 2 still rising at the end of the run",
              ["receiver_ua 0.2107 0.001", "receiver_mid_ua 0.1 0.001", "worst_column 2 0.1",
               "receiver2_mid_ua 0.0679 0.001"],
              ladder, [0.0, 0.0, 0.0, 0.0], extra=["IEXTRA vrec2 0 pwl(0 0 300u 0 1m 200n)"])
    idle_figures = "fail receiver_ua receiver_mid_ua rbl_mv worst_column receiver0_ua"
    idle_case("idle_missing_supply", "Idle check, supply of receiver 2 missing", [idle_figures], ladder,
              [0.0] * 4, drop=["vrec2"])
    idle_case("idle_missing_rbl", "Idle check, RBL of column 1 missing", [idle_figures], ladder, [0.0] * 4,
              drop=["rbl1"])
    idle_case("idle_short_run", "Idle check, run ends at 0.5 ms", [idle_figures], ladder, [0.0] * 4, stop="0.5m")


if __name__ == "__main__":
    main()
