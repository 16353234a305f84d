"""Switch figures that signoff does not simulate again, set against a hand calculation or a second run.

The bench stands in for signoff's arcs check on the switch cells, so the Liberty's
capacitance and leakage are compared here. These tests read build/extracted from `make`.
"""

import re
from pathlib import Path

import pytest

from benchkit import extracted
from whips import spice

ROOT = Path(__file__).parent.parent
CORNER = "tt_025C_1v80"
EPSILON_0 = 8.854e-12
TOXE = 4.148e-9          # gate oxide of the 1.8 V devices in the kit's models
OVERLAP = 2.392894381e-10  # cgso and cgdo of nfet_01v8_lvt, F per m of width
NDIFF_CONTACT_OHM = 185.0  # Magic's extraction value for one ndiff licon in the kit's tech file


def liberty_cell(corner, cell):
    text = (ROOT / "lib" / f"whips__{corner}.lib").read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find("    cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def liberty_value(block, pattern):
    match = re.search(pattern, block, re.S)
    assert match, f"no {pattern} in the Liberty"
    return float(match.group(1))


def simulate(tmp_path, corner, body, names):
    entry = spice.corner(ROOT, corner)
    deck = spice.header(ROOT, entry, "switch cross-check") + body.replace("{vdd}", str(entry["vdd"]))
    return spice.run(deck, tmp_path, names), entry


FOOTER_ON = """
.include "{netlist}"
x1 slpb 0 0 vpb vpb vssv whips__zswn_4
vslpb slpb 0 {vdd}
vvpb vpb 0 {vdd}
vvssv vssv 0 0.05
xbare d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vd d 0 0.05
vg g 0 {vdd}
.control
set num_threads=1
op
let cell = 0.05 / (-i(vvssv))
let bare = 0.05 / (-i(vd))
echo cell_ohm = $&cell
echo bare_ohm = $&bare
.endc
.end
"""


def test_footer_on_resistance_against_hand_calculation(tmp_path):
    figures, _ = simulate(tmp_path, CORNER, FOOTER_ON.replace("{netlist}", str(extracted("whips__zswn_4"))),
                          ["cell_ohm", "bare_ohm"])
    # sheet resistance of the channel from a 1 um by 0.15 um device, then R = Rsq L / W
    per_square = figures["bare_ohm"] * 1.0 / 0.15
    channel = per_square * 0.15 / (4 * 0.45)
    # the extraction's 185 ohm per ndiff contact: eight on each side, VGND two in each outer
    # region and four in the middle one, VSSV four in each of the two regions between
    contacts = NDIFF_CONTACT_OHM / 8 + NDIFF_CONTACT_OHM / 8
    assert 0.75 < figures["cell_ohm"] / (channel + contacts) < 1.33


def test_footer_gate_capacitance_against_gate_area():
    block = liberty_cell(CORNER, "whips__zswn_4")
    measured = liberty_value(block, r'pin \("SLP_B"\) \{\s*capacitance : ([0-9.]+);') * 1e-12
    width, length = 4 * 0.45e-6, 0.15e-6
    hand = 3.9 * EPSILON_0 / TOXE * width * length + 2 * OVERLAP * width
    assert 0.7 < measured / hand < 1.4


SWITCH_OFF = """
.include "{netlist}"
x1 {ports} {cell}
{sources}
.control
set num_threads=1
op
let off = abs(i(vrail)) * 1e12
echo off_pa = $&off
ac lin 1 1meg 1meg
let cap = abs(imag(i(vrail))) / (2 * 3.14159265358979 * 1e6) * 1e12
echo cap_pf = $&cap
.endc
.end
"""

SWITCHES = {
    # cell: ports, sources with the switch off, rail held for op and swung for ac
    "whips__zswn_4": ("slpb 0 0 vpb vpb rail", "vslpb slpb 0 0\nvvpb vpb 0 {vdd}\nvrail rail 0 {level} ac 1"),
    "whips__zswp_4": ("slp rail 0 0 vpb vpb", "vslp slp 0 {vdd}\nvvpb vpb 0 {vdd}\nvrail rail 0 {level} ac 1"),
}


@pytest.mark.parametrize("cell", sorted(SWITCHES))
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_liberty_leakage_against_second_run(tmp_path, cell, corner):
    entry = spice.corner(ROOT, corner)
    ports, sources = SWITCHES[cell]
    level = entry["vdd"] if cell == "whips__zswn_4" else 0
    body = SWITCH_OFF.format(netlist=extracted(cell), ports=ports, cell=cell, sources=sources.replace("{level}", str(level)))
    figures, _ = simulate(tmp_path, corner, body, ["off_pa", "cap_pf"])
    block = liberty_cell(corner, cell)
    control = "SLP_B" if cell == "whips__zswn_4" else "SLP"
    off_when = f"!{control}" if cell == "whips__zswn_4" else control
    leakage = liberty_value(block, rf'value : ([0-9.]+);\s*when : "{re.escape(off_when)}";')
    # with the switch off nearly all the power is the off current across the full supply
    assert leakage == pytest.approx(figures["off_pa"] * 1e-12 * entry["vdd"] * 1e9, rel=0.05)


@pytest.mark.parametrize("cell", sorted(SWITCHES))
def test_liberty_rail_capacitance_against_small_signal(tmp_path, cell):
    entry = spice.corner(ROOT, CORNER)
    ports, sources = SWITCHES[cell]
    body = SWITCH_OFF.format(netlist=extracted(cell), ports=ports, cell=cell,
                             sources=sources.replace("{level}", str(entry["vdd"] / 2)))
    figures, _ = simulate(tmp_path, CORNER, body, ["off_pa", "cap_pf"])
    rail = "VSSV" if cell == "whips__zswn_4" else "VDDV"
    block = liberty_cell(CORNER, cell)
    measured = liberty_value(block, rf'pin \("{rail}"\) \{{\s*capacitance : ([0-9.]+);')
    assert 0.75 < measured / figures["cap_pf"] < 1.33
