from pathlib import Path

import pytest

from whips.layout import OPEN, SHARED, Gap, Geometry, build, units
from whips.place import Placement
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


def test_wide_gates_of_two_nets_are_moved_a_step_apart(template):
    columns = [column("A", ("VGND", "Y"), ("VPWR", "Y"), wn=0.65, wp=1.0),
               column("B", ("Y", "Z"), ("Y", "Z"), wn=0.65, wp=1.0)]
    cell = build("crowded", Placement(columns, [Gap(SHARED, SHARED, 0)], "OPTIMAL"), template)
    assert cell.gaps[0].extra == 1
    assert cell.gates[1].column - cell.gates[0].column == 3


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
