import pytest

from whips.char import check_limits, leakage_floor, resolve_leakage
from whips.datasheet import worst
from whips.errors import WhipsError

LIMITS = {"capacitance_pf": [0.0005, 0.05], "leakage_nw": [0.0, 100.0]}


def test_figures_inside_their_ranges_pass():
    check_limits("cell", {"control_rise_pf": 0.05, "leakage_off_nw": 100.0, "leakage_on_nw": 0.0}, LIMITS)


@pytest.mark.parametrize("name, value", [
    ("control_rise_pf", 0.0500001),
    ("rail_fall_pf", 0.0004999),
    ("leakage_off_nw", 100.0001),
    ("leakage_on_nw", -1e-9),
])
def test_figure_just_past_a_limit_fails(name, value):
    with pytest.raises(WhipsError) as error:
        check_limits("cell", {name: value}, LIMITS)
    assert name in str(error.value)


def test_missing_range_fails():
    with pytest.raises(WhipsError):
        check_limits("cell", {"control_rise_pf": 0.001}, {"leakage_nw": [0, 1]})


def test_worst_corner_in_both_orders():
    assert worst({"ss_100C_1v60": 840.0, "tt_025C_1v80": 491.0}) == ("ss_100C_1v60", 840.0)
    assert worst({"tt_025C_1v80": 491.0, "ss_100C_1v60": 840.0}) == ("ss_100C_1v60", 840.0)
    assert worst({"ff_100C_1v95": 813.0, "tt_025C_1v80": 3.7}, "max") == ("ff_100C_1v95", 813.0)
    assert worst({"tt_025C_1v80": 3.7, "ff_100C_1v95": 813.0}, "min") == ("tt_025C_1v80", 3.7)
    assert worst({"ff_100C_1v95": 813.0, "tt_025C_1v80": 3.7}, "min") == ("tt_025C_1v80", 3.7)


def test_worst_of_nothing_fails():
    with pytest.raises(WhipsError):
        worst({})


def test_leakage_floor_from_the_locked_options():
    assert leakage_floor("gmin=1e-15 abstol=1e-15", 1.8, 6) == pytest.approx(1.08e-5)
    assert leakage_floor("reltol=1e-4", 1.0, 1) == pytest.approx(1e-3)


@pytest.mark.parametrize("value, kept", [
    (2e-5, 2e-5),          # above the floor: as measured
    (0.9e-5, 1e-5),        # under it: the floor, an upper bound
    (-0.99e-5, 1e-5),      # noise under zero: the floor
])
def test_leakage_at_the_solver_floor(value, kept):
    assert resolve_leakage("cell", "leakage_on_nw", value, 1e-5) == pytest.approx(kept)


def test_leakage_below_zero_beyond_the_floor_fails():
    with pytest.raises(WhipsError) as error:
        resolve_leakage("cell", "leakage_on_nw", -1.01e-5, 1e-5)
    assert "leakage_on_nw" in str(error.value)


def test_kit_cell_needs_its_description_and_netlist(tmp_path):
    from whips.char import kit_cell
    with pytest.raises(WhipsError) as error:
        kit_cell(tmp_path, "nokit_dff")
    assert "no bench description" in str(error.value)
    (tmp_path / "tech" / "kit").mkdir(parents=True)
    (tmp_path / "tech" / "kit" / "nokit_dff.toml").write_text('[cell]\nkind = "flop"\n')
    with pytest.raises(WhipsError) as error:
        kit_cell(tmp_path, "nokit_dff")
    assert "no extracted netlist" in str(error.value)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "nokit_dff.spice").write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(WhipsError):
        kit_cell(tmp_path, "nokit_dff")
    (tmp_path / "build" / "extracted" / "nokit_dff.spice").write_text(".subckt nokit_dff CLK D Q\n.ends\n")
    assert kit_cell(tmp_path, "nokit_dff")[0] == ["CLK", "D", "Q"]
