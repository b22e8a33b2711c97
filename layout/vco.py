"""Layout of the Aitra ring oscillator (cell vco), drawn with klayout.db.

Run with $PYTHON_EXE (it has klayout): python layout/vco.py [out.gds] [out.png]
All lengths are in nm. Devices are drawn as the kit's layers; sizes follow spice/vco.sp.
"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

L = {  # GDS layer, datatype
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5), "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
    "met4.pin": (71, 16),
}

# RULES USED (nm)
LICON = 170      # contact size
GATE_CT = 60     # contact to gate (rule 55)
SD = GATE_CT * 2 + LICON  # a contacted source or drain between two gates
MCON = 170
VIA1 = 150
VIA2 = 200
VIA3 = 200

# DEVICE SIZES (spice/vco.sp)
SW_W, SW_L = 420, 150      # band switch unit
CAP_W, CAP_L = 660, 500    # band capacitor unit
CAP_W0 = 600               # weight 0's capacitor (spice/vco.sp: its switch has a whole diffusion end)
INV_FINGER = 1650                           # both inverter devices in fingers of 1.65
INV_N_L, INV_N_F = 300, 4                   # 6.6/0.3 as four fingers
INV_P_L, INV_P_F = 350, 8                   # 13.2/0.35 as eight fingers
RES_W, RES_L = 1250, 850
PASS_W, PASS_L, PASS_F = 5000, 350, 12
DRIVER_L = 150                  # band drivers: first inverter 3.3/0.84, second 6.6/13.2
DRIVER_FINGERS = {"first": (2, 840, 1), "second": (4, INV_FINGER, 8)}   # NMOS fingers, PMOS width and fingers
WEIGHTS = [5, 4, 3, 2, 1, 0]    # left to right in the band row


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in L.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((int(round(x1)), int(round(x2))))
        y1, y2 = sorted((int(round(y1)), int(round(y2))))
        assert x1 % 5 == 0 and x2 % 5 == 0 and y1 % 5 == 0 and y2 % 5 == 0, (layer, x1, y1, x2, y2)
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.Text(text, db.Trans(int(x), int(y))))

    def pin(self, layer, x1, y1, x2, y2, text):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.label(layer, (x1 + x2) // 2, (y1 + y2) // 2, text)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred; at least one."""
        nx = max(1, (x2 - x1 + space) // (size + space))
        ny = max(1, (y2 - y1 + space) // (size + space))
        ox = x1 + ((x2 - x1) - (nx * size + (nx - 1) * space)) // 2
        oy = y1 + ((y2 - y1) - (ny * size + (ny - 1) * space)) // 2
        ox -= ox % 5
        oy -= oy % 5
        for i in range(nx):
            for j in range(ny):
                x = ox + i * (size + space)
                y = oy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    # CONTACT STACKS
    def li_m1(self, x1, y1, x2, y2):
        """mcon cuts in an li and met1 overlap; met1 encloses by 30/60."""
        self.cuts("mcon", x1, y1, x2, y2, MCON, 190)
        self.box("met1", x1 - 30, y1 - 60, x2 + 30, y2 + 60)

    def via1(self, x, y):
        """A via1 centred at x, y with its met1 and met2 landings (enclosure 55/85)."""
        h = VIA1 // 2
        self.box("via1", x - h, y - h, x + h, y + h)
        self.box("met1", x - h - 55, y - h - 85, x + h + 55, y + h + 85)
        self.box("met2", x - h - 55, y - h - 85, x + h + 55, y + h + 85)

    def via2(self, x, y):
        """A via2 at x, y; its met2 landing is long along x, as the bit tracks run."""
        h = VIA2 // 2
        self.box("via2", x - h, y - h, x + h, y + h)
        self.box("met2", x - h - 85, y - h - 40, x + h + 85, y + h + 40)
        self.box("met3", x - h - 65, y - h - 65, x + h + 65, y + h + 65)

    def via3(self, x, y):
        """A via3 at x, y with its met3 and met4 landings; the met3 square meets the minimum area."""
        h = VIA3 // 2
        self.box("via3", x - h, y - h, x + h, y + h)
        self.box("met3", x - 250, y - 250, x + 250, y + 250)
        self.box("met4", x - h - 65, y - h - 65, x + h + 65, y + h + 65)

    def poly_contact(self, x, y):
        """licon on poly at (x, y) with its poly pad, npc and li pad; returns the li box."""
        h = LICON // 2
        self.box("licon", x - h, y - h, x + h, y + h)
        self.box("poly", x - h - 80, y - h - 50, x + h + 80, y + h + 50)
        self.box("npc", x - h - 100, y - h - 100, x + h + 100, y + h + 100)
        self.box("li", x - h, y - h - 80, x + h, y + h + 80)
        return (x - h, y - h - 80, x + h, y + h + 80)

    # MOS ROW
    def mos(self, x0, y0, w, l, fingers, kind, lvt=True):
        """A row of fingers on one diffusion, gates vertical from y0 to y0 + w.

        Returns the x centres of the source/drain regions (fingers + 1) and of the gates.
        """
        pitch = l + SD
        x_end = x0 + SD + fingers * pitch
        self.box("diff", x0, y0, x_end, y0 + w)
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, x0 - 125, y0 - 125, x_end + 125, y0 + w + 125)
        if lvt:
            self.box("lvtn", x0 - 180, y0 - 180, x_end + 180, y0 + w + 180)
        regions, gates = [], []
        for i in range(fingers + 1):
            cx = x0 + i * pitch + SD // 2
            regions.append(cx)
            # contacts down the region: 40 of diffusion beyond the end cuts
            self.cuts("licon", cx - LICON // 2, y0 + 40, cx + LICON // 2, y0 + w - 40, LICON, 170)
            # li over the column, 80 past its end cuts
            n = max(1, (w - 80 + 170) // (LICON + 170))
            span = n * LICON + (n - 1) * 170
            low = y0 + 40 + ((w - 80 - span) // 2)
            low -= low % 5
            self.box("li", cx - LICON // 2, low - 80, cx + LICON // 2, low + span + 80)
            if i < fingers:
                gx = x0 + SD + i * pitch
                gates.append(gx + l // 2)
        return regions, gates

    def sd_li(self, cx, y1, y2):
        """li strip over a source/drain column, from y1 to y2."""
        self.box("li", cx - LICON // 2, y1, cx + LICON // 2, y2)


# STRIP FLOORPLAN (nm, y from the strip's foot)
STRIP = 7650                          # strip pitch
VSS_RAIL = (100, 530)                 # met1, over the substrate taps
BIT_TRACK0, BIT_PITCH = 900, 460      # met2 bit tracks, one a weight, weight 0 lowest
Y_SW = 4300                           # band switch diffusion foot
OUT_BUS = (4345, 4675)                # met1, the stage output, over the switch row itself
CAP_BAR = (4950, 5120)                # li joining a switch pair to its two capacitor gates
Y_CAP = 5700                          # band capacitor diffusion foot
VREG_RAIL = (6900, 7330)              # met1, over the n-well taps
Y_IN = 3800                           # the input stub (met1)
Y_OUT = 4510                          # the output's return to its trunk (met2)

# COLUMNS (nm, x)
TRUNK_W = 400
TRUNK_X = {f"band{k}": k * 800 for k in range(6)}   # metal-3 trunks
TRUNK_X.update({"vss": 4800, "ring": 6400, "n1": 8000, "n2": 9600, "vss2": 11200})
LABEL_STEP = 1800                     # between the pins of neighbouring trunks, up the trunks
X_DUMMY = 12400                       # the ring loads' copies (stages 2 and 3)
X_INV = 16000                         # inverter
X_RES = 22800                         # delay resistor, lying along x
X_BAND = 28750                        # band row
X_DRIVERS = -1000                     # right end of the band drivers, left of the trunks
DRIVER_GAP = 900                      # between a driver's two inverters
VDD_BUS = (6915, 7315)                # met4 from the pass device's n-well tap to the drivers


def trunk_x(name):
    """Centre of a trunk line."""
    return TRUNK_X[name] + TRUNK_W // 2


def tap_row(d, x1, x2, y1, y2, kind):
    """A substrate (p) or n-well (n) tap strip with contacts and li."""
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm" if kind == "p" else "nsdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    d.cuts("licon", x1 + 120, y1 + 40, x2 - 120, y2 - 40, LICON, 170)
    d.box("li", x1, y1, x2, y2)


def stack_m1_m3(d, x, y):
    """via1 and via2 on one spot: met1 up to a metal-3 trunk."""
    d.via1(x, y)
    d.via2(x, y)


def band_row(d, y0):
    """63 unit cells: a unit capacitor over its switch, in pairs of one weight.

    Each pair of units of a weight shares a switch island (out, gate, cap, gate, out) under its
    two capacitor fingers, so every unit carries the same wiring and the weights stay binary.
    Returns the row's right end and the output bus's left end.
    """
    units = []
    for k in WEIGHTS:
        units += [k] * (1 << k)
    # capacitors: one diffusion, gates one a unit, source and drain all vreg; weight 0 apart
    cregions, cgates = d.mos(X_BAND, y0 + Y_CAP, CAP_W, CAP_L, len(units) - 1, "p")
    last, last_gate = d.mos(cregions[-1] + SD // 2 + 270, y0 + Y_CAP, CAP_W0, CAP_L, 1, "p")
    cregions += last
    cgates += last_gate
    # implants over both at the row's height, so that their edges meet without a notch
    d.box("psdm", cregions[-3] - 125, y0 + Y_CAP - 125, cregions[-1] + SD // 2 + 125, y0 + Y_CAP + CAP_W + 125)
    d.box("lvtn", cregions[-3] - 180, y0 + Y_CAP - 180, cregions[-1] + SD // 2 + 180, y0 + Y_CAP + CAP_W + 180)
    yc = y0 + Y_CAP - 320   # poly contacts 0.235 from p diffusion
    h = LICON // 2
    for i, gx in enumerate(cgates):
        cap_top = y0 + Y_CAP + (CAP_W if i < len(cgates) - 1 else CAP_W0)
        d.box("poly", gx - CAP_L // 2, yc - 135, gx + CAP_L // 2, cap_top + 130)
        d.box("licon", gx - h, yc - h, gx + h, yc + h)
        d.box("npc", gx - h - 100, yc - h - 100, gx + h + 100, yc + h + 100)
        d.sd_li(gx, y0 + CAP_BAR[0], yc + h + 80)
    for cx in cregions:
        d.sd_li(cx, y0 + Y_CAP + 40, y0 + VREG_RAIL[1])

    # switch islands: pairs of one weight, and weight 0 alone at the right end
    islands = []   # (weight, gate xs, out xs, cap x, capacitor gate xs)
    u = 0
    while u < len(units):
        k = units[u]
        if k > 0:
            xm = (cgates[u] + cgates[u + 1]) // 2
            islands.append((k, [xm - 220, xm + 220], [xm - 440, xm + 440], xm, [cgates[u], cgates[u + 1]]))
            u += 2
        else:
            gx = cgates[u] + 60
            islands.append((k, [gx], [gx - 220], gx + 220, [cgates[u]]))
            u += 1
    sw_top = y0 + Y_SW + SW_W
    bar = (y0 + Y_SW - 460, y0 + Y_SW - 130)
    bit_y = {k: y0 + BIT_TRACK0 + k * BIT_PITCH for k in WEIGHTS}
    bit_end = {}
    bar_span = {}
    cap_span = {}
    outs = []
    for k, gates, out_xs, cap_x, cap_gates in islands:
        left = min(out_xs[0], cap_x) - SD // 2
        right = max(out_xs[-1], cap_x) + SD // 2
        d.box("diff", left, y0 + Y_SW, right, sw_top)
        for cx in out_xs + [cap_x]:
            d.box("licon", cx - h, y0 + Y_SW + 125, cx + h, y0 + Y_SW + 295)
            d.box("li", cx - h, y0 + Y_SW + 45, cx + h, y0 + Y_SW + 375)
        for gx in gates:
            d.box("poly", gx - SW_L // 2, bar[0], gx + SW_L // 2, sw_top + 130)
        lo, hi = bar_span.get(k, (None, None))
        g_lo, g_hi = min(gates) - SW_L // 2, max(max(gates) + SW_L // 2, cap_x + 135)
        bar_span[k] = (g_lo if lo is None else min(lo, g_lo), g_hi if hi is None else max(hi, g_hi))
        # outputs straight up into the bus over the row
        for ox in out_xs:
            d.box("mcon", ox - h, y0 + Y_SW + 125, ox + h, y0 + Y_SW + 295)
            outs.append(ox)
        # capacitor node up to the li bar under the two capacitor gates
        d.sd_li(cap_x, y0 + Y_SW + 45, y0 + CAP_BAR[1])
        d.box("li", min(cap_gates + [cap_x]) - h, y0 + CAP_BAR[0], max(cap_gates + [cap_x]) + h, y0 + CAP_BAR[1])
        d.box("mcon", cap_x - h, y0 + CAP_BAR[0], cap_x + h, y0 + CAP_BAR[1])
        lo, hi = cap_span.get(k, (cap_x, cap_x))
        cap_span[k] = (min(lo, cap_x), max(hi, cap_x))
        # the bar contact under the capacitor node reaches the weight's bit track
        yb = y0 + Y_SW - 295
        d.poly_contact(cap_x, yb)
        d.li_m1(cap_x - 85, yb - 85, cap_x + 85, yb + 85)
        d.box("met1", cap_x - 130, bit_y[k], cap_x + 130, yb)
        d.via1(cap_x, bit_y[k])
        bit_end[k] = max(bit_end.get(k, cap_x), cap_x)
    for k, (lo, hi) in bar_span.items():
        d.box("poly", lo, bar[0], hi, bar[1])
    # one met1 bar a weight joins its pairs' capacitor nodes
    for k, (lo, hi) in cap_span.items():
        d.box("met1", lo - 150, y0 + CAP_BAR[0] - 60, hi + 150, y0 + CAP_BAR[1] + 60)   # area 0.083
    row = (min(outs) - SD // 2, max(outs + [islands[-1][3]]) + SD // 2)
    d.box("nsdm", row[0] - 125, y0 + Y_SW - 125, row[1] + 125, sw_top + 125)
    d.box("lvtn", row[0] - 180, y0 + Y_SW - 180, row[1] + 180, sw_top + 180)
    # output bus over the switches
    out_left = X_RES + 4000
    d.box("met1", out_left, y0 + OUT_BUS[0], max(outs) + 115, y0 + OUT_BUS[1])
    # bit tracks from the trunks to the weight's last bar contact
    for k in WEIGHTS:
        x0 = trunk_x(f"band{k}")
        d.box("met2", x0 - 130, bit_y[k] - 160, bit_end[k] + 130, bit_y[k] + 160)
        d.via2(x0, bit_y[k])
    return cregions[-1] + 200, out_left


INV_Y_N, INV_Y_P = 1100, 4900          # inverter NMOS and PMOS diffusion feet


def inverter(d, y0):
    """The stage inverter; returns the x of its gate line."""
    gate_x, drive_left = cmos_inverter(d, X_INV, y0, INV_N_F, INV_FINGER, INV_P_F, INV_N_L, INV_P_L, lvt=True)
    d.box("met1", drive_left, y0 + Y_IN - 150, X_RES + 300, y0 + Y_IN + 150)
    return gate_x


def resistor(d, y0):
    """The delay resistor along x: the left head on the drive line, the right head on the output."""
    head = 2080
    x1, x2 = X_RES, X_RES + 2 * head + RES_L
    yc = y0 + Y_IN
    y1, y2 = yc - RES_W // 2, yc + RES_W // 2
    y1 -= y1 % 5
    y2 = y1 + RES_W
    d.box("poly", x1, y1, x2, y2)
    d.box("polyres", x1 + head, y1, x1 + head + RES_L, y2)
    d.box("rpm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
    d.box("psdm", x1 - 110, y1 - 110, x2 + 110, y2 + 110)
    d.box("npc", x1 - 95, y1 - 95, x2 + 95, y2 + 95)
    ym = (y1 + y2) // 2
    for xa, xb in ((x1 + head - 2000, x1 + head), (x1 + head + RES_L, x1 + head + RES_L + 2000)):
        # two contact slots of 0.19 x 2.0 in each head
        for ys in (ym - 355, ym + 165):
            d.box("licon", xa, ys, xb, ys + 190)
        d.box("li", xa - 80, y1, xb + 80, y2)
        d.li_m1(xa, ym - 355, xb, ym + 355)
    # the right head up to the output bus
    d.box("met1", x2 - 2110, ym - 415, x2 + 30, y0 + OUT_BUS[1])
    d.box("met1", x2 - 2000, y0 + OUT_BUS[0], X_BAND + 600, y0 + OUT_BUS[1])
    return x2


def dummy_pair(d, y0, x, n_w, n_l, p_w, p_l):
    """An NMOS and a PMOS with one gate on the input and one drain node, copying a ring load."""
    n_regions, n_gates = d.mos(x, y0 + INV_Y_N, n_w, n_l, 1, "n")
    drain_x = n_regions[1]
    xp = drain_x - (SD // 2 + p_l + SD)  # the PMOS drain over the NMOS drain
    p_regions, p_gates = d.mos(xp, y0 + INV_Y_P, p_w, p_l, 1, "p")
    gx = n_gates[0]
    d.box("poly", gx - n_l // 2, y0 + INV_Y_N - 130, gx + n_l // 2, y0 + INV_Y_P)
    d.box("poly", p_gates[0] - p_l // 2, y0 + INV_Y_P - 130, p_gates[0] + p_l // 2, y0 + INV_Y_P + p_w + 130)
    cx = drain_x - SD // 2 - 85 - 170 - 85 - 70  # left of the drain line by the li spacing
    cx -= cx % 5
    y_in = y0 + Y_IN
    d.box("poly", cx - 165, y_in - 135, gx + n_l // 2, y_in + 135)
    d.poly_contact(cx, y_in)
    d.li_m1(cx - 85, y_in - 85, cx + 85, y_in + 85)
    d.sd_li(drain_x, y0 + INV_Y_N + 40, y0 + INV_Y_P + p_w - 40)
    d.sd_li(n_regions[0], y0 + VSS_RAIL[0] + 50, y0 + INV_Y_N + n_w - 40)
    d.sd_li(p_regions[0], y0 + INV_Y_P + 40, y0 + VREG_RAIL[1])


def cmos_inverter(d, x, y0, n_fingers, p_width, p_fingers, n_length=DRIVER_L, p_length=DRIVER_L, lvt=False):
    """An inverter at the strip's heights, vss below and vdd above, its drains joined on met1 at Y_IN.

    Returns the x of its gate line and the left end of its output line.
    """
    n_regions, n_gates = d.mos(x, y0 + INV_Y_N, INV_FINGER, n_length, n_fingers, "n", lvt=lvt)
    p_regions, p_gates = d.mos(x, y0 + INV_Y_P, p_width, p_length, p_fingers, "p", lvt=lvt)
    n_top = y0 + INV_Y_N + INV_FINGER
    p_foot = y0 + INV_Y_P
    gate_x = x - 300
    yn, yp = n_top + 295, p_foot - 320
    for gx in n_gates:
        d.box("poly", gx - n_length // 2, y0 + INV_Y_N - 130, gx + n_length // 2, n_top + 460)
    for gx in p_gates:
        d.box("poly", gx - p_length // 2, yp - 165, gx + p_length // 2, p_foot + p_width + 130)
    d.box("poly", gate_x - 165, n_top + 130, n_gates[-1] + n_length // 2, n_top + 460)
    d.box("poly", gate_x - 165, yp - 165, p_gates[-1] + p_length // 2, yp + 165)
    for y in (yn, yp):
        d.poly_contact(gate_x, y)
        d.li_m1(gate_x - 85, y - 85, gate_x + 85, y + 85)
    d.box("met1", gate_x - 115, yn, gate_x + 115, yp)

    # sources to the rails, drains to the output line between the two rows
    out = (y0 + Y_IN - 150, y0 + Y_IN + 150)
    drains = []
    for i, cx in enumerate(n_regions):
        if i % 2 == 0:
            d.sd_li(cx, y0 + VSS_RAIL[0] + 50, n_top - 40)
        else:
            d.sd_li(cx, y0 + INV_Y_N + 40, out[1])
            d.cuts("mcon", cx - 85, out[0] + 65, cx + 85, out[1] - 65, MCON, 190)
            drains.append(cx)
    for i, cx in enumerate(p_regions):
        if i % 2 == 0:
            d.sd_li(cx, p_foot + 40, y0 + VREG_RAIL[1])
        else:
            d.sd_li(cx, out[0], p_foot + p_width - 40)
            if min(abs(cx - other) for other in drains) > 360:   # else the NMOS drain's cut serves
                d.cuts("mcon", cx - 85, out[0] + 65, cx + 85, out[1] - 65, MCON, 190)
            drains.append(cx)
    return gate_x, min(drains) - 115


def driver_width():
    """From a driver's first diffusion to the via that takes its output up to met2."""
    first, second = DRIVER_FINGERS["first"], DRIVER_FINGERS["second"]
    first_end = SD + max(first[0], first[2]) * (DRIVER_L + SD)
    second_end = SD + max(second[0], second[2]) * (DRIVER_L + SD)
    return first_end + DRIVER_GAP + second_end + 400


def band_driver(d, x, y0, bit, route_y):
    """Two inverters from the pin bandK to the trunk of bit K's switch gates.

    The output goes up to met2 beside the second inverter and runs right at route_y to the trunk.
    """
    first, second = DRIVER_FINGERS["first"], DRIVER_FINGERS["second"]
    x2 = x + SD + max(first[0], first[2]) * (DRIVER_L + SD) + DRIVER_GAP
    gate1, out1 = cmos_inverter(d, x, y0, *first)
    gate2, out2 = cmos_inverter(d, x2, y0, *second)
    d.box("met1", out1, y0 + Y_IN - 150, gate2 + 115, y0 + Y_IN + 150)
    x_via = x + driver_width()
    d.box("met1", out2, y0 + Y_IN - 150, x_via + 130, y0 + Y_IN + 150)
    d.via1(x_via, y0 + Y_IN)
    trunk = trunk_x(f"band{bit}")
    y_route = y0 + route_y
    d.box("met2", x_via - 130, min(y0 + Y_IN, y_route) - 160, x_via + 130, max(y0 + Y_IN, y_route) + 160)
    d.box("met2", x_via - 130, y_route - 160, trunk + 130, y_route + 160)
    d.via2(trunk, y_route)
    # the input pin on met1
    d.pin("met1", gate1 - 1500, y0 + Y_IN - 145, gate1 + 115, y0 + Y_IN + 145, f"band{bit}")
    return x - 1500 - 300


def band_drivers(d):
    """Bits 0 and 1 beside stage 1, 2 and 3 beside stage 2, 4 and 5 beside stage 3.

    The right driver's output runs to its trunk at the output's height, and the left one's passes
    over the right driver higher up. Returns the x of their vdd spine.
    """
    pitch = driver_width() + 1500 + 300 + 440
    left_end = 0
    for stage in range(3):
        y0 = stage * STRIP
        right_x = X_DRIVERS - driver_width() - 140
        left_x = right_x - pitch
        band_driver(d, right_x, y0, 2 * stage + 1, Y_IN)
        left_end = band_driver(d, left_x, y0, 2 * stage, INV_Y_P + 300)
        # rails and taps, vss joined to the strip's rail
        x1, x2 = left_end - 600, X_DRIVERS
        d.box("met1", x1, y0 + VSS_RAIL[0], TRUNK_X["vss"], y0 + VSS_RAIL[1])
        tap_row(d, x1 + 200, x2, y0 + 150, y0 + 480, "p")
        d.cuts("mcon", x1 + 200, y0 + 230, x2, y0 + 400, MCON, 400)
        d.box("met1", x1 - 600, y0 + VREG_RAIL[0], x2, y0 + VREG_RAIL[1])
        tap_row(d, x1 + 200, x2, y0 + VREG_RAIL[0] + 50, y0 + VREG_RAIL[1] - 50, "n")
        d.cuts("mcon", x1 + 200, y0 + VREG_RAIL[0] + 130, x2, y0 + VREG_RAIL[1] - 130, MCON, 400)
        d.box("nwell", x1 - 200, y0 + INV_Y_P - 180, x2 + 200, y0 + VREG_RAIL[1] + 130)
    # vdd spine on met2, up to the met4 line at stage 1's rail
    spine = left_end - 1000
    mid = (VREG_RAIL[0] + VREG_RAIL[1]) // 2
    d.box("met2", spine - 200, mid - 300, spine + 200, 2 * STRIP + mid + 300)
    for stage in range(3):
        d.via1(spine, stage * STRIP + mid)
    d.via2(spine, mid)
    d.via3(spine, mid)
    return spine


def strip(d, stage):
    """One stage: returns the strip's right end."""
    y0 = (stage - 1) * STRIP
    node_in = ["ring", "n1", "n2"][stage - 1]
    node_out = ["n1", "n2", "ring"][stage - 1]
    gate_x = inverter(d, y0)
    resistor(d, y0)
    right, out_left = band_row(d, y0)
    # the output returns to its trunk on met2, over the inverter; the input stub comes in on met1
    d.via1(out_left + 200, y0 + Y_OUT)
    d.box("met2", trunk_x(node_out) - 200, y0 + Y_OUT - 160, out_left + 330, y0 + Y_OUT + 160)
    d.via2(trunk_x(node_out), y0 + Y_OUT)
    if stage > 1:
        # copies of the level shifter's and the output buffer's inputs on n1 and n2
        dummy_pair(d, y0, X_DUMMY, 840, 150, 1680, 350)
        dummy_pair(d, y0, X_DUMMY + 1800, 600, 300, 1430, 350)
    d.box("met1", trunk_x(node_in) - 130, y0 + Y_IN - 145, gate_x + 115, y0 + Y_IN + 145)
    stack_m1_m3(d, trunk_x(node_in), y0 + Y_IN)
    # rails and taps
    d.box("met1", TRUNK_X["vss"], y0 + VSS_RAIL[0], right, y0 + VSS_RAIL[1])
    tap_row(d, X_DUMMY - 400, right, y0 + 150, y0 + 480, "p")
    d.cuts("mcon", X_DUMMY - 400, y0 + 230, right, y0 + 400, MCON, 400)
    for name in ("vss", "vss2"):
        stack_m1_m3(d, trunk_x(name), y0 + (VSS_RAIL[0] + VSS_RAIL[1]) // 2)
    d.box("met1", X_DUMMY - 600, y0 + VREG_RAIL[0], right + 1500, y0 + VREG_RAIL[1])
    tap_row(d, X_DUMMY - 400, right, y0 + VREG_RAIL[0] + 50, y0 + VREG_RAIL[1] - 50, "n")
    d.cuts("mcon", X_DUMMY - 400, y0 + VREG_RAIL[0] + 130, right, y0 + VREG_RAIL[1] - 130, MCON, 400)
    # one n-well on vreg: the inverter's and dummies' PMOS, the capacitors and the tap row
    top = y0 + VREG_RAIL[1] + 130
    d.box("nwell", X_DUMMY - 600, y0 + INV_Y_P - 180, X_INV + 5600, top)
    d.box("nwell", X_BAND - 600, y0 + Y_CAP - 180, right + 200, top)
    d.box("nwell", X_DUMMY - 600, top - 840, right + 200, top)
    return right


def build():
    d = Drawing("vco")
    right = max(strip(d, s) for s in (1, 2, 3))
    height = 3 * STRIP
    # trunks: bits and vss over the whole height, ring nodes over the same span each
    low, high = Y_IN - 400, 2 * STRIP + Y_OUT + 400
    for name, x in TRUNK_X.items():
        if name in ("ring", "n1", "n2"):
            d.box("met3", x, low, x + TRUNK_W, high)
        else:
            d.box("met3", x, -400, x + TRUNK_W, height)
    # Each trunk's pin and label sit at a height of their own, LABEL_STEP above the last, so that
    # labels of neighbouring trunks never overprint.
    labelled = [name for name in TRUNK_X if name != "vss2"]
    for rank, name in enumerate(labelled):
        x, y = TRUNK_X[name], -400 + rank * LABEL_STEP
        if name in ("n1", "n2"):
            d.label("met3", x + TRUNK_W // 2, y + 200, name)   # inner nodes, named for probes
        elif name.startswith("band"):
            d.label("met3", x + TRUNK_W // 2, y + 200, name.replace("band", "switch"))   # driven inside
        else:
            d.pin("met3", x, y, x + TRUNK_W, y + 400, name)
    vdd_spine = band_drivers(d)
    # vreg spine joining the strips' rails, the pass device and the decoupling capacitor
    spine = right + 1000
    top = pass_device(d, spine, vdd_spine)
    d.box("met2", spine - 200, 200, spine + 200, max(top, 2 * STRIP + VREG_RAIL[1]))
    for s in range(3):
        d.via1(spine, s * STRIP + (VREG_RAIL[0] + VREG_RAIL[1]) // 2)
    d.pin("met2", spine - 200, 200, spine + 200, 600, "vreg")
    return d


def pass_device(d, spine, vdd_left):
    """The pass device right of the vreg spine: drains down to a vreg rail, sources up to vdd.

    The decoupling capacitor stands over it, and vdd leaves its n-well tap on met4 for the band
    drivers at vdd_left. Returns the top of the spine's reach.
    """
    x0 = spine + 2300          # its n-well 1.27 and more from the strips' vreg well
    yd = 1550
    regions, gates = d.mos(x0, yd, PASS_W, PASS_L, PASS_F, "p")
    x_end = regions[-1] + SD // 2
    yc = yd - 320              # gate contacts, 0.235 from the p diffusion
    for gx in gates:
        d.box("poly", gx - PASS_L // 2, yc - 165, gx + PASS_L // 2, yd + PASS_W + 130)
    d.box("poly", gates[0] - PASS_L // 2, yc - 165, gates[-1] + PASS_L // 2, yc + 165)
    rail = (yd - 1250, yd - 800)
    d.box("met1", spine - 200, rail[0], x_end + 400, rail[1])
    d.via1(spine, (rail[0] + rail[1]) // 2)
    for i, cx in enumerate(regions):
        if i % 2 == 0:
            # source: up to the vdd rail; the gate contact sits under it
            d.sd_li(cx, yd + 40, yd + PASS_W + 700)
            if 0 < i < len(regions) - 1:
                d.poly_contact(cx, yc)
                d.li_m1(cx - 85, yc - 85, cx + 85, yc + 85)
        else:
            d.sd_li(cx, rail[0] + 50, yd + PASS_W - 40)
            d.li_m1(cx - 85, rail[0] + 140, cx + 85, rail[0] + 310)
    d.box("met1", regions[2] - 115, yc - 145, regions[-3] + 115, yc + 145)
    d.pin("met1", regions[-3] - 300, yc - 145, regions[-3] + 115, yc + 145, "gate")
    # n-well tied to vdd
    tap_y = yd + PASS_W + 400
    tap_row(d, x0 - 300, x_end + 300, tap_y, tap_y + 330, "n")
    d.cuts("mcon", x0 - 300, tap_y + 80, x_end + 300, tap_y + 250, MCON, 400)
    d.box("met1", x0 - 400, tap_y - 50, x_end + 400, tap_y + 380)
    d.pin("met1", x_end - 400, tap_y - 50, x_end + 400, tap_y + 380, "vdd")
    d.box("nwell", x0 - 600, yd - 180, x_end + 600, tap_y + 510)

    # decoupling capacitor over the pass device: metal-3 plate on vss, capm plate on vreg
    cx1 = spine + 2800         # its metal-3 plate 1.34 from the spine's via landing
    cx2 = cx1 + 10000
    cy1 = STRIP + 500
    cy2 = cy1 + 10000
    d.box("capm", cx1, cy1, cx2, cy2)
    d.box("met3", cx1 - 1000, cy1 - 200, cx2 + 200, cy2 + 200)
    d.cuts("via3", cx1 + 300, cy1 + 300, cx2 - 300, cy2 - 300, VIA3, 200)
    d.box("met4", spine - 300, cy1 + 195, cx2 - 195, cy2 - 195)
    # the top plate down to the spine beside the capacitor
    d.box("via3", spine - 100, cy1 + 400, spine + 100, cy1 + 600)
    d.box("met3", spine - 250, cy1 + 250, spine + 250, cy1 + 750)
    d.via2(spine, cy1 + 500)
    # the bottom plate down to the vss rails of stages 2 and 3, carried under the spine
    for s in (1, 2):
        y = s * STRIP + (VSS_RAIL[0] + VSS_RAIL[1]) // 2
        d.box("met1", spine - 1200, s * STRIP + VSS_RAIL[0], cx1 - 300, s * STRIP + VSS_RAIL[1])
        stack_m1_m3(d, cx1 - 600, y)   # beside the capm plate, under the metal-3 plate
    # vdd climbs to met4 right of the capacitor, whose bottom plate keeps other met3 1.34 away
    x_up = cx2 + 200 + 1340 + 300
    d.box("met1", x_end + 400, tap_y - 50, x_up + 300, tap_y + 380)
    stack_m1_m3(d, x_up, tap_y + 165)
    d.via3(x_up, tap_y + 165)
    d.box("met4", vdd_left - 165, VDD_BUS[0], x_up + 165, VDD_BUS[1])
    return cy1 + 800


def render(gds, png):
    """A picture of the layout in the kit's colours, for the documents."""
    import os

    import klayout.lay as lay

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pdk / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1000, 300)


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "vco.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    d = build()
    d.layout.write(str(out))
    box = d.cell.dbbox()
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    if len(sys.argv) > 2:
        render(out, sys.argv[2])
        print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
