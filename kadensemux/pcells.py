# Device PCells for SG13G2 thin-oxide transistors and ties

import math
from dataclasses import dataclass, field

import klayout.db as db

from kadensemux import rules

EPSILON = 0.001


class PCellError(ValueError):
    pass


def grid_fix(value):
    """Floor to the 5 nm grid, as the kit's GridFix does."""
    return math.floor(value / rules.GRID + EPSILON) * rules.GRID


def to_dbu(value):
    return int(round(value / rules.DBU))


def box(x1, y1, x2, y2):
    return db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))


class Drawer:
    """Draws um boxes on kit layers into one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        number, datatype = rules.layer(name)
        return self.layout.layer(number, datatype)

    def rect(self, name, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise PCellError(f"empty {name} box ({x1}, {y1}; {x2}, {y2}) in {self.cell.name}")
        self.cell.shapes(self.index(name)).insert(box(x1, y1, x2, y2))

    def label(self, name, text, x, y, size=0.1):
        # Round half a database unit up: the kit's PCells land a centred label
        # there when a width in nm is odd, and plain rounding lands it below.
        x_dbu, y_dbu = (math.floor(value / rules.DBU + 0.5 + EPSILON) for value in (x, y))
        shape = db.Text(text, db.Trans(x_dbu, y_dbu))
        shape.size = to_dbu(size)
        shape.halign = db.HAlign.HAlignCenter
        shape.valign = db.VAlign.VAlignCenter
        self.cell.shapes(self.index(name)).insert(shape)


# Parameter checks

def _check_technology(technology):
    if technology != rules.TECHNOLOGY:
        raise PCellError(f"technology '{technology}' is not {rules.TECHNOLOGY}; these PCells draw only {rules.KIT}")


def _check_length(name, value, minimum):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise PCellError(f"{name} = {value!r} is not a number of um")
    if value < minimum - 1e-9:
        raise PCellError(f"{name} = {value} um is under the minimum {minimum} um")
    if not rules.on_grid(value):
        raise PCellError(f"{name} = {value} um is off the {rules.GRID * 1000:.0f} nm grid")


def check_mos(w, l, ng, technology=rules.TECHNOLOGY):
    _check_technology(technology)
    _check_length("w", w, rules.MOS_W_MIN)
    _check_length("l", l, rules.MOS_L_MIN)
    if not isinstance(ng, int) or isinstance(ng, bool):
        raise PCellError(f"ng = {ng!r} is not a whole number of gates")
    if ng < rules.MOS_NG_MIN:
        raise PCellError(f"ng = {ng} is under the minimum {rules.MOS_NG_MIN}")
    finger = grid_fix(w / ng)
    if finger < rules.MOS_W_MIN - 1e-9:
        raise PCellError(f"w / ng = {w / ng:.4f} um is under the minimum finger width {rules.MOS_W_MIN} um")


def check_tap(w, l, technology=rules.TECHNOLOGY):
    _check_technology(technology)
    _check_length("w", w, rules.TAP_SIZE_MIN)
    _check_length("l", l, rules.TAP_SIZE_MIN)


# Contact rows

def contact_row(y_low, y_high):
    """Contact y positions spread over a diffusion column, as the kit spreads them."""
    size, space, over = rules.Cnt_a, rules.Cnt_b, rules.Cnt_c
    height = y_high - y_low
    count = math.floor((height - 2 * over + space) / (size + space) + EPSILON)
    if count <= 0:
        return []
    if count == 1:
        return [y_low + grid_fix((height - size) / 2)]
    step = (height - 2 * over - size * count) / (count - 1)
    rows = []
    y = over
    for _ in range(count):
        rows.append(y_low + grid_fix(y))
        y += size + step
    return rows


# Transistor stacks

@dataclass
class Stack:
    """A row of gates on one diffusion strip.

    contacts has one entry per diffusion column, left to right (len(gates) + 1).
    A column without contacts sits between two gates at poly spacing.
    """
    kind: str                       # nmos or pmos
    w: float                        # finger width
    gates: list                     # gate lengths, left to right
    contacts: list = None
    kit_style: bool = False
    spaces: dict = None             # column index -> diffusion length of an uncontacted column
    windows: dict = None            # column index -> (low, high) contact extent above the diffusion bottom

    def __post_init__(self):
        if self.kind not in ("nmos", "pmos"):
            raise PCellError(f"unknown device kind '{self.kind}'")
        if not self.gates:
            raise PCellError("a stack needs at least one gate")
        for length in self.gates:
            _check_length("l", length, rules.MOS_L_MIN)
        _check_length("w", self.w, rules.MOS_W_MIN)
        if self.contacts is None:
            self.contacts = [True] * (len(self.gates) + 1)
        if len(self.contacts) != len(self.gates) + 1:
            raise PCellError(f"{len(self.contacts)} contact flags for {len(self.gates)} gates")
        if not self.contacts[0] or not self.contacts[-1]:
            raise PCellError("both ends of a stack need contacts")
        self.spaces = dict(self.spaces or {})
        self.windows = dict(self.windows or {})
        for index in [*self.spaces, *self.windows]:
            if not 0 <= index < len(self.contacts):
                raise PCellError(f"column {index} is no column of a stack of {len(self.gates)} gates")
        for index, space in self.spaces.items():
            if self.contacts[index]:
                raise PCellError(f"column {index} has contacts, so it takes no space of its own")
            if space < rules.Gat_b - 1e-9:
                raise PCellError(f"column {index} of {space} um is under Gat.b {rules.Gat_b} um")
        for index, (low, high) in self.windows.items():
            if not self.contacts[index]:
                raise PCellError(f"column {index} has no contacts to place in a window")
            if high - low < rules.Cnt_a - 1e-9:
                raise PCellError(f"contact window of column {index} is under one contact")


@dataclass
class StackGeometry:
    """Where a drawn stack put its parts, in um of the parent cell."""
    active: tuple                   # x1, y1, x2, y2 of the channel strip
    diffusion: tuple                # x1, y1, x2, y2 of all Activ, widened pads included
    columns: list = field(default_factory=list)     # (x1, x2) of each diffusion column
    contacts: list = field(default_factory=list)    # y positions of each column's contacts, [] if none
    gates: list = field(default_factory=list)       # (x1, x2) of each gate

    def column_centre(self, index):
        x1, x2 = self.columns[index]
        return round((x1 + x2) / 2, 6)


def stack_geometry(stack, x0=0.0, y0=0.0):
    """Lay out the columns and gates of a stack whose active starts at (x0, y0)."""
    size, over = rules.Cnt_a, rules.Cnt_c
    w = stack.w
    contact_min = 2 * over + size
    gate_to_contact = rules.Cnt_f if w >= contact_min - EPSILON else over + rules.Gat_d
    diff_offset = 0.0 if w >= contact_min else grid_fix((contact_min - w) / 2)

    columns, gates = [], []
    x = x0 + over
    for index, contacted in enumerate(stack.contacts):
        if contacted:
            columns.append((round(x, 6), round(x + size, 6)))
            x += size
            if index < len(stack.gates):
                x += gate_to_contact
        else:
            columns.append((round(x, 6), round(x, 6)))
        if index < len(stack.gates):
            gate_start = x
            gates.append((round(gate_start, 6), round(gate_start + stack.gates[index], 6)))
            x = gate_start + stack.gates[index]
            x += gate_to_contact if stack.contacts[index + 1] else stack.spaces.get(index + 1, rules.Gat_b)
    x_end = columns[-1][1] + over
    y1 = y0 + diff_offset
    active = (round(x0, 6), round(y1, 6), round(x_end, 6), round(y1 + w, 6))
    diffusion = (active[0], round(y0, 6), active[2], round(max(y1 + w, y0 + contact_min), 6))

    # The kit floors the dog-bone offset, which leaves no room for a contact on
    # some fingers under 0.30 um; the row is spread over the full 0.30 instead.
    row_height = max(w + 2 * diff_offset, contact_min)
    contacts = []
    for index, contacted in enumerate(stack.contacts):
        if not contacted:
            contacts.append([])
        elif index in stack.windows:
            low, high = stack.windows[index]
            if low < rules.Cnt_c - EPSILON or high > row_height - rules.Cnt_c + EPSILON:
                raise PCellError(f"contact window ({low:g}, {high:g}) of column {index} leaves the diffusion")
            contacts.append(contact_row(y0 + low - rules.Cnt_c, y0 + high + rules.Cnt_c))
        else:
            contacts.append(contact_row(y0, y0 + row_height))
    geometry = StackGeometry(active=active, diffusion=diffusion, columns=columns,
                             contacts=contacts, gates=gates)
    return geometry, diff_offset


def draw_stack(drawer, stack, x0=0.0, y0=0.0, poly_below=None, poly_above=None, metal=True):
    """Draw a stack into drawer's cell and return its geometry.

    (x0, y0) is the lower left corner of the diffusion, widened pads
    included. poly_below and poly_above give the lowest and highest y of each
    gate's poly (default: the Gat.c end cap); a gate contact hangs from them.
    No implant, well or marker layer is drawn here.
    """
    geometry, diff_offset = stack_geometry(stack, x0, y0)
    ax1, ay1, ax2, ay2 = geometry.active
    size = rules.Cnt_a

    # diffusion, widened under each contact of a narrow finger
    drawer.rect("Activ", ax1, ay1, ax2, ay2)
    if stack.kit_style or diff_offset > 0:
        for (cx1, cx2), contacted in zip(geometry.columns, stack.contacts):
            if contacted:
                drawer.rect("Activ", cx1 - rules.Cnt_c, y0, cx2 + rules.Cnt_c, y0 + 2 * rules.Cnt_c + size)

    # contacts and their Metal1
    for (cx1, cx2), rows in zip(geometry.columns, geometry.contacts):
        for y in rows:
            drawer.rect("Cont", cx1, y, cx2, y + size)
        if rows and metal and not stack.kit_style:
            drawer.rect("Metal1", cx1 - rules.M1_c1, rows[0], cx2 + rules.M1_c1, rows[-1] + size)

    # gates
    for index, (gx1, gx2) in enumerate(geometry.gates):
        low = ay1 - rules.Gat_c if poly_below is None else poly_below[index]
        high = ay2 + rules.Gat_c if poly_above is None else poly_above[index]
        drawer.rect("GatPoly", gx1, low, gx2, high)
    return geometry


# Kit-style devices

def _kit_mos(layout, kind, w, l, ng, technology):
    check_mos(w, l, ng, technology)
    finger = grid_fix(w / ng)
    l = grid_fix(l)
    name = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)
    stack = Stack(kind=kind, w=finger, gates=[l] * ng, kit_style=True)
    geometry, diff_offset = stack_geometry(stack)
    size, space, over, endcap = rules.Cnt_a, rules.Cnt_b, rules.Cnt_c, rules.M1_c1

    # Metal1 extent of each contact column, by the kit's two formulas
    lcon = finger - 2 * over
    if kind == "nmos":
        count = math.floor((finger - 2 * over + space) / (size + space) + EPSILON)
    else:
        count = math.floor((lcon + space - 2 * endcap) / (size + space) + EPSILON)
    count = max(count, 1)
    row_offset = grid_fix((finger - 2 * over - count * size - (count - 1) * space) / 2)
    first = over + diff_offset + row_offset
    metal_low = min(first - endcap, diff_offset)
    metal_high = max(first + size + (count - 1) * (size + space) + endcap, finger + diff_offset)

    draw_stack(drawer, stack, metal=False)
    for column, ((cx1, cx2), rows) in enumerate(zip(geometry.columns, geometry.contacts)):
        drawer.rect("Metal1", cx1, metal_low, cx2, metal_high)
        if kind == "nmos" and column < 2:
            drawer.rect("Metal1.pin", cx1, metal_low, cx2, metal_high)

    ax1, ay1, ax2, ay2 = geometry.active
    for index, (gx1, gx2) in enumerate(geometry.gates):
        drawer.rect("HeatTrans", gx1, ay1 - rules.Gat_c, gx2, ay2 + rules.Gat_c)
        drawer.label("HeatTrans", kind, (gx1 + gx2) / 2, (ay1 + ay2) / 2, 0.001)
        if index == 0:
            drawer.label("TEXT", kind, (gx1 + gx2) / 2, (ay1 + ay2) / 2)
            if kind == "nmos":
                drawer.rect("GatPoly.pin", gx1, ay1 - rules.Gat_c, gx2, ay2 + rules.Gat_c)

    if kind == "pmos":
        drawer.rect("pSD", ax1 - rules.pSD_c, ay1 - rules.pSD_i, ax2 + rules.pSD_c, ay2 + rules.pSD_i)
        well_offset = max(0.0, grid_fix((2 * over + size - finger) / 2 + 0.5 * rules.GRID))
        drawer.rect("NWell", ax1 - rules.NW_c, ay1 - rules.NW_c - well_offset,
                    ax2 + rules.NW_c, ay2 + rules.NW_c + well_offset)
        cx1, cx2 = geometry.columns[-1]
        drawer.rect("Substrate", cx1 - over, 0.0, cx2 + over, 2 * over + size)
    return cell


def _tap_contacts(w, l):
    """Contact array of a tie, centred as the kit centres it."""
    size, space, over = rules.Cnt_a, rules.Cnt_b, rules.Cnt_c
    nx = math.floor((w - 2 * over + space + EPSILON) / (size + space))
    ny = math.floor((l - 2 * over + space + EPSILON) / (size + space))
    # Cnt.b1 asks for the wider space in arrays of more than four rows and
    # columns; the kit's tie PCells already widen it at four, and so does this.
    if nx >= rules.Cnt_b1_count and ny >= rules.Cnt_b1_count:
        space = rules.Cnt_b1
        nx = math.floor((w - 2 * over + space + EPSILON) / (size + space))
        ny = math.floor((l - 2 * over + space + EPSILON) / (size + space))
    x_off = grid_fix((w - (nx * (size + space) - space + 2 * over)) / 2)
    y_off = grid_fix((l - (ny * (size + space) - space + 2 * over)) / 2)
    xs = [round(x_off + over + (size + space) * i, 6) for i in range(nx)]
    ys = [round(y_off + over + (size + space) * j, 6) for j in range(ny)]
    return xs, ys


def _kit_tap(layout, kind, w, l, technology):
    check_tap(w, l, technology)
    name = f"{kind}_w{w:g}_l{l:g}".replace(".", "p")
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)
    size = rules.Cnt_a
    xs, ys = _tap_contacts(w, l)
    for y in ys:
        for x in xs:
            drawer.rect("Cont", x, y, x + size, y + size)
    left, right = xs[0], xs[-1] + size
    bottom, top = ys[0], ys[-1] + size
    drawer.rect("Metal1", left, bottom - rules.M1_c1, right, top + rules.M1_c1)
    drawer.rect("Activ", 0.0, 0.0, w, l)
    if kind == "ntap1":
        drawer.rect("Metal1.pin", left, bottom - rules.M1_c1, right, top + rules.M1_c1)
        drawer.rect("Metal1.pin", left, bottom, right, top)
        drawer.rect("NWell", -rules.NW_e, -rules.NW_e, w + rules.NW_e, l + rules.NW_e)
        drawer.rect("NWell.pin", 0.0, 0.0, w, l)
        ring = rules.NTAP_NBULAY_ENCLOSURE
        drawer.rect("nBuLay", -ring, -ring, w + ring, l + ring)
        drawer.label("TEXT", "well", w / 2, 0.01, 0.15)
        drawer.label("NWell", "well", w / 2, 0.01, 0.15)
    else:
        drawer.rect("Metal1.pin", left, bottom, right, top)
        drawer.rect("pSD", -rules.pSD_c1, -rules.pSD_c1, w + rules.pSD_c1, l + rules.pSD_c1)
        drawer.rect("Substrate", 0.0, 0.0, w, l)
        drawer.label("TEXT", "sub!", w / 2, 0.01, 0.15)
        drawer.label("Substrate", "sub!", w / 2, 0.01, 0.15)
    return cell


def nmos(layout, w=0.15, l=0.13, ng=1, technology=rules.TECHNOLOGY):
    """Thin-oxide NMOS with the kit's parameters (w is the total width, in um)."""
    return _kit_mos(layout, "nmos", w, l, ng, technology)


def pmos(layout, w=0.15, l=0.13, ng=1, technology=rules.TECHNOLOGY):
    """Thin-oxide PMOS with the kit's parameters (w is the total width, in um)."""
    return _kit_mos(layout, "pmos", w, l, ng, technology)


def ntap1(layout, w=0.78, l=0.78, technology=rules.TECHNOLOGY):
    """Kit-style NWell tie, with nBuLay around it; for the XOR study only."""
    return _kit_tap(layout, "ntap1", w, l, technology)


def ptap1(layout, w=0.78, l=0.78, technology=rules.TECHNOLOGY):
    """Kit-style substrate tie; for the XOR study only."""
    return _kit_tap(layout, "ptap1", w, l, technology)


DEVICES = {"nmos": nmos, "pmos": pmos, "ntap1": ntap1, "ptap1": ptap1}
