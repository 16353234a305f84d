"""Flop bench: the deck for signoff and the figures taken from the waveforms it writes.

Each flop of the library is one instance, driven by sources that swing from 0 to 1
and are scaled by VDD. The control block alters those sources between runs:
clock-to-Q at a rising and a falling Q, twenty random D sequences into and through
sleep, and 1 ms holds with CLK stopped low and stopped high. Each run writes its
nodes with wrdata, and `python3 -m whips.flop` reads them back after the deck.
"""

import math
from pathlib import Path
import random
import sys

from whips import post
from whips.errors import WhipsError
from whips.waves import clock_to_q, crossing, read_table, vector, window

CELLS = ["whips__tspcpf_1"]
LOAD_FF = 5
RAMP_NS = 0.05 / 0.6        # 50 ps from 20 % to 80 % of the supply
PERIOD_NS = 2.0
SEQUENCES = 20
ACTIVE_EDGES = 6
SLEEP_NS = 24.0
COLLAPSE_AFTER_NS = 8.0
SETTLE_NS = 1.0
HOLD_NS = 1e6
STOPPED_EDGE_NS = 3.0
STOPPED_AFTER_NS = 5.0
STORAGE_FRAC = 0.1
DROOP = 0.05
FORCED = {"q": 0, "qb": 1, "x": 0, "y": 0}
STORAGE = ("q", "qb", "x", "y")
SOURCES = ("clk", "d", "slp", "vddv", "vssv")


def short(cell):
    return cell.removeprefix("whips__")


def selected(name, parts):
    """True where PARTS names run NAME itself or its kind (clkq, forced, stopped)."""
    return name in parts or name.split("_")[0] in parts


def files(parts=("clkq", "forced", "stopped")):
    """Waveform file of each run that PARTS selects, in the order the deck runs them."""
    return [f"flop_{name}.txt" for name, _, _ in stimuli() if selected(name, parts)]


# deck

def steps(levels, first_ns, period_ns):
    """PWL points for LEVELS (shares of VDD), the level changing every PERIOD_NS from FIRST_NS."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            t = first_ns + (index - 1) * period_ns
            points += [(t, levels[index - 1]), (t + RAMP_NS, levels[index])]
    return points


def clock(edges_ns, stay_high=False):
    """PWL points of a clock rising at EDGES_NS and falling half a period later."""
    points = [(0.0, 0)]
    for edge in edges_ns:
        points += [(edge, 0), (edge + RAMP_NS, 1)]
        if not (stay_high and edge == edges_ns[-1]):
            fall = edge + PERIOD_NS / 2
            points += [(fall, 1), (fall + RAMP_NS, 0)]
    return points


def sequence(seed):
    """D at the active edges and through the sleep that follows, from SEED."""
    draw = random.Random(seed)
    active = [draw.randint(0, 1) for _ in range(ACTIVE_EDGES)]
    asleep = [draw.randint(0, 1) for _ in range(int(SLEEP_NS / PERIOD_NS))]
    return active + asleep


def stimuli():
    """Each run's name, PWL points per source, and stop time in ns."""
    first_d = 1.0 + PERIOD_NS / 4 - PERIOD_NS
    held = {"vddv": [(0.0, 1 - DROOP)], "vssv": [(0.0, DROOP)]}
    cleared = [(0.0, 1), (0.3, 1), (0.3 + RAMP_NS, 0)]
    runs = []

    # clock-to-Q: cleared, then D = 0 1 0 1 0 at five rising edges
    edges = [1.0 + PERIOD_NS * k for k in range(5)]
    runs.append(("clkq", {"clk": clock(edges), "d": steps([0, 1, 0, 1, 0], first_d + PERIOD_NS, PERIOD_NS),
                          "slp": cleared, **held}, edges[-1] + PERIOD_NS))

    # forced states: random D, CLK stopped low, SLP high, rails held and then collapsed
    edges = [1.0 + PERIOD_NS * k for k in range(ACTIVE_EDGES)]
    asleep = edges[-1] + PERIOD_NS * 0.75
    collapse = asleep + COLLAPSE_AFTER_NS
    for seed in range(1, SEQUENCES + 1):
        runs.append((f"forced_{seed}", {
            "clk": clock(edges),
            "d": steps(sequence(seed), first_d + PERIOD_NS, PERIOD_NS),
            "slp": [(0.0, 0), (asleep, 0), (asleep + RAMP_NS, 1)],
            "vddv": [(0.0, 1 - DROOP), (collapse, 1 - DROOP), (collapse + 2, 0)],
            "vssv": [(0.0, DROOP), (collapse, DROOP), (collapse + 2, 1)]}, asleep + SLEEP_NS))

    # stopped clock: Q taken at 3 ns, a full period after the clear ends because the Y
    # precharge is still short of VDD at 1 ns at ss; D turned over at 3.5 ns, CLK held low or high
    edge = STOPPED_EDGE_NS
    for value in (0, 1):
        d = [(0.0, value), (edge + 0.5, value), (edge + 0.5 + RAMP_NS, 1 - value)]
        for phase in ("low", "high"):
            runs.append((f"stopped_{phase}{value}", {"clk": clock([edge], stay_high=phase == "high"), "d": d,
                                                     "slp": cleared, **held},
                         STOPPED_AFTER_NS + HOLD_NS + 1))
    return runs


def _pwl(points):
    return " ".join(f"{t:.6g}n {level:.6g}" for t, level in points)


def deck(cells=CELLS, parts=("clkq", "forced", "stopped")):
    """The bench deck for CELLS, with the runs that PARTS selects (kinds or run names)."""
    runs = [run for run in stimuli() if selected(run[0], parts)]
    first = stimuli()[0][1]
    lines = ["* flop bench: clock-to-Q, forced states in sleep and 1 ms holds with CLK stopped",
             "* written by `python3 -m whips.flop deck`",
             "",
             "vdd vdd 0 {vdd}"]
    for source in SOURCES:
        lines += [f"v{source}_share {source}_share 0 pwl({_pwl(first[source])})",
                  f"e{source} {source} 0 {source}_share 0 {{vdd}}"]
    lines.append("")
    for cell in cells:
        name = short(cell)
        lines += [f"x{name} clk d slp {name}_q vddv 0 0 vdd vdd vssv {cell}",
                  f"c{name} {name}_q 0 {LOAD_FF}f"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    nodes = []
    for cell in cells:
        name = short(cell)
        nodes += [f"v({name}_q)"] + [f"v(x{name}.{node})" for node in STORAGE if node != "q"]
    for (run, sources, stop), path in zip(runs, files(parts)):
        lines.append(f"* {run.replace('_', ' ')}")
        for source in SOURCES:
            lines.append(f"alter @v{source}_share[pwl] = [ {_pwl(sources[source])} ]")
        if run == "clkq":
            lines.append(f"tran 5p {stop:.6g}n")
        elif run.startswith("forced"):
            lines.append(f"tran 10p {stop:.6g}n")
        else:
            lines.append(f"tran 1p {stop / 1e6:.9g}m 0 10u")
        lines.append(f"wrdata {path} v(clk) v(slp) {' '.join(nodes)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def forced_error(times, nodes, states, vdd, start):
    """Worst distance of any node from its forced state after START, as a share of VDD."""
    indices = window(times, start)
    worst = 0.0
    for name, values in nodes.items():
        target = states[name] * vdd
        worst = max(worst, max(abs(values[i] - target) for i in indices) / vdd)
    return worst


def hold_loss(times, q, vdd, start):
    """Largest change of Q after START from its value at START, as a share of VDD."""
    indices = window(times, start)
    first = q[indices[0]]
    return max(abs(q[i] - first) for i in indices) / vdd


def storage_problems(nodes, vdd, index=-1):
    """Nodes that sit further than STORAGE_FRAC of VDD from both rails at time point INDEX."""
    found = []
    for name, values in nodes.items():
        value = values[index]
        if min(abs(value), abs(value - vdd)) > STORAGE_FRAC * vdd:
            found.append(f"{name} at {value:.3f} V")
    return found


# figures

def figures(folder, vdd, cells=CELLS):
    """Every figure of the bench from the waveform files in FOLDER."""
    folder = Path(folder)
    clkq = read_table(folder / files(("clkq",))[0])
    forced = [read_table(folder / path) for path in files(("forced",))]
    stopped = dict(zip(files(("stopped",)), (read_table(folder / path) for path in files(("stopped",)))))
    result = {}
    for cell in cells:
        name = short(cell)

        times, clk, q = clkq["time"], vector(clkq, "clk"), vector(clkq, f"{name}_q")
        rises = [clock_to_q(times, clk, q, vdd, edge, True) for edge in (1, 3)]
        falls = [clock_to_q(times, clk, q, vdd, edge, False) for edge in (2, 4)]
        result[f"{name}_clkq_rise_ps"] = max(rises) * 1e12
        result[f"{name}_clkq_fall_ps"] = max(falls) * 1e12

        worst = 0.0
        for table in forced:
            times = table["time"]
            slp = crossing(times, vector(table, "slp"), vdd / 2, True, -math.inf)
            if slp is None:
                raise WhipsError("flop", "SLP never rises in a forced-state run")
            worst = max(worst, forced_error(times, nodes(table, name), FORCED, vdd, slp + SETTLE_NS * 1e-9))
        result[f"{name}_forced_error_frac"] = worst

        loss = 0.0
        start = STOPPED_AFTER_NS * 1e-9
        for path, table in stopped.items():
            times = table["time"]
            if times[-1] < start + HOLD_NS * 1e-9:
                raise WhipsError("flop", f"{path} ends at {times[-1]:.4g} s, before the hold does")
            held = nodes(table, name)
            taken = int(path.removesuffix(".txt")[-1])
            first = held["q"][window(times, start)[0]]
            if abs(first - taken * vdd) > STORAGE_FRAC * vdd:
                raise WhipsError("flop", f"{path}, {name}: Q is {first:.3f} V when the hold starts, "
                                 f"not the {taken} it should have taken")
            problems = storage_problems(held, vdd)
            if problems:
                raise WhipsError("flop", f"{path}, {name}: after the hold, " + ", ".join(problems)
                                 + f", more than {STORAGE_FRAC:g} of VDD from a rail")
            loss = max(loss, hold_loss(times, held["q"], vdd, start))
        result[f"{name}_stopped_loss_frac"] = loss
    return result


def nodes(table, name):
    found = {"q": vector(table, f"{name}_q")}
    found.update({node: vector(table, f"x{name}.{node}") for node in STORAGE if node != "q"})
    return found


def main(argv=None):
    return post.main("flop", deck, lambda folder, vdd, corner: (figures(folder, vdd), []),
                     sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
