#!/usr/bin/env python3
"""havloop Liberty files from the characterisation runs"""

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = "liberty.json"
CORNERS = ("ss", "tt", "ff")
SEARCHES = ("search_sleep", "search_enable", "search_address", "search_data")
BENCHES = ("arcs", "pins", "leakage") + SEARCHES
INPUTS = ["CLK", "A0", "A1", "A2", "A3", "WE"] + [f"D{bit}" for bit in range(16)] + ["SLEEP"]
OUTPUTS = [f"Q{bit}" for bit in range(16)]
TESTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
COMMAND = "make liberty (liberty/run.sh, then liberty/write_liberty.py)"


class Failure(Exception):
    pass


def number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise Failure(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise Failure(f"{what} is not finite")
    return value


def read_area(report):
    """The macro's area as the LVS check of signoff/macro.toml printed it."""
    path = Path(report)
    if not path.is_file():
        raise Failure(f"{path} does not exist; run signoff run signoff/macro.toml --only lvs")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (ValueError, KeyError, TypeError):
        raise Failure(f"{path} holds no figures")
    if "havloop.area_um2" not in figures:
        raise Failure(f"{path} holds no havloop.area_um2")
    area = number(figures["havloop.area_um2"], "havloop.area_um2")
    if area <= 0:
        raise Failure(f"havloop.area_um2 is {area:g}")
    return area


def read_runs(folders):
    """Each corner's records, one a bench, from signoff sim output folders."""
    runs = {corner: {} for corner in CORNERS}
    for folder in folders:
        for path in sorted(Path(folder).glob(f"spec/*/*/{RECORD}")):
            bench, corner = path.parent.parent.name, path.parent.name
            if corner not in runs or bench not in BENCHES:
                continue
            try:
                data = json.loads(path.read_text())
            except ValueError:
                raise Failure(f"{path} is not JSON")
            if bench not in data:
                raise Failure(f"{path} holds no {bench} figures")
            if bench in runs[corner]:
                raise Failure(f"two {bench} runs at {corner}: {runs[corner][bench]['folder']} and {data['folder']}")
            runs[corner][bench] = data
    for corner in CORNERS:
        for bench in BENCHES:
            if bench not in runs[corner]:
                raise Failure(f"no {bench} run at {corner} in {', '.join(map(str, folders))}")
        conditions = {(data["vdd"], data["vret"], data["temp"], data["netlist"]) for data in runs[corner].values()}
        if len(conditions) != 1:
            raise Failure(f"the runs at {corner} differ in supply, temperature or netlist: {sorted(conditions)}")
    return runs


def constraints(runs):
    """Setup and hold of every input pin in ns, from the searches; each test comes from one search."""
    found = {}
    for bench in SEARCHES:
        for key, entry in runs[bench][bench]["found"].items():
            pin, test = key.split("_", 1)
            if test not in TESTS:
                raise Failure(f"unknown test {key}")
            if test in found.get(pin.upper(), {}):
                raise Failure(f"{key} comes from two searches")
            found.setdefault(pin.upper(), {})[test] = number(entry["ps"], key) / 1000
    for pin in INPUTS[1:]:
        if set(found.get(pin, {})) != set(TESTS):
            raise Failure(f"{pin} lacks some of {', '.join(TESTS)}")
    return found


def figures(runs):
    """Everything that one corner's Liberty holds, checked for presence and sign."""
    arcs = runs["arcs"]["arcs"]
    loads = [number(load, "load") for load in arcs["loads_pf"]]
    if len(loads) < 2 or loads != sorted(set(loads)):
        raise Failure(f"the loads {loads} do not rise")
    tables = {}
    for direction in ("rise", "fall"):
        tables[f"cell_{direction}"] = [number(arcs["tables"][str(load)][direction]["delay_ns"], "delay") for load in loads]
        tables[f"{direction}_transition"] = [number(arcs["tables"][str(load)][direction]["transition_ns"], "transition")
                                             for load in loads]
    for name, values in tables.items():
        if min(values) <= 0:
            raise Failure(f"{name} holds a value that is not positive")
    pins = runs["pins"]["pins"]["pins"]
    capacitance = {}
    for pin in INPUTS:
        entry = pins.get(pin.lower())
        if entry is None:
            raise Failure(f"no capacitance of {pin}")
        rise, fall = number(entry["rise_pf"], f"{pin} rise"), number(entry["fall_pf"], f"{pin} fall")
        if min(rise, fall) <= 0:
            raise Failure(f"the capacitance of {pin} is not positive")
        capacitance[pin] = (rise, fall)
    leakage = runs["leakage"]["leakage"]
    power = {state: number(leakage[state]["power_nw"], f"{state} leakage") for state in ("awake", "asleep")}
    if min(power.values()) <= 0:
        raise Failure("a leakage power is not positive")
    return {"slew": number(arcs["slew_ns"], "slew"), "loads": loads, "tables": tables, "capacitance": capacitance,
            "leakage": power, "constraints": constraints(runs)}


def constraint_text(value):
    """A setup or hold in ns to 0.1 ps, rounded up: a larger figure asks more of the driver in both."""
    return f"{math.ceil(value * 1e4 - 1e-6) / 1e4:.4f}"


def values_line(values):
    return "\"" + ", ".join(f"{value:.5g}" for value in values) + "\""


def liberty(corner, data, area):
    """The Liberty text of one corner."""
    any_run = next(iter(data["runs"].values()))
    vdd, vret, temp = any_run["vdd"], any_run["vret"], any_run["temp"]
    found = data["figures"]
    condition = f"{corner}_{vdd:g}V_{temp:g}C".replace(".", "p").replace("-", "m")
    loads = ", ".join(f"{load:g}" for load in found["loads"])
    lines = [
        f"/* havloop Liberty view at {corner}, {vdd:g} V, {temp:g} C, retention rail {vret:g} V.",
        f"   Generated by {COMMAND} from simulations of the {any_run['netlist']} netlist;",
        "   do not edit. liberty/summary.md names the run of every figure. */",
        f"library (havloop_{corner}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {vdd:g};",
        f"  nom_temperature : {temp:g};",
        f"  voltage_map (VDD, {vdd:g});",
        f"  voltage_map (VRET, {vret:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({condition}) {{",
        "    process : 1;",
        f"    voltage : {vdd:g};",
        f"    temperature : {temp:g};",
        "  }",
        f"  default_operating_conditions : {condition};",
        "  lu_table_template (clock_to_q) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{found['slew']:g}\");",
        f"    index_2 (\"{loads}\");",
        "  }",
        "  cell (havloop) {",
        f"    area : {area:g};",
        "    is_macro_cell : true;",
        "    dont_touch : true;",
        "    dont_use : true;",
        "    interface_timing : true;",
        "    pg_pin (VDD) {",
        "      voltage_name : VDD;",
        "      pg_type : primary_power;",
        "    }",
        "    pg_pin (VRET) {",
        "      voltage_name : VRET;",
        "      pg_type : primary_power;",
        "    }",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS;",
        "      pg_type : primary_ground;",
        "    }",
        f"    cell_leakage_power : {max(found['leakage'].values()):.5g};",
        "    leakage_power () {",
        "      when : \"!SLEEP\";",
        f"      value : {found['leakage']['awake']:.5g};",
        "    }",
        "    leakage_power () {",
        "      when : \"SLEEP\";",
        f"      value : {found['leakage']['asleep']:.5g};",
        "    }",
    ]
    for pin in INPUTS:
        rise, fall = found["capacitance"][pin]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      capacitance : {max(rise, fall):.5g};",
            f"      rise_capacitance : {rise:.5g};",
            f"      fall_capacitance : {fall:.5g};",
        ]
        if pin == "CLK":
            lines.append("      clock : true;")
        else:
            tests = found["constraints"][pin]
            for kind in ("setup", "hold"):
                lines += [
                    "      timing () {",
                    "        related_pin : \"CLK\";",
                    f"        timing_type : {kind}_rising;",
                    "        rise_constraint (scalar) {",
                    f"          values (\"{constraint_text(tests[f'{kind}_rise'])}\");",
                    "        }",
                    "        fall_constraint (scalar) {",
                    f"          values (\"{constraint_text(tests[f'{kind}_fall'])}\");",
                    "        }",
                    "      }",
                ]
        lines.append("    }")
    for pin in OUTPUTS:
        lines += [
            f"    pin ({pin}) {{",
            "      direction : output;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      max_capacitance : {found['loads'][-1]:g};",
            "      timing () {",
            "        related_pin : \"CLK\";",
            "        timing_type : rising_edge;",
        ]
        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += [
                f"        {table} (clock_to_q) {{",
                f"          values ({values_line(found['tables'][table])});",
                "        }",
            ]
        lines += ["      }", "    }"]
    lines += ["  }", "}", ""]
    return "\n".join(lines)


def summary(data, area, report):
    """Every figure with the run folder and netlist that it came from."""
    kinds = sorted({run["netlist"] for corner in CORNERS for run in data[corner]["runs"].values()})
    slew = data[CORNERS[0]]["figures"]["slew"]
    lines = [
        "# havloop Liberty figures",
        "",
        f"Generated by {COMMAND}; do not edit.",
        "",
        "liberty/havloop_ss.lib, havloop_tt.lib and havloop_ff.lib hold the figures below. Each figure comes",
        f"from a simulation of its own corner on the {' and '.join(kinds)} netlist, in the run folder that the",
        "table of runs names for its bench and corner. The area is the figure havloop.area_um2 of the",
        f"macro's LVS check in {report}: {area:g} um2.",
        "",
        "| Corner | Bench | Netlist | Run folder |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        for bench in BENCHES:
            run = data[corner]["runs"][bench]
            lines.append(f"| {corner} | {bench} | {run['netlist']} | {run['folder']} |")
    lines += [
        "",
        "## CLK to Q (bench arcs)",
        "",
        "Two reads at each load: row 15 (0xFFFF, every other row 0x0000) with Q at 0, then row 0. Each",
        "table entry is the worst of the 16 bits, from CLK at half supply to Q at half supply, and the",
        f"transition is Q's 20 to 80 % time. CLK is an ideal ramp of {slew:g} ns from 20 to 80 %, and every load",
        "is an ideal capacitor on every Q.",
        "",
        "| Corner | Load (pF) | Delay rise (ns) | Delay fall (ns) | Transition rise (ns) | Transition fall (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        found = data[corner]["figures"]
        for index, load in enumerate(found["loads"]):
            cells = [found["tables"][name][index] for name in ("cell_rise", "cell_fall", "rise_transition",
                                                               "fall_transition")]
            lines.append(f"| {corner} | {load:g} | " + " | ".join(f"{value:.4f}" for value in cells) + " |")
    lines += [
        "",
        "## Setup and hold (benches " + ", ".join(SEARCHES[:-1]) + f" and {SEARCHES[-1]})",
        "",
        "Each test is bisected at the macro's pins against CLK, both driven by ideal ramps. Each search",
        "moves one input or bus near the edges, and every other input only 15 ns after an edge, so no",
        "verdict depends on another input's offset. A test passes when the access at that edge did",
        "its operation on the right row: a read opened only read wordlines and Q took the stored word, a",
        "write opened only write wordlines, left the data in the row and kept Q, and an access with",
        "SLEEP latched high opened no wordline and kept Q. An address bit passes when every opened row has",
        "that bit right, and a data bit when the addressed row holds it in its column. SLEEP is tested",
        "from a long sleep, so its first read is the first one after a wake.",
        "",
        "A closing run then repeats each search's sequence with every test at the passing end of its",
        "final bracket, once on the ramps above and once with the input under test on ramps of 0.02 ns",
        "(20 to 80 %), CLK keeping its own. The data search's closing writes instead words whose bits",
        "move both ways at once (0x0F0F and 0xF0F0), on both ramps, once with each bit at its own figure",
        "and once with every bit at the strictest figure of its kind (every hold at the latest hold,",
        "every setup at the earliest). A test that fails there moves one final bracket width past the",
        "offset that it failed at, and the closing is run again. Each figure is the largest margin that",
        "the sequences with each bit at its own figure measured in the run where every test passed; the",
        "Liberty files give it rounded up to 0.1 ps.",
        "",
    ]
    for corner in CORNERS:
        lines += [f"| {corner} (ns) | Setup rise | Setup fall | Hold rise | Hold fall |", "|---|---|---|---|---|"]
        for pin in INPUTS[1:]:
            cells = [data[corner]["figures"]["constraints"][pin][test] for test in TESTS]
            # + 0.0 prints a margin of -0.0 as 0.0000
            lines.append(f"| {pin} | " + " | ".join(f"{value + 0.0:.4f}" for value in cells) + " |")
        lines.append("")
    lines += ["Tests that the closing run widened beyond their bisection, in ps:", ""]
    widened = []
    for corner in CORNERS:
        for bench in SEARCHES:
            for key, entry in data[corner]["runs"][bench][bench]["found"].items():
                if "widened_ps" not in entry or "searched_ps" not in entry:
                    raise Failure(f"{bench} at {corner} gives no closing figures for {key}")
                if number(entry["widened_ps"], key) > 0:
                    widened.append(f"| {corner} | {key} | {number(entry['searched_ps'], key):.1f} | "
                                   f"{number(entry['widened_ps'], key):.1f} | {number(entry['ps'], key):.1f} |")
    if widened:
        lines += ["| Corner | Test | Bisected | Widened by | Figure |", "|---|---|---|---|---|"] + widened
    else:
        lines.append("none: every test passed the closing run at the end of its bisection.")
    lines.append("")
    lines += [
        "## Input capacitance (bench pins)",
        "",
        "Charge that each pin's source delivers over the swing, every pin on its own with CLK low so that",
        "the address and data latches are open, the larger of rising and falling. Every bit of A and D",
        "is measured.",
        "",
        "| Pin (fF) | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for pin in INPUTS:
        cells = [1000 * max(data[corner]["figures"]["capacitance"][pin]) for corner in CORNERS]
        lines.append(f"| {pin} | " + " | ".join(f"{value:.3f}" for value in cells) + " |")
    lines += [
        "",
        "## Leakage (bench leakage)",
        "",
        "Clock stopped low, every other input low and every cell holding 1, awake and asleep, each from",
        "its own operating point. The power is the average over the second half of a 20 us transient of",
        "the current of every supply at its voltage, summed.",
        "",
        "| Corner | Awake (nW) | Asleep (nW) | VDD awake (nA) | VDD asleep (nA) | VRET asleep (nA) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        leakage = data[corner]["runs"]["leakage"]["leakage"]
        lines.append(f"| {corner} | {leakage['awake']['power_nw']:.4g} | {leakage['asleep']['power_nw']:.4g} | "
                     f"{leakage['awake']['idd_na']:.4g} | {leakage['asleep']['idd_na']:.4g} | "
                     f"{leakage['asleep']['iret_na']:.4g} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="havloop Liberty files from the characterisation runs")
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim output folders")
    parser.add_argument("--area", required=True, help="report.json of the macro's LVS check")
    parser.add_argument("--out", type=Path, default=ROOT / "liberty")
    arguments = parser.parse_args()
    try:
        area = read_area(arguments.area)
        runs = read_runs(arguments.folders)
        data = {corner: {"runs": runs[corner], "figures": figures(runs[corner])} for corner in CORNERS}
        texts = {arguments.out / f"havloop_{corner}.lib": liberty(corner, data[corner], area) for corner in CORNERS}
        texts[arguments.out / "summary.md"] = summary(data, area, arguments.area)
    except Failure as error:
        print(f"write_liberty: {error}")
        return 1
    for path, text in texts.items():
        path.write_text(text)
        print(f"write_liberty: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
