#!/usr/bin/env python3
"""Types out a bench's starting guesses for its operating point, from a run of that bench.

    make_nodesets.py NAME RUN [--skip PATTERN ...]

reads the first "Initial Transient Solution" table of a run's log and the .ic
lines of its deck (RUN/run.log and RUN/run.sp for a run folder, RUN and RUN with
.log in place of .sp for a deck), and writes benches/include/NAME_nodeset.sp: one
.nodeset for every node of the table that is not inside a device, not set by an
.ic line and not matched by a --skip pattern. A level within 3 % of the supply of
VDD or of 0 V is written as {vdd} or 0, one within 10 mV of the retention rail as
{vret}, and any other as its fraction of VDD, so that the guesses follow the
corner's supply.

Without these guesses the operating points of the long benches fall back to
gmin stepping, which with .ic lines took more than half of each run.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PER_LINE = 4


class TableError(Exception):
    pass


def solution(log_text):
    """Node voltages of the first operating-point table of an ngspice log, in order."""
    lines = log_text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if "Initial Transient Solution" in line)
    except StopIteration:
        raise TableError("the log holds no initial transient solution") from None
    nodes = []
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields or set(line.replace(" ", "")) <= {"-"} or fields == ["Node", "Voltage"]:
            if nodes and not fields:
                break
            continue
        if len(fields) != 2:
            raise TableError(f"unreadable line in the solution: {line.strip()}")
        try:
            nodes.append((fields[0].lower(), float(fields[1])))
        except ValueError:
            raise TableError(f"unreadable voltage in the solution: {line.strip()}") from None
    if not nodes:
        raise TableError("the initial transient solution is empty")
    return nodes


def fixed_nodes(deck_text):
    """Nodes that the deck's .ic lines set, continuation lines included."""
    names, in_ic = set(), False
    for line in deck_text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".ic"):
            in_ic = True
        elif not lowered.startswith("+"):
            in_ic = False
        if in_ic:
            names.update(re.findall(r"v\(\s*([^)\s]+)\s*\)", lowered))
    return names


def level(value, vdd, vret):
    if abs(value - vdd) <= 0.03 * vdd:
        return "{vdd}"
    if abs(value) <= 0.03 * vdd:
        return "0"
    if abs(value - vret) <= 0.01:
        return "{vret}"
    return f"{{{value / vdd:.3f}*vdd}}"


def guesses(nodes, fixed, skip, vdd, vret):
    kept = []
    for name, value in nodes:
        if "#" in name or name in fixed or any(re.match(pattern, name) for pattern in skip):
            continue
        kept.append(f"v({name})={level(value, vdd, vret)}")
    return kept


def search(pattern, texts):
    """The first group of the first line that matches pattern, in the first text that has one."""
    for text in texts:
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            return match.group(1)
    return None


def supply(texts, name):
    """The value of .param NAME in the deck or the files that it includes."""
    value = search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", texts)
    if value is None:
        raise TableError(f"the run's deck sets no .param {name}")
    return float(value)


def deck_texts(deck):
    """The deck and the files that it includes by a quoted or plain path that exists."""
    text = deck.read_text()
    texts = [text]
    for path in re.findall(r'^\.include\s+"?([^"\s]+)"?\s*$', text, re.MULTILINE | re.IGNORECASE):
        included = (deck.parent / path) if not Path(path).is_absolute() else Path(path)
        if included.is_file():
            texts.append(included.read_text(errors="replace"))
    return texts


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("name")
    parser.add_argument("run", type=Path, help="a run folder, or a deck with its log beside it")
    parser.add_argument("--skip", action="append", default=[],
                        help="regular expression of node names to leave out, matched at their start")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    deck, log = (args.run, args.run.with_suffix(".log")) if args.run.suffix == ".sp" else (args.run / "run.sp", args.run / "run.log")
    try:
        log_text = log.read_text()
        texts = deck_texts(deck)
        vdd, vret = supply(texts, "vdd"), supply(texts, "vret")
        skip = [re.compile(pattern, re.IGNORECASE) for pattern in args.skip]
        kept = guesses(solution(log_text), fixed_nodes(texts[0]), skip, vdd, vret)
    except (OSError, TableError) as problem:
        print(f"make_nodesets: {problem}", file=sys.stderr)
        return 1
    if not kept:
        print("make_nodesets: no node left to guess", file=sys.stderr)
        return 1
    temp = search(r"^\.temp\s+(\S+)", texts) or "an unnamed"
    where = search(r"^\* run at (.*)$", texts) or f"{vdd:g} V, {temp} C"
    header = [
        f"* Starting guesses for the operating point of the {args.name.replace('_', ' ')} deck",
        "* Typed out by benches/make_nodesets.py from the operating point of its run at",
        f"* {where}; type it out again after a change to the circuit.",
        "* A guess only seeds the first Newton iterations of the operating point; the",
        "* deck's .ic lines still fix its stored data.",
    ]
    body = [".nodeset " + " ".join(kept[i:i + PER_LINE]) for i in range(0, len(kept), PER_LINE)]
    out = args.out or ROOT / "benches" / "include" / f"{args.name}_nodeset.sp"
    out.write_text("\n".join(header + body) + "\n")
    print(f"make_nodesets: {len(kept)} guesses in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
