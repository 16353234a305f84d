import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from whips.errors import WhipsError
from whips.layout import UNIT, Rect, units
from whips.route import Terminal, route
from whips.synth import synthesize
import whips.synth
from whips.verify import pieces_of, problems

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cells"


def project(tmp_path, cells=("whips__zswn_4",), source=ROOT / "cells"):
    for cell in cells:
        shutil.copytree(source / cell, tmp_path / "cells" / cell)
    shutil.copytree(ROOT / "tech", tmp_path / "tech")
    return tmp_path


def outputs(root, cell):
    return [root / "build" / kind / f"{cell}.{kind}" for kind in ("mag", "gds", "lef")]


def refused(root, cell, stage, words):
    """synthesize must fail at STAGE naming WORDS, and write no view."""
    with pytest.raises(WhipsError) as error:
        synthesize(root, cell)
    assert error.value.stage == stage and words in str(error.value)
    assert not any(path.exists() for path in outputs(root, cell))


NAMES = ["chain", "nand2", "latch", "tspc", "tspcnf", "dlatch"]
PINS = {"chain": ["A", "Z"], "nand2": ["A", "B", "Y"], "latch": ["D", "P", "Q"], "tspc": ["CLK", "D", "Q", "SLP"],
        "tspcnf": ["CLK", "D", "Q"], "dlatch": ["D", "G", "Q"]}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Each routing case drawn again, away from the build that make made."""
    found = {}
    for name in NAMES:
        root = project(tmp_path_factory.mktemp(name), (name,), CASES)
        found[name] = (synthesize(root, name), root)
    return found


@pytest.mark.parametrize("name", NAMES)
def test_second_run_gives_the_same_views(drawn, name):
    _, root = drawn[name]
    for kind in ("gds", "lef"):
        made = ROOT / "build" / "cases" / kind / f"{name}.{kind}"
        assert made.is_file(), f"{made} is missing: run make cases first"
        assert (root / "build" / kind / f"{name}.{kind}").read_bytes() == made.read_bytes(), kind


@pytest.mark.parametrize("name", NAMES)
def test_every_net_is_one_piece(drawn, name):
    result, _ = drawn[name]
    shapes = result["cell"].shapes + result["route"].shapes
    nets = {net for _, net in shapes if net}
    assert {"VGND", "VPWR"} <= nets
    for net in sorted(nets):
        assert pieces_of(shapes, net) == 1, net


@pytest.mark.parametrize("name", NAMES)
def test_every_pin_is_on_a_track_point(drawn, name):
    result, _ = drawn[name]
    pins = result["route"].pins
    assert sorted(pins) == PINS[name]
    for net, rect in pins.items():
        x, y = (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2
        assert (x - units(0.23)) % units(0.46) == 0, net
        assert (y - units(0.17)) % units(0.34) == 0, net
        li1 = [r for r, owner in result["route"].shapes if owner == net and r.layer == "locali"]
        assert any(r.x0 <= rect.x0 and r.x1 >= rect.x1 and r.y0 <= rect.y0 and r.y1 >= rect.y1 for r in li1)


@pytest.mark.parametrize("name", NAMES)
def test_no_two_nets_closer_than_the_rules(drawn, name):
    result, _ = drawn[name]
    shapes = result["cell"].shapes + result["route"].shapes
    from whips.layout import Geometry
    from whips.template import load_template
    rules = Geometry(load_template(ROOT / "tech/template.toml")).rules
    assert problems(shapes, rules) == []


def test_committed_lef_matches_a_fresh_build(tmp_path):
    root = project(tmp_path, ("whips__zswp_4",))
    synthesize(root, "whips__zswp_4")
    assert (root / "build/lef/whips__zswp_4.lef").read_text() == (ROOT / "lef/whips__zswp_4.lef").read_text()


def test_unknown_cell_fails_without_output(tmp_path):
    root = project(tmp_path)
    with pytest.raises(WhipsError) as error:
        synthesize(root, "whips__nosuch_1")
    assert "unknown cell whips__nosuch_1" in str(error.value)
    assert not (root / "build").exists()


def test_garbled_cdl_fails_without_output(tmp_path):
    root = project(tmp_path)
    cdl = root / "cells/whips__zswn_4/whips__zswn_4.cdl"
    cdl.write_text(cdl.read_text().replace("SLP_B VGND VNB", "SLP_B VGND", 1).replace(" VGND VNB sky130", " VGND sky130"))
    refused(root, "whips__zswn_4", "cdl", "whips__zswn_4.cdl:3")


def test_unknown_contact_style_fails_without_output(tmp_path):
    root = project(tmp_path)
    toml = root / "cells/whips__zswn_4/whips__zswn_4.toml"
    toml.write_text(toml.read_text().replace('contacts = "dogbone"', 'contacts = "loose"'))
    refused(root, "whips__zswn_4", "synth", "loose")


def test_footer_draws_dogbone_regions_in_one_piece(tmp_path):
    root = project(tmp_path)
    result = synthesize(root, "whips__zswn_4")
    assert result["width"] == units(4.14) and result["extra_sites"] == 0
    shapes = result["cell"].shapes + result["route"].shapes
    for net in ("VGND", "VSSV", "SLP_B"):
        assert pieces_of(shapes, net) == 1, net
    # the rail regions reach the rail with their own li1 and met1, so the router adds no VGND metal
    own = kdb.Region([kdb.Box(r.x0, r.y0, r.x1, r.y1) for r, net in result["cell"].shapes
                      if net == "VGND" and r.layer == "locali"])
    routed = [r for r, net in result["route"].shapes if net == "VGND"]
    assert {r.layer for r in routed} <= {"locali"}
    assert (kdb.Region([kdb.Box(r.x0, r.y0, r.x1, r.y1) for r in routed]) - own).is_empty()
    assert len([r for r, net in shapes if r.layer == "ndiffc"]) == 16


def test_net_split_by_a_blocked_column_fails_without_output(tmp_path, monkeypatch):
    root = project(tmp_path, ("chain",), CASES)
    stripes = whips.synth._stripes

    def walled(cell, template, subckt):
        # li1 and met1 of another net across the whole cell height, between Y's strips and Y's gate
        x = 5 * cell.step
        wall = [(Rect(layer, x - 20, -100, x + 20, cell.height + 100), "WALL") for layer in ("locali", "metal1")]
        return stripes(cell, template, subckt) + wall

    monkeypatch.setattr(whips.synth, "_stripes", walled)
    refused(root, "chain", "route", "cannot reach")


def test_a_cell_that_needs_room_grows_by_a_site(tmp_path, monkeypatch):
    root = project(tmp_path, ("chain",), CASES)
    route_cell = whips.synth.route_cell
    tried = []

    def narrow_fails(name, placement, template, subckt, rules, extra_sites, contacts="tracks", tighten=False):
        tried.append(extra_sites)
        if extra_sites == 0:
            raise WhipsError("route", "no routing without conflicts (planted)")
        return route_cell(name, placement, template, subckt, rules, extra_sites, contacts, tighten)

    monkeypatch.setattr(whips.synth, "route_cell", narrow_fails)
    result = synthesize(root, "chain")
    assert result["extra_sites"] == 1 and tried[-1] == 1
    assert result["width"] == units(2.30 + 0.46)


def test_a_cell_that_never_routes_fails_after_its_last_site(tmp_path, monkeypatch):
    root = project(tmp_path, ("chain",), CASES)
    tried = []

    def always_fails(name, placement, template, subckt, rules, extra_sites, contacts="tracks", tighten=False):
        tried.append(extra_sites)
        raise WhipsError("route", "no routing without conflicts (planted)")

    monkeypatch.setattr(whips.synth, "route_cell", always_fails)
    refused(root, "chain", "route", "has no routing")
    assert tried[-1] == whips.synth.MAX_EXTRA_SITES


def footer_cell():
    from whips.cdl import read_subckt
    from whips.layout import Geometry, build
    from whips.place import fold, pair, place
    from whips.template import load_template
    template = load_template(ROOT / "tech/template.toml")
    subckt = read_subckt(ROOT / "cells/whips__zswn_4/whips__zswn_4.cdl", "whips__zswn_4")
    cell = build("case", place(pair(fold(subckt.devices, template)), template), template, dogbone=True)
    return cell, Geometry(template).rules


def test_more_pins_than_track_points_fails():
    cell, rules = footer_cell()
    points = [("li1", 3, 3), ("li1", 3, 5)]
    nets = {name: [Terminal("pin", name, list(points)), Terminal("pin", name, list(points))]
            for name in ("A", "B")}
    with pytest.raises(WhipsError) as error:
        route(cell, rules, nets)
    assert error.value.stage == "route" and "4 signal pins but only 2 track points" in str(error.value)


def test_pin_without_legal_access_fails():
    cell, rules = footer_cell()
    group = cell.groups[0]
    gate = [("poly", 0, level.name) for level in group.levels]
    # the only pin node offered sits on the rail's li1, where no signal may go
    nets = {group.net: [Terminal("gate", group.net, gate), Terminal("pin", group.net, [("li1", 3, 0)])]}
    with pytest.raises(WhipsError) as error:
        route(cell, rules, nets)
    assert error.value.stage == "route"


def test_unproven_selection_fails_with_solver_status():
    cell, rules = footer_cell()
    group = cell.groups[0]
    nets = {group.net: [Terminal("gate", group.net, [("poly", 0, level.name) for level in group.levels]),
                        Terminal("pin", group.net, [("li1", 3, 3), ("li1", 3, 5)])]}
    with pytest.raises(WhipsError) as error:
        route(cell, rules, nets, work_limit=0.0)
    assert "solver status" in str(error.value) and "OPTIMAL" not in str(error.value)


def hint_rules():
    template = whips.synth.load_template(ROOT / "tech" / "template.toml")
    return template, whips.synth.Geometry(template).rules


@pytest.mark.parametrize("x0, fails", [(36, False), (35, True)])
def test_standard_vt_pfet_gate_keeps_the_hvtp_spacing_from_the_side(x0, fails):
    # hvtp_pfet_space is 0.18 um (36 units); a neighbour's hvtp ends on the cell side
    template, rules = hint_rules()
    gate = Rect("pfet", x0, 232, x0 + 30, 432)
    hints = lambda: whips.synth._hvtp_hints([gate], 736, template["implants"], rules)
    if fails:
        with pytest.raises(WhipsError, match="closer to a cell side than the hvtp spacing"):
            hints()
    else:
        assert hints() == {"MASKHINTS_HVTP": (0, 468, 736, 544)}


@pytest.mark.parametrize("y1, fails", [(432, False), (433, True)])
def test_standard_vt_pfet_gate_keeps_the_hvtp_spacing_below_the_strip(y1, fails):
    # the strip along VPWR starts at 2.34 um (468 units)
    template, rules = hint_rules()
    hints = lambda: whips.synth._hvtp_hints([Rect("pfet", 100, y1 - 200, 150, y1)], 736, template["implants"], rules)
    if fails:
        with pytest.raises(WhipsError, match="within the hvtp spacing"):
            hints()
    else:
        hints()


def test_cell_without_standard_vt_pfets_carries_hvtp_across():
    template, rules = hint_rules()
    hints = whips.synth._hvtp_hints([Rect("pfethvt", 100, 300, 130, 500)], 736, template["implants"], rules)
    assert hints["MASKHINTS_HVTP"] == (0, 250, 736, 544)


def test_lvt_cell_starts_its_hvtp_above_the_lvtn():
    template, rules = hint_rules()
    hints = whips.synth._hvtp_hints([Rect("nfetlvt", 100, 74, 130, 164)], 736, template["implants"], rules)
    assert hints["MASKHINTS_HVTP"] == (0, 276, 736, 544)


@pytest.mark.parametrize("x0, y0, problem", [
    (94, 74, None),
    (94, 73, "within 0.19 um of the cell outline"),       # a mirrored row's lvtn 5 nm under the spacing
    (93, 74, "closer to a neighbour's hvtp"),              # the kit's hvtp from 1.25 um beside the cell
])
def test_lvtn_keeps_clear_of_the_outline_and_the_neighbours_hvtp(x0, y0, problem):
    template, rules = hint_rules()
    gate = Rect("nfetlvt", x0, y0, x0 + 30, y0 + 90)
    hints = lambda: whips.synth._lvtn_hints([gate], 736, template, rules)
    if problem:
        with pytest.raises(WhipsError, match=problem):
            hints()
    else:
        assert hints() == {"MASKHINTS_LVTN": (x0 - 36, 38, x0 + 66, 200)}


@pytest.fixture(scope="module")
def switches(tmp_path_factory):
    """The two switch cells drawn again: {name: (hvtp, lvtn, width)} in nm."""
    root = project(tmp_path_factory.mktemp("switches"), ("whips__zswn_4", "whips__zswp_4"))
    found = {}
    for name in ("whips__zswn_4", "whips__zswp_4"):
        width = synthesize(root, name)["width"] * 1000 // UNIT
        layout = kdb.Layout()
        layout.read(str(root / "build" / "gds" / f"{name}.gds"))
        top = layout.top_cell()
        # copies of the polygons, since a region read through the layout dies with it
        found[name] = tuple(kdb.Region(list(kdb.Region(top.begin_shapes_rec(layout.layer(*number))).each()))
                            for number in ((78, 44), (125, 44))) + (width,)
    return found


def implant_faults(cells, near, far):
    """Rule breaks of hvtp and lvtn with NEAR in one row and FAR in the next, sharing either rail.

    Kit cells, which carry hvtp from 1.25 um across, fill both rows round them,
    and FAR is tried both ways round at every site offset from clear of NEAR on
    one side to clear of it on the other.
    """
    site, height = 460, 2720
    near_width, far_width = cells[near][2], cells[far][2]
    left, right = -far_width - 3 * site, near_width + 3 * site
    hvtp, lvtn, y = kdb.Region(), kdb.Region(), 0

    def row(cell, flipped, x, move):
        nonlocal hvtp, lvtn
        cell_hvtp, cell_lvtn, width = cell
        place = kdb.Trans(x, 0) * (kdb.Trans(kdb.Trans.M90, width, 0) if flipped else kdb.Trans())
        kit = kdb.Region(kdb.Box(left, 1250, right, height)) - kdb.Region(kdb.Box(x, 0, x + width, height))
        hvtp += (kit + cell_hvtp.transformed(place)).transformed(move)
        lvtn += cell_lvtn.transformed(place).transformed(move)

    for edge in (0, height):
        for flipped in (False, True):
            for shift in range(-far_width - 2 * site, near_width + 2 * site, site):
                row(cells[near], False, 0, kdb.Trans(0, y))
                row(cells[far], flipped, shift, kdb.Trans(0, y + 2 * edge) * kdb.Trans(kdb.Trans.M0, 0, 0))
                y += 4 * height
    metric = kdb.Metrics.Euclidian
    checks = {"hvtp width": hvtp.width_check(380, False, metric), "hvtp space": hvtp.space_check(380, False, metric),
              "lvtn width": lvtn.width_check(380, False, metric), "lvtn space": lvtn.space_check(380, False, metric),
              "lvtn to hvtp": lvtn.separation_check(hvtp, 380, False, metric)}
    return {rule: found.count() for rule, found in checks.items() if found.count()}


@pytest.mark.parametrize("near, far", [("whips__zswp_4", "whips__zswp_4"), ("whips__zswn_4", "whips__zswn_4"),
                                       ("whips__zswp_4", "whips__zswn_4"), ("whips__zswn_4", "whips__zswp_4")])
def test_switch_implants_meet_the_next_row_cleanly(switches, near, far):
    assert implant_faults(switches, near, far) == {}


def test_footer_lvtn_5_nm_lower_meets_its_mirror(switches):
    hvtp, lvtn, width = switches["whips__zswn_4"]
    cells = {"low": (hvtp, lvtn.moved(0, -5), width)}
    assert "lvtn space" in implant_faults(cells, "low", "low")


@pytest.mark.parametrize("stages", ['"XN1"', '[["XN1", 3]]', '[[]]'])
def test_garbled_placement_stages_are_refused(tmp_path, stages):
    root = project(tmp_path, ("chain",), CASES)
    toml = root / "cells/chain/chain.toml"
    toml.write_text(toml.read_text() + f"\n[layout]\nstages = {stages}\n")
    refused(root, "chain", "synth", "stages must be a list of lists")


@pytest.mark.parametrize("gap, routes", [(28, True), (27, False)])
def test_pin_boxed_in_by_other_met1_fails(gap, routes):
    cell, rules = footer_cell()
    # met1 of another net 0.14 um past the pad at (1.15, 1.19) um on three sides, and east of the stub
    walls = [Rect("metal1", 145, 190, 173, 390), Rect("metal1", 145, 289, 310, 317),
             Rect("metal1", 145, 159, 310, 187), Rect("metal1", 328 + gap, 200, 356 + gap, 400)]
    cell.shapes.extend((wall, "X") for wall in walls)
    gates = [Terminal(f"gate{index}", "SLP_B", [("poly", index, level.name) for level in group.levels])
             for index, group in enumerate(cell.groups)]
    nets = {"SLP_B": gates + [Terminal("pin", "SLP_B", [("li1", 5, 3)])]}
    if routes:
        assert route(cell, rules, nets).pins["SLP_B"] == Rect("locali", 213, 221, 247, 255)
    else:
        with pytest.raises(WhipsError, match="with room for a via and stub"):
            route(cell, rules, nets)


def test_after_the_first_placement_the_narrowest_drawing_goes_first(tmp_path, monkeypatch):
    root = project(tmp_path, ("latch",), CASES)
    tried = []

    def always_fails(name, placement, template, subckt, rules, extra_sites, contacts="tracks", tighten=False):
        cell = whips.synth.draw_cell(name, placement, template, extra_sites, contacts, tighten)
        tried.append((cell.width, extra_sites))
        raise WhipsError("route", "no routing without conflicts (planted)")

    monkeypatch.setattr(whips.synth, "route_cell", always_fails)
    with pytest.raises(WhipsError) as error:
        synthesize(root, "latch")
    assert "stages in signal order" in str(error.value)
    first = [width for width, extra in tried if extra == 0][:1]
    later = [width for width, _ in tried[len(first):]]
    assert later == sorted(later) and len(later) > 4
    assert max(extra for _, extra in tried) == whips.synth.MAX_EXTRA_SITES
