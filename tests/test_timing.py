from pathlib import Path

import pytest

from whips.errors import WhipsError
from whips.timing import check, judge, main, read

CASES = Path(__file__).parent / "cases" / "timing"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]


def report(name="zpipe.rpt"):
    return (CASES / name).read_text()


def reversed_records(text, record):
    """The same report with the lines of RECORD in each corner in the opposite order."""
    out, group = [], []
    for line in text.splitlines():
        if line.startswith(record + " "):
            group.append(line)
            continue
        out += group[::-1] + [line]
        group = []
    return "\n".join(out + group[::-1]) + "\n"


def replaced(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def problems(text):
    return judge(read(text), CORNERS)


# reading

def test_both_corners_pass():
    corners = read(report())
    assert sorted(corners) == sorted(CORNERS)
    assert problems(report()) == []


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_slack_in_either_order(order):
    text = report()
    if order == "reversed":
        text = reversed_records(reversed_records(text, "setup"), "hold")
    corners = read(text)
    assert corners["tt_025C_1v80"].worst("setup") == (2.5013, "OUT[2]")
    assert corners["tt_025C_1v80"].worst("hold") == (0.4166, "latch1/D")
    assert corners["ss_100C_1v60"].worst("setup") == (2.1289, "OUT[2]")
    assert corners["ss_100C_1v60"].worst("hold") == (0.2235, "pgen1/EN")


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_clock_pin_in_either_order(order):
    text = report()
    if order == "reversed":
        text = reversed_records(text, "clock_pin")
    corners = read(text)
    assert corners["tt_025C_1v80"].worst_clock_pin().pin == "latch0/P"
    # The least margin is latch0/P under its own 0.15 ns, not flop2/CLK with the largest slew.
    worst = corners["ss_100C_1v60"].worst_clock_pin()
    assert (worst.pin, worst.slew, worst.limit) == ("latch0/P", 0.1444, 0.15)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_limit_in_either_order(order):
    text = report()
    if order == "reversed":
        text = reversed_records(text, "limit")
    corners = read(text)
    assert corners["tt_025C_1v80"].worst_limit("max_transition").pin == "latch0/P"
    assert corners["tt_025C_1v80"].worst_limit("max_capacitance").pin == "pgen0/P"
    # The least slack is not at the pin with the largest value, which has a larger limit.
    worst = corners["ss_100C_1v60"].worst_limit("max_transition")
    assert (worst.pin, worst.value, worst.limit, worst.slack) == ("latch0/P", 0.1444, 0.15, 0.0056)
    worst = corners["ss_100C_1v60"].worst_limit("max_capacitance")
    assert (worst.pin, worst.value, worst.limit, worst.slack) == ("pgen0/P", 0.0172, 0.018, 0.0008)


# limits, each just met and just past

@pytest.mark.parametrize("old, met, past", [
    ("setup 2.1289 OUT[2]", "setup 0.0000 OUT[2]", "setup -0.0001 OUT[2]"),
    ("hold 0.2235 pgen1/EN", "hold 0.0000 pgen1/EN", "hold -0.0001 pgen1/EN"),
    ("flop2/CLK whips__tspcpf_1 0.1511 0.2700", "flop2/CLK whips__tspcpf_1 0.2700 0.2700",
     "flop2/CLK whips__tspcpf_1 0.2701 0.2700"),
    ("max_transition latch0/P 0.1444 0.1500 0.0056", "max_transition latch0/P 0.1500 0.1500 0.0000",
     "max_transition latch0/P 0.1501 0.1500 -0.0001"),
    ("max_capacitance pgen0/P 0.0172 0.0180 0.0008", "max_capacitance pgen0/P 0.0180 0.0180 0.0000",
     "max_capacitance pgen0/P 0.0181 0.0180 -0.0001"),
])
def test_limit_just_past(old, met, past):
    assert problems(replaced(report(), old, met)) == []
    found = problems(replaced(report(), old, past))
    assert len(found) == 1 and found[0].startswith("ss_100C_1v60: ")


@pytest.mark.parametrize("old, new, problem", [
    ("limit max_transition flop0/CLK 0.0930 0.2700 0.1770", "limit max_transition flop0/CLK 0.2710 0.2700 -0.0010",
     "max_transition 0.2710 ns at flop0/CLK, over its limit of 0.2700 ns (slack -0.0010 ns)"),
    ("limit max_capacitance flop0/Q 0.0031 0.0200 0.0169", "limit max_capacitance flop0/Q 0.0227 0.0200 -0.0027",
     "max_capacitance 0.0227 pF at flop0/Q, over its limit of 0.0200 pF (slack -0.0027 pF)"),
])
def test_pin_over_its_limit_is_named(old, new, problem):
    assert problems(replaced(report(), old, new)) == [f"tt_025C_1v80: {problem}"]


def test_every_pin_over_its_limit_is_named():
    text = replaced(report(), "pgen0/P 0.0165 0.0180 0.0015", "pgen0/P 0.0227 0.0180 -0.0047")
    text = replaced(text, "latch0/P 0.1444 0.1500 0.0056", "latch0/P 0.1538 0.1500 -0.0038")
    text = replaced(text, "flop2/CLK 0.1511 0.2700 0.1189", "flop2/CLK 0.2712 0.2700 -0.0012")
    assert problems(text) == [
        "tt_025C_1v80: max_capacitance 0.0227 pF at pgen0/P, over its limit of 0.0180 pF (slack -0.0047 pF)",
        "ss_100C_1v60: max_transition 0.2712 ns at flop2/CLK, over its limit of 0.2700 ns (slack -0.0012 ns)",
        "ss_100C_1v60: max_transition 0.1538 ns at latch0/P, over its limit of 0.1500 ns (slack -0.0038 ns)",
    ]


@pytest.mark.parametrize("kind", ["max_transition", "max_capacitance"])
def test_one_violation_fails(kind):
    text = report().replace(f"violations {kind} 0", f"violations {kind} 1", 1)
    assert problems(text) == [f"tt_025C_1v80: 1 {kind} violations"]


def test_buffer_on_a_pulse_net_fails():
    text = replaced(report(), "pulse_net pulse1 pgen1/P 1 0\nend ss", "pulse_net pulse1 pgen1/P 1 1\nend ss")
    assert problems(text) == ["ss_100C_1v60: pulse net pulse1 from pgen1/P has 1 pins besides latch P pins"]


def test_pulse_net_without_latch_fails():
    text = replaced(report(), "pulse_net pulse1 pgen1/P 1 0\nend tt", "pulse_net pulse1 pgen1/P 0 0\nend tt")
    assert problems(text) == ["tt_025C_1v80: pulse net pulse1 from pgen1/P reaches no latch"]


# missing and garbled input

def test_missing_corner_fails():
    with pytest.raises(WhipsError, match="no corner ss_100C_1v60 in the report"):
        problems(report("tt_only.rpt"))


def test_garbled_line_fails():
    with pytest.raises(WhipsError, match=r"line 34: cannot read 'clock_pin latch0/P"):
        read(report("garbled.rpt"))


@pytest.mark.parametrize("old, new, message", [
    ("setup 3.0007 flop2/SLP", "setup n/a flop2/SLP", "'n/a' is not a number"),
    ("hold 0.7864 flop0/SLP", "hold nan flop0/SLP", "'nan' is not a finite number"),
    ("violations max_capacitance 0\nclock_pin flop2", "violations max_capacitance 0.5\nclock_pin flop2",
     "'0.5' is not a number"),
    ("violations max_transition 0\nviolations max_capacitance 0\nclock_pin flop2",
     "violations max_transition 0\nviolations max_transition 0\nclock_pin flop2", "given twice"),
    ("end ss_100C_1v60", "end tt_025C_1v80", "cannot read 'end tt_025C_1v80'"),
    ("limit max_capacitance pgen0/P 0.0172 0.0180 0.0008", "limit max_capacitance pgen0/P 0.0172 0.0180",
     "cannot read 'limit max_capacitance pgen0/P 0.0172 0.0180'"),
    ("limit max_transition latch0/P 0.1444 0.1500 0.0056", "limit max_slew latch0/P 0.1444 0.1500 0.0056",
     "cannot read 'limit max_slew latch0/P"),
    ("max_transition latch0/P 0.1444 0.1500 0.0056", "max_transition latch0/P 0.1444 0.1500 (MET)",
     r"'\(MET\)' is not a number"),
    ("max_capacitance pgen0/P 0.0172 0.0180 0.0008", "max_capacitance pgen0/P 0.0172 0.0180 0.0008 pF",
     "cannot read 'limit max_capacitance pgen0/P 0.0172 0.0180 0.0008 pF'"),
    ("max_capacitance flop2/Q 0.0185 0.0200", "max_capacitance pgen0/P 0.0185 0.0200",
     "the max_capacitance limit of pgen0/P is given twice"),
])
def test_bad_record_fails(old, new, message):
    with pytest.raises(WhipsError, match=message):
        read(replaced(report(), old, new))


def test_cut_off_report_fails():
    text = report().split("end ss_100C_1v60")[0]
    with pytest.raises(WhipsError, match="corner ss_100C_1v60 has no end line"):
        read(text)


@pytest.mark.parametrize("record, section", [
    ("setup", "setup"), ("hold", "hold"), ("clock_pin", "clock pins"), ("pulse_net", "pulse nets"),
    ("violations max_transition", "max_transition violations"),
    ("limit max_transition", "max_transition limits"), ("limit max_capacitance", "max_capacitance limits"),
    ("limit", "max_transition limits, max_capacitance limits"),
])
def test_missing_section_fails(record, section):
    text = "\n".join(line for line in report("tt_only.rpt").splitlines() if not line.startswith(record + " "))
    with pytest.raises(WhipsError, match=f"corner tt_025C_1v80 has no {section}"):
        read(text)


def test_line_outside_a_corner_fails():
    with pytest.raises(WhipsError, match="stands outside a corner"):
        read("setup 1.0000 OUT[0]\n" + report())


def test_repeated_corner_fails():
    with pytest.raises(WhipsError, match="appears twice"):
        read(report("tt_only.rpt") * 2)


def test_missing_report_fails(tmp_path):
    with pytest.raises(WhipsError, match="no report"):
        check(tmp_path / "zpipe_timing.rpt", CORNERS)


# command line

def test_main_prints_the_worst_of_each_corner(capsys):
    assert main([str(CASES / "zpipe.rpt"), "--corners", *CORNERS]) == 0
    out = capsys.readouterr().out
    assert "| ss_100C_1v60 | 2.1289 at OUT[2] | 0.2235 at pgen1/EN | 0.0056 at latch0/P, 0.1444 of 0.1500 |" in out
    assert "| ss_100C_1v60 | 0.0056 at latch0/P, 0.1444 of 0.1500 | 0.0008 at pgen0/P, 0.0172 of 0.0180 |" in out


def test_main_fails_on_a_violation(tmp_path, capsys):
    path = tmp_path / "zpipe_timing.rpt"
    path.write_text(replaced(report(), "hold 0.4166 latch1/D", "hold -0.0100 latch1/D"))
    assert main([str(path), "--corners", *CORNERS]) == 1
    assert "tt_025C_1v80: hold slack -0.0100 ns at latch1/D" in capsys.readouterr().err


def test_main_names_a_pin_over_its_limit(tmp_path, capsys):
    path = tmp_path / "zpipe_timing.rpt"
    path.write_text(replaced(report(), "pgen0/P 0.0172 0.0180 0.0008", "pgen0/P 0.0223 0.0180 -0.0043"))
    assert main([str(path), "--corners", *CORNERS]) == 1
    assert ("ss_100C_1v60: max_capacitance 0.0223 pF at pgen0/P, over its limit of 0.0180 pF "
            "(slack -0.0043 pF)") in capsys.readouterr().err
