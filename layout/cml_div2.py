"""CML divide-by-2 layout"""
import os

import pya

GDS = globals().get("gds", "build/layout/cml_div2.gds")
PNG = globals().get("png", "")
GRID = 0.005

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Metal2": (10, 0), "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0),
          "Via3": (49, 0), "Metal5": (67, 0), "Via4": (66, 0), "NWell": (31, 0), "TopMetal1": (126, 0)}
VIAS = {1: ("Metal1", "Via1", "Metal2"), 2: ("Metal2", "Via2", "Metal3"),
        3: ("Metal3", "Via3", "Metal4"), 4: ("Metal4", "Via4", "Metal5")}

CUT = 0.19          # via cut
PAD = 0.29          # metal around a via: 0.05 on every side
WIRE = 0.20         # Metal2 and Metal3 tracks
PITCH = 0.7         # track pitch, wide to keep the differential nets apart
GAP = 0.9           # between neighbouring devices in the row

# device sizes, as in the schematic
LATCH = {"w": "4u", "l": "0.13u", "ng": 2}
HALF = {"w": "4u", "l": "0.13u", "ng": 2}   # half a clock device

# device row
# Each latch has its clock pair at the outer end, drawn in halves as ABBA, and its hold pair
# inside its sense pair, so the cross-coupled gate nets span four to six devices, not the row.
ROW = [("xm5", HALF, "vss", "msd", "ckp", False), ("xm6", HALF, "vss", "msh", "ckn", False),
       ("xm6", HALF, "vss", "msh", "ckn", False), ("xm5", HALF, "vss", "msd", "ckp", False),
       ("xm3", LATCH, "msh", "mp", "mn", False), ("xm4", LATCH, "msh", "mn", "mp", False),
       ("xm1", LATCH, "msd", "mp", "outp", False), ("xm2", LATCH, "msd", "mn", "outn", False),
       ("xm8", LATCH, "ssd", "outn", "mp", False), ("xm7", LATCH, "ssd", "outp", "mn", False),
       ("xm10", LATCH, "ssh", "outn", "outp", False), ("xm9", LATCH, "ssh", "outp", "outn", False),
       ("xm11", HALF, "vss", "ssd", "ckn", False), ("xm12", HALF, "vss", "ssh", "ckp", False),
       ("xm12", HALF, "vss", "ssh", "ckp", False), ("xm11", HALF, "vss", "ssd", "ckn", False),
       ("xm23", {"w": "2u", "l": "0.13u", "ng": 1}, "vss", "vcb", "vcb", True),
       ("xm20", {"w": "0.5u", "l": "0.5u", "ng": 1}, "vss", "pb", "vbn", False)]

# net tracks above and below the row
# No two nets on one track overlap, and no net runs beside its complement.
UPPER = {"msd": 0, "ssd": 0, "vcb": 0, "mp": 1, "outp": 1, "msh": 2, "ssh": 2, "pb": 2,
         "mn": 3, "outn": 3, "vss": 4}
LOWER = {"ckp": 0, "mn": 1, "vcb": 1, "outp": 2, "vbn": 2, "mp": 3, "outn": 4, "ckn": 5}
UPPER_Y0 = 2.8      # first track above the row (the row is 2 um tall)
LOWER_Y0 = -1.1     # first track below it

# spines and the devices they run over
SPINES = {"mp": "xm4", "mn": "xm1", "outn": "xm7", "outp": "xm10", "vcb": "xm23", "pb": "xm20"}

# loads and bias pair
LOAD_Y = 9.8        # rppd body bottom
PMOS_Y = 9.2        # pmos active bottom
RAIL_Y = (13.7, 14.4)
TOP_Y = 15.2        # outputs end here

# coupling network
CAP_SIDE = 10.0
CAP_X = -5.5 - CAP_SIDE
CAPS = {"ckp": 3.0, "ckn": -9.2}           # MIM bottom edge of xc1, xc2
CAP_TAB_Y = {"ckp": 3.3, "ckn": -3.0}
CLOCK_X = {"ckp": -3.8, "ckn": -2.6}       # their Metal3 verticals
BIAS_R_Y = {"ckp": -6.8, "ckn": -8.2}      # xr1, xr2 centre lines


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cml_div2")
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, y, x1, x2, width=WIRE):
        self.box(layer, min(x1, x2) - PAD / 2, y - width / 2, max(x1, x2) + PAD / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - PAD / 2, x + width / 2, max(y1, y2) + PAD / 2)

    def via(self, level, x, y):
        lower, cut, upper = VIAS[level]
        self.square(lower, x, y, PAD)
        self.square(cut, x, y, CUT)
        self.square(upper, x, y, PAD)

    def stack(self, x, y, first, last):
        """Vias from level FIRST to LAST; the metals between them get pads of the least area."""
        for level in range(first, last + 1):
            self.via(level, x, y)
            if level < last:
                self.box(VIAS[level][2], x - PAD / 2, y - 0.26, x + PAD / 2, y + 0.26)

    def pin(self, layer, net, x1, y1, x2, y2):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, 2)
        text = self.layout.layer(number, 25)
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(pin).insert(box)
        for target in (pin, text):
            self.top.shapes(target).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit's PCell {name} is not on KLAYOUT_PATH")
        trans = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes(self, cell, trans, layer):
        """Boxes of one layer of a placed PCell, in the top cell's coordinates, left to right."""
        found = set()
        for shape in cell.each_shape(self.index[layer]):
            if shape.is_box():
                b = shape.dbox.transformed(trans)
                found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        return sorted(found)


class Tracks:
    """Horizontal Metal2 tracks: the points each net needs on its track, drawn at the end."""

    def __init__(self, first_y, step, assignment):
        self.y = {net: first_y + step * k for net, k in assignment.items()}
        self.points = {net: [] for net in assignment}

    def join(self, net, x):
        self.points[net].append(x)
        return self.y[net]

    def draw(self, d):
        for net, xs in self.points.items():
            if xs:
                middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2, 0.25)
                d.hwire("Metal2", self.y[net], middle - half, middle + half)


def gate_contact(d, fingers, x, top):
    """Join the poly fingers below the active with a bar, contact it at X; the pad's centre."""
    left = min(x - 0.15, fingers[0][0])
    right = max(x + 0.15, fingers[-1][2])
    d.box("GatPoly", left, top - 0.32, right, top)
    y = top - 0.16
    d.square("Cont", x, y, 0.16)
    d.square("Metal1", x, y, 0.26)
    return y


def middle(box):
    return (box[0] + box[2]) / 2


def mos(d, kind, params, x, y):
    """Place a MOS PCell with its active's lower left at (X, Y); strips and poly fingers."""
    cell, trans = d.pcell(kind, params, x, y)
    return d.shapes(cell, trans, "Metal1"), d.shapes(cell, trans, "GatPoly")


def strip_to_track(d, strip, tracks, net, upward):
    """Take a source or drain strip up or down to NET's track."""
    x = middle(strip)
    y_end = strip[3] - 0.1 if upward else strip[1] + 0.1
    y_track = tracks.join(net, x)
    d.vwire("Metal1", x, y_end, y_track, width=strip[2] - strip[0])
    d.via(1, x, y_track)


def gate_to_track(d, x, y_pad, y_track):
    d.vwire("Metal1", x, y_pad, y_track, width=0.16)
    d.via(1, x, y_track)


def draw_row(d, upper, lower):
    """The nmos row at y = 0; every device's terminals taken to its tracks. Device centres."""
    centres, drains = {}, {}
    x = 0.0
    for name, params, source, drain, gate, beside in ROW:
        if beside:
            x += 0.8
        strips, fingers = mos(d, "nmos", params, x, 0.0)
        left, right = strips[0][0] - 0.07, strips[-1][2] + 0.07
        centres[name] = (left + right) / 2
        for k, strip in enumerate(strips):
            if k % 2:
                drains[name] = middle(strip)
            strip_to_track(d, strip, upper, drain if k % 2 else source, True)
        gx = left - 0.5 if beside else centres[name]
        y_pad = gate_contact(d, fingers, gx, fingers[0][1])
        gate_to_track(d, gx, y_pad, lower.join(gate, gx))
        x = right + GAP
    return centres, drains, x - GAP


def ptap_ring(d, x1, y1, x2, y2, width=0.6):
    """Substrate ring of p+ active, contacts every 0.36 um and Metal1 over it."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for bx1, by1, bx2, by2 in sides:
        d.box("Activ", bx1, by1, bx2, by2)
        d.box("pSD", bx1 - 0.03, by1 - 0.03, bx2 + 0.03, by2 + 0.03)
        d.box("Metal1", bx1, by1, bx2, by2)
    for bx1, by1, bx2, by2 in sides[:2]:
        contacts(d, bx1, by1, bx2, by2)
    for bx1, by1, bx2, by2 in sides[2:]:
        contacts(d, bx1, by1 + 0.1, bx2, by2 - 0.1)


def contacts(d, x1, y1, x2, y2, step=0.36):
    """A row or column of contacts down the middle of a strip."""
    horizontal = (x2 - x1) > (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 0.3) / step) + 1
    start = (length - (count - 1) * step) / 2
    for k in range(count):
        along = start + k * step
        if horizontal:
            d.square("Cont", x1 + along, (y1 + y2) / 2, 0.16)
        else:
            d.square("Cont", (x1 + x2) / 2, y1 + along, 0.16)


def draw_loads(d, spines):
    """The four load resistors over their spines, tops on the supply rail."""
    for net in ("mp", "mn", "outn", "outp"):
        x = spines[net]
        cell, trans = d.pcell("rppd", {"w": "0.5u", "l": "3.3u", "b": 0}, x - 0.25, LOAD_Y)
        heads = d.shapes(cell, trans, "Metal1")
        low, high = heads[0], heads[-1]
        y_low = (low[1] + low[3]) / 2
        d.stack(x, y_low, 1, 2)
        d.box("Metal1", high[0], high[1], high[2], RAIL_Y[1])
        d.via(1, x, (RAIL_Y[0] + RAIL_Y[1]) / 2)


def draw_pmos(d, spines, x0):
    """The replica's pmos pair in its well, sources on the rail, drains and gates to two tracks;
    the well and the tracks' heights."""
    tracks = Tracks(PMOS_Y - 1.1, -0.55, {"pb": 0, "vcb": 1})
    x = x0
    right = x0
    for params, drain in (({"w": "4u", "l": "0.5u", "ng": 1}, "pb"),
                          ({"w": "12u", "l": "0.5u", "ng": 3}, "vcb")):
        strips, fingers = mos(d, "pmos", params, x, PMOS_Y)
        left, right = strips[0][0] - 0.07, strips[-1][2] + 0.07
        for k, strip in enumerate(strips):
            if k % 2 == 0:
                d.box("Metal1", strip[0], strip[3] - 0.1, strip[2], RAIL_Y[1])
                d.via(1, middle(strip), (RAIL_Y[0] + RAIL_Y[1]) / 2)
            else:
                strip_to_track(d, strip, tracks, drain, False)
        gx = (left + right) / 2
        y_pad = gate_contact(d, fingers, gx, fingers[0][1])
        if drain == "pb":
            d.box("Metal1", gx, y_pad - 0.08, middle(strips[1]), y_pad + 0.08)
        else:
            gate_to_track(d, gx, y_pad, tracks.join("pb", gx))
        x = right + 1.2
    for net in ("pb", "vcb"):
        y = tracks.join(net, spines[net])
        d.via(2, spines[net], y)
    tracks.draw(d)

    # well and its tie under the rail
    well = (x0 - 0.8, PMOS_Y - 0.4, right + 0.8, RAIL_Y[1] + 0.4)
    d.box("NWell", *well)
    tie = (x0 - 0.3, RAIL_Y[0] + 0.05, right + 0.3, RAIL_Y[1] - 0.05)
    d.box("Activ", *tie)
    d.box("Metal1", *tie)
    contacts(d, *tie)
    return well, tracks.y


def draw_bias_resistors(d, x_vcb):
    """xr1 and xr2 lying below the row: vcb ends on the vcb spine, clock ends on the verticals."""
    params = {"w": "0.5u", "l": "38u", "b": 0}
    variant = d.layout.create_cell("rppd", "SG13_dev", params)
    turned = pya.DCplxTrans(1, 90, False, 0, 0)
    right = d.shapes(variant, turned, "Metal1")[-1]
    for net, y in BIAS_R_Y.items():
        dx = x_vcb - middle(right)
        dy = y - (right[1] + right[3]) / 2
        cell, trans = d.pcell("rppd", params, dx, dy, rotation=90)
        left = d.shapes(cell, trans, "Metal1")[0]
        x_left = middle(left)
        d.via(1, x_left, y)
        d.hwire("Metal2", y, x_left, CLOCK_X[net])
        d.via(2, CLOCK_X[net], y)
        d.stack(x_vcb, y, 1, 2)
    return min(BIAS_R_Y.values())


def draw_caps(d, lower):
    """Coupling caps left of the row, bottom plates tabbed out to the clock verticals."""
    for net, y0 in CAPS.items():
        side = f"{CAP_SIDE:g}u"
        d.pcell("cmim", {"w": side, "l": side}, CAP_X, y0)
        x = CLOCK_X[net]
        y = CAP_TAB_Y[net]
        d.box("Metal5", CAP_X + CAP_SIDE, y - 0.3, x + PAD / 2, y + 0.3)
        d.stack(x, y, 3, 4)
        d.vwire("Metal3", x, y, BIAS_R_Y[net])
        y_gate = lower.join(net, x)
        d.via(2, x, y_gate)
        port = "inp" if net == "ckp" else "inn"
        d.pin("TopMetal1", port, CAP_X + 0.36, y0 + 0.36, CAP_X + CAP_SIDE - 0.36, y0 + CAP_SIDE - 0.36)


def main():
    d = Drawing()
    upper = Tracks(UPPER_Y0, PITCH, UPPER)
    lower = Tracks(LOWER_Y0, -PITCH, LOWER)

    # row and its tracks
    centres, drains, row_right = draw_row(d, upper, lower)
    spines = {net: centres[device] for net, device in SPINES.items()}
    spines["pb"] = drains[SPINES["pb"]]
    for net in ("mp", "mn", "outn", "outp", "vcb", "pb"):
        d.via(2, spines[net], upper.join(net, spines[net]))
    for net in ("mp", "mn", "outn", "outp", "vcb"):
        d.via(2, spines[net], lower.join(net, spines[net]))

    # ring, with vss and vbn leaving across it on Metal2
    ring = (-1.6, lower.y["ckn"] - 1.1, row_right + 1.2, upper.y["vss"] + 1.1)
    ptap_ring(d, *ring)
    vss_y = upper.join("vss", ring[0] + 0.3)
    upper.join("vss", ring[2] - 0.3)
    d.via(1, ring[0] + 0.3, vss_y)
    d.via(1, ring[2] - 0.3, vss_y)
    vbn_y = lower.join("vbn", ring[2] + 0.6)

    # loads, replica pmos and rail
    draw_loads(d, spines)
    well, pmos_tracks = draw_pmos(d, spines, row_right - 3.0)
    rail_left = spines["mp"] - 1.0
    d.box("Metal2", rail_left, RAIL_Y[0], well[2] - 0.4, RAIL_Y[1])

    # coupling network
    bottom = draw_bias_resistors(d, spines["vcb"])
    draw_caps(d, lower)
    upper.draw(d)
    lower.draw(d)

    # spines
    for net in ("mp", "mn"):
        d.vwire("Metal3", spines[net], lower.y[net], LOAD_Y - 0.28)
    for net in ("outp", "outn"):
        d.vwire("Metal3", spines[net], lower.y[net], TOP_Y)
    d.vwire("Metal3", spines["vcb"], bottom, pmos_tracks["vcb"])
    d.vwire("Metal3", spines["pb"], upper.y["pb"], pmos_tracks["pb"])

    # ports
    for net in ("outp", "outn"):
        x = spines[net]
        d.pin("Metal3", net, x - 0.1, TOP_Y - 0.4, x + 0.1, TOP_Y)
    d.pin("Metal2", "vdd", rail_left, RAIL_Y[0], rail_left + 1.0, RAIL_Y[1])
    d.pin("Metal1", "vss", ring[0], ring[1], ring[0] + 0.6, ring[1] + 1.0)
    d.pin("Metal2", "vbn", ring[2] + 0.3, vbn_y - 0.1, ring[2] + 0.745, vbn_y + 0.1)

    d.layout.write(GDS)
    print(f"cml_div2: wrote {GDS}, {d.top.dbbox().width():.2f} x {d.top.dbbox().height():.2f} um")
    if PNG:
        picture(GDS, PNG)


def picture(gds, png):
    colours = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1100, 520)
    print(f"cml_div2: wrote {png}")


main()
