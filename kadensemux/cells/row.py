# Row cell frame: boundary, rails, wells, nets and pins

from collections import defaultdict

import klayout.db as db

from kadensemux import rules, template as row_template
from kadensemux.pcells import Drawer, PCellError, box, draw_stack, stack_geometry, to_dbu


EPSILON = 1e-6


class LayoutError(ValueError):
    pass


def strip_width(sizes, names, kind):
    """The one width that the named devices of a size table share on their diffusion strip."""
    widths = {sizes[name][0] for name in names}
    lengths = {sizes[name][1] for name in names}
    if len(widths) != 1 or lengths != {rules.MOS_L_MIN}:
        raise LayoutError(f"the {kind} strip takes one width and l = {rules.MOS_L_MIN}; "
                          f"the table gives {sorted(widths)} and {sorted(lengths)}")
    return widths.pop()


class RowCell:
    """One row cell under construction, with its Metal1 kept per net."""

    def __init__(self, layout, spec, template=None):
        self.template = template or row_template.load()
        self.spec = spec
        self.layout = layout
        self.cell = layout.create_cell(spec.name)
        self.draw = Drawer(layout, self.cell)
        self.width = self.template.cell_width(spec.sites)
        self.height = self.template.site_height
        self.metal = defaultdict(list)
        self.labels = {}
        self.rails = []

    @property
    def pmos_side(self):
        """Least space from PMOS diffusion to a side edge.

        A TAP beside the cell draws no pSD over its NWell, so the cell's own
        pSD strip must give pSD.c at its edge, more than the Activ keep-out.
        """
        return max(self.template.side_activ, rules.pSD_c)

    # frame

    def frame(self, nwell=True, psd=True):
        t = self.template
        self.draw.rect("prBoundary", 0.0, 0.0, self.width, self.height)
        half = t.rail_width / 2
        self.wire("VSS", 0.0, t.vss_y - half, self.width, t.vss_y + half)
        self.wire("VDD", 0.0, t.vdd_y - half, self.width, t.vdd_y + half)
        self.rails = [self.metal["VSS"][-1], self.metal["VDD"][-1]]
        self.labels["VSS"] = (self.width / 2, t.vss_y)
        self.labels["VDD"] = (self.width / 2, t.vdd_y)
        if nwell:
            self.draw.rect("NWell", 0.0, t.nwell_edge_y, self.width, t.nwell_top_y)
        if psd:
            self.draw.rect("pSD", 0.0, t.psd_edge_y, self.width, t.psd_top_y)

    # wiring

    def wire(self, net, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.spec.name}: empty Metal1 box on net {net}")
        self.metal[net].append(box(x1, y1, x2, y2))

    def stack(self, stack, x0, y0, name="", **options):
        """Draw a stack whose diffusion starts at (x0, y0), inside its device strip."""
        t = self.template
        geometry, _ = stack_geometry(stack, x0, y0)
        if stack.kind == "nmos":
            strip = (t.side_activ, t.end_activ, self.width - t.side_activ, t.nmos_top_max)
        else:
            strip = (self.pmos_side, t.pmos_bottom_min, self.width - self.pmos_side,
                     t.site_height - t.end_activ)
        x1, y1, x2, y2 = geometry.diffusion
        if x1 < strip[0] - EPSILON or y1 < strip[1] - EPSILON or x2 > strip[2] + EPSILON or y2 > strip[3] + EPSILON:
            raise LayoutError(f"{self.spec.name}: {stack.kind} stack {name or '?'} of w = {stack.w} um "
                              f"spans ({x1:g}, {y1:g}; {x2:g}, {y2:g}), outside its strip "
                              f"({strip[0]:g}, {strip[1]:g}; {strip[2]:g}, {strip[3]:g})")
        return draw_stack(self.draw, stack, x0, y0, metal=False, **options)

    def column_metal(self, net, x1, x2, rows, low=None, high=None, endcaps="x"):
        """Metal1 over a contact column, stretched to low and high.

        endcaps "x" gives the contacts their M1.c1 endcaps at the sides, "y"
        at the ends, which keeps the wire as narrow as the contact.
        """
        size, endcap = rules.Cnt_a, rules.M1_c1
        y1, y2 = rows[0], rows[-1] + size
        if endcaps == "x":
            x1, x2 = x1 - endcap, x2 + endcap
        else:
            y1, y2 = y1 - endcap, y2 + endcap
        y1 = y1 if low is None else min(low, y1)
        y2 = y2 if high is None else max(high, y2)
        self.wire(net, x1, y1, x2, y2)
        return x1, x2

    def column(self, net, geometry, index, endcaps="x", low=None, high=None):
        """Metal1 over the contacts of one diffusion column of a drawn stack."""
        rows = geometry.contacts[index]
        if not rows:
            raise LayoutError(f"{self.spec.name}: column {index} of net {net} has no contacts")
        x1, x2 = geometry.columns[index]
        return self.column_metal(net, x1, x2, rows, low, high, endcaps)

    def poly(self, x1, y1, x2, y2):
        self.draw.rect("GatPoly", x1, y1, x2, y2)

    def poly_contact(self, net, x, y, endcaps="x"):
        """Contact centred at (x, y) on GatPoly drawn by the caller, with its Metal1."""
        half, endcap = rules.Cnt_a / 2, rules.M1_c1
        self.draw.rect("Cont", x - half, y - half, x + half, y + half)
        if endcaps == "x":
            self.wire(net, x - half - endcap, y - half, x + half + endcap, y + half)
        else:
            self.wire(net, x - half, y - half - endcap, x + half, y + half + endcap)

    def landing(self, net, x, y, along="x"):
        """Metal1 under a Via1 at (x, y) with V1.c1 along x or along y."""
        half = rules.V1_a / 2
        long, short = half + rules.V1_c1, half + rules.V1_c
        if along == "x":
            self.wire(net, x - long, y - short, x + long, y + short)
        else:
            self.wire(net, x - short, y - long, x + short, y + long)

    def gate_contact(self, net, x, y, poly_to):
        """Contact on a GatPoly pad centred at (x, y), joined to the gate at x range poly_to."""
        size, over = rules.Cnt_a, rules.Cnt_d
        half = size / 2
        self.draw.rect("Cont", x - half, y - half, x + half, y + half)
        x1, x2 = min(x - half - over, poly_to[0]), max(x + half + over, poly_to[1])
        self.draw.rect("GatPoly", x1, y - half - over, x2, y + half + over)

    def pin(self, net, x, y):
        """Place the label of pin net at (x, y), which must lie on the net's Metal1."""
        self.labels[net] = (x, y)

    # checks and output

    def via_landings(self, net):
        """Metal2 tracks and pin tracks where a Via1 lands wholly on the net's Metal1."""
        t = self.template
        region = db.Region(self.metal[net]).merged()
        half = rules.V1_a / 2
        landings = []
        sites = self.spec.sites
        for track in t.pin_tracks:
            y = t.m1_track_y(track)
            for index in range(sites):
                x = t.m2_track_x(index)
                along_x = box(x - half - rules.V1_c1, y - half - rules.V1_c, x + half + rules.V1_c1, y + half + rules.V1_c)
                along_y = box(x - half - rules.V1_c, y - half - rules.V1_c1, x + half + rules.V1_c, y + half + rules.V1_c1)
                if any((db.Region(b) - region).is_empty() for b in (along_x, along_y)):
                    landings.append((x, y))
        return landings

    def _check_keepouts(self):
        """Keep Activ, GatPoly and all Metal1 but the rails inside the side and end keep-outs."""
        t = self.template
        layers = [
            ("Activ", t.side_activ, t.end_activ, self.cell.begin_shapes_rec(self.draw.index("Activ"))),
            ("GatPoly", t.side_gatpoly, t.end_gatpoly, self.cell.begin_shapes_rec(self.draw.index("GatPoly"))),
            ("Metal1", t.side_metal1, None, [shape for net in self.metal.values() for shape in net
                                             if shape not in self.rails]),
        ]
        for layer, side, end, shapes in layers:
            inside = box(side, -1e3 if end is None else end, self.width - side,
                         1e3 if end is None else self.height - end)
            outside = db.Region(shapes) - db.Region(inside)
            if not outside.is_empty():
                raise LayoutError(f"{self.spec.name}: {layer} reaches into the cell's keep-out "
                                  f"at {outside.bbox().to_dtype(rules.DBU)}")

    def _check(self):
        t = self.template
        name = self.spec.name
        self._check_keepouts()
        ports = self.spec.port_names
        for net in self.metal:
            if net not in ports and not net.startswith("n_"):
                raise LayoutError(f"{name}: net {net} is no port, and inner nets must start with n_")
        for port in ports:
            if port not in self.labels:
                raise LayoutError(f"{name}: port {port} has no label")
            x, y = self.labels[port]
            point = db.Box(to_dbu(x) - 1, to_dbu(y) - 1, to_dbu(x) + 1, to_dbu(y) + 1)
            if not (db.Region(point) - db.Region(self.metal[port])).is_empty():
                raise LayoutError(f"{name}: label {port} at ({x}, {y}) lies off its Metal1")
        for pin in self.spec.pins:
            if not self.via_landings(pin.name):
                raise LayoutError(f"{name}: pin {pin.name} has no Via1 landing on a Metal2 track "
                                  f"at a pin track {list(t.pin_tracks)}")

    def finish(self):
        self._check()
        metal = self.draw.index("Metal1")
        pin = self.draw.index("Metal1.pin")
        text = self.draw.index("Metal1.text")
        for net in sorted(self.metal):
            region = db.Region(self.metal[net]).merged()
            self.cell.shapes(metal).insert(region)
            if net in self.labels:
                self.cell.shapes(pin).insert(region)
                x, y = self.labels[net]
                label = db.Text(net, db.Trans(to_dbu(x), to_dbu(y)))
                label.size = to_dbu(0.1)
                self.cell.shapes(text).insert(label)
        return self.cell


__all__ = ["RowCell", "LayoutError", "PCellError", "strip_width"]
