"""Pulse bench figures set against second decks that measure them with ngspice's own meas."""

from pathlib import Path

import pytest

from benchkit import extracted, pwl
from whips import pulse, spice

ROOT = Path(__file__).parent.parent
CORNER = "tt_025C_1v80"
GENERATOR = "whips__pgen_1"
LATCH = "whips__plat_1"
RAMP_NS = 0.05 / 0.6    # 50 ps from 20 % to 80 % of the supply
AGREE = 0.02


@pytest.fixture(scope="module")
def entry():
    return spice.corner(ROOT, CORNER)


@pytest.fixture(scope="module")
def bench(tmp_path_factory, entry):
    folder = tmp_path_factory.mktemp("pulse_bench")
    deck = (spice.header(ROOT, entry, "pulse bench")
            + f".param vdd={entry['vdd']}\n"
            + f'.include "{extracted(GENERATOR)}"\n'
            + f'.include "{extracted(LATCH)}"\n'
            + pulse.deck())
    (folder / "run.log").write_text(spice.session(deck, folder))
    return pulse.figures(folder, entry["vdd"], CORNER, ROOT)


def test_bench_gives_every_figure(bench):
    found, problems = bench
    assert problems == []
    assert set(found) == {"pgen_1_width_ps", "plat_1_least_width_ps", "plat_1_margin", "plat_1_clkq_rise_ps",
                          "plat_1_clkq_fall_ps", "pgen_1_enable_errors"}
    narrowest, widest = found["pgen_1_width_ps"]
    assert 0 < narrowest <= widest
    assert found["plat_1_margin"] == pytest.approx(narrowest / found["plat_1_least_width_ps"])


WIDTH = """
.include "{generator_netlist}"
.include "{latch_netlist}"
vvdd vdd 0 {vdd}
vclk clk 0 {clk}
ven en 0 {vdd}
vd d 0 {d}
vdb db 0 {db}
xgen clk en p 0 0 vdd vdd {generator}
cwire p 0 5f
x0 d p q0 0 0 vdd vdd {latch}
x1 db p q1 0 0 vdd vdd {latch}
x2 d p q2 0 0 vdd vdd {latch}
x3 db p q3 0 0 vdd vdd {latch}
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
.control
tran 5p 4.5n
meas tran first trig v(p) val={half} rise=1 targ v(p) val={half} fall=1
meas tran second trig v(p) val={half} rise=2 targ v(p) val={half} fall=2
meas tran area integ v(p) from=1n to=2n
let first_ps = first * 1e12
let second_ps = second * 1e12
let area_ps = area / {vdd} * 1e12
echo first_ps = $&first_ps
echo second_ps = $&second_ps
echo area_ps = $&area_ps
.endc
.end
"""


@pytest.fixture(scope="module")
def second_width(tmp_path_factory, entry):
    vdd = entry["vdd"]

    # CLK rising from 1 and 3 ns and falling from 2 and 4 ns, EN held high, and D turning over
    # at 2.2 ns, so every latch takes a new word at the second pulse as it does on the bench
    clock = [(0, 0)]
    for edge in (1, 3):
        clock += [(edge, 0), (edge + RAMP_NS, vdd), (edge + 1, vdd), (edge + 1 + RAMP_NS, 0)]
    data = [(0, vdd), (2.2, vdd), (2.2 + RAMP_NS, 0)]
    deck = spice.header(ROOT, entry, "pulse width by meas") + WIDTH.format(
        generator_netlist=extracted(GENERATOR), latch_netlist=extracted(LATCH), generator=GENERATOR, latch=LATCH,
        vdd=vdd, half=vdd / 2, clk=pwl(clock), d=pwl(data), db=pwl([(time, vdd - level) for time, level in data]))
    return spice.run(deck, tmp_path_factory.mktemp("pulse_width"), ["first_ps", "second_ps", "area_ps"])


def test_bench_width_against_meas(bench, second_width):
    found, _ = bench
    narrowest = min(second_width["first_ps"], second_width["second_ps"])
    assert found["pgen_1_width_ps"][0] == pytest.approx(narrowest, rel=AGREE)


def test_meas_width_against_the_area_of_p(second_width):
    # The area of P over the supply is a third way to the width, close to the 50 % width for
    # ramps of similar slope, so a width off by a factor of 2 in both decks still fails here.
    assert second_width["area_ps"] == pytest.approx(second_width["first_ps"], rel=0.1)


# each slot of the sweep clears the latch with a wide P, then writes a 1 and a 0 with pulses of its width
SLOT_NS = 5.0
CLEAR_NS = (0.1, 0.4)
DATA_NS = (0.5, 2.5)
WRITE_NS = (1.0, 3.0)
SETTLED_NS = (2.9, 4.9)
REFERENCE_PS = 1000
PUSH_OUT = 1.1


def ideal_pulse(at, width, vdd):
    """P points of a pulse whose 50 % rise is at AT ns and whose 50 % width is WIDTH ns, ramps as the bench's."""
    if width >= RAMP_NS:
        return [(at - RAMP_NS / 2, 0), (at + RAMP_NS / 2, vdd), (at + width - RAMP_NS / 2, vdd),
                (at + width + RAMP_NS / 2, 0)]
    peak = (width + RAMP_NS) / (2 * RAMP_NS)
    return [(at - RAMP_NS / 2, 0), (at + width / 2, peak * vdd), (at + width + RAMP_NS / 2, 0)]


def sweep_deck(entry, widths_ps):
    """One transient of a reference slot at a wide pulse and then a slot for each width."""
    vdd = entry["vdd"]
    p, d = [(0, 0)], [(0, 0)]
    for slot, width in enumerate([REFERENCE_PS] + widths_ps):
        start = slot * SLOT_NS
        p += ideal_pulse(start + CLEAR_NS[0], CLEAR_NS[1] - CLEAR_NS[0], vdd)
        d += [(start + DATA_NS[0] - RAMP_NS / 2, 0), (start + DATA_NS[0] + RAMP_NS / 2, vdd),
              (start + DATA_NS[1] - RAMP_NS / 2, vdd), (start + DATA_NS[1] + RAMP_NS / 2, 0)]
        for at in WRITE_NS:
            p += ideal_pulse(start + at, width / 1000, vdd)
    half = vdd / 2
    lines = [f'.include "{extracted(LATCH)}"', f"vvdd vdd 0 {vdd}", f"vp p 0 {pwl(p)}", f"vd d 0 {pwl(d)}",
             f"x1 d p q 0 0 vdd vdd {LATCH}", "cq q 0 5f", ".control",
             f"tran 2p {(len(widths_ps) + 1) * SLOT_NS:g}n",
             f"meas tran rise trig v(p) val={half} rise=1 td={WRITE_NS[0] - 0.2:g}n "
             f"targ v(q) val={half} rise=1 td={WRITE_NS[0] - 0.2:g}n",
             f"meas tran fall trig v(p) val={half} rise=1 td={WRITE_NS[1] - 0.2:g}n "
             f"targ v(q) val={half} fall=1 td={WRITE_NS[1] - 0.2:g}n",
             "echo rise = $&rise", "echo fall = $&fall"]
    names = ["rise", "fall"]
    for slot in range(1, len(widths_ps) + 1):
        start = slot * SLOT_NS
        checks = [("written", f"{start + WRITE_NS[0]:g}n + {PUSH_OUT:g} * rise"),
                  ("high", f"{start + SETTLED_NS[0]:g}n"),
                  ("cleared", f"{start + WRITE_NS[1]:g}n + {PUSH_OUT:g} * fall"),
                  ("low", f"{start + SETTLED_NS[1]:g}n")]
        for check, at in checks:
            name = f"{check}{slot}"
            lines += [f"let t_{name} = {at}", f"meas tran q_{name} find v(q) at=$&t_{name}",
                      f"echo {name} = $&q_{name}"]
            names.append(name)
    lines += [".endc", ".end", ""]
    return spice.header(ROOT, entry, "least writing P width by sweep") + "\n".join(lines), names


@pytest.fixture(scope="module")
def sweep(tmp_path_factory, entry, bench):
    vdd = entry["vdd"]
    searched = round(bench[0]["plat_1_least_width_ps"])

    # 1 ps apart within 3 ps of the search's result, coarser further out
    widths_ps = sorted({searched + offset for offset in (-30, -10, *range(-3, 4), 10, 30)})
    deck, names = sweep_deck(entry, widths_ps)
    values = spice.run(deck, tmp_path_factory.mktemp("pulse_sweep"), names)
    passes = {}
    for slot, width in enumerate(widths_ps, start=1):
        passes[width] = (values[f"written{slot}"] >= vdd / 2 and values[f"high{slot}"] >= 0.9 * vdd
                         and values[f"cleared{slot}"] <= vdd / 2 and values[f"low{slot}"] <= 0.1 * vdd)
    return passes


def test_least_width_against_a_sweep(bench, sweep):
    assert any(sweep.values()) and not all(sweep.values())
    least = min(width for width, ok in sweep.items() if ok)
    assert abs(least - bench[0]["plat_1_least_width_ps"]) <= 1
    assert all(ok for width, ok in sweep.items() if width >= least)
