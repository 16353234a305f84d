"""Folding and column placement of a cell's transistors."""

from dataclasses import dataclass, field
import math

from ortools.sat.python import cp_model

from whips.errors import WhipsError

SEED = 1
PLACE_WORK_LIMIT = 20.0
BREAK_WEIGHT = 1000


@dataclass
class Finger:
    device: str
    polarity: str
    magic_type: str
    gate: str
    left: str
    right: str
    w: float
    l: float


@dataclass
class Column:
    gate: str
    l: float
    fingers: dict = field(default_factory=dict)  # polarity -> Finger

    def nets(self):
        names = {self.gate}
        for finger in self.fingers.values():
            names.update((finger.left, finger.right))
        return names


@dataclass
class Placement:
    columns: list          # in order, each finger oriented left to right
    breaks: list           # breaks[i]: diffusion break between columns i and i+1
    status: str


def row_height(template, polarity, magic_type):
    rows = template["rows"]
    if magic_type == "nfetlvt":
        return round(rows["lvt_nfet_y1"] - rows["lvt_nfet_y0"], 4)
    if polarity == "n":
        return round(rows["nfet_y1"] - rows["nfet_y0"], 4)
    return round(rows["pfet_y1"] - rows["pfet_y0"], 4)


def fold(devices, template):
    """Split every device into equal fingers no wider than its diffusion row."""
    grid = template["rules"]["layout_grid"]
    fingers = []
    for device in devices:
        height = row_height(template, device.polarity, device.magic_type)
        count = math.ceil(device.w / height - 1e-9)
        width = round(round(device.w / count / grid) * grid, 4)
        if abs(width * count - device.w) > 0.005 * device.w:
            raise WhipsError("place", f"{device.name}: w={device.w} does not split into {count} fingers on the {grid} um grid")
        if device.magic_type == "nfetlvt" and width < template["rules"]["lvt_finger_min"] - 1e-9:
            raise WhipsError("place", f"{device.name}: lvt finger {width} um is under the model's least width")
        for _ in range(count):
            fingers.append(Finger(device.name, device.polarity, device.magic_type, device.gate,
                                  device.source, device.drain, width, device.l))
    return fingers


def pair(fingers):
    """Stack an nfet and a pfet finger on one gate column where they share a gate net and length."""
    columns = []
    waiting = [f for f in fingers if f.polarity == "p"]
    for finger in fingers:
        if finger.polarity != "n":
            continue
        column = Column(finger.gate, finger.l, {"n": finger})
        for index, partner in enumerate(waiting):
            if partner.gate == finger.gate and abs(partner.l - finger.l) < 1e-9:
                column.fingers["p"] = waiting.pop(index)
                break
        columns.append(column)
    for finger in waiting:
        columns.append(Column(finger.gate, finger.l, {"p": finger}))
    return columns


def needs_break(left, right):
    """True where some row's diffusion cannot run on from LEFT to RIGHT."""
    for polarity in ("n", "p"):
        a = left.fingers.get(polarity)
        b = right.fingers.get(polarity)
        if a is None and b is None:
            continue
        if a is None or b is None or a.right != b.left:
            return True
    return False


def _ends(finger, flipped):
    return (finger.right, finger.left) if flipped else (finger.left, finger.right)


def place(columns, work_limit=PLACE_WORK_LIMIT):
    """Order the columns and flip the fingers for the fewest diffusion breaks, then the shortest nets."""
    count = len(columns)
    if count == 0:
        raise WhipsError("place", "no transistors to place")
    model = cp_model.CpModel()

    flip = {(k, p): model.NewBoolVar(f"flip_{k}_{p}") for k, column in enumerate(columns) for p in column.fingers}
    position = [model.NewIntVar(0, count - 1, f"pos_{k}") for k in range(count)]
    model.AddAllDifferent(position)

    # order as a path through a dummy node 0
    arcs = []
    follows = {}
    for k in range(count):
        start = model.NewBoolVar(f"start_{k}")
        end = model.NewBoolVar(f"end_{k}")
        arcs.append((0, k + 1, start))
        arcs.append((k + 1, 0, end))
        model.Add(position[k] == 0).OnlyEnforceIf(start)
        model.Add(position[k] == count - 1).OnlyEnforceIf(end)
        for j in range(count):
            if j != k:
                literal = model.NewBoolVar(f"next_{k}_{j}")
                follows[k, j] = literal
                arcs.append((k + 1, j + 1, literal))
                model.Add(position[j] == position[k] + 1).OnlyEnforceIf(literal)
    if count == 1:
        arcs.append((1, 1, model.NewBoolVar("alone")))
    model.AddCircuit(arcs)

    # a break wherever a row's diffusion cannot run on from one column to the next
    breaks = []
    for (k, j), literal in follows.items():
        broken = model.NewBoolVar(f"break_{k}_{j}")
        breaks.append(broken)
        for polarity in ("n", "p"):
            left = columns[k].fingers.get(polarity)
            right = columns[j].fingers.get(polarity)
            if left is None and right is None:
                continue
            if left is None or right is None:
                model.AddImplication(literal, broken)
                continue
            for flip_left in (False, True):
                for flip_right in (False, True):
                    if _ends(left, flip_left)[1] == _ends(right, flip_right)[0]:
                        continue
                    model.AddBoolOr([literal.Not(),
                                     flip[k, polarity].Not() if flip_left else flip[k, polarity],
                                     flip[j, polarity].Not() if flip_right else flip[j, polarity],
                                     broken])

    # wiring estimate: the span of each net over the columns
    spans = []
    for net in sorted(set().union(*(c.nets() for c in columns))):
        members = [position[k] for k, column in enumerate(columns) if net in column.nets()]
        if len(members) < 2:
            continue
        low = model.NewIntVar(0, count - 1, f"low_{net}")
        high = model.NewIntVar(0, count - 1, f"high_{net}")
        model.AddMinEquality(low, members)
        model.AddMaxEquality(high, members)
        spans.append(high - low)

    model.Minimize(BREAK_WEIGHT * sum(breaks) + sum(spans))

    solver = cp_model.CpSolver()
    solver.parameters.random_seed = SEED
    solver.parameters.num_workers = 1
    solver.parameters.max_deterministic_time = work_limit
    status = solver.Solve(model)
    name = solver.StatusName(status)
    if status != cp_model.OPTIMAL:
        raise WhipsError("place", f"solver status {name}, no proven placement")

    order = sorted(range(count), key=lambda k: solver.Value(position[k]))
    placed = []
    for k in order:
        column = columns[k]
        oriented = {}
        for polarity, finger in column.fingers.items():
            left, right = _ends(finger, solver.Value(flip[k, polarity]))
            oriented[polarity] = Finger(finger.device, finger.polarity, finger.magic_type, finger.gate,
                                        left, right, finger.w, finger.l)
        placed.append(Column(column.gate, column.l, oriented))
    gaps = [needs_break(a, b) for a, b in zip(placed, placed[1:])]
    return Placement(placed, gaps, name)
