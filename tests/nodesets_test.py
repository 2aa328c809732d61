#!/usr/bin/env python3
"""Tests of benches/make_nodesets.py on the run folders of tests/cases/nodesets."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "nodesets"
SCRIPT = ROOT / "benches" / "make_nodesets.py"


def run(case, *skip):
    out = Path(tempfile.mkdtemp()) / "guess.sp"
    arguments = [sys.executable, str(SCRIPT), "case", str(CASES / case), "--out", str(out)]
    for pattern in skip:
        arguments += ["--skip", pattern]
    done = subprocess.run(arguments, capture_output=True, text=True)
    text = out.read_text() if out.exists() else None
    return done.returncode, text


def guesses(text):
    return dict(re.findall(r"v\(([^)]+)\)=(\S+)", text))


def main():
    failures, total = [], []

    def check(name, condition):
        print(("ok   " if condition else "FAIL ") + name)
        total.append(name)
        if not condition:
            failures.append(name)

    code, text = run("clean")
    found = guesses(text or "")
    check("clean case runs", code == 0 and text is not None)
    check("a level at VDD is {vdd}", found.get("vdd") == "{vdd}" and found.get("high") == "{vdd}")
    check("a level near 0 V is 0", found.get("low") == "0")
    check("a level at the retention rail is {vret}", found.get("vret") == "{vret}")
    # a factor of 2 in the scaling would give 1.000 or 0.250
    check("a level between the rails is its fraction of VDD", found.get("mid") == "{0.500*vdd}")
    check("a level near neither rail keeps its fraction", found.get("xpower.ga") == "{0.750*vdd}")
    check("nodes set by .ic, continuation line included, are left out",
          not {"xcell.s", "xcell.sb", "xlatch.z"} & set(found))
    check("device-internal nodes and branch currents are left out", not any("#" in name for name in found))
    check("only the first table is read", "second" not in found)
    check("the header names the run", text is not None and "tt, 1.2 V, 85 C" in text)

    code, text = run("clean", r"xarray\.")
    found = guesses(text or "")
    check("a skipped pattern leaves its nodes out", code == 0 and "xarray.x0_0_q" not in found and "mid" in found)

    code, text = run("garbled")
    check("a garbled voltage fails and writes nothing", code != 0 and text is None)
    code, text = run("no_table")
    check("a log without the solution fails and writes nothing", code != 0 and text is None)
    code, text = run("missing")
    check("a missing run folder fails and writes nothing", code != 0 and text is None)

    print(f"nodesets: {len(total) - len(failures)} passed, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
