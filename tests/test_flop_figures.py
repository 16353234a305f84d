"""Flop bench figures set against second decks that measure them with ngspice's own meas."""

import math
from pathlib import Path

import pytest

from benchkit import extracted, pwl
from whips import flop, spice

ROOT = Path(__file__).parent.parent
CORNER = "tt_025C_1v80"
CELL = "whips__tspcpf_1"
RAMP_NS = 0.05 / 0.6    # 50 ps from 20 % to 80 % of the supply
AGREE = 0.01     # the redrawn flop's rise and fall at this point lie 3.4 % apart, so 2 % could not show a swap


@pytest.fixture(scope="module")
def entry():
    return spice.corner(ROOT, CORNER)


@pytest.fixture(scope="module")
def bench(tmp_path_factory, entry):
    vdd = entry["vdd"]
    table = bench_table(tmp_path_factory, entry, "clkq")
    times = table["time"]
    clock = flop.vector(table, "clk")
    q = flop.vector(table, f"{flop.short(CELL)}_q")
    rises = [flop.clock_to_q(times, clock, q, vdd, edge, True) for edge in (1, 3)]
    falls = [flop.clock_to_q(times, clock, q, vdd, edge, False) for edge in (2, 4)]
    return {"rise_ps": max(rises) * 1e12, "fall_ps": max(falls) * 1e12}


def clock_points(edges, vdd):
    """A clock rising at EDGES (ns) and falling 1.5 ns later."""
    points = [(0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + RAMP_NS, vdd), (edge + 1.5, vdd), (edge + 1.5 + RAMP_NS, 0)]
    return points


def bench_table(factory, entry, run):
    """The waveforms of one bench run (a kind or a run name) on the extracted flop."""
    folder = factory.mktemp(run)
    deck = (spice.header(ROOT, entry, f"flop bench, {run}")
            + f".param vdd={entry['vdd']}\n"
            + f'.include "{extracted(CELL)}"\n'
            + flop.deck(parts=(run,)))

    # the bench prints no figures, so nothing is expected from the log and the waveforms are read back
    spice.run(deck, folder, [])
    return flop.read_table(folder / flop.files((run,))[0])


def second_deck(factory, entry, template, title, names, **values):
    """A deck of our own on the extracted flop, with VDDV and VSSV at the rated droop unless VALUES set them."""
    vdd = entry["vdd"]
    fields = dict(netlist=extracted(CELL), cell=CELL, vdd=vdd, vddv=0.95 * vdd, vssv=0.05 * vdd, half=vdd / 2)
    fields.update(values)
    deck = spice.header(ROOT, entry, title) + template.format(**fields)
    return spice.run(deck, factory.mktemp(title.replace(" ", "_")), names)


FLOP = """
.include "{netlist}"
vvdd vdd 0 {vdd}
vvddv vddv 0 {vddv}
vvssv vssv 0 {vssv}
vclk clk 0 {clk}
vd d 0 {d}
vslp slp 0 {slp}
x1 clk d slp q vddv 0 0 vdd vdd vssv {cell}
cq q 0 5f
"""

SECOND = FLOP + """.control
tran 1p 10n
meas tran clkq_rise trig v(clk) val={half} rise=2 targ v(q) val={half} rise=1
meas tran clkq_fall trig v(clk) val={half} rise=3 targ v(q) val={half} fall=1
let rise = clkq_rise * 1e12
let fall = clkq_fall * 1e12
echo rise_ps = $&rise
echo fall_ps = $&fall
.endc
.end
"""


@pytest.fixture(scope="module")
def second(tmp_path_factory, entry):
    vdd = entry["vdd"]

    # 3 ns period, CLK rising at 2, 5 and 8 ns, D set up 1 ns ahead of the second and third edges.
    # The meas lines take the first Q crossing of the run, so a Q that moves at the wrong edge
    # gives a delay far from the bench's and fails the comparison.
    data = [(0, 0), (4, 0), (4 + RAMP_NS, vdd), (7, vdd), (7 + RAMP_NS, 0)]
    sleep = [(0, vdd), (0.3, vdd), (0.3 + RAMP_NS, 0)]
    return second_deck(tmp_path_factory, entry, SECOND, "flop clock-to-Q by meas", ["rise_ps", "fall_ps"],
                       clk=pwl(clock_points((2, 5, 8), vdd)), d=pwl(data), slp=pwl(sleep))


def test_bench_clock_to_q_against_meas(bench, second):
    assert bench["rise_ps"] == pytest.approx(second["rise_ps"], rel=AGREE)
    assert bench["fall_ps"] == pytest.approx(second["fall_ps"], rel=AGREE)


def test_rise_and_fall_far_enough_apart_to_show_a_swap(second):
    # a swapped edge only fails the comparison above if rise and fall differ by more than both tolerances
    spread = abs(second["rise_ps"] - second["fall_ps"])
    assert spread > 2 * AGREE * max(second["rise_ps"], second["fall_ps"])


@pytest.fixture(scope="module")
def bench_forced(tmp_path_factory, entry):
    vdd = entry["vdd"]
    table = bench_table(tmp_path_factory, entry, "forced_1")
    times = table["time"]
    asleep = flop.crossing(times, flop.vector(table, "slp"), vdd / 2, True, -math.inf)
    held = flop.nodes(table, flop.short(CELL))
    return flop.forced_error(times, held, flop.FORCED, vdd, asleep + flop.SETTLE_NS * 1e-9)


FORCED = FLOP + """.control
tran 10p {stop}n
meas tran slp_half when v(slp)={half} rise=1
let start = slp_half + 1n
let qb_gap = {vdd} - v(x1.qb)
meas tran q_max max v(q) from=$&start
meas tran q_min min v(q) from=$&start
meas tran x_max max v(x1.x) from=$&start
meas tran x_min min v(x1.x) from=$&start
meas tran y_max max v(x1.y) from=$&start
meas tran y_min min v(x1.y) from=$&start
meas tran qb_max max qb_gap from=$&start
meas tran qb_min min qb_gap from=$&start
echo q_high = $&q_max
echo q_low = $&q_min
echo x_high = $&x_max
echo x_low = $&x_min
echo y_high = $&y_max
echo y_low = $&y_min
echo qb_high = $&qb_max
echo qb_low = $&qb_min
.endc
.end
"""


@pytest.fixture(scope="module")
def second_forced(tmp_path_factory, entry):
    vdd = entry["vdd"]

    # 3 ns period, CLK rising at 2, 5, 8 and 11 ns and then stopped low, SLP rising at 14 ns,
    # D turning over every 3 ns from 3 ns on, so Q holds a 1 when SLP rises, and the rails
    # collapsing from 22 to 24 ns
    data = [(0, 0)]
    level = 0
    for turn in range(3, 36, 3):
        data += [(turn, level * vdd), (turn + RAMP_NS, (1 - level) * vdd)]
        level = 1 - level
    sleep = [(0, 0), (14, 0), (14 + RAMP_NS, vdd)]
    upper = [(0, 0.95 * vdd), (22, 0.95 * vdd), (24, 0)]
    lower = [(0, 0.05 * vdd), (22, 0.05 * vdd), (24, vdd)]

    names = [f"{node}_{side}" for node in ("q", "x", "y", "qb") for side in ("high", "low")]
    figures = second_deck(tmp_path_factory, entry, FORCED, "flop forced states by meas", names,
                          vddv=pwl(upper), vssv=pwl(lower), clk=pwl(clock_points((2, 5, 8, 11), vdd)),
                          d=pwl(data), slp=pwl(sleep), stop=38)
    return max(abs(value) for value in figures.values()) / vdd


def test_bench_forced_error_against_meas(bench_forced, second_forced):
    # The two runs see different D, so only a gross fault shows: a node measured against the
    # wrong level gives an error near 1, and either figure off by a factor of 2 fails too.
    assert bench_forced < 0.1 and second_forced < 0.1
    assert abs(bench_forced - second_forced) <= max(0.01, min(bench_forced, second_forced))


@pytest.fixture(scope="module")
def bench_stopped(tmp_path_factory, entry):
    table = bench_table(tmp_path_factory, entry, "stopped_high1")
    q = flop.vector(table, f"{flop.short(CELL)}_q")
    return {"loss": flop.hold_loss(table["time"], q, entry["vdd"], flop.STOPPED_AFTER_NS * 1e-9), "q_end": q[-1]}


STOPPED = FLOP + """.control
tran 1p {stop}n 0 10u
meas tran q_first find v(q) at={start}n
meas tran q_last find v(q) at={end}n
meas tran q_least min v(q) from={start}n to={end}n
echo q_start = $&q_first
echo q_end = $&q_last
echo q_min = $&q_least
.endc
.end
"""


@pytest.fixture(scope="module")
def second_stopped(tmp_path_factory, entry):
    vdd = entry["vdd"]

    # SLP released at 0.5 ns, a 1 taken at 1.5 ns with CLK then held high, D turned over at 2 ns
    clock = [(0, 0), (1.5, 0), (1.5 + RAMP_NS, vdd)]
    data = [(0, vdd), (2, vdd), (2 + RAMP_NS, 0)]
    sleep = [(0, vdd), (0.5, vdd), (0.5 + RAMP_NS, 0)]
    start = 3
    end = start + 1e6

    figures = second_deck(tmp_path_factory, entry, STOPPED, "flop stopped-clock hold by meas",
                          ["q_start", "q_end", "q_min"], clk=pwl(clock), d=pwl(data), slp=pwl(sleep),
                          start=start, end=f"{end:.9g}", stop=f"{end + 1:.9g}")
    first = figures["q_start"]
    loss = max(first - figures["q_min"], abs(first - figures["q_end"])) / vdd
    return {"loss": loss, "q_end": figures["q_end"]}


def test_bench_stopped_loss_against_meas(bench_stopped, second_stopped, entry):
    vdd = entry["vdd"]
    assert bench_stopped["loss"] == pytest.approx(second_stopped["loss"], abs=0.01)
    for run in (bench_stopped, second_stopped):
        assert vdd - run["q_end"] <= flop.STORAGE_FRAC * vdd
