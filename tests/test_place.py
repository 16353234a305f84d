from pathlib import Path

import pytest

from whips.cdl import read_subckt
from whips.errors import WhipsError
from whips.layout import BREAK, OPEN, SHARED, Gap, Geometry
from whips.place import Column, Finger, Placement, flow_stages, fold, gap_between, needs_break, pair, place, stage_of, widen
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


# placement stages

@pytest.mark.parametrize("stages, message", [
    ([["XN1", "XP1", "XN2"], ["XN2", "XP2"]], "XN2 is in two placement stages"),
    ([["XN1", "XP1"], ["XN2"]], "XP2 is in no placement stage"),
    ([["XN1", "XP1"], ["XN2", "XP2", "XN9"]], "name XN9, which the schematic does not have"),
])
def test_stage_of_fails_on_a_bad_stage_list(template, stages, message):
    columns = columns_of(template, "nand2", CASES / "cells/nand2/nand2.cdl")
    with pytest.raises(WhipsError, match=message):
        stage_of(columns, stages)


def test_stage_of_takes_the_earliest_stage_of_a_column(template):
    columns = columns_of(template, "nand2", CASES / "cells/nand2/nand2.cdl")
    assert [sorted(f.device for f in c.fingers.values()) for c in columns] == [["XN1", "XP1"], ["XN2", "XP2"]]
    assert stage_of(columns, [["XP2"], ["XN1", "XP1"], ["XN2"]]) == [1, 0]


@pytest.mark.parametrize("stages, order", [
    ([["XN3"], ["XN2", "XP2"], ["XN1", "XP1"]], ["XN3", "XN2", "XN1"]),
    ([["XN1", "XP1"], ["XN2", "XP2"], ["XN3"]], ["XN1", "XN2", "XN3"]),
])
def test_stages_keep_their_columns_in_order(template, stages, order):
    columns = columns_of(template, "chain_lone", CASES / "chain_lone.cdl")
    result = place(columns, template, stages=stages)
    assert [c.fingers["n"].device for c in result.columns] == order


# widening by sites

def spread(*columns):
    return Placement(list(columns), [Gap(SHARED, OPEN, 1)] + [Gap(SHARED, OPEN, 0)] * (len(columns) - 2), "OPTIMAL")


def test_widen_puts_a_site_into_the_busiest_gap():
    # A, X across the first gap, A, B, Y across the second and B alone across the third
    placement = spread(column("A", ("VGND", "X")), column("B", ("X", "Y")),
                       column("A", ("Y", "VGND")), column("B", ("VGND", "Z")))
    assert [g.extra for g in widen(placement, 1, 2).gaps] == [1, 2, 0]
    assert [g.extra for g in widen(placement, 2, 2).gaps] == [3, 2, 0]


def test_widen_goes_round_the_gaps_again():
    placement = spread(column("A", ("VGND", "X")), column("B", ("X", "Y")),
                       column("A", ("Y", "VGND")), column("B", ("VGND", "Z")))
    result = widen(placement, 4, 2)
    assert [g.extra for g in result.gaps] == [3, 4, 2]
    assert [(g.n, g.p) for g in result.gaps] == [(SHARED, OPEN)] * 3
    assert result.columns == placement.columns


def test_widen_takes_the_leftmost_of_equal_gaps_and_skips_rails():
    # X alone crosses the first gap, and B with three rails the second
    placement = spread(column("A", ("Y", "X")), column("B", ("X", "VSSV"), ("VDDV", "VPWR")),
                       column("B", ("VSSV", "Z"), ("VPWR", "VDDV")))
    assert [g.extra for g in widen(placement, 1, 2).gaps] == [3, 0]


# stages in signal order

def test_flow_stages_of_the_master_slave_flop(template):
    path = CASES / "cells/msflop/msflop.cdl"
    subckt = read_subckt(path, "msflop")
    columns = pair(fold(subckt.devices, template), Geometry(template))
    stages = flow_stages(columns, ["CLK", "D"], [d.name for d in subckt.devices])
    # the clock inverter, the D inverter with the master, the second clock inverter, the slave,
    # then the two output inverters
    assert [sorted(stage)[0] for stage in stages] == ["XN1", "XN3", "XN2", "XN10", "XN9", "XN12"]
    assert sorted(stages[1]) == ["XN3", "XN4", "XN6", "XN7", "XP3", "XP4", "XP6", "XP7"]


def two_inverters():
    return [column("A", ("VGND", "Y"), ("VPWR", "Y")), column("B", ("VGND", "Z"), ("VPWR", "Z")),
            column("Y", ("VGND", "W"), ("VPWR", "W"))]


def names(stages):
    return [stage[0] for stage in stages]


def test_flow_stages_keep_the_schematic_order_among_equals_both_orders():
    columns = two_inverters()
    for column_, name in zip(columns, ("I1", "I2", "I3")):
        for f in column_.fingers.values():
            f.device = name
    assert names(flow_stages(columns, ["A", "B"], ["I1", "I2", "I3"])) == ["I1", "I2", "I3"]
    assert names(flow_stages(columns, ["A", "B"], ["I2", "I1", "I3"])) == ["I2", "I1", "I3"]


def test_flow_stages_put_a_group_that_no_input_reaches_last():
    columns = two_inverters()
    for column_, name in zip(columns, ("I1", "I2", "I3")):
        for f in column_.fingers.values():
            f.device = name
    # B is not an input, so only A's inverter and the one it drives are reached
    assert names(flow_stages(columns, ["A"], ["I2", "I1", "I3"])) == ["I1", "I3", "I2"]


@pytest.mark.parametrize("inputs", [[], ["NOPIN"]])
def test_flow_stages_refuse_inputs_that_reach_no_gate(inputs):
    with pytest.raises(WhipsError, match="no start"):
        flow_stages(two_inverters(), inputs)
