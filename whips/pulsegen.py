"""Characterisation of the pulse generator on its extracted netlist, one ngspice session per cell and corner.

A rising CLK with the latched enable high gives one pulse on P, so the Liberty carries a pulse
clock: CLK to P rise and CLK to P fall both start at the rising CLK edge, and EN has setup and
hold against that edge.
"""

from pathlib import Path

from whips import nutmeg, sequential, spice
from whips.errors import WhipsError
from whips.sequential import Event, stimulus

ARCS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
# a pulse counts when it is at least this share of the reference pulse wide
WIDTH_SHARE = 0.9


def generator_from(cell, ports, data, netlist):
    """The pulse generator of CELL as a bench, with CLK as the clock and EN as the data pin."""
    pulse = data.get("pulse")
    if not isinstance(pulse, dict) or not {"clock", "enable"} <= set(pulse):
        raise WhipsError("char", f"{cell}: no [pulse] table with clock and enable")
    adapted = dict(data)
    adapted["ff"] = {"clocked_on": pulse["clock"], "next_state": pulse["enable"]}
    adapted["cell"] = {**data.get("cell", {}), "kind": "flop"}
    bench = sequential.flop_from(cell, ports, adapted, netlist)
    bench.kind = "pulse"
    return bench


def states(bench):
    """(when, levels) of every leakage state; the enable latch holds EN, as it does once CLK has been low."""
    found = []
    for clock in (0, 1):
        for enable in (0, 1):
            when = ("" if clock else "!") + bench.clock + "&" + ("" if enable else "!") + bench.data
            found.append((when, {bench.clock: clock, bench.data: enable}))
    return found


def leakage_deck(bench, entry, root, title):
    vdd = float(entry["vdd"])
    lines = [spice.header(root, entry, title), f'.include "{bench.netlist.resolve()}"', ""]
    fixed = sequential.levels(bench, vdd, rest=True)
    for k, (when, given) in enumerate(states(bench)):
        name = f"s{k}"
        lines.append(f"* {when}")
        lines.append(f"x{name} " + " ".join(f"{name}_{port.lower()}" for port in bench.ports) + f" {bench.name}")
        for port in bench.ports:
            if port != bench.output:
                level = fixed[port] if port in fixed else vdd * given[port]
                lines.append(f"v{name}_{port.lower()} {name}_{port.lower()} 0 {level:.6g}")
        sets = {f"x{name}.{node.lower()}": vdd * (given[bench.data] if value == "EN" else 1 - given[bench.data])
                for node, value in bench.storage.items()}
        if sets:
            lines.append(".nodeset " + " ".join(f"v({net})={level:.6g}" for net, level in sets.items()))
    return "\n".join(lines) + "\n"


def leakage_control(bench, entry):
    vdd = float(entry["vdd"])
    fixed = sequential.levels(bench, vdd, rest=True)
    lines = [f"option itl1={sequential.LEAKAGE_ITERATIONS}", "op"]
    for k, (when, given) in enumerate(states(bench)):
        lines += sequential.state_power(bench, fixed, vdd, f"s{k}", given, "leakage", k)
        lines.append(f"let biasleak[{k}] = power")
    return lines + ["destroy all"]


# the delay and energy sequence

def delay_events(bench):
    clock, enable = bench.clock, bench.data
    initial = {clock: 0, enable: 0}
    # a clock cycle with EN low first, because a pulse generator that has just been clocked starts
    # its pulse later than one that rests
    steps = [(clock, 1, "prime_rise"), (clock, 0, "prime_fall"),
             (enable, 1, "en_rise_clk0"), (clock, 1, "pulse"), (clock, 0, "clk_fall_en1"),
             (enable, 0, "en_fall_clk0"), (clock, 1, "clk_rise_en0"), (clock, 0, "clk_fall_en0")]
    return [Event(pin, level, f"{k + 1}*slot", tag) for k, (pin, level, tag) in enumerate(steps)], initial


def _state(bench, levels):
    """Position in states() of the levels, the enable latch holding EN."""
    return next(k for k, (_, given) in enumerate(states(bench)) if given == levels)


def delay_body(bench, entry):
    events, initial = delay_events(bench)
    body = stimulus(bench, events, initial)
    body += ['echo "@p delay $&i $&j"', f"let tend = {len(events) + 1}*slot",
             f"tran {sequential.PRINT_STEP} $&tend 0 {sequential.LARGEST_STEP}",
             sequential.supply_vector(bench, float(entry["vdd"]))]
    output = f"v({bench.output.lower()})"
    now = dict(initial)
    for k, event in enumerate(events):
        first = _state(bench, now)
        now = {**now, event.pin: event.level}
        last = _state(bench, now)
        body += [f"let wa = {k + 0.5}*slot", f"let wb = {k + 1.5}*slot", f"let te = {k + 1}*slot",
                 "meas tran ew integ supply from=$&wa to=$&wb",
                 f"meas tran qw integ i(v{event.pin.lower()}) from=$&wa to=$&wb",
                 f"meas tran pm max {output} from=$&wa to=$&wb",
                 f"let ei = ew - (biasleak[{first}] + biasleak[{last}]) * slot / 2",
                 f'echo "@m energy_{event.tag} $&i $&j $&ei"',
                 f'echo "@m charge_{event.tag} $&i $&j $&qw"',
                 f'echo "@m peak_{event.tag} $&i $&j $&pm"']
        if event.tag == "pulse":
            body += [f"meas tran tr when {output}=$&half rise=1 from=$&te to=$&wb",
                     f"meas tran ts when {output}=$&low20 rise=1 from=$&te to=$&wb",
                     f"meas tran tu when {output}=$&high80 rise=1 from=$&te to=$&wb",
                     f"meas tran tf when {output}=$&half fall=1 from=$&tr to=$&wb",
                     f"meas tran tg when {output}=$&high80 fall=1 from=$&tr to=$&wb",
                     f"meas tran th when {output}=$&low20 fall=1 from=$&tr to=$&wb",
                     "let rise = tr - te", "let fall = tf - te", "let rslew = tu - ts", "let fslew = th - tg",
                     'echo "@m delay_rise $&i $&j $&rise"', 'echo "@m delay_fall $&i $&j $&fall"',
                     'echo "@m slew_rise $&i $&j $&rslew"', 'echo "@m slew_fall $&i $&j $&fslew"',
                     f"if j eq {bench.constraint_load}", "  let refrise[i] = rise", "  let reffall[i] = fall", "end"]
    return body + ["destroy all"]


def delay_section(bench, entry):
    rows, columns = len(bench.clock_transition), len(bench.load)
    inner = ["let cr = clockramps[i]", "let ir = inputramps[i]", "let cl = loads[j]", "alter cload = $&cl"]
    inner += delay_body(bench, entry) + ["let j = j + 1"]
    lines = [f"option {sequential.TRANSIENT_OPTIONS}", "let i = 0", f"while i lt {rows}", "  let j = 0",
             f"  while j lt {columns}"]
    lines += ["    " + line for line in inner] + ["  end", "  let i = i + 1", "end"]
    return lines


# EN against the rising CLK edge

def _full_pulse(bench, edge, end):
    """P rises in time, stays high for most of the reference width, reaches the rail and has ended by END."""
    output = f"v({bench.output.lower()})"
    return [f"let ta = {edge} + 1.1 * rr", f"meas tran pa find {output} at=$&ta",
            f"let tb = {edge} + rr + {WIDTH_SHARE} * (rf - rr)", f"meas tran pb find {output} at=$&tb",
            f"let tc = {edge}", f"let tz = {end}", f"meas tran pm max {output} from=$&tc to=$&tz",
            f"meas tran pe find {output} at=$&tz",
            "let ok = ok * (pa ge half) * (pb ge half) * (pm ge high90) * (pe le low10)"]


def _no_pulse(bench, start, end):
    output = f"v({bench.output.lower()})"
    return [f"let tc = {start}", f"let tz = {end}", f"meas tran pm max {output} from=$&tc to=$&tz",
            "let ok = ok * (pm le low10)"]


def trial(bench, arc):
    """Events, end slot and checks of one trial of ARC at offset x (ps): after a clock cycle with
    the old EN, EN moves x before (setup) or after (hold) a rising CLK at two slots, and CLK falls
    half a slot later."""
    clock, enable = bench.clock, bench.data
    offset = "x * 1e-12"
    rising = arc.endswith("_rise")
    initial = {clock: 0, enable: 0 if rising else 1}
    if arc.startswith("setup"):
        moved = f"2*slot - {offset}"
        # EN in time: the new level decides
        checks = _full_pulse(bench, "2*slot", "3*slot") if rising else _no_pulse(bench, "1.5*slot", "3*slot")
    elif arc.startswith("hold"):
        moved = f"2*slot + {offset}"
        # EN late enough: the old level decides
        checks = _no_pulse(bench, "1.5*slot", "3*slot") if rising else _full_pulse(bench, "2*slot", "3*slot")
    else:
        raise WhipsError("char", f"no pulse generator constraint {arc}")
    # From rest the setup for EN rising came out 186 ps at tt_025C_1v80 (90 ps CLK, 60 ps EN),
    # and after one clock cycle with EN low about 225 ps, as in any clocked block.
    events = [Event(clock, 1, "1*slot"), Event(clock, 0, "1.5*slot"), Event(enable, 1 if rising else 0, moved),
              Event(clock, 1, "2*slot"), Event(clock, 0, "2.5*slot")]
    return events, initial, 3, [], checks


def control(bench, entry, transient_file):
    lines = sequential.preamble(bench, entry, len(states(bench)))
    lines += ["let te = 0"] + leakage_control(bench, entry) + [f"source {transient_file}"]
    lines += delay_section(bench, entry)
    for arc in ARCS:
        lines += sequential.constraint_section(bench, entry, arc, trials=trial)
    return "\n".join(lines + [".endc", ".end", ""])


def session(bench, entry, root, folder):
    if not bench.netlist.is_file():
        raise WhipsError("char", f"no extracted netlist {bench.netlist}; run signoff extract first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    transient_file = "transients.sp"
    title = f"{bench.name} characterisation at {entry['name']}"
    (folder / transient_file).write_text(sequential.transient_circuit(bench, entry, root, title + ", transients"))
    deck = leakage_deck(bench, entry, root, title + ", leakage at rest") + control(bench, entry, transient_file)
    log = spice.session(deck, folder)
    sequential.check_leakage_log(bench.name, log)
    return nutmeg.read(log)


# figures

def figures(bench, entry, result):
    """Liberty figures (ns, pF, pJ, nW) of the pulse generator, checked: one full pulse where the
    enable was high, none where it was low."""
    vdd = float(entry["vdd"])
    rows, columns = len(bench.clock_transition), len(bench.load)
    events, _ = delay_events(bench)
    for i in range(rows):
        for j in range(columns):
            for event in events:
                peak = nutmeg.measured(result, f"peak_{event.tag}", i, j)
                expected = event.tag == "pulse"
                if (peak < 0.9 * vdd) if expected else (peak > 0.1 * vdd):
                    raise WhipsError("char", f"{bench.name}: P peaks at {peak:.3g} V around {event.tag} at point "
                                             f"({i}, {j}), where {'a pulse' if expected else 'no pulse'} is due")

    def grid(name):
        return [[nutmeg.measured(result, name, i, j) * 1e9 for j in range(columns)] for i in range(rows)]

    tables = {"clk_p_rise": grid("delay_rise"), "clk_p_fall": grid("delay_fall"),
              "p_rise_slew": grid("slew_rise"), "p_fall_slew": grid("slew_fall")}
    for i in range(rows):
        for j in range(columns):
            if tables["clk_p_fall"][i][j] <= tables["clk_p_rise"][i][j]:
                raise WhipsError("char", f"{bench.name}: P falls before it rises at point ({i}, {j})")

    def energy(tag, i, j):
        return nutmeg.measured(result, f"energy_{tag}", i, j) * 1e12

    def mean(values):
        values = list(values)
        return sum(values) / len(values)

    pins = {bench.clock: (["clk_rise_en0"], ["clk_fall_en1", "clk_fall_en0"]),
            bench.data: (["en_rise_clk0"], ["en_fall_clk0"])}
    internal, capacitance = {}, {}
    for pin, (rising, falling) in pins.items():
        internal[pin] = {"rise": [mean(energy(t, i, j) for t in rising for j in range(columns)) for i in range(rows)],
                         "fall": [mean(energy(t, i, j) for t in falling for j in range(columns)) for i in range(rows)]}
        rise = mean(-nutmeg.measured(result, f"charge_{t}", i, j) / vdd for t in rising
                    for i in range(rows) for j in range(columns))
        fall = mean(nutmeg.measured(result, f"charge_{t}", i, j) / vdd for t in falling
                    for i in range(rows) for j in range(columns))
        capacitance[pin] = {"rise": rise * 1e12, "fall": fall * 1e12}

    # the pulse beyond the same CLK edge with the enable low; the load's charge comes back at the fall
    power = {"clk_p_rise": [[energy("pulse", i, j) - bench.load[j] * vdd * vdd - internal[bench.clock]["rise"][i]
                             for j in range(columns)] for i in range(rows)]}

    constraints = {}
    count = len(bench.constraint_points)
    for arc in ARCS:
        constraints[arc] = [[nutmeg.searched(result, arc, i, j) * 1e-3 for j in range(count)] for i in range(count)]

    leakage = []
    for k, (when, _) in enumerate(states(bench)):
        held = nutmeg.measured(result, "leakage_q", k, 0)
        if held > 0.1 * vdd:
            raise WhipsError("char", f"{bench.name}: the operating point of {when} holds P at {held:.3g} V")
        leakage.append({"when": when, "value": nutmeg.measured(result, "leakage", k, 0)})

    return {"index": {"clock_transition": bench.clock_transition, "input_transition": bench.input_transition,
                      "load": bench.load,
                      "constraint_clock": [bench.clock_transition[p] for p in bench.constraint_points],
                      "constraint_input": [bench.input_transition[p] for p in bench.constraint_points]},
            "tables": tables, "power": power, "internal": internal, "capacitance": capacitance,
            "constraints": constraints, "leakage": leakage}
