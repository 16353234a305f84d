import pytest

from benchkit import sample
from whips import flop
from whips.errors import WhipsError
from whips.flop import FORCED, figures, forced_error, hold_loss, main, storage_problems
from whips.waves import clock_edges, clock_to_q, crossing, read_table, vector

VDD = 1.8
PS = 1e-12
NS = 1e-9
RAMP = flop.RAMP_NS * NS
EDGES = [(1 + 2 * k) * NS for k in range(5)]
HOLD_END = 1.00001e-3


# waveforms

def wave(times, first, changes):
    """FIRST (0 or 1) ramping over RAMP to the level of each (time, level) in CHANGES, sampled at TIMES."""
    points = [(0.0, first * VDD)]
    level = first
    for t, new in changes:
        points += [(t, level * VDD), (t + RAMP, new * VDD)]
        level = new
    return sample(times, points)


def clkq_waves(rise, fall):
    """Clock edges at 1, 3, 5, 7 and 9 ns, Q rising RISE after the second and fourth, falling FALL after the third and fifth."""
    times = [k * PS for k in range(12001)]
    clock = wave(times, 0, [change for edge in EDGES for change in ((edge, 1), (edge + NS, 0))])
    q = wave(times, 0, [(EDGES[1] + rise, 1), (EDGES[2] + fall, 0), (EDGES[3] + rise, 1), (EDGES[4] + fall, 0)])
    return times, clock, q


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows))
    return path


def nodes(times, q, qb, x, y):
    return {"v(tspcpf_1_q)": q, "v(xtspcpf_1.qb)": qb, "v(xtspcpf_1.x)": x, "v(xtspcpf_1.y)": y}


def bench(folder, stop=HOLD_END, stuck=None, wrong=None):
    """The waveform files of the deck for tspcpf_1: 100 ps rise, 160 ps fall, 0.04 forced error, 0.03 hold loss."""
    times, clock, q = clkq_waves(100 * PS, 160 * PS)
    flat = [0.0] * len(times)
    write(folder / "flop_clkq.txt", {"time": times, "v(clk)": clock, "v(slp)": flat, **nodes(times, q, flat, flat, flat)})

    # forced states, with QB of seed 7 off by 0.04 of VDD after SLP
    times = [t * NS for t in (0, 10, 12.5, 13, 20, 30, 36.5)]
    for seed in range(1, 21):
        level = [FORCED[node] * VDD for node in ("q", "qb", "x", "y")]
        columns = [[value] * len(times) for value in level]
        if seed == 7:
            columns[1] = [0.96 * VDD] * len(times)
        write(folder / f"flop_forced_{seed}.txt", {"time": times, "v(clk)": [0.0] * len(times),
                                                    "v(slp)": wave(times, 0, [(12.5 * NS, 1)]), **nodes(times, *columns)})

    # stopped clock, with Q of high1 drifting down by 0.03 of VDD
    times = [0, 1 * NS, 3 * NS, 4 * NS, 5 * NS, 6 * NS, stop]
    for value in (0, 1):
        for phase in ("low", "high"):
            q = [value * VDD] * len(times)
            other = [(1 - value) * VDD] * len(times)
            y = list(other)
            if phase == "high" and value == 1:
                q[-1] = 0.97 * VDD
            if stuck == f"{phase}{value}":
                y[-1] = 0.5 * VDD
            if wrong == f"{phase}{value}":
                q = [(1 - value) * VDD] * len(times)
            write(folder / f"flop_stopped_{phase}{value}.txt",
                  {"time": times, "v(clk)": [0.0] * len(times), "v(slp)": [0.0] * len(times),
                   **nodes(times, q, other, other, y)})
    return folder


# clock-to-Q

@pytest.mark.parametrize("rise, fall", [(100 * PS, 160 * PS), (160 * PS, 100 * PS)])
def test_clock_to_q_takes_rise_and_fall_from_their_own_edges(rise, fall):
    times, clock, q = clkq_waves(rise, fall)
    for edge in (1, 3):
        assert clock_to_q(times, clock, q, VDD, edge, True) == pytest.approx(rise, abs=1 * PS)
    for edge in (2, 4):
        assert clock_to_q(times, clock, q, VDD, edge, False) == pytest.approx(fall, abs=1 * PS)


def test_clock_to_q_fails_on_q_moving_the_wrong_way():
    times, clock, q = clkq_waves(100 * PS, 160 * PS)
    with pytest.raises(WhipsError, match="wrong way"):
        clock_to_q(times, clock, q, VDD, 2, True)


def test_clock_to_q_fails_on_q_still_before_the_next_edge():
    times, clock, q = clkq_waves(100 * PS, 160 * PS)
    with pytest.raises(WhipsError, match="did not rise"):
        clock_to_q(times, clock, q, VDD, 0, True)


def test_clock_to_q_fails_on_an_edge_past_the_last():
    times, clock, q = clkq_waves(100 * PS, 160 * PS)
    with pytest.raises(WhipsError, match="5 rising edges"):
        clock_to_q(times, clock, q, VDD, 5, True)


# crossings

def test_crossing_interpolates_both_ways():
    times = [0, 1, 2, 3, 4]
    values = [0, 0, 2, 2, 0]
    assert crossing(times, values, 0.5, True, -1) == pytest.approx(1.25)
    assert crossing(times, values, 0.5, False, -1) == pytest.approx(3.75)
    assert crossing(times, values, 0.5, True, 2) is None


def test_crossing_after_a_sample_finds_the_next():
    times = [0, 1, 2, 3, 4, 5]
    values = [0, 1, 1, 0, 0, 1]
    assert crossing(times, values, 0.5, True, 1) == pytest.approx(4.5)


def test_crossing_after_a_crossing_finds_the_next():
    times = [0, 1, 2, 3, 4, 5]
    values = [0, 1, 1, 0, 0, 1]
    first = crossing(times, values, 0.5, True, -1)
    assert crossing(times, values, 0.5, True, first) == pytest.approx(4.5)


def test_flat_clock_has_no_edges():
    assert clock_edges([0, 1, 2], [0, 0, 0], VDD) == []


def test_clock_edges_interpolate():
    times = [0, 1, 2, 3, 4, 5]
    assert clock_edges(times, [0, VDD, VDD, 0, 0, VDD], VDD) == pytest.approx([0.5, 4.5])


# wrdata files

def test_read_table_gives_columns_by_name(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time v(a) v(b)\n0 0.1 1.7\n\n1e-9 0.2 1.6\n")
    table = read_table(path)
    assert table == {"time": [0, 1e-9], "v(a)": [0.1, 0.2], "v(b)": [1.7, 1.6]}
    assert vector(table, "b") == [1.7, 1.6]
    with pytest.raises(WhipsError, match="lack v\\(c\\)"):
        vector(table, "c")


def test_read_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(WhipsError, match="no waveform file"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "time v(a)\n0 0\n",                     # too few lines
    "t v(a)\n0 0\n1 1\n",                   # header not starting with time
    "time v(a) v(a)\n0 0 0\n1 1 1\n",       # repeated vector
    "time v(a)\n0 0\n1\n",                  # short row
    "time v(a)\n0 0\n1 1.2.3\n",            # garbled number
    "time v(a)\n0 0\n1 nan\n",              # not finite
    "time v(a)\n0 0\n2 1\n1 1\n",           # time running backwards
])
def test_read_table_fails_on_a_bad_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WhipsError) as error:
        read_table(path)
    assert error.value.stage == "waves"


# forced states, holds and storage

@pytest.mark.parametrize("share, above", [(0.1001, True), (0.0999, False)])
def test_forced_error_at_the_limit(share, above):
    # QB is forced high, so it sits SHARE of VDD below the rail; the mid-rail point before START is ignored
    nodes = {"qb": [0.5 * VDD, (1 - share) * VDD, (1 - share) * VDD]}
    assert (forced_error([0, 1, 2], nodes, FORCED, VDD, 1) > 0.1) == above


@pytest.mark.parametrize("q, qb", [(0.03, 0.07), (0.07, 0.03)])
def test_forced_error_takes_the_worst_node(q, qb):
    nodes = {"q": [0.0, q * VDD], "qb": [VDD, (1 - qb) * VDD]}
    assert forced_error([0, 1], nodes, FORCED, VDD, 0) == pytest.approx(0.07)


@pytest.mark.parametrize("up, down", [(0.03, 0.07), (0.07, 0.03)])
def test_hold_loss_takes_the_largest_drift_from_the_start(up, down):
    # Q is 0 before START, so a window that began early would see a loss near 0.5
    q = [0.0, 0.5 * VDD, (0.5 + up) * VDD, (0.5 - down) * VDD, 0.5 * VDD]
    assert hold_loss([0, 1, 2, 3, 4], q, VDD, 1) == pytest.approx(0.07)


@pytest.mark.parametrize("share, reported", [(0.1001, True), (0.0999, False), (0.8999, True), (0.9001, False)])
def test_storage_problems_at_the_limit_near_both_rails(share, reported):
    found = storage_problems({"x": [0.0, share * VDD]}, VDD)
    assert bool(found) == reported
    assert all(problem.startswith("x at ") for problem in found)


# figures from the three files

def test_figures_of_a_good_bench(tmp_path):
    found = figures(bench(tmp_path), VDD)
    assert set(found) == {"tspcpf_1_clkq_rise_ps", "tspcpf_1_clkq_fall_ps",
                          "tspcpf_1_forced_error_frac", "tspcpf_1_stopped_loss_frac"}
    assert found["tspcpf_1_clkq_rise_ps"] == pytest.approx(100, abs=1)
    assert found["tspcpf_1_clkq_fall_ps"] == pytest.approx(160, abs=1)
    assert found["tspcpf_1_forced_error_frac"] == pytest.approx(0.04)
    assert found["tspcpf_1_stopped_loss_frac"] == pytest.approx(0.03)


@pytest.mark.parametrize("path", ["flop_clkq.txt", "flop_forced_20.txt", "flop_stopped_low1.txt"])
def test_figures_fail_on_a_missing_file(tmp_path, path):
    (bench(tmp_path) / path).unlink()
    with pytest.raises(WhipsError, match="no waveform file"):
        figures(tmp_path, VDD)


def test_figures_fail_on_a_node_left_mid_rail(tmp_path):
    with pytest.raises(WhipsError, match="flop_stopped_low1.txt, tspcpf_1: after the hold, y at 0.900 V"):
        figures(bench(tmp_path, stuck="low1"), VDD)


def test_figures_fail_on_a_stopped_run_that_took_the_wrong_value(tmp_path):
    with pytest.raises(WhipsError, match="flop_stopped_high1.txt, tspcpf_1: Q is 0.000 V when the hold starts"):
        figures(bench(tmp_path, wrong="high1"), VDD)


def test_figures_fail_on_a_stopped_run_shorter_than_the_hold(tmp_path):
    with pytest.raises(WhipsError, match="before the hold"):
        figures(bench(tmp_path, stop=1.000001e-3), VDD)


def test_stopped_run_of_the_deck_covers_the_hold(tmp_path):
    lines = flop.deck().splitlines()
    command = lines[next(k for k, line in enumerate(lines) if "flop_stopped_low1.txt" in line) - 1]
    stop = float(command.split()[2].removesuffix("m")) * 1e-3
    assert "tspcpf_1_stopped_loss_frac" in figures(bench(tmp_path, stop=stop), VDD)


# command line

def test_main_needs_the_signoff_variables(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main([]) == 1


def test_main_prints_the_deck(capsys):
    assert main(["deck"]) == 0
    assert capsys.readouterr().out == flop.deck()


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench(tmp_path)))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    assert main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["tspcpf_1_clkq_rise_ps", "tspcpf_1_clkq_fall_ps",
                                                        "tspcpf_1_forced_error_frac",
                                                        "tspcpf_1_stopped_loss_frac"]
    assert all(float(line.split(" = ")[1]) >= 0 for line in lines)


def test_deck_of_one_named_run():
    deck = flop.deck(parts=("forced_1",))
    assert deck.count("\ntran ") == 1 and "wrdata flop_forced_1.txt" in deck
    assert flop.files(("forced_1",)) == ["flop_forced_1.txt"]
    assert flop.files(("forced",))[-1] == "flop_forced_20.txt"
