import json
from pathlib import Path

from click.testing import CliRunner
import pytest

from whips import cli, reference, sequential, spice
from whips.errors import WhipsError
from whips.synth import read_cell

ROOT = Path(__file__).parent.parent
CORNER = "tt_025C_1v80"


def bench(cell):
    subckt, data = read_cell(ROOT / "cells", cell)
    return sequential.flop_from(cell, subckt.ports, data, ROOT / "build" / "extracted" / f"{cell}.spice")


def test_agreement_is_two_picoseconds_for_small_values():
    assert reference.agrees(12.0, 10.0) and reference.agrees(8.0, 10.0)
    assert not reference.agrees(12.01, 10.0) and not reference.agrees(7.99, 10.0)
    assert reference.agrees(-8.0, -10.0) and not reference.agrees(-7.99, -10.0)


def test_agreement_is_five_percent_for_large_values():
    assert reference.agrees(210.0, 200.0) and reference.agrees(190.0, 200.0)
    assert not reference.agrees(210.1, 200.0) and not reference.agrees(189.9, 200.0)
    assert reference.agrees(-210.0, -200.0) and not reference.agrees(-210.1, -200.0)


def test_entries_cover_every_arc_at_the_input_points():
    flop, latch = bench("whips__tspcpf_1"), bench("whips__plat_1")
    found = reference.entries(flop, [1])
    assert len(found) == 8 * 3
    assert ("setup_fall", 2, 1) in found and ("pulse_low", 2, 0) in found and ("removal", 0, 1) in found
    assert len(reference.entries(latch, [1])) == 5 * 3
    assert not any(arc in ("recovery", "removal", "pulse_low") for arc, _, _ in reference.entries(latch, [1]))
    # every point of the table, with each least pulse once
    whole = reference.entries(flop, [2, 0, 1, 0])
    assert len(whole) == len(set(whole)) == 6 * 9 + 2 * 3


@pytest.mark.parametrize("points", [[-1], [3], [1, 3], []])
def test_input_points_outside_the_table_fail(points):
    with pytest.raises(WhipsError):
        reference.entries(bench("whips__tspcpf_1"), points)


FIGURES = {"constraints": {"setup_fall": [[0.2, 0.25], [0.3, 0.351]], "pulse_low": [0.219, 0.451]},
           "tables": {"clk_q_rise": [[0.1, 0.11, 0.12], [0.2, 0.21, 0.22], [0.3, 0.31, 0.32]],
                      "clk_q_fall": [[0.15, 0.16, 0.17], [0.25, 0.26, 0.27], [0.35, 0.36, 0.37]]}}


def test_table_values_are_read_in_picoseconds():
    assert reference.table_value(FIGURES, "setup_fall", 1, 1) == pytest.approx(351.0)
    assert reference.table_value(FIGURES, "pulse_low", 0, 1) == pytest.approx(219.0)


@pytest.mark.parametrize("arc, i, j", [("setup_rise", 0, 0), ("setup_fall", 2, 1), ("setup_fall", 1, 2)])
def test_a_missing_entry_fails(arc, i, j):
    with pytest.raises(WhipsError):
        reference.table_value(FIGURES, arc, i, j)


def test_delays_are_the_clock_to_q_at_the_constraint_load():
    flop = bench("whips__tspcpf_1")
    figures = {"tables": {name: [[(10 * row + column) * 1e-3 for column in range(3)] for row in range(5)]
                          for name in ("clk_q_rise", "clk_q_fall")}}
    flop.constraint_points, flop.constraint_load = [0, 2, 4], 2
    found = reference.delays(flop, figures, 2, 1)
    assert found["rr"] == pytest.approx(42e-12) and found["rf"] == pytest.approx(42e-12)
    with pytest.raises(WhipsError):
        reference.delays(flop, {"tables": {"clk_q_rise": figures["tables"]["clk_q_rise"]}}, 2, 1)


def test_missing_or_garbled_characterisation_fails(tmp_path):
    with pytest.raises(WhipsError):
        reference.characterised(tmp_path, CORNER, "whips__tspcpf_1")
    folder = tmp_path / "build" / "char" / CORNER / "whips__tspcpf_1"
    folder.mkdir(parents=True)
    (folder / "figures.json").write_text('{"figures": ')
    with pytest.raises(WhipsError):
        reference.characterised(tmp_path, CORNER, "whips__tspcpf_1")


def test_deck_searches_from_the_table_at_fine_steps():
    flop = bench("whips__tspcpf_1")
    entry = spice.corner(ROOT, CORNER)
    references = {"rr": 2.3e-10, "rf": 2.26e-10, "rdr": 0.0, "rdf": 0.0}
    text = reference.deck(flop, entry, ROOT, "setup_fall", 2, 1, 351.0, references)
    assert f"option {reference.OPTIONS}" in text
    assert "tran 10p $&tend 0 2p" in text and "200p" not in text
    assert "let origin = 351" in text and "let rf = 2.26e-10" in text
    assert "let cr = 0.45n" in text and "let ir = 0.1n" in text
    assert text.rstrip().endswith(".end") and text.count(".control") == 1
    pulse = reference.deck(flop, entry, ROOT, "pulse_low", 1, 0, 260.0, references)
    assert "pulse_low_floor" in pulse and "let ir = 0.15n" in pulse
    # the late history moves D at slot 1.1, the early one at 1.6
    late = reference.deck(flop, entry, ROOT, "hold_rise", 0, 1, 48.0, references, "late")
    early = reference.deck(flop, entry, ROOT, "hold_rise", 0, 1, 48.0, references, "early")
    assert "let cd0a = 1.1*slot - ir / 2" in late and "let cd0a = 1.6*slot - ir / 2" in early


def test_entry_takes_the_worst_history_in_either_order(monkeypatch, tmp_path):
    flop = bench("whips__tspcpf_1")
    figures = {"constraints": {"hold_rise": [[0.05] * 3] * 3}}
    for late, early in ((47.9, 44.0), (44.0, 47.9)):
        found = {"late": late, "early": early}

        def session(text, folder):
            history = Path(folder).name
            return f"@s hold_rise 0 1 {found[history]} {found[history] - 1}\n"
        monkeypatch.setattr(spice, "session", session)
        monkeypatch.setattr(reference, "delays", lambda flop, figures, i, j: {})
        row = reference.run_entry(flop, spice.corner(ROOT, CORNER), ROOT, figures, tmp_path, "hold_rise", 0, 1)
        assert row["reference_ps"] == 47.9 and row["histories"] == found


def test_pulse_result_prefers_the_floor_and_a_missing_search_fails():
    result = {"m": {("pulse_high_floor", 2, 0): 451.0}, "s": {("pulse_high", 1, 0): (151.0, 150.0)}, "t": []}
    assert reference.result_ps(result, "pulse_high", 2, 0) == 451.0
    assert reference.result_ps(result, "pulse_high", 1, 0) == 151.0
    with pytest.raises(WhipsError):
        reference.result_ps(result, "setup_fall", 1, 0)


def fake_rows(offsets):
    def run_entry(flop, entry, root, figures, folder, arc, i, j):
        folder.mkdir(parents=True, exist_ok=True)
        table = reference.table_value(figures, arc, i, j)
        value = table + offsets.get((arc, i), 0.0)
        return {"arc": arc, "clock": i, "input": j, "table_ps": table, "reference_ps": value,
                "histories": {"early": value}}
    return run_entry


@pytest.fixture
def latch_figures(monkeypatch, tmp_path):
    latch = bench("whips__plat_1")
    count = len(latch.constraint_points)
    constraints = {arc: [0.02] * count if arc in sequential.PULSES else [[0.02] * count] * count
                   for arc in sequential.arcs_of(latch)}
    figures = {"constraints": constraints,
               "index": {"clock_transition": latch.clock_transition, "input_transition": latch.input_transition,
                         "load": latch.load, "constraint_clock": [0.02, 0.07, 0.12],
                         "constraint_input": [0.01, 0.06, 0.25]}}
    monkeypatch.setattr(reference, "characterised", lambda root, corner, cell: figures)
    monkeypatch.setattr(reference, "delays", lambda flop, figures, i, j: {})
    monkeypatch.setattr(spice, "corner", lambda root, corner: {"name": corner, "vdd": 1.8})
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    return tmp_path


@pytest.mark.parametrize("offset, agreed", [(2.0, True), (2.1, False), (-2.1, False)])
def test_comparison_flags_each_entry_and_writes_its_table(monkeypatch, latch_figures, offset, agreed):
    monkeypatch.setattr(reference, "run_entry", fake_rows({("setup_fall", 2): offset}))
    rows = reference.compare(latch_figures, "whips__plat_1", CORNER, jobs=2)
    assert len(rows) == 15
    flagged = [row for row in rows if not row["agrees"]]
    assert flagged == ([] if agreed else [next(row for row in rows if (row["arc"], row["clock"]) == ("setup_fall", 2))])
    setup = next(row for row in rows if (row["arc"], row["clock"]) == ("setup_fall", 2))
    assert (setup["input"], setup["clock_ns"], setup["input_ns"]) == (1, 0.12, 0.06)
    written = latch_figures / "build" / "reference" / CORNER / "whips__plat_1" / "comparison.json"
    assert json.loads(written.read_text()) == rows


def test_command_fails_on_a_miss_and_passes_without(monkeypatch, latch_figures):
    runner = CliRunner()
    monkeypatch.setattr(reference, "run_entry", fake_rows({("hold_fall", 0): -3.0}))
    failed = runner.invoke(cli.main, ["reference", "whips__plat_1", "--corner", CORNER, "--root", str(latch_figures)])
    assert failed.exit_code == 1 and "MISSES" in failed.output and "1 constraint entries" in failed.output
    monkeypatch.setattr(reference, "run_entry", fake_rows({}))
    passed = runner.invoke(cli.main, ["reference", "whips__plat_1", "--corner", CORNER, "--root", str(latch_figures)])
    assert passed.exit_code == 0 and "MISSES" not in passed.output


def test_a_characterisation_on_other_index_ranges_fails(monkeypatch, latch_figures):
    figures = reference.characterised(latch_figures, CORNER, "whips__plat_1")
    figures["index"]["clock_transition"] = [0.02, 0.04, 0.06, 0.08, 0.1]
    monkeypatch.setattr(reference, "run_entry", fake_rows({}))
    with pytest.raises(WhipsError, match="other index ranges"):
        reference.compare(latch_figures, "whips__plat_1", CORNER)


def test_a_failing_run_stops_the_comparison(monkeypatch, latch_figures):
    def broken(*arguments):
        raise WhipsError("spice", "ngspice failed")
    monkeypatch.setattr(reference, "run_entry", broken)
    with pytest.raises(WhipsError):
        reference.compare(latch_figures, "whips__plat_1", CORNER)


def test_latch_pulse_at_its_top_ramp_agrees_with_its_reference(tmp_path):
    # one whole entry in ngspice at fine steps: the least P pulse of plat_1 at the top P ramp
    latch = bench("whips__plat_1")
    entry = spice.corner(ROOT, CORNER)
    figures = reference.characterised(ROOT, CORNER, "whips__plat_1")
    row = reference.run_entry(latch, entry, ROOT, figures, tmp_path, "pulse_high", 2, 0)
    assert reference.agrees(row["table_ps"], row["reference_ps"]), row
