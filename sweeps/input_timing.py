#!/usr/bin/env python3
"""Setup and hold search of the input latches"""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

from waves import Failure, read_waves

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "sweeps" / "input_timing.sp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RECORD = "input_timing.json"

# input, its pin and its latch output
INPUTS = {"a": ("a0", "al0"), "we": ("we", "wel"), "d": ("d0", "dl0"), "sleep": ("sleep", "sleepl")}

# test, the input's edge and the clock edge (by count) that it is timed to
TESTS = {"setup_rise": ("rise", 1), "setup_fall": ("fall", 2), "hold_rise": ("rise", 3), "hold_fall": ("fall", 4)}
RISING_EDGES = 5
STOP_NS = 97

# Steps of at most 10 ps gave the same verdicts at both ends of every final
# bracket at ss and 85 C and moved no figure by more than 0.2 ps.
MAX_STEP_PS = 100

# Offsets of the input change from the clock edge at the sources, in ns. The
# bracket must hold the boundary; steps of bisection halve it down to 7.8 ps.
BRACKET_NS = (-2.0, 2.0)
STEPS = 9
RESOLUTION_PS = 10.0

# An output within this share of the supply from a rail holds that rail.
SETTLED = 0.1

# The open latch must hold the old value this long before the edge.
BASELINE_NS = 3.0




def wave(columns, node):
    name = f"v({node})"
    if name not in columns:
        raise Failure(f"the waveforms hold no {name}")
    return columns[name]


def crossings(time, values, level, direction):
    """Interpolated times at which values cross level, rising or falling."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (direction == "rise" and before < 0 <= after) or (direction == "fall" and before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise Failure(f"{moment:g} s lies outside the waveforms")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def judge(columns):
    """Every input's four tests in one run: whether it passed, and its pin timing to the clock edge."""
    time = columns["time"]
    supply = wave(columns, "vdd")[-1]
    if supply <= 0.5:
        raise Failure(f"VDD ends at {supply:g} V")
    middle = supply / 2
    clock = wave(columns, "clk")
    rises = crossings(time, clock, middle, "rise")
    falls = crossings(time, clock, middle, "fall")
    if len(rises) != RISING_EDGES or len(falls) != RISING_EDGES:
        raise Failure(f"CLK rose {len(rises)} times and fell {len(falls)} times, not {RISING_EDGES}")

    results = {}
    for name, (pin, output) in INPUTS.items():
        pin_wave, output_wave = wave(columns, pin), wave(columns, output)
        for test, (direction, edge) in TESTS.items():
            rise, fall = rises[edge], falls[edge]
            changes = [moment for moment in crossings(time, pin_wave, middle, direction)
                       if falls[edge - 1] < moment < fall]
            if len(changes) != 1:
                raise Failure(f"{pin} makes {len(changes)} {direction} crossings in cycle {edge}, not 1")
            old = 0.0 if direction == "rise" else supply
            new = supply - old
            kept = old if test.startswith("hold") else new

            # check that the open latch had the old value before the test
            start = value_at(time, output_wave, rise - 1e-9 * BASELINE_NS)
            if abs(start - old) > SETTLED * supply:
                raise Failure(f"{output} starts cycle {edge} at {start:.3f} V, not at {old:.3f} V")

            # judge the output at the end of the high phase
            end = value_at(time, output_wave, fall)
            offset_ps = 1e12 * (changes[0] - rise)
            results[f"{name}_{test}"] = {
                "passed": abs(end - kept) <= SETTLED * supply,
                "margin_ps": -offset_ps if test.startswith("setup") else offset_ps,
                "end_mv": 1000 * end,
            }
    return results


def simulate(folder, step, offsets):
    """One transient with the given source offsets (ns), judged."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise Failure("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    nodes = ["vdd", "clk"] + [node for pair in INPUTS.values() for node in pair]
    vectors = " ".join(f"v({node})" for node in nodes)
    waves = folder / f"waves_{step}.txt"
    parameters = " ".join(f"{name}={value:.6f}n" for name, value in sorted(offsets.items()))
    deck = folder / f"step_{step}.sp"
    deck.write_text("\n".join([
        f"havloop input timing, step {step}",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.expandvars(STDCELLS)}",
        f".param {parameters}",
        f".include {CIRCUIT}",
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        f"tran 10p {STOP_NS}n 0 {MAX_STEP_PS}p",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {waves} {vectors}",
        ".endc",
        ".end", ""]))
    if waves.exists():
        waves.unlink()
    log = folder / f"step_{step}.log"
    with open(log, "w") as output:
        code = subprocess.call(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    for line in text.splitlines():
        if line.startswith(("Error", "ERROR", "Fatal", "FATAL")) or "timestep too small" in line.lower():
            raise Failure(f"ngspice failed in step {step}: {line.strip()}")
    if code != 0:
        raise Failure(f"ngspice exited with {code} in step {step}; see {log}")
    return judge(read_waves(waves))


def bisect(evaluate, keys, bracket=BRACKET_NS, steps=STEPS):
    """Boundary of every key at once. evaluate(offsets) judges every key at its own offset."""
    # run both ends of the bracket
    early, late = bracket
    ends = {}
    for offset in (early, late):
        results = evaluate({key: offset for key in keys})
        for key in keys:
            ends.setdefault(key, {})[offset] = results[key]

    # check the bracket, where setup passes early and hold late
    state = {}
    for key in keys:
        passing_end = early if key.split("_", 1)[1].startswith("setup") else late
        failing_end = late if passing_end == early else early
        if not ends[key][passing_end]["passed"] or ends[key][failing_end]["passed"]:
            raise Failure(f"{key} does not pass at {passing_end} ns and fail at {failing_end} ns, "
                          "so the bracket does not hold its boundary")
        state[key] = {"pass": passing_end, "fail": failing_end,
                      "pass_result": ends[key][passing_end], "fail_result": ends[key][failing_end]}

    # halve every bracket at once
    for _ in range(steps):
        offsets = {key: (entry["pass"] + entry["fail"]) / 2 for key, entry in state.items()}
        results = evaluate(offsets)
        for key, entry in state.items():
            if results[key]["passed"]:
                entry["pass"], entry["pass_result"] = offsets[key], results[key]
            else:
                entry["fail"], entry["fail_result"] = offsets[key], results[key]

    found = {}
    for key, entry in state.items():
        width = 1000 * abs(entry["pass"] - entry["fail"])
        if width > RESOLUTION_PS:
            raise Failure(f"{key} ends {width:.1f} ps wide after {steps} steps")
        found[key] = {"ps": entry["pass_result"]["margin_ps"], "failing_ps": entry["fail_result"]["margin_ps"],
                      "end_mv": entry["pass_result"]["end_mv"], "passing_offset_ns": entry["pass"],
                      "failing_offset_ns": entry["fail"]}
    return found


def source_parameter(key):
    """The deck parameter of a test's change time."""
    name, test = key.split("_", 1)
    return f"{name}{TESTS[test][1]}"


def worst_of(found, kind):
    """The key of the largest setup or hold figure."""
    keys = [key for key in found if key.split("_")[1] == kind]
    if not keys:
        raise Failure(f"no {kind} figure was found")
    return max(keys, key=lambda key: found[key]["ps"])


def search(folder):
    keys = [f"{name}_{test}" for name in INPUTS for test in TESTS]
    step = [0]

    def evaluate(offsets):
        step[0] += 1
        print(f"input_timing: step {step[0]} of {STEPS + 2}", flush=True)
        parameters = {source_parameter(key): offset for key, offset in offsets.items()}
        return simulate(folder, step[0], parameters)

    found = bisect(evaluate, keys)
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": os.environ.get("SIGNOFF_TEMP", ""),
              "vdd": os.environ.get("SIGNOFF_VDD", ""), "found": found}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    for key in keys:
        name, test = key.split("_", 1)
        kind = test.split("_")[0]
        print(f"input_timing: {key} {found[key]['ps']:.1f} ps passes, {found[key]['failing_ps']:.1f} ps fails")
        print(f"{kind}_{name}_{test.split('_')[1]}_ps = {found[key]['ps']:.1f}")
    for kind in ("setup", "hold"):
        worst = worst_of(found, kind)
        print(f"input_timing: worst {kind} {found[worst]['ps']:.1f} ps at {worst}")
        print(f"{kind}_ps = {found[worst]['ps']:.1f}")


def summary(folders):
    records = []
    for folder in folders:
        paths = sorted(Path(folder).glob(f"spec/*/*/{RECORD}"))
        if not paths:
            raise Failure(f"{folder} holds no input timing runs")
        for path in paths:
            try:
                record = json.loads(path.read_text())
                record["where"] = f"{record['corner']}, {float(record['temp']):g} C, {float(record['vdd']):g} V"
                for key in (f"{name}_{test}" for name in INPUTS for test in TESTS):
                    record["found"][key]["ps"] = float(record["found"][key]["ps"])
            except (ValueError, KeyError, TypeError) as error:
                raise Failure(f"{path} cannot be read: {error!r}")
            records.append(record)

    tests = list(TESTS)
    print("| Corner | Input | " + " | ".join(f"{test.replace('_', ' ')} (ps)" for test in tests) + " |")
    print("|---|---|" + "---|" * len(tests))
    for record in records:
        for name in INPUTS:
            cells = " | ".join(f"{record['found'][f'{name}_{test}']['ps']:.1f}" for test in tests)
            print(f"| {record['where']} | {name.upper()} | {cells} |")
    print()
    for kind in ("setup", "hold"):
        entries = [(record["found"][f"{name}_{test}"]["ps"], f"{name.upper()} {test.split('_')[1]}, {record['where']}")
                   for record in records for name in INPUTS for test in tests if test.startswith(kind)]
        worst = max(value for value, _ in entries)
        # name every entry that prints the same as the worst
        places = [where for value, where in entries if f"{value:.1f}" == f"{worst:.1f}"]
        print(f"input_timing: worst {kind} at {'; '.join(places)}")
        print(f"{kind}_ps = {worst:.1f}")


def main():
    parser = argparse.ArgumentParser(description="setup and hold search of the input latches")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("search", help="bisect every input at one corner, in SIGNOFF_DIR")
    one.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    check = commands.add_parser("judge", help="judge one waveform table")
    check.add_argument("waves")
    many = commands.add_parser("summary", help="tables and the worst figures over signoff output folders")
    many.add_argument("folders", nargs="+")
    arguments = parser.parse_args()
    try:
        if arguments.command == "search":
            if not arguments.folder:
                raise Failure("no run folder given and SIGNOFF_DIR is not set")
            search(Path(arguments.folder))
        elif arguments.command == "judge":
            for key, result in judge(read_waves(Path(arguments.waves))).items():
                print(f"{key}_passed = {int(result['passed'])}")
                print(f"{key}_ps = {result['margin_ps']:.2f}")
                print(f"{key}_end_mv = {result['end_mv']:.1f}")
        else:
            summary(arguments.folders)
    except Failure as error:
        print(f"Error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
