from pathlib import Path
import subprocess

import pytest

from whips.errors import WhipsError
from whips.timing import limit_records

ROOT = Path(__file__).parent.parent
LIMITS_TCL = ROOT / "blocks" / "zpipe" / "limits.tcl"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
LATCHES = [f"latch{index}/P" for index in range(4)]

NETLIST = """\
module pulse_load (CLK, EN, D, Q);
  input CLK, EN;
  input [3:0] D;
  output [3:0] Q;
  wire pulse;

  whips__pgen_1 pgen (.CLK(CLK), .EN(EN), .P(pulse));
  whips__plat_1 latch0 (.D(D[0]), .P(pulse), .Q(Q[0]));
  whips__plat_1 latch1 (.D(D[1]), .P(pulse), .Q(Q[1]));
  whips__plat_1 latch2 (.D(D[2]), .P(pulse), .Q(Q[2]));
  whips__plat_1 latch3 (.D(D[3]), .P(pulse), .Q(Q[3]));
endmodule
"""

# the rated load of one pgen_1: four plat_1 P pins and 5 fF of wire
CONSTRAINTS = """\
create_clock -name clk -period 4.0 [get_ports CLK]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_nets pulse]
set_propagated_clock [all_clocks]
"""

SCRIPT = """\
source {limits}
read_liberty {lib}
read_verilog {netlist}
link_design pulse_load
read_sdc {constraints}
foreach record [report_limits pulse_load] {{
  puts "limit [join $record]"
}}
"""


def tool(command, text):
    """Output of COMMAND; an exit that is not zero, an error or a warning fails the test."""
    run = subprocess.run(command, capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    # a net that set_load does not find is only a warning
    if run.returncode or any(line.startswith(("Error", "Warning")) for line in output.splitlines()):
        raise WhipsError("timing", f"{text} exited with {run.returncode}:\n{output}")
    return run.stdout


def run_sta(tmp_path, lib, constraints=CONSTRAINTS):
    (tmp_path / "pulse_load.v").write_text(NETLIST)
    (tmp_path / "pulse_load.sdc").write_text(constraints)
    script = tmp_path / "pulse_load.tcl"
    script.write_text(SCRIPT.format(limits=LIMITS_TCL, lib=lib, netlist=tmp_path / "pulse_load.v",
                                    constraints=tmp_path / "pulse_load.sdc"))
    return limit_records(tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], "sta"), "sta")


@pytest.mark.parametrize("corner", CORNERS)
def test_pgen_drives_four_latches_and_a_wire(tmp_path, corner):
    found = run_sta(tmp_path, ROOT / "lib" / f"whips__{corner}.lib")
    pins = {kind: {entry.pin: entry for entry in entries} for kind, entries in found.items()}
    assert "pgen/P" in pins["max_capacitance"] and set(LATCHES) <= set(pins["max_transition"])
    over = [f"{kind} {entry.pin}: {entry.value:.4f} against {entry.limit:.4f} (slack {entry.slack:.4f})"
            for kind, entries in found.items() for entry in entries if entry.slack < 0]
    assert not over, f"{corner}:\n" + "\n".join(over)


def test_sta_error_fails(tmp_path):
    with pytest.raises(WhipsError, match="cannot read file"):
        run_sta(tmp_path, tmp_path / "whips__tt_025C_1v80.lib")


def test_sta_warning_fails(tmp_path):
    with pytest.raises(WhipsError, match="net 'nopulse' not found"):
        run_sta(tmp_path, ROOT / "lib" / "whips__tt_025C_1v80.lib", CONSTRAINTS.replace("pulse]", "nopulse]"))


# the block's reader of report_check_types, in plain Tcl

SAMPLE = """\
max slew

Pin latch0/P ^
max slew    0.1000
slew        0.1038
------------------
Slack      -0.0038 (VIOLATED)
Pin pgen/CLK ^
max slew    0.2700
slew        0.0500
------------------
Slack       0.2200 (MET)

max capacitance

Pin pgen/P ^
max capacitance    0.0180
capacitance        0.0223
-------------------------
Slack             -0.0043 (VIOLATED)

"""


def records(tmp_path, text):
    (tmp_path / "report.txt").write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"source {LIMITS_TCL}\n"
                      f"set text [read [open {tmp_path / 'report.txt'}]]\n"
                      "foreach record [limit_records $text sample] {\n"
                      '  puts "limit [join $record]"\n'
                      "}\n")
    return tool(["tclsh", str(script)], "tclsh")


def test_reader_takes_every_pin(tmp_path):
    found = limit_records(records(tmp_path, SAMPLE))
    assert [(entry.pin, entry.value, entry.limit, entry.slack) for entry in found["max_transition"]] == [
        ("latch0/P", 0.1038, 0.1, -0.0038), ("pgen/CLK", 0.05, 0.27, 0.22)]
    assert [(entry.pin, entry.value, entry.limit, entry.slack) for entry in found["max_capacitance"]] == [
        ("pgen/P", 0.0223, 0.018, -0.0043)]


@pytest.mark.parametrize("old, new, message", [
    ("slew        0.0500", "slew        0.0500 ns", "cannot read 'slew        0.0500 ns'"),
    ("max capacitance    0.0180", "max capacitance    n/a", "'n/a' at pgen/P"),
    ("max capacitance    0.0180", "max capacitance", "cannot read 'max capacitance'"),
    ("Slack       0.2200 (MET)", "Slack       0.2200", "cannot read 'Slack       0.2200'"),
    ("Pin pgen/CLK ^", "Pin pgen/P ^\nWarning: something", "cannot read 'Warning: something'"),
    ("max capacitance\n\nPin pgen/P", "max slew\n\nPin pgen/P", "section 'max slew' of report_check_types appears twice"),
])
def test_reader_refuses_a_garbled_report(tmp_path, old, new, message):
    assert SAMPLE.count(old) == 1
    with pytest.raises(WhipsError, match=message.replace("(", r"\(").replace(")", r"\)")):
        records(tmp_path, SAMPLE.replace(old, new))


def test_a_pin_twice_fails(tmp_path):
    with pytest.raises(WhipsError, match="the max_transition limit of latch0/P is given twice"):
        limit_records(records(tmp_path, SAMPLE.replace("Pin pgen/CLK ^", "Pin latch0/P ^")))


def test_reader_refuses_a_missing_section(tmp_path):
    with pytest.raises(WhipsError, match="no max_capacitance check"):
        records(tmp_path, SAMPLE.split("max capacitance\n")[0])
    with pytest.raises(WhipsError, match="no max_transition check"):
        records(tmp_path, "")


def test_reader_refuses_a_cut_off_report(tmp_path):
    with pytest.raises(WhipsError, match="stops inside the check of pgen/P"):
        records(tmp_path, SAMPLE.split("-------------------------")[0])


@pytest.mark.parametrize("text, message", [
    ("limit max_transition latch0/P 0.1 0.1 0.0\n", "no max_capacitance limits"),
    ("limit max_transition latch0/P 0.1 0.1\nlimit max_capacitance pgen/P 0.02 0.02 0.0\n", "cannot read"),
    ("Warning: x\nlimit max_transition latch0/P 0.1 0.1 0.0\nlimit max_capacitance pgen/P 0.02 0.02 0.0\n",
     "cannot read 'Warning: x'"),
])
def test_records_that_do_not_read_fail(text, message):
    with pytest.raises(WhipsError, match=message):
        limit_records(text)
