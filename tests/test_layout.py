import copy
from pathlib import Path

import pytest

from whips.errors import WhipsError
from whips.layout import OPEN, SHARED, Gap, Geometry, Rect, box, build, units
from whips.place import Column, Finger, Placement
from whips.template import load_template

from test_place import column

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def template():
    return load_template(ROOT / "tech" / "template.toml")


def one(template, **widths):
    placement = Placement([column("A", ("VGND", "Y"), ("VPWR", "Y"), **widths)], [], "OPTIMAL")
    return build("one", placement, template)


def levels(cell):
    return [name for name, _, _ in cell.gates[0].legal]


@pytest.mark.parametrize("wn, low", [(0.49, True), (0.50, False)])
def test_low_contact_limit_of_the_nfet(template, wn, low):
    assert ("low" in levels(one(template, wn=wn))) is low
    assert "middle" in levels(one(template, wn=wn))


@pytest.mark.parametrize("wp, high", [(0.745, True), (0.75, False)])
def test_high_contact_limit_of_the_pfet(template, wp, high):
    assert ("high" in levels(one(template, wp=wp))) is high


def test_staggered_heights_keep_poly_spacing(template):
    geometry = Geometry(template)
    pad_height = geometry.pad[1]
    rise = geometry.levels["high"] - geometry.levels["low"] - pad_height
    across = 2 * geometry.step - geometry.pad[0]
    assert (rise ** 2 + across ** 2) ** 0.5 >= geometry.rules["poly_space"]


def test_psdm_raised_over_narrow_pfets_only(template):
    geometry = Geometry(template)
    narrow = one(template, wp=0.64)
    assert any(r.y0 == geometry.psdm_raised and r.x0 == 0 for r in narrow.psdm)
    assert all(r.y0 >= geometry.psdm_raised for r in narrow.psdm)
    wide = one(template, wp=1.0)
    assert [(r.y0, r.y1) for r in wide.psdm] == [(geometry.psdm_band[0], geometry.psdm_band[1])]


def test_psdm_pieces_are_an_implant_width_wide(template):
    geometry = Geometry(template)
    columns = [column("A", ("VGND", "Y"), ("VPWR", "Y"), wp=0.64),
               column("B", ("Y", "Z"), ("Y", "Z"), wp=1.0),
               column("C", ("Z", "VGND"), ("Z", "VPWR"), wp=0.64)]
    gaps = [Gap(SHARED, SHARED, 1), Gap(SHARED, SHARED, 1)]
    cell = build("three", Placement(columns, gaps, "OPTIMAL"), template)
    for rect in cell.psdm:
        assert rect.x1 - rect.x0 >= geometry.rules["implant_width"]


def wide_row(*nets):
    ends = list(zip(("VGND",) + nets, nets + ("VGND",)))
    return [column(gate, (a, b), (a, b), wn=0.65, wp=1.0) for gate, (a, b) in zip("CABD", ends)]


def test_wide_gates_of_two_nets_are_moved_a_step_apart(template):
    # A and B sit between C and D, so neither contact can move out over a diffusion contact
    columns = wide_row("W", "X", "Y")
    cell = build("crowded", Placement(columns, [Gap(SHARED, SHARED, 0)] * 3, "OPTIMAL"), template)
    assert cell.gaps[1].extra == 1
    assert cell.gates[2].column - cell.gates[1].column == 3


def test_wide_gates_at_the_cell_sides_move_their_contacts_out(template):
    columns = [column("A", ("VGND", "Y"), ("VPWR", "Y"), wn=0.65, wp=1.0),
               column("B", ("Y", "Z"), ("Y", "Z"), wn=0.65, wp=1.0)]
    cell = build("sides", Placement(columns, [Gap(SHARED, SHARED, 0)], "OPTIMAL"), template)
    assert cell.gaps[0].extra == 0
    assert "middle-1" in [n for n, _, _ in cell.gates[0].legal]
    assert "middle+1" in [n for n, _, _ in cell.gates[1].legal]
    # a move toward the other gate would put the pad a step from its poly
    assert "middle+1" not in [n for n, _, _ in cell.gates[0].legal]
    assert "middle-1" not in [n for n, _, _ in cell.gates[1].legal]


def test_tightening_takes_out_a_step_that_the_sides_make_needless(template):
    columns = [column("A", ("VGND", "Y"), ("VPWR", "Y"), wn=0.65, wp=1.0),
               column("B", ("Y", "Z"), ("Y", "Z"), wn=0.65, wp=1.0)]
    placement = Placement(columns, [Gap(SHARED, SHARED, 1)], "OPTIMAL")
    assert build("loose", placement, template).gaps[0].extra == 1
    assert build("tight", placement, template, tighten=True).gaps[0].extra == 0


def test_tightening_keeps_a_step_that_the_middle_gates_need(template):
    columns = wide_row("W", "X", "Y")
    placement = Placement(columns, [Gap(SHARED, SHARED, 0), Gap(SHARED, SHARED, 1), Gap(SHARED, SHARED, 0)],
                          "OPTIMAL")
    assert build("kept", placement, template, tighten=True).gaps[1].extra == 1


def test_narrow_gates_of_two_nets_stay_two_steps_apart(template):
    columns = [column("A", ("VGND", "Y"), ("VPWR", "Y")), column("B", ("Y", "Z"), ("Y", "Z"))]
    cell = build("staggered", Placement(columns, [Gap(SHARED, SHARED, 0)], "OPTIMAL"), template)
    assert cell.gaps[0].extra == 0
    assert cell.gates[1].column - cell.gates[0].column == 2


def test_fingers_of_two_widths_on_a_shared_row_get_a_step(template):
    columns = [column("A", ("VGND", "Y"), ("VPWR", "Y"), wp=0.64), column("A", ("Y", "Z"), ("Y", "Z"))]
    cell = build("uneven", Placement(columns, [Gap(SHARED, SHARED, 0)], "OPTIMAL"), template)
    assert cell.gaps[0].extra == 1


def test_diffusions_of_an_open_row_keep_their_spacing(template):
    # the p row ends after the first column and starts again after the lone nfet
    columns = [column("A", ("VGND", "Y"), ("VPWR", "Y")), column("B", ("Y", "VGND")),
               column("C", ("VGND", "Z"), ("VPWR", "Z"))]
    gaps = [Gap(SHARED, OPEN, 0), Gap(SHARED, OPEN, 0)]
    cell = build("open", Placement(columns, gaps, "OPTIMAL"), template)
    pdiff = sorted((r for r, p, _ in cell.diffusion if p == "p"), key=lambda r: r.x0)
    assert pdiff[1].x0 - pdiff[0].x1 >= Geometry(template).rules["diff_space"]


def contacts(cell, net):
    return sorted(r.y0 for r, owner in cell.shapes if owner == net and r.layer in ("ndiffc", "pdiffc"))


def test_dense_contacts_fill_a_one_micron_pfet(template):
    placement = Placement([column("A", ("VGND", "Y"), ("VPWR", "Y"), wp=1.0)], [], "OPTIMAL")
    tracks = build("tracks", placement, template)
    dense = build("dense", placement, template, dense=True)
    # one contact in the 0.42 um nfet either way, two or three in the pfet
    assert len(contacts(tracks, "Y")) == 3 and len(contacts(dense, "Y")) == 4


def test_dense_strip_beside_the_other_rail_keeps_li1_spacing(template):
    geometry = Geometry(template)
    placement = Placement([column("A", ("VGND", "Y"), ("VPWR", "Y"), wp=1.0)], [], "OPTIMAL")
    cell = build("dense", placement, template, dense=True)
    rail = geometry.height - units(template["rails"]["li1_half"])
    li1 = [r for r, owner in cell.shapes if owner == "Y" and r.layer == "locali"]
    assert max(r.y1 for r in li1) <= rail - geometry.rules["li1_space"]


def lvt(gate, left, right):
    return Column(gate, 0.15, {"n": Finger("XM", "n", "nfetlvt", gate, left, right, 0.45, 0.15)})


def footer(template, gaps=(0, 0, 0), **options):
    nets = ["VGND", "VSSV", "VGND", "VSSV", "VGND"]
    columns = [lvt("SLP_B", nets[i], nets[i + 1]) for i in range(4)]
    placement = Placement(columns, [Gap(SHARED, OPEN, extra) for extra in gaps], "OPTIMAL")
    return build("footer", placement, template, **options)


def licons(cell, net):
    return [r for r, owner in cell.shapes if owner == net and r.layer == "ndiffc"]


def test_dogbone_regions_take_two_rows_of_contacts(template):
    geometry = Geometry(template)
    rules = geometry.rules
    cell = footer(template, dogbone=True)
    bone = geometry.bone(units(0.15) // 2)
    # gates four steps apart, so each shared region holds a contact beside each gate in both rows
    assert [gap.extra for gap in cell.gaps] == [2, 2, 2]
    assert cell.width == units(4.14)
    assert len(licons(cell, "VGND")) == 8 and len(licons(cell, "VSSV")) == 8
    upper = [r for r in licons(cell, "VGND") + licons(cell, "VSSV") if (r.y0 + r.y1) // 2 == bone.upper]
    assert len(upper) == 8
    # the channel sits high in the nfet row, and the regions run past it both ways
    assert bone.bottom < geometry.lvt[0] and geometry.lvt[1] < bone.top
    for tall in cell.bones:
        assert tall.y0 == bone.bottom and tall.y1 == geometry.nfet[1] == bone.top
        for gate in cell.gates:
            assert tall.gap(gate.shape) >= rules["poly_diff_space"]
        # the lower row reaches below the channel, so the region's own diffusion encloses it
        lower = [r for r in licons(cell, "VGND") + licons(cell, "VSSV") if (r.y0 + r.y1) // 2 == bone.lower]
        assert all(r.x0 - tall.x0 >= rules["diff_licon_enclosure"] and tall.x1 - r.x1 >= rules["diff_licon_enclosure"]
                   for r in lower if tall.x0 <= r.x0 <= tall.x1)
    # the upper row lies within the channel's height, where the diffusion runs on under the gates
    assert all(r.y0 - geometry.lvt[0] >= rules["diff_licon_enclosure"] and
               geometry.lvt[1] - r.y1 >= rules["diff_licon_enclosure"] for r in upper)


def test_dogbone_gates_take_the_middle_contact_only(template):
    cell = footer(template, dogbone=True)
    assert {name for gate in cell.gates for name, _, _ in gate.legal} == {"middle"}


def test_lvt_fingers_need_dogbone_regions(template):
    with pytest.raises(WhipsError, match='contacts = "dogbone"'):
        footer(template, dense=True)


def test_narrow_shared_dogbone_regions_are_widened(template):
    # one step more than the least width does not hold two contacts in the upper row
    cell = footer(template, gaps=(1, 2, 1), dogbone=True)
    assert [gap.extra for gap in cell.gaps] == [2, 2, 2]


def test_dogbone_rail_regions_reach_the_rail_on_their_own(template):
    geometry = Geometry(template)
    cell = footer(template, dogbone=True)
    # the li1 nodes of track row 0 touch the VGND rail
    for strip in cell.strips:
        reaches = any(j == 0 for _, j in strip.nodes)
        assert reaches == (strip.net == "VGND"), strip
    straps = [r for r, owner in cell.shapes if owner == "VGND" and r.layer == "metal1"]
    assert len(straps) == 3 and all(r.y0 == 0 for r in straps)
    li1 = [r for r, owner in cell.shapes if owner == "VSSV" and r.layer == "locali"]
    rail_top = units(template["rails"]["li1_half"])
    assert min(r.y0 for r in li1) - rail_top >= geometry.rules["li1_space"]
    # the strap mcons keep mcon spacing from the rail's own, which reach 0.085 um above it
    mcons = [r for r, owner in cell.shapes if owner == "VGND" and r.layer == "viali"]
    assert min(r.y0 for r in mcons) - geometry.rules["mcon_size"] // 2 == geometry.rules["mcon_space"]


@pytest.mark.parametrize("shrink, clear", [(0, True), (1, False)])
def test_upper_dogbone_li1_clears_a_middle_gate_contact(template, shrink, clear):
    geometry = Geometry(template)
    rules = geometry.rules
    gate_half = units(0.15) // 2
    bone = geometry.bone(gate_half)
    li1_top = bone.upper + rules["licon_size"] // 2 + rules["li1_licon_enclosure_end"]
    li1_x0 = gate_half + bone.upper_inset - shrink
    pad = box("locali", 0, geometry.levels["middle"], *geometry.li1_pad)
    upper = Rect("locali", li1_x0, li1_top - 40, li1_x0 + rules["licon_size"], li1_top)
    assert (pad.gap(upper) >= rules["li1_space"]) is clear


@pytest.mark.parametrize("top, fits", [(0.825, True), (0.82, False)])
def test_dogbone_needs_room_for_the_upper_row(template, top, fits):
    changed = copy.deepcopy(template)
    changed["rows"]["nfet_y1"] = top
    geometry = Geometry(changed)
    if fits:
        assert geometry.bone(units(0.15) // 2).top == units(top)
    else:
        with pytest.raises(WhipsError, match="no room for a second row"):
            geometry.bone(units(0.15) // 2)


def test_dogbone_leaves_standard_fingers_alone(template):
    placement = Placement([column("A", ("VGND", "Y"), ("VPWR", "Y"), wp=1.0)], [], "OPTIMAL")
    dense = build("dense", placement, template, dense=True)
    dogbone = build("dogbone", placement, template, dogbone=True)
    assert dense.shapes == dogbone.shapes and dogbone.bones == []


def svt(gate, left, right):
    return Column(gate, 0.25, {"p": Finger("XM", "p", "pfet", gate, left, right, 1.0, 0.25)})


def header(template):
    nets = ["VPWR", "VDDV", "VPWR"]
    columns = [svt("SLP", nets[i], nets[i + 1]) for i in range(2)]
    return build("header", Placement(columns, [Gap(OPEN, SHARED, 0)], "OPTIMAL"), template, dense=True)


def test_standard_vt_pfets_sit_low_in_nwell_grown_down(template):
    geometry = Geometry(template)
    rules = geometry.rules
    cell = header(template)
    pdiff = [r for r, p, _ in cell.diffusion if p == "p"]
    assert {(r.y0, r.y1) for r in pdiff} == {geometry.svt} and geometry.svt[1] < geometry.pfet[1]
    # one piece of nwell, half the nwell spacing in from the sides, enclosing the diffusion
    [piece] = cell.nwell
    inset = units(template["wells"]["svt_nwell_inset"])
    assert piece.x0 >= inset and cell.width - piece.x1 >= inset
    assert piece.y0 == units(template["wells"]["svt_nwell_y0"]) == geometry.svt[0] - rules["nwell_pdiff_enclosure"]
    assert all(r.x0 - piece.x0 >= rules["nwell_pdiff_enclosure"] and piece.x1 - r.x1 >= rules["nwell_pdiff_enclosure"]
               for r in pdiff)
    assert min(r.y0 for r in cell.psdm) == geometry.svt[0] - rules["psdm_diff_enclosure"]
    # the gates take their contacts under the diffusion only
    assert {name for gate in cell.gates for name, _, _ in gate.legal} == {"under"}


def test_nwell_under_standard_vt_pfets_keeps_clear_of_nfets(template):
    columns = [svt("SLP", "VPWR", "VDDV"), column("B", ("VGND", "Y")), svt("SLP", "VDDV", "VPWR")]
    with pytest.raises(WhipsError, match="nfet comes closer than the nwell spacing"):
        build("mixed", Placement(columns, [Gap(OPEN, OPEN, 0)] * 2, "OPTIMAL"), template)


def test_packed_strips_on_their_rail_take_met1_into_it(template):
    geometry = Geometry(template)
    placement = Placement([column("A", ("VGND", "Y"), ("VPWR", "Y"), wn=0.65, wp=1.0)], [], "OPTIMAL")
    cell = build("dense", placement, template, dense=True)
    for net, edge in (("VGND", 0), ("VPWR", geometry.height)):
        [strip] = [strip for strip in cell.strips if strip.net == net]
        assert edge in (strip.shape.y0, strip.shape.y1)
        [mcon] = [r for r, owner in cell.shapes if owner == net and r.layer == "viali"]
        [met1] = [r for r, owner in cell.shapes if owner == net and r.layer == "metal1"]
        assert met1.x0 < mcon.x0 and mcon.x1 < met1.x1 and edge in (met1.y0, met1.y1)
        assert abs(mcon.y0 + mcon.y1 - 2 * edge) // 2 - geometry.rules["mcon_size"] >= geometry.rules["mcon_space"]
