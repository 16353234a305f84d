"""How wide the generator draws netlists shaped like the kit's cells, beside hand layouts of them.

The cases in tests/cases/cells (inv, nand2, dlatch, clkgate, msflop, msflopr) carry the devices
and sizes of the kit's inv_1, nand2_1, dlxtp_1, dlclkp_1, dfxtp_1 and dfrtp_1, with the kit's
0.36 um special nfets drawn as 0.42 um nfet_01v8. The hand-layout widths are those of the issue
that filed them ("The generator draws cells 1.4 to 1.7 times the width of a hand layout"). The
first five are drawn by make cases and judged by signoff/cases.toml; msflopr does not route yet.
"""

from pathlib import Path

import pytest

from whips.errors import WhipsError
from whips.layout import Geometry
from whips.liberty import lef_size
from whips.place import fold, pair, place
from whips.synth import read_cell, route_cell
from whips.template import load_template

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cells"

# widths drawn by whips synth with cut gates and moved contacts (make cases at this commit), which no
# later change may exceed
DRAWN = {"inv": 1.38, "nand2": 1.84, "dlatch": 7.36, "clkgate": 7.82, "msflop": 10.58}
HAND = {"inv": 1.38, "nand2": 1.38, "dlatch": 5.52, "clkgate": 6.44, "msflop": 7.36}
# listed misses: the generator still draws these wider than a hand layout
WIDER = {"nand2", "dlatch", "clkgate", "msflop"}


def lef_width(path):
    return lef_size(path, path.stem, "density")[0]


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_case_draws_no_wider_than_it_did(name):
    assert lef_width(ROOT / "build" / "cases" / "lef" / f"{name}.lef") <= DRAWN[name] + 1e-9


@pytest.mark.parametrize("name", [pytest.param(n, marks=pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="listed miss: the generator draws this case wider than a hand layout")) if n in WIDER
    else n for n in sorted(HAND)])
def test_case_draws_as_narrow_as_a_hand_layout(name):
    assert lef_width(ROOT / "build" / "cases" / "lef" / f"{name}.lef") <= HAND[name] + 1e-9


@pytest.mark.parametrize("text, problem", [
    ("MACRO inv\n  CLASS CORE ;\nEND inv\n", "0 SIZE lines"),
    ("  SIZE 1.380 BY 2.720 ;\n  SIZE 1.840 BY 2.720 ;\n", "2 SIZE lines"),
    ("  SIZE wide BY 2.720 ;\n", "0 SIZE lines"),
])
def test_lef_width_refuses_a_garbled_lef(tmp_path, text, problem):
    path = tmp_path / "case.lef"
    path.write_text(text)
    with pytest.raises(WhipsError, match=problem):
        lef_width(path)


def test_lef_width_refuses_a_missing_lef(tmp_path):
    with pytest.raises(WhipsError, match="no LEF"):
        lef_width(tmp_path / "none.lef")


@pytest.mark.xfail(strict=True, raises=WhipsError,
                   reason="listed miss: master-slave flops find no routing at their first placement, where "
                          "the two clocks swap between the pieces of neighbouring cut gates; msflop routes "
                          "later in the generator's order of attempts, msflopr at none")
@pytest.mark.parametrize("name", ["msflop", "msflopr"])
def test_master_slave_flop_routes_at_its_first_placement(name):
    template = load_template(ROOT / "tech" / "template.toml")
    geometry = Geometry(template)
    subckt, _ = read_cell(CASES, name)
    placement = place(pair(fold(subckt.devices, template), geometry), template)
    route_cell(name, placement, template, subckt, geometry.rules, 0)
