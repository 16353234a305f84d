"""Folding and column placement of a cell's transistors."""

from dataclasses import dataclass, field
import math

from ortools.sat.python import cp_model

from whips.errors import WhipsError
from whips.layout import BREAK, OPEN, SHARED, Gap, Geometry, column_narrow

SEED = 1
PLACE_WORK_LIMIT = 20.0
RAILS = {"VGND", "VPWR", "VNB", "VPB", "VDDV", "VSSV"}
SUPPLIES = {"VGND", "VPWR"}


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

    @property
    def split(self):
        """True where the nfet and the pfet of the column have gates of two nets, on two poly pieces."""
        return len({finger.gate for finger in self.fingers.values()}) > 1

    def nets(self):
        names = {finger.gate for finger in self.fingers.values()} or {self.gate}
        for finger in self.fingers.values():
            names.update((finger.left, finger.right))
        return names


@dataclass
class Placement:
    columns: list          # in order, each finger oriented left to right
    gaps: list             # gaps[i]: how the diffusion runs from column i to i+1
    status: str
    density: int = 0       # most signal nets crossing one gap

    @property
    def breaks(self):
        return [BREAK in (gap.n, gap.p) for gap in self.gaps]


def row_height(template, polarity, magic_type):
    rows = template["rows"]
    if magic_type == "nfetlvt":
        return round(rows["lvt_nfet_y1"] - rows["lvt_nfet_y0"], 4)
    if polarity == "n":
        return round(rows["nfet_y1"] - rows["nfet_y0"], 4)
    if magic_type == "pfet":
        return round(rows["svt_pfet_y1"] - rows["svt_pfet_y0"], 4)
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


def pair(fingers, geometry=None):
    """Stack an nfet and a pfet finger on one gate column where they share a gate net and length.

    With GEOMETRY, the nfet and pfet of a transmission gate or clocked inverter
    (gates of a net and its inverse, one diffusion net in common) first share a
    column of their own, with the gate cut between the rows, as hand layouts
    draw them. Both fingers must leave room for a contact of each piece.
    """
    columns = []
    waiting = [f for f in fingers if f.polarity == "p"]
    if geometry is not None:
        inverse = _inverses(fingers)
        for finger in fingers:
            if finger.polarity != "n" or not geometry.split_fits(finger):
                continue
            for index, partner in enumerate(waiting):
                if partner.gate != finger.gate and abs(partner.l - finger.l) < 1e-9 \
                        and partner.gate in inverse.get(finger.gate, ()) and geometry.split_fits(partner) \
                        and ({finger.left, finger.right} & {partner.left, partner.right}) - RAILS:
                    columns.append(Column(finger.gate, finger.l, {"n": finger, "p": waiting.pop(index)}))
                    break
    taken = {id(f) for column in columns for f in column.fingers.values()}
    for finger in fingers:
        if finger.polarity != "n" or id(finger) in taken:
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


def _inverses(fingers):
    """Each net's inverses: B for A where an nfet to VGND or VSSV and a pfet to VPWR or VDDV, both gated by A, drive B.

    Each pair is listed both ways round, so either net names the other.
    """
    pulled = {"n": {}, "p": {}}
    rails = {"n": {"VGND", "VSSV"}, "p": {"VPWR", "VDDV"}}
    for finger in fingers:
        ends = {finger.left, finger.right}
        for rail in rails[finger.polarity] & ends:
            driven = (ends - {rail}) or {rail}
            pulled[finger.polarity].setdefault(finger.gate, set()).update(driven)
    inverse = {}
    for gate in sorted(set(pulled["n"]) & set(pulled["p"])):
        for net in sorted(pulled["n"][gate] & pulled["p"][gate] - RAILS):
            inverse.setdefault(gate, set()).add(net)
            inverse.setdefault(net, set()).add(gate)
    return inverse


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


def gap_between(left, right, geometry):
    """How each diffusion row runs on from LEFT to RIGHT, and the steps the gap adds.

    A row is shared where both columns have a finger there and the ends carry one
    net, broken where they carry two, and open where only one column or neither
    has a finger there. Gates of two nets on shared diffusion sit one step further
    apart unless both columns are narrow enough to stagger their poly contacts.
    """
    rows = {}
    for polarity in ("n", "p"):
        a = left.fingers.get(polarity)
        b = right.fingers.get(polarity)
        if a is None or b is None:
            rows[polarity] = OPEN
        elif a.right == b.left:
            rows[polarity] = SHARED
        else:
            rows[polarity] = BREAK
    # a shared row of two heights keeps the taller diffusion a gate length from the other gate
    uneven = any(rows[p] == SHARED and left.fingers[p].w != right.fingers[p].w for p in rows)
    if BREAK in rows.values():
        extra = geometry.break_steps()
    elif uneven or left.split or right.split:
        # the pieces of a cut gate take the low and the top contact heights, which a gate two steps
        # away can stagger with at neither
        extra = 1
    elif left.gate != right.gate and not (column_narrow(geometry, left) and column_narrow(geometry, right)):
        extra = 1
    else:
        extra = 0
    return Gap(rows["n"], rows["p"], extra)


def _orientations(column):
    """Each distinct way to flip the column's fingers, as oriented columns."""
    found = []
    seen = set()
    choices = [(p, f) for p, f in column.fingers.items()]
    for flips in range(1 << len(choices)):
        oriented = {}
        for bit, (polarity, finger) in enumerate(choices):
            left, right = _ends(finger, bool(flips >> bit & 1))
            oriented[polarity] = Finger(finger.device, finger.polarity, finger.magic_type, finger.gate,
                                        left, right, finger.w, finger.l)
        key = tuple(sorted((p, f.left, f.right) for p, f in oriented.items()))
        if key not in seen:
            seen.add(key)
            found.append(Column(column.gate, column.l, oriented))
    return found


def _ends(finger, flipped):
    return (finger.right, finger.left) if flipped else (finger.left, finger.right)


def _signal_ends(column, side, gap=None):
    """Diffusion ends on SIDE of COLUMN that close a run and carry a signal net rather than a rail.

    Rails on the outer ends of a run keep the drains of switches and outputs on shared,
    smaller diffusion, where they add the least junction leakage and capacitance.
    """
    count = 0
    for polarity, finger in column.fingers.items():
        if gap is not None and gap.row(polarity) == SHARED:
            continue
        net = finger.left if side == "left" else finger.right
        if net not in SUPPLIES:
            count += 1
    return count


def _signal_nets(column):
    return column.nets() - RAILS


def stage_of(columns, stages):
    """Each column's place in STAGES, a list of device name lists: the earliest stage of its fingers."""
    index = {}
    for number, devices in enumerate(stages):
        for device in devices:
            if device in index:
                raise WhipsError("place", f"device {device} is in two placement stages")
            index[device] = number
    found = set()
    order = []
    for column in columns:
        numbers = []
        for finger in column.fingers.values():
            if finger.device not in index:
                raise WhipsError("place", f"device {finger.device} is in no placement stage")
            found.add(finger.device)
            numbers.append(index[finger.device])
        order.append(min(numbers))
    unknown = sorted(set(index) - found)
    if unknown:
        raise WhipsError("place", f"placement stages name {unknown[0]}, which the schematic does not have")
    return order


def flow_stages(columns, inputs, schematic=None):
    """Placement stages that follow the signal from the INPUTS, one per channel-connected group.

    Devices joined through source or drain by any net but a rail form a group,
    as a gate and the devices it drives through its channels do. A group's
    place in the flow is one more than that of the first of its gate nets that
    the inputs reach, and a net takes the place of the group that drives it
    first. Groups keep that order, and among equals the order of their first
    devices in SCHEMATIC (a list of device names; the columns' order without
    it); groups that no input reaches come last.
    """
    fingers = [f for column in columns for f in column.fingers.values()]
    names = list(dict.fromkeys(f.device for f in fingers))
    if schematic is not None:
        names = [name for name in schematic if name in names] + [name for name in names if name not in schematic]
    parent = {name: name for name in names}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    by_net = {}
    for f in fingers:
        for net in (f.left, f.right):
            if net not in RAILS:
                by_net.setdefault(net, []).append(f.device)
    for members in by_net.values():
        for other in members[1:]:
            parent[root(other)] = root(members[0])
    groups = {}
    for name in names:
        groups.setdefault(root(name), []).append(name)
    gates = {key: {f.gate for f in fingers if root(f.device) == key} for key in groups}
    drives = {key: {net for f in fingers if root(f.device) == key for net in (f.left, f.right)} - RAILS
              for key in groups}
    if not any(gates[key] & set(inputs) for key in groups):
        raise WhipsError("place", f"no device has an input ({', '.join(sorted(inputs)) or 'none given'}) "
                                  "on its gate, so the signal order has no start")
    reached = set(inputs)
    level = {}
    frontier = sorted(set(inputs))
    depth = 0
    while frontier:
        depth += 1
        found = []
        for key in groups:
            if key not in level and gates[key] & set(frontier):
                level[key] = depth
                found += [net for net in sorted(drives[key]) if net not in reached]
        reached.update(found)
        frontier = sorted(set(found))
    order = sorted(groups, key=lambda key: (level.get(key, depth + 1), min(names.index(n) for n in groups[key])))
    return [groups[key] for key in order]


def place(columns, template, work_limit=PLACE_WORK_LIMIT, max_density=None, stages=None):
    """Order and flip the columns for the least width, then the fewest nets across a gap.

    Each column enters the model once per distinct flip of its fingers, and a
    circuit through a start node visits exactly one flip of every column. One
    proven solve takes, in strict order, the least width (the steps the gaps
    add), the fewest signal nets crossing any gap (the tracks the router needs),
    the shortest nets, and the fewest signal nets on the ends of diffusion runs.
    MAX_DENSITY bounds the nets across a gap; with it, None means no placement
    meets the bound. STAGES, lists of device names, keeps the columns of each
    stage left of the next stage's, which makes the model small enough to prove
    for a flop.
    """
    count = len(columns)
    if count == 0:
        raise WhipsError("place", "no transistors to place")
    geometry = Geometry(template)
    model = cp_model.CpModel()

    nodes = [(k, oriented) for k, column in enumerate(columns) for oriented in _orientations(column)]
    arcs = []
    visit = {}
    starts = {}
    arc_of = {}
    position = [model.NewIntVar(0, count - 1, f"position_{k}") for k in range(count)]
    model.AddAllDifferent(position)
    ends = []
    for index, (k, oriented) in enumerate(nodes, start=1):
        start = model.NewBoolVar(f"start_{index}")
        end = model.NewBoolVar(f"end_{index}")
        skip = model.NewBoolVar(f"skip_{index}")
        arcs += [(0, index, start), (index, 0, end), (index, index, skip)]
        starts[index] = start
        visit.setdefault(k, []).append(skip.Not())
        model.Add(position[k] == 0).OnlyEnforceIf(start)
        ends.append(_signal_ends(oriented, "left") * start + _signal_ends(oriented, "right") * end)
    widths = []
    between = {}
    for a, (k, left) in enumerate(nodes, start=1):
        for b, (j, right) in enumerate(nodes, start=1):
            if k == j:
                continue
            literal = model.NewBoolVar(f"next_{a}_{b}")
            arcs.append((a, b, literal))
            gap = gap_between(left, right, geometry)
            arc_of[a, b] = (literal, gap)
            if gap.extra:
                widths.append(gap.extra * literal)
            between.setdefault((k, j), []).append(literal)
            unshared = _signal_ends(left, "right", gap) + _signal_ends(right, "left", gap)
            if unshared:
                ends.append(unshared * literal)
    for (k, j), literals in between.items():
        follows = model.NewBoolVar(f"follows_{k}_{j}")
        model.Add(sum(literals) == follows)
        model.Add(position[j] == position[k] + 1).OnlyEnforceIf(follows)
    for k in range(count):
        model.AddExactlyOne(visit[k])
    model.AddCircuit(arcs)
    if stages is not None:
        order = stage_of(columns, stages)
        for k in range(count):
            for j in range(count):
                if order[k] < order[j]:
                    model.Add(position[k] < position[j])
    elif count > 1:
        # a placement read backwards is as good, so keep the one with the first column on the left
        model.Add(position[0] < position[count - 1])

    # nets crossing each gap between placed columns, which the router carries along the cell
    spans = []
    crossing = {g: [] for g in range(count - 1)}
    for net in sorted(set().union(*(_signal_nets(c) for c in columns))):
        members = [position[k] for k, column in enumerate(columns) if net in column.nets()]
        if len(members) < 2:
            continue
        low = model.NewIntVar(0, count - 1, f"low_{net}")
        high = model.NewIntVar(0, count - 1, f"high_{net}")
        model.AddMinEquality(low, members)
        model.AddMaxEquality(high, members)
        spans.append(high - low)
        for g in crossing:
            after = model.NewBoolVar(f"{net}_starts_by_{g}")
            before = model.NewBoolVar(f"{net}_ends_after_{g}")
            model.Add(low <= g).OnlyEnforceIf(after)
            model.Add(low > g).OnlyEnforceIf(after.Not())
            model.Add(high > g).OnlyEnforceIf(before)
            model.Add(high <= g).OnlyEnforceIf(before.Not())
            crosses = model.NewBoolVar(f"{net}_crosses_{g}")
            model.AddBoolAnd([after, before]).OnlyEnforceIf(crosses)
            model.AddBoolOr([after.Not(), before.Not()]).OnlyEnforceIf(crosses.Not())
            crossing[g].append(crosses)
    density = model.NewIntVar(0, len(spans), "density")
    for members in crossing.values():
        model.Add(sum(members) <= density)
    if max_density is not None:
        model.Add(density <= max_density)

    # least width first, then the fewest nets across any gap, then the shortest nets, then the
    # fewest signal nets on the ends of diffusion runs: each weight exceeds all that comes after it
    end_weight = 1
    wiring_weight = 4 * count + 1
    density_weight = wiring_weight * (len(spans) * max(count - 1, 1) + 1)
    width_weight = density_weight * (len(spans) + 1)
    model.Minimize(width_weight * sum(widths) + density_weight * density + wiring_weight * sum(spans)
                   + end_weight * sum(ends))
    solver, status = _solve(model, work_limit)
    name = solver.StatusName(status)
    if status == cp_model.INFEASIBLE and max_density is not None:
        return None
    if status != cp_model.OPTIMAL:
        raise WhipsError("place", f"solver status {name}, no proven placement")

    successor = {a: b for (a, b), (literal, _) in arc_of.items() if solver.Value(literal)}
    first = next(a for a, literal in starts.items() if solver.Value(literal))
    order = [first]
    while order[-1] in successor:
        order.append(successor[order[-1]])
    if len(order) != count:
        raise WhipsError("place", f"the placement visits {len(order)} of {count} columns")
    placed = [nodes[a - 1][1] for a in order]
    gaps = [arc_of[a, b][1] for a, b in zip(order, order[1:])]
    return Placement(placed, gaps, name, solver.Value(density))


def widen(placement, sites, steps_per_site):
    """PLACEMENT with one site of space put into each of its SITES busiest gaps.

    The busiest gaps are those that the most signal nets cross, leftmost first
    among equals, because the router runs short of tracks there and not at the
    cell's end. More sites than gaps go round the gaps again.
    """
    columns = placement.columns
    crossing = []
    for g in range(len(columns) - 1):
        left = set().union(*(_signal_nets(c) for c in columns[:g + 1]))
        right = set().union(*(_signal_nets(c) for c in columns[g + 1:]))
        crossing.append(len(left & right))
    busiest = sorted(range(len(crossing)), key=lambda g: (-crossing[g], g))
    added = [0] * len(crossing)
    for site in range(sites):
        added[busiest[site % len(busiest)]] += steps_per_site
    gaps = [Gap(gap.n, gap.p, gap.extra + more) for gap, more in zip(placement.gaps, added)]
    return Placement(list(columns), gaps, placement.status, placement.density)


def _solve(model, work_limit):
    solver = cp_model.CpSolver()
    solver.parameters.random_seed = SEED
    solver.parameters.num_workers = 1
    solver.parameters.max_deterministic_time = work_limit
    return solver, solver.Solve(model)
