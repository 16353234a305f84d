from pathlib import Path

import pytest

from whips.cdl import read_subckt
from whips.errors import WhipsError

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def test_reads_switch_cells():
    footer = read_subckt(CELLS / "whips__zswn_4" / "whips__zswn_4.cdl", "whips__zswn_4")
    assert footer.ports == ["SLP_B", "VGND", "VNB", "VPB", "VPWR", "VSSV"]
    (device,) = footer.devices
    assert (device.drain, device.gate, device.source, device.body) == ("VSSV", "SLP_B", "VGND", "VNB")
    assert device.magic_type == "nfetlvt" and device.w == 1.8 and device.l == 0.15


def test_garbled_line_names_its_line():
    with pytest.raises(WhipsError) as error:
        read_subckt(CASES / "garbled.cdl", "garbled")
    assert "garbled.cdl:3" in str(error.value)
    assert "XM1" in str(error.value)


def test_missing_subcircuit_is_named():
    with pytest.raises(WhipsError) as error:
        read_subckt(CASES / "chain_lone.cdl", "nosuchcell")
    assert "no subcircuit named nosuchcell" in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WhipsError):
        read_subckt(tmp_path / "none.cdl", "none")


@pytest.mark.parametrize("line, word", [
    ("XM1 Y A VGND VNB nokit_nfet w=1 l=0.15", "unknown device model"),
    ("XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1", "no l="),
    ("XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1x l=0.15", "bad size"),
    ("XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2", "unsupported parameter"),
    ("R1 Y A 100", "cannot read line"),
])
def test_bad_device_lines(tmp_path, line, word):
    path = tmp_path / "bad.cdl"
    path.write_text(f".SUBCKT bad A Y VGND VNB VPB VPWR\n{line}\n.ENDS\n")
    with pytest.raises(WhipsError) as error:
        read_subckt(path, "bad")
    assert word in str(error.value) and "bad.cdl:2" in str(error.value)
