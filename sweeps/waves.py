#!/usr/bin/env python3
"""Waveform tables written by ngspice wrdata"""

import math


class Failure(Exception):
    pass


def read_waves(path):
    """Columns of a wrdata table with vector names, by name."""
    if not path.is_file():
        raise Failure(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise Failure(f"{path} holds fewer than two time points")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise Failure(f"{path} does not start with a header of distinct names beginning with time")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise Failure(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise Failure(f"{path} line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise Failure(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise Failure(f"{path} has a time column that does not rise")
    return columns
