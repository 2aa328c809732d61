#!/usr/bin/env python3
# havloop datasheet plots

import argparse
import csv
import io
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "doc/plots/plots.toml"
LIMITS = "signoff/havloop.limits.toml"
DEFAULT_ACCESS = "build/signoff/havloop/spec/values.csv"
ACCESS_TEMPS = (-20.0, 85.0)
RETENTION_TEMPS = (-20, 27, 55, 85)
WAKE_WINDOW_NS = (30.0, 112.0)
SIZE_INCHES = (6.0, 4.0)
DPI = 100
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{what}: '{text}' is not a finite number")
    return value


# Readers

def read_figures(text, names, source):
    """Figures printed as 'name = number', each exactly once."""
    for line in text.splitlines():
        if line.startswith("Error"):
            raise PlotError(f"{source}: {line.strip()}")
    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
        found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
        if not found:
            raise PlotError(f"{source}: no figure {name}")
        if len(found) > 1:
            raise PlotError(f"{source}: {name} is printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise PlotError(f"{source}: {name} = {found[0]} is not a number")
        figures[name] = number(found[0], f"{source}: {name}")
    return figures


def read_table(text, columns, source):
    """Columns of an ngspice wrdata file with one scale and vector names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{source}: empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header[1:]]
    if missing:
        raise PlotError(f"{source}: no column {', '.join(missing)} in the header {' '.join(header)}")
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PlotError(f"{source}, line {count}: {len(fields)} fields for {len(header)} columns")
        rows.append([number(field, f"{source}, line {count}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{source}: fewer than two rows")
    scale = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{source}: the scale {header[0]} does not rise on every line")
    table = {"scale": scale}
    for name in columns:
        index = header.index(name)
        table[name] = [row[index] for row in rows]
    return table


def read_access(text, corners, temps, source):
    """Read access of every corner and temperature, from a signoff values.csv."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{source}: header {header} is not row,where,value,unit,netlist")
    access = {}
    places = {}
    for count, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise PlotError(f"{source}, line {count}: {len(fields)} fields for 5")
        row, where, value, unit, _ = fields
        if row != "read_access":
            continue
        match = re.fullmatch(rf"(\w+) temp=({NUMBER})", where)
        if not match:
            raise PlotError(f"{source}, line {count}: where '{where}' is not 'CORNER temp=T'")
        if unit != "ns":
            raise PlotError(f"{source}, line {count}: unit '{unit}', not ns")
        key = (match.group(1), number(match.group(2), f"{source}, line {count}"))
        if key in access:
            raise PlotError(f"{source}, line {count}: read_access at {where} a second time")
        access[key] = number(value, f"{source}, line {count}")
        places[key] = where
    missing = [f"{corner} {temp:g} C" for corner in corners for temp in temps if (corner, temp) not in access]
    if missing:
        raise PlotError(f"{source}: no read_access at {', '.join(missing)}")
    wanted = {(corner, temp) for corner in corners for temp in temps}
    return ({key: value for key, value in access.items() if key in wanted},
            {key: where for key, where in places.items() if key in wanted})


def array_netlist(text):
    """Which array a run simulated, from the head of its cells.spice."""
    if re.search(r"^\* array, extracted", text, re.MULTILINE):
        return "extracted-layout simulation"
    return "schematic simulation"


# Runs

def run_folder(out):
    """The one run folder that signoff sim left under OUT/spec/BENCH."""
    folders = [path for path in (ROOT / out / "spec").glob("*/*") if path.is_dir()]
    if len(folders) != 1:
        raise PlotError(f"{out}: {len(folders)} run folders, not 1")
    return folders[0]


def complete(out, data):
    try:
        folder = run_folder(out)
    except PlotError:
        return False
    return (folder / "run.log").is_file() and (data is None or (folder / data).is_file())


def simulate(out, bench, corner, names, data=None, at=None, fresh=False):
    """Run one bench through signoff sim unless its results are there."""
    if not fresh and complete(out, data):
        print(f"reusing {out}", flush=True)
    else:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", "1"]
        if at:
            command += ["--at", at]
        print("running " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0:
            raise PlotError(f"signoff sim {bench} at {corner} {at or ''} ended with exit code {result.returncode}")
    folder = run_folder(out)
    log = folder / "run.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    try:
        figures = read_figures(log.read_text(), names, str(log))
    except PlotError as error:
        raise PlotError(f"{error} (--fresh runs it again)") from None
    table = None
    if data:
        if not (folder / data).is_file():
            raise PlotError(f"{folder / data}: missing")
        table = (folder / data).read_text()
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: missing")
    return figures, table, array_netlist(cells.read_text())


# Plots

def save(figure, name, doc):
    path = ROOT / doc / name
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Description": "drawn by doc/plots/make_plots.py from simulation runs"})
    size = path.stat().st_size
    print(f"wrote {Path(doc) / name} ({size // 1024} kB)", flush=True)
    if size > 100 * 1024:
        raise PlotError(f"{path}: {size} bytes, over 100 kB")


def corners_of(config):
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / config).read_text())["corner"]}


def limit_of(row):
    for spec in tomllib.loads((ROOT / LIMITS).read_text())["spec"]:
        if spec["name"] == row:
            return spec["max"]
    raise PlotError(f"{LIMITS}: no row {row}")


def plot_access(pyplot, values_csv, corner_names, doc):
    print(f"access: reading {values_csv}", flush=True)
    path = Path(values_csv)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    corners = corners_of(LIMITS)
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise PlotError(f"no corner {', '.join(unknown)} in {LIMITS}")
    access, places = read_access(path.read_text(), corner_names, ACCESS_TEMPS, str(path))

    # check which array each run simulated
    netlists = set()
    for key, where in places.items():
        cells = path.parent / "access" / re.sub(r"[ =]", "_", where) / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: missing, so the simulated array is unknown")
        netlists.add(array_netlist(cells.read_text()))
    if len(netlists) != 1:
        raise PlotError(f"{path}: the runs simulated different arrays")
    netlist = netlists.pop()

    for corner in corner_names:
        print(f"access {corner}: " + ", ".join(f"{access[(corner, temp)]:.3f} ns at {temp:g} C" for temp in ACCESS_TEMPS), flush=True)

    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    positions = range(len(corner_names))
    for offset, temp, marker in ((-0.1, ACCESS_TEMPS[0], "o"), (0.1, ACCESS_TEMPS[1], "s")):
        axes.plot([position + offset for position in positions], [access[(corner, temp)] for corner in corner_names],
                  marker, label=f"{temp:g} C")
    axes.axhline(limit_of("read_access"), color="gray", linestyle="--", label="limit")
    axes.set_xticks(list(positions), [f"{corner}\n{corners[corner]['vdd']:g} V" for corner in corner_names])
    axes.set_xlim(-0.5, len(corner_names) - 0.5)
    axes.set_ylim(0, limit_of("read_access") * 1.1)
    axes.set_ylabel("CLK to Q (ns)")
    axes.set_title(f"Read access at {', '.join(corner_names)}\n{netlist}", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "access_corners.png", doc)
    pyplot.close(figure)


def plot_butterfly(pyplot, doc, fresh):
    columns = ["s_a", "sb_a", "s_b", "sb_b"]
    names = ["snm_mv", "snm_s0_mv", "snm_s1_mv"]
    curves = {}
    netlists = set()
    for corner in ("tt", "fs"):
        print(f"butterfly: {corner}", flush=True)
        figures, text, netlist = simulate(f"build/plots/butterfly_{corner}", "butterfly", corner, names, "butterfly.txt", fresh=fresh)
        table = read_table(text, columns, f"butterfly.txt at {corner}")
        curves[corner] = (figures, table)
        netlists.add(netlist)
        print(f"butterfly {corner}: margin {figures['snm_mv']:.1f} mV (stored 0 {figures['snm_s0_mv']:.1f} mV, "
              f"stored 1 {figures['snm_s1_mv']:.1f} mV)", flush=True)
    if len(netlists) != 1:
        raise PlotError("butterfly: the runs simulated different netlists")

    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    vret = corners_of(CONFIG)["tt"]["params"]["vret"]
    for corner, style in (("tt", "-"), ("fs", "--")):
        table = curves[corner][1]
        axes.plot(table["s_a"], table["sb_a"], style, color="C0", label=f"{corner}, inverter 1")
        axes.plot(table["s_b"], table["sb_b"], style, color="C1", label=f"{corner}, inverter 2")
    margins = "\n".join(f"{corner} {curves[corner][0]['snm_mv']:.0f} mV" for corner in ("tt", "fs"))
    axes.text(1.05, 0.45, f"hold margin\n{margins}", transform=axes.transAxes, fontsize=8, va="top")
    axes.set_xlim(0, vret)
    axes.set_ylim(0, vret)
    axes.set_aspect("equal")
    axes.set_xlabel("S (V)")
    axes.set_ylabel("SB (V)")
    axes.set_title(f"Hold butterfly on the {vret:g} V rail at tt and fs\n{netlists.pop()}, one cell", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.03, 1.0))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "butterfly.png", doc)
    pyplot.close(figure)


def plot_wake(pyplot, doc, fresh):
    columns = ["v(sleep)", "v(xdut.vdda)", "v(q15)"]
    names = ["wake_ns", "vdda_recover_ns", "release_lead_ns", "read_errors", "flips"]
    print("wake: tt", flush=True)
    figures, text, netlist = simulate("build/plots/wake_tt", "wake_wave", "tt", names, "wake_wave.txt", fresh=fresh)
    if figures["read_errors"] != 0 or figures["flips"] != 0:
        raise PlotError(f"wake: {figures['read_errors']:g} read errors and {figures['flips']:g} flips")
    table = read_table(text, columns, "wake_wave.txt")
    print(f"wake tt: wake-up {figures['wake_ns']:.3f} ns, VDDA recovered in {figures['vdda_recover_ns']:.3f} ns, "
          f"release lead {figures['release_lead_ns']:.3f} ns", flush=True)
    times = [time * 1e9 for time in table["scale"]]
    if times[0] > WAKE_WINDOW_NS[0] or times[-1] < WAKE_WINDOW_NS[1]:
        raise PlotError(f"wake_wave.txt: {times[0]:g} to {times[-1]:g} ns does not cover the plotted window")

    corner = corners_of(CONFIG)["tt"]
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=SIZE_INCHES)
    for panel, name, label in zip(axes, columns, ("SLEEP", "VDDA", "Q15")):
        panel.plot(times, table[name], color="C0")
        panel.set_ylabel(f"{label} (V)", fontsize=8)
        panel.set_ylim(-0.1, corner["vdd"] + 0.1)
        panel.tick_params(labelsize=8)
        panel.grid(alpha=0.3)
    axes[-1].set_xlim(*WAKE_WINDOW_NS)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"Wake at tt, {corner['temp']:g} C, wake-up {figures['wake_ns']:.2f} ns\n"
                      f"{netlist}, critical path", fontsize=10)
    figure.tight_layout()
    save(figure, "wake.png", doc)
    pyplot.close(figure)


def plot_retention(pyplot, doc, fresh):
    currents = []
    netlists = set()
    for temp in RETENTION_TEMPS:
        print(f"retention: ff at {temp} C", flush=True)
        figures, _, netlist = simulate(f"build/plots/retention_ff_{temp}", "retention", "ff", ["iret_na", "flips"],
                                       at=f"temp={temp}", fresh=fresh)
        if figures["flips"] != 0:
            raise PlotError(f"retention at {temp} C: {figures['flips']:g} flips")
        currents.append(figures["iret_na"])
        netlists.add(netlist)
        print(f"retention ff {temp} C: {figures['iret_na']:.4g} nA", flush=True)
    if len(netlists) != 1:
        raise PlotError("retention: the runs simulated different arrays")

    corner = corners_of(CONFIG)["ff"]
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    axes.semilogy(RETENTION_TEMPS, currents, "o-", label="all cells, worse of ones and zeros")
    axes.axhline(limit_of("retention_current"), color="gray", linestyle="--", label="limit at 85 C")
    for temp, current in zip(RETENTION_TEMPS, currents):
        axes.annotate(f"{current:.3g} nA", (temp, current), textcoords="offset points", xytext=(-8, 8), fontsize=8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("current from VRET (nA)")
    axes.set_title(f"Retention current at ff, VDD {corner['vdd']:g} V, VRET {corner['params']['vret']:g} V\n"
                   f"{netlists.pop()}", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, "retention_temperature.png", doc)
    pyplot.close(figure)


# Tests of the readers

def self_test():
    failures = []

    def expect(name, action, answer=None):
        try:
            result = action()
        except PlotError as error:
            passed = answer is PlotError
            detail = f"failed: {error}"
        else:
            passed = answer is not PlotError and result == answer
            detail = f"gave {result}"
        print(f"{'pass' if passed else 'MISS'} {name}: {detail}", flush=True)
        if not passed:
            failures.append(name)

    # check the log figures
    log = "tran2.current = 5.0\niret_na = 2.8130000000e+02\nsnm_mv = 3.0e+02\nsnm_s0_mv = 3.35e+02\n"
    expect("figure read", lambda: read_figures(log, ["iret_na"], "log"), {"iret_na": 281.3})
    expect("figure beside a longer name", lambda: read_figures(log, ["snm_mv"], "log"), {"snm_mv": 300.0})
    expect("negative figure", lambda: read_figures("x = -1.5e-3\n", ["x"], "log"), {"x": -0.0015})
    expect("figure missing", lambda: read_figures(log, ["wake_ns"], "log"), PlotError)
    expect("figure twice", lambda: read_figures(log + "iret_na = 1\n", ["iret_na"], "log"), PlotError)
    expect("figure garbled", lambda: read_figures("iret_na = 2.8x\n", ["iret_na"], "log"), PlotError)
    expect("figure nan", lambda: read_figures("iret_na = nan\n", ["iret_na"], "log"), PlotError)
    expect("error line", lambda: read_figures("Error: no waveform\n" + log, ["iret_na"], "log"), PlotError)

    # check the waveform tables
    table = " time v(xdut.vdda) v(sleep)\n 0 1.2 0\n 1e-9 0.75 1.2\n"
    expect("table by name", lambda: read_table(table, ["v(sleep)", "v(xdut.vdda)"], "table"),
           {"scale": [0.0, 1e-9], "v(sleep)": [0.0, 1.2], "v(xdut.vdda)": [1.2, 0.75]})
    expect("table column missing", lambda: read_table(table, ["v(q15)"], "table"), PlotError)
    expect("table short line", lambda: read_table(table + " 2e-9 1.2\n", ["v(sleep)"], "table"), PlotError)
    expect("table garbled", lambda: read_table(table + " 2e-9 1.2 x\n", ["v(sleep)"], "table"), PlotError)
    expect("table scale back", lambda: read_table(table + " 0.5e-9 1.2 0\n", ["v(sleep)"], "table"), PlotError)
    expect("table one row", lambda: read_table(" time v(sleep)\n 0 1\n", ["v(sleep)"], "table"), PlotError)
    expect("table empty", lambda: read_table("", ["v(sleep)"], "table"), PlotError)

    # check the access values
    values = ("row,where,value,unit,netlist\nwake_up,tt temp=-20,2.1,ns,schematic\n"
              "read_access,tt temp=-20,1.28,ns,schematic\nread_access,tt temp=85,1.31,ns,schematic\n"
              "read_access,ss temp=-20.0,2.45,ns,schematic\nread_access,ss temp=85.0,2.05,ns,schematic\n")
    expect("access read", lambda: read_access(values, ["ss", "tt"], ACCESS_TEMPS, "csv")[0],
           {("tt", -20.0): 1.28, ("tt", 85.0): 1.31, ("ss", -20.0): 2.45, ("ss", 85.0): 2.05})
    expect("access subset", lambda: read_access(values, ["tt"], ACCESS_TEMPS, "csv")[0],
           {("tt", -20.0): 1.28, ("tt", 85.0): 1.31})
    expect("access corner missing", lambda: read_access(values, ["tt", "ff"], ACCESS_TEMPS, "csv"), PlotError)
    expect("access temperature missing", lambda: read_access(values.replace("ss temp=85.0", "ss temp=27"), ["ss"], ACCESS_TEMPS, "csv"), PlotError)
    expect("access twice", lambda: read_access(values + "read_access,tt temp=85,1.4,ns,schematic\n", ["tt"], ACCESS_TEMPS, "csv"), PlotError)
    expect("access in ps", lambda: read_access(values.replace("1.31,ns", "1310,ps"), ["tt"], ACCESS_TEMPS, "csv"), PlotError)
    expect("access garbled value", lambda: read_access(values.replace("1.31", "1.3.1"), ["tt"], ACCESS_TEMPS, "csv"), PlotError)
    expect("access garbled where", lambda: read_access(values.replace("tt temp=85", "tt at 85"), ["tt"], ACCESS_TEMPS, "csv"), PlotError)
    expect("access short line", lambda: read_access(values + "read_access,tt temp=0\n", ["tt"], ACCESS_TEMPS, "csv"), PlotError)
    expect("access header", lambda: read_access(values.replace("row,where", "where,row"), ["tt"], ACCESS_TEMPS, "csv"), PlotError)
    expect("access empty", lambda: read_access("", ["tt"], ACCESS_TEMPS, "csv"), PlotError)

    # check the array label
    expect("array extracted", lambda: array_netlist("* The cells\n* array, extracted by Magic\n.subckt array\n"),
           "extracted-layout simulation")
    expect("array schematic", lambda: array_netlist("* The cells\n* array\n.subckt array\n"), "schematic simulation")
    expect("no array", lambda: array_netlist("* The cells\n* cell\n.subckt cell\n"), "schematic simulation")

    print(f"{len(failures)} of the reader tests missed", flush=True)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots of havloop from simulation runs.")
    parser.add_argument("values_csv", nargs="?", default=DEFAULT_ACCESS,
                        help=f"values.csv of a sign-off run with the access bench, relative to the project's root (default {DEFAULT_ACCESS})")
    parser.add_argument("--access-corners", default=None,
                        help="corners that the access plot must hold, with commas between them (default: every corner of the limits)")
    parser.add_argument("--only", default="access,butterfly,wake,retention",
                        help="plots to draw, with commas between them")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    parser.add_argument("--fresh", action="store_true", help="run every simulation again")
    parser.add_argument("--test", action="store_true", help="test the readers on known inputs and exit")
    arguments = parser.parse_args()

    if arguments.test:
        return self_test()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plots = arguments.only.split(",")
    unknown = [plot for plot in plots if plot not in ("access", "butterfly", "wake", "retention")]
    if unknown:
        raise PlotError(f"no plot {', '.join(unknown)}")
    corners = arguments.access_corners.split(",") if arguments.access_corners else list(corners_of(LIMITS))

    # check the configuration before any run
    result = subprocess.run(["signoff", "validate", CONFIG], cwd=ROOT)
    if result.returncode != 0:
        raise PlotError(f"signoff validate {CONFIG} ended with exit code {result.returncode}")

    if "access" in plots:
        plot_access(pyplot, arguments.values_csv, corners, arguments.doc)
    if "butterfly" in plots:
        plot_butterfly(pyplot, arguments.doc, arguments.fresh)
    if "wake" in plots:
        plot_wake(pyplot, arguments.doc, arguments.fresh)
    if "retention" in plots:
        plot_retention(pyplot, arguments.doc, arguments.fresh)
    print("plots done", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
