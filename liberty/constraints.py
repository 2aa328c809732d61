"""Setup and hold constraints of the havloop Liberty view, per input pin"""

from clk_to_q import Failure, numbers, read_library

KINDS = {"setup_rising": "setup", "hold_rising": "hold"}
DIRECTIONS = {"rise_constraint": "rise", "fall_constraint": "fall"}


def constraints(path):
    """{pin: {"setup_rise": ns, "setup_fall": ns, "hold_rise": ns, "hold_fall": ns}} of every pin that
    has a setup or hold arc to CLK. Each arc must be a scalar and carry both directions."""
    library, scale = read_library(path)
    found = {}
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            name = pin.arguments[0] if pin.arguments else "?"
            for timing in pin.find("timing"):
                kind = KINDS.get(timing.attributes.get("timing_type"))
                if kind is None:
                    continue
                if timing.attributes.get("related_pin") != "CLK":
                    raise Failure(f"{name} {kind} is related to {timing.attributes.get('related_pin')}, not CLK")
                for group, direction in DIRECTIONS.items():
                    tables = timing.find(group)
                    what = f"{name} {kind} {direction}"
                    if len(tables) != 1 or "values" not in tables[0].attributes:
                        raise Failure(f"{what} is missing")
                    rows = [numbers(row, what) for row in tables[0].attributes["values"]]
                    if len(rows) != 1 or len(rows[0]) != 1:
                        raise Failure(f"{what} is not a single value")
                    key = f"{kind}_{direction}"
                    if key in found.setdefault(name, {}):
                        raise Failure(f"{what} appears twice")
                    found[name][key] = scale * rows[0][0]
    if not found:
        raise Failure(f"{path} has no setup or hold arc")
    for name, tests in found.items():
        missing = {f"{kind}_{direction}" for kind in KINDS.values() for direction in DIRECTIONS.values()} - set(tests)
        if missing:
            raise Failure(f"{name} lacks {', '.join(sorted(missing))}")
    return found
