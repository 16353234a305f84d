import copy
from pathlib import Path

import pytest

from whips import pulsegen, spice
from whips.errors import WhipsError
from whips.synth import read_cell

ROOT = Path(__file__).parent.parent
CELL = "whips__pgen_1"


def cell_data():
    return copy.deepcopy(read_cell(ROOT / "cells", CELL)[1])


def generator(data=None):
    subckt, own = read_cell(ROOT / "cells", CELL)
    return pulsegen.generator_from(CELL, subckt.ports, own if data is None else data,
                                   ROOT / "build" / "extracted" / f"{CELL}.spice")


def small_generator():
    data = cell_data()
    data["char"].update(clock_transition_ns=[0.02, 0.05], input_transition_ns=[0.01, 0.03],
                        load_pf=[0.002, 0.018], constraint_points=[0, 1], constraint_load_pf=0.018)
    # the TOML's guesses are for its own three CLK points
    del data["char"]["guess_ps"]
    return generator(data)


def synthetic_result(bench, vdd):
    result = {"m": {}, "s": {}, "t": []}
    events, _ = pulsegen.delay_events(bench)
    for i in range(len(bench.clock_transition)):
        for j in range(len(bench.load)):
            for event in events:
                result["m"][f"peak_{event.tag}", i, j] = 0.98 * vdd if event.tag == "pulse" else 0.01
                result["m"][f"energy_{event.tag}", i, j] = 2e-14 if event.tag == "clk_rise_en0" else 1e-13
                result["m"][f"charge_{event.tag}", i, j] = (-1e-15 if event.level else 1e-15) * vdd
            for name, value in (("delay_rise", 1.2e-10), ("delay_fall", 3.3e-10), ("slew_rise", 5e-11),
                                ("slew_fall", 3e-11)):
                result["m"][name, i, j] = value
    for k, _ in enumerate(pulsegen.states(bench)):
        result["m"]["leakage", k, 0] = 0.03
        result["m"]["leakage_q", k, 0] = 0.0
    for arc in pulsegen.ARCS:
        for i in range(2):
            for j in range(2):
                result["s"][arc, i, j] = (200.0, 199.0)
    return result


def test_generator_needs_its_pulse_table():
    data = cell_data()
    del data["pulse"]
    with pytest.raises(WhipsError) as error:
        generator(data)
    assert "[pulse]" in str(error.value)


def test_four_leakage_states_with_the_latch_holding_en():
    found = pulsegen.states(generator())
    assert [when for when, _ in found] == ["!CLK&!EN", "!CLK&EN", "CLK&!EN", "CLK&EN"]


def test_figures_of_a_small_grid():
    bench = small_generator()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    figures = pulsegen.figures(bench, entry, synthetic_result(bench, entry["vdd"]))
    assert figures["tables"]["clk_p_rise"][1][1] == pytest.approx(0.12)
    assert figures["tables"]["clk_p_fall"][0][0] == pytest.approx(0.33)
    # the pulse beyond the CLK edge with EN low, less the load's C VDD^2
    vdd = entry["vdd"]
    assert figures["power"]["clk_p_rise"][0][1] == pytest.approx(0.1 - 0.018 * vdd * vdd - 0.02)
    assert figures["constraints"]["setup_rise"][1][1] == pytest.approx(0.2)
    assert figures["internal"]["CLK"]["rise"] == pytest.approx([0.02, 0.02])


@pytest.mark.parametrize("tag, level, fails", [("pulse", 0.89, True), ("pulse", 0.91, False),
                                               ("clk_rise_en0", 0.11, True), ("clk_rise_en0", 0.09, False)])
def test_pulse_where_due_and_none_where_not(tag, level, fails):
    bench = small_generator()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    result = synthetic_result(bench, entry["vdd"])
    result["m"][f"peak_{tag}", 1, 0] = level * entry["vdd"]
    if fails:
        with pytest.raises(WhipsError) as error:
            pulsegen.figures(bench, entry, result)
        assert tag in str(error.value)
    else:
        pulsegen.figures(bench, entry, result)


def test_p_falling_before_it_rises_fails():
    bench = small_generator()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    result = synthetic_result(bench, entry["vdd"])
    result["m"]["delay_fall", 0, 1] = 1.1e-10
    with pytest.raises(WhipsError) as error:
        pulsegen.figures(bench, entry, result)
    assert "falls before it rises" in str(error.value)


def test_missing_search_result_fails():
    bench = small_generator()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    result = synthetic_result(bench, entry["vdd"])
    del result["s"]["hold_fall", 1, 0]
    with pytest.raises(WhipsError):
        pulsegen.figures(bench, entry, result)


@pytest.mark.parametrize("arc, moved, pulse_checked", [("setup_rise", "2*slot - x * 1e-12", True),
                                                       ("setup_fall", "2*slot - x * 1e-12", False),
                                                       ("hold_rise", "2*slot + x * 1e-12", False),
                                                       ("hold_fall", "2*slot + x * 1e-12", True)])
def test_trials_move_en_against_the_second_edge(arc, moved, pulse_checked):
    bench = generator()
    events, initial, slots, _, checks = pulsegen.trial(bench, arc)
    assert initial["EN"] == (0 if arc.endswith("rise") else 1)
    assert [(event.pin, event.time) for event in events if event.pin == "CLK"] == [
        ("CLK", "1*slot"), ("CLK", "1.5*slot"), ("CLK", "2*slot"), ("CLK", "2.5*slot")]
    assert [event.time for event in events if event.pin == "EN"] == [moved]
    assert any("pm ge high90" in line for line in checks) == pulse_checked
    assert slots == 3
    with pytest.raises(WhipsError):
        pulsegen.trial(bench, "recovery")
