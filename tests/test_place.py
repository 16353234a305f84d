from pathlib import Path

import pytest

from whips.cdl import read_subckt
from whips.errors import WhipsError
from whips.layout import BREAK, OPEN, SHARED, Geometry
from whips.place import Column, Finger, fold, gap_between, needs_break, pair, place
from whips.template import load_template

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def template():
    return load_template(ROOT / "tech" / "template.toml")


def columns_of(template, name, path):
    return pair(fold(read_subckt(path, name).devices, template))


def column(gate, n=None, p=None, wn=0.42, wp=0.42):
    fingers = {}
    if n:
        fingers["n"] = Finger("XN", "n", "nfet", gate, n[0], n[1], wn, 0.15)
    if p:
        fingers["p"] = Finger("XP", "p", "pfethvt", gate, p[0], p[1], wp, 0.15)
    return Column(gate, 0.15, fingers)


def test_inverter_chain_shares_every_diffusion(template):
    # Y|A|VGND then VGND|Y|Z in both rows: no break, one step more for two wide gates of two nets
    result = place(columns_of(template, "chain", CASES / "cells/chain/chain.cdl"), template)
    assert len(result.columns) == 2 and result.breaks == [False]
    assert (result.gaps[0].n, result.gaps[0].p, result.gaps[0].extra) == (SHARED, SHARED, 1)


def test_lone_nfet_leaves_the_p_row_open(template):
    # the lone nfet has no pfet above it, so its p row is open; one n row break stays
    result = place(columns_of(template, "chain_lone", CASES / "chain_lone.cdl"), template)
    assert len(result.columns) == 3 and sum(result.breaks) == 1
    lone = [c for c in result.columns if "p" not in c.fingers]
    assert lone in (result.columns[:1], result.columns[-1:])
    edge = result.gaps[0] if lone == result.columns[:1] else result.gaps[-1]
    assert edge.p == OPEN


def test_footer_folds_into_four_shared_fingers(template):
    subckt = read_subckt(ROOT / "cells/whips__zswn_4/whips__zswn_4.cdl", "whips__zswn_4")
    fingers = fold(subckt.devices, template)
    assert [f.w for f in fingers] == [0.45] * 4
    result = place(pair(fingers), template)
    assert result.breaks == [False] * 3
    rows = [c.fingers["n"] for c in result.columns]
    assert all(a.right == b.left for a, b in zip(rows, rows[1:]))


def test_needs_break_both_orders(template):
    first, second = place(columns_of(template, "chain", CASES / "cells/chain/chain.cdl"), template).columns
    assert not needs_break(first, second)
    assert needs_break(second, first)


def test_narrow_gates_of_two_nets_stagger_without_a_step(template):
    geometry = Geometry(template)
    left = column("A", ("X", "Y"), ("X", "Y"))
    right = column("B", ("Y", "Z"), ("Y", "Z"))
    assert gap_between(left, right, geometry).extra == 0
    assert gap_between(left, right, geometry).n == SHARED


@pytest.mark.parametrize("wn, wp, extra", [
    (0.49, 0.745, 0),     # both at the narrow limits
    (0.50, 0.745, 1),     # nfet just past the low contact's limit
    (0.49, 0.75, 1),      # pfet just past the high contact's limit
])
def test_stagger_limits_both_orders(template, wn, wp, extra):
    # equal widths on both sides, so only the contact heights decide the step
    geometry = Geometry(template)
    first = column("A", ("X", "Y"), ("X", "Y"), wn=wn, wp=wp)
    second = column("B", ("Y", "Z"), ("Y", "Z"), wn=wn, wp=wp)
    assert gap_between(first, second, geometry).extra == extra
    assert gap_between(column("B", ("Z", "X"), ("Z", "X"), wn=wn, wp=wp), first, geometry).extra == extra


def test_uneven_fingers_on_a_shared_row_take_a_step_both_orders(template):
    geometry = Geometry(template)
    short = column("A", ("X", "Y"), ("X", "Y"))
    tall = column("A", ("Y", "Z"), ("Y", "Z"), wn=0.65)
    assert gap_between(short, tall, geometry).extra == 1
    assert gap_between(column("A", ("Z", "X"), ("Z", "X"), wn=0.65), short, geometry).extra == 1


def test_density_bound_below_reach_gives_none(template):
    columns = columns_of(template, "latch", CASES / "cells/latch/latch.cdl")
    best = place(columns, template)
    assert place(columns, template, max_density=1) is None
    sparser = place(columns, template, max_density=best.density - 1)
    assert sparser is None or sparser.density < best.density


def test_too_narrow_lvt_finger_fails(template, tmp_path):
    path = tmp_path / "narrow.cdl"
    path.write_text(".SUBCKT narrow A VSSV VGND VNB VPB VPWR\n"
                    "XM1 VSSV A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15\n.ENDS\n")
    with pytest.raises(WhipsError) as error:
        fold(read_subckt(path, "narrow").devices, template)
    assert error.value.stage == "place"


def test_unproven_placement_fails(template):
    columns = columns_of(template, "chain_lone", CASES / "chain_lone.cdl")
    with pytest.raises(WhipsError) as error:
        place(columns, template, work_limit=0.0)
    assert "solver status" in str(error.value)
