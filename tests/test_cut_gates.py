"""Cut gates: the nfet and pfet of a transmission gate or clocked inverter on one column."""

from pathlib import Path

import pytest

from whips.cdl import read_subckt
from whips.errors import WhipsError
from whips.layout import SHARED, Gap, Geometry, build
from whips.place import Column, Finger, Placement, _inverses, fold, gap_between, pair
from whips.template import load_template
from whips import synth

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cells"


@pytest.fixture(scope="module")
def template():
    return load_template(ROOT / "tech" / "template.toml")


@pytest.fixture(scope="module")
def geometry(template):
    return Geometry(template)


def finger(polarity, gate, left, right, w=0.42, kind=None):
    kind = kind or ("nfet" if polarity == "n" else "pfethvt")
    return Finger(f"X{polarity.upper()}{gate}{left}", polarity, kind, gate, left, right, w, 0.15)


def cut(n_gate, p_gate, ends, wn=0.42, wp=0.42):
    return Column(n_gate, 0.15, {"n": finger("n", n_gate, *ends, w=wn), "p": finger("p", p_gate, *ends, w=wp)})


def inverter(gate, out, wn=0.42, wp=0.42):
    return Column(gate, 0.15, {"n": finger("n", gate, "VGND", out, w=wn), "p": finger("p", gate, "VPWR", out, w=wp)})


def devices(columns):
    return sorted(sorted(f.device for f in c.fingers.values()) for c in columns if c.split)


# which fingers a cut gate takes

@pytest.mark.parametrize("w, fits", [(0.49, True), (0.50, False)])
def test_nfet_limit_of_a_cut_gate(geometry, w, fits):
    assert geometry.split_fits(finger("n", "A", "X", "Y", w=w)) is fits


@pytest.mark.parametrize("w, fits", [(0.455, True), (0.46, False)])
def test_pfet_limit_of_a_cut_gate(geometry, w, fits):
    assert geometry.split_fits(finger("p", "A", "X", "Y", w=w)) is fits


@pytest.mark.parametrize("polarity, kind", [("n", "nfetlvt"), ("p", "pfet")])
def test_lvt_and_standard_vt_fingers_take_no_cut_gate(geometry, polarity, kind):
    assert not geometry.split_fits(finger(polarity, "A", "X", "Y", kind=kind))


def test_inverses_are_listed_both_ways_and_a_net_may_have_two():
    fingers = [finger("n", "G", "VGND", "GB"), finger("p", "G", "VPWR", "GB"),
               finger("n", "GB", "GT", "VGND"), finger("p", "GB", "GT", "VPWR"),
               finger("n", "A", "Y", "N1")]
    inverse = _inverses(fingers)
    assert inverse["G"] == {"GB"} and inverse["GT"] == {"GB"} and inverse["GB"] == {"G", "GT"}
    assert "A" not in inverse


def test_half_an_inverter_names_no_inverse():
    assert _inverses([finger("n", "G", "VGND", "GB"), finger("p", "G", "VPWR", "GC")]) == {}


def test_transmission_gate_latch_pairs_its_clocked_fingers(template, geometry):
    fingers = fold(read_subckt(CASES / "latch/latch.cdl", "latch").devices, template)
    assert devices(pair(fingers)) == []
    assert devices(pair(fingers, geometry)) == [["XN2", "XP2"], ["XN5", "XP5"]]


def test_gates_that_are_not_inverses_stay_uncut(template, geometry):
    fingers = fold(read_subckt(CASES / "nand2/nand2.cdl", "nand2").devices, template)
    assert devices(pair(fingers, geometry)) == []


def test_a_pfet_too_wide_for_the_top_contact_stays_uncut(template, geometry):
    fingers = [finger("n", "G", "VGND", "GB"), finger("p", "G", "VPWR", "GB"),
               finger("n", "G", "X", "M"), finger("p", "GB", "X", "M", w=0.46)]
    assert devices(pair(fingers, geometry)) == []
    fingers[-1] = finger("p", "GB", "X", "M", w=0.455)
    assert len(devices(pair(fingers, geometry))) == 1


def test_fingers_with_no_diffusion_net_in_common_stay_uncut(geometry):
    fingers = [finger("n", "G", "VGND", "GB"), finger("p", "G", "VPWR", "GB"),
               finger("n", "G", "X", "M"), finger("p", "GB", "Y", "Z")]
    assert devices(pair(fingers, geometry)) == []


# spacing of cut gates

def test_a_cut_gate_takes_a_step_from_its_neighbour_both_orders(geometry):
    tg = cut("GT", "GB", ("X", "M"))
    left, right = inverter("A", "X"), Column("B", 0.15, {"n": finger("n", "B", "M", "VGND"),
                                                       "p": finger("p", "B", "M", "VPWR")})
    assert gap_between(left, tg, geometry) == Gap(SHARED, SHARED, 1)
    assert gap_between(tg, right, geometry) == Gap(SHARED, SHARED, 1)


def test_cut_gate_pieces_take_heights_clear_of_each_other(template, geometry):
    columns = [inverter("A", "X"), cut("GT", "GB", ("X", "M")),
               Column("B", 0.15, {"n": finger("n", "B", "M", "VGND"), "p": finger("p", "B", "M", "VPWR")})]
    cell = build("tg", Placement(columns, [Gap(SHARED, SHARED, 1)] * 2, "OPTIMAL"), template)
    pieces = {gate.part: gate for gate in cell.gates if gate.part != "both"}
    assert {name for name, _, _ in pieces["n"].legal} <= {"low", "middle"}
    assert [name for name, _, _ in pieces["p"].legal] == ["top"]
    top = pieces["p"].legal[0][2]
    space = geometry.rules["poly_space"]
    assert all(contact.poly.gap(top.poly) >= space for _, _, contact in pieces["n"].legal)
    assert pieces["n"].shape.gap(pieces["p"].shape) >= space
    # psdm keeps licon.9 from the top contact, and still encloses every pfet
    assert all(rect.gap(top.licon) >= geometry.rules["poly_licon_psdm_space"] for rect in cell.psdm)


def test_two_cut_gates_side_by_side_are_moved_a_step_apart(template):
    columns = [cut("GT", "GB", ("X", "M")), cut("GB", "GT", ("M", "Y"))]
    cell = build("two", Placement(columns, [Gap(SHARED, SHARED, 0)], "OPTIMAL"), template)
    assert cell.gaps[0].extra >= 1


def carve_case(geometry, pdiff_x0):
    from whips.layout import Cell, Rect, _carve
    cell = Cell("carve", 10 * geometry.site, geometry.height, 20, len(geometry.row_y), geometry.step, geometry.row_y)
    cell.split_columns = [4]
    cell.diffusion = [(Rect("pdiff", pdiff_x0, geometry.pfet[1] - 200, pdiff_x0 + 100, geometry.pfet[1]), "p", 1)]
    return _carve([Rect("psdm", 0, geometry.psdm_raised, cell.width, geometry.psdm_band[1])], cell, geometry)


def test_a_wide_pfet_beside_a_cut_gate_refuses_the_psdm_cut(geometry):
    # the cut reaches licon half plus licon.9 past the contact, and the pfet keeps psdm enclosure
    r = geometry.rules
    clear = 4 * geometry.step + r["licon_size"] // 2 + r["poly_licon_psdm_space"] + r["psdm_diff_enclosure"]
    assert carve_case(geometry, clear)
    with pytest.raises(WhipsError, match="needs psdm lower"):
        carve_case(geometry, clear - 1)


def test_the_psdm_cut_clears_the_split_height_only_round_the_contact(geometry):
    shapes = carve_case(geometry, 9 * geometry.site)
    x = 4 * geometry.step
    low = [rect for rect in shapes if rect.y0 < geometry.split_psdm]
    assert low and all(rect.x1 <= x - 39 or rect.x0 >= x + 39 for rect in low)
    assert any(rect.y0 == geometry.split_psdm and rect.x0 <= x <= rect.x1 for rect in shapes)


# choice between the two pairings

def test_the_latch_case_draws_narrower_with_cut_gates(template):
    subckt = read_subckt(CASES / "dlatch/dlatch.cdl", "dlatch")
    fingers = fold(subckt.devices, template)
    pairings = synth._pairings("dlatch", fingers, template, "tracks")
    assert len(pairings) == 2
    columns, placement = pairings[0]
    assert any(column.split for column in columns) and not any(column.split for column in pairings[1][0])
    plain = synth.place(pair(fingers), template)
    assert build("dlatch", placement, template).width < build("dlatch", plain, template).width


def test_a_cell_with_no_cut_gate_keeps_its_pairing(template):
    fingers = fold(read_subckt(CASES / "nand2/nand2.cdl", "nand2").devices, template)
    pairings = synth._pairings("nand2", fingers, template, "tracks")
    assert len(pairings) == 1 and not any(column.split for column in pairings[0][0])


@pytest.mark.parametrize("stage, step", [("layout", "build"), ("place", "place")])
def test_a_cut_pairing_that_cannot_be_placed_or_drawn_falls_back(template, monkeypatch, stage, step):
    fingers = fold(read_subckt(CASES / "dlatch/dlatch.cdl", "dlatch").devices, template)
    real = getattr(synth, step)

    def refuse_cut(first, second, *args, **options):
        columns = second.columns if step == "build" else first
        if any(column.split for column in columns):
            raise WhipsError(stage, "deliberate refusal of cut gates in this test")
        return real(first, second, *args, **options)

    monkeypatch.setattr(synth, step, refuse_cut)
    pairings = synth._pairings("dlatch", fingers, template, "tracks")
    assert len(pairings) == 1 and not any(column.split for column in pairings[0][0])


def test_a_plain_pairing_that_cannot_be_placed_still_fails(template, monkeypatch):
    fingers = fold(read_subckt(CASES / "dlatch/dlatch.cdl", "dlatch").devices, template)

    def refuse(*args, **options):
        raise WhipsError("place", "deliberate refusal of every placement in this test")

    monkeypatch.setattr(synth, "place", refuse)
    with pytest.raises(WhipsError, match="deliberate refusal"):
        synth._pairings("dlatch", fingers, template, "tracks")
