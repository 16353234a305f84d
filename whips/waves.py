"""Waveforms written by ngspice's wrdata, and the crossings and delays read from them."""

import math
from pathlib import Path

from whips.errors import WhipsError


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise WhipsError("waves", f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WhipsError("waves", f"{path} holds no waveform")
    names = lines[0].split()
    if names[0] != "time" or len(set(names)) != len(names):
        raise WhipsError("waves", f"{path}: header line is not 'time' and distinct vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WhipsError("waves", f"{path} line {number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WhipsError("waves", f"{path} line {number} does not parse: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in values):
            raise WhipsError("waves", f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(b < a for a, b in zip(times, times[1:])):
        raise WhipsError("waves", f"{path}: time runs backwards")
    return columns


def vector(table, name):
    key = f"v({name})"
    if key not in table:
        raise WhipsError("waves", f"the waveforms lack {key}")
    return table[key]


def crossing(times, values, level, rising, after):
    """First time after AFTER at which VALUES crosses LEVEL upwards (RISING) or downwards, or None."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        a, b = values[index - 1], values[index]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            t0, t1 = times[index - 1], times[index]
            found = t0 + (level - a) / (b - a) * (t1 - t0)
            if found > after:
                return found
    return None


def clock_edges(times, clock, vdd):
    """Times at which CLOCK rises through half the supply, in one pass over the samples."""
    edges = []
    level = vdd / 2
    for index in range(1, len(times)):
        a, b = clock[index - 1], clock[index]
        if a < level <= b:
            t0, t1 = times[index - 1], times[index]
            edges.append(t0 + (level - a) / (b - a) * (t1 - t0))
    return edges


def clock_to_q(times, clock, q, vdd, edge, rising):
    """Delay from the rising CLOCK edge numbered EDGE (from 0) to Q crossing half the supply.

    Q must move the way RISING says before the next rising CLOCK edge. A Q that
    first crosses the other way, or not at all, fails the measurement.
    """
    edges = clock_edges(times, clock, vdd)
    if edge >= len(edges):
        raise WhipsError("waves", f"the clock has {len(edges)} rising edges, not {edge + 1}")
    start = edges[edge]
    stop = edges[edge + 1] if edge + 1 < len(edges) else times[-1]
    wanted = crossing(times, q, vdd / 2, rising, start)
    other = crossing(times, q, vdd / 2, not rising, start)
    sense = "rise" if rising else "fall"
    if other is not None and other < stop and (wanted is None or other < wanted):
        raise WhipsError("waves", f"Q moved the wrong way after clock edge {edge + 1}, where it should {sense}")
    if wanted is None or wanted >= stop:
        raise WhipsError("waves", f"Q did not {sense} after clock edge {edge + 1}")
    return wanted - start


def window(times, start, stop=math.inf):
    indices = [i for i, t in enumerate(times) if start <= t <= stop]
    if not indices:
        raise WhipsError("waves", f"no time point between {start:.4g} s and {stop:.4g} s")
    return indices
