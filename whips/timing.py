"""Judge the timing report that blocks/zpipe/timing.tcl writes for the routed block."""

import argparse
from dataclasses import dataclass, field
import math
from pathlib import Path
import sys

from whips.errors import WhipsError

CHECKS = ("setup", "hold")
VIOLATIONS = ("max_transition", "max_capacitance")
UNITS = {"max_transition": "ns", "max_capacitance": "pF"}


@dataclass
class ClockPin:
    pin: str
    cell: str
    slew: float
    limit: float

    @property
    def margin(self):
        return self.limit - self.slew


@dataclass
class Limit:
    pin: str
    value: float
    limit: float
    slack: float


@dataclass
class PulseNet:
    net: str
    driver: str
    latches: int
    others: int


@dataclass
class Corner:
    name: str
    slacks: dict = field(default_factory=lambda: {check: [] for check in CHECKS})
    violations: dict = field(default_factory=dict)
    limits: dict = field(default_factory=lambda: {kind: [] for kind in VIOLATIONS})
    clock_pins: list = field(default_factory=list)
    pulse_nets: list = field(default_factory=list)

    def worst(self, check):
        """The least slack of CHECK and its endpoint; the first listed wins a tie."""
        return min(self.slacks[check], key=lambda entry: entry[0])

    def worst_limit(self, kind):
        """The pin with the least slack under its KIND limit; the first listed wins a tie."""
        return min(self.limits[kind], key=lambda pin: pin.slack)

    def worst_clock_pin(self):
        """The clock input with the least margin under its slew limit."""
        return min(self.clock_pins, key=lambda pin: pin.margin)


def _fail(message):
    return WhipsError("timing", message)


def _number(text, where, kind=float):
    try:
        value = kind(text)
    except ValueError:
        raise _fail(f"{where}: '{text}' is not a number") from None
    if isinstance(value, float) and not math.isfinite(value):
        raise _fail(f"{where}: '{text}' is not a finite number")
    return value


def _add_limit(limits, values, where):
    """One record of kind, pin, value, limit and slack, added to LIMITS by kind."""
    kind, pin = values[0], values[1]
    if any(entry.pin == pin for entry in limits[kind]):
        raise _fail(f"{where}: the {kind} limit of {pin} is given twice")
    limits[kind].append(Limit(pin, *(_number(value, where) for value in values[2:])))


def limit_records(text, source="report"):
    """Pin limits by kind from text that holds only the limit records of limits.tcl."""
    limits = {kind: [] for kind in VIOLATIONS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{source} line {number}"
        if words[0] != "limit" or len(words) != 6 or words[1] not in VIOLATIONS:
            raise _fail(f"{where}: cannot read '{line.strip()}'")
        _add_limit(limits, words[1:], where)
    missing = [kind for kind in VIOLATIONS if not limits[kind]]
    if missing:
        raise _fail(f"{source}: no {' or '.join(missing)} limits")
    return limits


def read(text, source="report"):
    """Corners of a report by name. Every line must be one of the records timing.tcl writes."""
    corners = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source} line {number}"
        words = line.split()
        if not words:
            continue
        record, values = words[0], words[1:]

        if record == "corner" and len(values) == 1:
            if current:
                raise _fail(f"{where}: corner {values[0]} starts inside corner {current.name}")
            if values[0] in corners:
                raise _fail(f"{where}: corner {values[0]} appears twice")
            current = Corner(values[0])
            continue
        if current is None:
            raise _fail(f"{where}: '{line.strip()}' stands outside a corner")

        if record in CHECKS and len(values) == 2:
            current.slacks[record].append((_number(values[0], where), values[1]))
        elif record == "limit" and len(values) == 5 and values[0] in VIOLATIONS:
            _add_limit(current.limits, values, where)
        elif record == "violations" and len(values) == 2 and values[0] in VIOLATIONS:
            if values[0] in current.violations:
                raise _fail(f"{where}: {values[0]} violations are given twice")
            current.violations[values[0]] = _number(values[1], where, int)
        elif record == "clock_pin" and len(values) == 4:
            current.clock_pins.append(ClockPin(values[0], values[1], _number(values[2], where),
                                               _number(values[3], where)))
        elif record == "pulse_net" and len(values) == 4:
            current.pulse_nets.append(PulseNet(values[0], values[1], _number(values[2], where, int),
                                               _number(values[3], where, int)))
        elif record == "end" and values == [current.name]:
            _complete(current, where)
            corners[current.name] = current
            current = None
        else:
            raise _fail(f"{where}: cannot read '{line.strip()}'")
    if current:
        raise _fail(f"{source}: corner {current.name} has no end line")
    return corners


def _complete(corner, where):
    missing = [check for check in CHECKS if not corner.slacks[check]]
    missing += [f"{kind} limits" for kind in VIOLATIONS if not corner.limits[kind]]
    missing += [f"{kind} violations" for kind in VIOLATIONS if kind not in corner.violations]
    missing += ["clock pins"] * (not corner.clock_pins) + ["pulse nets"] * (not corner.pulse_nets)
    if missing:
        raise _fail(f"{where}: corner {corner.name} has no {', '.join(missing)}")


def judge(corners, wanted):
    """Problems of the wanted corners, one line each; a corner that is not there fails."""
    absent = [name for name in wanted if name not in corners]
    if absent:
        raise _fail(f"no corner {', '.join(absent)} in the report")
    problems = []
    for name in wanted:
        corner = corners[name]
        for check in CHECKS:
            slack, endpoint = corner.worst(check)
            if slack < 0:
                problems.append(f"{name}: {check} slack {slack:.4f} ns at {endpoint}")
        for kind in VIOLATIONS:
            unit = UNITS[kind]
            for pin in corner.limits[kind]:
                if pin.slack < 0:
                    problems.append(f"{name}: {kind} {pin.value:.4f} {unit} at {pin.pin}, over its limit "
                                    f"of {pin.limit:.4f} {unit} (slack {pin.slack:.4f} {unit})")
            if corner.violations[kind]:
                problems.append(f"{name}: {corner.violations[kind]} {kind} violations")
        for pin in corner.clock_pins:
            if pin.slew > pin.limit:
                problems.append(f"{name}: slew {pin.slew:.4f} ns at {pin.pin} ({pin.cell}), "
                                f"over its limit of {pin.limit:.4f} ns")
        for net in corner.pulse_nets:
            if net.others:
                problems.append(f"{name}: pulse net {net.net} from {net.driver} has {net.others} "
                                f"pins besides latch P pins")
            if not net.latches:
                problems.append(f"{name}: pulse net {net.net} from {net.driver} reaches no latch")
    return problems


def summary(corners, wanted):
    rows = ["| corner | worst setup (ns) | worst hold (ns) | least clock slew margin (ns) |",
            "|---|---|---|---|"]
    for name in wanted:
        corner = corners[name]
        setup, hold, pin = corner.worst("setup"), corner.worst("hold"), corner.worst_clock_pin()
        rows.append(f"| {name} | {setup[0]:.4f} at {setup[1]} | {hold[0]:.4f} at {hold[1]} | "
                    f"{pin.margin:.4f} at {pin.pin}, {pin.slew:.4f} of {pin.limit:.4f} |")
    rows += ["", "| corner | least max_transition slack (ns) | least max_capacitance slack (pF) |",
             "|---|---|---|"]
    for name in wanted:
        cells = [f"{pin.slack:.4f} at {pin.pin}, {pin.value:.4f} of {pin.limit:.4f}"
                 for pin in map(corners[name].worst_limit, VIOLATIONS)]
        rows.append(f"| {name} | {' | '.join(cells)} |")
    return "\n".join(rows)


def check(path, wanted):
    path = Path(path)
    if not path.is_file():
        raise _fail(f"no report {path}")
    corners = read(path.read_text(), str(path))
    problems = judge(corners, wanted)
    if problems:
        raise _fail(f"{path}:\n" + "\n".join(problems))
    return summary(corners, wanted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whips.timing",
                                     description="Judge the routed block's timing report.")
    parser.add_argument("report")
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        print(check(args.report, args.corners))
    except WhipsError as error:
        print(f"whips: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
