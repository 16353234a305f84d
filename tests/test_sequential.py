import copy
from pathlib import Path

import pytest

from whips import sequential, spice
from whips.errors import WhipsError
from whips.synth import read_cell

ROOT = Path(__file__).parent.parent
CELL = "whips__tspcpf_1"


def flop(data=None, netlist=None):
    subckt, own = read_cell(ROOT / "cells", CELL)
    return sequential.flop_from(CELL, subckt.ports, own if data is None else data,
                                netlist or ROOT / "build" / "extracted" / f"{CELL}.spice")


def cell_data():
    return copy.deepcopy(read_cell(ROOT / "cells", CELL)[1])


def test_slowest_side_state_in_both_orders():
    assert sequential.slowest({"clear_c0d1": 2.1e-10, "clear_c1d1": 1.9e-10}) == ("clear_c0d1", 2.1e-10)
    assert sequential.slowest({"clear_c0d1": 1.9e-10, "clear_c1d1": 2.1e-10}) == ("clear_c1d1", 2.1e-10)
    with pytest.raises(WhipsError):
        sequential.slowest({})


def test_missing_extracted_netlist_fails(tmp_path):
    bench = flop(netlist=tmp_path / "nothing.spice")
    entry = spice.corner(ROOT, "tt_025C_1v80")
    with pytest.raises(WhipsError) as error:
        sequential.session(bench, entry, ROOT, tmp_path / "run")
    assert "no extracted netlist" in str(error.value)


def test_flop_needs_its_ff_table():
    data = cell_data()
    del data["ff"]
    with pytest.raises(WhipsError) as error:
        flop(data)
    assert "[ff]" in str(error.value)


@pytest.mark.parametrize("key, value", [("load_pf", [0.005, 0.002]), ("clock_transition_ns", [0.0, 0.01]),
                                        ("constraint_points", [0, 9]), ("constraint_load_pf", 0.003)])
def test_bad_index_ranges_fail(key, value):
    data = cell_data()
    data["char"][key] = value
    with pytest.raises(WhipsError):
        flop(data)


def test_slot_shorter_than_the_slowest_ramp_fails():
    data = cell_data()
    # the slowest input ramp is 0.25 / 0.6 ns; a slot must be 2.5 times that
    data["char"]["slot_ns"] = 0.25 / 0.6 / 0.4 - 0.01
    with pytest.raises(WhipsError):
        flop(data)
    data["char"]["slot_ns"] = 0.25 / 0.6 / 0.4 + 0.01
    flop(data)


def test_leakage_states_of_a_flop_with_clear():
    found = {when: (given, stored) for when, given, stored in sequential.states(flop())}
    # eight awake states and four asleep, where Q is cleared
    assert len(found) == 12
    assert "CLK&D&!SLP&Q" in found and "!CLK&D&SLP&!Q" in found
    assert not any(given["SLP"] and stored for given, stored in found.values())


def test_expected_output_follows_clock_and_clear():
    bench = flop()
    events, initial = sequential.delay_events(bench)
    stored = sequential.expected_output(bench, events, initial)
    tags = {event.tag: value for event, value in zip(events, stored) if event.tag}
    assert tags["clk_q_rise"] == 1 and tags["clk_q_fall"] == 0 and tags["clk_rise_q0"] == 0
    assert all(tags[name] == 0 for name in sequential.CLEAR_STATES)
    # every clear starts from a stored 1
    for k, event in enumerate(events):
        if event.tag in sequential.CLEAR_STATES:
            assert stored[k - 1] == 1


def test_delay_sequence_gives_each_side_state_of_the_clear():
    bench = flop()
    events, initial = sequential.delay_events(bench)
    levels = dict(initial)
    seen = set()
    for event in events:
        if event.tag in sequential.CLEAR_STATES:
            seen.add((event.tag, levels["CLK"], levels["D"]))
        levels[event.pin] = event.level
    assert seen == {("clear_c1d1", 1, 1), ("clear_c1d0", 1, 0), ("clear_c0d1", 0, 1), ("clear_c0d0", 0, 0)}


def test_guesses_must_be_kept_per_corner():
    data = cell_data()
    data["char"]["guess_ps"] = {"setup_rise": 200}
    with pytest.raises(WhipsError):
        flop(data)
    data["char"]["guess_ps"] = {"tt_025C_1v80": {"setup_rise": 200}}
    assert flop(data).guess_ps == {"tt_025C_1v80": {"setup_rise": 200.0}}
