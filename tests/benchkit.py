"""Helpers of the bench tests: extracted netlists, PWL sources and sampled waveforms."""

import bisect
from pathlib import Path

ROOT = Path(__file__).parent.parent


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run `signoff extract signoff/whips.toml {cell}` first"
    return path


def pwl(points):
    """An ngspice PWL source of (time in ns, level) POINTS."""
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def sample(times, points):
    """Values at TIMES of the straight lines through POINTS, (time, value) pairs in time order."""
    corners = [t for t, _ in points]
    values = []
    for t in times:
        k = bisect.bisect_right(corners, t)
        if k == len(points):
            values.append(points[-1][1])
        else:
            (t0, v0), (t1, v1) = points[k - 1], points[k]
            values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values
