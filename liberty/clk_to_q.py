#!/usr/bin/env python3
"""CLK to Q of the havloop Liberty view at one load"""

import argparse
import math
import re
import sys
from pathlib import Path

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+')
TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0, "10ps": 1e-2, "100ps": 0.1, "1us": 1e3}
LOAD_UNITS = {"ff": 1e-3, "pf": 1.0}


class Failure(Exception):
    pass


class Group:
    def __init__(self, kind, arguments):
        self.kind, self.arguments = kind, arguments
        self.attributes, self.groups = {}, []

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = text.replace("\\\n", " ")
    return TOKEN.findall(text)


def parse(text):
    """The library group of a Liberty text; simple attributes as strings, complex ones as lists."""
    stream = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise Failure("the file ends inside a group")
        token = stream[position]
        if expected is not None and token != expected:
            raise Failure(f"expected {expected!r} but found {token!r}")
        position += 1
        return token

    def arguments():
        take("(")
        found = []
        while stream[position] != ")":
            token = take()
            if token != ",":
                found.append(token.strip('"'))
        take(")")
        return found

    def body(group):
        take("{")
        while stream[position] != "}":
            name = take()
            if stream[position] == ":":
                take(":")
                value = take().strip('"')
                take(";")
                group.attributes[name] = value
            elif stream[position] == "(":
                values = arguments()
                if position < len(stream) and stream[position] == "{":
                    child = Group(name, values)
                    body(child)
                    group.groups.append(child)
                else:
                    if position < len(stream) and stream[position] == ";":
                        take(";")
                    group.attributes[name] = values
            else:
                raise Failure(f"unexpected {stream[position]!r} after {name!r}")
        take("}")

    if not stream or stream[0] != "library":
        raise Failure("the file does not start with a library group")
    take()
    library = Group("library", arguments())
    body(library)
    return library


def numbers(text, what):
    try:
        values = [float(field) for field in text.replace('"', "").split(",")]
    except ValueError:
        raise Failure(f"{what} holds a field that is not a number")
    if not values or not all(math.isfinite(value) for value in values):
        raise Failure(f"{what} is empty or not finite")
    return values


def table(group, templates, what):
    """The index and value grid of a table group, from its own indices or its template's."""
    template = templates.get(group.arguments[0] if group.arguments else "", {})
    index_1 = group.attributes.get("index_1", template.get("index_1"))
    index_2 = group.attributes.get("index_2", template.get("index_2"))
    variables = (template.get("variable_1"), template.get("variable_2"))
    if index_1 is None or index_2 is None or "values" not in group.attributes:
        raise Failure(f"{what} lacks an index or its values")
    first, second = numbers(",".join(index_1), f"{what} index_1"), numbers(",".join(index_2), f"{what} index_2")
    rows = [numbers(row, f"{what} values") for row in group.attributes["values"]]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise Failure(f"{what} has {len(rows)} rows of {[len(row) for row in rows]} values, "
                      f"not {len(first)} of {len(second)}")
    if variables == ("total_output_net_capacitance", "input_net_transition"):
        first, second = second, first
        rows = [list(column) for column in zip(*rows)]
    elif variables != ("input_net_transition", "total_output_net_capacitance"):
        raise Failure(f"{what} is not indexed by input transition and output load")
    return first, second, rows


def interpolate(points, values, at, what):
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise Failure(f"the loads of {what} do not rise")
    if not points[0] <= at <= points[-1]:
        raise Failure(f"{at:g} pF lies outside the loads {points[0]:g} to {points[-1]:g} pF of {what}")
    for index in range(1, len(points)):
        if at <= points[index]:
            share = (at - points[index - 1]) / (points[index] - points[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def read_library(path):
    """The library group of a Liberty file and its time unit in ns."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path} does not exist")
    library = parse(path.read_text())
    scale = TIME_UNITS.get(library.attributes.get("time_unit", "1ns"))
    if scale is None:
        raise Failure(f"unknown time unit {library.attributes.get('time_unit')}")
    return library, scale


def clock_to_q(path, load_pf):
    """Worst of cell_rise and cell_fall over every CLK to Q arc at load_pf, in ns."""
    library, scale = read_library(path)
    unit = library.attributes.get("capacitive_load_unit", ["1", "pf"])
    if len(unit) != 2 or unit[1].lower() not in LOAD_UNITS:
        raise Failure(f"unknown load unit {unit}")
    load = load_pf / (float(unit[0]) * LOAD_UNITS[unit[1].lower()])
    templates = {group.arguments[0]: group.attributes for group in library.find("lu_table_template") if group.arguments}
    worst, arcs = None, 0
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                if timing.attributes.get("related_pin") != "CLK" or timing.attributes.get("timing_type") != "rising_edge":
                    continue
                for kind in ("cell_rise", "cell_fall"):
                    groups = timing.find(kind)
                    what = f"{pin.arguments[0]} {kind}"
                    if len(groups) != 1:
                        raise Failure(f"{what} is missing")
                    slews, loads, rows = table(groups[0], templates, what)
                    if len(slews) != 1:
                        raise Failure(f"{what} has {len(slews)} clock transitions, not the library's one")
                    value = scale * interpolate(loads, rows[0], load, what)
                    worst = value if worst is None else max(worst, value)
                arcs += 1
    if not arcs:
        raise Failure(f"{path} has no rising_edge arc from CLK")
    return worst


def main():
    parser = argparse.ArgumentParser(description="worst CLK to Q of a Liberty file at one load, in ns")
    parser.add_argument("lib")
    parser.add_argument("load_pf", type=float)
    arguments = parser.parse_args()
    try:
        print(f"{clock_to_q(arguments.lib, arguments.load_pf):.6g}")
    except Failure as error:
        print(f"clk_to_q: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
