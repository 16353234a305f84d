"""Piecewise-linear waveforms sampled on a time grid, for the bench measurement tests."""

import bisect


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
