#!/usr/bin/env python3
"""Tests of the characterisation sweeps' measurements"""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MISSES = CASES / "sweep_misses.txt"
sys.path.insert(0, str(ROOT / "sweeps"))

import input_timing  # noqa: E402

SCRIPTS = {"retention_floor": ROOT / "sweeps" / "retention_floor.py", "input_timing": ROOT / "sweeps" / "input_timing.py"}
RECORDS = {"retention_floor": ("retention_floor", "retention.json"), "input_timing": ("input_timing", "input_timing.json")}
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")


def read_case(path):
    """The case's command, its expectations and its body."""
    command, expects, body = None, [], []
    for line in path.read_text().splitlines():
        if line.startswith("# command: "):
            command = line[len("# command: "):].split()
        elif line.startswith("# expect: "):
            expects.append(line[len("# expect: "):].split())
        elif not line.startswith("#"):
            body.append(line)
    if not command or command[0] not in SCRIPTS or not expects:
        raise ValueError(f"{path.name} names no known command or no expectation")
    return command, expects, "\n".join(body) + "\n"


def run_case(path, work):
    """Runs the measurement on the case's input; returns its exit code, output and figures."""
    command, expects, body = read_case(path)
    script, mode, *options = command
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_SEED="1")
    if mode == "run":
        (work / "hold_waves.txt").write_text(body)
        arguments = [str(work)]
    elif mode == "judge":
        (work / "waves.txt").write_text(body)
        arguments = [str(work / "waves.txt")]
    elif mode == "summary":
        # grow the records into the run folders of a signoff output folder
        bench, record_name = RECORDS[script]
        for record in json.loads(body):
            folder = work / "out" / "spec" / bench / record.pop("run")
            folder.mkdir(parents=True)
            (folder / record_name).write_text(json.dumps(record))
        arguments = [str(work / "out")] + options
    else:
        raise ValueError(f"{path.name} names the unknown mode {mode}")
    done = subprocess.run([sys.executable, str(SCRIPTS[script]), mode, *arguments], capture_output=True, text=True,
                          env=environment)
    output = done.stdout + done.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return expects, done.returncode, output, figures


def judge_case(path, work):
    """Why the case failed, or None."""
    expects, code, output, figures = run_case(path, work)
    if expects[0][0] == "fail":
        if code == 0:
            return "the measurement did not fail"
        printed = [name for name in expects[0][1:] if name in figures]
        if printed:
            return f"{', '.join(printed)} printed although the measurement failed"
        if "Error:" not in output:
            return "the measurement failed without saying why"
        return None
    if code != 0:
        return f"the measurement failed: {output.strip().splitlines()[-1] if output.strip() else code}"
    for name, value, tolerance in expects:
        if name not in figures:
            return f"{name} was not printed"
        if abs(figures[name] - float(value)) > float(tolerance):
            return f"{name} = {figures[name]:g}, expected {value} within {tolerance}"
    return None


# The search is tested on a stand-in for the simulator, whose boundaries are known.
def standin(boundaries):
    """evaluate(offsets) for keys whose setup passes up to, and whose hold passes from, boundaries[key] ns."""
    def evaluate(offsets):
        results = {}
        for key, offset in offsets.items():
            setup = key.split("_", 1)[1].startswith("setup")
            passed = offset <= boundaries[key] if setup else offset >= boundaries[key]
            results[key] = {"passed": passed, "margin_ps": 1000 * (-offset if setup else offset), "end_mv": 0.0}
        return results
    return evaluate


def search_finds_boundaries():
    boundaries = {"a_setup_rise": -0.0213, "a_hold_fall": 0.0587, "d_setup_fall": 1.234, "we_hold_rise": -1.5}
    found = input_timing.bisect(standin(boundaries), list(boundaries))
    for key, boundary in boundaries.items():
        setup = key.split("_", 1)[1].startswith("setup")
        exact = 1000 * (-boundary if setup else boundary)
        # the figure lies on the passing side, within the resolution
        if not 0 <= found[key]["ps"] - exact <= input_timing.RESOLUTION_PS:
            return f"{key} found at {found[key]['ps']:.2f} ps, boundary {exact:.2f} ps"
        if found[key]["failing_ps"] > exact:
            return f"{key} failed at {found[key]['failing_ps']:.2f} ps, on the passing side of {exact:.2f} ps"
    return None


def search_refuses_bracket(boundaries):
    try:
        input_timing.bisect(standin(boundaries), list(boundaries))
    except input_timing.Failure:
        return None
    return "the search accepted a bracket that does not hold the boundary"


def worst_picked(order):
    found = {"a_setup_rise": {"ps": 12.5}, "d_setup_fall": {"ps": 31.0}, "we_hold_rise": {"ps": 40.0},
             "sleep_hold_fall": {"ps": -3.0}, "d_hold_fall": {"ps": 25.0}}
    found = dict(sorted(found.items(), reverse=order == "reversed"))
    picks = (input_timing.worst_of(found, "setup"), input_timing.worst_of(found, "hold"))
    if picks != ("d_setup_fall", "we_hold_rise"):
        return f"picked {picks}"
    return None


def main():
    misses = set()
    if MISSES.exists():
        misses = {line.split()[0] for line in MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
    checks = []
    for path in sorted(CASES.glob("sweep_*.txt")):
        if path.name == MISSES.name:
            continue
        checks.append((path.stem, lambda path=path: judge_case(path, Path(tempfile.mkdtemp(prefix="sweep_")))))
    checks += [
        ("search_finds_boundaries", search_finds_boundaries),
        ("search_setup_never_passes", lambda: search_refuses_bracket({"a_setup_rise": -3.0})),
        ("search_hold_always_passes", lambda: search_refuses_bracket({"d_hold_fall": -2.5})),
        ("search_worst_sorted", lambda: worst_picked("sorted")),
        ("search_worst_reversed", lambda: worst_picked("reversed")),
    ]

    passed = failed = missed = 0
    for name, check in checks:
        try:
            why = check()
        except Exception as error:  # a broken case is a failed case
            why = f"the test broke: {error!r}"
        if why is None:
            passed += 1
            print(f"test_sweeps: {name} passed")
        elif name in misses:
            missed += 1
            print(f"test_sweeps: {name} missed, a listed miss ({why})")
        else:
            failed += 1
            print(f"test_sweeps: {name} FAILED ({why})")
    if missed:
        print(f"test_sweeps: {missed} listed misses")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
