from pathlib import Path

import pytest

from whips.cdl import read_subckt
from whips.errors import WhipsError
from whips.place import fold, needs_break, pair, place
from whips.template import load_template

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def template():
    return load_template(ROOT / "tech" / "template.toml")


def placed(template, name, path=CASES / "chain.cdl"):
    return place(pair(fold(read_subckt(path, name).devices, template)))


def test_inverter_chain_shares_every_diffusion(template):
    # Y|A|VGND then VGND|Y|Z in the n row, the same with VPWR above: no break
    result = placed(template, "chain")
    assert len(result.columns) == 2 and result.breaks == [False]


def test_lone_nfet_costs_one_break(template):
    # the lone nfet has no pfet above it, so the p row ends beside it once
    result = placed(template, "chain_lone")
    assert len(result.columns) == 3 and sum(result.breaks) == 1
    assert result.breaks in ([True, False], [False, True])
    lone = [c for c in result.columns if "p" not in c.fingers]
    assert lone in (result.columns[:1], result.columns[-1:])


def test_footer_folds_into_four_shared_fingers(template):
    subckt = read_subckt(ROOT / "cells/whips__zswn_4/whips__zswn_4.cdl", "whips__zswn_4")
    fingers = fold(subckt.devices, template)
    assert [f.w for f in fingers] == [0.45] * 4
    result = place(pair(fingers))
    assert result.breaks == [False] * 3
    rows = [c.fingers["n"] for c in result.columns]
    assert all(a.right == b.left for a, b in zip(rows, rows[1:]))


def test_needs_break_both_orders(template):
    result = placed(template, "chain")
    first, second = result.columns
    assert not needs_break(first, second)
    assert needs_break(second, first)


def test_too_narrow_lvt_finger_fails(template, tmp_path):
    path = tmp_path / "narrow.cdl"
    path.write_text(".SUBCKT narrow A VSSV VGND VNB VPB VPWR\n"
                    "XM1 VSSV A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15\n.ENDS\n")
    with pytest.raises(WhipsError) as error:
        fold(read_subckt(path, "narrow").devices, template)
    assert error.value.stage == "place"


def test_unproven_placement_fails(template):
    columns = pair(fold(read_subckt(CASES / "chain.cdl", "chain_lone").devices, template))
    with pytest.raises(WhipsError) as error:
        place(columns, work_limit=0.0)
    assert "solver status" in str(error.value)
