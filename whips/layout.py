"""Device geometry of a placed cell on the template's half-track column grid.

Lengths are integers in the 5 nm layout grid. Columns are half an li1 track
pitch apart (0.23 um), so gates and diffusion contacts alternate on them, and
the routing grid's rows are the kit's li1 tracks.
"""

from dataclasses import dataclass, field
import math

from whips.errors import WhipsError

UNIT = 200  # grid units per micron

SHARED, OPEN, BREAK = "shared", "open", "break"
MOVES = ("-1", "+1")   # suffixes of the contact heights moved a column left or right


def units(value):
    return int(round(value * UNIT))


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def gap(self, other):
        """Euclidean distance between the two rectangles (0 where they touch or overlap)."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return math.hypot(dx, dy)

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def on(self, layer):
        return Rect(layer, self.x0, self.y0, self.x1, self.y1)


def box(layer, x, y, width, height):
    return Rect(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


@dataclass
class Strip:
    """li1 over the contacts of one diffusion terminal."""
    net: str
    column: int
    rows: list
    shape: Rect
    nodes: list = field(default_factory=list)   # (column, row) of the li1 grid nodes it covers

    def __post_init__(self):
        if not self.nodes:
            self.nodes = [(self.column, j) for j in self.rows]


@dataclass
class Contact:
    """A poly contact of one gate at one level."""
    column: int
    licon: Rect
    poly: Rect           # poly pad round the licon
    li1: Rect            # li1 pad over the licon
    rows: tuple          # li1 track rows whose grid node the pad touches


@dataclass
class Level:
    """One height at which every gate of a group may take its poly contacts."""
    name: str
    y: int
    contacts: list       # Contact per gate of the group
    strap: Rect | None   # poly joining the group's gates at this height


@dataclass
class Gate:
    net: str
    column: int          # routing column of its poly contacts
    shape: Rect          # the gate's poly line
    legal: list = field(default_factory=list)   # (level name, y, Contact)
    part: str = "both"   # the rows it crosses: both, or n or p for one piece of a cut gate
    index: int = 0       # its placement column


@dataclass
class Group:
    """Gates of one net side by side on shared diffusion, contacted as one."""
    net: str
    gates: list
    levels: list = field(default_factory=list)


@dataclass(frozen=True)
class Bone:
    """Contact rows of a dog-bone region, which runs past the lvt channel to take two rows.

    Heights are absolute. The insets run from the nearest gate edge to the edge
    of a contact in that row.
    """
    lower: int
    upper: int
    bottom: int
    top: int
    lower_inset: int
    upper_inset: int

    def reach(self, rules):
        """How far an unshared region runs out from its gate."""
        return max(self.lower_inset, self.upper_inset) + rules["licon_size"] + rules["diff_licon_enclosure_end"]

    def least_gap(self, rules, other):
        """Room between two gates for two contacts in each row, with OTHER the far gate's Bone."""
        pair = 2 * rules["licon_size"] + rules["licon_space"]
        return max(self.lower_inset + other.lower_inset, self.upper_inset + other.upper_inset) + pair


@dataclass
class Cell:
    name: str
    width: int
    height: int
    columns: int
    rows: int
    step: int
    row_y: list
    shapes: list = field(default_factory=list)     # (Rect, net or None)
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    lvt_gates: list = field(default_factory=list)
    diffusion: list = field(default_factory=list)  # (Rect, polarity)
    psdm: list = field(default_factory=list)
    nwell: list = field(default_factory=list)      # nwell grown down under standard-vt pfets
    gaps: list = field(default_factory=list)
    bones: list = field(default_factory=list)      # diffusion of dog-bone regions past the lvt channel
    split_columns: list = field(default_factory=list)  # routing columns of cut gates

    def column_x(self, column):
        return column * self.step


class Geometry:
    """Template values in grid units, and the heights a poly contact may take."""

    def __init__(self, template):
        rules = {k: units(v) if isinstance(v, float) and not k.endswith("_area") else v
                 for k, v in template["rules"].items()}
        self.rules = rules
        self.template = template
        self.site = units(template["site"]["width"])
        self.height = units(template["site"]["height"])
        tracks = template["tracks"]
        self.step = units(tracks["x_pitch"]) // 2
        if units(tracks["x0"]) % self.step:
            raise WhipsError("layout", "li1 tracks do not fall on the half-pitch column grid")
        self.row_y = []
        y = units(tracks["y0"])
        while y < self.height:
            self.row_y.append(y)
            y += units(tracks["y_pitch"])
        rows = template["rows"]
        self.nfet = (units(rows["nfet_y0"]), units(rows["nfet_y1"]))
        self.lvt = (units(rows["lvt_nfet_y0"]), units(rows["lvt_nfet_y1"]))
        self.pfet = (units(rows["pfet_y0"]), units(rows["pfet_y1"]))
        self.svt = (units(rows["svt_pfet_y0"]), units(rows["svt_pfet_y1"]))
        wells = template["wells"]
        self.nwell_y0 = units(wells["nwell_y0"])
        self.svt_nwell = (units(wells["svt_nwell_y0"]), units(wells["svt_nwell_inset"]))
        self.svt_psdm = units(template["implants"]["svt_psdm_y0"])
        self.psdm_band = (units(template["implants"]["psdm_y0"]), units(template["implants"]["psdm_y1"]))
        self.diff_end = rules["licon_size"] // 2 + rules["diff_licon_enclosure"]
        self.licon_reach = rules["licon_size"] // 2 + rules["diff_licon_enclosure_end"]
        self._levels()

    def _levels(self):
        """Heights of the poly contacts: one between full rows, and a low and a high one
        that adjacent gates of narrow devices take in turn.

        The middle one keeps licon.14 from full-height rows and licon.9 from the
        kit's psdm band. The low one keeps li1 spacing from an nfet strip on the
        next column, and the high one sits far enough above it that two poly pads
        0.46 um apart keep poly spacing. Devices whose diffusion comes closer than
        licon.14 to a low or high contact, or a pfet too wide for the raised psdm,
        leave that height to the middle one.
        """
        r = self.rules
        half = r["licon_size"] // 2
        pad_half = half + r["li1_licon_enclosure_end"]
        low_bound = self.nfet[1] + r["poly_licon_diff_space"] + half
        high_bound = min(self.pfet[0] - r["poly_licon_pdiff_space"] - half,
                         self.psdm_band[0] - r["poly_licon_psdm_space"] - half)
        if low_bound > high_bound:
            raise WhipsError("layout", "no room for poly contacts between the diffusion rows")
        middle = high_bound

        strip_rows = [y for y in self.row_y if y - self.licon_reach >= self.nfet[0]]
        if not strip_rows:
            raise WhipsError("layout", "no track row fits a contact in the nfet row")
        strip_top = strip_rows[0] + pad_half
        beside = self.step - r["li1_width"]
        low = strip_top + math.ceil(math.sqrt(r["li1_space"] ** 2 - beside ** 2)) + pad_half
        pad_width = r["licon_size"] + 2 * r["poly_licon_enclosure"]
        pad_height = r["licon_size"] + 2 * r["poly_licon_enclosure_end"]
        across = 2 * self.step - pad_width
        rise = math.ceil(math.sqrt(max(r["poly_space"] ** 2 - across ** 2, 0)))
        high = low + pad_height + rise
        self.levels = {"low": low, "middle": middle, "high": high}
        # the pfet piece of a cut gate takes its contact as high as the li1 over the lowest contact
        # of the top track row allows; the nfet piece takes the low or middle height below it
        top_row = max(y for y in self.row_y if y + self.licon_reach <= self.pfet[1])
        self.top = top_row - half - r["li1_licon_enclosure_end"] - r["li1_space"] - pad_half
        self.pad = (pad_width, pad_height)
        self.li1_pad = (r["li1_width"], r["licon_size"] + 2 * r["li1_licon_enclosure_end"])
        # psdm is raised to this height wherever no wide pfet needs it lower
        self.psdm_raised = high + half + r["poly_licon_psdm_space"]
        # standard-vt pfets sit low, so their gates take contacts below the diffusion, clear of its
        # lowest contact's li1 as well as of the diffusion and psdm
        strip_bottom = self.svt[0] + r["diff_licon_enclosure_end"] - r["li1_licon_enclosure_end"]
        self.under = min(self.svt[0] - r["poly_licon_pdiff_space"] - half,
                         self.svt_psdm - r["poly_licon_psdm_space"] - half,
                         strip_bottom - r["li1_space"] - pad_half)

    def bone(self, gate_half):
        """Contact rows of a dog-bone region beside lvt gates of half-length GATE_HALF.

        The lvt channel sits high in the nfet row, so that its lvtn clears the
        VGND edge. The lower row goes as low as its li1 may, side-capped, beside
        the VGND rail, and the upper one a licon pitch above it. The region runs
        below the channel down to the lower row and up to the top of the full
        nfet row (licon.14 from a middle contact), keeping poly spacing from the
        gate wherever it leaves the channel. A row that lies within the channel's
        height may sit the licon spacing from the gate, and one that does not
        sits inside that spacing. The upper row also keeps its li1 clear of the
        li1 pad of a gate contact at any height the gate may still take.
        """
        r = self.rules
        half = r["licon_size"] // 2
        rail_li1 = units(self.template["rails"]["li1_half"])
        lower = rail_li1 + r["li1_space"] + half
        upper = lower + r["licon_size"] + r["licon_space"]
        bottom = lower - half - r["diff_licon_enclosure_end"]
        top = self.nfet[1]
        if bottom < r["diff_edge_margin"]:
            raise WhipsError("layout", "the lower contacts of a dog-bone region leave its diffusion "
                                       "too near the VGND edge")
        if upper + half + r["diff_licon_enclosure_end"] > top:
            raise WhipsError("layout", "the diffusion above the lvt row has no room for a second row of contacts")

        def inset(y):
            inside = self.lvt[0] + r["diff_licon_enclosure"] <= y - half and \
                y + half <= self.lvt[1] - r["diff_licon_enclosure"]
            return r["gate_licon_space"] if inside else r["poly_diff_space"] + r["diff_licon_enclosure"]

        upper_inset = inset(upper)
        li1_top = upper + half + r["li1_licon_enclosure_end"]
        heights = [y for y in self.levels.values() if y - half - r["poly_licon_diff_space"] >= top]
        if not heights:
            raise WhipsError("layout", "no poly contact height clears the diffusion above the lvt row")
        for y in heights:
            rise = y - self.li1_pad[1] // 2 - li1_top
            if rise < r["li1_space"]:
                across = math.ceil(math.sqrt(r["li1_space"] ** 2 - max(rise, 0) ** 2))
                upper_inset = max(upper_inset, self.li1_pad[0] // 2 - gate_half + across)
        return Bone(lower, upper, bottom, top, inset(lower), upper_inset)

    def narrow(self, finger):
        """True where a finger leaves room for the low (nfet) or high (pfet) contact."""
        r = self.rules
        half = r["licon_size"] // 2
        low, high = self.diff_rows(finger)
        if finger.polarity == "n":
            return high <= self.levels["low"] - r["poly_licon_diff_space"] - half
        return (low >= self.levels["high"] + r["poly_licon_pdiff_space"] + half
                and low - r["psdm_diff_enclosure"] >= self.psdm_raised)

    def split_fits(self, finger):
        """True where a finger may be one row of a cut gate: its contacts clear the piece heights.

        An nfet leaves room for the low contact. A high-vt pfet keeps licon.14
        from the top contact and psdm enclosure above the licon.9 spacing from it.
        """
        r = self.rules
        half = r["licon_size"] // 2
        low, high = self.diff_rows(finger)
        if finger.polarity == "n":
            return finger.magic_type == "nfet" and self.narrow(finger)
        return (finger.magic_type != "pfet" and low >= self.top + r["poly_licon_pdiff_space"] + half
                and low - r["psdm_diff_enclosure"] >= self.split_psdm)

    @property
    def split_psdm(self):
        """Least height of psdm over the top contact of a cut gate."""
        return self.top + self.rules["licon_size"] // 2 + self.rules["poly_licon_psdm_space"]

    def gate_steps(self, length):
        """Columns from one diffusion contact to the next across a gate of this length."""
        reach = 2 * (self.rules["gate_licon_space"] + self.rules["licon_size"] // 2) + units(length)
        return max(2, math.ceil(reach / self.step))

    def break_steps(self):
        reach = self.rules["diff_space"] + 2 * self.diff_end
        return math.ceil(reach / self.step)

    def first_contact(self, margin):
        return math.ceil((margin + self.diff_end) / self.step)

    def edge_margin(self, column):
        """Room from a cell side to the diffusion of COLUMN.

        Standard-vt pfets sit in nwell grown down beneath them, which keeps half
        the nwell spacing from the side.
        """
        if any(finger.magic_type == "pfet" for finger in column.fingers.values()):
            return self.svt_nwell[1] + self.rules["nwell_pdiff_enclosure"]
        return self.rules["diff_edge_margin"]

    def diff_rows(self, finger):
        if finger.magic_type == "nfetlvt":
            low = self.lvt[0]
            return low, low + units(finger.w)
        if finger.polarity == "n":
            low = self.nfet[0]
            return low, low + units(finger.w)
        high = self.svt[1] if finger.magic_type == "pfet" else self.pfet[1]
        return high - units(finger.w), high


def column_narrow(geo, column):
    return all(geo.narrow(finger) for finger in column.fingers.values())


@dataclass(frozen=True)
class Gap:
    """How the n and p rows run on between two columns, and the steps added between them."""
    n: str
    p: str
    extra: int

    def row(self, polarity):
        return self.n if polarity == "n" else self.p


def build(name, placement, template, extra_sites=0, dense=False, dogbone=False, tighten=False):
    """Draw the devices of PLACEMENT with EXTRA_SITES more sites at the right.

    A gap grows by a step wherever two diffusions of a row would come closer than
    their spacing, a shared row joins fingers of two widths with no step between
    them, or two gates of different nets two steps apart find no pair of contact
    heights that keeps their poly pads apart. With DOGBONE, the lvt fingers'
    regions grow above the channel and a shared one grows until each of its two
    contact rows holds a contact beside each gate. With TIGHTEN, each step that
    the placement put into a gap of shared or open rows is then taken out again,
    left to right, wherever the cell is still clean without it (a gate whose
    contact moves out over a diffusion contact beside a break or a cell side
    needs no step).
    """
    geo = Geometry(template)
    gaps = list(placement.gaps)

    def short_of(cell, trial):
        return sorted(set(_close_diffusions(cell, geo)) | set(_crowded_gaps(cell, geo))
                      | set(_uneven_gaps(placement.columns, trial))
                      | set(_narrow_bones(cell, placement.columns, geo) if dogbone else ()))

    for _ in range(8 * len(gaps) + 1):
        cell = _draw(name, placement.columns, gaps, geo, extra_sites, dense or dogbone, dogbone)
        short = short_of(cell, gaps)
        if not short:
            break
        for index in short:
            gap = gaps[index]
            gaps[index] = Gap(gap.n, gap.p, gap.extra + 1)
    else:
        raise WhipsError("layout", "diffusion or poly contacts still collide after widening the gaps")
    if not tighten:
        return cell
    for index, gap in enumerate(gaps):
        if gap.extra == 0 or BREAK in (gap.n, gap.p):
            continue
        trial = list(gaps)
        trial[index] = Gap(gap.n, gap.p, gap.extra - 1)
        try:
            narrower = _draw(name, placement.columns, trial, geo, extra_sites, dense or dogbone, dogbone)
        except WhipsError:
            continue
        if not short_of(narrower, trial):
            gaps, cell = trial, narrower
    return cell


def _bone_of(geo, finger, dogbone, gate_half):
    if finger.magic_type != "nfetlvt":
        return None
    # no track row holds a contact inside the raised lvt channel, so only dog-bone regions reach it
    if not dogbone:
        raise WhipsError("layout", 'an nfet_01v8_lvt finger needs contacts = "dogbone" under [layout]')
    return geo.bone(gate_half)


def _draw(name, columns, gaps, geo, extra_sites, dense, dogbone=False):
    rules = geo.rules
    step = geo.step

    # contact columns: each column's span, and where each shared row takes its contact
    starts = []
    left = geo.first_contact(geo.edge_margin(columns[0]))
    for index, column in enumerate(columns):
        span = geo.gate_steps(column.l)
        starts.append((left, span))
        if index < len(gaps):
            left += span + gaps[index].extra
    # a shared row's contact sits beside the taller finger, else beside a column too wide to stagger
    shared_at = []
    for index, gap in enumerate(gaps):
        right = starts[index][0] + starts[index][1]
        following = starts[index + 1][0]
        places = {}
        for polarity in ("n", "p"):
            if gap.row(polarity) != SHARED or following == right:
                places[polarity] = right
                continue
            a = columns[index].fingers[polarity].w
            b = columns[index + 1].fingers[polarity].w
            if a != b:
                places[polarity] = right if a > b else following
            elif column_narrow(geo, columns[index]) and not column_narrow(geo, columns[index + 1]):
                places[polarity] = following
            else:
                places[polarity] = right
        shared_at.append(places)
    last = starts[-1][0] + starts[-1][1]
    width_needed = last * step + geo.diff_end + geo.edge_margin(columns[-1])
    # an unshared dog-bone region at either end runs further out than its contact column
    for index in (0, len(columns) - 1):
        finger = columns[index].fingers.get("n")
        gate_half = units(columns[index].l) // 2
        bone = finger and _bone_of(geo, finger, dogbone, gate_half)
        if not bone:
            continue
        start, span = starts[index]
        gate_x = (2 * start + span) * step // 2
        if index == 0 and gate_x - gate_half - bone.reach(rules) < rules["diff_edge_margin"]:
            raise WhipsError("layout", "the first dog-bone region reaches past the cell edge margin")
        if index == len(columns) - 1:
            width_needed = max(width_needed, gate_x + gate_half + bone.reach(rules) + rules["diff_edge_margin"])
    sites = math.ceil(width_needed / geo.site) + extra_sites
    width = sites * geo.site
    cell = Cell(name, width, geo.height, width // step, len(geo.row_y), step, geo.row_y, gaps=list(gaps))

    # diffusion and device terminals
    terminals = {}
    gate_columns = []
    for index, (column, (start, span)) in enumerate(zip(columns, starts)):
        gate_x = (2 * start + span) * step // 2
        gate_half = units(column.l) // 2
        rows = []
        for polarity, finger in column.fingers.items():
            low, high = geo.diff_rows(finger)
            shared_left = index > 0 and gaps[index - 1].row(polarity) == SHARED
            shared_right = index < len(gaps) and gaps[index].row(polarity) == SHARED
            left_contact = shared_at[index - 1][polarity] if shared_left else start
            right_contact = shared_at[index][polarity] if shared_right else start + span
            diff = "ndiff" if polarity == "n" else "pdiff"
            x0 = min(left_contact, start) * step - geo.diff_end
            x1 = max(right_contact, start + span) * step + geo.diff_end
            bone = _bone_of(geo, finger, dogbone, gate_half)
            if bone and not shared_left:
                x0 = min(x0, gate_x - gate_half - bone.reach(rules))
            if bone and not shared_right:
                x1 = max(x1, gate_x + gate_half + bone.reach(rules))
            rect = Rect(diff, x0, low, x1, high)
            cell.shapes.append((rect, None))
            cell.diffusion.append((rect, polarity, index))
            fet = Rect(finger.magic_type, gate_x - gate_half, low, gate_x + gate_half, high)
            cell.shapes.append((fet, None))
            if finger.magic_type == "nfetlvt":
                cell.lvt_gates.append(fet)
            rows.append((low, high))
            for col, net in ((left_contact, finger.left), (right_contact, finger.right)):
                terminals.setdefault((col, polarity), []).append((net, low, high, x0, x1, fet, bone))
        svt = any(finger.magic_type == "pfet" for finger in column.fingers.values())
        if column.split:
            cell.split_columns.append(start + span // 2)
            for polarity, finger in sorted(column.fingers.items()):
                gate_columns.append((finger.gate, start + span // 2, gate_x, gate_half, [geo.diff_rows(finger)],
                                     False, polarity, index))
        else:
            gate_columns.append((column.gate, start + span // 2, gate_x, gate_half, rows, svt, "both", index))

    # contacts and li1 strips
    enclosure = rules["licon_size"] // 2 + rules["diff_licon_enclosure"]
    for (col, polarity), members in sorted(terminals.items()):
        nets = {net for net, *_ in members}
        if len(nets) != 1:
            raise WhipsError("layout", f"column {col} joins nets {sorted(nets)} in one diffusion")
        net = nets.pop()
        x = col * step
        under = [m for m in members if m[3] <= x - enclosure and m[4] >= x + enclosure]
        if not under:
            raise WhipsError("layout", f"no diffusion encloses the contact at column {col}")
        low = max(m[1] for m in under)
        high = min(m[2] for m in under)
        rail = "VGND" if polarity == "n" else "VPWR"
        if all(m[6] for m in members):
            _dogbone(cell, geo, col, net, members, rail)
            continue
        centres, capped = _contact_rows(geo, low, high, dense, polarity if net != rail else None)
        if not centres:
            raise WhipsError("layout", f"the diffusion at column {col} is too narrow for a contact on a track row")
        for y in centres:
            diffc = "ndiffc" if polarity == "n" else "pdiffc"
            cell.shapes.append((box(diffc, x, y, rules["licon_size"], rules["licon_size"]), net))
        reach = rules["licon_size"] // 2 + rules["li1_licon_enclosure_end"]
        half = rules["li1_width"] // 2
        bottom = centres[0] - (rules["licon_size"] // 2 if capped == "bottom" else reach)
        top = centres[-1] + (rules["licon_size"] // 2 if capped == "top" else reach)
        strip = Rect("locali", x - half, bottom, x + half, top)
        if dense and net == rail:
            strip = _rail_strap(cell, geo, net, x, strip, centres)
        if capped:
            end = centres[-1] if capped == "top" else centres[0]
            cap = rules["licon_size"] + 2 * rules["li1_licon_enclosure_end"]
            cell.shapes.append((box("locali", x, end, cap, rules["licon_size"]), net))
        rows = [j for j, y in enumerate(geo.row_y) if y - half >= strip.y0 and y + half <= strip.y1]
        if not rows:
            raise WhipsError("layout", f"the contact strip at column {col} covers no track row")
        cell.strips.append(Strip(net, col, rows, strip))
        cell.shapes.append((strip, net))

    cell.psdm = _psdm(cell, geo)
    cell.nwell = _svt_nwell(cell, geo)

    # gates, their groups and the heights their contacts may take
    for net, col, gate_x, gate_half, rows, svt, part, index in gate_columns:
        levels = _legal_levels(cell, geo, col, svt, part)
        if part != "both" and not levels:
            raise WhipsError("layout", f"the {part} piece of the cut gate at column {col} has no legal contact height")
        low = min(r[0] for r in rows) - rules["poly_endcap"]
        high = max(r[1] for r in rows) + rules["poly_endcap"]
        for _, y, _ in levels:
            low = min(low, y)
            high = max(high, y)
        poly = Rect("poly", gate_x - gate_half, low, gate_x + gate_half, high)
        cell.shapes.append((poly, net))
        cell.gates.append(Gate(net, col, poly, levels, part, index))
    # packed and dog-bone contacts (the power switches) keep every gate contact on its own column
    for gate in cell.gates if not dense else ():
        if gate.part == "both":
            gate.legal += _shifted_levels(cell, geo, gate)
    cell.groups = _groups(cell, geo)
    return cell


def _contact_rows(geo, low, high, dense, beside_rail):
    """Heights of the diffusion contacts between LOW and HIGH, and which end's li1 is a side cap.

    On the track rows by default. Packed contacts fit as many licons as the
    diffusion holds, for cells whose contact resistance matters more than the
    routing room their longer strips take (the power switches). Where the li1
    over the end contact would come closer than li1 spacing to the rail of the
    other net (BESIDE_RAIL names the row), that end takes its li1 enclosure on
    the sides instead, as li.5 allows.
    """
    r = geo.rules
    if not dense:
        return [y for y in geo.row_y if y - geo.licon_reach >= low and y + geo.licon_reach <= high], None
    half = r["licon_size"] // 2
    pitch = r["licon_size"] + r["licon_space"]
    first_low = low + r["diff_licon_enclosure_end"] + half
    last_high = high - r["diff_licon_enclosure_end"] - half
    rail_li1 = units(geo.template["rails"]["li1_half"])
    capped = None
    if beside_rail == "p":
        last_high = min(last_high, geo.height - rail_li1 - r["li1_space"] - half)
        capped = "top"
    elif beside_rail == "n":
        first_low = max(first_low, rail_li1 + r["li1_space"] + half)
        capped = "bottom"
    if last_high < first_low:
        return [], None
    count = (last_high - first_low) // pitch + 1
    first = (first_low + last_high - (count - 1) * pitch) // 2
    centres = [first + i * pitch for i in range(count)]
    # a side cap is needed only where the usual end enclosure would reach the rail's spacing
    reach = half + r["li1_licon_enclosure_end"]
    if capped == "top" and centres[-1] + reach <= geo.height - rail_li1 - r["li1_space"]:
        capped = None
    if capped == "bottom" and centres[0] - reach >= rail_li1 + r["li1_space"]:
        capped = None
    return centres, capped


def _dogbone(cell, geo, col, net, members, rail):
    """Contacts, li1 and rail straps of one dog-bone region.

    Each row packs its contacts toward the gates: against both of them in a
    shared region, else against the one gate. The region's own diffusion below
    and above the channel keeps poly spacing from those gates. A region on the
    rail takes li1 down to the rail and an mcon over each contact where mcon
    spacing allows, with met1 into the rail, so the router has nothing to add
    there. A region of
    another net keeps li1 spacing from the rail with its lower contacts enclosed
    on the sides, and the router takes it to its stripe.
    """
    r = geo.rules
    half = r["licon_size"] // 2
    pitch = r["licon_size"] + r["licon_space"]
    enclosure = r["li1_licon_enclosure_end"]
    x = col * geo.step
    x0 = min(m[3] for m in members)
    x1 = max(m[4] for m in members)
    beside = {}
    for *_, fet, bone in members:
        if fet.x1 <= x:
            beside["left"] = (fet.x1, bone)
        else:
            beside["right"] = (fet.x0, bone)
    bone = members[0][6]

    # contact rows; a shared region too narrow for them is left for the next, wider try
    if len(beside) == 2 and beside["right"][0] - beside["left"][0] < beside["left"][1].least_gap(r, beside["right"][1]):
        return
    rows = []
    for y, inset in ((bone.lower, "lower_inset"), (bone.upper, "upper_inset")):
        lo = beside["left"][0] + getattr(beside["left"][1], inset) + half if "left" in beside \
            else x0 + r["diff_licon_enclosure_end"] + half
        hi = beside["right"][0] - getattr(beside["right"][1], inset) - half if "right" in beside \
            else x1 - r["diff_licon_enclosure_end"] - half
        if hi < lo:
            raise WhipsError("layout", f"the dog-bone region at column {col} has no room for a contact")
        count = (hi - lo) // pitch + 1
        if len(beside) == 2:
            xs = [lo + (hi - lo) // 2] if count == 1 else [lo + i * (hi - lo) // (count - 1) for i in range(count)]
        elif "left" in beside:
            xs = [lo + i * pitch for i in range(count)]
        else:
            xs = [hi - i * pitch for i in range(count)]
        rows.append((y, sorted(xs)))
    (lower, lower_xs), (upper, upper_xs) = rows

    # diffusion past the channel
    left = beside["left"][0] + r["poly_diff_space"] if "left" in beside else x0
    right = beside["right"][0] - r["poly_diff_space"] if "right" in beside else x1
    tall = Rect("ndiff", left, bone.bottom, right, bone.top)
    cell.bones.append(tall)
    cell.shapes.append((tall, None))
    for y, xs in rows:
        for cx in xs:
            cell.shapes.append((box("ndiffc", cx, y, r["licon_size"], r["licon_size"]), net))

    # li1 over the contacts
    rail_li1 = units(geo.template["rails"]["li1_half"])
    capped = net != rail and lower - half - enclosure < rail_li1 + r["li1_space"]
    if capped and lower - half < rail_li1 + r["li1_space"]:
        raise WhipsError("layout", f"the dog-bone contacts at column {col} sit too close to the rail for li1")
    li1 = [Rect("locali", min(upper_xs + lower_xs) - half, lower - half, max(upper_xs + lower_xs) + half, upper + half)]
    for cx in lower_xs:
        size = (r["licon_size"] + 2 * enclosure, r["licon_size"]) if capped else \
            (r["licon_size"], r["licon_size"] + 2 * enclosure)
        li1.append(box("locali", cx, lower, *size))
    for cx in upper_xs:
        li1.append(box("locali", cx, upper, r["licon_size"], r["licon_size"] + 2 * enclosure))
    if net == rail:
        li1.append(_leg(geo, min(upper_xs + lower_xs) - half, max(upper_xs + lower_xs) + half, lower))
        _straps(cell, geo, net, lower_xs, upper_xs, lower, upper + half + enclosure)
    cell.shapes.extend((rect, net) for rect in li1)

    # grid nodes the strip covers
    node_half = r["li1_width"] // 2
    nodes = sorted({(c, j) for c in range(1, cell.columns) for j, y in enumerate(geo.row_y)
                    if any(rect.x0 <= c * geo.step - node_half and c * geo.step + node_half <= rect.x1
                           and rect.y0 <= y - node_half and y + node_half <= rect.y1 for rect in li1)})
    if not nodes:
        raise WhipsError("layout", f"the dog-bone strip at column {col} covers no li1 grid node")
    cell.strips.append(Strip(net, col, sorted({j for _, j in nodes}), li1[0], nodes))


def _leg(geo, x0, x1, top):
    """li1 from the lower contacts down onto the rail, wide enough to cover a grid node above the rail."""
    half = geo.rules["li1_width"] // 2
    step = geo.step
    inside = [c for c in range(x0 // step, x1 // step + 2) if x0 <= c * step - half and c * step + half <= x1]
    if not inside:
        nearest = round((x0 + x1) / 2 / step) * step
        x0, x1 = min(x0, nearest - half), max(x1, nearest + half)
    rail_li1 = units(geo.template["rails"]["li1_half"])
    return Rect("locali", x0, -rail_li1, x1, top)


def _straps(cell, geo, net, lower_xs, upper_xs, lower, li1_top):
    """mcons over the rail region's contacts, a row each, and met1 down into the rail.

    The lower row keeps mcon spacing from the rail's own mcons, so it may sit
    a little above the lower contacts.
    """
    r = geo.rules
    half = r["mcon_size"] // 2
    pitch = r["mcon_size"] + r["mcon_space"]
    first = max(lower, r["mcon_size"] // 2 + r["mcon_space"] + half)
    cuts = []
    for y, xs in ((first, lower_xs), (first + pitch, upper_xs)):
        if y + half > li1_top:
            continue
        placed = []
        for cx in xs:
            if not placed or cx - placed[-1] >= pitch:
                placed.append(cx)
        cuts += [(cx, y) for cx in placed]
    for cx, y in cuts:
        cell.shapes.append((box("viali", cx, y, r["mcon_size"], r["mcon_size"]), net))
    side = half + r["met1_mcon_enclosure_end"]
    cell.shapes.append((Rect("metal1", min(cx for cx, _ in cuts) - side, 0, max(cx for cx, _ in cuts) + side,
                             max(y for _, y in cuts) + half + r["met1_mcon_enclosure"]), net))


def _rail_strap(cell, geo, net, x, strip, centres):
    """A packed strip on its own rail: li1 on to the rail, and an mcon with met1 into the met1 rail.

    The met1 carries the current past the li1, which in the header's regions
    would otherwise run about 0.5 um up to the rail. The strip that comes back
    covers the li1 up to the rail.
    """
    r = geo.rules
    half = r["mcon_size"] // 2
    rail_mcon = r["mcon_size"] // 2 + r["mcon_space"] + half
    if net == "VPWR":
        strip = Rect("locali", strip.x0, strip.y0, strip.x1, geo.height)
        y = centres[-1]
        if y <= geo.height - rail_mcon:
            cell.shapes.append((box("viali", x, y, r["mcon_size"], r["mcon_size"]), net))
            cell.shapes.append((Rect("metal1", x - half - r["met1_mcon_enclosure_end"],
                                     y - half - r["met1_mcon_enclosure"],
                                     x + half + r["met1_mcon_enclosure_end"], geo.height), net))
    else:
        strip = Rect("locali", strip.x0, 0, strip.x1, strip.y1)
        y = centres[0]
        if y >= rail_mcon:
            cell.shapes.append((box("viali", x, y, r["mcon_size"], r["mcon_size"]), net))
            cell.shapes.append((Rect("metal1", x - half - r["met1_mcon_enclosure_end"], 0,
                                     x + half + r["met1_mcon_enclosure_end"],
                                     y + half + r["met1_mcon_enclosure"]), net))
    return strip


def _narrow_bones(cell, columns, geo):
    """Shared dog-bone regions too narrow for a contact beside each gate in both rows."""
    found = []
    for index, gap in enumerate(cell.gaps):
        fingers = [columns[i].fingers.get("n") for i in (index, index + 1)]
        if gap.n != SHARED or not all(f and f.magic_type == "nfetlvt" for f in fingers):
            continue
        first = {}
        for gate in cell.gates:
            first.setdefault(gate.index, gate)
        left, right = first[index].shape, first[index + 1].shape
        bones = [geo.bone((shape.x1 - shape.x0) // 2) for shape in (left, right)]
        if right.x0 - left.x1 < bones[0].least_gap(geo.rules, bones[1]):
            found.append(index)
    return found


def _uneven_gaps(columns, gaps):
    """Shared rows joining fingers of two widths with no step for the taller one's poly spacing."""
    found = []
    for index, gap in enumerate(gaps):
        if gap.extra:
            continue
        for polarity in ("n", "p"):
            if gap.row(polarity) == SHARED and \
                    columns[index].fingers[polarity].w != columns[index + 1].fingers[polarity].w:
                found.append(index)
                break
    return found


def _close_diffusions(cell, geo):
    """Gaps after which a row's next diffusion starts closer than diff spacing to the last one."""
    widen = []
    for polarity in ("n", "p"):
        row = sorted(((rect, index) for rect, p, index in cell.diffusion if p == polarity),
                     key=lambda item: item[1])
        for (a, first), (b, second) in zip(row, row[1:]):
            joined = all(cell.gaps[i].row(polarity) == SHARED for i in range(first, second)) and second == first + 1
            if not joined and b.x0 - a.x1 < geo.rules["diff_space"]:
                widen.append(second - 1)
    return widen


def _contact(geo, col, y):
    r = geo.rules
    x = col * geo.step
    licon = box("polycont", x, y, r["licon_size"], r["licon_size"])
    poly = box("poly", x, y, *geo.pad)
    li1 = box("locali", x, y, *geo.li1_pad)
    half = r["li1_width"] // 2
    rows = tuple(j for j, row in enumerate(geo.row_y)
                 if Rect("locali", x - half, row - half, x + half, row + half).gap(li1) == 0)
    return Contact(col, licon, poly, li1, rows)


def _shifted_levels(cell, geo, gate):
    """Levels at which the gate's contact sits a column to its left or right, on a poly jog.

    The contact then lies over a diffusion contact column, between the rows,
    which only a column beside a break or a cell side leaves free: the pad and
    its jog keep poly spacing from every other gate's poly. The levels are
    named after the height and the move, such as middle+1.
    """
    r = geo.rules
    half = r["poly_width"] // 2
    found = []
    for name, y, _ in list(gate.legal):
        for move in (-1, 1):
            col = gate.column + move
            if col < 1 or col >= cell.columns:
                continue
            legal = _legal_levels(cell, geo, col, levels={name + MOVES[move > 0]: y})
            if not legal:
                continue
            contact = legal[0][2]
            jog = Rect("poly", min(gate.shape.x0, contact.poly.x0), y - half,
                       max(gate.shape.x1, contact.poly.x1), y + half)
            if all(other.shape.gap(shape) >= r["poly_space"] for other in cell.gates if other is not gate
                   for shape in (jog, contact.poly)):
                found.append(legal[0])
    return found


def _legal_levels(cell, geo, col, svt=False, part="both", levels=None):
    """Levels (name, Contact) at which a poly contact of the gate at COL clears diffusion and psdm.

    A gate over standard-vt pfets may also take the level under its diffusion.
    The nfet piece of a cut gate takes the low or middle level, and the pfet
    piece the top one.
    """
    r = geo.rules
    found = []
    if levels is None and part == "n":
        levels = {name: geo.levels[name] for name in ("low", "middle")}
    elif levels is None and part == "p":
        levels = {"top": geo.top}
    elif levels is None:
        levels = dict(geo.levels, under=geo.under) if svt else geo.levels
    for name, y in levels.items():
        contact = _contact(geo, col, y)
        if not contact.rows:
            continue
        ok = True
        for rect, polarity in [(rect, p) for rect, p, _ in cell.diffusion] + [(rect, "n") for rect in cell.bones]:
            space = r["poly_licon_diff_space"] if polarity == "n" else r["poly_licon_pdiff_space"]
            if contact.licon.gap(rect) < space or contact.poly.gap(rect) < r["poly_diff_space"]:
                ok = False
        for rect in cell.psdm:
            if contact.licon.gap(rect) < r["poly_licon_psdm_space"]:
                ok = False
        for rect, _ in cell.shapes:
            if rect.layer in ("ndiffc", "pdiffc") and contact.licon.gap(rect) < r["licon_space"]:
                ok = False
        if ok:
            found.append((name, y, contact))
    return found


def _near(geo, a, b):
    """True where poly pads of gates A and B at one height would break poly spacing."""
    return (b.column - a.column) * geo.step < geo.pad[0] + geo.rules["poly_space"]


def _groups(cell, geo):
    """Neighbouring gates of one net, close enough that their contacts join, with the levels all may take."""
    groups = []
    for gate in cell.gates:
        mine = {name for name, _, _ in gate.legal}
        if groups and groups[-1].gates[-1].net == gate.net and _near(geo, groups[-1].gates[-1], gate) \
                and all(mine & {name for name, _, _ in other.legal} for other in groups[-1].gates):
            groups[-1].gates.append(gate)
        else:
            groups.append(Group(gate.net, [gate]))
    half = geo.rules["poly_width"] // 2
    for group in groups:
        names = None
        for gate in group.gates:
            mine = {name for name, _, _ in gate.legal}
            names = mine if names is None else names & mine
        for name, y, _ in group.gates[0].legal:
            # a joined group takes its contacts on its own columns only
            if name not in names or (len(group.gates) > 1 and name.endswith(MOVES)):
                continue
            contacts = [next(c for n, _, c in gate.legal if n == name) for gate in group.gates]
            strap = None
            if len(group.gates) > 1:
                strap = Rect("poly", group.gates[0].shape.x0, y - half, group.gates[-1].shape.x1, y + half)
            elif contacts[0].column != group.gates[0].column:
                shape = group.gates[0].shape
                strap = Rect("poly", min(shape.x0, contacts[0].poly.x0), y - half,
                             max(shape.x1, contacts[0].poly.x1), y + half)
            group.levels.append(Level(name, y, contacts, strap))
        if not group.levels:
            raise WhipsError("layout", f"the gates of {group.net} at column {group.gates[0].column} "
                                       "share no legal poly contact height")
    return groups


def _crowded_gaps(cell, geo):
    """Gaps before gates whose contacts find no height clear of every near gate of another net.

    Groups are taken left to right, each keeping the heights still clear of
    the heights left to the near groups before it.
    """
    space = geo.rules["poly_space"]
    reach = geo.pad[0] + space
    crowded = []
    done = []        # (group, levels still possible)

    def columns(group):
        return {gate.column for gate in group.gates} | {c.column for level in group.levels for c in level.contacts}

    def shapes(level):
        return [c.poly for c in level.contacts] + ([level.strap] if level.strap else [])

    for group in cell.groups:
        possible = list(group.levels)
        mine = columns(group)
        for before, kept in done:
            if before.net == group.net or not any(abs(a - b) * geo.step < reach for a in columns(before) for b in mine):
                continue
            possible = [level for level in possible
                        if any(all(a.gap(b) >= space for a in shapes(other) for b in shapes(level))
                               for other in kept)]
            if not possible:
                crowded.append(max(group.gates[0].index - 1, 0))
                break
        done.append((group, possible or list(group.levels)))
    return crowded


def _psdm(cell, geo):
    """psdm as the kit draws it: its band, raised over narrow pfets so that high contacts keep licon.9."""
    r = geo.rules
    enclosure = r["psdm_diff_enclosure"]
    least = r["implant_width"]
    raised = geo.psdm_raised
    band_low, band_top = geo.psdm_band
    narrow, wide = [], []
    for rect, polarity, _ in cell.diffusion:
        if polarity == "p":
            span = [rect.x0 - enclosure, rect.x1 + enclosure]
            (narrow if rect.y0 - enclosure >= raised else wide).append(span)

    # raised spans over narrow pfets, joined across gaps too narrow for psdm, cut back from wide ones
    pieces = []
    for span in sorted(narrow):
        if pieces and span[0] - pieces[-1][1] < least:
            pieces[-1][1] = max(pieces[-1][1], span[1])
        else:
            pieces.append(list(span))
    for x0, x1 in wide:
        cut = []
        for piece in pieces:
            if x1 <= piece[0] or x0 >= piece[1]:
                cut.append(piece)
                continue
            if piece[0] < x0:
                cut.append([piece[0], x0])
            if x1 < piece[1]:
                cut.append([x1, piece[1]])
        pieces = cut
    pieces = [[max(a, 0), min(b, cell.width)] for a, b in pieces]
    for piece in pieces:
        if piece[0] < least and not any(x0 < least for x0, _ in wide):
            piece[0] = 0
        if cell.width - piece[1] < least and not any(x1 > cell.width - least for _, x1 in wide):
            piece[1] = cell.width
    pieces = [p for p in pieces if p[1] - p[0] >= least]

    # pfets below the band, which only standard-vt ones are, take psdm down round them
    lowered = [Rect("psdm", rect.x0 - enclosure, rect.y0 - enclosure, rect.x1 + enclosure, band_low)
               for rect, polarity, _ in cell.diffusion if polarity == "p" and rect.y0 - enclosure < band_low]

    if not pieces:
        return _carve([Rect("psdm", 0, band_low, cell.width, band_top)], cell, geo) + lowered
    shapes = [Rect("psdm", 0, raised, cell.width, band_top)]
    edge = 0
    for x0, x1 in pieces + [[cell.width, cell.width]]:
        if x0 > edge:
            shapes.append(Rect("psdm", edge, band_low, x0, raised))
        edge = x1
    return _carve(shapes, cell, geo) + lowered


def _carve(shapes, cell, geo):
    """SHAPES with psdm cleared below the split height round the top contact of each cut gate.

    Each cleared span keeps licon.9 from the contact. Spans closer than the
    implant width join, and so does a span and the cell side. No pfet may
    lose its psdm enclosure to a span.
    """
    if not cell.split_columns:
        return shapes
    r = geo.rules
    least = r["implant_width"]
    reach = r["licon_size"] // 2 + r["poly_licon_psdm_space"]
    floor = geo.split_psdm
    spans = []
    for col in sorted(cell.split_columns):
        x0, x1 = col * cell.step - reach, col * cell.step + reach
        if spans and x0 - spans[-1][1] < least:
            spans[-1][1] = x1
        else:
            spans.append([x0, x1])
    for span in spans:
        if span[0] < least:
            span[0] = 0
        if cell.width - span[1] < least:
            span[1] = cell.width
    enclosure = r["psdm_diff_enclosure"]
    for rect, polarity, _ in cell.diffusion:
        if polarity != "p" or rect.y0 - enclosure >= floor:
            continue
        if any(rect.x0 - enclosure < x1 and x0 < rect.x1 + enclosure for x0, x1 in spans):
            raise WhipsError("layout", "a pfet beside a cut gate needs psdm lower than the gate's top contact allows")
    cut = []
    for rect in shapes:
        pieces = [rect]
        for x0, x1 in spans:
            kept = []
            for piece in pieces:
                if piece.y0 >= floor or piece.x1 <= x0 or piece.x0 >= x1:
                    kept.append(piece)
                    continue
                if piece.y1 > floor:
                    kept.append(Rect("psdm", max(piece.x0, x0), floor, min(piece.x1, x1), piece.y1))
                if piece.x0 < x0:
                    kept.append(Rect("psdm", piece.x0, piece.y0, x0, piece.y1))
                if x1 < piece.x1:
                    kept.append(Rect("psdm", x1, piece.y0, piece.x1, piece.y1))
            pieces = kept
        cut += pieces
    return cut


def _svt_nwell(cell, geo):
    """nwell grown down under standard-vt pfets, half the nwell spacing from the cell sides.

    Two such cells side by side then leave exactly the nwell spacing between
    their pieces, and the n diffusion of a kit neighbour stays well clear.
    """
    r = geo.rules
    enclosure = r["nwell_pdiff_enclosure"]
    spans = []
    for rect, polarity, _ in sorted(cell.diffusion, key=lambda item: item[0].x0):
        if polarity != "p" or rect.y0 - enclosure >= geo.nwell_y0:
            continue
        if spans and rect.x0 - enclosure <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], rect.x1 + enclosure)
        else:
            spans.append([rect.x0 - enclosure, rect.x1 + enclosure])
    y0, inset = geo.svt_nwell
    pieces = [Rect("nwell", x0, y0, x1, geo.nwell_y0) for x0, x1 in spans]
    for piece in pieces:
        if piece.x0 < inset or piece.x1 > cell.width - inset:
            raise WhipsError("layout", f"the nwell under the standard-vt pfets comes within {inset / UNIT} um "
                                       "of a cell side")
        for rect in [rect for rect, polarity, _ in cell.diffusion if polarity == "n"] + cell.bones:
            if piece.gap(rect) < r["nwell_ndiff_space"]:
                raise WhipsError("layout", "an nfet comes closer than the nwell spacing to the nwell "
                                           "under the standard-vt pfets")
    return pieces
