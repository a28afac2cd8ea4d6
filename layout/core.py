# lna_core drawn with the kit's PCells (make layout)
#
# Units are um. Each stage is drawn in a frame (u, v) with the CE emitter centre at the origin and
# the CB above it. Its port pads reach the core's bottom edge at v = -20. Both stages use the same
# frame, mirrored in u and moved along x, so the npn13G2 cells all stay R0 while c and x leave
# towards +x.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wires import LARGE_SIGNAL_MA, REFERENCE_MA, STAGE_MA, STANDBY_MA, Route  # noqa: E402

CELL = "lna_core"
CENTRE = 123.1
WIDTH = 2 * CENTRE
HEIGHT = 220.0
STAGE_Y = 20.0
STAGE_X = (37.5, 175.0)
TRUNK = (76.0, 80.0)  # vcc on TopMetal2, between the device band and the bias plates
PITCH = 8.0  # CE to CB
RAIL = -49.0  # rail resistor, in a stage's frame
TRIM_WIDTH = 25.0  # bias emitter trim
FILTER_STRAP = (83.5, 86.5)  # filter node, under the bias plates
PH_PER_UM = 0.5

LAYERS = {
    "NWell": (31, 0), "ThickGateOx": (44, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {name: (number, 25) for name, (number, _) in LAYERS.items() if name.startswith(("Metal", "Top"))}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# cut side, space, space inside arrays over 3 x 3, enclosure by the metals below and above
# Arrays keep half the array space from their region's edge as well, so that two plates that abut
# never bring cuts closer than the rules allow.
CUT_RULES = {"Via1": (0.19, 0.22, 0.29, 0.05, 0.05), "Via2": (0.19, 0.22, 0.29, 0.05, 0.05),
             "Via3": (0.19, 0.22, 0.29, 0.05, 0.05), "Via4": (0.19, 0.22, 0.29, 0.05, 0.05),
             "TopVia1": (0.42, 0.42, 0.42, 0.10, 0.42), "TopVia2": (0.90, 1.06, 1.06, 0.50, 0.50)}
GRID = 0.005

# route budgets in ohms
EMITTER_OHMS = 0.5
ROUTE_OHMS = 2.0
# The second reference's emitter lead sits in its Vbe loop, where 1.5 ohm moves the low-power stage
# current by 1%. Its collector lead only sets its Vce and a standby path only holds a feed near vss,
# so 10 ohm there, under 2 mV, is enough.
REFERENCE_EMITTER_OHMS = 1.5
LEAD_OHMS = 10.0

# top strip above the bias plates, for the mode switches
GROUND = (201.6, 202.6)  # vss on Metal1, with its taps
LINE = (202.95, 203.35)  # standby on Metal3, along the switches' gates
ROW = 203.6  # NMOS Activ, bottom edge
PAD = 8.0  # en and lp, either side of iref

# mode inverters outside the grounded strips, under the trunk
# We keep them out of the centre column, where their stacks stood 2 um from the feeds' TopMetal1
# and beside the strips' Metal5, and put 0.1 fF more on each feed and 0.6 fF more from vcc to vss.
INVERTER_STACK = 18.0  # vcc stack, from the centre
INVERTER_GATE = 75.5  # gate contact
# logic lanes up the centre column on Metal2, between the plates' Metal5 columns
LANES = {"en": -5.2, "standby": -2.6, "lp": 2.4, "full_power": 5.0}
INPUT_JOG = 81.5  # Metal1, under the Metal5 vss band
OUTPUT_JOG = 80.0  # Metal3

# middle emitter of an npn13G2 with Nx = 10, in the cell's coordinates
NPN10_CENTRE = 8.325


class Device:
    """Where the kit's MOS PCell puts its source and drain bars and its gates."""

    def __init__(self, u, v, width, length, fingers):
        self.v = v
        self.top = v + width / fingers
        pitch = length + 0.38
        self.bars = [(u + 0.07 + k * pitch, u + 0.23 + k * pitch) for k in range(fingers + 1)]
        self.gates = [(u + 0.34 + k * pitch, u + 0.34 + k * pitch + length) for k in range(fingers)]


class Sheet:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text = {name: self.layout.layer(*spec) for name, spec in TEXT.items()}
        self.cells = {}
        self.origin = (0.0, 0.0)
        self.sense = 1.0
        self.lengths = []
        self.routes = []

    # the core's own frame by default, mirrored in u for a stage
    def frame(self, x=0.0, y=0.0, sense=1.0):
        self.origin = (x, y)
        self.sense = sense

    def point(self, u, v):
        return self.origin[0] + self.sense * u, self.origin[1] + v

    def box(self, u1, v1, u2, v2):
        x1, y1 = self.point(u1, v1)
        x2, y2 = self.point(u2, v2)
        return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def rect(self, layer, u1, v1, u2, v2):
        self.top.shapes(self.index[layer]).insert(self.box(u1, v1, u2, v2))

    def label(self, layer, name, u, v):
        x, y = self.point(u, v)
        self.top.shapes(self.text[layer]).insert(pya.DText(name, pya.DTrans(x, y)))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", dict(parameters))
            if cell is None:
                raise SystemExit(f"the kit's PCell {name} did not load, check that KLAYOUT_PATH is set")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, u, v, centre=(0.0, 0.0), rotation=0):
        # (u, v) is where the cell's own point 'centre' lands. Every PCell used is symmetric about
        # that point in x, so a mirrored frame only moves it.
        x, y = self.point(u, v)
        trans = pya.DCplxTrans(1.0, rotation, False, x, y) * pya.DCplxTrans(-centre[0], -centre[1])
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def stack(self, bottom, top, u, v, cuts=2, top_via1=1, top_via2=1):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=cuts, vn_rows=cuts,
                          vt1_columns=top_via1, vt1_rows=top_via1, vt2_columns=top_via2, vt2_rows=top_via2)
        self.place(cell, u, v)

    def vias(self, layer, u1, u2, v, step):
        """A row of 0.19 um cuts centred on v, and its count."""
        u, count = u1, 0
        while u <= u2 + 1e-6:
            self.rect(layer, u - 0.095, v - 0.095, u + 0.095, v + 0.095)
            u += step
            count += 1
        return count

    def resistor(self, u, v, width, length, rotation=0):
        # body's lower left corner at (u, v) in the frame, for rotation 0
        cell = self.pcell("rppd", w=f"{width}u", l=f"{length}u")
        self.place(cell, u + width / 2, v + length / 2, centre=(width / 2, length / 2), rotation=rotation)

    def capacitor(self, u, v, side):
        # MIM's lower left corner at (u, v)
        cell = self.pcell("cmim", w=f"{side}u", l=f"{side}u")
        self.place(cell, u + side / 2, v + side / 2, centre=(side / 2, side / 2))

    def tap(self, u, v):
        self.place(self.pcell("ptap1", w="1u", l="1u"), u, v, centre=(0.5, 0.5))

    def well_tap(self, u, v):
        self.place(self.pcell("ntap1", w="1u", l="1u"), u, v, centre=(0.5, 0.5))

    def mos(self, name, u, v, width, length, fingers=1):
        # Activ's lower left corner at (u, v) in the frame, width summed over the fingers
        # The PCell is symmetric about its Activ's middle, so we place it by that point and a
        # mirrored frame puts its bars where Device says.
        span = fingers * (length + 0.38) + 0.3
        self.place(self.pcell(name, w=f"{width}u", l=f"{length}u", ng=str(fingers)), u + span / 2, v,
                   centre=(span / 2, 0.0))
        return Device(u, v, width, length, fingers)

    def gate(self, device, side):
        """Poly across the fingers' ends on one side (+1 top, -1 bottom), a contact on each finger
        and a Metal1 strap over them, whose box it returns. The kit's PCell leaves its gates
        uncontacted and, with several fingers, apart."""
        edge = device.top if side > 0 else device.v

        def band(near, far):
            return sorted((edge + side * near, edge + side * far))

        poly, contact, metal = band(0.18, 0.55), band(0.28, 0.44), band(0.23, 0.6)
        left, right = device.gates[0][0], device.gates[-1][1]
        self.rect("GatPoly", left, poly[0], right, poly[1])
        for start, end in device.gates:
            middle = (start + end) / 2
            self.rect("Cont", middle - 0.08, contact[0], middle + 0.08, contact[1])
        if len(device.gates) == 1:
            middle = (left + right) / 2
            left, right = middle - 0.13, middle + 0.13
        self.rect("Metal1", left, metal[0], right, metal[1])
        return left, metal[0], right, metal[1]

    def array(self, via, u1, v1, u2, v2):
        """Cuts of one via level filling a region that both metals cover, and their count."""
        side, space, array_space, below, above = CUT_RULES[via]
        inset = max(below, above, array_space / 2)
        spans = (min(u1, u2) + inset, max(u1, u2) - inset), (min(v1, v2) + inset, max(v1, v2) - inset)

        def count(low, high, gap):
            return int((high - low + gap) / (side + gap) + 1e-9) if high - low >= side else 0

        gap = space
        if count(*spans[0], space) > 3 and count(*spans[1], space) > 3:
            gap = array_space
        counts = [count(low, high, gap) for low, high in spans]
        if min(counts) == 0:
            return 0
        starts = [round((low + high - n * side - (n - 1) * gap) / 2 / GRID) * GRID
                  for (low, high), n in zip(spans, counts)]
        for i in range(counts[0]):
            for j in range(counts[1]):
                u = starts[0] + i * (side + gap)
                v = starts[1] + j * (side + gap)
                self.rect(via, u, v, u + side, v + side)
        return counts[0] * counts[1]

    def plate(self, bottom, top, u1, v1, u2, v2):
        """A rectangle on every metal from bottom to top, each level joined by a full array."""
        layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for layer in layers:
            self.rect(layer, u1, v1, u2, v2)
        return {VIAS[METALS.index(layer)]: self.array(VIAS[METALS.index(layer)], u1, v1, u2, v2)
                for layer in layers[:-1]}

    def route(self, name, kind, budget, current, length, large_signal=None):
        route = Route(name, kind, budget, current, length, large_signal)
        self.routes.append(route)
        return route

    def record(self, name, kind, length):
        self.lengths.append((name, kind, length))


def port(sheet, name, u, v):
    # 4 um TopMetal2 pad at the core edge, below every route that reaches it
    sheet.rect("TopMetal2", u - 2.0, v - 2.0, u + 2.0, v + 2.0)
    sheet.label("TopMetal2", name, u, v)


def ground_tab(sheet, name, u1, v1, u2, v2, u, v):
    # Metal5 tab of a bottom plate, up to a TopMetal2 pad where the return leaves
    sheet.rect("Metal5", u1, v1, u2, v2)
    sheet.stack("Metal5", "TopMetal2", u, v, top_via1=2, top_via2=2)
    sheet.label("TopMetal2", name, u, v)


def stage(sheet, number, x):
    n = str(number)
    sheet.frame(x, STAGE_Y, -1.0)
    trunk = TRUNK[0] - STAGE_Y
    npn = sheet.pcell("npn13G2", Nx=10)
    sheet.place(npn, 0.0, 0.0, centre=(NPN10_CENTRE, 0.0))
    sheet.place(npn, 0.0, PITCH, centre=(NPN10_CENTRE, 0.0))

    # cascode node, CE collector bar up to the CB emitter strip
    # The bar starts 0.24 um above the CE emitter strip, since both are wide and M2.e holds.
    sheet.rect("Metal2", -9.25, 1.01, 9.25, PITCH - 0.7)
    collector_cuts = sheet.vias("Via1", -9.0, 9.0, 1.24, 0.41)
    node = sheet.route("node" + n, "internal", ROUTE_OHMS, STAGE_MA, PITCH - 1.24, LARGE_SIGNAL_MA)
    node.cuts({"Via1": collector_cuts})
    node.strap(("Metal2",), PITCH - 1.24, 18.5)

    # cascode node out to the notch, up to TopMetal2 beside the tab and down on it alone
    # The lower metals stay short on every RF lead, since their capacitance to the substrate
    # detunes the networks.
    sheet.rect("Metal2", -16.0, 1.5, -9.25, 6.8)
    tab = sheet.plate("Metal2", "Metal3", -16.0, 1.5, -9.6, 6.8)
    column = sheet.plate("Metal3", "TopMetal2", -16.0, -4.0, -12.0, 6.8)
    sheet.rect("TopMetal2", -16.0, -20.0, -12.0, -4.0)
    port(sheet, "x" + n, -14.0, -18.0)
    lx = sheet.route("lx" + n, "route", ROUTE_OHMS, 0.0, 14.0 + (PITCH / 2 + 0.15) + 18.0)
    lx.strap(("Metal2",), 12.6, 5.3)
    lx.cuts(tab)
    lx.cuts(column)
    lx.strap(("TopMetal2",), 22.0, 4.0)

    # CB collector bar, up to TopMetal2 over the device and out on it
    collector = PITCH + 1.24
    pickup = sheet.vias("Via1", -9.0, 9.0, collector, 0.41)
    bar = sheet.plate("Metal2", "TopMetal2", -9.25, collector - 0.2, 9.25, 11.5)
    sheet.rect("TopMetal2", -22.5, collector - 0.2, 9.25, 13.0)
    sheet.rect("TopMetal2", -22.5, -20.0, -18.5, 13.0)
    port(sheet, "c" + n, -20.5, -18.0)
    lc = sheet.route("lc" + n, "route", ROUTE_OHMS, STAGE_MA, 20.5 + collector + 18.0, LARGE_SIGNAL_MA)
    lc.cuts({"Via1": pickup})
    lc.cuts(bar)
    lc.strap(("TopMetal2",), 29.75, 13.0 - collector + 0.2)
    lc.strap(("TopMetal2",), collector + 18.0, 4.0)

    # CE base bar down to a plate beside the emitter lead
    sheet.rect("Metal1", -8.0, -1.5, -3.0, -1.02)
    base = sheet.plate("Metal1", "TopMetal1", -8.0, -6.0, -3.0, -1.5)
    base.update(sheet.plate("TopMetal1", "TopMetal2", -8.0, -12.0, -3.0, -1.5))
    sheet.rect("TopMetal2", -7.5, -20.0, -3.5, -12.0)
    port(sheet, "b" + n, -5.5, -18.0)
    lb = sheet.route("lb" + n, "route", ROUTE_OHMS, 0.0, 5.5 + (18.0 - 1.14))
    lb.strap(("Metal1",), 2.5, 5.0)
    lb.cuts(base)
    lb.strap(("TopMetal2",), 14.0, 4.0)

    # CE emitter, every metal from Metal2 to Metal5 over the strip, then down beside the base
    # The strip is the npn13G2 cell's own Metal2. Its far end is 8.25 um from the lead, and we
    # count that run as if the whole stage current entered there.
    strip = sheet.plate("Metal2", "Metal5", -9.25, -0.785, 9.25, 0.77)
    emitter = sheet.plate("Metal3", "TopMetal1", -1.0, -8.0, 9.25, -0.785)
    emitter.update(sheet.plate("TopMetal1", "TopMetal2", -1.0, -12.0, 9.25, -0.785))
    sheet.rect("TopMetal2", 0.0, -20.0, 8.25, -12.0)
    port(sheet, "e" + n, 4.125, -18.0)
    le = sheet.route("le" + n, "route", EMITTER_OHMS, STAGE_MA, 4.125 + 18.0, LARGE_SIGNAL_MA)
    le.cuts(strip)
    le.strap(("Metal2", "Metal3", "Metal4", "Metal5"), 8.25, 1.555)
    le.cuts({"TopVia1": emitter["TopVia1"], "TopVia2": emitter["TopVia2"]})
    le.strap(("TopMetal2",), 18.5, 8.25)

    # Rb between the base and emitter leads, fed on Metal2 from the bias
    sheet.resistor(-11.25, -8.0, 0.5, 3.7)
    sheet.rect("Metal1", -11.23, -4.17, -8.0, -3.87)
    sheet.rect("Metal1", -11.23, -9.9, -10.77, -8.13)
    for v in (-9.72, -9.31):
        sheet.rect("Via1", -11.095, v - 0.095, -10.905, v + 0.095)

    # CB base bar to the bypass plates
    sheet.rect("Metal1", 9.0, PITCH - 1.45, 15.6, PITCH - 0.85)
    sheet.stack("Metal1", "TopMetal1", 14.0, PITCH - 1.15, cuts=3, top_via1=2)
    sheet.rect("TopMetal1", 12.95, 5.8, 15.05, 14.5)
    sheet.rect("TopMetal1", 12.95, 5.8, 18.0, 7.9)
    sheet.rect("TopMetal1", -29.0, 13.4, 29.0, 15.4)
    sheet.label("TopMetal1", "cb_base" + n, 14.0, 10.0)

    # four 0.5 pF plates around the CB, each edge within 5 um of the device
    for left, bottom in ((-29.5, 12.9), (-9.1, 12.9), (11.3, 12.9), (17.1, -7.5)):
        sheet.capacitor(left, bottom, 18.2)
    ground_tab(sheet, f"base_ground{n}_a", -22.4, 31.7, -18.4, 36.7, -20.4, 34.7)
    ground_tab(sheet, f"base_ground{n}_b", -2.0, 31.7, 2.0, 36.7, 0.0, 34.7)
    ground_tab(sheet, f"base_ground{n}_c", 30.1, 20.0, 35.1, 24.0, 33.1, 22.0)
    ground_tab(sheet, f"base_ground{n}_d", 24.0, -13.1, 28.0, -8.1, 26.0, -11.1)
    for plate in "abcd":
        sheet.record(f"lbase_return{n}_{plate}", "return", 18.2 + 0.6 + 3.0)

    # CB base feed from vcc, above the top row
    sheet.resistor(-6.5, 34.8, 1.0, 1.68)
    sheet.stack("Metal1", "TopMetal1", -6.0, 33.3, cuts=3, top_via1=2)
    sheet.rect("Metal1", -6.48, 33.3, -5.52, 34.67)
    sheet.rect("TopMetal1", -7.05, 29.0, -4.95, 33.5)
    sheet.stack("Metal1", "TopMetal2", -6.0, 37.6)
    sheet.rect("Metal1", -6.48, 36.61, -5.52, 37.6)
    sheet.rect("TopMetal2", -7.0, 36.6, -5.0, trunk + 0.5)

    # substrate taps beside the devices, tied to the ground strip in the middle
    # Stage 1's row runs under its c and x routes, stage 2's under its side plate.
    side, reach = (-1.0, 72.0) if number == 1 else (1.0, 38.0)
    for k in range(int((reach - 13.0) / 3.0)):
        sheet.tap(side * (13.0 + 3.0 * k), -12.5)
    sheet.rect("Metal1", side * 12.4, -13.0, side * reach, -12.0)

    # load rail plates beside the collector port, so that the load coil closes on them
    for bottom in (-15.9, 17.7):
        sheet.capacitor(-63.4, bottom, 31.6)
    sheet.rect("TopMetal1", -63.0, 15.0, -32.0, 18.5)
    ground_tab(sheet, f"rail_ground{n}_a", -69.0, -1.0, -64.0, 3.0, -67.0, 1.0)
    ground_tab(sheet, f"rail_ground{n}_b", -69.0, 31.0, -64.0, 35.0, -67.0, 33.0)
    for plate in "ab":
        sheet.record(f"lrail_return{n}_{plate}", "return", 31.6 + 0.6 + 3.0)
    sheet.rect("TopMetal1", -63.0, -19.93, -31.0, -15.0)
    pad = sheet.plate("TopMetal1", "TopMetal2", -40.0, -20.0, -26.0, -16.0)
    port(sheet, "vr" + n, -28.0, -18.0)

    # rail resistor above the plates, its rail end down to them on TopMetal1, its filter end
    # under the trunk on Metal2 to Metal4
    width = 5.0 if number == 1 else 8.0
    sheet.resistor(RAIL - width / 2, trunk - 1.5, width, 0.5)
    rail = sheet.plate("Metal1", "TopMetal1", RAIL - 4.0, 50.6, RAIL + 4.0, trunk - 1.63)
    sheet.rect("TopMetal1", RAIL - 4.0, 49.0, RAIL + 4.0, 50.6)
    lvr = sheet.route("lvr" + n, "route", ROUTE_OHMS, STAGE_MA, (31.8 - 28.0) + 18.0 - 15.9, LARGE_SIGNAL_MA)
    lvr.resistor(width)
    lvr.cuts(rail)
    lvr.strap(("TopMetal1",), trunk + 18.0, 8.0)
    lvr.cuts(pad)
    filter_end = sheet.plate("Metal1", "Metal4", RAIL - 4.0, trunk - 0.87, RAIL + 4.0, trunk + 3.0)
    sheet.plate("Metal2", "Metal4", RAIL - 4.0, trunk + 3.0, RAIL + 4.0, FILTER_STRAP[1] - STAGE_Y)
    return filter_end["Via1"]



def filters(sheet, number, width, rail_cuts):
    # first supply section of one stage, drawn for stage 1 and mirrored about the centre for stage 2
    n = str(number)
    sheet.frame(0.0 if number == 1 else WIDTH, 0.0, 1.0 if number == 1 else -1.0)
    for bottom in (86.6, 120.6):
        sheet.capacitor(16.6, bottom, 31.6)
    sheet.rect("TopMetal1", 30.0, 115.0, 35.0, 125.0)
    ground_tab(sheet, f"filter_ground{n}_a", 11.0, 100.4, 16.0, 104.4, 13.0, 102.4)
    ground_tab(sheet, f"filter_ground{n}_b", 11.0, 134.4, 16.0, 138.4, 13.0, 136.4)
    for plate in "ab":
        sheet.record(f"lfilter_return{n}_{plate}", "return", 31.6 + 0.6 + 3.0)

    # vcc trunk below, filter plates above
    sheet.resistor(32.4 - width / 2, TRUNK[1] + 2.0, width, 0.5)
    trunk = sheet.plate("Metal1", "TopMetal2", 28.4, TRUNK[0], 36.4, TRUNK[1])
    sheet.rect("Metal1", 28.4, TRUNK[1], 36.4, TRUNK[1] + 1.87)
    top = sheet.plate("Metal1", "TopMetal1", 28.4, TRUNK[1] + 2.63, 36.4, FILTER_STRAP[1] - 1.1)
    sheet.rect("TopMetal1", 28.4, FILTER_STRAP[1] - 1.1, 36.4, 92.0)

    # filter node along to the rail resistor, under the bias plates
    rail = STAGE_X[0] - RAIL if number == 1 else WIDTH - STAGE_X[1] + RAIL
    toward = 1.0 if rail > 32.4 else -1.0
    strap = (32.4 + 4.0 * toward, rail - 4.0 * toward)
    sheet.plate("Metal2", "Metal4", min(strap), FILTER_STRAP[0], max(strap), FILTER_STRAP[1])

    pin = 1.0 if number == 1 else WIDTH - 1.0
    supply = sheet.route("supply" + n, "internal", ROUTE_OHMS, STAGE_MA, abs(32.4 - pin) + 4.0, LARGE_SIGNAL_MA)
    supply.strap(("TopMetal2",), abs(32.4 - pin), TRUNK[1] - TRUNK[0])
    supply.cuts(trunk)
    supply.strap(("Metal1",), 2.0, 8.0)
    supply.resistor(width)
    node = sheet.route("filter" + n, "internal", ROUTE_OHMS, STAGE_MA,
                       abs(strap[1] - strap[0]) + FILTER_STRAP[1] - TRUNK[0], LARGE_SIGNAL_MA)
    node.cuts({"Via1": top["Via1"]})
    node.strap(("Metal2", "Metal3", "Metal4"), abs(strap[1] - strap[0]) + 8.0, FILTER_STRAP[1] - FILTER_STRAP[0])
    node.strap(("Metal2", "Metal3", "Metal4"), FILTER_STRAP[1] - TRUNK[0], 8.0)
    node.cuts({"Via1": rail_cuts})


def ground_strip(sheet, left):
    # grounded metal between a stage and the bias, on every layer but Metal4 where the feed crosses
    right = left + 3.0
    top = TRUNK[0] - 3.0
    for k in range(24):
        sheet.tap(left + 1.5, 1.5 + 3.0 * k)
    for layer in ("Metal1", "Metal2", "Metal3", "TopMetal1", "TopMetal2"):
        sheet.rect(layer, left, 0.0, right, top)
    sheet.rect("Metal4", left, 0.0, right, 8.5)
    sheet.rect("Metal4", left, 12.5, right, top)
    sheet.rect("Metal5", left, 0.0, right, TRUNK[1] + 3.0)
    for v in (3.0, 18.0, 30.0, 42.0, 54.0, 66.0):
        sheet.stack("Metal1", "TopMetal2", left + 1.5, v)


def bias(sheet):
    sheet.frame(CENTRE, 0.0)
    plates = TRUNK[1] + 3.0
    # reference on the CE row, midway between the stages
    reference = sheet.pcell("npn13G2", Nx=1)
    sheet.place(reference, 0.0, STAGE_Y)

    # 10 pF a feed, two plates each, bottom plates on vss through the centre column
    for left in (-67.4, 9.7):
        for bottom in (plates + 0.6, plates + 59.5):
            sheet.capacitor(left, bottom, 57.7)
    sheet.rect("TopMetal1", -48.0, plates + 57.0, -28.0, plates + 61.0)
    sheet.rect("TopMetal1", 28.0, plates + 57.0, 48.0, plates + 61.0)
    sheet.rect("Metal5", -9.1, plates - 4.0, -7.0, plates + 117.8)
    sheet.rect("Metal5", 5.5, plates - 4.0, 9.1, plates + 117.8)

    ground_strip(sheet, -14.5)
    ground_strip(sheet, 11.5)
    sheet.rect("Metal5", -14.5, plates - 4.0, 14.5, plates)
    sheet.label("TopMetal2", "vss", -13.0, 2.0)

    # reference base resistor, up the centre column
    sheet.resistor(-4.25, plates + 10.0, 0.5, 80.0)
    sheet.rect("Metal1", -4.4, STAGE_Y - 1.5, 0.0, STAGE_Y - 1.02)
    sheet.vias("Via1", -4.0, -4.0, STAGE_Y - 1.26, 1.0)
    sheet.rect("Metal2", -4.4, STAGE_Y - 1.5, -3.6, plates + 10.0)
    sheet.vias("Via1", -4.0, -4.0, plates + 9.72, 1.0)

    # iref up the centre column to the top edge
    sheet.rect("Metal1", -1.0, STAGE_Y + 1.0, 1.0, STAGE_Y + 2.4)
    sheet.stack("Metal1", "Metal4", 0.0, STAGE_Y + 1.85, cuts=3)
    sheet.rect("Metal4", -1.5, STAGE_Y + 1.3, 1.5, HEIGHT - 2.0)
    sheet.rect("Metal1", -4.5, plates + 90.0, 0.6, plates + 90.9)
    sheet.stack("Metal1", "Metal4", 0.0, plates + 90.45, cuts=3)
    sheet.stack("Metal4", "TopMetal2", 0.0, HEIGHT - 2.5, cuts=4, top_via1=3, top_via2=2)
    sheet.rect("TopMetal2", -2.0, HEIGHT - 4.5, 2.0, HEIGHT)
    sheet.label("TopMetal2", "iref", 0.0, HEIGHT - 2.0)

    # emitter trim on its side in the centre column
    # Metal2 straps both terminals along the whole width, and its far terminal runs straight into
    # the ground strip, so that the trim's own wiring stays a small part of a few ohms.
    trim = sheet.pcell("rppd", w=f"{TRIM_WIDTH}u", l="0.5u")
    sheet.place(trim, 3.5, 50.0, rotation=90)
    top = 50.0 + TRIM_WIDTH
    sheet.rect("Metal2", 0.5, STAGE_Y - 0.7, 2.87, STAGE_Y + 0.7)
    sheet.rect("Metal2", 1.6, STAGE_Y - 0.7, 2.87, top)
    sheet.rect("Metal2", 3.63, 50.0, 12.0, top)
    for v in range(51, int(top)):
        sheet.vias("Via1", 2.72, 2.72, v, 1.0)
        sheet.vias("Via1", 3.78, 3.78, v, 1.0)

    # feed filters beside the reference, iref on Metal3 and the feed on Metal4 and TopMetal1
    # The feed crosses the ground strip on Metal4 and drops to Metal2 past it, under the stage's
    # leads, which start at Metal3.
    for number, u in ((1, -6.6), (2, 6.6)):
        rb = STAGE_X[number - 1] + 11.0 - CENTRE
        drop = 18.0 if u > 0 else -18.0
        sheet.resistor(u - 0.25, 40.0, 0.5, 2.9)
        sheet.stack("Metal1", "Metal3", u, 38.6)
        sheet.rect("Metal1", u - 0.23, 38.6, u + 0.23, 39.87)
        sheet.rect("Metal3", min(u, 0.0) - 0.5, 38.1, max(u, 0.0) + 0.5, 39.1)
        sheet.stack("Metal3", "Metal4", 0.0, 38.6)
        sheet.stack("Metal1", "TopMetal1", u, 44.3, cuts=3, top_via1=2)
        sheet.rect("Metal1", u - 0.23, 43.03, u + 0.23, 44.3)
        sheet.rect("TopMetal1", u - 1.05, 44.0, u + 1.05, plates + 4.0)
        edge = -9.98 if number == 1 else 9.98
        sheet.rect("TopMetal1", min(edge - 1.5, u - 1.05), plates + 0.9,
                   max(edge + 1.5, u + 1.05), plates + 4.0)
        sheet.rect("Metal4", u - 0.5, 10.0, u + 0.5, 44.3)
        sheet.rect("Metal4", min(u, drop) - 0.5, 10.0, max(u, drop) + 0.5, 11.0)
        sheet.stack("Metal2", "Metal4", drop, 10.5)
        sheet.rect("Metal2", min(drop, rb) - 0.5, 10.0, max(drop, rb) + 0.5, 11.0)


def second_reference(sheet):
    # low-power reference, beside the first
    sheet.frame(CENTRE, 0.0)
    plates = TRUNK[1] + 3.0
    u = 8.0
    sheet.place(sheet.pcell("npn13G2", Nx=1), u, STAGE_Y)

    # collector to the iref column
    sheet.rect("Metal1", u - 1.0, STAGE_Y + 1.0, u + 0.925, STAGE_Y + 1.4)
    riser = sheet.plate("Metal1", "Metal3", u - 1.1, STAGE_Y + 1.3, u + 0.6, STAGE_Y + 4.3)
    sheet.rect("Metal3", -1.5, STAGE_Y + 1.3, u + 0.6, STAGE_Y + 3.8)
    column = sheet.plate("Metal3", "Metal4", -1.5, STAGE_Y + 2.6, 1.5, STAGE_Y + 4.6)
    collector = sheet.route("reference2_collector", "internal", LEAD_OHMS, REFERENCE_MA, u - 0.25)
    collector.cuts(riser)
    collector.strap(("Metal3",), u - 0.25, 2.5)
    collector.cuts(column)

    # emitter trim, far end grounded
    bottom = STAGE_Y + 4.6
    top = bottom + TRIM_WIDTH
    trim = u + 2.5
    sheet.place(sheet.pcell("rppd", w=f"{TRIM_WIDTH}u", l="0.5u"), trim, bottom, rotation=90)
    sheet.rect("Metal1", trim + 0.13, bottom, trim + 1.1, top)
    sheet.rect("Metal2", u, STAGE_Y - 0.785, u + 1.95, STAGE_Y + 0.77)
    sheet.rect("Metal2", u + 0.9, STAGE_Y - 0.785, u + 1.95, bottom)
    sheet.rect("Metal2", u - 0.5, bottom, u + 1.95, top)
    cuts = sum(sheet.vias("Via1", trim - 0.78, trim - 0.78, v, 1.0) for v in range(int(bottom) + 1, int(top)))
    rise = bottom - (STAGE_Y + 0.77)
    emitter = sheet.route("reference2_emitter", "internal", REFERENCE_EMITTER_OHMS, REFERENCE_MA,
                          1.4 + rise + TRIM_WIDTH / 2)
    emitter.strap(("Metal2",), 1.4, 1.555)
    emitter.strap(("Metal2",), rise, 1.05)
    # The trim takes its current all along its bar, so we count the lead to the bar's middle.
    emitter.strap(("Metal2",), TRIM_WIDTH / 2, 2.45)
    emitter.cuts({"Via1": cuts})

    # base resistor, mirroring the first
    # Its base end runs down on Metal3 past the first trim's ground plate, and on Metal2 under the
    # iref bar of the feed filters.
    sheet.resistor(3.75, plates + 10.0, 0.5, 80.0)
    sheet.vias("Via1", 4.0, 4.0, plates + 9.72, 1.0)
    sheet.rect("Metal2", 3.6, plates + 8.0, 4.4, plates + 10.0)
    sheet.stack("Metal2", "Metal3", 4.0, plates + 8.5)
    sheet.rect("Metal3", 3.6, 40.0, 4.4, plates + 8.8)
    sheet.stack("Metal2", "Metal3", 4.0, 40.3)
    sheet.rect("Metal2", 3.6, STAGE_Y - 1.5, 4.4, 40.6)
    sheet.vias("Via1", 4.0, 4.0, STAGE_Y - 1.26, 1.0)
    sheet.rect("Metal1", 3.6, STAGE_Y - 1.5, u + 0.975, STAGE_Y - 1.02)
    # switched end up the column
    sheet.vias("Via1", 4.0, 4.0, plates + 90.28, 1.0)
    sheet.rect("Metal2", 3.6, plates + 90.0, 4.4, ROW)


def inverter(sheet, side):
    """Thick-oxide inverter on vcc beside a grounded strip (side -1 left, +1 right), NMOS below
    and PMOS above on one gate, its vcc stack under the trunk on the outer side. Returns the core
    frame's u of its input and output risers on Metal2."""
    sheet.frame(CENTRE + side * INVERTER_STACK, 0.0, -side)
    # u runs inward from the stack
    u = 0.3
    n = sheet.mos("nmosHV", u, INVERTER_GATE - 4.65, 4.0, 0.45)
    p = sheet.mos("pmosHV", u, n.top + 1.3, 1.0, 0.4)
    middle = INVERTER_GATE
    sheet.rect("GatPoly", u + 0.34, n.top + 0.1, u + 0.74, p.v - 0.1)
    sheet.rect("Cont", u + 0.46, middle - 0.08, u + 0.62, middle + 0.08)
    # input above the gate contact, output on the inner drains
    sheet.rect("Metal1", u + 0.37, middle - 0.13, u + 0.66, middle + 0.445)
    sheet.rect("Metal1", u + 0.85, n.top - 0.1, u + 1.06, p.v + 0.1)
    sheet.rect("Metal1", u + 0.85, middle - 0.22, u + 1.6, middle + 0.22)
    risers = {"input": (u + 0.515, middle + 0.3, INPUT_JOG), "output": (u + 1.35, middle, OUTPUT_JOG)}
    for at, v, jog in risers.values():
        sheet.vias("Via1", at, at, v, 1.0)
        sheet.rect("Metal2", at - 0.2, v - 0.22, at + 0.2, jog + 0.22)

    # source to vss on its own tap, and across to the grounded strip
    sheet.tap(u + 0.565, n.v - 1.5)
    sheet.rect("Metal1", n.bars[0][0], n.v - 1.5, n.bars[0][1], n.v)
    sheet.rect("Metal1", u + 0.565, n.v - 1.8, INVERTER_STACK - 14.0, n.v - 1.2)
    # source and well tap to the stack, which stands in the well
    sheet.stack("Metal1", "TopMetal2", 0.0, p.top + 0.45)
    sheet.rect("Metal1", -0.35, p.top, p.bars[0][1], p.top + 0.7)
    sheet.well_tap(u + 0.5, p.top + 1.3)
    sheet.rect("Metal1", -0.35, p.top + 0.7, u + 1.1, p.top + 1.8)
    sheet.rect("NWell", -0.45, p.v - 0.62, u + 1.7, p.top + 2.42)
    sheet.rect("ThickGateOx", -0.75, n.v - 0.7, u + 1.9, p.top + 2.1)
    sheet.frame(CENTRE, 0.0)
    return {name: side * (INVERTER_STACK - at) for name, (at, *_) in risers.items()}


def join(sheet, lane):
    """Takes a lane on Metal2 up to the standby line, and gives where it lands."""
    sheet.vias("Via2", lane, lane, sum(LINE) / 2, 1.0)
    return lane


def line(sheet, gate, end):
    sheet.rect("Metal3", min(gate, end) - 0.2, LINE[0], max(gate, end) + 0.2, LINE[1])


def standby_switch(sheet, number, u):
    """NMOS from a feed's top plate to vss, its gate on the standby line below it. Returns where the
    gate meets the line."""
    n = sheet.mos("nmosHV", u, ROW, 4.0, 0.45)
    source, drain = n.bars
    gate = sheet.gate(n, -1)
    middle = (gate[0] + gate[2]) / 2
    sheet.vias("Via1", middle, middle, sum(LINE) / 2, 1.0)
    sheet.rect("Metal2", middle - 0.17, LINE[0], middle + 0.17, LINE[1] + 0.05)
    sheet.vias("Via2", middle, middle, sum(LINE) / 2, 1.0)
    sheet.rect("ThickGateOx", u - 0.5, GROUND[1] + 0.3, u + 1.7, n.top + 0.8)

    # source to the bottom plates' Metal5
    sheet.rect("Metal1", source[0] - 0.32, GROUND[0], source[1], ROW)
    ground = sheet.plate("Metal1", "Metal5", u - 2.2, GROUND[0] - 1.3, source[1], GROUND[1])
    # drain to the feed's top plate
    sheet.rect("Metal1", drain[0], n.top, drain[1] + 0.24, n.top + 1.0)
    feed = sheet.plate("Metal1", "TopMetal1", u + 0.5, n.top + 1.0, u + 3.5, n.top + 4.0)
    plate = TRUNK[1] + 3.0 + 59.5 + 57.2  # top edge of the upper plates' TopMetal1
    sheet.rect("TopMetal1", u + 0.5, plate - 0.7, u + 3.5, n.top + 4.0)

    run = n.top + 2.5 - plate
    leads = (1.0, ROW - GROUND[1])
    route = sheet.route(f"standby{number}", "internal", LEAD_OHMS, STANDBY_MA, run + sum(leads) + n.top - ROW)
    route.strap(("TopMetal1",), run, 3.0)
    route.cuts(feed)
    route.strap(("Metal1",), leads[0], 0.4)
    route.strap(("Metal1",), leads[1], 0.48)
    route.cuts(ground)
    return middle


def base_switch(sheet):
    """PMOS from iref to the second reference's base resistor, in its own well on iref, and the
    NMOS that holds that node at vss at full power. Returns the points where full_power reaches
    their gates on Metal3."""
    p = sheet.mos("pmosHV", 3.0, ROW + 0.4, 40.0, 0.4, fingers=4)
    sources, drains = p.bars[0::2], p.bars[1::2]
    # sources across to iref
    for left, right in sources:
        middle = (left + right) / 2
        sheet.rect("Metal1", middle - 0.15, p.v, middle + 0.15, p.top)
        v = p.v + 0.3
        while v < p.top - 0.3:
            sheet.vias("Via1", middle, middle, v, 1.0)
            v += 0.6
    sheet.rect("Metal2", sources[0][0] - 0.12, p.v + 0.1, sources[-1][1] + 0.12, p.top - 0.1)
    sheet.rect("Metal2", -1.5, 206.0, sources[0][0], 212.0)
    sheet.plate("Metal2", "Metal4", -1.5, 206.0, 1.5, 212.0)
    # well tap on iref
    sheet.well_tap(2.1, 209.0)
    sheet.rect("Metal1", 2.4, 208.6, sources[0][0], 209.4)
    sheet.rect("NWell", 0.9, p.v - 0.62, sources[-1][1] + 0.69, p.top + 0.62)

    # drains joined below, to the column
    hold = sheet.mos("nmosHV", 8.0, ROW, 1.0, 0.45)
    for left, right in drains:
        sheet.rect("Metal1", left, ROW - 0.4, right, p.v)
    sheet.rect("Metal1", 3.6, ROW - 0.4, hold.bars[0][1], ROW - 0.1)
    sheet.rect("Metal1", hold.bars[0][0], ROW - 0.4, hold.bars[0][1], ROW)
    sheet.vias("Via1", 4.0, 4.0, ROW - 0.25, 1.0)
    sheet.rect("Metal2", 3.6, ROW - 0.5, 4.4, ROW)
    sheet.rect("Metal1", hold.bars[1][0], GROUND[0], hold.bars[1][1] + 0.24, ROW)
    sheet.rect("ThickGateOx", 0.7, GROUND[1] + 0.3, 11.2, p.top + 1.3)

    # gates up to full_power
    switch_gate = sheet.gate(p, 1)
    sheet.rect("Metal1", 4.45, switch_gate[1], 4.95, switch_gate[3] + 0.5)
    hold_gate = sheet.gate(hold, 1)
    ends = [(4.7, switch_gate[3] + 0.25),
            ((hold_gate[0] + hold_gate[2]) / 2, (hold_gate[1] + hold_gate[3]) / 2)]
    for u, v in ends:
        sheet.vias("Via1", u, u, v, 1.0)
        sheet.rect("Metal2", u - 0.17, v - 0.225, u + 0.17, v + 0.225)
        sheet.vias("Via2", u, u, v, 1.0)
    return ends


def lanes(sheet, risers, ends):
    """Takes an inverter's risers inward to their lanes and up them on Metal2. The input jogs on
    Metal1 and the output on Metal3, both under the Metal5 vss band. ends holds each lane's u and
    top."""
    for node, jog, layer, via in (("input", INPUT_JOG, "Metal1", "Via1"),
                                  ("output", OUTPUT_JOG, "Metal3", "Via2")):
        riser = risers[node]
        lane, top = ends[node]
        sheet.rect(layer, min(riser, lane) - 0.2, jog - 0.22, max(riser, lane) + 0.2, jog + 0.22)
        for u in (riser, lane):
            sheet.vias(via, u, u, jog, 1.0)
        sheet.rect("Metal2", lane - 0.2, jog - 0.22, lane + 0.2, top)


def modes(sheet):
    # mode devices and their lanes
    sheet.frame(CENTRE, 0.0)
    pads = 213.0  # Metal2 jogs to the en and lp pads
    hop = 201.0  # lp onto Metal3, between the plates' Metal5 and the rail
    cross = 202.0  # full_power over the rail on Metal2
    # ground rail and its taps
    sheet.rect("Metal1", -24.5, GROUND[0], 24.5, GROUND[1])
    for k in range(17):
        sheet.tap(-24.0 + 3.0 * k, sum(GROUND) / 2)

    # inverters at the trunk, their lanes up the centre column
    lanes(sheet, inverter(sheet, -1.0),
          {"input": (LANES["en"], pads + 0.2), "output": (LANES["standby"], LINE[1])})
    lanes(sheet, inverter(sheet, 1.0),
          {"input": (LANES["lp"], hop + 0.22), "output": (LANES["full_power"], cross + 0.2)})

    # standby switches on the standby lane
    standby = join(sheet, LANES["standby"])
    line(sheet, standby_switch(sheet, 1, -22.0), standby)
    line(sheet, standby_switch(sheet, 2, 22.0), standby)

    # base switch, full_power over to its gates' spine
    (switch_u, switch_v), (hold_u, hold_v) = base_switch(sheet)
    spine = 7.3
    sheet.rect("Metal3", spine, hold_v - 0.225, spine + 0.5, switch_v + 0.225)
    sheet.rect("Metal3", spine, hold_v - 0.225, hold_u + 0.17, hold_v + 0.225)
    sheet.rect("Metal3", switch_u - 0.25, switch_v - 0.225, spine + 0.5, switch_v + 0.225)
    foot = spine + 0.25
    sheet.rect("Metal2", LANES["full_power"] - 0.2, cross - 0.2, foot + 0.2, cross + 0.2)
    sheet.rect("Metal2", foot - 0.2, cross - 0.2, foot + 0.2, hold_v + 0.225)
    sheet.vias("Via2", foot, foot, hold_v, 1.0)

    # en and lp pads
    # lp leaves its lane on Metal3 below the rail, since the base switch stands over the lane.
    riser = 9.8
    sheet.rect("Metal3", LANES["lp"] - 0.2, hop - 0.22, riser + 0.2, hop + 0.22)
    for u in (LANES["lp"], riser):
        sheet.vias("Via2", u, u, hop, 1.0)
    sheet.rect("Metal2", riser - 0.2, hop - 0.22, riser + 0.2, pads + 0.2)
    for name, sense, lane in (("en", -1.0, LANES["en"]), ("lp", 1.0, riser)):
        pad = sense * PAD
        port(sheet, name, pad, HEIGHT - 2.0)
        sheet.stack("Metal2", "TopMetal2", pad, HEIGHT - 2.0)
        sheet.rect("Metal2", pad - 0.2, pads - 0.2, pad + 0.2, HEIGHT - 2.0)
        sheet.rect("Metal2", min(pad, lane) - 0.2, pads - 0.2, max(pad, lane) + 0.2, pads + 0.2)


def main():
    sheet = Sheet()
    for number, x in ((1, STAGE_X[0]), (2, STAGE_X[1])):
        rail_cuts = stage(sheet, number, x)
        filters(sheet, number, 5.0 if number == 1 else 8.0, rail_cuts)
    bias(sheet)
    second_reference(sheet)
    modes(sheet)

    sheet.frame()
    sheet.rect("TopMetal2", 0.0, TRUNK[0], WIDTH, TRUNK[1])
    sheet.label("TopMetal2", "vcc", 1.0, (TRUNK[0] + TRUNK[1]) / 2)

    # the interstage network runs outside the core from the c1 pad to the b2 pad
    sheet.record("interstage", "line", (STAGE_X[1] + 5.5) - (STAGE_X[0] + 20.5))

    sheet.layout.write(output)
    for name, kind, length in sheet.lengths:
        print(f"{kind} {name} {length:.1f} um {length * PH_PER_UM:.1f} pH")
    for route in sheet.routes:
        print(route.line(PH_PER_UM))


main()
