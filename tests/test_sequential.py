import copy
from pathlib import Path

import pytest

from whips import nutmeg, sequential, spice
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
    # the slowest ramp is the top CLK point over 0.6 of the swing; a slot must be 2.5 times that
    slowest = max(data["char"]["clock_transition_ns"] + data["char"]["input_transition_ns"]) / 0.6
    data["char"]["slot_ns"] = slowest / 0.4 - 0.01
    with pytest.raises(WhipsError):
        flop(data)
    data["char"]["slot_ns"] = slowest / 0.4 + 0.01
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
    assert flop(data).guess_ps == {"tt_025C_1v80": {"setup_rise": [200.0]}}


def test_guesses_start_the_first_column_of_each_clock_point():
    data = cell_data()
    data["char"]["guess_ps"] = {"tt_025C_1v80": {"hold_fall": [-180, -217, -304], "pulse_low": [216, 240]}}
    bench = flop(data)
    entry = {"name": "tt_025C_1v80"}
    lines = sequential.constraint_section(bench, entry, "hold_fall")
    assert lines.count("      let origin = -217") == 1 and lines.count("      let origin = -304") == 1
    at = lines.index("      let origin = -304")
    assert lines[at - 1] == "    if (i eq 2) and (j eq 0)"
    lines = sequential.constraint_section(bench, entry, "pulse_low")
    assert lines[lines.index("    let origin = 240") - 1] == "  if i eq 1"


@pytest.mark.parametrize("value", [[], [1, 2, 3, 4], "200", [200, None], True])
def test_garbled_guesses_fail(value):
    data = cell_data()
    data["char"]["guess_ps"] = {"tt_025C_1v80": {"setup_rise": value}}
    with pytest.raises(WhipsError):
        flop(data)


@pytest.mark.parametrize("state", ["c1d1", "c1d0", "c0d1", "c0d0"])
def test_short_sequence_clears_from_its_side_state(state):
    bench = flop()
    events, initial = sequential.short_events(bench, state)
    stored = sequential.expected_output(bench, events, initial)
    levels = dict(initial)
    for event in events[:-1]:
        levels[event.pin] = event.level
    assert (levels["CLK"], levels["D"]) == (int(state[1]), int(state[3]))
    assert events[-1].tag == f"clear_{state}" and stored[-2:] == [1, 0]
    # the clock-to-Q events share their history with the full sequence
    full, _ = sequential.delay_events(bench)
    assert [(e.pin, e.level) for e in events[:6]] == [(e.pin, e.level) for e in full[:6]]


def test_full_points_of_a_grid():
    bench = flop()
    assert sequential.full_points(bench) == [(0, 0), (1, 0), (2, 0), (3, 0), (4, 0), (0, 4), (4, 4)]
    data = cell_data()
    for key in ("clock_transition_ns", "input_transition_ns", "load_pf"):
        data["char"][key] = data["char"][key][:1]
    data["char"]["constraint_points"] = [0]
    data["char"]["constraint_load_pf"] = data["char"]["load_pf"][0]
    del data["char"]["guess_ps"]
    assert sequential.full_points(flop(data)) == [(0, 0)]


def synthetic_result(bench, entry, short_state, slowest_at_full):
    """Every measurement a small grid needs, with the short sequence at the points that are not full."""
    vdd = entry["vdd"]
    result = {"m": {}, "s": {}, "t": []}
    full = sequential.full_points(bench)
    rows, columns = len(bench.clock_transition), len(bench.load)
    for i in range(rows):
        for j in range(columns):
            number = -1 if (i, j) in full else sequential.CLEAR_STATES.index(f"clear_{short_state}")
            result["m"]["sequence", i, j] = number
            if number < 0:
                events, initial = sequential.delay_events(bench)
            else:
                events, initial = sequential.short_events(bench, short_state)
            stored = sequential.expected_output(bench, events, initial)
            for k, event in enumerate(events):
                tag = event.tag or f"event{k + 1}"
                result["m"][f"level_{tag}", i, j] = 0.95 * vdd if stored[k] else 0.0
                result["m"][f"energy_{tag}", i, j] = 1e-14
                result["m"][f"charge_{tag}", i, j] = (-1e-15 if event.level else 1e-15) * vdd
                slow = tag == f"clear_{slowest_at_full}" or (number >= 0 and tag.startswith("clear_c"))
                result["m"][f"delay_{tag}", i, j] = 2.5e-10 if slow else 2.0e-10
                result["m"][f"slew_{tag}", i, j] = 3e-11
    for port in ("vddv", "vssv"):
        result["m"][f"rail_{port}", 0, 0] = 5e-15
    for k, (when, given, stored) in enumerate(sequential.states(bench)):
        result["m"]["leakage", k, 0] = 0.01
        result["m"]["leakage_q", k, 0] = vdd if stored else 0.0
        result["m"]["bias_leakage", k, 0] = 0.05
        result["m"]["bias_leakage_q", k, 0] = 0.95 * vdd if stored else 0.0
    for arc in sequential.arcs_of(bench):
        first = sequential.histories(bench, arc)[0]
        for i in range(2):
            for j in range(2):
                result["s"][arc, i, j] = (200.0, 199.0)
                result["s"][f"{arc}.{first}", i, j] = (200.0, 199.0)
    assert any(number >= 0 for key, number in result["m"].items() if key[0] == "sequence") == (rows * columns > len(full))
    return result


def small_flop():
    data = cell_data()
    data["char"].update(clock_transition_ns=[0.01, 0.015, 0.02], input_transition_ns=[0.01, 0.015, 0.02],
                        load_pf=[0.001, 0.002],
                        constraint_points=[0, 1], constraint_load_pf=0.001)
    # the TOML's guesses are for its own three CLK points
    del data["char"]["guess_ps"]
    return flop(data)


def test_figures_take_the_slowest_clear():
    bench = small_flop()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    figures = sequential.figures(bench, entry, synthetic_result(bench, entry, "c0d1", "c0d1"))
    assert set(figures["side_states"].values()) == {"clear_c0d1"} and len(figures["side_states"]) == 6
    assert figures["tables"]["clear_q_fall"][0][0] == pytest.approx(0.25)


def test_short_sequence_of_another_state_than_the_slowest_fails():
    bench = small_flop()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    with pytest.raises(WhipsError) as error:
        sequential.figures(bench, entry, synthetic_result(bench, entry, "c1d1", "c0d1"))
    assert "short sequence" in str(error.value)


def test_q_level_off_its_rail_fails():
    bench = small_flop()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    result = synthetic_result(bench, entry, "c0d1", "c0d1")
    result["m"]["level_clk_q_rise", 1, 1] = 0.5 * entry["vdd"]
    with pytest.raises(WhipsError) as error:
        sequential.figures(bench, entry, result)
    assert "clk_q_rise at point (1, 1)" in str(error.value)


def test_leakage_states_are_held_at_rest_and_at_the_droop():
    bench = small_flop()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    figures = sequential.figures(bench, entry, synthetic_result(bench, entry, "c0d1", "c0d1"))
    assert {state["value"] for state in figures["leakage"]} == {0.01}
    assert {state["value"] for state in figures["bias_leakage"]} == {0.05}
    # a stored Q 9 % of VDD below its own set's rail passes, and 11 % fails
    vdd = entry["vdd"]
    stored = next(k for k, (_, _, value) in enumerate(sequential.states(bench)) if value)
    for measure, top in (("leakage_q", 1.0), ("bias_leakage_q", 0.95)):
        result = synthetic_result(bench, entry, "c0d1", "c0d1")
        result["m"][measure, stored, 0] = (top - 0.09) * vdd
        sequential.figures(bench, entry, result)
        result["m"][measure, stored, 0] = (top - 0.11) * vdd
        with pytest.raises(WhipsError) as error:
            sequential.figures(bench, entry, result)
        assert "holds Q" in str(error.value)


def test_leakage_deck_holds_the_rails_at_rest_and_at_the_droop():
    bench = flop()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    rest = sequential.leakage_deck(bench, entry, ROOT, "leakage", "s", True)
    droop = sequential.leakage_deck(bench, entry, ROOT, "leakage", "b", False)
    vdd = entry["vdd"]
    assert f"vs0_vddv s0_vddv 0 {vdd:.6g}" in rest and "vs0_vssv s0_vssv 0 0" in rest
    assert f"vb0_vddv b0_vddv 0 {0.95 * vdd:.6g}" in droop and f"vb0_vssv b0_vssv 0 {0.05 * vdd:.6g}" in droop


def test_energy_windows_take_the_leakage_of_their_own_states():
    bench = flop()
    events, initial = sequential.delay_events(bench)
    windows = sequential.window_states(bench, events, initial)
    states = sequential.states(bench)
    tags = [event.tag for event in events]
    before, after = windows[tags.index("clk_q_rise")]
    assert states[before][0] == "!CLK&D&!SLP&!Q" and states[after][0] == "CLK&D&!SLP&Q"
    before, after = windows[tags.index("clear_c1d1")]
    assert states[before][0] == "CLK&D&!SLP&Q" and states[after][0] == "CLK&D&SLP&!Q"
    # each window's after state is the next window's before state
    assert all(windows[k][1] == windows[k + 1][0] for k in range(len(windows) - 1))


def test_clock_edge_is_counted_once():
    # distinct energies per edge, so that a swapped or doubled term shows
    bench = small_flop()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    result = synthetic_result(bench, entry, "c0d1", "c0d1")
    energies = {"clk_rise_q0": 10e-15, "clk_rise_q1": 14e-15, "clk_q_rise": 40e-15, "clk_q_fall": 30e-15,
                "clear_q0": 6e-15, "clear_c0d1": 25e-15}
    for (name, i, j) in list(result["m"]):
        tag = name.removeprefix("energy_")
        if name.startswith("energy_") and tag in energies:
            result["m"][name, i, j] = energies[tag]
    figures = sequential.figures(bench, entry, result)
    vdd = entry["vdd"]
    assert figures["internal"]["CLK"]["rise"][0] == pytest.approx(0.012)
    load = bench.load[1]
    assert figures["power"]["clk_q_rise"][0][1] == pytest.approx(0.040 - load * vdd * vdd - 0.012)
    assert figures["power"]["clk_q_fall"][0][1] == pytest.approx(0.030 - 0.012)
    assert figures["power"]["clear_q_fall"][1][1] == pytest.approx(0.025 - 0.006)


def test_pulse_no_wider_than_its_ramp_takes_the_ramp():
    bench = small_flop()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    result = synthetic_result(bench, entry, "c0d1", "c0d1")
    result["m"]["pulse_high_floor", 1, 0] = 34.0
    del result["s"]["pulse_high", 1, 0]
    figures = sequential.figures(bench, entry, result)
    assert figures["constraints"]["pulse_high"] == pytest.approx([0.2, 0.034])
    assert figures["constraints"]["pulse_low"] == pytest.approx([0.2, 0.2])
    # with neither a search nor a floor the point fails
    del result["m"]["pulse_high_floor", 1, 0]
    with pytest.raises(WhipsError):
        sequential.figures(bench, entry, result)


def test_leakage_operating_point_that_steps_fails(tmp_path, monkeypatch):
    bench = flop()
    entry = spice.corner(ROOT, "tt_025C_1v80")
    log = "Note: Starting dynamic gmin stepping\n@m leakage 0 0 0.01\n@p delay 0 0\n"
    monkeypatch.setattr(spice, "session", lambda deck, folder: log)
    with pytest.raises(WhipsError) as error:
        sequential.session(bench, entry, ROOT, tmp_path)
    assert "stepping" in str(error.value)
    # the same note from a transient's own start is not the leakage's
    monkeypatch.setattr(spice, "session", lambda deck, folder: "@m leakage 0 0 0.01\n@p delay 0 0\n"
                                                                  "Note: Starting dynamic gmin stepping\n")
    sequential.session(bench, entry, ROOT, tmp_path)


def latch():
    subckt, own = read_cell(ROOT / "cells", "whips__plat_1")
    return sequential.flop_from("whips__plat_1", subckt.ports, own,
                                ROOT / "build" / "extracted" / "whips__plat_1.spice")


def test_latch_states_follow_d_while_open():
    found = {when for when, _, _ in sequential.states(latch())}
    assert found == {"!P&!D&!Q", "!P&!D&Q", "!P&D&!Q", "!P&D&Q", "P&!D&!Q", "P&D&Q"}


def test_latch_output_follows_d_while_p_is_high():
    bench = latch()
    events, initial = sequential.delay_events(bench)
    stored = sequential.expected_output(bench, events, initial)
    tags = {event.tag: value for event, value in zip(events, stored) if event.tag}
    assert tags["d_rise_clk0"] == 0 and tags["clk_q_rise"] == 1 and tags["clk_q_fall"] == 0
    assert tags["d_q_rise"] == 1 and tags["d_q_fall"] == 0 and tags["clk_rise_q1"] == 1


def test_latch_needs_its_latch_table():
    data = copy.deepcopy(read_cell(ROOT / "cells", "whips__plat_1")[1])
    del data["latch"]
    subckt, _ = read_cell(ROOT / "cells", "whips__plat_1")
    with pytest.raises(WhipsError) as error:
        sequential.flop_from("whips__plat_1", subckt.ports, data, ROOT / "build" / "extracted" / "x.spice")
    assert "[latch]" in str(error.value)


def test_latch_constraints_are_against_the_falling_enable():
    bench = latch()
    assert sequential.arcs_of(bench) == ["setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_high"]
    events, _, _, _, checks = sequential.trial(bench, "setup_rise")
    assert [(e.pin, e.level, e.time) for e in events[-2:]] == [("D", 1, "3*slot - x * 1e-12"), ("P", 0, "3*slot")]
    # setup measures Q against D's own D to Q delay, hold only asks Q to stay
    assert any("rdr" in line for line in checks)
    events, _, _, _, checks = sequential.trial(bench, "hold_fall")
    assert events[-1].time == "3*slot + x * 1e-12" and any("qm ge high90" in line for line in checks)
    with pytest.raises(WhipsError):
        sequential.trial(bench, "recovery")


# histories of the constraint trials

def moves(events):
    return [(event.pin, event.level, event.time) for event in events]


def test_late_history_moves_d_while_clk_is_high_after_the_edge_before():
    bench = flop()
    # hold for D rising: the edge before stores the 1, D falls 0.1 slot after it, before CLK falls
    events, initial, _, _, _ = sequential.trial(bench, "hold_rise", "late")
    assert initial["D"] == 1 and moves(events)[:4] == [("SLP", 0, "0.5*slot"), ("CLK", 1, "1*slot"),
                                                      ("CLK", 0, "1.3*slot"), ("D", 0, "1.1*slot")]
    events, initial, _, _, _ = sequential.trial(bench, "hold_rise", "early")
    assert initial["D"] == 1 and ("D", 0, "1.6*slot") in moves(events)
    # hold for D falling: the late history stores a 0 at an edge, the early one comes out of sleep
    events, initial, _, _, _ = sequential.trial(bench, "hold_fall", "late")
    assert initial["D"] == 0 and ("D", 1, "1.1*slot") in moves(events) and ("CLK", 1, "1*slot") in moves(events)
    events, initial, _, _, _ = sequential.trial(bench, "hold_fall", "early")
    assert initial["D"] == 1 and moves(events)[0] == ("SLP", 0, "1*slot") and ("CLK", 1, "1*slot") not in moves(events)
    # every history leaves the value the trial starts from before its own edge
    for arc in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal"):
        for history in sequential.HISTORIES:
            events, initial, _, _, _ = sequential.trial(bench, arc, history)
            before = [event for event in events if "x" not in event.time and event.time != "2*slot"]
            # a flop that starts asleep and has no event before its own edge holds 0
            stored = (sequential.expected_output(bench, before, initial) or [0])[-1]
            assert stored == (1 if arc in ("setup_fall", "hold_rise") else 0), (arc, history)


def test_late_history_of_recovery_sleeps_after_clk_has_fallen():
    events, initial, _, _, _ = sequential.trial(flop(), "recovery", "late")
    assert initial == {"CLK": 0, "D": 0, "SLP": 1}
    assert moves(events)[:5] == [("SLP", 0, "0.3*slot"), ("CLK", 1, "0.6*slot"), ("D", 1, "0.7*slot"),
                                 ("CLK", 0, "0.9*slot"), ("SLP", 1, "1.2*slot")]
    events, initial, _, _, _ = sequential.trial(flop(), "recovery", "early")
    assert initial == {"CLK": 0, "D": 1, "SLP": 1} and len(events) == 2


def test_latch_late_history_moves_d_while_p_is_high():
    events, initial, _, _, _ = sequential.trial(latch(), "hold_fall", "late")
    assert initial["D"] == 0 and moves(events)[:3] == [("P", 1, "1*slot"), ("P", 0, "1.3*slot"), ("D", 1, "1.1*slot")]
    events, initial, _, _, _ = sequential.trial(latch(), "hold_fall", "early")
    assert initial["D"] == 1 and not any(pin == "D" for pin, _, time in moves(events) if "x" not in time)


def test_histories_are_distinct_and_the_holds_search_the_late_one_first():
    bench = flop()
    assert sequential.histories(bench, "setup_fall") == ["early"]
    assert sequential.histories(bench, "setup_rise") == ["early", "late"]
    assert sequential.histories(bench, "hold_rise") == ["late", "early"]
    assert sequential.histories(bench, "removal") == ["late", "early"]
    assert sequential.histories(bench, "pulse_low") == ["early"]
    assert sequential.histories(latch(), "setup_fall") == ["early", "late"]


def test_unknown_history_fails():
    with pytest.raises(WhipsError):
        sequential.trial(flop(), "hold_rise", "never")
    with pytest.raises(WhipsError):
        sequential.trial(flop(), "removal", "never")


def test_every_constraint_trial_checks_the_stored_value_first():
    for history in sequential.HISTORIES:
        _, _, _, _, checks = sequential.trial(flop(), "hold_rise", history)
        assert checks[:4] == ["let ta = 1.6*slot", "let tz = 1.9*slot", "meas tran qm min v(q) from=$&ta to=$&tz",
                              "let ok = ok * (qm ge high90)"]
        _, _, _, _, checks = sequential.trial(latch(), "setup_rise", history)
        assert checks[3] == "let ok = ok * (qm le low10)"


def run_worst(tmp_path, boundaries, start=0.0):
    """The worst-of search against oracles that pass from each history's boundary (ps) up."""
    bodies = {name: [f"let ok = x ge {boundary}"] for name, boundary in boundaries.items()}
    rounds = [nutmeg.rounds_for(sequential.NEAR_REACH_PS, "known"), nutmeg.rounds_for(sequential.WIDE_REACH_PS)]
    lines = ["* worst-of search against oracles", "v1 a 0 1", "r1 a 0 1k", ".control",
             "let x = 0", "let step = 0", "let hi = 0", "let lo = 0", "let worsthi = 0", "let worstlo = 0",
             "let ok = 0", "let found = 0", "let known = 1", f"let origin = {start}"]
    lines += sequential.worst_search("hold", 1, 2, "origin", rounds, bodies)
    lines += ['echo "@m result 1 2 $&found"', "op", ".endc", ".end", ""]
    return nutmeg.read(spice.session("\n".join(lines), tmp_path))


@pytest.mark.parametrize("boundaries, worst", [({"late": 20.4, "early": 12.2}, 21), ({"late": 12.2, "early": 20.4}, 21),
                                               ({"late": -40.5, "early": 95.3}, 96), ({"late": 7.0, "early": 7.0}, 7)])
def test_worst_search_takes_the_greater_boundary_in_either_order(tmp_path, boundaries, worst):
    result = run_worst(tmp_path, boundaries)
    assert nutmeg.searched(result, "hold", 1, 2) == worst and result["m"]["result", 1, 2] == worst
    late, early = boundaries["late"], boundaries["early"]
    # the other history costs one trial where the first one is the worse
    tried = [row for row in result["t"] if row[0] == "hold.early"]
    assert (len(tried) == 1) == (early <= late) and tried[0][3] == result["s"]["hold.late", 1, 2][0]
    # a history a few picoseconds worse takes the short round
    if 0 < worst - result["s"]["hold.late", 1, 2][0] <= 2 * sequential.LATER_REACH_PS:
        assert len(tried) == 1 + nutmeg.rounds_for(sequential.LATER_REACH_PS)[1]


def test_worst_search_fails_where_the_other_history_lies_beyond_reach(tmp_path):
    with pytest.raises(WhipsError) as error:
        run_worst(tmp_path, {"late": 0.3, "early": 1200.0})
    assert "hold.early point (1, 2)" in str(error.value)


def test_source_names_the_history_that_set_each_entry():
    bench = flop()
    result = {"m": {}, "t": [], "s": {("hold_rise", 0, 0): (61.0, 60.0), ("hold_rise.late", 0, 0): (61.0, 60.0),
                                      ("hold_rise", 0, 1): (75.0, 74.0), ("hold_rise.late", 0, 1): (61.0, 60.0),
                                      ("hold_rise.early", 0, 1): (75.0, 74.0)}}
    assert sequential.source(result, bench, "hold_rise", 0, 0) == "late"
    assert sequential.source(result, bench, "hold_rise", 0, 1) == "early"
    assert sequential.source(result, bench, "setup_fall", 2, 2) == "early"
    result["s"]["hold_rise.late", 0, 0] = (58.0, 57.0)
    with pytest.raises(WhipsError):
        sequential.source(result, bench, "hold_rise", 0, 0)
