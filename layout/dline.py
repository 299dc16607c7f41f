"""Draws the delay-line array dline for IHP SG13G2: python3 layout/dline.py build/layout/dline.gds"""

import os
import sys
import tempfile

import gdstk

# device sizes in um, as in circuit/dline_cell.sp, dline_mux.sp, dline_bias.sp and dline.sp
# (w, l, fingers drawn); drawn fingers may differ from the schematic's ng, since LVS merges parallel fingers
SIZES = {
    # delay cell
    "xhead": (16.8, 0.13, 4),
    "xp": (2.4, 0.13, 2),
    "xn": (1.2, 0.13, 1),
    "xfoot": (12.0, 1.0, 2),
    "xs0n": (0.15, 0.13, 1),
    "xs0p": (0.3, 0.13, 1),
    "xs1n": (0.3, 0.13, 1),
    "xs1p": (0.6, 0.13, 1),
    "xs2n": (0.6, 0.13, 2),
    "xs2p": (1.2, 0.13, 2),
    "xt0n": (0.15, 0.13, 1),
    "xt0p": (0.3, 0.13, 1),
    "xt1n": (0.3, 0.13, 1),
    "xt1p": (0.6, 0.13, 1),
    "xt2n": (0.6, 0.13, 2),
    "xt2p": (1.2, 0.13, 2),
    "xc0": (1.97, 1.97),
    "xc": (2.8, 2.8),
    # None leaves the trim out
    "xtrim": (1.7, 1.7),
    # input mux and its dummy
    "xpa": (2.0, 0.13, 2),
    "xpr": (2.0, 0.13, 2),
    "xpl": (2.0, 0.13, 2),
    "xna": (1.0, 0.13, 1),
    "xnr": (1.0, 0.13, 1),
    "xnl": (0.5, 0.13, 1),
    "xpo": (2.0, 0.13, 2),
    "xno": (1.0, 0.13, 1),
    # bank complements
    "xbp": (1.0, 0.13, 1),
    "xbn": (0.5, 0.13, 1),
    # replica bias and vref
    "xrn": (5.0, 1.0, 4),
    "xrp": (5.0, 0.13, 4),
    "xvh": (1.4, 0.13, 2),
    "xvp": (0.6, 0.13, 1),
    "xvn": (0.3, 0.13, 1),
    "xvf": (1.0, 1.0, 1),
    "xcv": (30.0, 30.0),
}
# capacitor and unit count of bits 0 to 2, alike on mid and on the tap
BANK = (("xc0", 1), ("xc", 1), ("xc", 2))
VREF_CAPS = 3

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
MIM = (36, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]
TEXT = 25

GRID = 0.005
WIRE = 0.2


def snap(value):
    return round(value / GRID) * GRID


def span(*values):
    return min(values), max(values)


class Sheet:
    """A gdstk cell with snapped rectangles and vias."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = span(snap(x0), snap(x1))
        y0, y1 = span(snap(y0), snap(y1))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, low, high, x, y, pad="v"):
        """Vias from metal low to metal high (1 to 5) at one point. Pads between them meet the area rules."""
        for level in range(low, high):
            self.square(VIAS[level - 1], x, y, 0.19)
            if level > low:
                width, height = (0.2, 0.74) if pad == "v" else (0.74, 0.2)
                self.rect(METALS[level - 1], x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def track(self, layer, x, y0, y1, width=WIRE):
        """A vertical wire whose ends cover a via at y0 and at y1."""
        y0, y1 = span(y0, y1)
        end = 0.145
        if y1 - y0 + 2 * end < 0.74:
            end = (0.74 - (y1 - y0)) / 2
        self.rect(layer, x - width / 2, y0 - end, x + width / 2, y1 + end)

    def run(self, layer, y, x0, x1, width=WIRE):
        """A horizontal wire whose ends cover a via at x0 and at x1."""
        x0, x1 = span(x0, x1)
        end = 0.145
        if x1 - x0 + 2 * end < 0.74:
            end = (0.74 - (x1 - x0)) / 2
        self.rect(layer, x0 - end, y - width / 2, x1 + end, y + width / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))

    def place(self, cell, x, y, rotation=0.0, mirror=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))


def kit_cells(requests, folder):
    """The kit's PCells, made one at a time by the klayout module, as gdstk cells by name."""
    kit = os.path.join(PDK, "libs.tech", "klayout")
    sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import pya

    technology = pya.Technology.create_technology("sg13g2")
    technology.load(os.path.join(kit, "tech", "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

    source, target = db.Layout(), db.Layout()
    source.technology_name = "sg13g2"
    target.dbu = source.dbu
    for name, (pcell, parameters) in requests.items():
        made = source.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        if made is None or made.bbox().empty():
            raise SystemExit(f"the kit's {pcell} PCell drew nothing for {parameters}")
        target.create_cell(name).copy_tree(made)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path = os.path.join(folder, "kit_cells.gds")
    target.write(path, options)
    return {cell.name: cell for cell in gdstk.read_gds(path).cells}


def um(value):
    return f"{value:.4g}u"


class Transistor:
    """A kit MOS PCell with its straps: sources to a bar below, drains to a bar above, gates to a pad at the left.

    A flipped device has its gate pad and drain bar below and its source bar above; the PCell is symmetric, so only
    the straps change.
    """

    def __init__(self, sheet, cells, name, kind, x0, y0, flip=False):
        w, l, fingers = sizes(name)
        self.sheet = sheet
        self.x0, self.y0, self.l, self.fingers, self.flip = x0, y0, l, fingers, flip
        self.finger = footprint(name)
        self.pitch = l + 0.38
        self.width = 0.3 + fingers * self.pitch
        sheet.place(cells[device_cell(name, kind)], x0, y0)
        self.source_reach = [x0 + 0.07, self.strip(fingers - fingers % 2) + 0.16]
        odd = [self.strip(i) for i in range(1, fingers + 1, 2)]
        self.drain_reach = [odd[0] - 0.07, odd[-1] + 0.23]
        self.gate_x = x0 - 0.28
        below, above = y0 - 0.325, y0 + self.finger + 0.325
        self.gate_y = y0 - 0.22 if flip else y0 + self.finger + 0.22
        self.source_y, self.drain_y = (above, below) if flip else (below, above)
        self.top = y0 + self.finger + 0.47

    def strip(self, i):
        return self.x0 + 0.07 + i * self.pitch

    @property
    def right(self):
        return self.x0 + self.width

    def reach(self, port, x):
        """Widen a bar so that a via at x lands on it."""
        bar = self.source_reach if port == "s" else self.drain_reach
        bar[0], bar[1] = min(bar[0], x - 0.105), max(bar[1], x + 0.105)

    def finish(self):
        sheet, y0, f = self.sheet, self.y0, self.finger
        below = (y0 - 0.47, y0 + min(f, 0.3), y0 - 0.47, y0 - 0.18)
        above = (y0 + f - min(f, 0.3), y0 + f + 0.47, y0 + f + 0.18, y0 + f + 0.47)
        source, drain = (above, below) if self.flip else (below, above)
        for i in range(self.fingers + 1):
            side = source if i % 2 == 0 else drain
            sheet.rect(M1, self.strip(i), side[0], self.strip(i) + 0.16, side[1])
        sheet.rect(M1, self.source_reach[0], source[2], self.source_reach[1], source[3])
        sheet.rect(M1, self.drain_reach[0], drain[2], self.drain_reach[1], drain[3])
        # the strip ends flush with the last finger, since a step there is too close to a short finger's strip
        last = self.x0 + 0.37 + self.l + (self.fingers - 1) * self.pitch
        poly = (y0 - 0.37, y0 - 0.07) if self.flip else (y0 + f + 0.07, y0 + f + 0.37)
        sheet.rect(POLY, self.x0 - 0.43, poly[0], last, poly[1])
        sheet.square(CONT, self.gate_x, self.gate_y, 0.16)
        sheet.square(M1, self.gate_x, self.gate_y, 0.31)


def width(name):
    """The drawn length of a MOS PCell across its fingers."""
    _, l, fingers = sizes(name)
    return 0.3 + fingers * (l + 0.38)


def footprint(name):
    """The drawn height of one finger. The kit draws a finger under 0.3 um on a 0.3 um dogbone, so its straps sit as
    for 0.3 um."""
    w, _, fingers = sizes(name)
    return max(w / fingers, 0.3)


def sizes(name):
    """A device's (w, l, fingers); name/2 is one half of a device that is drawn in two parts."""
    base, _, part = name.partition("/")
    w, l, fingers = SIZES[base]
    if part:
        if fingers % 2:
            raise SystemExit(f"{base} is drawn in two halves and needs an even finger count")
        w, fingers = w / 2, fingers // 2
    # The kit's PCells draw no contacts on a finger under 0.3 um that is off the 10 nm grid.
    finger = w / fingers
    step = 0.01 if finger < 0.3 else GRID
    if finger < 0.15 or abs(finger / step - round(finger / step)) > 1e-6:
        raise SystemExit(f"{name}: a finger of {finger:.4g} um cannot be drawn; change its finger count")
    return w, l, fingers


def mim(cell):
    """Width and height of a capacitor PCell's MIM plate."""
    plates = cell.get_polygons(layer=MIM[0], datatype=MIM[1])
    corners = [corner for polygon in plates for corner in polygon.bounding_box()]
    xs, ys = zip(*corners)
    return max(xs) - min(xs), max(ys) - min(ys)


def device_cell(name, kind):
    return f"{kind}_{name.replace('/', '_half')}"


def device_requests(names_kinds):
    capacitors = [name for name in ("xc0", "xc", "xtrim", "xcv") if SIZES.get(name)]
    requests = {f"cmim_{name}": ("cmim", {"w": um(SIZES[name][0]), "l": um(SIZES[name][1])}) for name in capacitors}
    for name, kind in names_kinds:
        w, l, fingers = sizes(name)
        requests[device_cell(name, kind)] = (kind, {"w": um(w), "l": um(l), "ng": fingers})
    return requests


class DelayCell:
    """One starved cell with its range bank split between mid and the tap.

    Rows from the substrate rail up: the feet, the NMOS bank switches, the NMOS core, then in the well the PMOS core
    (flipped, so that its gates and drains face the NMOS core), the PMOS bank switches and the heads. The first stage
    and mid's switches take the left half of the pitch; the second stage and the tap's switches repeat them half a
    pitch to the right, except for the second core pair, whose gate pads sit on mid's track. Each local net runs on one
    vertical Metal2 track, and each gate that the whole line shares runs on a Metal3 bus at its row's gate pad. The
    bank capacitors of each node stand in a column over its own half.
    """

    ROWS = [
        [("xfoot", "nmos", "vctrl"), ("xfoot", "nmos", "vctrl")],
        [("xs2n", "nmos", "bank2"), ("xt2n", "nmos", "bank2")],
        [("xs1n", "nmos", "bank1"), ("xt1n", "nmos", "bank1")],
        [("xs0n", "nmos", "bank0"), ("xt0n", "nmos", "bank0")],
        [("xn", "nmos", None), ("xn", "nmos", None)],
        [("xp", "pmos", None), ("xp", "pmos", None)],
        [("xs0p", "pmos", "bank0b"), ("xt0p", "pmos", "bank0b")],
        [("xs1p", "pmos", "bank1b"), ("xt1p", "pmos", "bank1b")],
        [("xs2p", "pmos", "bank2b"), ("xt2p", "pmos", "bank2b")],
        [("xhead", "pmos", "vp"), ("xhead", "pmos", "vp")],
    ]
    FLIPPED = {5}

    # track columns of the left half: the gate pads, load0 to load2, foot1 and top1, then mid with vss and vdd;
    # mid keeps 1.2 um to its neighbours on both sides, and so does the tap in the right half
    LEFT = 0.5
    PAD = LEFT - 0.28
    LOADS = (0.68, 1.11, 1.54)
    SIDE = 1.97
    NODE = SIDE + 1.2
    ORDER = (1, 0, 2)

    def __init__(self, cells):
        self.sheet = Sheet("dline_cell")
        self.cells = cells
        self.columns = {
            "mid": [(BANK[bit][0], BANK[bit][1], f"load{bit}") for bit in self.ORDER],
            "out": [(BANK[bit][0], BANK[bit][1], f"tload{bit}") for bit in self.ORDER],
        }
        if SIZES.get("xtrim"):
            self.columns["mid"].append(("xtrim", 1, "mid"))
        strip = max(self.strip(cap) for groups in self.columns.values() for cap, _, _ in groups)
        widest = max(width(name) for row in self.ROWS for name, _, _ in row)
        # The two columns keep TopMetal1's space from each other and from the next cell's, and the tap keeps mid's
        # spacing from the next cell's gate pads.
        half = max(strip + 1.64, self.NODE + 1.2 - self.PAD, widest + 0.74)
        self.half = snap(half)
        self.pitch = 2 * self.half
        self.build()

    def strip(self, cap):
        """The width of a group's TopMetal1 strip: the kit's top plate, and never under TopMetal1's width."""
        plates = self.cells[f"cmim_{cap}"].get_polygons(layer=TM1[0], datatype=TM1[1])
        xs = [corner[0] for polygon in plates for corner in polygon.bounding_box()]
        return max(1.64, max(xs) - min(xs))

    def column_height(self, groups):
        """The height of one column of bank capacitors, landings included."""
        heights = [1.98 + units * (mim(self.cells[f"cmim_{cap}"])[1] + 0.6) - 0.55 for cap, units, _ in groups]
        return sum(heights) + 1.65 * (len(groups) - 1)

    def build(self):
        sheet, cells, pitch, half = self.sheet, self.cells, self.pitch, self.half
        self.buses, pads = [], []
        rows, y0 = [], 0.95
        for number, row in enumerate(self.ROWS):
            finger = max(footprint(name) for name, _, _ in row)
            flip = number in self.FLIPPED
            placed = []
            for index, (name, kind, bus) in enumerate(row):
                if index == 0:
                    x0 = self.LEFT
                else:
                    x0 = self.LEFT + half if bus else self.NODE + 0.28
                placed.append(Transistor(sheet, cells, name, kind, x0, y0, flip))
                if bus:
                    pads.append(placed[-1])
                    if index == 0:
                        self.buses.append((bus, placed[-1]))
            rows.append(placed)
            y0 += finger + 1.12
        ((foot1, foot2), (s2n, t2n), (s1n, t1n), (s0n, t0n), (n1, n2), (p1, p2), (s0p, t0p), (s1p, t1p), (s2p, t2p),
         (head1, head2)) = rows
        self.nwell_bottom = (n1.y0 + n1.finger + p1.y0) / 2
        tallest = max(self.column_height(groups) for groups in self.columns.values())
        self.height = snap(max(head2.top + 0.77, tallest + 1.8))

        # tracks; the switches meet their node on the sides nearer the core
        x_mid, x_out = self.NODE, self.NODE + half
        side1, side2 = self.SIDE, self.SIDE + half
        self.x_in, self.x_out = self.PAD, x_out
        links = [
            ("vss", x_mid, [(None, 0.0), (foot1, "s")]),
            ("vss", x_out, [(None, 0.0), (foot2, "s")]),
            ("foot1", side1, [(foot1, "d"), (n1, "s")]),
            ("foot2", side2, [(foot2, "d"), (n2, "s")]),
        ]
        for bit, (n, p, tn, tp) in enumerate([(s0n, s0p, t0n, t0p), (s1n, s1p, t1n, t1p), (s2n, s2p, t2n, t2p)]):
            links.append((f"load{bit}", self.LOADS[bit], [(n, "s"), (p, "d")]))
            links.append((f"tload{bit}", self.LOADS[bit] + half, [(tn, "s"), (tp, "d")]))
        links += [
            ("mid", x_mid, [(s2n, "d"), (s1n, "d"), (s0n, "d"), (n1, "d"), (n2, "g"), (p1, "d"), (p2, "g"),
                            (s0p, "s"), (s1p, "s"), (s2p, "s")]),
            ("out", x_out, [(t2n, "d"), (t1n, "d"), (t0n, "d"), (n2, "d"), (p2, "d"), (t0p, "s"), (t1p, "s"),
                            (t2p, "s")]),
            ("in", self.x_in, [(n1, "g"), (p1, "g")]),
            ("top1", side1, [(p1, "s"), (head1, "d")]),
            ("top2", side2, [(p2, "s"), (head2, "d")]),
            ("vdd", x_mid, [(head1, "s"), (None, self.height - 0.3)]),
            ("vdd", x_out, [(head2, "s"), (None, self.height - 0.3)]),
        ]
        self.tracks = {}
        for net, x, ports in links:
            ys = []
            for device, port in ports:
                if device is None:
                    ys.append(port)
                elif port == "g":
                    ys.append(device.gate_y)
                else:
                    device.reach(port, x)
                    ys.append(device.source_y if port == "s" else device.drain_y)
            for y in sorted(set(ys)):
                if not any(0 < y - other < 0.41 for other in ys):
                    sheet.via(1, 2, x, y)
            sheet.track(M2, x, min(ys), max(ys))
            self.tracks[net] = (x, min(ys), max(ys))
        for row in rows:
            for device in row:
                device.finish()

        # gates shared by the line
        for device in pads:
            sheet.via(1, 3, device.gate_x, device.gate_y)
        for net, device in self.buses:
            sheet.rect(M3, 0, device.gate_y - 0.1, pitch, device.gate_y + 0.1)

        # input and output pads for the links between cells, in the gap between the core rows; the input track
        # reaches on past the PMOS gate for the line input of the first cell
        self.y_link = snap((n2.drain_y + p2.drain_y) / 2)
        self.y_line = snap(self.y_link + 0.6)
        assert self.y_line + 0.6 < s0p.gate_y, "the core rows leave no room for the line input"
        sheet.track(M2, self.x_in, self.tracks["in"][2], self.y_line)
        sheet.via(2, 3, self.x_in, self.y_link)
        sheet.rect(M3, self.x_in - 0.145, self.y_link - 0.1, self.x_in + 0.6, self.y_link + 0.1)
        # The tap rises beside its column's risers, as close as the next cell's input pad allows.
        self.x_tap = x_out + 0.7
        sheet.via(2, 3, x_out, self.y_link)
        sheet.via(3, 4, self.x_tap, self.y_link)
        sheet.rect(M3, x_out - 0.145, self.y_link - 0.1, self.x_tap + 0.145, self.y_link + 0.1)

        # well
        sheet.rect(NWELL, 0, self.nwell_bottom, pitch, self.height + 0.24)

        self.bank()

    def bank(self):
        """Each node's capacitors in one column over its half, each group landing on Metal5 below its units."""
        sheet, pitch = self.sheet, self.pitch
        holes = []
        # The vref plate lies below the rail, so the columns keep half of TopMetal1's space from it.
        bottom = 0.85
        taken = [device.gate_y for _, device in self.buses] + [self.y_link, self.y_line]
        for node, groups in self.columns.items():
            middle = self.tracks[node][0]
            y, landings = bottom, {}
            for cap, units, net in groups:
                across, unit = mim(self.cells[f"cmim_{cap}"])
                strip = self.strip(cap)
                landing = y + 0.82
                landings[net] = landing
                # a hole that would leave a plate strip narrower than Metal5's width at the cell's edge reaches the edge
                edge = middle - 0.56 if middle - 0.56 >= 0.3 else 0.0
                holes.append(gdstk.rectangle((edge, landing - 0.56), (middle + 0.56, landing + 0.56)))
                sheet.square(M5, middle, landing, 0.62)
                sheet.square(TV1, middle, landing, 0.42)
                sheet.square(V4, middle, landing, 0.19)
                sheet.square(TM1, middle, landing, 1.64)
                first = landing + 1.16
                for count in range(units):
                    sheet.place(self.cells[f"cmim_{cap}"], middle - across / 2, first + count * (unit + 0.6))
                top = first + units * (unit + 0.6) - 0.55
                sheet.rect(TM1, middle - strip / 2, y, middle + strip / 2, top)
                y = top + 1.65
            if node == "out":
                # the plate leaves the tap's wire above the column, which keeps it lighter
                holes.append(gdstk.rectangle((self.x_tap - 0.8, top + 0.55), (self.x_tap + 0.8, self.height)))
            # mid's column keeps clear of the same place, so that both columns are wired alike
            tap = (middle + self.x_tap - self.x_out, self.y_link, self.height)
            self.risers(middle, groups, landings, list(taken), tap)
        shifted = [hole.copy().translate(offset, 0) for hole in holes for offset in (-pitch, 0, pitch)]
        plate = gdstk.boolean(gdstk.rectangle((0, 0), (pitch, self.height)), shifted, "not", layer=M5[0],
                              datatype=M5[1])
        sheet.cell.add(*plate)

    def risers(self, middle, groups, landings, taken, tap):
        """Each group leaves its Metal2 track on Metal3 at the free level nearest its landing and rises on Metal4.
        The trim, on mid, is placed last, so that the bits of both columns are wired alike."""
        sheet = self.sheet
        plans = []
        for _, _, net in groups:
            x_track, low, high = self.tracks[net]
            landing = landings[net]
            levels = [snap(low + 0.05 * n) for n in range(int((high - low) / 0.05) + 1)]
            start = min((y for y in levels if all(abs(y - other) > 0.5 for other in taken)),
                        key=lambda y: abs(y - landing))
            taken.append(start)
            plans.append((net == "mid", abs(start - landing), net, x_track, start, landing))
        risers = []

        def clear(x, low, high, landing):
            x_tap, tap_low, tap_high = tap
            if low < tap_high + 0.5 and high > tap_low - 0.5 and abs(x - x_tap) < 0.45:
                return False
            if x != middle and tap_low - 0.5 < landing < tap_high + 0.5:
                return False
            for other, other_low, other_high, other_landing in risers:
                if x == other and low < other_high + 0.5 and high > other_low - 0.5:
                    return False
                if x != middle and other == middle and other_low - 0.5 < landing < other_high + 0.5:
                    return False
                if other != middle and x == middle and low - 0.5 < other_landing < high + 0.5:
                    return False
            return True

        for _, _, net, x_track, start, landing in sorted(plans):
            low, high = span(start, landing)
            x = next((x for x in (middle, middle + 0.45, middle - 0.45) if clear(x, low, high, landing)), None)
            if x is None:
                raise SystemExit(f"no room for the riser of {net}")
            risers.append((x, low, high, landing))
            sheet.via(2, 3, x_track, start)
            sheet.run(M3, start, x_track, x)
            sheet.via(3, 4, x, start)
            sheet.track(M4, x, start, landing)
            if x != middle:
                sheet.run(M4, landing, middle, x)


def tap_rail(sheet, kind, x0, x1, y):
    """A substrate (ptap) or well (ntap) tie along a row, centred on y, with its Metal1 rail."""
    sheet.rect(ACTIV, x0, y - 0.3, x1, y + 0.3)
    if kind == "ptap":
        sheet.rect(PSD, x0 - 0.03, y - 0.33, x1 + 0.03, y + 0.33)
    x = x0 + 0.14
    while x + 0.3 < x1:
        sheet.square(CONT, x + 0.08, y, 0.16)
        x += 0.4
    sheet.rect(M1, x0, y - 0.25, x1, y + 0.25)


class Row:
    """The 34 cells at equal pitch in one row, cell 0' at the left end and cell 33 at the right, so that the two dummy
    stages close the row and every cell between them sees the same neighbours."""

    COLUMNS = 34

    def __init__(self, top, cell):
        self.top, self.cell = top, cell
        self.width = self.COLUMNS * cell.pitch
        for column in range(self.COLUMNS):
            top.place(cell.sheet.cell, column * cell.pitch, 0)

    def draw(self, left):
        top, cell, pitch, height = self.top, self.cell, self.cell.pitch, self.cell.height
        right = self.width
        y_link = cell.y_link

        # rails
        tap_rail(top, "ptap", left, right, 0)
        tap_rail(top, "ntap", left, right - 0.3, height - 0.3)
        top.rect(NWELL, left - 0.3, cell.nwell_bottom, 0, height + 0.24)

        # links between neighbouring cells; cell 0' drives refd only
        for column in range(1, self.COLUMNS - 1):
            top.run(M3, y_link, column * pitch + cell.x_tap, (column + 1) * pitch + cell.x_in)

        # taps, leaving at the upper edge at the cell pitch
        edge = height + 0.6
        self.taps = {}
        for column in range(self.COLUMNS):
            x = column * pitch + cell.x_tap
            top.track(M4, x, y_link, edge)
            self.taps[column] = (x, edge)


class Stack:
    """A column of one device a row: NMOS rows from the substrate rail up, PMOS rows from the well edge up.

    Each net runs on one vertical Metal2 track at its given x. A gate reaches its track through a Metal3 stub from
    the pad at the left; vss and vdd tracks also land on the rails.
    """

    def __init__(self, name, cells, nmos, pmos, tracks, well, height):
        self.sheet = sheet = Sheet(name)
        self.height = height
        rows, y0 = [], 0.95
        for device, source, gate, drain in nmos:
            rows.append((Transistor(sheet, cells, device, "nmos", 0.5, y0), source, gate, drain))
            y0 += footprint(device) + 1.12
        if y0 - 1.12 + 0.31 > well:
            raise SystemExit(f"{name}: the NMOS rows reach into the well")
        y0 = max(y0, well + 0.31)
        for device, source, gate, drain in pmos:
            rows.append((Transistor(sheet, cells, device, "pmos", 0.5, y0), source, gate, drain))
            y0 += footprint(device) + 1.12
        if y0 - 1.12 + 0.47 + 0.22 > height - 0.55:
            raise SystemExit(f"{name}: the PMOS rows reach the well tie")

        ports = {net: [] for net in tracks}
        ports.setdefault("vss", []).append(0.0)
        ports.setdefault("vdd", []).append(height - 0.3)
        self.stubs = []
        for device, source, gate, drain in rows:
            for net, port in ((source, "s"), (drain, "d")):
                device.reach(port, tracks[net])
                ports[net].append(device.source_y if port == "s" else device.drain_y)
            sheet.via(1, 3, device.gate_x, device.gate_y)
            sheet.run(M3, device.gate_y, device.gate_x, tracks[gate])
            sheet.via(2, 3, tracks[gate], device.gate_y)
            ports[gate].append(device.gate_y)
            self.stubs.append(device.gate_y)
        for device, *_ in rows:
            device.finish()
        self.spans = {}
        for net, ys in ports.items():
            if net not in tracks or not ys:
                continue
            x = tracks[net]
            for device, source, gate, drain in rows:
                for side, port in ((source, device.source_y), (drain, device.drain_y)):
                    if side == net:
                        sheet.via(1, 2, x, port)
            if net == "vss":
                sheet.via(1, 2, x, 0.0)
            if net == "vdd":
                sheet.via(1, 2, x, height - 0.3)
            sheet.track(M2, x, min(ys), max(ys))
            self.spans[net] = (x, min(ys), max(ys))
        self.width = max(max(device.right for device, *_ in rows), max(tracks.values()) + 0.1) + 0.45
        sheet.rect(NWELL, 0, well, self.width, height + 0.24)


class EndBlock:
    """The input mux and its dummy above the substrate rail, the replica bias and the bank complements below it
    (drawn turned over), all left of the row, and the vref capacitors under the row."""

    TRACKS = [0.65 + 0.43 * n for n in range(7)]

    def __init__(self, top, cells, cell, row):
        self.top, self.cells, self.cell, self.row = top, cells, cell, row
        t = self.TRACKS
        well, height = cell.nwell_bottom, cell.height
        self.mux = Stack("dline_mux", cells,
                         [("xnr", "vss", "run", "stack"), ("xna", "stack", "refo", "outb"),
                          ("xnl", "vss", "launch", "outb"), ("xno", "vss", "outb", "line")],
                         [("xpo", "vdd", "outb", "line"), ("xpl", "pull", "launch", "outb"),
                          ("xpa", "vdd", "refo", "pull"), ("xpr", "vdd", "run", "pull")],
                         {"vss": t[0], "vdd": t[0], "stack": t[1], "pull": t[1], "outb": t[2], "line": t[3],
                          "run": t[4], "refo": t[5], "launch": t[6]}, well, height)
        self.dummy = Stack("dline_mux_dummy", cells,
                           [("xnr", "vss", "vdd", "stack"), ("xna", "stack", "refo", "outb"),
                            ("xnl", "vss", "vss", "outb"), ("xno", "vss", "outb", "start")],
                           [("xpo", "vdd", "outb", "start"), ("xpl", "pull", "vss", "outb"),
                            ("xpa", "vdd", "refo", "pull"), ("xpr", "vdd", "vdd", "pull")],
                           {"vss": t[4], "vdd": t[6], "stack": t[1], "pull": t[1], "outb": t[2], "start": t[3],
                            "refo": t[5]}, well, height)
        self.bias = Stack("dline_bias", cells,
                          [("xrn/2", "vss", "vctrl", "vp"), ("xvf", "vss", "vctrl", "footv"),
                           ("xrn/2", "vss", "vctrl", "vp"), ("xvn", "footv", "vref", "vref")],
                          [("xrp/2", "vdd", "vp", "vp"), ("xvh", "vdd", "vp", "topv"),
                           ("xrp/2", "vdd", "vp", "vp"), ("xvp", "topv", "vref", "vref")],
                          {"vss": t[0], "vdd": t[0], "vctrl": t[1], "vp": t[2], "footv": t[3], "topv": t[3],
                           "vref": t[4]}, well, height)
        self.vertical = {net: -0.35 - 0.45 * n for n, net in enumerate(self.MARGIN)}
        self.left = self.vertical[self.MARGIN[-1]] - 0.45
        complements_n = [("xbn", "vss", f"bank{bit}", f"bank{bit}b") for bit in range(3)]
        complements_p = [("xbp", "vdd", f"bank{bit}", f"bank{bit}b") for bit in range(3)]
        self.complements = Stack("dline_complements", cells, complements_n, complements_p,
                                 {"vss": t[0], "vdd": t[0], "bank0": t[1], "bank0b": t[2], "bank1": t[3],
                                  "bank1b": t[4], "bank2": t[5], "bank2b": t[6]}, well, height)

    MARGIN = ["vss", "vctrl", "vp", "bank0", "bank1", "bank2", "bank0b", "bank1b", "bank2b"]

    def draw(self):
        top, cell = self.top, self.cell
        pitch, height = cell.pitch, cell.height
        vertical = self.vertical
        width = max(self.mux.width, self.dummy.width, self.bias.width, self.complements.width)
        near, far = self.left - 0.3 - width, self.left - 0.3 - 2 * width
        columns = {"mux": (self.mux, near, 1), "dummy": (self.dummy, far, 1),
                   "bias": (self.bias, near, -1), "complements": (self.complements, far, -1)}
        for stack, x, side in columns.values():
            top.place(stack.sheet.cell, x, 0, mirror=side < 0)
        self.edge = min(x for _, x, _ in columns.values())

        def track(column, net):
            stack, x, side = columns[column]
            x_net, low, high = stack.spans[net]
            return x + x_net, span(side * low, side * high)

        # buses of the array to the margin
        buses = {}
        for net, device in cell.buses:
            buses.setdefault(net, []).append(device.gate_y)
        forbidden = [y for ys in buses.values() for y in ys] + [cell.y_link, cell.y_line]
        reaches = {net: list(ys) for net, ys in buses.items()}
        for net, ys in buses.items():
            for y in ys:
                top.run(M3, y, vertical[net], 0)
                top.via(3, 4, vertical[net], y)

        def free(low, high, crossed):
            stubs = [side * y for name in crossed for y in columns[name][0].stubs for side in [columns[name][2]]]
            y = low + 0.5
            while y < high - 0.5:
                if all(abs(y - other) > 0.5 for other in forbidden + stubs):
                    forbidden.append(y)
                    return snap(y)
                y += 0.05
            raise SystemExit(f"no free Metal3 level between {low:.2f} and {high:.2f}")

        # replica bias and bank complements to the margin
        for column, crossed, nets in (("bias", ["bias"], ["vctrl", "vp"]),
                                      ("complements", ["complements", "bias"],
                                       ["bank0", "bank1", "bank2", "bank0b", "bank1b", "bank2b"])):
            for net in nets:
                x, (low, high) = track(column, net)
                y = free(low, high, crossed)
                top.via(2, 3, x, y)
                top.run(M3, y, x, vertical[net])
                top.via(3, 4, vertical[net], y)
                reaches[net].append(y)
        for net, ys in reaches.items():
            top.track(M4, vertical[net], min(ys), max(ys))

        # vss: rail, both Metal5 plates and the margin
        x = vertical["vss"]
        top.via(1, 4, x, 0.0)
        # below the row the vias land on the decoupling's bottom plate, which a tall cell can outreach
        bottom = max(-height, -2.4 - mim(self.cells["cmim_xcv"])[1] - 0.6) + 1.0
        y = bottom
        while y < height - 1.0:
            top.via(4, 5, x, y)
            y += 2.0
        top.track(M4, x, bottom, y - 2.0)
        top.rect(M5, self.left, -1.8, 0, height)

        # vdd: the two well rails meet in the margin
        top.track(M2, self.left + 0.2, -(height - 0.3), height - 0.3)
        for side in (1, -1):
            top.via(1, 2, self.left + 0.2, side * (height - 0.3))

        # refo to both muxes, the line input and the dummy cell's input
        x_mux, (low, high) = track("mux", "refo")
        x_dummy, (low_dummy, high_dummy) = track("dummy", "refo")
        y = free(max(low, low_dummy), min(high, high_dummy), ["mux", "dummy"])
        top.via(2, 3, x_dummy, y)
        top.via(2, 3, x_mux, y)
        top.run(M3, y, x_dummy, x_mux)
        x, (low, high) = track("mux", "line")
        assert low < cell.y_line < high and all(abs(cell.y_line - y) > 0.45 for y in self.mux.stubs)
        top.via(2, 3, x, cell.y_line)
        top.run(M3, cell.y_line, x, pitch + cell.x_in)
        top.via(2, 3, pitch + cell.x_in, cell.y_line)
        x, (low, high) = track("dummy", "start")
        assert low < cell.y_link < high and all(abs(cell.y_link - y) > 0.45 for y in self.mux.stubs + self.dummy.stubs)
        top.via(2, 3, x, cell.y_link)
        top.run(M3, cell.y_link, x, cell.x_in)

        # rails through the end block; the lower well rail ends in the margin, where vdd joins it
        tap_rail(top, "ptap", self.edge, self.left, 0)
        tap_rail(top, "ntap", self.edge + 0.3, self.left, height - 0.3)
        top.rect(NWELL, self.edge, cell.nwell_bottom, self.left, height + 0.24)
        tap_rail(top, "ntap", self.edge + 0.3, self.left + 0.5, -(height - 0.3))
        top.rect(NWELL, self.edge, -cell.nwell_bottom, self.left + 0.74, -(height + 0.24))

        x, (low, high) = track("bias", "vref")
        self.vref(x, free(max(low, -29.6), min(high, -3.2), ["bias"]))
        self.pins(track, vertical)

    def vref(self, x, y):
        """The decoupling capacitors under the row, their top plate reaching over to the replica's vref track."""
        top = self.top
        across, size = mim(self.cells["cmim_xcv"])
        mim_top = -2.4
        x0 = self.left + 0.6
        for n in range(VREF_CAPS):
            top.place(self.cells["cmim_xcv"], x0 + n * (across + 0.6), mim_top - size)
        x1 = x0 + VREF_CAPS * (across + 0.6) - 0.6
        top.rect(TM1, x0 - 0.05, mim_top - size - 0.05, x1 + 0.05, mim_top + 0.05)
        assert mim_top - size + 0.82 < y < mim_top - 0.82, "the vref landing misses the capacitors' top plate"
        top.square(M5, x, y, 0.62)
        top.square(TV1, x, y, 0.42)
        top.via(2, 5, x, y, pad="h")
        top.rect(TM1, x - 0.82, y - 0.82, x0, y + 0.82)
        self.vref_pin = (x, y)

    def pins(self, track, vertical):
        top, cell = self.top, self.cell
        places = {
            "vdd": (self.left + 0.2, cell.height - 0.3, M2),
            "vss": (self.left - 0.2, 0.0, M1),
            "vctrl": (vertical["vctrl"], cell.buses[0][1].gate_y, M4),
        }
        for net in ("refo", "run", "launch"):
            x, (low, high) = track("mux", net)
            places[net] = (x, (low + high) / 2, M2)
        for bit in range(3):
            x, (low, high) = track("complements", f"bank{bit}")
            places[f"bank{bit}"] = (x, (low + high) / 2, M2)
        x, y = self.vref_pin
        places["vref"] = (x, y, M4)
        for name, (x, y) in self.row.taps.items():
            places[{0: "refd", 33: "fbk"}.get(name, f"tap{name}")] = (x, y, M4)
        for port in PORTS:
            x, y, layer = places[port]
            top.label(layer, port, x, y)


PORTS = ["vdd", "vss", "vctrl", "refo", "run", "launch", "bank0", "bank1", "bank2", "refd", "fbk"] + \
    [f"tap{n}" for n in range(1, 33)] + ["vref"]


def main(path):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    devices = {(name, kind) for row in DelayCell.ROWS for name, kind, _ in row}
    devices |= {(name, "nmos") for name in ("xnr", "xna", "xnl", "xno", "xbn", "xrn/2", "xvf", "xvn")}
    devices |= {(name, "pmos") for name in ("xpo", "xpl", "xpa", "xpr", "xbp", "xrp/2", "xvh", "xvp")}
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        cells = kit_cells(device_requests(sorted(devices)), scratch)
    cell = DelayCell(cells)
    top = Sheet("dline")
    row = Row(top, cell)
    end = EndBlock(top, cells, cell, row)
    row.draw(end.left)
    end.draw()
    library = gdstk.Library("dline")
    library.add(top.cell, *top.cell.dependencies(True))
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dline.gds")
