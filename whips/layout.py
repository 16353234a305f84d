"""Device geometry of a placed cell on the template's half-track column grid.

Lengths are integers in the 5 nm layout grid. Columns are half an li1 track
pitch apart (0.23 um), so gates and diffusion contacts alternate on them, and
the routing grid's rows are the kit's li1 tracks.
"""

from dataclasses import dataclass, field
import math

from whips.errors import WhipsError

UNIT = 200  # grid units per micron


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


def box(layer, x, y, width, height):
    return Rect(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


@dataclass
class Strip:
    """li1 over the contacts of one diffusion terminal."""
    net: str
    column: int
    rows: list
    shape: Rect


@dataclass
class Gate:
    net: str
    column: int          # routing column of its poly contact
    shape: Rect          # the gate's poly line


@dataclass
class Cell:
    name: str
    width: int
    height: int
    columns: int
    rows: int
    step: int
    row_y: list
    contact_row: int
    contact_y: int
    shapes: list = field(default_factory=list)     # (Rect, net or None)
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    lvt_gates: list = field(default_factory=list)

    def column_x(self, column):
        return column * self.step


class Geometry:
    """Template values in grid units."""

    def __init__(self, template):
        rules = {k: units(v) if isinstance(v, float) else v for k, v in template["rules"].items()}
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
        self.diff_end = rules["licon_size"] // 2 + rules["diff_licon_enclosure"]
        self.licon_reach = rules["licon_size"] // 2 + rules["diff_licon_enclosure_end"]
        self.contact_row = self._contact_row()

    def _contact_row(self):
        """Track row of the poly contacts, and their centre, which may sit a little off it.

        A poly contact must keep poly_licon_diff_space from the nfet row and the
        larger poly_licon_pdiff_space from the pfet row. With the kit's row heights
        that leaves a band a few nm wide just below a track row, so the contact
        is drawn in the band and its li1 pad still covers the track row's node.
        """
        half = self.rules["licon_size"] // 2
        low = self.nfet[1] + self.rules["poly_licon_diff_space"] + half
        high = self.pfet[0] - self.rules["poly_licon_pdiff_space"] - half
        if low > high:
            raise WhipsError("layout", "no room for poly contacts between the diffusion rows")
        reach = self.rules["li1_licon_enclosure_end"]
        best = None
        for index, y in enumerate(self.row_y):
            centre = min(max(y, low), high)
            if abs(centre - y) <= reach and (best is None or abs(centre - y) < abs(best[1] - self.row_y[best[0]])):
                best = (index, centre)
        if best is None:
            raise WhipsError("layout", "no track row reaches the poly contact band")
        self.contact_y = best[1]
        return best[0]

    def gate_steps(self, length):
        """Columns from one diffusion contact to the next across a gate of this length."""
        reach = 2 * (self.rules["gate_licon_space"] + self.rules["licon_size"] // 2) + units(length)
        return max(2, math.ceil(reach / self.step))

    def break_steps(self):
        reach = self.rules["diff_space"] + 2 * self.diff_end
        return math.ceil(reach / self.step)

    def first_contact(self):
        return math.ceil((self.rules["diff_edge_margin"] + self.diff_end) / self.step)

    def diff_rows(self, finger):
        if finger.magic_type == "nfetlvt":
            low = self.lvt[0]
            return low, low + units(finger.w)
        if finger.polarity == "n":
            low = self.nfet[0]
            return low, low + units(finger.w)
        high = self.pfet[1]
        return high - units(finger.w), high


def build(name, placement, template):
    geo = Geometry(template)
    rules = geo.rules
    step = geo.step

    # contact and gate columns
    contact = geo.first_contact()
    slots = []
    for index, column in enumerate(placement.columns):
        span = geo.gate_steps(column.l)
        slots.append((contact, span))
        contact += span
        if index < len(placement.breaks) and placement.breaks[index]:
            contact += geo.break_steps()
    last = contact
    width_needed = last * step + geo.diff_end + rules["diff_edge_margin"]
    sites = math.ceil(width_needed / geo.site)
    width = sites * geo.site
    cell = Cell(name, width, geo.height, width // step, len(geo.row_y), step, geo.row_y, geo.contact_row, geo.contact_y)
    contact_y = geo.contact_y
    half_licon = rules["licon_size"] // 2

    # diffusion, gates and the terminals they leave
    terminals = {}
    for column, (left, span) in zip(placement.columns, slots):
        gate_x = (2 * left + span) * step // 2
        gate_half = units(column.l) // 2
        poly_low, poly_high = contact_y - rules["poly_width"] // 2, contact_y + rules["poly_width"] // 2
        for polarity, finger in column.fingers.items():
            low, high = geo.diff_rows(finger)
            diff = "ndiff" if polarity == "n" else "pdiff"
            x0, x1 = left * step - geo.diff_end, (left + span) * step + geo.diff_end
            cell.shapes.append((Rect(diff, x0, low, x1, high), None))
            cell.shapes.append((Rect(finger.magic_type, gate_x - gate_half, low, gate_x + gate_half, high), None))
            if finger.magic_type == "nfetlvt":
                cell.lvt_gates.append(Rect("nfetlvt", gate_x - gate_half, low, gate_x + gate_half, high))
            poly_low = min(poly_low, low - rules["poly_endcap"])
            poly_high = max(poly_high, high + rules["poly_endcap"])
            for col, net in ((left, finger.left), (left + span, finger.right)):
                terminals.setdefault((col, polarity), []).append((net, low, high))
        poly = Rect("poly", gate_x - gate_half, poly_low, gate_x + gate_half, poly_high)
        cell.shapes.append((poly, column.gate))
        cell.gates.append(Gate(column.gate, left + 1, poly))

    for (col, polarity), members in sorted(terminals.items()):
        nets = {net for net, _, _ in members}
        if len(nets) != 1:
            raise WhipsError("layout", f"column {col} joins nets {sorted(nets)} in one diffusion")
        net = nets.pop()
        low = max(m[1] for m in members)
        high = min(m[2] for m in members)
        rows = [j for j, y in enumerate(geo.row_y) if y - geo.licon_reach >= low and y + geo.licon_reach <= high]
        if not rows:
            raise WhipsError("layout", f"the diffusion at column {col} is too narrow for a contact on a track row")
        x = col * step
        for j in rows:
            diffc = "ndiffc" if polarity == "n" else "pdiffc"
            cell.shapes.append((box(diffc, x, geo.row_y[j], rules["licon_size"], rules["licon_size"]), net))
        reach = half_licon + rules["li1_licon_enclosure_end"]
        strip = Rect("locali", x - rules["li1_width"] // 2, geo.row_y[rows[0]] - reach,
                     x + rules["li1_width"] // 2, geo.row_y[rows[-1]] + reach)
        cell.strips.append(Strip(net, col, rows, strip))
        cell.shapes.append((strip, net))
    return cell
