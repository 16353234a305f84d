"""Grid router for one cell: every net a connected tree, solved with CP-SAT.

The grid has li1 and met1 nodes on every column and track row, poly nodes on
the gates' contact row, and via edges (licon, mcon, via1) between them. Each
net carries a flow from its first terminal to the others, so a net is connected
exactly when its flow can be routed. Spacing that the grid pitch does not keep
is written as pairwise exclusions between nodes, measured on the shapes each
node draws as a wire and as a via landing pad.
"""

from dataclasses import dataclass, field
import itertools

from ortools.sat.python import cp_model

from whips.errors import WhipsError
from whips.layout import Rect, box

SEED = 1
ROUTE_WORK_LIMIT = 60.0

COST = {"li1_h": 3, "li1_v": 3, "met1_h": 4, "met1_v": 4, "mcon": 6, "via1": 8, "polycont": 6, "poly": 4, "access": 0}


@dataclass
class Terminal:
    name: str
    net: str
    nodes: list = field(default_factory=list)   # grid nodes it touches
    forced: list = field(default_factory=list)  # nodes its own metal covers
    vias: list = field(default_factory=list)    # met1 nodes that reach it through via1


@dataclass
class Route:
    shapes: list       # (Rect, net)
    pins: dict         # net -> li1 Rect on a track point
    status: str


class Grid:
    def __init__(self, cell, rules, via_rows):
        self.cell = cell
        self.rules = rules
        self.nodes = []
        self.shape = {}     # node -> base Rect
        self.pads = {}      # node -> {via kind: Rect}
        self.edges = []     # (kind, u, v)
        step, ys = cell.step, cell.row_y
        li1, met1 = rules["li1_width"], rules["met1_width"]
        licon = rules["licon_size"]
        mcon_pad = (rules["mcon_size"] + 2 * rules["met1_mcon_enclosure_end"],
                    rules["mcon_size"] + 2 * rules["met1_mcon_enclosure"])
        via_pad = (rules["via1_size"] + 2 * rules["met1_via1_enclosure_end"],
                   rules["via1_size"] + 2 * rules["met1_via1_enclosure"])
        poly_pad = (licon + 2 * rules["poly_licon_enclosure"], licon + 2 * rules["poly_licon_enclosure_end"])
        li1_pad = (li1, licon + 2 * rules["li1_licon_enclosure_end"])

        columns = range(1, cell.columns)
        for layer, width in (("li1", li1), ("met1", met1)):
            for c in columns:
                for j in range(cell.rows):
                    node = (layer, c, j)
                    self.nodes.append(node)
                    self.shape[node] = box(layer, c * step, ys[j], width, width)
                    self.pads[node] = {}
                    if layer == "met1":
                        self.pads[node]["mcon"] = box(layer, c * step, ys[j], *mcon_pad)
                        if j in via_rows:
                            self.pads[node]["via1"] = box(layer, c * step, ys[j], *via_pad)
            for c in columns:
                for j in range(cell.rows):
                    if c + 1 < cell.columns:
                        self.edges.append((layer + "_h", (layer, c, j), (layer, c + 1, j)))
                    if j + 1 < cell.rows:
                        self.edges.append((layer + "_v", (layer, c, j), (layer, c, j + 1)))
        for c in columns:
            for j in range(cell.rows):
                self.edges.append(("mcon", ("li1", c, j), ("met1", c, j)))

        # poly contacts on each gate, straps between neighbouring gates
        row = cell.contact_row
        gate_nodes = []
        for gate in cell.gates:
            node = ("poly", gate.column, row)
            self.nodes.append(node)
            self.shape[node] = gate.shape
            self.pads[node] = {"polycont": box("poly", gate.column * step, cell.contact_y, *poly_pad)}
            self.pads[("li1", gate.column, row)]["polycont"] = box("li1", gate.column * step, cell.contact_y, *li1_pad)
            self.edges.append(("polycont", node, ("li1", gate.column, row)))
            gate_nodes.append(node)
        for a, b in zip(gate_nodes, gate_nodes[1:]):
            self.edges.append(("poly", a, b))
        self.via_pad = via_pad

    def edge_rect(self, kind, u, v):
        step, ys = self.cell.step, self.cell.row_y
        if kind in ("li1_h", "li1_v", "met1_h", "met1_v"):
            layer = kind.split("_")[0]
            half = self.rules[layer + "_width"] // 2
            x0, x1 = sorted((u[1] * step, v[1] * step))
            y0, y1 = sorted((ys[u[2]], ys[v[2]]))
            return Rect(layer, x0 - half, y0 - half, x1 + half, y1 + half)
        if kind == "poly":
            half = self.rules["poly_width"] // 2
            y = self.cell.contact_y
            return Rect("poly", u[1] * step, y - half, v[1] * step, y + half)
        raise ValueError(kind)


def _spacing(rules, layer):
    return {"li1": rules["li1_space"], "met1": rules["met1_space"], "poly": rules["poly_space"]}[layer]


def route(cell, rules, nets, work_limit=ROUTE_WORK_LIMIT):
    """Route NETS, a dict net -> list of Terminal, on the cell's grid.

    Terminals named 'pin' are pin requirements: the net must reach one of
    their nodes, which are li1 nodes on the kit's track points.
    """
    via_rows = _via_rows(nets)
    grid = Grid(cell, rules, via_rows)
    model = cp_model.CpModel()
    names = sorted(nets)
    node_set = set(grid.nodes)

    # fixed shapes and the nodes they claim
    fixed = [(rect, net) for rect, net in cell.shapes if rect.layer in ("locali", "metal1", "poly") and net]
    layer_of = {"locali": "li1", "metal1": "met1", "poly": "poly"}
    reserved = {}       # node -> net allowed to use it
    pad_blocked = {}    # (node, via kind) -> net allowed
    for node in grid.nodes:
        base = grid.shape[node]
        for rect, owner in fixed:
            layer = layer_of[rect.layer]
            if layer != node[0]:
                continue
            space = _spacing(rules, layer)
            if node[0] == "poly" and rect is base:
                reserved[node] = owner
                continue
            if base.gap(rect) < space:
                if reserved.get(node, owner) != owner:
                    reserved[node] = None
                else:
                    reserved[node] = owner
            for kind, pad in grid.pads[node].items():
                if pad.gap(rect) < space:
                    key = (node, kind)
                    pad_blocked[key] = owner if pad_blocked.get(key, owner) == owner else None

    use = {}
    for node in grid.nodes:
        allowed = reserved.get(node, "*")
        for net in names:
            if allowed == "*" or allowed == net:
                use[net, node] = model.NewBoolVar(f"use_{net}_{node}")
        model.AddAtMostOne([use[net, node] for net in names if (net, node) in use])

    # edges, with via1 edges to the stripes added per net
    edges = {}
    for kind, u, v in grid.edges:
        for net in names:
            if (net, u) in use and (net, v) in use:
                if kind in ("mcon", "polycont"):
                    pad_node = v if kind == "mcon" else u
                    if pad_blocked.get((pad_node, kind), net) != net:
                        continue
                    if kind == "polycont" and pad_blocked.get((v, kind), net) != net:
                        continue
                edges[net, kind, u, v] = model.NewBoolVar(f"e_{net}_{kind}_{u}_{v}")
                model.AddImplication(edges[net, kind, u, v], use[net, u])
                model.AddImplication(edges[net, kind, u, v], use[net, v])

    # terminals as super nodes
    supply = {}
    access = {}
    for net in names:
        for terminal in nets[net]:
            sink = ("term", net, terminal.name)
            for node in terminal.forced:
                if (net, node) not in use:
                    raise WhipsError("route", f"terminal {terminal.name} of {net} sits on a node taken by another net")
                model.Add(use[net, node] == 1)
            for node in terminal.nodes:
                if (net, node) in use:
                    access[net, sink, node] = model.NewBoolVar(f"a_{net}_{terminal.name}_{node}")
                    model.AddImplication(access[net, sink, node], use[net, node])
            for node in terminal.vias:
                if (net, node) in use and pad_blocked.get((node, "via1"), net) == net:
                    key = (net, "via1", node, sink)
                    edges[key] = model.NewBoolVar(f"v_{net}_{node}")
                    model.AddImplication(edges[key], use[net, node])

    # flow per net from its first terminal
    for net in names:
        terminals = nets[net]
        count = len(terminals)
        if count < 2:
            continue
        arcs = []
        for (n, kind, u, v), literal in edges.items():
            if n == net:
                arcs.append((u, v, literal))
        for (n, sink, node), literal in access.items():
            if n == net:
                arcs.append((sink, node, literal))
        balance = {}
        for u, v, literal in arcs:
            forward = model.NewIntVar(0, count - 1, "")
            backward = model.NewIntVar(0, count - 1, "")
            model.Add(forward <= (count - 1) * literal)
            model.Add(backward <= (count - 1) * literal)
            balance.setdefault(u, []).extend([(-1, forward), (1, backward)])
            balance.setdefault(v, []).extend([(1, forward), (-1, backward)])
        sinks = [("term", net, t.name) for t in terminals]
        for point, flows in balance.items():
            total = sum(sign * flow for sign, flow in flows)
            if point == sinks[0]:
                model.Add(total == -(count - 1))
            elif point in sinks:
                model.Add(total == 1)
            else:
                model.Add(total == 0)
        # a terminal with no legal access leaves the model infeasible, which the solve reports
        for sink in sinks:
            if sink not in balance:
                model.AddBoolOr([])

    # spacing between nodes of different nets
    pads_of = {}
    for (net, kind, u, v), literal in edges.items():
        if kind == "mcon":
            pads_of.setdefault((v, kind), {}).setdefault(net, []).append(literal)
        elif kind == "polycont":
            pads_of.setdefault((u, kind), {}).setdefault(net, []).append(literal)
            pads_of.setdefault((v, kind), {}).setdefault(net, []).append(literal)
        elif kind == "via1":
            pads_of.setdefault((u, kind), {}).setdefault(net, []).append(literal)
    step = cell.step
    by_layer = {}
    for node in grid.nodes:
        by_layer.setdefault(node[0], []).append(node)
    for layer, members in by_layer.items():
        space = _spacing(rules, layer)
        reach = 3 * step
        for a, b in itertools.combinations(members, 2):
            if abs(a[1] - b[1]) * step > reach or abs(cell.row_y[a[2]] - cell.row_y[b[2]]) > reach:
                continue
            for (kind_a, rect_a), (kind_b, rect_b) in itertools.product(
                    _node_shapes(grid, a), _node_shapes(grid, b)):
                if rect_a.gap(rect_b) < space:
                    _exclude(model, names, use, pads_of, a, kind_a, b, kind_b)
                    _exclude(model, names, use, pads_of, b, kind_b, a, kind_a)

    cost = []
    for (net, kind, u, v), literal in edges.items():
        cost.append(COST.get(kind, 4) * literal)
    for literal in use.values():
        cost.append(literal)
    model.Minimize(sum(cost))

    solver = cp_model.CpSolver()
    solver.parameters.random_seed = SEED
    solver.parameters.num_workers = 1
    solver.parameters.max_deterministic_time = work_limit
    solver.parameters.linearization_level = 2
    status = solver.Solve(model)
    name = solver.StatusName(status)
    if status != cp_model.OPTIMAL:
        raise WhipsError("route", f"solver status {name}, no proven routing")

    return _shapes(cell, rules, grid, nets, names, use, edges, access, solver, name)


def _via_rows(nets):
    rows = set()
    for terminals in nets.values():
        for terminal in terminals:
            rows.update(node[2] for node in terminal.vias)
    return rows


def _node_shapes(grid, node):
    return [("base", grid.shape[node])] + list(grid.pads[node].items())


def _usage(use, pads_of, net, node, kind):
    if kind == "base":
        return [use[net, node]] if (net, node) in use else []
    return pads_of.get((node, kind), {}).get(net, [])


def _exclude(model, names, use, pads_of, a, kind_a, b, kind_b):
    """Forbid shape KIND_A at node A together with shape KIND_B of another net at node B."""
    for net in names:
        mine = _usage(use, pads_of, net, a, kind_a)
        if not mine:
            continue
        others = [lit for other in names if other != net for lit in _usage(use, pads_of, other, b, kind_b)]
        if not others:
            continue
        if kind_a == "base":
            model.Add(mine[0] + sum(others) <= 1)
        else:
            for literal in mine:
                model.Add(literal + sum(others) <= 1)


def _shapes(cell, rules, grid, nets, names, use, edges, access, solver, status):
    step, ys = cell.step, cell.row_y
    shapes = []
    pins = {}
    for (net, node), literal in sorted(use.items(), key=lambda item: (item[0][0], item[0][1])):
        if solver.Value(literal) and node[0] in ("li1", "met1"):
            shapes.append((_magic(grid.shape[node]), net))
    for (net, kind, u, v), literal in sorted(edges.items(), key=lambda item: (item[0][0], item[0][1], str(item[0][2]), str(item[0][3]))):
        if not solver.Value(literal):
            continue
        if kind in ("li1_h", "li1_v", "met1_h", "met1_v", "poly"):
            rect = grid.edge_rect(kind, u, v)
            shapes.append((_magic(rect), net))
        elif kind == "mcon":
            x, y = u[1] * step, ys[u[2]]
            shapes.append((box("metal1", x, y, grid.pads[v]["mcon"].x1 - grid.pads[v]["mcon"].x0,
                               grid.pads[v]["mcon"].y1 - grid.pads[v]["mcon"].y0), net))
            shapes.append((box("viali", x, y, rules["mcon_size"], rules["mcon_size"]), net))
        elif kind == "polycont":
            x, y = u[1] * step, cell.contact_y
            pad = grid.pads[u]["polycont"]
            shapes.append((box("poly", x, y, pad.x1 - pad.x0, pad.y1 - pad.y0), net))
            lipad = grid.pads[v]["polycont"]
            shapes.append((box("locali", x, y, lipad.x1 - lipad.x0, lipad.y1 - lipad.y0), net))
            shapes.append((box("polycont", x, y, rules["licon_size"], rules["licon_size"]), net))
        elif kind == "via1":
            x, y = u[1] * step, ys[u[2]]
            shapes.append((box("metal1", x, y, *grid.via_pad), net))
            shapes.append((box("via1", x, y, rules["via1_magic"], rules["via1_magic"]), net))
    for (net, sink, node), literal in sorted(access.items(), key=lambda item: (item[0][0], str(item[0][1]), item[0][2])):
        if solver.Value(literal) and sink[2] == "pin" and net not in pins:
            pins[net] = box("locali", node[1] * step, ys[node[2]], rules["li1_width"], rules["li1_width"])
    return Route(shapes, pins, status)


def _magic(rect):
    return Rect({"li1": "locali", "met1": "metal1", "poly": "poly"}[rect.layer], rect.x0, rect.y0, rect.x1, rect.y1)
