import pytest

from whips.errors import WhipsError
from whips.spice import model_section, parse
from pathlib import Path
import os


def test_reads_printed_figures():
    log = "Note: no compatibility mode\nleakage_on_nw = 0\ncontrol_rise_pf = 2.6e-03\n"
    assert parse(log, ["leakage_on_nw", "control_rise_pf"]) == {"leakage_on_nw": 0.0, "control_rise_pf": 0.0026}


def test_missing_figure_is_named():
    with pytest.raises(WhipsError) as error:
        parse("control_rise_pf = 1e-3\n", ["control_rise_pf", "rail_rise_pf"])
    assert "rail_rise_pf" in str(error.value)


def test_garbled_figure_is_named():
    with pytest.raises(WhipsError) as error:
        parse("rail_rise_pf = 1.2.3e-3\n", ["rail_rise_pf"])
    assert "rail_rise_pf" in str(error.value)


def test_failed_measure_is_named():
    # ngspice echoes an empty vector as text when a meas fails
    with pytest.raises(WhipsError) as error:
        parse("control_fall_pf = failed\n", ["control_fall_pf"])
    assert "control_fall_pf" in str(error.value)


def test_non_finite_figure_fails():
    with pytest.raises(WhipsError) as error:
        parse("leakage_off_nw = nan\n", ["leakage_off_nw"])
    assert "leakage_off_nw" in str(error.value)


def test_repeated_figure_fails():
    with pytest.raises(WhipsError):
        parse("a = 1\na = 2\n", ["a"])


def test_model_section_is_the_kits_own():
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = model_section(models, "ss")
    assert any("parameters_fet_ss.spice" in line for line in lines)
    assert not any("parameters_fet_tt.spice" in line for line in lines)
    with pytest.raises(WhipsError):
        model_section(models, "nokit")


def test_ngspice_error_line_fails_even_with_figures():
    log = "Error: no such vector vrail#branch\nrail_rise_pf = 1e-3\n"
    with pytest.raises(WhipsError) as error:
        parse(log, ["rail_rise_pf"])
    assert "no such vector" in str(error.value)
