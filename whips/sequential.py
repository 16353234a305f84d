"""Characterisation of flip-flops on their extracted netlists, one ngspice session per cell and corner."""

from dataclasses import dataclass, field
import itertools
from pathlib import Path
import re

from whips import nutmeg, spice
from whips.errors import WhipsError

# rated droop of the virtual rails, as signoff's bias holds them
RAIL_SHARE = {"VDDV": 0.95, "VSSV": 0.05}
SUPPLY_SHARE = {"VPWR": 1.0, "VPB": 1.0, "VGND": 0.0, "VNB": 0.0}
# an awake block at rest, where the switches carry only leakage and the rails sit on the real ones
REST_SHARE = {"VDDV": 1.0, "VSSV": 0.0}
SOLVER = "klu method=gear trtol=0.15"
# Delays and searches both need a tighter relative tolerance than the default 1e-3, at which a
# 31 ps slew came out 8 % slow against a run at 2 ps steps. A search trial near its boundary
# is as sensitive: at trtol 1 its Q crossed early and constraints came out up to 45 ps short.
TRANSIENT_OPTIONS = "reltol=3e-4 trtol=0.15"
PRINT_STEP = "10p"
LARGEST_STEP = "200p"
# search reach either side of the start (ps): from a known start, then wide
NEAR_REACH_PS = 31
WIDE_REACH_PS = 1023
# a history that fails at another one's result is searched from just above it, with a short
# round first because the two seldom lie more than a few picoseconds apart
LATER_REACH_PS = 7
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")
PULSES = ("pulse_high", "pulse_low")
LATCH_ARCS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_high")
CLEAR_STATES = ("clear_c1d1", "clear_c1d0", "clear_c0d1", "clear_c0d0")
# a pulse is never narrower than its own ramp
PULSE_WIDTH = ["let width = x * 1e-12", "if width lt cr + 1e-12", "  let width = cr + 1e-12", "end"]


@dataclass
class Flop:
    name: str
    ports: list
    netlist: Path
    clock: str
    data: str
    output: str
    clear: str = None
    storage: dict = field(default_factory=dict)
    cleared: dict = field(default_factory=dict)
    clock_transition: list = field(default_factory=list)
    input_transition: list = field(default_factory=list)
    load: list = field(default_factory=list)
    constraint_points: list = field(default_factory=list)
    constraint_load: int = 0
    slot_ns: float = 2.0
    guess_ps: dict = field(default_factory=dict)
    kind: str = "flop"


def _increasing(cell, name, values):
    if not isinstance(values, list) or not values or not all(isinstance(v, (int, float)) for v in values):
        raise WhipsError("char", f"{cell}: [char] {name} must be a list of numbers")
    if any(v <= 0 for v in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise WhipsError("char", f"{cell}: [char] {name} must be positive and increasing")
    return [float(v) for v in values]


def _guesses(cell, arc, value, count):
    """A search's first guesses (ps): one for the first point, or one for the first column of each
    CLK point."""
    values = value if isinstance(value, list) else [value]
    if not 0 < len(values) <= count or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
        raise WhipsError("char", f"{cell}: guess_ps {arc} must be a number or up to {count} numbers")
    return [float(v) for v in values]


def flop_from(cell, ports, data, netlist):
    """The flop or latch bench of CELL from its TOML DATA, checked."""
    if data.get("cell", {}).get("kind") == "latch":
        latch = data.get("latch")
        if not isinstance(latch, dict) or not {"enable", "data_in"} <= set(latch):
            raise WhipsError("char", f"{cell}: no [latch] table with enable and data_in")
        ff, kind = {"clocked_on": latch["enable"], "next_state": latch["data_in"]}, "latch"
    else:
        ff, kind = data.get("ff"), "flop"
    if not isinstance(ff, dict) or not {"clocked_on", "next_state"} <= set(ff):
        raise WhipsError("char", f"{cell}: no [ff] table with clocked_on and next_state")
    outputs = [pin for pin, entry in data.get("pins", {}).items() if entry.get("direction") == "output"]
    if len(outputs) != 1:
        raise WhipsError("char", f"{cell}: a flop needs exactly one output pin, not {outputs}")
    char = data.get("char", {})
    missing = [key for key in ("clock_transition_ns", "input_transition_ns", "load_pf", "constraint_points",
                               "constraint_load_pf", "slot_ns") if key not in char]
    if missing:
        raise WhipsError("char", f"{cell}: [char] lacks {', '.join(missing)}")
    flop = Flop(cell, list(ports), Path(netlist), ff["clocked_on"], ff["next_state"], outputs[0], ff.get("clear"),
                kind=kind)
    for pin in filter(None, (flop.clock, flop.data, flop.clear)):
        if pin not in flop.ports:
            raise WhipsError("char", f"{cell}: [ff] names {pin}, which is not a port")
    flop.clock_transition = _increasing(cell, "clock_transition_ns", char["clock_transition_ns"])
    flop.input_transition = _increasing(cell, "input_transition_ns", char["input_transition_ns"])
    flop.load = _increasing(cell, "load_pf", char["load_pf"])
    if len(flop.clock_transition) != len(flop.input_transition):
        raise WhipsError("char", f"{cell}: clock_transition_ns and input_transition_ns need as many points")
    points = char["constraint_points"]
    if (not isinstance(points, list) or not points or sorted(set(points)) != points
            or not all(isinstance(p, int) and 0 <= p < len(flop.clock_transition) for p in points)):
        raise WhipsError("char", f"{cell}: constraint_points must be increasing indices of the transitions")
    flop.constraint_points = points
    if char["constraint_load_pf"] not in char["load_pf"]:
        raise WhipsError("char", f"{cell}: constraint_load_pf must be one of load_pf")
    flop.constraint_load = char["load_pf"].index(char["constraint_load_pf"])
    flop.slot_ns = float(char["slot_ns"])
    guesses = char.get("guess_ps", {})
    if not isinstance(guesses, dict) or not all(isinstance(table, dict) for table in guesses.values()):
        raise WhipsError("char", f"{cell}: [char] guess_ps must hold one table of guesses per corner")
    flop.guess_ps = {corner: {arc: _guesses(cell, arc, value, len(points)) for arc, value in table.items()}
                     for corner, table in guesses.items()}
    ramps = max(flop.clock_transition + flop.input_transition) / 0.6
    if ramps > 0.4 * flop.slot_ns:
        raise WhipsError("char", f"{cell}: slot_ns {flop.slot_ns} is too short for a {ramps:.3g} ns ramp")
    flop.storage = dict(data.get("char", {}).get("storage", {}))
    if flop.clear:
        flop.cleared = dict(data.get("sleep", {}).get("nodes", {}))
    return flop


def levels(flop, vdd, rest=False):
    """DC level of every port that is not a signal input or output, at the rated droop or at REST."""
    result = {}
    for port in flop.ports:
        if port in SUPPLY_SHARE:
            result[port] = SUPPLY_SHARE[port] * vdd
        elif port in RAIL_SHARE:
            result[port] = (REST_SHARE if rest else RAIL_SHARE)[port] * vdd
    return result


# leakage

def states(flop):
    """(when, inputs, stored value) of every leakage state."""
    inputs = [flop.clock, flop.data] + ([flop.clear] if flop.clear else [])
    found = []
    for values in itertools.product((0, 1), repeat=len(inputs) + 1):
        given = dict(zip(inputs, values[:-1]))
        stored = values[-1]
        if flop.clear and given[flop.clear] and stored:
            continue
        if flop.kind == "latch" and given[flop.clock] and stored != given[flop.data]:
            continue
        terms = [("" if given[pin] else "!") + pin for pin in inputs] + [("" if stored else "!") + flop.output]
        found.append(("&".join(terms), given, stored))
    return found


def _node_level(expression, stored, vdd):
    value = {"IQ": stored, "!IQ": 1 - stored, "0": 0, "1": 1}.get(str(expression))
    if value is None:
        raise WhipsError("char", f"unknown storage level {expression!r}")
    return vdd if value else 0.0


# Each state is solved twice, each set in a circuit of its own: at rest for the Liberty's leakage
# groups, and at the rated droop for the energy windows, which take the leakage of their own bias
# and state off. Both sets in one circuit left Newton's start and fell back on gmin stepping,
# which lost the nodesets and settled several flops in the other state.
LEAKAGE_SETS = (("s", "leakage", True), ("b", "bias_leakage", False))
LEAKAGE_FILE = "droop.sp"
# Newton iterations of a leakage operating point; twelve flops in one circuit needed 140 once
# the flop was redrawn for pin access, against ngspice's default of 100, and fell back on
# gmin stepping, which the session refuses
LEAKAGE_ITERATIONS = 500


def leakage_deck(flop, entry, root, title, prefix, rest):
    vdd = float(entry["vdd"])
    lines = [spice.header(root, entry, title), f'.include "{flop.netlist.resolve()}"', ""]
    fixed = levels(flop, vdd, rest)
    high = fixed.get("VDDV", vdd)
    for k, (when, given, stored) in enumerate(states(flop)):
        name = f"{prefix}{k}"
        lines.append(f"* {when}")
        lines.append(f"x{name} " + " ".join(f"{name}_{port.lower()}" for port in flop.ports) + f" {flop.name}")
        for port in flop.ports:
            if port == flop.output:
                continue
            level = fixed[port] if port in fixed else vdd * given[port]
            lines.append(f"v{name}_{port.lower()} {name}_{port.lower()} 0 {level:.6g}")
        sets = {f"{name}_{flop.output.lower()}": high if stored else 0.0}
        nodes = flop.cleared if flop.clear and given[flop.clear] else flop.storage
        for node, expression in nodes.items():
            net = f"{name}_{node.lower()}" if node == flop.output else f"x{name}.{node.lower()}"
            sets[net] = _node_level(expression, stored, vdd)
        lines.append(".nodeset " + " ".join(f"v({net})={level:.6g}" for net, level in sets.items()))
    return "\n".join(lines) + "\n"


def leakage_control(flop, entry, prefix, measure, rest):
    """The operating point of one set; the droop's power (W) of each state stays in biasleak."""
    vdd = float(entry["vdd"])
    fixed = levels(flop, vdd, rest)
    lines = [f"option itl1={LEAKAGE_ITERATIONS}", "op"]
    for k, (when, given, stored) in enumerate(states(flop)):
        lines += state_power(flop, fixed, vdd, f"{prefix}{k}", given, measure, k)
        if not rest:
            lines.append(f"let biasleak[{k}] = power")
    return lines + ["destroy all"]


def state_power(flop, fixed, vdd, name, given, measure, k):
    """Lines that print the power of copy NAME held in GIVEN, and its output level."""
    terms = []
    for port in flop.ports:
        if port == flop.output:
            continue
        level = fixed[port] if port in fixed else vdd * given[port]
        if level:
            terms.append(f"{level:.6g}*i(v{name}_{port.lower()})")
    return [f"let power = -({' + '.join(terms)})", "let leak = power * 1e9",
            f"let held = v({name}_{flop.output.lower()})",
            f'echo "@m {measure} {k} 0 $&leak"', f'echo "@m {measure}_q {k} 0 $&held"']


def check_leakage_log(name, log):
    """A leakage operating point that left Newton's start for stepping can have lost its nodesets."""
    leakage = log.split("\n@p ", 1)[0]
    if re.search(r"gmin stepping|source stepping", leakage, re.I):
        raise WhipsError("char", f"{name}: a leakage operating point left Newton's start for stepping, "
                                 "which can lose its nodesets")


def state_index(flop):
    """Position in states() of each (input levels, stored value)."""
    inputs = [flop.clock, flop.data] + ([flop.clear] if flop.clear else [])
    return {(tuple(given[pin] for pin in inputs), stored): k for k, (_, given, stored) in enumerate(states(flop))}


def window_states(flop, events, initial):
    """State before and after each event, as positions in states()."""
    inputs = [flop.clock, flop.data] + ([flop.clear] if flop.clear else [])
    index = state_index(flop)
    stored = expected_output(flop, events, initial)
    now = dict(initial)
    before_value = 0
    found = []
    for k, event in enumerate(events):
        before = index[tuple(now[pin] for pin in inputs), before_value]
        now[event.pin] = event.level
        found.append((before, index[tuple(now[pin] for pin in inputs), stored[k]]))
        before_value = stored[k]
    return found


# transients

@dataclass
class Event:
    pin: str
    level: int
    time: str            # nutmeg expression of the 50 % point (s)
    tag: str = ""


def _ramp(flop, pin):
    return "cr" if pin == flop.clock else "ir"


def stimulus(flop, events, initial, prefix="e"):
    """Lines that set every input's PWL from EVENTS, each ramp centred on its time."""
    vdd_text = "$&vdd"
    lines = []
    for pin in [flop.clock, flop.data] + ([flop.clear] if flop.clear else []):
        own = [event for event in events if event.pin == pin]
        level = initial[pin]
        points = ["0", vdd_text if level else "0"]
        for k, event in enumerate(own):
            name = f"{prefix}{pin.lower()}{k}"
            lines += [f"let {name}a = {event.time} - {_ramp(flop, pin)} / 2",
                      f"let {name}b = {event.time} + {_ramp(flop, pin)} / 2"]
            points += [f"$&{name}a", vdd_text if level else "0", f"$&{name}b", vdd_text if event.level else "0"]
            level = event.level
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(points)} ]")
    return lines


def latch_events(flop):
    """The latch's delay and energy sequence: enable to Q both ways, D to Q while transparent, and
    every edge of the enable and of D that leaves Q as it was."""
    enable, data = flop.clock, flop.data
    initial = {enable: 0, data: 0}
    steps = [(enable, 1, "prime_rise"), (enable, 0, "prime_fall"), (data, 1, "d_rise_clk0"),
             (enable, 1, "clk_q_rise"), (enable, 0, "clk_fall_q1"), (data, 0, "d_fall_clk0"),
             (enable, 1, "clk_q_fall"), (enable, 0, "clk_fall_q0"), (enable, 1, "clk_rise_q0"),
             (data, 1, "d_q_rise"), (data, 0, "d_q_fall"), (enable, 0, "clk_fall_d0"), (data, 1, ""),
             (enable, 1, ""), (enable, 0, ""), (enable, 1, "clk_rise_q1"), (enable, 0, "")]
    return [Event(pin, level, f"{k + 1}*slot", tag) for k, (pin, level, tag) in enumerate(steps)], initial


def delay_events(flop):
    """The delay and energy sequence, one event per slot, and its initial levels."""
    if flop.kind == "latch":
        return latch_events(flop)
    clock, data, clear = flop.clock, flop.data, flop.clear
    steps = []
    if clear:
        initial = {clock: 0, data: 0, clear: 1}
        steps.append((clear, 0, "release_q0"))
    else:
        initial = {clock: 0, data: 0}
        steps += [(clock, 1, "prime_rise"), (clock, 0, "prime_fall")]
    steps += [(data, 1, "d_rise_clk0"), (clock, 1, "clk_q_rise"), (clock, 0, "clk_fall_q1"),
              (data, 0, "d_fall_clk0"), (clock, 1, "clk_q_fall"), (clock, 0, "clk_fall_q0"),
              (clock, 1, "clk_rise_q0"), (data, 1, "d_rise_clk1"), (clock, 0, "clk_fall_d1"),
              (clock, 1, "capture_a"), (clock, 0, ""), (clock, 1, "clk_rise_q1")]
    if clear:
        steps += [(clear, 1, "clear_c1d1"), (clear, 0, "release_c1d1"), (clock, 0, ""), (clock, 1, "capture_b"),
                  (data, 0, "d_fall_clk1"), (clear, 1, "clear_c1d0"), (clear, 0, "release_c1d0"),
                  (data, 1, ""), (clock, 0, ""), (clock, 1, "capture_c"), (clock, 0, ""),
                  (clear, 1, "clear_c0d1"), (clear, 0, "release_c0d1"), (clock, 1, "capture_d"), (clock, 0, ""),
                  (data, 0, ""), (clear, 1, "clear_c0d0"), (clear, 0, "release_c0d0"), (clear, 1, "clear_q0")]
    else:
        steps += [(data, 0, "d_fall_clk1")]
    events = [Event(pin, level, f"{k + 1}*slot", tag) for k, (pin, level, tag) in enumerate(steps)]
    return events, initial


def expected_output(flop, events, initial):
    """Stored value after each event, by the flop's function."""
    levels_now = dict(initial)
    stored = 0
    result = []
    for event in events:
        before = dict(levels_now)
        levels_now[event.pin] = event.level
        if flop.clear and levels_now[flop.clear]:
            stored = 0
        elif flop.kind == "latch":
            if levels_now[flop.clock]:
                stored = levels_now[flop.data]
        elif event.pin == flop.clock and event.level == 1 and before[flop.clock] == 0:
            stored = levels_now[flop.data]
        result.append(stored)
    return result


def supply_vector(flop, vdd):
    fixed = levels(flop, vdd)
    terms = [f"{level:.6g}*i(v{port.lower()})" for port, level in fixed.items() if level]
    return f"let supply = -({' + '.join(terms)})"


def short_events(flop, state):
    """Clock-to-Q both ways and one clear in STATE (such as "c0d1"), with the same history as the full sequence."""
    clock, data, clear = flop.clock, flop.data, flop.clear
    initial = {clock: 0, data: 0, clear: 1}
    steps = [(clear, 0, "release_q0"), (data, 1, "d_rise_clk0"), (clock, 1, "clk_q_rise"), (clock, 0, "clk_fall_q1"),
             (data, 0, "d_fall_clk0"), (clock, 1, "clk_q_fall"), (clock, 0, "clk_fall_q0"), (data, 1, ""),
             (clock, 1, "")]
    if state[1] == "0":
        steps.append((clock, 0, ""))
    if state[3] == "0":
        steps.append((data, 0, ""))
    steps.append((clear, 1, f"clear_{state}"))
    return [Event(pin, level, f"{k + 1}*slot", tag) for k, (pin, level, tag) in enumerate(steps)], initial


def _transient(flop, entry, events, initial, arc, after=()):
    """One delay transient: stimulus, run, a measurement per event, then AFTER."""
    stored = expected_output(flop, events, initial)
    windows = window_states(flop, events, initial)
    body = stimulus(flop, events, initial)
    body += [f'echo "@p {arc} $&i $&j"', f"let tend = {len(events) + 1}*slot",
             f"tran {PRINT_STEP} $&tend 0 {LARGEST_STEP}", supply_vector(flop, float(entry["vdd"]))]
    output = f"v({flop.output.lower()})"
    previous = 0
    for k, event in enumerate(events):
        tag = event.tag or f"event{k + 1}"
        first_state, last_state = windows[k]
        body += [f"let wa = {k + 0.5}*slot", f"let wb = {k + 1.5}*slot",
                 "meas tran ew integ supply from=$&wa to=$&wb",
                 f"meas tran qw integ i(v{event.pin.lower()}) from=$&wa to=$&wb",
                 f"meas tran qe find {output} at=$&wb",
                 f"let ei = ew - (biasleak[{first_state}] + biasleak[{last_state}]) * slot / 2",
                 f'echo "@m energy_{tag} $&i $&j $&ei"',
                 f'echo "@m charge_{tag} $&i $&j $&qw"',
                 f'echo "@m level_{tag} $&i $&j $&qe"']
        if stored[k] != previous:
            sense = "rise" if stored[k] else "fall"
            first, last = ("low20", "high80") if stored[k] else ("high80", "low20")
            body += [f"let te = {k + 1}*slot",
                     f"meas tran tq when {output}=$&half {sense}=1 from=$&te to=$&wb",
                     f"meas tran ts when {output}=$&{first} {sense}=1 from=$&te to=$&wb",
                     f"meas tran tf when {output}=$&{last} {sense}=1 from=$&te to=$&wb",
                     "let delay = tq - te", "let slew = tf - ts",
                     f'echo "@m delay_{tag} $&i $&j $&delay"',
                     f'echo "@m slew_{tag} $&i $&j $&slew"']
            if event.tag == "clk_q_rise":
                body += [f"if j eq {flop.constraint_load}", "  let refrise[i] = delay", "end"]
            if event.tag == "clk_q_fall":
                body += [f"if j eq {flop.constraint_load}", "  let reffall[i] = delay", "end"]
            if event.tag == "d_q_rise":
                body += [f"if j eq {flop.constraint_load}", "  let refdrise[i] = delay", "end"]
            if event.tag == "d_q_fall":
                body += [f"if j eq {flop.constraint_load}", "  let refdfall[i] = delay", "end"]
            if event.tag in CLEAR_STATES:
                body.append(f"let {event.tag} = delay")
        previous = stored[k]
    return body + list(after) + ["destroy all"]


def full_points(flop):
    """Points that run the full sequence: the first load at every transition, and both corners of the last."""
    rows, columns = len(flop.clock_transition), len(flop.load)
    points = [(i, 0) for i in range(rows)]
    return points + [point for point in ((0, columns - 1), (rows - 1, columns - 1)) if point not in points]


def delay_section(flop, entry):
    """Delays, slews, energies and pin charges over the transition and load grid.

    The full sequence, with the clear in all four side states and the energy of every
    input edge, runs at the full points. Where one side state was the slowest clear at
    all of them, the other points run only that clear, and otherwise the full sequence.
    """
    events, initial = delay_events(flop)
    rows, columns = len(flop.clock_transition), len(flop.load)
    point = ["let cr = clockramps[i]", "let ir = inputramps[i]", "let cl = loads[j]", "alter cload = $&cl"]
    lines = [f"option {TRANSIENT_OPTIONS}"]
    if not flop.clear:
        body = _transient(flop, entry, events, initial, "delay")
        inner = point + ['echo "@m sequence $&i $&j -1"'] + body + ["let j = j + 1"]
        lines += ["let i = 0", f"while i lt {rows}", "  let j = 0", f"  while j lt {columns}"]
        lines += ["    " + line for line in inner] + ["  end", "  let i = i + 1", "end"]
        return lines

    # full points, counting which side state clears slowest at each
    full = full_points(flop)
    tally = ["let dmax = " + CLEAR_STATES[0]]
    for state in CLEAR_STATES[1:]:
        tally += [f"if {state} gt dmax", f"  let dmax = {state}", "end"]
    for number, state in enumerate(CLEAR_STATES):
        tally += [f"if {state} eq dmax", f"  let wins[{number}] = wins[{number}] + 1", "end"]
    body = _transient(flop, entry, events, initial, "delay", tally)
    lines += [f"compose fulli values {' '.join(str(i) for i, _ in full)} 0",
              f"compose fullj values {' '.join(str(j) for _, j in full)} 0",
              "let k = 0", f"while k lt {len(full)}", "  let i = fulli[k]", "  let j = fullj[k]"]
    lines += ["  " + line for line in point + ['echo "@m sequence $&i $&j -1"'] + body] + ["  let k = k + 1", "end"]
    lines.append("let slow = -1")
    for number in range(len(CLEAR_STATES)):
        lines += [f"if wins[{number}] eq {len(full)}", f"  let slow = {number}", "end"]

    # the other points
    inner = list(point)
    inner += ["if slow lt 0", '  echo "@m sequence $&i $&j -1"']
    inner += ["  " + line for line in _transient(flop, entry, events, initial, "delay")] + ["end"]
    for number, state in enumerate(CLEAR_STATES):
        short, start = short_events(flop, state.removeprefix("clear_"))
        inner += [f"if slow eq {number}", f'  echo "@m sequence $&i $&j {number}"']
        inner += ["  " + line for line in _transient(flop, entry, short, start, "delay")] + ["end"]
    condition = " or ".join(f"((i eq {i}) and (j eq {j}))" for i, j in full)
    lines += ["let i = 0", f"while i lt {rows}", "  let j = 0", f"  while j lt {columns}",
              f"    if not ({condition})"]
    lines += ["      " + line for line in inner] + ["    end", "    let j = j + 1", "  end", "  let i = i + 1", "end"]
    return lines


# constraint trials: each leaves ok = 1 when Q takes its new value within 10 % of the rails
# and its clock-to-Q grows by 10 % at most

# D's history before the trial's own move: "early" takes D's starting level from the start or while
# CLK is low, "late" takes it while CLK is high, shortly after the edge before. A flop needs more
# hold after the late one, so an entry is the worse of the two.
HISTORIES = ("early", "late")
LATE_MOVE = "1.1*slot"
# the history that usually sets the entry is searched first, and the other tried at its result
LATE_FIRST = ("hold_rise", "hold_fall", "removal")


def _prefix(flop, stored, data_level, history="early"):
    """Events that leave the stored value STORED with D at DATA_LEVEL by slot 1.6, and the initial levels.

    In the late history the edge at slot 1 stores the value and D takes DATA_LEVEL at slot 1.1,
    with CLK still high. A latch is transparent then, so D starts at the other level; a flop
    stores D, so where D's level is the stored one the late history is a plain capture.
    """
    clock, data, clear = flop.clock, flop.data, flop.clear
    late = history == "late"
    if clear and stored == 0 and not late:
        initial = {clock: 0, data: data_level, clear: 1}
        return [Event(clear, 0, "1*slot")], initial
    before = 1 - data_level if late and flop.kind == "latch" else stored
    initial = {clock: 0, data: before}
    if clear:
        initial[clear] = 1
    events = ([Event(clear, 0, "0.5*slot")] if clear else []) + [Event(clock, 1, "1*slot"),
                                                                 Event(clock, 0, "1.3*slot")]
    if data_level != before:
        events.append(Event(data, data_level, LATE_MOVE if late else "1.6*slot"))
    return events, initial


def _recovery_prefix(flop, history):
    """Events that leave the flop asleep with D high by slot 1.6, and the initial levels. In the late
    history an edge at slot 0.6 stores a 0, D rises at slot 0.7 with CLK still high, and the flop
    goes to sleep at slot 1.2, after CLK has fallen."""
    clock, data, clear = flop.clock, flop.data, flop.clear
    if history == "early":
        return [], {clock: 0, data: 1, clear: 1}
    return [Event(clear, 0, "0.3*slot"), Event(clock, 1, "0.6*slot"), Event(data, 1, "0.7*slot"),
            Event(clock, 0, "0.9*slot"), Event(clear, 1, "1.2*slot")], {clock: 0, data: 0, clear: 1}


def histories(flop, arc, trials=None):
    """The distinct histories of ARC's trial, the one searched first leading."""
    if trials is not None or arc in PULSES:
        return ["early"]
    found, seen = [], []
    order = ("late", "early") if arc in LATE_FIRST else HISTORIES
    for history in order:
        events, initial, _, _, _ = trial(flop, arc, history)
        if (events, initial) not in seen:
            seen.append((events, initial))
            found.append(history)
    return found


def _check(flop, rising, edge, end, reference):
    output = f"v({flop.output.lower()})"
    due = f"{edge} + 1.1 * {reference}"
    if rising:
        condition = "(qa ge half) * (qe ge high90)"
    else:
        condition = "(qa le half) * (qe le low10)"
    return [f"let ta = {due}", f"meas tran qa find {output} at=$&ta",
            f"let tz = {end}", f"meas tran qe find {output} at=$&tz", f"let ok = ok * {condition}"]


def _stays(flop, level, start, end):
    """Q keeps LEVEL within 10 % of the rails from START to END."""
    output = f"v({flop.output.lower()})"
    if level:
        return [f"let ta = {start}", f"let tz = {end}", f"meas tran qm min {output} from=$&ta to=$&tz",
                "let ok = ok * (qm ge high90)"]
    return [f"let ta = {start}", f"let tz = {end}", f"meas tran qm max {output} from=$&ta to=$&tz",
            "let ok = ok * (qm le low10)"]


def _stored(flop, level):
    """Q holds what the history stored before the trial's own edge, so that a history that went
    wrong never passes a trial by leaving Q where the trial wants it."""
    return _stays(flop, level, "1.6*slot", "1.9*slot")


def latch_trial(flop, arc, history="early"):
    """A latch's trials against the falling enable: setup lets Q follow D in time and keep it, hold
    keeps the old Q. The least enable pulse is the flop's trial with the enable as its clock."""
    enable, data = flop.clock, flop.data
    offset = "x * 1e-12"
    if arc in ("setup_rise", "setup_fall"):
        rising = arc == "setup_rise"
        events, initial = _prefix(flop, 0 if rising else 1, 0 if rising else 1, history)
        events += [Event(enable, 1, "2*slot"), Event(data, 1 if rising else 0, f"3*slot - {offset}"),
                   Event(enable, 0, "3*slot")]
        checks = _check(flop, rising, f"3*slot - {offset}", "4*slot", "rdr" if rising else "rdf")
    elif arc in ("hold_rise", "hold_fall"):
        rising = arc == "hold_rise"
        events, initial = _prefix(flop, 0 if rising else 1, 0 if rising else 1, history)
        events += [Event(enable, 1, "2*slot"), Event(enable, 0, "3*slot"),
                   Event(data, 1 if rising else 0, f"3*slot + {offset}")]
        checks = _stays(flop, 0 if rising else 1, "2.5*slot", "4*slot")
    else:
        raise WhipsError("char", f"no latch constraint {arc}")
    return events, initial, 4, [], _stored(flop, 0 if arc.endswith("rise") else 1) + checks


def trial(flop, arc, history="early"):
    """Events, end slot and checks of one trial of ARC at offset x (ps) after HISTORY."""
    if history not in HISTORIES:
        raise WhipsError("char", f"unknown history {history}")
    if flop.kind == "latch" and arc != "pulse_high":
        return latch_trial(flop, arc, history)
    clock, data, clear = flop.clock, flop.data, flop.clear
    offset = "x * 1e-12"
    if arc == "setup_rise":
        events, initial = _prefix(flop, 0, 0, history)
        events += [Event(data, 1, f"2*slot - {offset}"), Event(clock, 1, "2*slot")]
        checks = _check(flop, True, "2*slot", "3*slot", "rr")
    elif arc == "setup_fall":
        events, initial = _prefix(flop, 1, 1, history)
        events += [Event(data, 0, f"2*slot - {offset}"), Event(clock, 1, "2*slot")]
        checks = _check(flop, False, "2*slot", "3*slot", "rf")
    elif arc == "hold_rise":
        events, initial = _prefix(flop, 1, 0, history)
        events += [Event(clock, 1, "2*slot"), Event(data, 1, f"2*slot + {offset}")]
        checks = _check(flop, False, "2*slot", "3*slot", "rf")
    elif arc == "hold_fall":
        events, initial = _prefix(flop, 0, 1, history)
        events += [Event(clock, 1, "2*slot"), Event(data, 0, f"2*slot + {offset}")]
        checks = _check(flop, True, "2*slot", "3*slot", "rr")
    elif arc in ("recovery", "removal"):
        events, initial = _recovery_prefix(flop, history)
        sign = "-" if arc == "recovery" else "+"
        events += [Event(clear, 0, f"2*slot {sign} {offset}"), Event(clock, 1, "2*slot")]
        if arc == "recovery":
            checks = _check(flop, True, "2*slot", "3*slot", "rr")
        else:
            output = f"v({flop.output.lower()})"
            checks = ["let ta = 2*slot - cr", "let tz = 3*slot",
                      f"meas tran qm max {output} from=$&ta to=$&tz",
                      "let ok = ok * (qm le low10)"]
    elif arc == "pulse_high":
        events, initial = _prefix(flop, 0, 1)
        events += [Event(clock, 1, "2*slot"), Event(clock, 0, "2*slot + width"),
                   Event(data, 0, "3*slot"), Event(clock, 1, "4*slot"), Event(clock, 0, "4*slot + width")]
        checks = _check(flop, True, "2*slot", "3*slot", "rr") + _check(flop, False, "4*slot", "5*slot", "rf")
        return events, initial, 5, PULSE_WIDTH, checks
    elif arc == "pulse_low":
        events, initial = _prefix(flop, 0, 1)
        events += [Event(clock, 1, "2*slot"), Event(data, 0, "2.25*slot"), Event(clock, 0, "3*slot - width"),
                   Event(clock, 1, "3*slot"), Event(data, 1, "3.25*slot"), Event(clock, 0, "4*slot - width"),
                   Event(clock, 1, "4*slot")]
        checks = _check(flop, False, "3*slot", "3.6*slot", "rf") + _check(flop, True, "4*slot", "5*slot", "rr")
        return events, initial, 5, PULSE_WIDTH, checks
    else:
        raise WhipsError("char", f"unknown constraint {arc}")
    stored = 1 if arc in ("setup_fall", "hold_rise") else 0
    return events, initial, 3, [], _stored(flop, stored) + checks


def trial_body(flop, arc, trials=None, largest_step=LARGEST_STEP, history="early"):
    """Lines of one trial of ARC at offset x (ps) after HISTORY, which leave ok set where it passes."""
    events, initial, slots, setup, checks = trials(flop, arc) if trials else trial(flop, arc, history)
    body = list(setup) + stimulus(flop, events, initial, prefix="c")
    body += [f'echo "@p {arc} $&i $&j"', f"let tend = {slots}*slot", f"tran {PRINT_STEP} $&tend 0 {largest_step}",
             "let ok = 1"]
    return body + checks + ["destroy all"]


def pulse_search(arc, rounds, body):
    """Lines that leave the least pulse width of ARC in found, searched from origin.

    A pulse is never narrower than its own ramp, so where the narrowest full-swing pulse
    already works there is no boundary to search for, and that pulse is the table's value.
    """
    floor = ["let x = cr * 1e12 + 1"] + body + [f'echo "@t {arc} $&i 0 $&x $&ok"', "let floorok = ok",
                                                "if floorok", f'  echo "@m {arc}_floor $&i 0 $&x"',
                                                "  let found = x", "else"]
    search = nutmeg.search(arc, "$&i", "0", "origin", rounds, body)
    return floor + ["  " + line for line in search] + ["end"]


def worst_search(arc, i, j, start, rounds, bodies):
    """Lines that leave in found the least offset at which ARC passes after every history of BODIES
    (name -> trial lines). The first is searched from START; each other one is tried at the result
    so far and searched upwards from there only where it fails."""
    (first, body), *others = bodies.items()
    if not others:
        return nutmeg.search(arc, i, j, start, rounds, body)
    lines = nutmeg.search(f"{arc}.{first}", i, j, start, rounds, body) + ["let worsthi = hi", "let worstlo = lo"]
    for name, body in others:
        tag = f"{arc}.{name}"
        later = [nutmeg.rounds_for(LATER_REACH_PS)] + list(rounds)
        search = nutmeg.search(tag, i, j, f"worsthi + {LATER_REACH_PS}", later, body)
        lines += ["let x = worsthi"] + body + [f'echo "@t {tag} {i} {j} $&x $&ok"', "if ok eq 0", "  let known = 1"]
        lines += ["  " + line for line in search]
        lines += ["  if hi gt worsthi", "    let worsthi = hi", "    let worstlo = lo", "  end", "end"]
    return lines + [f'echo "@s {arc} {i} {j} $&worsthi $&worstlo"', "let found = worsthi"]


def constraint_section(flop, entry, arc, trials=None):
    """Loops over the constraint grid of ARC, each point searched from its neighbours.

    The start is the neighbour's result moved by the step between the two
    points before it, so most points need only the near round.
    """
    steps = flop.clock_transition if arc.startswith("pulse") else flop.input_transition
    values = [steps[p] for p in flop.constraint_points]
    ratios = [0.0, 0.0] + [(values[k] - values[k - 1]) / (values[k - 1] - values[k - 2]) for k in range(2, len(values))]
    # a guess for this corner starts its CLK point's first column with the near round, and no guess
    # the first point with the wide one
    guesses = flop.guess_ps.get(entry["name"], {}).get(arc, [])
    first_known = 1 if guesses else 0
    guess = guesses[0] if guesses else 0.0

    def row_guesses(condition):
        lines = []
        for i, value in enumerate(guesses[1:], 1):
            lines += [f"if {condition.format(i=i)}", f"  let origin = {value:g}", "end"]
        return lines

    rounds = [nutmeg.rounds_for(NEAR_REACH_PS, "known"), nutmeg.rounds_for(WIDE_REACH_PS)]
    count = len(flop.constraint_points)
    lines = [f"let cl = loads[{flop.constraint_load}]", "alter cload = $&cl",
             f"compose ratios values {' '.join(f'{r:.6g}' for r in ratios)} 0", "let i = 0", f"while i lt {count}"]
    inner = ["let ci = points[i]", "let cr = clockramps[ci]", "let rr = refrise[ci]", "let rf = reffall[ci]",
             "let im = i - 1", "let ip = i - 2"]
    if arc.startswith("pulse"):
        start = ["let known = 1",
                 "if i eq 0", f"  let origin = {guess:g}", f"  let known = {first_known}", "end",
                 "if i eq 1", "  let origin = row[im]", "end",
                 "if i gt 1", "  let origin = row[im] + (row[im] - row[ip]) * ratios[i]", "end"]
        start += row_guesses("i eq {i}")
        body = trial_body(flop, arc, trials)
        inner += ["let j = 0", "let ir = cr"] + start + pulse_search(arc, rounds, body) + ["let row[i] = found"]
    else:
        start = ["let known = 1", "let jm = j - 1", "let jn = j - 2",
                 "if (i eq 0) and (j eq 0)", f"  let origin = {guess:g}", f"  let known = {first_known}", "end",
                 "if (i eq 0) and (j eq 1)", "  let origin = row[jm]", "end",
                 "if (i eq 0) and (j gt 1)", "  let origin = row[jm] + (row[jm] - row[jn]) * ratios[j]", "end",
                 "if (i gt 0) and (j eq 0)", "  let origin = last[j]", "end",
                 "if (i gt 0) and (j gt 0)", "  let origin = last[j] + row[0] - last[0]", "end"]
        start += row_guesses("(i eq {i}) and (j eq 0)")
        loop = ["let cj = points[j]", "let ir = inputramps[cj]", "let rdr = refdrise[cj]",
                "let rdf = refdfall[cj]"] + start
        bodies = {history: trial_body(flop, arc, trials, history=history)
                  for history in histories(flop, arc, trials)}
        loop += worst_search(arc, "$&i", "$&j", "origin", rounds, bodies) + ["let row[j] = found", "let j = j + 1"]
        inner += ["let j = 0", f"while j lt {count}"] + ["  " + line for line in loop] + ["end"]
        inner += ["let k = 0", f"while k lt {count}", "  let last[k] = row[k]", "  let k = k + 1", "end"]
    lines += ["  " + line for line in inner] + ["  let i = i + 1", "end"]
    return lines


def arcs_of(flop):
    if flop.kind == "latch":
        return list(LATCH_ARCS)
    return [arc for arc in CONSTRAINTS if flop.clear or arc not in ("recovery", "removal")] + list(PULSES)


def rail_section(flop, entry):
    """Charge over swing of VDDV and VSSV with the cell asleep, so the switches are off."""
    if not flop.clear or not any(port in RAIL_SHARE for port in flop.ports):
        return []
    vdd = float(entry["vdd"])
    lines = [f"alter @v{flop.clock.lower()}[pwl] = [ 0 0 ]", f"alter @v{flop.data.lower()}[pwl] = [ 0 0 ]",
             f"alter @v{flop.clear.lower()}[pwl] = [ 0 $&vdd ]"]
    swings = {"VDDV": (RAIL_SHARE["VDDV"] * vdd, 0.0), "VSSV": (RAIL_SHARE["VSSV"] * vdd, vdd)}
    for port, (awake, asleep) in swings.items():
        if port in flop.ports:
            lines.append(f"alter @v{port.lower()}[pwl] = [ 0 {awake:.6g} 1n {awake:.6g} 1.5n {asleep:.6g} "
                         f"3n {asleep:.6g} 3.5n {awake:.6g} ]")
    lines += ['echo "@p rails 0 0"', f"tran {PRINT_STEP} 5n 0 {LARGEST_STEP}"]
    for port, (awake, asleep) in swings.items():
        if port in flop.ports:
            name = port.lower()
            lines += [f"meas tran qa integ i(v{name}) from=0.5n to=2.5n",
                      f"meas tran qb integ i(v{name}) from=2.5n to=4.5n",
                      f"let cap = (abs(qa) + abs(qb)) / 2 / {abs(awake - asleep):.6g}",
                      f'echo "@m rail_{name} 0 0 $&cap"']
    return lines + ["destroy all"]


def transient_circuit(flop, entry, root, title):
    vdd = float(entry["vdd"])
    fixed = levels(flop, vdd)
    lines = [spice.header(root, entry, title), f".option {SOLVER}", f'.include "{flop.netlist.resolve()}"', ""]
    for port in flop.ports:
        name = port.lower()
        if port in RAIL_SHARE:
            lines.append(f"v{name} {name} 0 pwl(0 {fixed[port]:.6g})")
        elif port in fixed:
            lines.append(f"v{name} {name} 0 {fixed[port]:.6g}")
        elif port != flop.output:
            lines.append(f"v{name} {name} 0 pwl(0 0)")
    lines += ["xdut " + " ".join(port.lower() for port in flop.ports) + f" {flop.name}",
              f"cload {flop.output.lower()} 0 {flop.load[0]}p", ".end", ""]
    return "\n".join(lines)


def preamble(flop, entry, state_count):
    """The session's constants, and the vectors that live through every `destroy all`."""
    vdd = float(entry["vdd"])
    count = len(flop.clock_transition)
    values = " ".join
    # every vector gets a spare last element, because nutmeg refuses to index a vector of one
    lines = [".control",
             f"let vdd = {vdd:g}", f"let half = {vdd / 2:g}", f"let low10 = {0.1 * vdd:g}",
             f"let high90 = {0.9 * vdd:g}", f"let low20 = {0.2 * vdd:g}", f"let high80 = {0.8 * vdd:g}",
             f"let slot = {flop.slot_ns:g}n",
             f"compose clockramps values {values(f'{t / 0.6:.6g}n' for t in flop.clock_transition)} 0",
             f"compose inputramps values {values(f'{t / 0.6:.6g}n' for t in flop.input_transition)} 0",
             f"compose loads values {values(f'{c:.6g}p' for c in flop.load)} 0",
             f"compose points values {values(str(p) for p in flop.constraint_points)} 0",
             f"let refrise = vector({count + 1}) * 0", f"let reffall = vector({count + 1}) * 0",
             f"let refdrise = vector({count + 1}) * 0", f"let refdfall = vector({count + 1}) * 0",
             f"let row = vector({count + 1}) * 0", f"let last = vector({count + 1}) * 0",
             f"let wins = vector({len(CLEAR_STATES) + 1}) * 0",
             f"let biasleak = vector({state_count + 1}) * 0"]
    names = ("tend", "slow", "dmax", "i", "j", "k", "im", "ip", "jm", "jn", "ci", "cj", "cr", "ir", "cl", "rr", "rf", "rdr", "rdf", "x", "step",
             "hi", "lo", "worsthi", "worstlo", "ok", "floorok", "found", "known", "origin", "width")
    return lines + [f"let {name} = 0" for name in names + CLEAR_STATES]


def control(flop, entry, transient_file):
    lines = preamble(flop, entry, len(states(flop)))
    for prefix, measure, rest in LEAKAGE_SETS:
        if prefix != LEAKAGE_SETS[0][0]:
            lines.append(f"source {LEAKAGE_FILE}")
        lines += leakage_control(flop, entry, prefix, measure, rest)
    lines.append(f"source {transient_file}")
    lines += delay_section(flop, entry)
    for arc in arcs_of(flop):
        lines += constraint_section(flop, entry, arc)
    lines += rail_section(flop, entry)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def session(flop, entry, root, folder):
    """Write and run the session in FOLDER and return what it printed."""
    if not flop.netlist.is_file():
        raise WhipsError("char", f"no extracted netlist {flop.netlist}; run signoff extract first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    transient_file = "transients.sp"
    title = f"{flop.name} characterisation at {entry['name']}"
    (folder / transient_file).write_text(transient_circuit(flop, entry, root, title + ", transients"))
    (rest_prefix, _, _), (bias_prefix, _, _) = LEAKAGE_SETS
    (folder / LEAKAGE_FILE).write_text(leakage_deck(flop, entry, root, title + ", leakage at the rated droop",
                                                    bias_prefix, False) + ".end\n")
    deck = (leakage_deck(flop, entry, root, title + ", leakage at rest", rest_prefix, True)
            + control(flop, entry, transient_file))
    log = spice.session(deck, folder)
    check_leakage_log(flop.name, log)
    return nutmeg.read(log)


# figures


def slowest(values):
    """(name, value) of the largest of VALUES, a dict name -> value; ties go to the first name in order."""
    if not values:
        raise WhipsError("char", "no side states to pick the slowest from")
    return max(sorted(values.items()), key=lambda item: item[1])


def _grid(result, name, rows, columns, scale=1.0):
    return [[nutmeg.measured(result, name, i, j) * scale for j in range(columns)] for i in range(rows)]


def _mean(values):
    values = list(values)
    if not values:
        raise WhipsError("char", "nothing to average")
    return sum(values) / len(values)


def source(result, flop, arc, i, j):
    """The history whose search ended on the entry of ARC at (I, J); the later one where two did."""
    names = histories(flop, arc)
    if len(names) == 1:
        return names[0]
    entry = nutmeg.searched(result, arc, i, j)
    found = [name for name in names if result["s"].get((f"{arc}.{name}", i, j), (None,))[0] == entry]
    if not found:
        raise WhipsError("char", f"{flop.name}: no history's search gave {arc} at point ({i}, {j})")
    return found[-1]


def figures(flop, entry, result):
    """Liberty figures (ns, pF, pJ, nW) from a session's RESULT, checked against the flop's function."""
    vdd = float(entry["vdd"])
    rows, columns = len(flop.clock_transition), len(flop.load)
    high = levels(flop, vdd).get("VDDV", vdd)

    # which sequence ran at each point: -1 the full one, else the short one of that side state
    sequences = {}
    for i in range(rows):
        for j in range(columns):
            number = nutmeg.measured(result, "sequence", i, j)
            if number not in [-1] + list(range(len(CLEAR_STATES))) or (number >= 0 and not flop.clear):
                raise WhipsError("char", f"{flop.name}: unknown delay sequence {number:g} at point ({i}, {j})")
            if number >= 0:
                events, initial = short_events(flop, CLEAR_STATES[int(number)].removeprefix("clear_"))
            else:
                events, initial = delay_events(flop)
            sequences[i, j] = (int(number), events, expected_output(flop, events, initial))
    full = [point for point, (number, _, _) in sorted(sequences.items()) if number < 0]

    # every window must end with Q where the function puts it
    for (i, j), (_, events, stored) in sorted(sequences.items()):
        for k, event in enumerate(events):
            tag = event.tag or f"event{k + 1}"
            level = nutmeg.measured(result, f"level_{tag}", i, j)
            target = high if stored[k] else 0.0
            if abs(level - target) > 0.1 * vdd:
                raise WhipsError("char", f"{flop.name}: Q is {level:.3g} V after {tag} at point ({i}, {j}), "
                                         f"not {target:.3g} V")

    tables = {"clk_q_rise": _grid(result, "delay_clk_q_rise", rows, columns, 1e9),
              "clk_q_fall": _grid(result, "delay_clk_q_fall", rows, columns, 1e9),
              "q_rise_slew": _grid(result, "slew_clk_q_rise", rows, columns, 1e9),
              "q_fall_slew": _grid(result, "slew_clk_q_fall", rows, columns, 1e9)}
    if flop.kind == "latch":
        tables.update({"d_q_rise": _grid(result, "delay_d_q_rise", rows, columns, 1e9),
                       "d_q_fall": _grid(result, "delay_d_q_fall", rows, columns, 1e9),
                       "d_q_rise_slew": _grid(result, "slew_d_q_rise", rows, columns, 1e9),
                       "d_q_fall_slew": _grid(result, "slew_d_q_fall", rows, columns, 1e9)})

    # energies: supply energy less leakage, and less the load's CV2 where Q rises
    def energy(tag, i, j, rises=False):
        value = nutmeg.measured(result, f"energy_{tag}", i, j)
        if rises:
            value -= flop.load[j] * 1e-12 * vdd * vdd
        return value * 1e12

    # input pins, from the full points, where every edge of every pin ran
    if flop.kind == "latch":
        pins = {flop.clock: (["clk_rise_q0", "clk_rise_q1"], ["clk_fall_q1", "clk_fall_q0", "clk_fall_d0"]),
                flop.data: (["d_rise_clk0"], ["d_fall_clk0"])}
    else:
        pins = {flop.clock: (["clk_rise_q0", "clk_rise_q1"], ["clk_fall_q1", "clk_fall_q0", "clk_fall_d1"]),
                flop.data: (["d_rise_clk0", "d_rise_clk1"], ["d_fall_clk0", "d_fall_clk1"])}
    if flop.clear:
        pins[flop.clear] = (["clear_q0"], ["release_q0", "release_c1d1", "release_c1d0", "release_c0d1",
                                            "release_c0d0"])
    internal, capacitance = {}, {}
    for pin, (rising, falling) in pins.items():
        rows_of = {i: [j for k, j in full if k == i] for i in range(rows)}
        if not all(rows_of.values()):
            raise WhipsError("char", f"{flop.name}: a transition with no full sequence")
        internal[pin] = {"rise": [_mean(energy(t, i, j) for t in rising for j in rows_of[i]) for i in range(rows)],
                         "fall": [_mean(energy(t, i, j) for t in falling for j in rows_of[i]) for i in range(rows)]}
        rise = _mean(-nutmeg.measured(result, f"charge_{t}", i, j) / vdd for t in rising for i, j in full)
        fall = _mean(nutmeg.measured(result, f"charge_{t}", i, j) / vdd for t in falling for i, j in full)
        capacitance[pin] = {"rise": rise * 1e12, "fall": fall * 1e12}
    for port in RAIL_SHARE:
        if port in flop.ports and flop.clear:
            capacitance[port] = {"rise": nutmeg.measured(result, f"rail_{port.lower()}", 0, 0) * 1e12}

    # An arc carries only what an edge that moves Q adds to the same edge that leaves Q alone,
    # which the input pin carries, so a power tool counts each edge once
    clock_rise = internal[flop.clock]["rise"]
    power = {"clk_q_rise": [[energy("clk_q_rise", i, j, True) - clock_rise[i] for j in range(columns)]
                            for i in range(rows)],
             "clk_q_fall": [[energy("clk_q_fall", i, j) - clock_rise[i] for j in range(columns)]
                            for i in range(rows)]}
    if flop.kind == "latch":
        # a D edge that moves Q through the open latch, beyond the same edge while it is closed
        data_edges = internal[flop.data]
        power["d_q_rise"] = [[energy("d_q_rise", i, j, True) - data_edges["rise"][i] for j in range(columns)]
                             for i in range(rows)]
        power["d_q_fall"] = [[energy("d_q_fall", i, j) - data_edges["fall"][i] for j in range(columns)]
                             for i in range(rows)]

    # clear: the slowest side state at each point, which must be the one the short points ran
    side = {}
    if flop.clear:
        short = {number for number, _, _ in sequences.values() if number >= 0}
        delay, slew, clear_power = [], [], []
        for i in range(rows):
            delay.append([])
            slew.append([])
            clear_power.append([])
            for j in range(columns):
                number = sequences[i, j][0]
                measured = CLEAR_STATES if number < 0 else (CLEAR_STATES[number],)
                state, value = slowest({s: nutmeg.measured(result, f"delay_{s}", i, j) for s in measured})
                if number < 0 and short and state != CLEAR_STATES[min(short)]:
                    raise WhipsError("char", f"{flop.name}: {state} clears slowest at point ({i}, {j}), but the "
                                             f"short sequence ran {CLEAR_STATES[min(short)]}")
                side[f"{i} {j}"] = state
                delay[i].append(value * 1e9)
                slew[i].append(slowest({s: nutmeg.measured(result, f"slew_{s}", i, j) for s in measured})[1] * 1e9)
                clear_power[i].append(energy(state, i, j) - internal[flop.clear]["rise"][i])
        if len(short) > 1:
            raise WhipsError("char", f"{flop.name}: the short sequence ran more than one side state")
        tables["clear_q_fall"] = delay
        tables["clear_q_fall_slew"] = slew
        power["clear_q_fall"] = clear_power

    # constraints (ns) on the constraint grid, and the least pulse widths
    constraints = {}
    count = len(flop.constraint_points)
    for arc in arcs_of(flop):
        if arc in PULSES:
            constraints[arc] = [(result["m"][f"{arc}_floor", i, 0] if (f"{arc}_floor", i, 0) in result["m"]
                                 else nutmeg.searched(result, arc, i, 0)) * 1e-3 for i in range(count)]
        else:
            constraints[arc] = [[nutmeg.searched(result, arc, i, j) * 1e-3 for j in range(count)]
                                for i in range(count)]

    # the history whose search gave each entry
    sources = {arc: [[source(result, flop, arc, i, j) for j in range(count)] for i in range(count)]
               for arc in arcs_of(flop) if arc not in PULSES}

    # leakage per state at rest and at the droop, each held where its nodeset put it
    found = {}
    for _, measure, rest in LEAKAGE_SETS:
        found[measure] = []
        top = levels(flop, vdd, rest).get("VDDV", vdd)
        for k, (when, given, value) in enumerate(states(flop)):
            held = nutmeg.measured(result, f"{measure}_q", k, 0)
            target = top if value else 0.0
            if abs(held - target) > 0.1 * vdd:
                where = "at rest" if rest else "at the rated droop"
                raise WhipsError("char", f"{flop.name}: the operating point of {when} {where} holds Q at {held:.3g} V")
            found[measure].append({"when": when, "value": nutmeg.measured(result, measure, k, 0)})

    return {"index": {"clock_transition": flop.clock_transition, "input_transition": flop.input_transition,
                      "load": flop.load,
                      "constraint_clock": [flop.clock_transition[p] for p in flop.constraint_points],
                      "constraint_input": [flop.input_transition[p] for p in flop.constraint_points]},
            "tables": tables, "side_states": side, "power": power, "internal": internal,
            "capacitance": capacitance, "constraints": constraints, "histories": sources,
            "leakage": found["leakage"],
            "bias_leakage": found["bias_leakage"]}
