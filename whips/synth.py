"""`whips synth`: schematic to drawn cell."""

import math
from pathlib import Path
import tomllib

from whips import magic
from whips.cdl import read_subckt
from whips.errors import WhipsError
from whips.layout import UNIT, Geometry, Rect, box, build, units
from whips.place import flow_stages, fold, pair, place, widen
from whips.route import Terminal, route
from whips.template import load_template

POWER = {"VPWR": ("power", "power"), "VGND": ("ground", "ground"),
         "VPB": ("power", "power"), "VNB": ("ground", "ground")}
STRIPES = {"VSSV": "vssv", "VDDV": "vddv"}
MAX_EXTRA_SITES = 2
MAX_REPLACEMENTS = 2


def load_toml(path, stage, missing):
    path = Path(path)
    if not path.is_file():
        raise WhipsError(stage, missing)
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WhipsError(stage, f"{path}: {error}")


def read_cell(folder, name):
    folder = Path(folder) / name
    if not folder.is_dir():
        raise WhipsError("synth", f"unknown cell {name}: no folder {folder}")
    path = folder / f"{name}.toml"
    data = load_toml(path, "synth", f"cell {name} has no {path}")
    subckt = read_subckt(folder / f"{name}.cdl", name)
    pins = data.get("pins", {})
    for port in subckt.ports:
        if port not in POWER and port not in pins:
            raise WhipsError("synth", f"{path}: port {port} of the schematic has no [pins] entry")
    for port in pins:
        if port not in subckt.ports:
            raise WhipsError("synth", f"{path}: pin {port} is not a port of the schematic")
    for port in POWER:
        if port not in subckt.ports:
            raise WhipsError("synth", f"{name}: the schematic lacks the {port} port")
    return subckt, data


def _terminals(cell, subckt, rules, template):
    step = cell.step
    nets = {}

    def add(terminal):
        nets.setdefault(terminal.net, []).append(terminal)

    for strip in cell.strips:
        nodes = [("li1", c, j) for c, j in strip.nodes]
        add(Terminal(f"strip{strip.column}_{strip.rows[0]}", strip.net, nodes, list(nodes)))
    for index, group in enumerate(cell.groups):
        nodes = [("poly", index, level.name) for level in group.levels]
        add(Terminal(f"gate{group.gates[0].column}", group.net, nodes))

    # rails only where devices reach them
    top = cell.rows - 1
    for net, row in (("VGND", 0), ("VPWR", top)):
        if net in nets:
            nodes = [(layer, c, row) for layer in ("li1", "met1") for c in range(1, cell.columns)]
            add(Terminal("rail", net, nodes))

    stripes = template["stripes"]
    inset = units(stripes["end_inset"])
    for net, key in STRIPES.items():
        if net not in subckt.ports:
            continue
        y0, y1 = units(stripes[key + "_y0"]), units(stripes[key + "_y1"])
        row = cell.row_y.index((y0 + y1) // 2)
        half = rules["via1_magic"] // 2
        vias = [("met1", c, row) for c in range(1, cell.columns)
                if c * step - half >= inset and c * step + half <= cell.width - inset]
        add(Terminal("stripe", net, vias=vias))

    # signal pins on li1 track points
    track_x0 = units(template["tracks"]["x0"])
    track_pitch = units(template["tracks"]["x_pitch"])
    for port in subckt.ports:
        if port in POWER or port in STRIPES:
            continue
        nodes = [("li1", c, j) for c in range(1, cell.columns) for j in range(1, top)
                 if (c * step - track_x0) % track_pitch == 0]
        add(Terminal("pin", port, nodes))
    return nets


def _rails(cell, template, rules):
    """Rails, their li1 and the rail mcons, as the kit draws them."""
    rails = template["rails"]
    met1_half, li1_half = units(rails["met1_half"]), units(rails["li1_half"])
    pitch, x0 = units(rails["mcon_pitch"]), units(rails["mcon_x0"])
    shapes = []
    for net, y in (("VGND", 0), ("VPWR", cell.height)):
        shapes.append((Rect("locali", 0, y - li1_half, cell.width, y + li1_half), net))
        shapes.append((Rect("metal1", 0, y - met1_half, cell.width, y + met1_half), net))
        x = x0
        while x + rules["mcon_size"] // 2 <= cell.width:
            shapes.append((box("viali", x, y, rules["mcon_size"], rules["mcon_size"]), net))
            x += pitch
    return shapes


def _stripes(cell, template, subckt):
    stripes = template["stripes"]
    inset = units(stripes["end_inset"])
    return [(Rect("metal2", inset, units(stripes[key + "_y0"]), cell.width - inset, units(stripes[key + "_y1"])), net)
            for net, key in STRIPES.items() if net in subckt.ports]


def draw_cell(name, placement, template, extra_sites=0, contacts="tracks", tighten=False):
    """The devices of PLACEMENT drawn with EXTRA_SITES more sites, in its busiest gaps where it has gaps."""
    at_end = 0
    if extra_sites and len(placement.columns) > 1:
        geometry = Geometry(template)
        placement = widen(placement, extra_sites, geometry.site // geometry.step)
    else:
        at_end = extra_sites
    return build(name, placement, template, at_end, contacts == "dense", contacts == "dogbone", tighten=tighten)


def route_cell(name, placement, template, subckt, rules, extra_sites, contacts="tracks", tighten=False):
    cell = draw_cell(name, placement, template, extra_sites, contacts, tighten)
    cell.shapes.extend(_rails(cell, template, rules))
    cell.shapes.extend(_stripes(cell, template, subckt))
    nets = _terminals(cell, subckt, rules, template)
    try:
        return cell, route(cell, rules, nets)
    except WhipsError as error:
        if error.stage != "route":
            raise
        raise WhipsError("route", f"{cell.width / UNIT} um: {error.message}")


def _pairings(name, fingers, template, contacts, stages=None):
    """The ways to pair the fingers into columns, each with its placement, narrowest first.

    Gates paired by net always, and cut gates (a transmission gate's or clocked
    inverter's nfet and pfet on one column) where the cell has any and they
    place and draw. The one that draws narrower before routing goes first, and
    gates paired by net at equal widths.
    """
    geometry = Geometry(template)
    found = []
    for rank, columns in enumerate((pair(fingers), pair(fingers, geometry))):
        if rank and not any(column.split for column in columns):
            break
        try:
            placement = place(columns, template, stages=stages)
            width = draw_cell(name, placement, template, 0, contacts, True).width
        except WhipsError as error:
            # cut gates that cannot be placed or drawn leave the cell as paired by net
            if error.stage not in ("place", "layout") or not found:
                raise
            continue
        found.append((width, rank, columns, placement))
    return [(columns, placement) for _, _, columns, placement in sorted(found, key=lambda f: f[:2])]


def _drawings(name, placement, template, contacts, extra_sites):
    """The drawings of PLACEMENT with EXTRA_SITES more sites to route, as (width, tighten).

    With no site added, the tightened cell comes first where it is narrower;
    at the same width the cell as placed keeps more room for the router, so
    the tightened one is left out. Sites are added to the cell as placed.
    """
    loose = draw_cell(name, placement, template, extra_sites, contacts).width
    if extra_sites:
        return [(loose, False)]
    tight = draw_cell(name, placement, template, 0, contacts, True).width
    return [(tight, True), (loose, False)] if tight < loose else [(loose, False)]


def _place_and_route(name, pairings, template, subckt, rules, contacts, stages=None, inputs=()):
    """The narrowest drawing that routes, of the placements and widths the generator may try.

    PAIRINGS lists the ways to pair the fingers, each with its placement, the
    narrowest first. That placement goes first, tightened where that saves a
    site and then as placed. If neither routes, the other drawings are tried
    narrowest first. For each pairing they are: its placement; where the cell
    gives no stages, the placement whose stages follow the signal from the
    INPUTS; up to MAX_REPLACEMENTS placements with fewer nets across each gap;
    and each of these with up to MAX_EXTRA_SITES sites more. Equal widths keep
    that order. Every step is decided by proven solves and fixed counts, so
    each machine takes the same steps and draws the same cell.
    """
    failures = []

    def attempt(candidate, label, extra_sites, tighten):
        try:
            cell, routed = route_cell(name, candidate, template, subckt, rules, extra_sites, contacts, tighten)
            return candidate, cell, routed, extra_sites
        except WhipsError as error:
            if error.stage != "route":
                raise
            failures.append(f"{label}{f', {extra_sites} sites added' if extra_sites else ''}, {error.message}")
            return None

    def kind(columns):
        return "cut gates" if any(column.split for column in columns) else "gates paired by net"

    columns, placement = pairings[0]
    first = f"{kind(columns)}, {placement.density} nets across a gap"
    for _, tighten in _drawings(name, placement, template, contacts, 0):
        found = attempt(placement, first, 0, tighten)
        if found:
            return found

    candidates = []
    for columns, placement in pairings:
        candidates.append((placement, f"{kind(columns)}, {placement.density} nets across a gap"))
        if stages is None and inputs:
            flow = place(columns, template, stages=flow_stages(columns, inputs, [d.name for d in subckt.devices]))
            candidates.append((flow, f"{kind(columns)}, stages in signal order, {flow.density} nets across a gap"))
        current = placement
        for _ in range(MAX_REPLACEMENTS):
            if not current.density:
                break
            current = place(columns, template, max_density=current.density - 1, stages=stages)
            if current is None:
                break
            candidates.append((current, f"{kind(columns)}, {current.density} nets across a gap"))
    drawings = []
    for rank, (candidate, label) in enumerate(candidates):
        for extra_sites in range(MAX_EXTRA_SITES + 1):
            if rank == 0 and extra_sites == 0:
                continue
            for width, tighten in _drawings(name, candidate, template, contacts, extra_sites):
                drawings.append((width, len(drawings), candidate, label, extra_sites, tighten))
    for _, _, candidate, label, extra_sites, tighten in sorted(drawings, key=lambda d: d[:2]):
        found = attempt(candidate, label, extra_sites, tighten)
        if found:
            return found
    raise WhipsError("route", f"{name} has no routing; " + "; ".join(failures))


def synthesize(root, name, cells=None, build_dir=None):
    """Draw NAME from CELLS/NAME (default cells/) into BUILD_DIR (default build/)."""
    root = Path(root)
    cells = root / "cells" if cells is None else Path(cells)
    build_dir = root / "build" if build_dir is None else Path(build_dir)
    template = load_template(root / "tech" / "template.toml")
    subckt, data = read_cell(cells, name)
    geometry = Geometry(template)
    rules = geometry.rules

    fingers = fold(subckt.devices, template)
    contacts = data.get("layout", {}).get("contacts", "tracks")
    if contacts not in ("tracks", "dense", "dogbone"):
        raise WhipsError("synth", f"{name}: [layout] contacts must be \"tracks\", \"dense\" or \"dogbone\", "
                                  f"not {contacts!r}")
    stages = data.get("layout", {}).get("stages")
    if stages is not None and not (isinstance(stages, list) and all(
            isinstance(stage, list) and stage and all(isinstance(device, str) for device in stage) for stage in stages)):
        raise WhipsError("synth", f"{name}: [layout] stages must be a list of lists of device names")
    pairings = _pairings(name, fingers, template, contacts, stages)
    inputs = [port for port, pin in data.get("pins", {}).items() if pin.get("direction") == "input"]
    placement, cell, routed, extra_sites = _place_and_route(name, pairings, template, subckt, rules,
                                                            contacts, stages, inputs)
    width, height = cell.width, cell.height
    rails = template["rails"]
    met1_half = units(rails["met1_half"])

    # wells and stripes
    shapes = [rect for rect, _ in cell.shapes]
    shapes += [rect for rect, _ in routed.shapes]
    wells = template["wells"]
    overhang = units(wells["nwell_overhang"])
    nwell = Rect("nwell", -overhang, units(wells["nwell_y0"]), width + overhang, units(wells["nwell_y1"]))
    shapes.append(nwell)
    shapes.extend(cell.nwell)
    implants = template["implants"]
    # Magic's pwell replaces nwell where both are painted, so it stops under the grown-down nwell
    pwell_top = min([units(implants["nsdm_y1"])] + [rect.y0 for rect in cell.nwell])
    pwell = Rect("pwell", units(0.21), units(0.105), width - units(0.21), pwell_top)
    shapes.append(pwell)
    stripe_rects = {net: rect for rect, net in _stripes(cell, template, subckt)}

    # port labels, numbered in the schematic's order so LEF and CDL agree
    labels = []
    pins = data.get("pins", {})
    for index, port in enumerate(subckt.ports, start=1):
        if port in ("VGND", "VPWR"):
            y = 0 if port == "VGND" else height
            where, layer = (0, y - met1_half, width, y + met1_half), "metal1"
            direction, use = "bidirectional", POWER[port][1]
        elif port == "VPB":
            where, layer = (nwell.x0 + overhang, nwell.y0 + 20, nwell.x0 + overhang + 34, nwell.y0 + 54), "nwell"
            direction, use = "bidirectional", "power"
        elif port == "VNB":
            where, layer = (pwell.x0, pwell.y0, pwell.x0 + 34, pwell.y0 + 34), "pwell"
            direction, use = "bidirectional", "ground"
        elif port in stripe_rects:
            rect = stripe_rects[port]
            where, layer = (rect.x0, rect.y0, rect.x1, rect.y1), "metal2"
            direction, use = pins[port].get("direction", "inout"), "signal"
        else:
            rect = routed.pins.get(port)
            if rect is None:
                raise WhipsError("route", f"pin {port} got no track point")
            where, layer = (rect.x0, rect.y0, rect.x1, rect.y1), "locali"
            direction, use = pins[port]["direction"], "signal"
        labels.append({"name": port, "box": where, "layer": layer, "index": index,
                       "class": direction, "use": use})

    hints = {"MASKHINTS_NSDM": (0, units(implants["nsdm_y0"]), width, units(implants["nsdm_y1"])),
             "MASKHINTS_PSDM": tuple((r.x0, r.y0, r.x1, r.y1) for r in cell.psdm)}
    hints.update(_hvtp_hints(shapes, width, implants, rules))
    hints.update(_lvtn_hints(shapes, width, template, rules))
    properties = {
        "FIXED_BBOX": f"0 0 {width} {height}",
        "LEFclass": "CORE",
        "LEFsite": template["site"]["name"],
        "LEFsymmetry": "X Y",
    }
    for key, boxes in hints.items():
        properties[key] = " ".join(str(v) for v in (boxes if isinstance(boxes[0], int) else sum(boxes, ())))

    outputs = {"mag": build_dir / "mag" / f"{name}.mag",
               "gds": build_dir / "gds" / f"{name}.gds",
               "lef": build_dir / "lef" / f"{name}.lef"}
    text = magic.script(name, shapes, labels, properties,
                        {kind: "{" + kind + "}" for kind in outputs})
    header = f"# Generated by whips synth {name} (Magic lef write on the drawn cell). Do not edit."
    magic.run(name, text, outputs, header)
    return {"cell": cell, "placement": placement, "route": routed, "outputs": outputs, "width": width,
            "extra_sites": extra_sites}



def _hvtp_hints(shapes, width, implants, rules):
    """hvtp across the cell, from the kit's band bottom or higher where the cell's devices need it.

    Every kit cell carries the band from y = 1.25 um to its VPWR edge, and the
    row that shares VPWR carries its mirror. A cell that breaks the band at that
    edge leaves a gap whose corners meet the band of some cell in the next row,
    so every cell draws hvtp along its whole VPWR edge. Over lvt gates it starts
    high enough to keep lvtn.9 from their lvtn, and over standard-vt pfet gates
    it is a strip of one hvtp width, clear of the gates.
    """
    y0, y1 = units(implants["hvtp_y0"]), units(implants["hvtp_y1"])
    if any(rect.layer == "nfetlvt" for rect in shapes):
        y0 = max(y0, units(implants["lvt_hvtp_y0"]))
    gates = [rect for rect in shapes if rect.layer == "pfet"]
    if gates:
        y0 = max(y0, units(implants["svt_hvtp_y0"]))
        space = rules["hvtp_pfet_space"]
        if min(rect.x0 for rect in gates) < space or max(rect.x1 for rect in gates) > width - space:
            raise WhipsError("synth", "a standard-vt pfet gate sits closer to a cell side than the hvtp spacing "
                                      f"of {space / UNIT} um")
        if max(rect.y1 for rect in gates) > y0 - space:
            raise WhipsError("synth", "a standard-vt pfet gate reaches within the hvtp spacing "
                                      f"of {space / UNIT} um of the hvtp along the VPWR edge")
    return {"MASKHINTS_HVTP": (0, y0, width, y1)}


def _lvtn_hints(shapes, width, template, rules):
    """lvtn over the lvt gates, clear of every neighbour's lvtn and hvtp.

    The lvtn keeps half its spacing from the cell sides and the VGND edge, so it
    meets the lvtn of any cell beside it, or of a mirrored cell in the next row,
    at no less than the spacing. A merged edge would leave a sliver or touching
    corners at some offset between the rows. It also keeps lvtn.9 from the
    kit's hvtp, which starts at the cell sides.
    """
    gates = [rect for rect in shapes if rect.layer == "nfetlvt"]
    if not gates:
        return {}
    rows, implants = template["rows"], template["implants"]
    enclosure = rules["lvtn_gate_enclosure"]
    x0 = min(rect.x0 for rect in gates) - enclosure
    x1 = max(rect.x1 for rect in gates) + enclosure
    y0 = min(units(rows["lvtn_y0"]), min(rect.y0 for rect in gates) - enclosure)
    y1 = max(units(rows["lvtn_y1"]), max(rect.y1 for rect in gates) + enclosure)
    margin = rules["lvtn_space"] // 2
    if min(x0, width - x1, y0) < margin:
        raise WhipsError("synth", f"the lvtn round the lvt gates comes within {margin / UNIT} um "
                                  "of the cell outline")
    rise = max(units(implants["hvtp_y0"]) - y1, 0)
    if math.hypot(min(x0, width - x1), rise) < rules["lvtn_hvtp_space"]:
        raise WhipsError("synth", "the lvtn round the lvt gates comes closer to a neighbour's hvtp than "
                                  f"{rules['lvtn_hvtp_space'] / UNIT} um")
    return {"MASKHINTS_LVTN": (x0, y0, x1, y1)}
