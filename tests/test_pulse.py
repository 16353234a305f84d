import bisect
import functools
from pathlib import Path
import tomllib

import pytest

from benchkit import sample
from whips import pulse
from whips.errors import WhipsError
from whips.pulse import clkq_figures, enable_errors, excursions, figures, main, width_window, widths

ROOT = Path(__file__).parent.parent
CORNER = "tt_025C_1v80"
VDD = 1.8
PS = 1e-12
NS = 1e-9
RAMP = 30 * PS
PERIOD = 2 * NS
DATA = [1, 0, 1, 0, 1, 0]
LATCH = "whips__plat_1"


# waveforms, every ramp straight and centred on its 50 % time

def grid(stop, step=PS):
    return [k * step for k in range(round(stop / step) + 1)]


def level(first, changes):
    points = [(0.0, first * VDD)]
    now = first
    for t, new in changes:
        points += [(t - RAMP / 2, now * VDD), (t + RAMP / 2, new * VDD)]
        now = new
    return points


def clock(edges):
    return level(0, [change for edge in edges for change in ((edge, 1), (edge + PERIOD / 2, 0))])


def pulses(each):
    """P from (50 % rise, 50 % width, peak as a share of VDD) of every pulse."""
    points = [(0.0, 0.0)]
    for start, width, peak in sorted(each):
        points += [(start - RAMP / 2, 0.0), (start + RAMP / 2, peak * VDD),
                   (start + width - RAMP / 2, peak * VDD), (start + width + RAMP / 2, 0.0)]
    return points


def edges(count):
    return [(1 + 2 * k) * NS for k in range(count)]


# excursions and widths

def test_clean_pulse_gives_its_width():
    times = grid(3 * NS)
    p = sample(times, pulses([(1.1 * NS, 150 * PS, 1)]))
    (start, end, width), = excursions(times, p, VDD)
    assert start == pytest.approx(1.1 * NS, abs=1e-3 * PS)
    assert end == pytest.approx(1.25 * NS, abs=1e-3 * PS)
    assert width == pytest.approx(150 * PS, abs=1e-3 * PS)
    clk = sample(times, clock([1 * NS]))
    assert widths(times, clk, p, VDD) == pytest.approx([150 * PS], abs=1e-3 * PS)


@pytest.mark.parametrize("peak, runts", [(0.09, []), (0.11, [True]), (0.49, [True]), (0.51, [False])])
def test_runt_limits(peak, runts):
    times = grid(3 * NS)
    p = sample(times, pulses([(1.1 * NS, 150 * PS, peak)]))
    assert [each[2] is None for each in excursions(times, p, VDD)] == runts


def test_runt_has_no_width():
    times = grid(3 * NS)
    p = sample(times, pulses([(1.1 * NS, 150 * PS, 0.4)]))
    clk = sample(times, clock([1 * NS]))
    with pytest.raises(WhipsError, match="not one whole pulse"):
        widths(times, clk, p, VDD)


def test_pulse_crossing_half_twice_up_fails():
    # up to VDD, down to 0.3 VDD and up again before it ends
    points = [(0.0, 0.0), (1.0 * NS, 0.0), (1.03 * NS, VDD), (1.1 * NS, VDD), (1.13 * NS, 0.3 * VDD),
              (1.2 * NS, 0.3 * VDD), (1.23 * NS, VDD), (1.3 * NS, VDD), (1.33 * NS, 0.0)]
    times = grid(3 * NS)
    with pytest.raises(WhipsError, match="2 times up and 2 times down"):
        excursions(times, sample(times, points), VDD)


@pytest.mark.parametrize("points", [
    [(0.0, VDD), (0.5 * NS, VDD), (0.53 * NS, 0.0)],
    [(0.0, 0.0), (2.5 * NS, 0.0), (2.53 * NS, VDD)],
])
def test_p_high_at_the_start_or_the_end_fails(points):
    times = grid(3 * NS)
    with pytest.raises(WhipsError, match="high at the start or the end"):
        excursions(times, sample(times, points), VDD)


@pytest.mark.parametrize("each, count", [
    ([(1.1 * NS, 150 * PS, 1), (1.5 * NS, 150 * PS, 1), (3.1 * NS, 150 * PS, 1)], 2),
    ([(3.1 * NS, 150 * PS, 1)], 0),
])
def test_edge_without_exactly_one_pulse_fails(each, count):
    times = grid(5 * NS)
    clk = sample(times, clock(edges(2)))
    with pytest.raises(WhipsError, match=f"clock edge 1 has {count} pulses"):
        widths(times, clk, sample(times, pulses(each)), VDD)


def test_pulse_before_the_first_edge_fails():
    times = grid(3 * NS)
    clk = sample(times, clock([1 * NS]))
    p = sample(times, pulses([(0.4 * NS, 150 * PS, 1), (1.1 * NS, 150 * PS, 1)]))
    with pytest.raises(WhipsError, match="2 pulses for 1 clock edges"):
        widths(times, clk, p, VDD)


# enable run

ENABLE_EDGES = edges(5)


def enable_run(levels, each=None, moves=None):
    """Errors of a run of five edges, EN at LEVELS at them and P pulsing 150 ps after each enabled one.

    EN moves 1 ns after each edge unless MOVES (time, level) are given.
    """
    times = grid(11 * NS)
    if moves is None:
        moves = [(edge + 1 * NS, new) for edge, new in zip(ENABLE_EDGES, levels[1:])]
    if each is None:
        each = [(edge + 150 * PS, 150 * PS, 1) for edge, on in zip(ENABLE_EDGES, levels) if on]
    clk = sample(times, clock(ENABLE_EDGES))
    en = sample(times, level(levels[0], moves))
    return enable_errors(times, clk, en, sample(times, pulses(each)), VDD, width_window(ROOT, CORNER))


def good(edge, width=150 * PS, after=150 * PS, peak=1):
    return (ENABLE_EDGES[edge] + after, width, peak)


def test_enable_run_without_faults():
    assert enable_run([1, 0, 1, 1, 0]) == 0


def test_pulse_where_en_was_low_counts():
    assert enable_run([1, 0, 1, 1, 0], [good(0), good(1), good(2), good(3)]) == 1


def test_missing_pulse_counts():
    assert enable_run([1, 0, 1, 1, 0], [good(0), good(2)]) == 1


def test_pulse_one_edge_late_counts_twice():
    assert enable_run([0, 1, 0, 0, 0], [good(2)]) == 2


@pytest.mark.parametrize("width, errors", [(59.5, 1), (60.5, 0), (219.5, 0), (220.5, 1)])
def test_width_window_of_an_enabled_pulse(width, errors):
    assert width_window(ROOT, CORNER) == (60, 220)
    assert enable_run([1, 0, 1, 1, 0], [good(0), good(2, width=width * PS), good(3)]) == errors


@pytest.mark.parametrize("after, errors", [(999, 0), (1001, 1)])
def test_enabled_pulse_must_start_within_half_a_period(after, errors):
    assert enable_run([1, 0, 1, 1, 0], [good(0), good(2, after=after * PS), good(3)]) == errors


def test_runt_where_en_was_low_counts():
    assert enable_run([1, 0, 1, 1, 0], [good(0), good(1, peak=0.4), good(2), good(3)]) == 1


def test_runt_beside_a_whole_pulse_counts():
    assert enable_run([1, 0, 1, 1, 0], [good(0), good(2), good(2, after=600 * PS, peak=0.4), good(3)]) == 1


def test_pulse_before_the_first_edge_counts():
    assert enable_run([1, 0, 1, 1, 0], [(0.4 * NS, 150 * PS, 1), good(0), good(2), good(3)]) == 1


@pytest.mark.parametrize("offset, inside", [(-pulse.SETUP_PS + 1, True), (-pulse.SETUP_PS - 1, False),
                                            (pulse.HOLD_PS - 1, True), (pulse.HOLD_PS + 1, False)])
def test_en_move_inside_setup_or_hold_fails(offset, inside):
    # EN falls near edge 2 (5 ns) and rises again 1 ns after edge 3
    move = ENABLE_EDGES[2] + offset * PS
    moves = [(move, 0), (ENABLE_EDGES[3] + 1 * NS, 1)]
    low_at_edge_2 = offset < 0
    each = [good(0), good(1), good(4)] + ([] if low_at_edge_2 else [good(2)])
    if inside:
        with pytest.raises(WhipsError, match="inside its setup and hold"):
            enable_run([1, 1, 1, 0, 1], each, moves)
    else:
        assert enable_run([1, 1, 1, 0, 1], each, moves) == 0


def test_enable_run_without_a_clock_fails():
    times = grid(3 * NS)
    flat = [0.0] * len(times)
    with pytest.raises(WhipsError, match="no rising clock edge"):
        enable_errors(times, flat, flat, flat, VDD, (60, 220))


# clock-to-Q

def q_points(latch, delays, final=None):
    """Q of LATCH taking its word DELAYS[edge] after each of the six clock-to-Q edges."""
    words = DATA if latch % 2 == 0 else [1 - word for word in DATA]
    changes = [(edge + delays[number], word) for number, (edge, word) in enumerate(zip(edges(6), words))]
    points = level(1 - words[0], changes)
    if final is not None:
        points += [(12.0 * NS, points[-1][1]), (12.5 * NS, final * VDD)]
    return points


def clkq_table(delay, widths_ps=(150,) * 6, overrides=None, step=PS):
    """The clock-to-Q run as read_table gives it, DELAY(latch, edge, rising) in ps, P pulsing at every edge."""
    times = grid(13 * NS, step)
    overrides = overrides or {}
    table = {"time": times, "v(clk)": sample(times, clock(edges(6))), "v(en)": [VDD] * len(times),
             "v(p_plat_1)": sample(times, pulses([(edge + 100 * PS, width * PS, 1)
                                                 for edge, width in zip(edges(6), widths_ps)]))}
    for latch in range(4):
        words = DATA if latch % 2 == 0 else [1 - word for word in DATA]
        delays = [delay(latch, edge, bool(words[edge])) * PS for edge in range(6)]
        points = overrides.get(latch) or q_points(latch, delays)
        table[f"v(plat_1_q{latch})"] = sample(times, points)
    return table


def slow_latches(rise, fall):
    """RISE and FALL ps, with latch 2 rising 30 ps later at edge 4 and latch 1 falling 20 ps later at edge 4."""
    def delay(latch, edge, rising):
        if rising:
            return rise + (30 if (latch, edge) == (2, 4) else 0)
        return fall + (20 if (latch, edge) == (1, 4) else 0)
    return delay


@pytest.mark.parametrize("rise, fall", [(200, 150), (150, 200)])
def test_clkq_takes_the_slowest_latch_and_edge_each_way(rise, fall):
    found = clkq_figures(clkq_table(slow_latches(rise, fall)), LATCH, VDD)
    assert found == pytest.approx((rise + 30, fall + 20), abs=1e-3)


def test_clkq_data_alternates_after_the_first_edge():
    assert pulse.clkq_data() == DATA


def test_clkq_fails_on_a_swapped_edge():
    # latch 0 takes the complement of its word at every edge
    swapped = level(1, [(edge + 150 * PS, 1 - word) for edge, word in zip(edges(6), DATA)])
    with pytest.raises(WhipsError, match="wrong way"):
        clkq_figures(clkq_table(slow_latches(150, 150), overrides={0: swapped}), LATCH, VDD)


def test_clkq_fails_on_a_latch_that_never_moves():
    with pytest.raises(WhipsError, match="did not rise"):
        clkq_figures(clkq_table(slow_latches(150, 150), overrides={3: [(0.0, 0.0)]}), LATCH, VDD)


@pytest.mark.parametrize("final, fails", [(0.11, True), (0.09, False), (1.0, True)])
def test_latch_ending_off_its_rail(final, fails):
    # latch 0 takes its last word, a 0, and then drifts up to FINAL of the supply
    drifting = q_points(0, [150 * PS] * 6, final=final)
    table = clkq_table(slow_latches(150, 150), overrides={0: drifting})
    if fails:
        with pytest.raises(WhipsError, match="latch 0 ends at"):
            clkq_figures(table, LATCH, VDD)
    else:
        assert clkq_figures(table, LATCH, VDD) == pytest.approx((180, 170), abs=1e-3)


# width window

@pytest.mark.parametrize("corner, window", [("tt_025C_1v80", (60, 220)), ("ss_100C_1v60", (100, 450)),
                                            ("ff_100C_1v95", (45, 170))])
def test_width_window_of_each_corner(corner, window):
    assert width_window(ROOT, corner) == window


def test_width_window_of_an_unknown_corner_fails():
    with pytest.raises(WhipsError, match="no pgen_1 pulse width at nokit_corner"):
        width_window(ROOT, "nokit_corner")


def test_width_window_without_a_specification_fails(tmp_path):
    with pytest.raises(WhipsError, match="no specification"):
        width_window(tmp_path, CORNER)


# figures from the two waveform files and the log

# files are sampled every 2 ps, which still puts two samples on every 30 ps ramp
FILE_STEP = 2 * PS


def text(columns):
    rows = zip(*columns.values())
    return " ".join(columns) + "\n" + "".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows)


def log_text(high=100, low=99, least=None):
    least = high if least is None else least
    return (f"@p least_plat_1 0 0\n@m plat_1_wide_rise 0 0 1.6e-10\n@m plat_1_wide_fall 0 0 2.0e-10\n"
            f"@t least_plat_1 0 0 128 1\n@t least_plat_1 0 0 {low} 0\n@t least_plat_1 0 0 {high} 1\n"
            f"@s least_plat_1 0 0 {high} {low}\n@m plat_1_least 0 0 {least}\n")


@functools.cache
def clkq_text(widths_ps, still, runt):
    """The clock-to-Q file: latch STILL never moves, and P is a runt at edge RUNT (or None for neither)."""
    table = clkq_table(slow_latches(200, 150), widths_ps, {} if still is None else {still: [(0.0, 0.0)]}, FILE_STEP)
    if runt is not None:
        each = [(edge + 100 * PS, width * PS, 0.4 if number == runt else 1)
                for number, (edge, width) in enumerate(zip(edges(6), widths_ps))]
        table["v(p_plat_1)"] = sample(table["time"], pulses(each))
    return text({name: table[name] for name in ["time", "v(clk)", "v(en)", "v(p_plat_1)"]
                 + [f"v(plat_1_q{latch})" for latch in range(4)]})


@functools.cache
def enable_text(stuck):
    """The enable run of no errors, or with P stuck high from 10.5 ns if STUCK."""
    times = grid(11 * NS, FILE_STEP)
    levels = [1, 0, 1, 1, 0]
    en = level(levels[0], [(edge + 1 * NS, new) for edge, new in zip(ENABLE_EDGES, levels[1:])])
    p = pulses([good(edge) for edge, on in enumerate(levels) if on])
    if stuck:
        p += [(10.5 * NS, 0.0), (10.53 * NS, VDD)]
    return text({"time": times, "v(clk)": sample(times, clock(ENABLE_EDGES)), "v(en)": sample(times, en),
                 "v(p_plat_1)": sample(times, p)})


def bench(folder, widths_ps=(150,) * 6, still=None, runt=None, stuck=False, log=None):
    """The files of a run: clock-to-Q of 230 ps rising and 170 ps falling, an enable run, the search at 100 ps."""
    (folder / "pulse_clkq.txt").write_text(clkq_text(widths_ps, still, runt))
    (folder / "pulse_enable.txt").write_text(enable_text(stuck))
    (folder / "run.log").write_text(log_text() if log is None else log)
    return folder


def printed(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


@pytest.fixture
def signoff_env(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)

    def point(folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return point


def test_main_prints_every_figure(tmp_path, signoff_env, capsys):
    signoff_env(bench(tmp_path))
    assert main([]) == 0
    found = printed(capsys.readouterr().out)
    wanted = {"pgen_1_width_ps": [150, 150], "plat_1_least_width_ps": [100], "plat_1_margin": [1.5],
              "plat_1_clkq_rise_ps": [230], "plat_1_clkq_fall_ps": [170], "pgen_1_enable_errors": [0]}
    assert set(found) == set(wanted)
    for name, values in wanted.items():
        assert found[name] == pytest.approx(values, abs=1e-3), name


@pytest.mark.parametrize("widths_ps", [(150, 140, 150, 160, 150, 150), (150, 160, 150, 140, 150, 150)])
def test_margin_takes_the_narrowest_pulse(tmp_path, widths_ps):
    found, problems = figures(bench(tmp_path, widths_ps=widths_ps), VDD, CORNER, ROOT)
    assert problems == []
    assert found["pgen_1_width_ps"] == pytest.approx([140, 160], abs=1e-3)
    assert found["plat_1_margin"] == pytest.approx(1.4, abs=1e-5)


@pytest.mark.parametrize("least, narrow", [(100, 200), (200, 100)])
def test_margin_is_width_over_least_width(tmp_path, least, narrow):
    # unequal narrowest and least widths in both orders, so a ratio taken upside down shows
    folder = bench(tmp_path, widths_ps=(narrow,) * 6, log=log_text(least, least - 1))
    found, _ = figures(folder, VDD, CORNER, ROOT)
    assert found["plat_1_margin"] == pytest.approx(narrow / least, abs=1e-5)


def test_margin_just_short_of_the_specification(tmp_path):
    spec = tomllib.loads((ROOT / "signoff" / "whips.limits.toml").read_text())["spec"]
    least_margin, = [row["min"] for row in spec if row["name"] == "plat_1_pulse_margin"]
    found, _ = figures(bench(tmp_path, widths_ps=(124.9,) * 6), VDD, CORNER, ROOT)
    assert found["plat_1_margin"] < least_margin
    found, _ = figures(bench(tmp_path, widths_ps=(125.1,) * 6), VDD, CORNER, ROOT)
    assert found["plat_1_margin"] > least_margin


@pytest.mark.parametrize("name", ["pulse_clkq.txt", "pulse_enable.txt", "run.log"])
def test_main_fails_on_a_missing_file(tmp_path, signoff_env, capsys, name):
    (bench(tmp_path) / name).unlink()
    signoff_env(tmp_path)
    assert main([]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["pulse_clkq.txt", "pulse_enable.txt"])
def test_main_fails_on_a_garbled_waveform_line(tmp_path, signoff_env, capsys, name):
    path = bench(tmp_path) / name
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    signoff_env(tmp_path)
    assert main([]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, column", [("pulse_clkq.txt", "v(p_plat_1)"), ("pulse_clkq.txt", "v(plat_1_q2)"),
                                          ("pulse_enable.txt", "v(p_plat_1)")])
def test_main_fails_on_a_missing_vector(tmp_path, signoff_env, capsys, name, column):
    path = bench(tmp_path) / name
    text = path.read_text()
    path.write_text(text.replace(column, "v(stray)", 1))
    signoff_env(tmp_path)
    assert main([]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("log", [
    log_text().replace("@s least_plat_1 0 0 100 99", "@s least_plat_1 0 0 100 9x"),
    log_text().replace("@m plat_1_least 0 0 100", "@m plat_1_least 0 0"),
    log_text() + "Error: no such vector refrise\n",
    log_text(high=100, low=98),
    log_text().replace("@s least_plat_1 0 0 100 99\n", ""),
])
def test_main_fails_on_a_bad_log(tmp_path, signoff_env, capsys, log):
    signoff_env(bench(tmp_path, log=log))
    assert main([]) == 1
    assert capsys.readouterr().out == ""


def test_latch_that_does_not_move_leaves_out_only_clock_to_q(tmp_path, signoff_env, capsys):
    signoff_env(bench(tmp_path, still=1))
    assert main([]) == 0
    output = capsys.readouterr()
    assert set(printed(output.out)) == {"pgen_1_width_ps", "plat_1_least_width_ps", "plat_1_margin",
                                        "pgen_1_enable_errors"}
    assert "not measured, plat_1 clock-to-Q" in output.err


def test_edge_without_a_whole_pulse_leaves_out_only_the_width(tmp_path, signoff_env, capsys):
    signoff_env(bench(tmp_path, runt=2))
    assert main([]) == 0
    output = capsys.readouterr()
    assert set(printed(output.out)) == {"plat_1_least_width_ps", "plat_1_clkq_rise_ps", "plat_1_clkq_fall_ps",
                                        "pgen_1_enable_errors"}
    assert "not measured, plat_1 pulse width" in output.err


def test_p_stuck_high_in_the_enable_run_leaves_out_only_its_count(tmp_path, signoff_env, capsys):
    signoff_env(bench(tmp_path, stuck=True))
    assert main([]) == 0
    output = capsys.readouterr()
    assert set(printed(output.out)) == {"pgen_1_width_ps", "plat_1_least_width_ps", "plat_1_margin",
                                        "plat_1_clkq_rise_ps", "plat_1_clkq_fall_ps"}
    assert "high at the start or the end" in output.err


def test_main_needs_the_signoff_variables(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_an_unknown_corner(tmp_path, signoff_env, monkeypatch, capsys):
    signoff_env(bench(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    assert main([]) == 1
    assert capsys.readouterr().out == ""


# the deck

def pwl_points(line):
    """(time s, level) pairs of an `alter @v..._share[pwl] = [ ... ]` line."""
    words = line.split("[ ")[1].split(" ]")[0].split()
    return [(float(time.removesuffix("n")) * NS, float(value)) for time, value in zip(words[::2], words[1::2])]


def enable_sources():
    lines = pulse.deck().splitlines()
    start = lines.index("* enable")
    section = lines[start:next(k for k in range(start, len(lines)) if lines[k].startswith("tran "))]
    found = {}
    for name in ("clk", "en"):
        line, = [line for line in section if line.startswith(f"alter @v{name}_share[pwl]")]
        found[name] = pwl_points(line)
    return found


def half_crossings(points):
    """(time, rising) of every 50 % crossing of a PWL in units of the supply."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < 0.5 <= v1) or (v0 > 0.5 >= v1):
            found.append((t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0), v1 > v0))
    return found


def test_deck_is_deterministic():
    assert pulse.deck() == pulse.deck()


def test_deck_names_every_cell_it_instantiates():
    cells = [line.split()[-1] for line in pulse.deck().splitlines() if line[:1] == "x"]
    assert set(cells) == {pulse.GENERATOR, *pulse.LATCHES}
    assert cells.count(pulse.GENERATOR) == len(pulse.LATCHES)
    for cell in pulse.LATCHES:
        assert cells.count(cell) == pulse.FANOUT + 1


def test_enable_plan_keeps_clear_of_setup_and_hold():
    sources = enable_sources()
    clock_edges = [t for t, rising in half_crossings(sources["clk"]) if rising]
    moves = [t for t, _ in half_crossings(sources["en"])]
    assert len(clock_edges) > 10 and len(moves) > 10
    for edge in clock_edges:
        for move in moves:
            assert move <= edge - pulse.SETUP_PS * PS + 1e-6 * PS or move >= edge + pulse.HOLD_PS * PS - 1e-6 * PS


def test_enable_plan_moves_en_both_ways_in_both_clock_phases():
    sources = enable_sources()
    clk = sources["clk"]
    phases = set()
    for move, rising in half_crossings(sources["en"]):
        k = bisect.bisect_right([t for t, _ in clk], move)
        (t0, v0), (t1, v1) = clk[k - 1], clk[k]
        phases.add((v0 + (v1 - v0) * (move - t0) / (t1 - t0) > 0.5, rising))
    assert phases == {(True, True), (True, False), (False, True), (False, False)}


def test_enable_run_of_the_deck_counts_nothing_for_a_right_generator():
    # the deck's own CLK and EN, with P pulsing 150 ps after every edge at which EN is high
    sources = enable_sources()
    stop = sources["clk"][-1][0] + 2 * NS
    times = grid(stop)
    clk = [value * VDD for value in sample(times, sources["clk"] + [(stop, 0)])]
    en = [value * VDD for value in sample(times, sources["en"] + [(stop, sources["en"][-1][1])])]
    clock_edges = [t for t, rising in half_crossings(sources["clk"]) if rising]
    enabled = [edge for edge in clock_edges if sample([edge], sources["en"] + [(stop, sources["en"][-1][1])])[0] > 0.5]
    assert 0 < len(enabled) < len(clock_edges)
    p = sample(times, pulses([(edge + 150 * PS, 150 * PS, 1) for edge in enabled]))
    assert enable_errors(times, clk, en, p, VDD, width_window(ROOT, CORNER)) == 0


def test_committed_deck_is_the_generated_one():
    path = ROOT / "benches" / "pulse.sp"
    if not path.is_file():
        pytest.skip("benches/pulse.sp is not written yet")
    assert path.read_text() == pulse.deck()


def test_main_prints_the_deck(capsys):
    assert main(["deck"]) == 0
    assert capsys.readouterr().out == pulse.deck()
