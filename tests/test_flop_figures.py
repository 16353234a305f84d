"""Flop bench clock-to-Q set against a second deck that measures it with ngspice's own meas."""

from pathlib import Path

import pytest

from whips import flop, spice

ROOT = Path(__file__).parent.parent
CORNER = "tt_025C_1v80"
CELL = "whips__tspcpf_1"
RAMP_NS = 0.05 / 0.6    # 50 ps from 20 % to 80 % of the supply
AGREE = 0.02


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run `signoff extract signoff/whips.toml {cell}` first"
    return path


@pytest.fixture(scope="module")
def entry():
    return spice.corner(ROOT, CORNER)


@pytest.fixture(scope="module")
def bench(tmp_path_factory, entry):
    folder = tmp_path_factory.mktemp("bench")
    vdd = entry["vdd"]
    deck = (spice.header(ROOT, entry, "flop bench, clock-to-Q only")
            + f".param vdd={vdd}\n"
            + f'.include "{extracted(CELL)}"\n'
            + flop.deck(parts=("clkq",)))

    # the bench prints no figures, so nothing is expected from the log and the waveforms are read back
    spice.run(deck, folder, [])

    table = flop.read_table(folder / flop.files(("clkq",))[0])
    times = table["time"]
    clock = flop.vector(table, "clk")
    q = flop.vector(table, f"{flop.short(CELL)}_q")
    rises = [flop.clock_to_q(times, clock, q, vdd, edge, True) for edge in (1, 3)]
    falls = [flop.clock_to_q(times, clock, q, vdd, edge, False) for edge in (2, 4)]
    return {"rise_ps": max(rises) * 1e12, "fall_ps": max(falls) * 1e12}


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


SECOND = """
.include "{netlist}"
vvdd vdd 0 {vdd}
vvddv vddv 0 {vddv}
vvssv vssv 0 {vssv}
vclk clk 0 {clk}
vd d 0 {d}
vslp slp 0 {slp}
x1 clk d slp q vddv 0 0 vdd vdd vssv {cell}
cq q 0 5f
.control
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
    clock = [(0, 0)]
    for edge in (2, 5, 8):
        clock += [(edge, 0), (edge + RAMP_NS, vdd), (edge + 1.5, vdd), (edge + 1.5 + RAMP_NS, 0)]
    data = [(0, 0), (4, 0), (4 + RAMP_NS, vdd), (7, vdd), (7 + RAMP_NS, 0)]
    sleep = [(0, vdd), (0.3, vdd), (0.3 + RAMP_NS, 0)]

    body = SECOND.format(netlist=extracted(CELL), cell=CELL, vdd=vdd, vddv=0.95 * vdd, vssv=0.05 * vdd,
                         clk=pwl(clock), d=pwl(data), slp=pwl(sleep), half=vdd / 2)
    deck = spice.header(ROOT, entry, "flop clock-to-Q by meas") + body
    return spice.run(deck, tmp_path_factory.mktemp("second"), ["rise_ps", "fall_ps"])


def test_bench_clock_to_q_against_meas(bench, second):
    assert bench["rise_ps"] == pytest.approx(second["rise_ps"], rel=AGREE)
    assert bench["fall_ps"] == pytest.approx(second["fall_ps"], rel=AGREE)


def test_rise_and_fall_far_enough_apart_to_show_a_swap(second):
    # a swapped edge only fails the comparison above if rise and fall differ by more than both tolerances
    spread = abs(second["rise_ps"] - second["fall_ps"])
    assert spread > 2 * AGREE * max(second["rise_ps"], second["fall_ps"])
