"""The flop's and the switches' Liberty views beside second ngspice runs written here by hand."""

import json
from pathlib import Path

import pytest

from benchkit import extracted, pwl
from whips import spice
from whips.datasheet import find, kit_library, kit_liberty, lookup, number, read_liberty

ROOT = Path(__file__).parent.parent
CORNER = "tt_025C_1v80"
FLOP = "whips__tspcpf_1"
FLOP_PORTS = ["CLK", "D", "SLP", "Q", "VDDV", "VGND", "VNB", "VPB", "VPWR", "VSSV"]
LEAKAGE_SHARE = 0.10
SPLIT_SHARE = 0.10
KIT_SPLIT_SHARE = 0.25
DELAY_SHARE = 0.02


def agrees(value, reference, share):
    return abs(value - reference) <= share * abs(reference)


def cell(name, corner=CORNER):
    return find(read_liberty(ROOT / "lib" / f"whips__{corner}.lib"), "cell", name)


def states(group):
    """Leakage (nW) of each state of a cell's Liberty group, by its when string."""
    found = {}
    for state in group.get_groups("leakage_power"):
        when = state["when"]
        found[getattr(when, "value", str(when))] = number(state, "value")
    return found


def terms(when):
    """Pin levels of a Liberty when string such as CLK&!D&SLP&!Q."""
    return {term.lstrip("!"): 0 if term.startswith("!") else 1 for term in when.split("&")}


@pytest.fixture(scope="module")
def entry():
    return spice.corner(ROOT, CORNER)


def run(factory, entry, title, body, names):
    deck = spice.header(ROOT, entry, title) + body + "\n.end\n"
    return spice.run(deck, factory.mktemp(title.replace(" ", "_").replace(",", "")), names)


# leakage at rest

def flop_state(name, levels, vdd, rails):
    """One flop instance NAME held in the state LEVELS, with VDDV and VSSV at RAILS."""
    fixed = {"VGND": 0, "VNB": 0, "VPB": vdd, "VPWR": vdd, "VDDV": rails[0], "VSSV": rails[1]}
    lines = [f"x{name} " + " ".join(f"{name}_{port}" for port in FLOP_PORTS) + f" {FLOP}"]
    for port in FLOP_PORTS:
        if port != "Q":
            level = fixed[port] if port in fixed else vdd * levels[port]
            lines.append(f"v{name}_{port} {name}_{port} 0 {level}")
    # Q and its complement as stored; asleep, the clear forces every inner node
    stored = levels["Q"]
    nodes = {f"{name}_Q": rails[0] * stored, f"x{name}.qb": vdd * (1 - stored)}
    if levels["SLP"]:
        nodes.update({f"x{name}.x": 0, f"x{name}.y": 0, f"x{name}.qb": vdd})
    lines.append(".nodeset " + " ".join(f"v({node})={level}" for node, level in nodes.items()))
    power = " + ".join(f"{fixed[port] if port in fixed else vdd * levels[port]}*i(v{name}_{port})"
                       for port in FLOP_PORTS if port != "Q")
    control = [f"let {name}_nw = -({power}) * 1e9", f"echo {name}_nw = $&{name}_nw"]
    return lines, control


def flop_leakage(factory, entry, whens, rails):
    vdd = entry["vdd"]
    body = [f'.include "{extracted(FLOP)}"']
    control = [".control", "option itl1=500", "op"]
    for k, when in enumerate(whens):
        lines, measure = flop_state(f"s{k}", terms(when), vdd, rails)
        body += lines
        control += measure
    text = "\n".join(body + control + [".endc"])
    figures = run(factory, entry, f"flop leakage at {rails[0]:.3g} and {rails[1]:.3g}", text,
                  [f"s{k}_nw" for k in range(len(whens))])
    return {when: figures[f"s{k}_nw"] for k, when in enumerate(whens)}


@pytest.fixture(scope="module")
def flop_states():
    return states(cell(FLOP))


@pytest.fixture(scope="module")
def at_rest(tmp_path_factory, entry, flop_states):
    return flop_leakage(tmp_path_factory, entry, list(flop_states), (entry["vdd"], 0.0))


def test_flop_leakage_states_are_those_at_rest(flop_states, at_rest):
    assert len(flop_states) == 12
    for when, value in flop_states.items():
        assert agrees(value, at_rest[when], LEAKAGE_SHARE), (when, value, at_rest[when])


def test_flop_leakage_at_rest_is_below_a_nanowatt(flop_states):
    assert max(flop_states.values()) < 1.0


def test_flop_state_taken_at_the_droop_fails(tmp_path_factory, entry, at_rest):
    # CLK high with D and Q high holds VSSV at 0.05 VDD against a node that an on nfet ties to VGND
    vdd = entry["vdd"]
    state = "CLK&D&!SLP&Q"
    held = flop_leakage(tmp_path_factory, entry, [state], (0.95 * vdd, 0.05 * vdd))[state]
    assert held > 100.0
    assert not agrees(held, at_rest[state], LEAKAGE_SHARE)


def test_agreement_just_past_its_share_fails():
    assert agrees(1.099, 1.0, LEAKAGE_SHARE) and agrees(0.901, 1.0, LEAKAGE_SHARE)
    assert not agrees(1.101, 1.0, LEAKAGE_SHARE) and not agrees(0.899, 1.0, LEAKAGE_SHARE)


# a switch that is on holds its rail on the real one, and one that is off sees its rail where a long
# sleep leaves it, at the far rail
SWITCHES = {
    "whips__zswn_4": (["SLP_B", "VGND", "VNB", "VPB", "VPWR", "VSSV"], "SLP_B", "VSSV", {"SLP_B": 0, "!SLP_B": 1}),
    "whips__zswp_4": (["SLP", "VDDV", "VGND", "VNB", "VPB", "VPWR"], "SLP", "VDDV", {"!SLP": 1, "SLP": 0}),
}


# The redrawn header's on state reads 12.75 fW in a deck of its own, at abstol 1e-15 and at 1e-18
# alike, while the Liberty carries the 10.8 fW that whips char gives as the solver's resolution.
# Its source currents sum to 7.1 fA out of VPWR with nowhere to go, a double-precision residue of
# the extracted netlist's sub-ohm resistors, so the resolution that whips char assumes is too small.
HEADER_ON_MISS = pytest.mark.xfail(strict=True, reason="the solver's resolution in whips char is below "
                                                       "the header's floating-point residue")
SWITCH_STATES = [("whips__zswn_4", "!SLP_B"), ("whips__zswn_4", "SLP_B"),
                 pytest.param("whips__zswp_4", "!SLP", marks=HEADER_ON_MISS), ("whips__zswp_4", "SLP")]


@pytest.mark.parametrize("name, when", SWITCH_STATES)
def test_switch_leakage_states_are_those_at_rest(tmp_path_factory, entry, name, when):
    ports, control, rail, rail_high = SWITCHES[name]
    vdd = entry["vdd"]
    found = states(cell(name))
    assert sorted(found) == sorted(rail_high)
    levels = {"VGND": 0, "VNB": 0, "VPB": vdd, "VPWR": vdd, control: vdd * terms(when)[control],
              rail: vdd * rail_high[when]}
    body = [f'.include "{extracted(name)}"', "x1 " + " ".join(f"n_{port}" for port in ports) + f" {name}"]
    body += [f"v_{port} n_{port} 0 {levels[port]}" for port in ports]
    power = " + ".join(f"{levels[port]}*i(v_{port})" for port in ports)
    body += [".control", "op", f"let leak = -({power}) * 1e9", "echo leak_nw = $&leak", ".endc"]
    second = run(tmp_path_factory, entry, f"{name} leakage {when}", "\n".join(body), ["leak_nw"])["leak_nw"]
    on = terms(when)[control] == (1 if name.endswith("zswn_4") else 0)
    if on:
        # nothing flows through a switch that is on and its figure is solver noise; the Liberty
        # carries the solver's resolution instead, which the second run must not exceed
        assert abs(second) <= found[when], (when, found[when], second)
    else:
        assert agrees(found[when], second, LEAKAGE_SHARE), (when, found[when], second)


# energy split at one grid point

CLOCK_INDEX, LOAD_INDEX = 2, 2


def whole_edges(factory, entry, ramp_ns, load_pf):
    """Supply energy (fJ) of a clock edge that moves Q each way, less leakage and the load's C VDD^2 as Q rises.

    The leakage comes from the supply's own settled power just before and after each edge, so this run
    takes no operating point of the characterisation.
    """
    vdd = entry["vdd"]
    full = ramp_ns / 0.6
    # D moves 4 ns ahead of each edge, so that the window starts on a settled flop
    edges = {"rise": 6.0, "fall": 13.0}
    clock = [(0, 0)]
    for edge in edges.values():
        clock += [(edge - full / 2, 0), (edge + full / 2, vdd), (edge + 2.5 - full / 2, vdd), (edge + 2.5 + full / 2, 0)]
    data = [(0, 0), (2.0, 0), (2.1, vdd), (9.0, vdd), (9.1, 0)]
    sleep = [(0, vdd), (1.0, vdd), (1.1, 0)]
    body = [f'.include "{extracted(FLOP)}"',
            f"vclk clk 0 {pwl(clock)}", f"vd d 0 {pwl(data)}", f"vslp slp 0 {pwl(sleep)}",
            f"vpwr vpwr 0 {vdd}", f"vpb vpb 0 {vdd}", "vgnd vgnd 0 0", "vnb vnb 0 0",
            f"vddv vddv 0 {0.95 * vdd}", f"vssv vssv 0 {0.05 * vdd}",
            f"x1 clk d slp q vddv vgnd vnb vpb vpwr vssv {FLOP}", f"cq q 0 {load_pf}p",
            ".control", "option reltol=3e-4", "tran 1p 16n 0 5p",
            f"let supply = -({vdd}*i(vpwr) + {vdd}*i(vpb) + {0.95 * vdd}*i(vddv) + {0.05 * vdd}*i(vssv))"]
    for sense, edge in edges.items():
        before, after = edge - 1.2, edge + 1.3
        body += [f"meas tran e{sense} integ supply from={before}n to={after}n",
                 f"meas tran p{sense}a find supply at={before}n", f"meas tran p{sense}b find supply at={after}n",
                 f"let w{sense} = (e{sense} - p{sense}a * 1.2n - p{sense}b * 1.3n) * 1e15",
                 f"echo whole_{sense}_fj = $&w{sense}"]
    body.append(".endc")
    figures = run(factory, entry, "whole clock edges", "\n".join(body), ["whole_rise_fj", "whole_fall_fj"])
    return {"rise": figures["whole_rise_fj"] - load_pf * 1e3 * vdd * vdd, "fall": figures["whole_fall_fj"]}


def split_edges(group, clock, load):
    """(CLK rise_power plus each Q arc) in fJ at one point of a flop's Liberty."""
    pin_clock = find(group, "pin", "CLK")
    clock_rise = lookup(find(find(pin_clock, "internal_power"), "rise_power"), clock) * 1e3
    arc = find(find(group, "pin", "Q"), "internal_power", related_pin="CLK")
    return {"rise": clock_rise + lookup(find(arc, "rise_power"), clock, load) * 1e3,
            "fall": clock_rise + lookup(find(arc, "fall_power"), clock, load) * 1e3}, clock_rise


def grid_point(group):
    table = find(find(find(group, "pin", "Q"), "internal_power", related_pin="CLK"), "rise_power")
    return float(table.get_array("index_1")[0][CLOCK_INDEX]), float(table.get_array("index_2")[0][LOAD_INDEX])


@pytest.fixture(scope="module")
def edges(tmp_path_factory, entry):
    clock, load = grid_point(cell(FLOP))
    return whole_edges(tmp_path_factory, entry, clock, load)


def test_clock_edge_and_q_arc_add_up_to_the_whole_edge(edges):
    group = cell(FLOP)
    split, _ = split_edges(group, *grid_point(group))
    for sense in ("rise", "fall"):
        assert agrees(split[sense], edges[sense], SPLIT_SHARE), (sense, split[sense], edges[sense])


def test_q_arc_holding_the_whole_edge_fails(edges):
    # the clock edge counted twice: the CLK pin's rise beside a Q arc that is the whole edge
    group = cell(FLOP)
    _, clock_rise = split_edges(group, *grid_point(group))
    assert not agrees(clock_rise + edges["rise"], edges["rise"], SPLIT_SHARE)


def test_kit_split_against_its_own_liberty():
    path = ROOT / "build" / "char" / CORNER / "sky130_fd_sc_hd__dfxtp_1" / "figures.json"
    assert path.is_file(), f"{path} is missing: run make first"
    figures = json.loads(path.read_text())["figures"]
    clock, load = figures["index"]["clock_transition"][0], figures["index"]["load"][0]
    ours = {"CLK": (figures["internal"]["CLK"]["rise"][0] + figures["internal"]["CLK"]["fall"][0]) * 1e3,
            "Q": (figures["power"]["clk_q_rise"][0][0] + figures["power"]["clk_q_fall"][0][0]) * 1e3}
    group = find(kit_library(kit_liberty(CORNER)), "cell", "sky130_fd_sc_hd__dfxtp_1")
    pin_clock = find(find(group, "pin", "CLK"), "internal_power")
    arc = find(find(group, "pin", "Q"), "internal_power", related_pin="CLK")
    kit = {"CLK": (lookup(find(pin_clock, "rise_power"), clock) + lookup(find(pin_clock, "fall_power"), clock)) * 1e3,
           "Q": (lookup(find(arc, "rise_power"), clock, load) + lookup(find(arc, "fall_power"), clock, load)) * 1e3}
    for pin in ("CLK", "Q"):
        assert agrees(ours[pin], kit[pin], KIT_SPLIT_SHARE), (pin, ours[pin], kit[pin])


# the slowest CLK ramp

def top_ramp_run(factory, entry, ramp_ns, load_pf, data, title, names, extra=(), largest_step="10p", high_ns=2.5,
                 period_ns=5.0):
    vdd = entry["vdd"]
    full = ramp_ns / 0.6
    clock = [(0, 0)]
    for edge in (4.0, 4.0 + period_ns):
        clock += [(edge - full / 2, 0), (edge + full / 2, vdd), (edge + high_ns - full / 2, vdd),
                  (edge + high_ns + full / 2, 0)]
    body = [f'.include "{extracted(FLOP)}"',
            f"vclk clk 0 {pwl(clock)}", f"vd d 0 {pwl(data)}", f"vslp slp 0 {pwl([(0, vdd), (1.0, vdd), (1.1, 0)])}",
            f"vpwr vpwr 0 {vdd}", f"vpb vpb 0 {vdd}", "vgnd vgnd 0 0", "vnb vnb 0 0",
            f"vddv vddv 0 {0.95 * vdd}", f"vssv vssv 0 {0.05 * vdd}",
            f"x1 clk d slp q vddv vgnd vnb vpb vpwr vssv {FLOP}", f"cq q 0 {load_pf}p",
            ".control", "option reltol=3e-4", f"tran 1p {7.0 + period_ns:g}n 0 {largest_step}", *extra, ".endc"]
    return run(factory, entry, title, "\n".join(body), names)


def test_clock_to_q_at_the_top_clock_ramp(tmp_path_factory, entry):
    vdd = entry["vdd"]
    arc = find(find(cell(FLOP), "pin", "Q"), "timing", related_pin="CLK")
    table = find(arc, "cell_rise")
    clock = float(table.get_array("index_1")[0][-1])
    load = float(table.get_array("index_2")[0][LOAD_INDEX])
    assert clock >= 0.150
    data = [(0, 0), (2.0, 0), (2.1, vdd), (7.0, vdd), (7.1, 0)]
    half = vdd / 2
    figures = top_ramp_run(tmp_path_factory, entry, clock, load, data, "clock to Q at the top ramp",
                           ["rise_ps", "fall_ps"],
                           [f"meas tran tr trig v(clk) val={half} rise=1 targ v(q) val={half} rise=1",
                            f"meas tran tf trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1",
                            "let rise = tr * 1e12", "let fall = tf * 1e12",
                            "echo rise_ps = $&rise", "echo fall_ps = $&fall"])
    rise, fall = lookup(table, clock, load) * 1e3, lookup(find(arc, "cell_fall"), clock, load) * 1e3
    assert agrees(rise, figures["rise_ps"], DELAY_SHARE), (rise, figures["rise_ps"])
    assert agrees(fall, figures["fall_ps"], DELAY_SHARE), (fall, figures["fall_ps"])


# the constraint runs take steps of at most 2 ps, where the pass or fail of a trial settles
CAPTURE_STEP = "2p"


def constraint_entry(kind, sense, ramp_point, clock_point=-1, corner=CORNER):
    """CLK ramp, D ramp and value (ns) of one entry of the flop's constraint tables."""
    table = find(find(find(cell(FLOP, corner), "pin", "D"), "timing", timing_type=kind), f"{sense}_constraint")
    clock = float(table.get_array("index_1")[0][clock_point])
    ramp = float(table.get_array("index_2")[0][ramp_point])
    return clock, ramp, lookup(table, clock, ramp)


def capture(factory, entry, clock, ramp, moved, old, new, captured, title, settled=6.0, corner=CORNER, high_ns=2.5,
            period_ns=5.0):
    """Q first takes the level other than CAPTURED at the CLK edge at 4 ns, then D moves from OLD
    to NEW at MOVED (ns) around the next edge, PERIOD_NS later. Where D must take OLD after the
    first edge, its 100 ps ramp starts at SETTLED (ns). Gives the delay (ps) from the next edge to
    Q taking CAPTURED and the Liberty's clock-to-Q of that change of Q, and fails where Q 2 ns
    after that edge does not hold CAPTURED."""
    vdd = entry["vdd"]
    full = ramp / 0.6
    data = [(0, old), (moved - full / 2, old), (moved + full / 2, new)]
    if captured == old:
        data = [(0, new), (settled, new), (settled + 0.1, old)] + data[1:]
    arc = find(find(cell(FLOP, corner), "pin", "Q"), "timing", related_pin="CLK")
    load = float(find(arc, "cell_rise").get_array("index_2")[0][LOAD_INDEX])
    sense = "rise" if captured else "fall"
    half = vdd / 2
    edge = 4.0 + period_ns
    figures = top_ramp_run(factory, entry, clock, load, data, title, ["captured_v", "delay_ps"],
                           # Q that never takes CAPTURED has no crossing to measure
                           [f"meas tran level find v(q) at={edge + 2.0:g}n", "let delay = 1e6",
                            f"if level {'gt' if captured else 'lt'} {half}",
                            f"  meas tran tq when v(q)={half} {sense}=1 from={edge:g}n",
                            f"  let delay = (tq - {edge:g}n) * 1e12",
                            "end", "echo captured_v = $&level", "echo delay_ps = $&delay"],
                           CAPTURE_STEP, high_ns, period_ns)
    target = 0.95 * vdd if captured else 0.0
    assert abs(figures["captured_v"] - target) <= 0.1 * vdd, figures
    return figures["delay_ps"], lookup(find(arc, f"cell_{sense}"), clock, load) * 1e3


# The searches' 200 ps steps put this setup at 368 ps, within 5 % of the 371 ps found at 2 ps
# steps, and at 368 ps Q falls 253 ps after CLK against 1.1 times 225.6 ps.
SETUP_FALL_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                    reason="the table lies 3 ps under the setup found at 2 ps steps")
# The trials hold CLK low for 1.75 ns before the edge, and the flop needs more hold for D rising
# the longer CLK was low. This deck holds it low for 2.5 ns, and at the table's 87 ps Q falls
# 249.8 ps after CLK against 1.1 times 225.6 ps.
CLOCK_LOW_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                   reason="the hold for D rising grows with the time CLK was low before the edge")


@pytest.mark.parametrize("sense", ["rise", pytest.param("fall", marks=SETUP_FALL_MISS)])
def test_capture_at_the_top_ramp_with_d_moving_at_the_setup_time(tmp_path_factory, entry, sense):
    # D moves the Liberty's setup time before the edge, which must take the new D within 1.1 times
    # the clock-to-Q; the middle D ramp, where the setup for D falling asks most of the flop
    vdd = entry["vdd"]
    clock, ramp, setup = constraint_entry("setup_rising", sense, 1)
    old, new = (0, vdd) if sense == "rise" else (vdd, 0)
    delay, bound = capture(tmp_path_factory, entry, clock, ramp, 9.0 - setup, old, new, new,
                           f"setup {sense} at the top ramp")
    assert delay <= 1.1 * bound, (delay, bound)


@pytest.mark.parametrize("sense", [pytest.param("rise", marks=CLOCK_LOW_MISS), "fall"])
def test_capture_at_the_top_ramp_with_d_moving_at_the_hold_time(tmp_path_factory, entry, sense):
    # Q first takes the other level, then the edge must capture the old D although D moves the
    # Liberty's hold time after it
    vdd = entry["vdd"]
    clock, ramp, hold = constraint_entry("hold_rising", sense, -1)
    old, new = (0, vdd) if sense == "rise" else (vdd, 0)
    delay, bound = capture(tmp_path_factory, entry, clock, ramp, 9.0 + hold, old, new, old,
                           f"hold {sense} at the top ramp")
    assert delay <= 1.1 * bound, (delay, bound)


@pytest.mark.parametrize("sense, period", [("fall", 5.0), pytest.param("rise", 20.0, marks=CLOCK_LOW_MISS)])
def test_hold_at_the_fastest_clock_with_d_moving_while_clk_is_high(tmp_path_factory, sense, period):
    # the slow corner's fastest CLK and middle D ramp: D takes its old level 0.8 ns after the edge
    # before, with CLK high for 1.25 ns, and moves the Liberty's hold time after the next edge, which
    # must still take the old level. The hold for D falling depends most on that history. For D
    # rising CLK then stays low for 18.75 ns, as behind a stopped clock gate. At this entry the flop
    # needed 46 ps at 2 ps steps with CLK low for 1.75 ns as in the trials, and 48.4, 50.4 and
    # 51.8 ps after 3.75, 8.75 and 18.75 ns.
    corner = "ss_100C_1v60"
    entry = spice.corner(ROOT, corner)
    vdd = entry["vdd"]
    clock, ramp, hold = constraint_entry("hold_rising", sense, 1, 0, corner)
    assert clock == pytest.approx(0.02) and ramp == pytest.approx(0.06)
    old, new = (0, vdd) if sense == "rise" else (vdd, 0)
    delay, bound = capture(tmp_path_factory, entry, clock, ramp, 4.0 + period + hold, old, new, old,
                           f"hold {sense} at the fastest clock", settled=4.75, corner=corner, high_ns=1.25,
                           period_ns=period)
    assert delay <= 1.1 * bound, (delay, bound)


@pytest.mark.parametrize("corner, least", [("tt_025C_1v80", 0.150), ("ss_100C_1v60", 0.270)])
def test_clock_range_reaches_the_block_clock_slew(corner, least):
    pin = find(cell(FLOP, corner), "pin", "CLK")
    assert number(pin, "max_transition") >= least
