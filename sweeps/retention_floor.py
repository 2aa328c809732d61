#!/usr/bin/env python3
"""Retention floor figures"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from waves import Failure, read_waves

WAVES = "hold_waves.txt"
RECORD = "retention.json"

# A run shorter than this cannot show the slow flips of the cold corners,
# which came after about 0.1 s at ss and -20 C.
LEAST_HOLD_S = 1.0

# A cell that still moves this far towards the midpoint in the second half
# of the hold has not settled, so its run cannot show that it holds.
SETTLED_MV = 1.0




def value_at(time, wave, moment):
    """Linear interpolation of wave at moment."""
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return wave[index - 1] + share * (wave[index] - wave[index - 1])
    return wave[-1]


def judge_cells(columns):
    """Figures of one run: every cell's distance from mid-rail at the end of the hold."""
    for name in ("v(vdda)", "v(vnw)"):
        if name not in columns:
            raise Failure(f"the waveforms hold no {name}")
    time = columns["time"]
    if time[-1] < LEAST_HOLD_S:
        raise Failure(f"the hold ends at {time[-1]:g} s, before {LEAST_HOLD_S:g} s")
    rail = columns["v(vdda)"][-1]
    if rail <= 0:
        raise Failure(f"VDDA ends at {rail:g} V")

    # sort the cells by the value that they were preset to
    cells = []
    for name in columns:
        if name in ("time", "v(vdda)", "v(vnw)"):
            continue
        if name.startswith("v(xzero") and name.endswith(".s)"):
            side = -1
        elif name.startswith("v(xone") and name.endswith(".s)"):
            side = 1
        else:
            raise Failure(f"{name} is not the storage node of a cell named xzero* or xone*")
        cells.append((name[2:-3], side, columns[name]))
    if not any(side < 0 for _, side, _ in cells) or not any(side > 0 for _, side, _ in cells):
        raise Failure("the waveforms do not hold a cell storing 0 and a cell storing 1")

    # take each cell's end distance, its first crossing and its late drift
    middle = rail / 2
    results = []
    for name, side, wave in cells:
        distance = side * (wave[-1] - middle)
        crossing = None
        for index, value in enumerate(wave):
            if side * (value - middle) <= 0:
                crossing = time[index]
                if index > 0:
                    share = (wave[index - 1] - middle) / (wave[index - 1] - value)
                    crossing = time[index - 1] + share * (time[index] - time[index - 1])
                break
        drift = side * (value_at(time, wave, time[-1] / 2) - wave[-1])
        results.append({"cell": name, "stored": 1 if side > 0 else 0, "distance_mv": 1000 * distance,
                        "crossing_s": crossing, "drift_mv": 1000 * drift})
    return rail, results


def run(folder):
    columns = read_waves(folder / WAVES)
    rail, cells = judge_cells(columns)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise Failure("SIGNOFF_CORNER is not set")
    flipped = [cell for cell in cells if cell["distance_mv"] <= 0]
    unsettled = [cell for cell in cells if cell["distance_mv"] > 0 and cell["drift_mv"] > SETTLED_MV]
    worst = min(cells, key=lambda cell: cell["distance_mv"])
    temp = os.environ.get("SIGNOFF_TEMP")
    if not temp:
        raise Failure("SIGNOFF_TEMP is not set")
    record = {"corner": corner, "temp": float(temp), "seed": os.environ.get("SIGNOFF_SEED", ""),
              "vret": round(rail, 4), "vdd": round(columns["v(vnw)"][-1], 4), "cells": cells}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")

    for cell in cells:
        print(f"retention_floor: {cell['cell']} stored {cell['stored']}, S ends {cell['distance_mv']:.2f} mV "
              f"from mid-rail, moved {cell['drift_mv']:.3f} mV in the second half")
    print(f"flips = {len(flipped)}")
    print(f"unsettled = {len(unsettled)}")
    print(f"margin_mv = {worst['distance_mv']:.3f}")
    print(f"worst_stored = {worst['stored']}")
    crossings = [cell["crossing_s"] for cell in flipped]
    if crossings:
        print(f"last_flip_us = {1e6 * max(crossings):.3f}")


def load_records(folders, bench):
    records = []
    for folder in folders:
        found = sorted(Path(folder).glob(f"spec/{bench}/*/{RECORD}"))
        if not found:
            raise Failure(f"{folder} holds no runs of {bench}")
        for path in found:
            try:
                record = json.loads(path.read_text())
                record["condition"] = f"{record['corner']}, {float(record['temp']):g} C, {float(record['vdd']):.2f} V"
                record["rail"] = round(float(record["vret"]), 3)
                for cell in record["cells"]:
                    cell["distance_mv"] = float(cell["distance_mv"])
                    cell["drift_mv"] = float(cell["drift_mv"])
            except (ValueError, KeyError, TypeError) as error:
                raise Failure(f"{path} cannot be read: {error!r}")
            if not record["cells"]:
                raise Failure(f"{path} holds no cells")
            records.append(record)
    return records


def floor(records, samples):
    """Per-condition tables and the lowest rail that every condition holds."""
    table = {}
    for record in records:
        entry = table.setdefault(record["condition"], {}).setdefault(
            record["rail"], {"seeds": set(), "cells": 0, "flips": 0, "unsettled": 0, "margin_mv": math.inf,
                             "worst": None, "last_flip_us": None})
        if record["seed"] in entry["seeds"]:
            raise Failure(f"{record['condition']} at {record['rail']} V holds sample {record['seed']!r} twice")
        entry["seeds"].add(record["seed"])
        for cell in record["cells"]:
            entry["cells"] += 1
            if cell["distance_mv"] <= 0:
                entry["flips"] += 1
                if cell.get("crossing_s") is not None:
                    moment = 1e6 * float(cell["crossing_s"])
                    entry["last_flip_us"] = max(entry["last_flip_us"] or 0, moment)
            elif cell["drift_mv"] > SETTLED_MV:
                entry["unsettled"] += 1
            if cell["distance_mv"] < entry["margin_mv"]:
                entry["margin_mv"] = cell["distance_mv"]
                entry["worst"] = f"stored {cell['stored']}, sample {record['seed'] or 'nominal'}"

    # judge each condition from its highest rail down
    lowest = {}
    for condition, rails in table.items():
        for rail, entry in rails.items():
            if len(entry["seeds"]) != samples:
                raise Failure(f"{condition} at {rail} V holds {len(entry['seeds'])} samples, not {samples}")
        held, failed = None, None
        for rail in sorted(rails, reverse=True):
            entry = rails[rail]
            if entry["flips"] or entry["unsettled"]:
                failed = rail
                break
            held = rail
        lowest[condition] = (held, failed)
    return table, lowest


def summary(folders, bench, samples):
    records = load_records(folders, bench)
    table, lowest = floor(records, samples)

    for condition in sorted(table):
        print(f"\n{condition}\n")
        print("| VRET (V) | Cells | Flips | Unsettled | Worst distance of S from mid-rail (mV) | Worst cell | Last flip (us) |")
        print("|---|---|---|---|---|---|---|")
        for rail in sorted(table[condition]):
            entry = table[condition][rail]
            last = "" if entry["last_flip_us"] is None else f"{entry['last_flip_us']:.1f}"
            print(f"| {rail:.3f} | {entry['cells']} | {entry['flips']} | {entry['unsettled']} | "
                  f"{entry['margin_mv']:.2f} | {entry['worst']} | {last} |")

    print()
    for condition in sorted(lowest):
        held, failed = lowest[condition]
        if held is None:
            print(f"retention_floor: {condition} fails at its highest rail, {failed:.3f} V")
        elif failed is None:
            print(f"retention_floor: {condition} holds at every rail, down to {held:.3f} V")
        else:
            print(f"retention_floor: {condition} holds down to {held:.3f} V and fails at {failed:.3f} V")
    if any(held is None for held, _ in lowest.values()):
        raise Failure("a condition loses data at the highest rail swept")
    held = max(rail for rail, _ in lowest.values())
    setters = sorted(condition for condition in lowest if lowest[condition][0] == held)
    if any(lowest[condition][1] is None for condition in setters):
        raise Failure("the floor lies at the lowest rail swept, so the sweep does not reach its edge")
    failed = max(lowest[condition][1] for condition in setters)
    margin = min(table[condition][held]["margin_mv"] for condition in table if held in table[condition])
    print(f"retention_floor: set by {', '.join(setters)}")
    print(f"floor_v = {held:.3f}")
    print(f"failed_v = {failed:.3f}")
    print(f"floor_margin_mv = {margin:.3f}")


def main():
    parser = argparse.ArgumentParser(description="retention floor figures")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="figures of one run, from its folder")
    one.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    many = commands.add_parser("summary", help="the floor over every run in signoff output folders")
    many.add_argument("folders", nargs="+")
    many.add_argument("--bench", default="retention_floor")
    many.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()
    try:
        if arguments.command == "run":
            if not arguments.folder:
                raise Failure("no run folder given and SIGNOFF_DIR is not set")
            run(Path(arguments.folder))
        else:
            summary(arguments.folders, arguments.bench, arguments.samples)
    except Failure as error:
        print(f"Error: {error}", file=sys.stdout)
        sys.exit(1)


if __name__ == "__main__":
    main()
