#!/usr/bin/env python3
"""havloop Liberty characterisation benches"""

import argparse
import json
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
from measure import BITS, ROWS, Failure, read_waves

sys.path.insert(0, str(measure.ROOT / "sweeps"))
sys.path.insert(0, str(measure.ROOT / "benches"))
from input_timing import bisect  # noqa: E402
import make_nodesets  # noqa: E402
import constraints  # noqa: E402

ROOT = measure.ROOT
RECORD = "liberty.json"

# every driven edge, 20 to 80 %, and its straight ramp from rail to rail
SLEW_NS = 0.1
RAMP_NS = SLEW_NS / (measure.UPPER - measure.LOWER)
# A sharper edge on the input under test, CLK keeping its own: a data bit
# rising on an edge of 0.02 ns reached its latch sooner and needed more hold
# than on the view's 0.1 ns (at ss, D rising 0.169 ns after CLK was taken on
# the sharp edge and kept out on the view's), while a sharp CLK closed the
# latches sooner. The sharp edge is a fifth of the view's slew.
SHARP_SLEW_NS = 0.02
SHARP_RAMP_NS = SHARP_SLEW_NS / (measure.UPPER - measure.LOWER)

# output loads: below and above an sg13g2_buf_1 input (2.3 fF), and a long wire
LOADS_PF = (0.001, 0.01, 0.05)

PERIOD_NS = 20.0
FIRST_EDGE_NS = 3.0

# Steps of at most 0.1 ns, as in the access bench, which read its access time
# 0.3 % shorter than with steps of 0.05 ns and 0.8 % shorter than with 0.2 ns.
ARC_STEP_NS = 0.1
SEARCH_STEP_NS = 1.0

# Every search runs at the project's reltol of 1e-4. The searches of WE, A and
# D once ran at 1e-3, which halved their time points, but a verdict is a race
# between an input and a latch's clock: at ss, D rising 0.150 ns after CLK
# stayed out of its latch at 1e-3 and was taken at 1e-4 (its latch output
# rose 0.61 ns after CLK, and 0.54 ns at 1e-5).
OPTIONS = ".options klu"

# Q is judged this long after each rising edge, after CLK has fallen and the
# output latch has closed, and before any input moves for the next edge.
SETTLE_NS = 17.0

# Search brackets and steps: 0.6 ns halved 6 times ends 9.4 ps wide, within
# the 10 ps that the search of the latches alone asks; that search needed at
# most 36 ps of hold and 20 ps of setup. SLEEP rising blocks an access only
# once the latched SLEEP has crossed its long line to the read enable: at tt a
# rise 0.32 ns before CLK still let the read through and one 0.96 ns before
# blocked it, so its bracket reaches 2.2 ns before the edge (9.8 ps at the end).
BRACKET_NS = (-0.3, 0.3)
STEPS = 6
# The data and address latches close only as CLKD rises, about 0.32 ns after
# CLK at ss, so their holds may lie near or past 0.3 ns: their bracket is
# twice as wide, halved once more (9.4 ps at the end).
LATCH_BRACKET_NS = (-0.6, 0.6)
LATCH_STEPS = 7
# A closing run checks every found figure again with every key of its group at
# its final offset; a key that fails there moves one final bracket width
# further, at most this many times.
CLOSING_ROUNDS = 12
SLEEP_BRACKET_NS = (-2.2, 0.3)
SLEEP_STEPS = 8

MACRO_PINS = (["clk"] + [f"a{bit}" for bit in range(4)] + ["we"] + [f"d{bit}" for bit in range(BITS)]
              + ["sleep"] + [f"q{bit}" for bit in range(BITS)] + ["vdd", "vret", "0"])
INPUTS = ["clk"] + [f"a{bit}" for bit in range(4)] + ["we"] + [f"d{bit}" for bit in range(BITS)] + ["sleep"]
BUSES = {"a": 4, "d": BITS}


def preset_word(row):
    """Array data of the searches: every bit of row r repeats r, so Q bit j shows address bit j mod 4."""
    return row * 0x1111


# netlist names

def subcircuits(text):
    """Nets of every subcircuit in a SPICE text, lower case, with its instances' subcircuits."""
    found, current = {}, None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            found[current] = {"nets": {field.lower() for field in fields[2:] if "=" not in field}, "instances": {}}
        elif keyword.startswith(".ends"):
            current = None
        elif current and not keyword.startswith("."):
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if keyword.startswith("x") and nodes:
                found[current]["instances"][keyword] = nodes[-1]
                nodes = nodes[:-1]
            found[current]["nets"].update(nodes)
    return found


def block(text, name):
    """The lines of one subcircuit, from .subckt to .ends."""
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise Failure(f"no subcircuit {name}")
    return match.group(0)


class Netlist:
    """The netlist that signoff hands a command bench: either the drawn leaves, each extracted, below
    the schematic levels havloop and havloop_periphery, or the whole macro extracted flat."""

    def __init__(self, path):
        text = Path(path).read_text()
        self.path = Path(path)
        self.cells = subcircuits(text)
        self.flat = "havloop" in self.cells
        self.kind = "macro-extracted" if self.flat else "leaf-extracted"
        self.levels = {}
        if not self.flat:
            top = (ROOT / "circuits" / "havloop.sp").read_text()
            periphery = (ROOT / "circuits" / "havloop_periphery.sp").read_text()
            self.wrapper = block(top, "havloop")
            self.levels = subcircuits(self.wrapper + "\n" + periphery)
            for level in self.levels.values():
                for instance, cell in level["instances"].items():
                    if cell not in self.cells and cell not in self.levels:
                        raise Failure(f"{self.path} lacks the cell {cell} of {instance}")

    def includes(self):
        if self.flat:
            return []
        return [f".include {ROOT / 'circuits' / 'havloop_periphery.sp'}", self.wrapper]

    def node(self, *path):
        """The simulator's name of a net inside the macro instance XMACRO, given by its schematic path."""
        path = [part.lower() for part in path]
        name, cell, levels = "xmacro", "havloop", self.levels
        for index, part in enumerate(path):
            if cell in self.cells and not (cell in levels and not self.flat):
                rest = "_".join(path[index:])
                if rest not in self.cells[cell]["nets"]:
                    raise Failure(f"the extracted {cell} has no net {rest}")
                return f"{name}.{rest}"
            level = levels[cell]
            if index == len(path) - 1:
                if part not in level["nets"]:
                    raise Failure(f"{cell} has no net {part}")
                return f"{name}.{part}"
            if part not in level["instances"]:
                raise Failure(f"{cell} has no instance {part}")
            name, cell = f"{name}.{part}", level["instances"][part]
        raise Failure("an empty path names no net")


# decks

def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VRET", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise Failure(f"{name} is not set")
        values[name[8:].lower()] = os.environ[name]
    values["vdd"], values["vret"] = float(values["vdd"]), float(values["vret"])
    values["dir"] = Path(values["dir"])
    return values


def ramp_points(initial, changes, supply, ramp=RAMP_NS):
    """PWL points of a rail-to-rail input: initial level, then each change (time in ns, new level,
    and optionally its own ramp) centred on its time, each a straight ramp of ramp ns from rail to
    rail unless the change gives its own."""
    points = [(0.0, initial * supply)]
    level = initial
    for moment, new, *own in sorted(changes):
        if new == level:
            continue
        width = own[0] if own else ramp
        start = moment - width / 2
        if start <= points[-1][0]:
            raise Failure(f"changes at {moment:g} ns overlap")
        points += [(start, level * supply), (start + width, new * supply)]
        level = new
    return " ".join(f"{moment:.6f}n {value:.6g}" for moment, value in points)


def clock_source(edges, supply):
    """CLK from an ideal ramp source, rising through half supply at each edge, 50 % duty."""
    high = PERIOD_NS / 2
    changes = [(edge, 1) for edge in edges] + [(edge + high, 0) for edge in edges]
    return f"VCLK clk 0 pwl({ramp_points(0, changes, supply)})"


def ic_lines(netlist, cells, outputs):
    """.ic of stored data, through each cell's node at ground so that its high node settles on VDDA,
    and of the output latches."""
    terms = []
    for (row, column), value in sorted(cells.items()):
        terms.append(f"v({netlist.node('xarray', f'x{row}_{column}', 'sb' if value else 's')})=0")
    for bit, value in outputs.items():
        high, low = ("zb", "z") if value else ("z", "zb")
        terms.append(f"v({netlist.node('xperiphery', f'xrr{bit}', high)})={{vdd}}")
        terms.append(f"v({netlist.node('xperiphery', f'xrr{bit}', low)})=0")
    return [".ic " + " ".join(terms[index:index + 6]) for index in range(0, len(terms), 6)]


def write_deck(path, title, env, netlist, body, saves, stop_ns, max_step_ns, waves, options=OPTIONS):
    lines = [f"havloop Liberty characterisation, {title}",
             f".include {env['header']}",
             f".include {env['netlist']}"]
    lines += netlist.includes()
    lines += [options, "VDD vdd 0 {vdd}", "VRET vret 0 {vret}",
              "XMACRO " + " ".join(MACRO_PINS) + " havloop"]
    lines += body
    lines += [".save " + " ".join(saves),
              ".control", "set num_threads=1",
              f"tran {min(max_step_ns, 0.01):g}n {stop_ns:g}n 0 {max_step_ns:g}n",
              "rusage all", "set wr_vecnames", "set wr_singlescale",
              f"wrdata {waves} " + " ".join(saves),
              ".endc", ".end", ""]
    path.write_text("\n".join(lines))


def simulate(deck):
    """Runs ngspice on one deck; a time step too small, any error line or a failed exit stops the bench."""
    log = deck.with_suffix(".log")
    print(f"liberty: ngspice {deck.name}", flush=True)
    with open(log, "w") as output:
        code = subprocess.call(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=deck.parent)
    for line in log.read_text().splitlines():
        lowered = line.lower()
        if line.startswith(("Error", "ERROR", "Fatal", "FATAL")) or "timestep too small" in lowered \
                or "no such vector" in lowered:
            raise Failure(f"ngspice failed on {deck.name}: {line.strip()}")
    if code != 0:
        raise Failure(f"ngspice exited with {code} on {deck.name}; see {log}")
    seconds = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log.read_text())
    return float(seconds[-1]) if seconds else None


def fixed_inputs(levels):
    """Inputs held at a rail: 1 on the supply, 0 on ground, each through its own source."""
    return [f"V{pin.upper()} {pin} 0 {{{'vdd' if level else 0}}}" for pin, level in levels.items()]


def record(env, netlist, name, figures):
    path = env["dir"] / RECORD
    data = json.loads(path.read_text()) if path.exists() else {}
    data.update({"corner": env["corner"], "vdd": env["vdd"], "vret": env["vret"],
                 "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")), "netlist": netlist.kind,
                 "folder": str(env["dir"].relative_to(ROOT)) if env["dir"].is_relative_to(ROOT) else str(env["dir"])})
    data[name] = figures
    path.write_text(json.dumps(data, indent=1) + "\n")


# CLK to Q

def arcs(env, netlist):
    """Two reads at each load: row 15 (0xFFFF) after Q at 0, then row 0 (0x0000)."""
    edges = [FIRST_EDGE_NS, FIRST_EDGE_NS + PERIOD_NS]
    stop = edges[1] + PERIOD_NS / 2
    cells = {(row, column): int(row == 15) for row in range(ROWS) for column in range(BITS)}
    saves = ["v(clk)"] + [f"v(q{bit})" for bit in range(BITS)]
    found, guesses = {}, []
    for index, load in enumerate(LOADS_PF):
        body = [clock_source(edges, env["vdd"])]
        for bit in range(4):
            body.append(f"VA{bit} a{bit} 0 pwl({ramp_points(1, [(edges[0] + 15.0, 0)], env['vdd'])})")
        body += fixed_inputs({pin: 0 for pin in ["we", "sleep"] + [f"d{bit}" for bit in range(BITS)]})
        body += [f"CLOAD{bit} q{bit} 0 {load}p" for bit in range(BITS)]
        body += ic_lines(netlist, cells, {bit: 0 for bit in range(BITS)})
        body += guesses
        deck = env["dir"] / f"arc_{index}.sp"
        waves = env["dir"] / f"arc_{index}.txt"
        write_deck(deck, f"CLK to Q at {load} pF", env, netlist, body, saves, stop, ARC_STEP_NS, waves)
        seconds = simulate(deck)
        if not guesses:
            guesses.extend(nodesets(deck.with_suffix(".log"), deck))
        result = measure.clock_to_output(read_waves(waves), env["vdd"], 1e-9 * (PERIOD_NS / 2 - 0.5))
        result["load_pf"] = load
        result["seconds"] = seconds
        found[str(load)] = result
        for direction in ("rise", "fall"):
            print(f"clk_q_{direction}_{index}_ns = {result[direction]['delay_ns']:.4f}")
            print(f"q_{direction}_transition_{index}_ns = {result[direction]['transition_ns']:.4f}")
    record(env, netlist, "arcs", {"slew_ns": SLEW_NS, "loads_pf": list(LOADS_PF), "tables": found})


# pin capacitance

CAP_START_NS = 16.0
CAP_SPACING_NS = 1.0
CAP_WINDOW_NS = 0.45


def pins(env, netlist):
    """Each input rises and falls alone with CLK low, so the address and data latches are open;
    CLK rises and falls first, for a read of row 0."""
    supply = env["vdd"]
    cells = {(row, column): (preset_word(row) >> column) & 1 for row in range(ROWS) for column in range(BITS)}
    others = [pin for pin in INPUTS if pin != "clk"]
    windows = {"clk": (FIRST_EDGE_NS, FIRST_EDGE_NS + PERIOD_NS / 2)}
    body = [clock_source([FIRST_EDGE_NS], supply)]
    for index, pin in enumerate(others):
        rise = CAP_START_NS + CAP_SPACING_NS * index
        windows[pin] = (rise, rise + CAP_SPACING_NS / 2)
        body.append(f"V{pin.upper()} {pin} 0 pwl({ramp_points(0, [(rise, 1), (rise + CAP_SPACING_NS / 2, 0)], supply)})")
    body += ic_lines(netlist, cells, {bit: 0 for bit in range(BITS)})
    stop = CAP_START_NS + CAP_SPACING_NS * len(others) + 1.0
    saves = ["v(clk)"] + [f"i(v{pin})" for pin in INPUTS]
    deck, waves = env["dir"] / "pins.sp", env["dir"] / "pins.txt"
    write_deck(deck, "input pin capacitance", env, netlist, body, saves, stop, ARC_STEP_NS, waves)
    seconds = simulate(deck)
    columns = read_waves(waves)
    found = {}
    for pin, (rise, fall) in windows.items():
        half = RAMP_NS / 2
        up = measure.capacitance(columns, f"v{pin}", 1e-9 * (rise - half), 1e-9 * (rise + CAP_WINDOW_NS), supply)
        down = -measure.capacitance(columns, f"v{pin}", 1e-9 * (fall - half), 1e-9 * (fall + CAP_WINDOW_NS), supply)
        found[pin] = {"rise_pf": 1e12 * up, "fall_pf": 1e12 * down}
        print(f"{pin}_cap_ff = {1e3 * max(found[pin]['rise_pf'], found[pin]['fall_pf']):.3f}")
    record(env, netlist, "pins", {"seconds": seconds, "window_ns": CAP_WINDOW_NS, "pins": found})


# leakage

LEAK_STOP_US = 20.0
LEAK_FROM_US = 10.0
SETTLED = 0.02


def leakage(env, netlist):
    """Clock stopped low, every cell holding 1 and every other input low, awake and asleep, each
    from its own operating point."""
    cells = {(row, column): 1 for row in range(ROWS) for column in range(BITS)}
    found = {}
    for state, sleep in (("awake", 0), ("asleep", 1)):
        body = fixed_inputs({pin: int(pin == "sleep" and sleep) for pin in INPUTS})
        body += ic_lines(netlist, cells, {bit: 0 for bit in range(BITS)})
        saves = ["i(vdd)", "i(vret)"]
        deck, waves = env["dir"] / f"leakage_{state}.sp", env["dir"] / f"leakage_{state}.txt"
        write_deck(deck, f"leakage {state}", env, netlist, body, saves, 1e3 * LEAK_STOP_US, 100.0, waves)
        seconds = simulate(deck)
        power, currents = measure.leakage(read_waves(waves), {"vdd": env["vdd"], "vret": env["vret"]},
                                          1e-6 * LEAK_FROM_US, 1e-6 * LEAK_STOP_US, SETTLED)
        found[state] = {"power_nw": 1e9 * power, "idd_na": 1e9 * currents["vdd"], "iret_na": 1e9 * currents["vret"],
                        "seconds": seconds}
        print(f"leakage_{state}_nw = {1e9 * power:.4g}")
        print(f"idd_{state}_na = {1e9 * currents['vdd']:.4g}")
        print(f"iret_{state}_na = {1e9 * currents['vret']:.4g}")
    record(env, netlist, "leakage", found)


# the view's hold of D against the extracted macro

# The word written and the word that D turns to after the edge: half the bits
# rise and half fall, each at its own pin's hold in the view.
HOLD_OLD, HOLD_NEW = 0x0F0F, 0xF0F0
# Q loaded as by one sg13g2_buf_1 input each
HOLD_LOAD_PF = 0.0023
# a D change must cross half supply within this of its place in the view
PLACED_PS = 1.0


def data_hold_changes(view, old, new):
    """Each D bit's change (ns after the edge, new level) at its pin's hold in the view, rising
    bits at the rising hold and falling ones at the falling hold; bits that keep their level
    have none."""
    changes = {}
    for bit in range(BITS):
        before, after = (old >> bit) & 1, (new >> bit) & 1
        if before == after:
            continue
        pin = f"D{bit}"
        if pin not in view:
            raise Failure(f"the view has no constraint of {pin}")
        changes[bit] = (view[pin]["hold_rise" if after else "hold_fall"], after)
    return changes


def wrong_bits(seen, expected):
    """Bits of the probed rows that differ from the expected words after the access; a row
    without probes fails."""
    count = 0
    for row, value in expected.items():
        if row not in seen["stored_after"]:
            raise Failure(f"row {row} has no stored word")
        count += bin(seen["stored_after"][row] ^ value).count("1")
    return count


def placed(columns, changes, clock, supply):
    """Each changing D bit's crossing of half supply after the clock edge, in ns; it must cross
    once in its direction within 1 ns of the edge and lie where its change was put."""
    found = {}
    for bit, (offset, level) in changes.items():
        direction = "rise" if level else "fall"
        moments = [moment for moment in measure.crossings(columns["time"], measure.column(columns, f"v(d{bit})"),
                                                          supply / 2, direction) if abs(moment - clock) < 1e-9]
        if len(moments) != 1:
            raise Failure(f"D{bit} crosses {len(moments)} times near the edge, not once")
        found[bit] = 1e9 * (moments[0] - clock)
        if abs(found[bit] - offset) * 1e3 > PLACED_PS:
            raise Failure(f"D{bit} crosses {found[bit]:.4f} ns after CLK, not {offset:.4f} ns")
    return found


def data_hold(env, netlist):
    """Three writes of HOLD_OLD to row 0, every row preset to 0, A and WE held and SLEEP low. After
    the first edge every changing D bit turns to HOLD_NEW at once, at the latest hold in the view
    of any of them (for each bit, the hold of its own direction); after the second each bit turns
    at its own hold; after the third every bit turns at once again, on a sharp edge. D returns to
    HOLD_OLD 15 ns after each edge. The figure is the number of bits of the array that differ,
    after any of the writes, from row 0 holding HOLD_OLD and every other row 0."""
    supply = env["vdd"]
    view_path = ROOT / "liberty" / f"havloop_{env['corner']}.lib"
    try:
        view = constraints.constraints(view_path)
    except constraints.Failure as error:
        raise Failure(f"the view: {error}")
    own = data_hold_changes(view, HOLD_OLD, HOLD_NEW)
    latest = max(offset for offset, _ in own.values())
    together = {bit: (latest, level) for bit, (_, level) in own.items()}
    writes = [("together", together, RAMP_NS), ("own", own, RAMP_NS), ("together_sharp", together, SHARP_RAMP_NS)]
    edges = [FIRST_EDGE_NS + PERIOD_NS * index for index in range(len(writes))]
    probes = search_probes(netlist)
    body = [clock_source(edges, supply)]
    body += fixed_inputs({"a0": 0, "a1": 0, "a2": 0, "a3": 0, "we": 1, "sleep": 0})
    for bit in range(BITS):
        initial = (HOLD_OLD >> bit) & 1
        moves = [move for edge, (_, changes, ramp) in zip(edges, writes) if bit in changes
                 for move in ((edge + changes[bit][0], changes[bit][1], ramp), (edge + 15.0, initial))]
        body.append(f"VD{bit} d{bit} 0 pwl({ramp_points(initial, moves, supply)})")
    body += [f"CLOAD{bit} q{bit} 0 {HOLD_LOAD_PF}p" for bit in range(BITS)]
    body += ic_lines(netlist, {(row, column): 0 for row in range(ROWS) for column in range(BITS)},
                     {bit: 0 for bit in range(BITS)})
    saves = (["v(clk)"] + [f"v(d{bit})" for bit in range(BITS)] + [probes["vdda"]] + probes["rwl"] + probes["wwl"]
             + probes["q"] + [node for row in range(ROWS) for node in probes["cells"][row]])
    deck, waves = env["dir"] / "data_hold.sp", env["dir"] / "data_hold.txt"
    write_deck(deck, "the view's hold of D", env, netlist, body, saves, edges[-1] + SETTLE_NS + 1.0, SEARCH_STEP_NS,
               waves)
    seconds = simulate(deck)
    columns = read_waves(waves)
    clocks = measure.rising_edges(columns, supply, len(edges))
    expected = {row: HOLD_OLD if row == 0 else 0 for row in range(ROWS)}
    found = {}
    for (name, changes, ramp), clock in zip(writes, clocks):
        offsets = placed(columns, changes, clock, supply)
        seen = measure.observe(columns, supply, clock, 1e-9 * SETTLE_NS, probes)
        found[name] = {"offsets_ns": offsets, "ramp_ns": ramp, "stored": seen["stored_after"],
                       "errors": wrong_bits(seen, expected)}
        print(f"liberty: {name}: D turned {min(offsets.values()):.4f} to {max(offsets.values()):.4f} ns after CLK "
              f"on ramps of {ramp:.4f} ns; row 0 holds 0x{seen['stored_after'][0]:04X} for 0x{HOLD_OLD:04X}, "
              f"{found[name]['errors']} bits wrong; write rows {sorted(seen['write_rows'])}, "
              f"read rows {sorted(seen['read_rows'])}")
    waves.unlink()
    errors = sum(entry["errors"] for entry in found.values())
    record(env, netlist, "data_hold", {"view": str(view_path.relative_to(ROOT)), "writes": found, "errors": errors,
                                       "seconds": seconds})
    print(f"errors = {errors}")


# setup and hold

# Each group is a sequence of accesses at rising edges 1 to 4. A change names
# its input, its edge, and either the test whose offset the search sets or a
# fixed time after the edge, in ns; a bus changes every bit whose value
# changes, each bit under its own test. Every access is judged on what it did,
# so a failed test never decides the verdict of a later one.
def data_writes(first, second, tests):
    """Writes of D to rows 15 and 0 in turn at edges 1 to 4: D turns from first to second and back
    under the tests named, one for each edge. The address moves only 15 ns after each edge, so
    each verdict is judged on the addressed row alone."""
    return {
        "initial": {"sleep": 0, "we": 1, "a": 15, "d": first},
        "changes": [
            ("d", 1, tests[0], second), ("a", 1, 15.0, 0),
            ("d", 2, tests[1], first), ("a", 2, 15.0, 15),
            ("d", 3, tests[2], second), ("a", 3, 15.0, 0),
            ("d", 4, tests[3], first),
        ],
        "operations": {1: "write", 2: "write", 3: "write", 4: "write"},
        "bracket_ns": LATCH_BRACKET_NS,
        "options": OPTIONS,
    }


GROUPS = {
    # SLEEP in reads of rows 15 and 0, the first one after a long sleep (the macro starts asleep)
    "sleep": {
        "initial": {"sleep": 1, "we": 0, "a": 15, "d": 0xAAAA},
        "changes": [
            ("sleep", 1, "setup_fall", 0), ("a", 1, 15.0, 0),
            ("sleep", 2, "hold_rise", 1), ("a", 2, 15.0, 15),
            ("sleep", 3, "hold_fall", 0),
            ("sleep", 4, "setup_rise", 1),
        ],
        "operations": {1: "read", 2: "read", 3: "blocked", 4: "blocked"},
        "bracket_ns": SLEEP_BRACKET_NS,
        "steps": SLEEP_STEPS,
        "options": OPTIONS,
    },
    # WE in writes of 0xAAAA to row 5 and 0x5555 to row 10, then reads of both
    "enable": {
        "initial": {"sleep": 0, "we": 0, "a": 5, "d": 0xAAAA},
        "changes": [
            ("we", 1, "setup_rise", 1), ("a", 1, 15.0, 10), ("d", 1, 15.0, 0x5555),
            ("we", 2, "hold_fall", 0), ("a", 2, 15.0, 5),
            ("we", 3, "hold_rise", 1), ("a", 3, 15.0, 10),
            ("we", 4, "setup_fall", 0),
        ],
        "operations": {1: "write", 2: "write", 3: "read", 4: "read"},
        "bracket_ns": BRACKET_NS,
        "steps": STEPS,
        "options": OPTIONS,
    },
    # every address bit, in writes of a held word to rows 15 and 0; nothing else moves near an edge
    "address": {
        "initial": {"sleep": 0, "we": 1, "a": 0, "d": 0x5555},
        "changes": [
            ("a", 1, "setup_rise", 15), ("a", 1, 15.0, 0),
            ("a", 2, "hold_rise", 15),
            ("a", 3, "hold_fall", 0), ("a", 3, 15.0, 15),
            ("a", 4, "setup_fall", 0),
        ],
        "operations": {1: "write", 2: "write", 3: "write", 4: "write"},
        "bracket_ns": LATCH_BRACKET_NS,
        "steps": LATCH_STEPS,
        "options": OPTIONS,
    },
    # every data bit, in writes that change every bit of rows 15 and 0; closed also on words whose
    # bits move both ways at once, as a write of 0x0F0F whose D turns to 0xF0F0
    "data": dict(data_writes(0xFFFF, 0x0000, ("setup_fall", "setup_rise", "hold_fall", "hold_rise")),
                 steps=LATCH_STEPS,
                 closing={"data_both_ways": data_writes(0x0F0F, 0xF0F0, ("setup", "setup", "hold", "hold"))}),
}
# and on the same words with every bit moving together at the strictest figure of its kind: a
# rising bit's hold needed more with its neighbours falling at the same moment
GROUPS["data"]["closing"]["data_together"] = dict(GROUPS["data"]["closing"]["data_both_ways"], together=True)
# Every group closes also with its input under test on sharp edges; the data on
# its words that move both ways, each bit at its own figure and all together.
for _name, _plan in GROUPS.items():
    if _name == "data":
        for _other in ("data_both_ways", "data_together"):
            _plan["closing"][f"{_other}_sharp"] = dict(_plan["closing"][_other], sharp=True)
    else:
        _plan.setdefault("closing", {})[f"{_name}_sharp"] = dict(
            {key: value for key, value in _plan.items() if key != "closing"}, sharp=True)


def edge_count(plan):
    return len(plan["operations"])


def bits_of(name):
    return [f"{name}{bit}" for bit in range(BUSES[name])] if name in BUSES else [name]


def level(value, name, pin):
    return (value >> int(pin[len(name):])) & 1 if name in BUSES else value


def edge_time(edge):
    return FIRST_EDGE_NS + PERIOD_NS * (edge - 1)


def schedule(plan, offsets):
    """Each input bit's changes (time in ns, level), each edge's keys with the level that the latch
    must take (the new level for a setup test, the old one for a hold test), and the value of each
    input that the access at each edge must use. A bus under test changes only the bits whose
    value changes, each under its own key; a test named without its direction ("setup" or "hold")
    takes each bit's own direction."""
    values = dict(plan["initial"])
    changes = {pin: [] for name in values for pin in bits_of(name)}
    tests = {edge: {} for edge in range(1, edge_count(plan) + 1)}
    at_edge = {}
    ordered = sorted(plan["changes"], key=lambda change: (change[1], 0.0 if isinstance(change[2], str) else change[2]))
    for edge in tests:
        at_edge[edge] = dict(values)
        for name, when, shift, new in ordered:
            if when != edge:
                continue
            keyed = isinstance(shift, str)
            for pin in bits_of(name):
                old_level, new_level = level(values[name], name, pin), level(new, name, pin)
                if old_level == new_level:
                    continue
                if keyed:
                    kind, _, named = shift.partition("_")
                    direction = "rise" if new_level else "fall"
                    if named and named != direction:
                        raise Failure(f"{pin} changes to {new_level} at edge {edge} under the test {shift}")
                    key = f"{pin}_{kind}_{direction}"
                    changes[pin].append((edge_time(edge) + offsets[key], new_level))
                    tests[edge][key] = new_level if kind == "setup" else old_level
                else:
                    changes[pin].append((edge_time(edge) + shift, new_level))
            if keyed and shift.startswith("setup"):
                at_edge[edge][name] = new
            values[name] = new
    return changes, tests, at_edge


class Centred(dict):
    """Offsets of every key at 0 ns."""

    def __missing__(self, key):
        return 0.0


def keys_of(plan):
    _, tests, _ = schedule(plan, Centred())
    return [key for edge in sorted(tests) for key in tests[edge]]


def under_test(plan, edge):
    """Inputs that change near the edge, whose values the verdicts of others must not use."""
    return {name for name, when, shift, _ in plan["changes"] if when == edge and isinstance(shift, str)}


def judge(columns, plan, supply, probes, offsets):
    """Every key's verdict, and its pin's change against the CLK edge in ps. An address bit passes
    when every opened row has that bit right (and, in a read, Q the bits that it selects), a data
    bit when every written row holds it, and SLEEP or WE when the access did its operation on the
    addressed row."""
    time = columns["time"]
    edges = measure.rising_edges(columns, supply, edge_count(plan))
    _, tests, at_edge = schedule(plan, offsets)
    reach = 1e-9 * (max(abs(end) for end in plan["bracket_ns"]) + 0.5)
    results = {}
    for edge, clock in zip(sorted(tests), edges):
        seen = measure.observe(columns, supply, clock, 1e-9 * SETTLE_NS, probes)
        operation = plan["operations"][edge]
        moving = under_test(plan, edge)
        address = None if "a" in moving else at_edge[edge]["a"]
        data = at_edge[edge]["d"]
        rows_ok = measure.any_rows if address is None else measure.exactly(address)
        for key, expected in tests[edge].items():
            pin, test = key.split("_", 1)
            direction = test.split("_")[1]
            moments = [moment for moment in measure.crossings(time, measure.column(columns, f"v({pin})"), supply / 2,
                                                              direction)
                       if abs(moment - clock) < reach]
            if len(moments) != 1:
                raise Failure(f"{pin} crosses {len(moments)} times near edge {edge}, not once")
            offset_ps = 1e12 * (moments[0] - clock)
            if pin.startswith("a"):
                bit = int(pin[1:])
                # Q bit j holds address bit j mod 4 of the row read; a write leaves the data to its own keys
                bits = [column for column in range(BITS) if column % 4 == bit] if operation == "read" else []
                passed = measure.verdict(seen, operation, measure.with_bit(bit, expected), data, preset_word, bits)
                end = seen["q_levels"][bit]
            elif pin.startswith("d"):
                bit = int(pin[1:])
                passed = measure.verdict(seen, operation, rows_ok, expected << bit, preset_word, [bit])
                end = seen["q_levels"][bit]
            else:
                if "d" in moving:
                    raise Failure(f"{pin} is judged on data that moves at edge {edge}")
                passed = measure.verdict(seen, operation, rows_ok, data, preset_word)
                end = seen["q_levels"][0]
            results[key] = {"passed": passed, "margin_ps": (-offset_ps if test.startswith("setup") else offset_ps) + 0.0,
                            "end_mv": 1000 * end}
    return results


def search_probes(netlist):
    return {
        "vdda": f"v({netlist.node('vdda')})",
        "rwl": [f"v({netlist.node(f'rwl{row}')})" for row in range(ROWS)],
        "wwl": [f"v({netlist.node(f'wwl{row}')})" for row in range(ROWS)],
        "q": [f"v(q{bit})" for bit in range(BITS)],
        "cells": {row: [f"v({netlist.node('xarray', f'x{row}_{column}', 's')})" for column in range(BITS)]
                  for row in range(ROWS)},
    }


def nodesets(log, deck):
    """The operating point of an earlier run of the same circuit, as .nodeset lines for the next."""
    fixed = make_nodesets.fixed_nodes(deck.read_text())
    try:
        points = make_nodesets.solution(log.read_text())
    except make_nodesets.TableError as error:
        raise Failure(f"{log.name}: {error}")
    terms = [f"v({name})={value:.6g}" for name, value in points if "#" not in name and name not in fixed]
    return [".nodeset " + " ".join(terms[index:index + 6]) for index in range(0, len(terms), 6)]


def strictest(offsets):
    """Every key at the strictest offset of its kind: every hold at the latest hold, every setup at
    the earliest setup. Each input then changes together with the others, no closer to the edge
    than its own figure allows."""
    kinds = {kind: [offset for key, offset in offsets.items() if key.split("_")[1] == kind]
             for kind in ("setup", "hold")}
    ends = {"setup": min(kinds["setup"], default=0.0), "hold": max(kinds["hold"], default=0.0)}
    return {key: ends[key.split("_")[1]] for key in offsets}


def input_sources(plan, offsets, supply):
    """A PWL source on every input pin of the plan, the inputs under test on sharp edges where the
    plan asks for them and every other input on the view's."""
    changes, _, _ = schedule(plan, offsets)
    tested = {name for name, _, shift, _ in plan["changes"] if isinstance(shift, str)}
    lines = []
    for name in plan["initial"]:
        ramp = SHARP_RAMP_NS if plan.get("sharp") and name in tested else RAMP_NS
        for pin in bits_of(name):
            points = ramp_points(level(plan["initial"][name], name, pin), changes[pin], supply, ramp)
            lines.append(f"V{pin.upper()} {pin} 0 pwl({points})")
    return lines


def closing(evaluate, plans, keys, found, width_ns, rounds, together=(), run_round=None):
    """Every found figure checked again at once: each plan is run with every key at its passing
    offset (a plan named in together with every key at the strictest offset of its kind), and a
    key that fails in any plan moves one width past the offset that it failed at, for at most
    rounds widenings. Each figure becomes the largest margin that the plans other than together
    measured in the run where every key passed, so it comes from a run with every other key at
    its final offset. run_round, given {plan: offsets}, runs the plans of one round side by side;
    without it they run one after another through evaluate."""
    if run_round is None:
        def run_round(requests):
            return {name: evaluate(name, offsets) for name, offsets in requests.items()}
    offsets = {key: found[key]["passing_offset_ns"] for key in keys}
    widened = {key: 0 for key in keys}
    own = [name for name in plans if name not in together]
    if not own:
        raise Failure("a closing needs a sequence that runs every key at its own offset")
    for attempt in range(rounds + 1):
        tried = {name: strictest(offsets) if name in together else dict(offsets) for name in plans}
        results = run_round({name: tried[name] for name in plans})
        failed = {key: [name for name in plans if not results[name][key]["passed"]] for key in keys}
        failing = sorted(key for key, names in failed.items() if names)
        if not failing:
            break
        if attempt == rounds:
            raise Failure(f"{', '.join(failing)} still fail after {rounds} widenings of {1000 * width_ns:.1f} ps")
        for key in failing:
            later = key.split("_")[1] == "hold"
            at = [tried[name][key] for name in failed[key]]
            offsets[key] = (max(at) + width_ns) if later else (min(at) - width_ns)
            widened[key] += 1
    closed = {}
    for key in keys:
        margins = {name: results[name][key]["margin_ps"] for name in own}
        worst = max(margins, key=margins.get)
        closed[key] = dict(found[key], ps=margins[worst], end_mv=results[worst][key]["end_mv"],
                           searched_ps=found[key]["ps"], passing_offset_ns=offsets[key],
                           widened_ps=1000 * abs(offsets[key] - found[key]["passing_offset_ns"]),
                           widenings=widened[key], closing_rounds=attempt + 1, closing_margins_ps=margins)
    return closed


def search(env, netlist, group):
    plan = GROUPS[group]
    plans = {group: plan, **plan.get("closing", {})}
    supply = env["vdd"]
    probes = search_probes(netlist)
    keys = keys_of(plan)
    for name, other in plans.items():
        if sorted(keys_of(other)) != sorted(keys):
            raise Failure(f"the closing sequence {name} does not test the keys of {group}")
    cells = {(row, column): (preset_word(row) >> column) & 1 for row in range(ROWS) for column in range(BITS)}
    saves = (["v(clk)"] + [f"v({pin})" for name in plan["initial"] for pin in bits_of(name)]
             + [probes["vdda"]] + probes["rwl"] + probes["wwl"] + probes["q"]
             + [node for row in range(ROWS) for node in probes["cells"][row]])
    edges = [edge_time(edge) for edge in range(1, edge_count(plan) + 1)]
    stop = edges[-1] + SETTLE_NS + 1.0
    step = [0]
    timings, guesses, history = [], {}, []
    lock = threading.Lock()

    def evaluate(name, offsets):
        used = plans[name]
        with lock:
            step[0] += 1
            number = step[0]
            print(f"liberty: {group} search, step {number} ({name}; the bisection takes {plan['steps'] + 2})",
                  flush=True)
            guess = guesses.get(name, [])
        body = [clock_source(edges, supply)] + input_sources(used, offsets, supply)
        body += ic_lines(netlist, cells, {bit: 0 for bit in range(BITS)})
        body += guess
        deck, waves = env["dir"] / f"{group}_{number}.sp", env["dir"] / f"{group}_{number}.txt"
        write_deck(deck, f"{group} search, step {number}, sequence {name}", env, netlist, body, saves, stop,
                   SEARCH_STEP_NS, waves, used["options"])
        seconds = simulate(deck)
        starting = None if guess else nodesets(deck.with_suffix(".log"), deck)
        results = judge(read_waves(waves), used, supply, probes, offsets)
        waves.unlink()
        passed = sum(result["passed"] for result in results.values())
        with lock:
            timings.append(seconds)
            if starting is not None:
                guesses.setdefault(name, starting)
            print(f"liberty: step {number} ({name}): {passed} of {len(results)} tests passed", flush=True)
            history.append({"step": number, "sequence": name, "offsets_ns": {key: offsets[key] for key in keys},
                            "results": results})
            (env["dir"] / f"{group}_steps.json").write_text(json.dumps(history, indent=1) + "\n")
        return results

    def run_round(requests):
        """The sequences of one closing round side by side, one ngspice run each."""
        with ThreadPoolExecutor(max_workers=len(requests)) as pool:
            futures = {name: pool.submit(evaluate, name, offsets) for name, offsets in requests.items()}
            return {name: future.result() for name, future in futures.items()}

    found = bisect(lambda offsets: evaluate(group, offsets), keys, bracket=plan["bracket_ns"], steps=plan["steps"])
    width = (plan["bracket_ns"][1] - plan["bracket_ns"][0]) / 2 ** plan["steps"]
    together = [name for name, used in plans.items() if used.get("together")]
    found = closing(evaluate, list(plans), keys, found, width, CLOSING_ROUNDS, together, run_round)
    for key in keys:
        entry = found[key]
        print(f"liberty: {key} {entry['ps']:.1f} ps passes with every key at its final offset "
              f"(searched {entry['searched_ps']:.1f}, widened {entry['widened_ps']:.1f}), {entry['failing_ps']:.1f} ps fails")
        print(f"{key}_ps = {entry['ps']:.1f}")
    record(env, netlist, f"search_{group}", {"seconds": timings, "found": found, "bracket_ns": list(plan["bracket_ns"]),
                                             "steps": plan["steps"], "slew_ns": SLEW_NS,
                                             "closing": list(plans), "together": together,
                                             "closing_rounds": CLOSING_ROUNDS})


def main():
    parser = argparse.ArgumentParser(description="havloop Liberty characterisation benches, run by signoff sim")
    parser.add_argument("bench", choices=["arcs", "pins", "leakage", "search", "data_hold"])
    parser.add_argument("group", nargs="?", choices=sorted(GROUPS))
    arguments = parser.parse_args()
    try:
        env = environment()
        netlist = Netlist(env["netlist"])
        print(f"liberty: {arguments.bench} at {env['corner']} on the {netlist.kind} netlist", flush=True)
        if arguments.bench == "search":
            if not arguments.group:
                raise Failure("the search needs a group")
            search(env, netlist, arguments.group)
        else:
            {"arcs": arcs, "pins": pins, "leakage": leakage, "data_hold": data_hold}[arguments.bench](env, netlist)
    except Failure as error:
        print(f"Error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
