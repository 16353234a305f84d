import pytest

from whips import nutmeg, spice
from whips.errors import WhipsError

ROUNDS = [nutmeg.rounds_for(31, "known"), nutmeg.rounds_for(1023)]


def run_search(tmp_path, boundary, start=0.0, known=0):
    """The generated search against a synthetic oracle that passes from BOUNDARY (ps) up."""
    trial = [f"let ok = x ge {boundary}"]
    lines = ["* search against an oracle", "v1 a 0 1", "r1 a 0 1k", ".control",
             "let x = 0", "let step = 0", "let hi = 0", "let lo = 0", "let ok = 0", "let found = 0",
             f"let known = {known}", f"let origin = {start}"]
    lines += nutmeg.search("oracle", 2, 3, "origin", ROUNDS, trial)
    # batch ngspice wants one analysis
    lines += ['echo "@m result 2 3 $&found"', "op", ".endc", ".end", ""]
    return nutmeg.read(spice.session("\n".join(lines), tmp_path))


@pytest.mark.parametrize("boundary", [37.3, -120.6, 700.0, 1000.5])
def test_search_lands_within_a_step_of_the_boundary(tmp_path, boundary):
    result = run_search(tmp_path, boundary)
    found = nutmeg.searched(result, "oracle", 2, 3)
    assert boundary <= found < boundary + 1
    # one step short of the result fails the oracle, and the script tried it
    assert (("oracle", 2, 3, found - 1, 0) in result["t"]) and not found - 1 >= boundary
    assert result["m"]["result", 2, 3] == found
    assert nutmeg.reference_search(lambda x: x >= boundary, 0.0, [ROUNDS[1]]) == (found, found - 1)


def test_search_from_a_neighbour_takes_the_near_round(tmp_path):
    result = run_search(tmp_path, 212.4, start=200.0, known=1)
    assert nutmeg.searched(result, "oracle", 2, 3) == 213
    assert len(result["t"]) == ROUNDS[0][1]


def test_search_falls_back_to_the_wide_round(tmp_path):
    result = run_search(tmp_path, 300.2, start=200.0, known=1)
    assert nutmeg.searched(result, "oracle", 2, 3) == 301
    assert len(result["t"]) == ROUNDS[0][1] + ROUNDS[1][1]


def test_boundary_just_past_the_reach_fails_naming_the_point(tmp_path):
    with pytest.raises(WhipsError) as error:
        run_search(tmp_path, 1023.5)
    assert "oracle point (2, 3)" in str(error.value)


def test_boundary_just_inside_the_reach_is_found(tmp_path):
    assert nutmeg.searched(run_search(tmp_path, 1022.5), "oracle", 2, 3) == 1023


def test_reference_search_brackets_every_boundary_in_reach():
    # a round of 7 trials from 0 reaches -63 to 63 ps, and a boundary must have a failing point below it
    step, count, _ = nutmeg.rounds_for(63)
    for tenths in range(-629, 631, 7):
        boundary = tenths / 10
        high, low = nutmeg.reference_search(lambda x: x >= boundary, 0.0, [(step, count, None)])
        assert high - low == 1 and low < boundary <= high


def test_garbled_line_fails():
    with pytest.raises(WhipsError) as error:
        nutmeg.read("@p delay 1 2\n@m delay_clk_q_rise 1 2 1.2e-10x\n")
    assert "does not parse" in str(error.value) and "delay point (1, 2)" in str(error.value)


def test_empty_measurement_fails():
    with pytest.raises(WhipsError):
        nutmeg.read("@m energy_clk_q_rise 0 0\n")


def test_ngspice_error_names_the_point():
    log = "@p delay 0 0\n@m delay_x 0 0 1e-10\n@p setup_rise 1 2\nError: RHS \"x\" invalid\n"
    with pytest.raises(WhipsError) as error:
        nutmeg.read(log)
    assert "setup_rise point (1, 2)" in str(error.value)


def test_failed_measurement_fails():
    with pytest.raises(WhipsError) as error:
        nutmeg.read("@p delay 3 4\n meas tran tq when v(q)=0.9 rise=1 from=1e-9 to=2e-9 failed!\n")
    assert "delay point (3, 4)" in str(error.value)


def test_repeated_measurement_fails():
    with pytest.raises(WhipsError):
        nutmeg.read("@m leakage 0 0 1.0\n@m leakage 0 0 2.0\n")


def test_missing_measurement_and_search_fail():
    result = nutmeg.read("@m leakage 0 0 1.0\n@s setup_rise 0 0 12 11\n")
    assert nutmeg.measured(result, "leakage", 0, 0) == 1.0
    with pytest.raises(WhipsError):
        nutmeg.measured(result, "leakage", 1, 0)
    with pytest.raises(WhipsError):
        nutmeg.searched(result, "setup_fall", 0, 0)


def test_search_result_wider_than_a_step_fails():
    result = nutmeg.read("@s setup_rise 0 0 12 10\n")
    with pytest.raises(WhipsError):
        nutmeg.searched(result, "setup_rise", 0, 0)
