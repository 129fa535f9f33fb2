"""Draw gopowersense_core on sky130A as spice/gopowersense_core.spice has it."""

import argparse
import collections

import klayout.db as db

# gds layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# transistor tiles
SD = 0.36          # source/drain stripe, one licon column
STRAP = 0.26       # metal1 strap from a terminal up to its track
TRACK = 0.32       # metal2 track
TRACK_PITCH = 0.55
RISER = 0.4        # metal3 riser joining one net's tracks
RISER_PITCH = 0.8

# capacitor array
UNIT = 11.03       # cap_mim_m3_1 w = l
GAP = 4.5          # capm to capm; two lines, each 1.34 um from the capm it does not belong to
PITCH = UNIT + GAP


def grid(value):
    return int(round(value * 200)) * 5


class Layout:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        box = db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
        self.top.shapes(self.layers[layer]).insert(box)

    def square(self, layer, xc, yc, size):
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def label(self, text, x, y):
        for layer in (MET2_LABEL, MET2_PIN):
            if layer not in self.layers:
                self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[MET2_LABEL]).insert(db.Text(text, db.Trans(grid(x), grid(y))))
        self.rect(MET2_PIN, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# a transistor is its diffusion regions from left to right, the gate net of each finger, and its body

Mos = collections.namedtuple("Mos", "name kind w l regions gates body lvt")


def mos(name, kind, w, l, regions, gates, body, lvt=False):
    if isinstance(gates, str):
        gates = [gates] * (len(regions) - 1)
    return Mos(name, kind, w, l, regions, gates, body, lvt)


def fingers(drain, source, count):
    """Regions of a multi-finger device that starts and ends on its source."""
    return [source if i % 2 == 0 else drain for i in range(count + 1)]


def input_pair():
    # blocks AA BB BB AA AA BB BB AA: common centroid, a dummy at each end tied to the tail
    blocks = "ABBAABBA"
    regions = ["tail", "tail"]
    gates = ["tail"]
    for block in blocks:
        gate, drain = ("gp", "fn") if block == "A" else ("gn", "fp")
        regions += [drain, "tail"]
        gates += [gate, gate]
    regions.append("tail")
    gates.append("tail")
    return mos("xmin", "p", 5, 1, regions, gates, "tail", lvt=True)


ROWS = [
    # folding sinks, halves in ABBA so the pair shares one centroid
    [
        mos("xmsink_p", "n", 2, 13, fingers("fp", "vss", 6), "ib", "vss"),
        mos("xmsink_n", "n", 2, 13, fingers("fn", "vss", 6), "ib", "vss"),
        mos("xmsink_n", "n", 2, 13, fingers("fn", "vss", 6), "ib", "vss"),
        mos("xmsink_p", "n", 2, 13, fingers("fp", "vss", 6), "ib", "vss"),
    ],
    # nmos references, common mode, cascodes, clamps, control and chopper
    [
        mos("xmref", "n", 2, 13, ["ib", "vss"], "ib", "vss"),
        mos("xmpm_n", "n", 2, 13, ["pb", "vss"], "ib", "vss"),
        mos("xmpc_n", "n", 1, 13, ["pc", "vss"], "ib", "vss"),
        mos("xmnc_n", "n", 0.42, 15, ["nc", "ncx1", "ncx2", "vss"], "nc", "vss"),
        mos("xmsinkc_p", "n", 2.5, 10, ["fp", "vss"], "cm", "vss"),
        mos("xmsinkc_n", "n", 2.5, 10, ["fn", "vss"], "cm", "vss"),
        mos("xmcs", "n", 2, 10, ["cs", "vss"], "cs", "vss"),
        mos("xmcm", "n", 2, 10, ["cm", "vss"], "cm", "vss"),
        mos("xmcn_p", "n", 4, 1, ["outp", "fp"], "nc", "vss"),
        mos("xmcn_n", "n", 4, 1, ["outn", "fn"], "nc", "vss"),
        mos("xmpd_ib", "n", 0.42, 0.15, ["ib", "vss"], "enb", "vss"),
        mos("xmpd_nc", "n", 0.42, 0.15, ["nc", "vss"], "enb", "vss"),
        mos("xmpd_cm", "n", 0.42, 0.15, ["cm", "vss"], "enb", "vss"),
        mos("xmpd_cs", "n", 0.42, 0.15, ["cs", "vss"], "enb", "vss"),
        mos("xmenb_n", "n", 0.42, 0.15, ["enb", "enb_n", "vss"], "en", "vss"),
        mos("xmrstb_n", "n", 0.42, 0.15, ["rstb", "rstb_n", "vss"], "rst", "vss"),
        mos("xmsw_pp_n", "n", 0.42, 0.15, ["cp", "inp"], "p1", "vss"),
        mos("xmsw_np_n", "n", 0.42, 0.15, ["cn", "inp"], "p2", "vss"),
        mos("xmsw_pn_n", "n", 0.42, 0.15, ["cp", "inn"], "p2", "vss"),
        mos("xmsw_nn_n", "n", 0.42, 0.15, ["cn", "inn"], "p1", "vss"),
        mos("xmsw_pz_n", "n", 0.42, 0.15, ["cp", "inn"], "pz", "vss"),
        mos("xmsw_nz_n", "n", 0.42, 0.15, ["cn", "inn"], "pz", "vss"),
    ],
    # ota tail, split around the input pair
    [
        mos("xmtail", "p", 2, 10, fingers("tail", "vdd", 12), "pb", "vdd"),
        input_pair(),
        mos("xmtail", "p", 2, 10, fingers("tail", "vdd", 12), "pb", "vdd"),
    ],
    # pmos mirrors, loads, cascodes, common-mode amplifier, feedback network, control and chopper
    [
        mos("xmpm_p", "p", 2, 10, ["pb", "vdd"], "pb", "vdd"),
        mos("xmnc_p", "p", 1, 10, ["nc", "vdd"], "pb", "vdd"),
        mos("xmpc_p", "p", 0.42, 15, ["pc", "pcx1", "pcx2", "pcx3", "vdd"], "pc", "vdd"),
        mos("xmld_p", "p", 2.5, 10, ["vdd", "ldp", "vdd"], "pb", "vdd"),
        mos("xmld_n", "p", 2.5, 10, ["vdd", "ldn", "vdd"], "pb", "vdd"),
        mos("xmcp_p", "p", 2, 1, ["outp", "ldp"], "pc", "vdd"),
        mos("xmcp_n", "p", 2, 1, ["outn", "ldn"], "pc", "vdd"),
        mos("xmct_a", "p", 2, 10, ["vdd", "cta", "vdd"], "pb", "vdd"),
        mos("xmct_b", "p", 2, 10, ["vdd", "ctb", "vdd"], "pb", "vdd"),
        mos("xmpd_pb", "p", 0.42, 0.15, ["pb", "vdd"], "en", "vdd"),
        mos("xmpd_pc", "p", 0.42, 0.15, ["pc", "vdd"], "en", "vdd"),
        mos("xmenb_p", "p", 0.42, 0.15, ["vdd", "enb_p", "enb"], "en", "vdd"),
        mos("xmrstb_p", "p", 0.42, 0.15, ["vdd", "rstb_p", "rstb"], "rst", "vdd"),
        mos("xmsw_pp_p", "p", 0.42, 0.15, ["cp", "inp"], "p1b", "vdd"),
        mos("xmsw_np_p", "p", 0.42, 0.15, ["cn", "inp"], "p2b", "vdd"),
        mos("xmsw_pn_p", "p", 0.42, 0.15, ["cp", "inn"], "p2b", "vdd"),
        mos("xmsw_nn_p", "p", 0.42, 0.15, ["cn", "inn"], "p1b", "vdd"),
        mos("xmsw_pz_p", "p", 0.42, 0.15, ["cp", "inn"], "pzb", "vdd"),
        mos("xmsw_nz_p", "p", 0.42, 0.15, ["cn", "inn"], "pzb", "vdd"),
        mos("xmc1", "p", 1, 8, ["cs", "cta"], "fbp", "cta", lvt=True),
        mos("xmc2", "p", 1, 8, ["cm", "cta"], "ib", "cta", lvt=True),
        mos("xmc3", "p", 1, 8, ["cs", "ctb"], "fbn", "ctb", lvt=True),
        mos("xmc4", "p", 1, 8, ["cm", "ctb"], "ib", "ctb", lvt=True),
        mos("xmpr_p1", "p", 0.42, 2, ["prp", "gp"], "prp", "gp"),
        mos("xmpr_p2", "p", 0.42, 2, ["prp", "fbn"], "prp", "fbn"),
        mos("xmrst_p", "p", 1, 0.35, ["fbn", "gp"], "rstb", "fbn", lvt=True),
        mos("xmpr_n1", "p", 0.42, 2, ["prn", "gn"], "prn", "gn"),
        mos("xmpr_n2", "p", 0.42, 2, ["prn", "fbp"], "prn", "fbp"),
        mos("xmrst_n", "p", 1, 0.35, ["fbp", "gn"], "rstb", "fbp", lvt=True),
    ],
]

PORTS = "vdd vss inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib fbp fbn".split()


class Tile:
    """One transistor drawn at (x0, y0), the lower left corner of its diffusion."""

    def __init__(self, device):
        self.device = device
        nf = len(device.gates)
        count = collections.Counter(device.gates)
        self.bar = max(count, key=lambda net: (count[net], -device.gates.index(net)))
        self.others = [net for net in dict.fromkeys(device.gates) if net != self.bar]
        self.length = nf * (SD + device.l) + SD
        # depth below the diffusion: poly bar, metal1 bars of the other gate nets, body tap
        self.bar_y = -1.025 if self.others else -0.375
        self.level_y = [-1.6 - 0.5 * k for k in range(len(self.others))]
        self.tap_y = (self.level_y[-1] if self.others else self.bar_y - 0.4) - 0.6
        self.depth = -self.tap_y + 0.45
        self.left = 1.55
        self.right = self.length + 0.4 + 0.5 * len(self.others) + 0.35

    def draw(self, chip, x0, y0):
        d = self.device
        w, l = d.w, d.l
        xe = x0 + self.length
        straps = []

        # diffusion, implants
        chip.rect(DIFF, x0, y0, xe, y0 + w)
        chip.rect(NSDM if d.kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, xe + 0.125, y0 + w + 0.125)
        if d.lvt:
            chip.rect(LVTN, x0 - 0.18, y0 - 0.18, xe + 0.18, y0 + w + 0.18)

        # source and drain stripes
        count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-9))
        first = y0 + (w - (count * 0.34 - 0.17)) / 2
        for i, net in enumerate(d.regions):
            xc = x0 + i * (SD + l) + SD / 2
            for k in range(count):
                chip.square(LICON, xc, first + 0.085 + 0.34 * k, 0.17)
            top = first + 0.34 * (count - 1)
            chip.rect(LI, xc - 0.085, first - 0.08, xc + 0.085, top + 0.17 + 0.08)
            chip.rect(MCON, xc - 0.085, top, xc + 0.085, top + 0.17)
            straps.append((net, xc, top - 0.06))

        # gates
        bar_y = y0 + self.bar_y
        bar_right = x0
        for i, net in enumerate(d.gates):
            gx0 = x0 + i * (SD + l) + SD
            gx1 = gx0 + l
            if net == self.bar:
                chip.rect(POLY, gx0, bar_y - 0.175, gx1, y0 + w + 0.13)
                bar_right = gx1
                continue
            assert l >= 0.27, "a finger with its own contact needs l >= 0.27"
            xc = (gx0 + gx1) / 2
            level = y0 + self.level_y[self.others.index(net)]
            chip.rect(POLY, gx0, y0 - 0.6, gx1, y0 + w + 0.13)
            chip.rect(LICON, xc - 0.085, y0 - 0.5, xc + 0.085, y0 - 0.33)
            chip.rect(NPC, xc - 0.185, y0 - 0.6, xc + 0.185, y0 - 0.23)
            chip.rect(LI, xc - 0.085, level - 0.085, xc + 0.085, y0 - 0.25)
            chip.square(MCON, xc, level, 0.17)
        chip.rect(POLY, x0 - 0.7, bar_y - 0.175, bar_right, bar_y + 0.175)
        chip.rect(POLY, x0 - 0.7, bar_y - 0.185, x0 - 0.33, bar_y + 0.185)
        chip.rect(NPC, x0 - 0.7, bar_y - 0.185, x0 - 0.33, bar_y + 0.185)
        chip.square(LICON, x0 - 0.515, bar_y, 0.17)
        chip.rect(LI, x0 - 0.6, bar_y - 0.17, x0 - 0.43, bar_y + 0.17)
        chip.square(MCON, x0 - 0.515, bar_y, 0.17)
        straps.append((self.bar, x0 - 0.515, bar_y - 0.145))

        # metal1 bars of the other gate nets, each with its strap right of the diffusion
        for k, net in enumerate(self.others):
            level = y0 + self.level_y[k]
            xs = [x0 + i * (SD + l) + SD + l / 2 for i, g in enumerate(d.gates) if g == net]
            strap_x = xe + 0.4 + 0.5 * k
            chip.rect(MET1, min(xs) - 0.145, level - 0.13, strap_x + 0.13, level + 0.13)
            straps.append((net, strap_x, level - 0.13))

        # body tap
        ty = y0 + self.tap_y
        tx0, tx1 = x0 - 1.3, xe
        chip.rect(TAP, tx0, ty - 0.205, tx1, ty + 0.205)
        chip.rect(PSDM if d.kind == "n" else NSDM, tx0 - 0.125, ty - 0.33, tx1 + 0.125, ty + 0.33)
        positions = [x0 - 1.11 + 1.0 * k for k in range(int((tx1 - 0.2 - (x0 - 1.11)) / 1.0) + 1)]
        for xc in positions:
            chip.square(LICON, xc, ty, 0.17)
        chip.rect(LI, positions[0] - 0.165, ty - 0.085, positions[-1] + 0.165, ty + 0.085)
        chip.square(MCON, x0 - 1.11, ty, 0.17)
        straps.append((d.body, x0 - 1.11, ty - 0.145))
        return straps


def place_rows(chip, rows, x_left, y_bottom, gap=0.8, well_gap=1.6):
    """Place each row of tiles, with a channel above it; returns the channels' straps and bases."""
    channels = []
    right = x_left
    y = y_bottom
    for devices in rows:
        tiles = [Tile(device) for device in devices]
        y0 = y + max(tile.depth for tile in tiles)
        top = y0 + max(tile.device.w for tile in tiles) + 0.5

        x = x_left
        straps = []
        wells = []
        previous = None
        for tile in tiles:
            well = tile.device.body if tile.device.kind == "p" else None
            if previous is not None:
                x += well_gap if well != previous else gap
            x0 = x + tile.left
            straps += tile.draw(chip, x0, y0)
            if well and wells and wells[-1][0] == well and previous == well:
                wells[-1][2] = x0 + tile.right
            elif well:
                wells.append([well, x, x0 + tile.right])
            x = x0 + tile.right
            previous = well
        right = max(right, x)

        for _, xa, xb in wells:
            chip.rect(NWELL, xa + 0.05, y + 0.05, xb, top - 0.2)

        nets = list(dict.fromkeys(net for net, _, _ in straps))
        channels.append((top, straps, nets))
        y = top + 0.4 + TRACK_PITCH * (len(nets) - 1) + 0.3 + 0.5
    return channels, right, y


def capacitor_array(chip, ax, ay):
    """44 MIM units in 4 x 11 with a ring of dummies; returns straps leaving downwards below the ring.

    A and B are Cin of the p and n sides, F and G the Cf units. Every row and column is mirror symmetric,
    so both sides share one centroid in x and lie within 0.05 rows of it in y.
    """
    plan = ["ABABABABABA",
            "BABABFBABAB",
            "ABABAGABABA",
            "BABABABABAB"]
    top_net = {"A": "gp", "F": "gp", "B": "gn", "G": "gn"}
    straps = []

    def corner(i, j):
        return ax + i * PITCH, ay + j * PITCH

    def via3_array(cx, cy, n):
        for a in range(n):
            for b in range(n):
                chip.square(VIA3, cx + 0.4 * (a - (n - 1) / 2), cy + 0.4 * (b - (n - 1) / 2), 0.2)

    def unit(i, j):
        ux, uy = corner(i, j)
        cx, cy = ux + UNIT / 2, uy + UNIT / 2
        chip.rect(CAPM, ux, uy, ux + UNIT, uy + UNIT)
        chip.rect(MET3, ux - 0.14, uy - 0.14, ux + UNIT + 0.14, uy + UNIT + 0.14)
        via3_array(cx, cy, 4)
        chip.rect(MET4, cx - 0.8, cy - 0.8, cx + 0.8, cy + 0.8)
        return ux, uy, cx, cy

    # dummy ring, plates joined in met3 and each top plate shorted to its own plate
    columns, rows = 13, 6
    ring = [(i, 0) for i in range(columns)] + [(columns - 1, j) for j in range(1, rows)] + \
           [(i, rows - 1) for i in range(columns - 2, -1, -1)] + [(0, j) for j in range(rows - 2, 0, -1)]
    for i, j in ring:
        ux, uy, cx, cy = unit(i, j)
        if j == 0:
            tab = (cx - 1.5, uy - 1.74, cx + 1.5, uy)
            via = (cx - 0.6, uy - 0.94)
        elif j == rows - 1:
            tab = (cx - 1.5, uy + UNIT, cx + 1.5, uy + UNIT + 1.74)
            via = (cx - 0.6, uy + UNIT + 0.94)
        elif i == 0:
            tab = (ux - 1.74, cy - 1.5, ux, cy + 1.5)
            via = (ux - 0.94, cy - 0.6)
        else:
            tab = (ux + UNIT, cy - 1.5, ux + UNIT + 1.74, cy + 1.5)
            via = (ux + UNIT + 0.94, cy - 0.6)
        chip.rect(MET3, *tab)
        via3_array(via[0], via[1], 2)
        chip.rect(MET4, min(cx - 0.8, via[0] - 0.465), min(cy - 0.8, via[1] - 0.465),
                  max(cx + 0.8, via[0] + 0.465), max(cy + 0.8, via[1] + 0.465))
    for (i, j), (k, m) in zip(ring, ring[1:] + ring[:1]):
        ux, uy = corner(min(i, k), min(j, m))
        if j == m:
            chip.rect(MET3, ux + UNIT, uy + UNIT / 2 - 1, ux + PITCH, uy + UNIT / 2 + 1)
        else:
            chip.rect(MET3, ux + UNIT / 2 - 1, uy + UNIT, ux + UNIT / 2 + 1, uy + PITCH)

    # lines in a gap keep 1.34 um from every capm they do not belong to
    near, far = (1.34, 1.84), (2.66, 3.16)
    gap_x = [ax + (c + 1) * PITCH - GAP for c in range(12)]     # gap left of active column c
    gap_y = [ay + (r + 1) * PITCH - GAP for r in range(5)]      # gap below active row r
    row_y = [ay + (r + 1) * PITCH for r in range(4)]
    exit_y = ay - 3.0

    # active units
    last_a = {}
    first_b = {}
    for r, line in enumerate(plan):
        for c, kind in enumerate(line):
            ux, uy, cx, cy = unit(c + 1, r + 1)
            if top_net[kind] == "gp":
                chip.rect(MET4, cx - 0.4, gap_y[r] + far[0], cx + 0.4, cy)
                last_a[r] = cx
            else:
                chip.rect(MET4, cx - 0.4, cy, cx + 0.4, gap_y[r + 1] + near[1])
                first_b.setdefault(r, cx)
            if kind == "A":
                chip.rect(MET3, ux + UNIT, cy - 1, gap_x[c + 1] + near[1], cy + 1)
            elif kind == "B":
                chip.rect(MET3, gap_x[c] + far[0], cy - 1, ux, cy + 1)
            elif kind == "F":
                chip.rect(MET3, cx - 0.5, gap_y[r] + 2.0, cx + 0.5, uy)
                chip.square(VIA2, cx, gap_y[r] + 2.25, 0.2)
                f_line = (cx, gap_y[r] + 2.25)
            else:
                chip.rect(MET3, cx - 0.5, uy + UNIT, cx + 0.5, gap_y[r + 1] + 2.5)
                chip.square(VIA2, cx, gap_y[r + 1] + 2.25, 0.2)
                g_line = (cx, gap_y[r + 1] + 2.25)

    left_x, right_x = gap_x[0], gap_x[11]

    # bottom plate lines: cp right of each column down to its bus, cn left of each column up to its bus
    for c in range(12):
        if c > 0:
            chip.rect(MET3, gap_x[c] + near[0], gap_y[0] + near[0], gap_x[c] + near[1], row_y[3] + UNIT + 0.14)
        if c < 11:
            low = gap_y[0] + 2.3 if c == 0 else row_y[0] - 1.0
            chip.rect(MET3, gap_x[c] + far[0], low, gap_x[c] + far[1], gap_y[4] + far[1])
    chip.rect(MET3, gap_x[1] + near[0], gap_y[0] + near[0], right_x + near[1], gap_y[0] + near[1])
    chip.rect(MET3, left_x + far[0], gap_y[4] + far[0], gap_x[10] + far[1], gap_y[4] + far[1])

    # top plate lines: gp below each row, gn above it, gathered in the side margins
    for r in range(4):
        chip.rect(MET4, left_x + near[0], gap_y[r] + far[0], last_a[r] + 0.4, gap_y[r] + far[1])
        chip.rect(MET4, first_b[r] - 0.4, gap_y[r + 1] + near[0], right_x + far[1], gap_y[r + 1] + near[1])
    chip.rect(MET4, left_x + near[0], exit_y + 0.8, left_x + near[1], gap_y[3] + far[1])
    chip.rect(MET4, right_x + far[0], exit_y + 0.8, right_x + far[1], gap_y[4] + near[1])

    # feedback units' bottom plates in metal2 along the row gaps, then down the margins
    chip.rect(MET2, left_x + 2.0, f_line[1] - 0.2, f_line[0] + 0.2, f_line[1] + 0.2)
    chip.rect(MET2, left_x + 2.0, exit_y - 0.2, left_x + 2.3, f_line[1] + 0.2)
    chip.rect(MET2, g_line[0] - 0.2, g_line[1] - 0.2, right_x + 2.3, g_line[1] + 0.2)
    chip.rect(MET2, right_x + 2.0, exit_y - 0.2, right_x + 2.3, g_line[1] + 0.2)
    straps += [("fbn", left_x + 2.15, exit_y), ("fbp", right_x + 2.15, exit_y)]

    # cn leaves from the left margin's line, cp from its bus under column 6
    cn_x = left_x + 2.91
    chip.square(VIA2, cn_x, gap_y[0] + 2.5, 0.2)
    chip.rect(MET2, cn_x - 0.15, exit_y - 0.2, cn_x + 0.15, gap_y[0] + 2.7)
    cp_x = ax + 6 * PITCH + UNIT / 2 + 2.5
    chip.square(VIA2, cp_x, gap_y[0] + 1.59, 0.2)
    chip.rect(MET2, cp_x - 0.15, exit_y - 0.2, cp_x + 0.15, gap_y[0] + 1.79)
    straps += [("cn", cn_x, exit_y), ("cp", cp_x, exit_y)]

    # gp and gn drop from metal4 to metal2 below the ring
    for net, x in (("gp", left_x + 1.59), ("gn", right_x + 2.91)):
        chip.square(VIA3, x, exit_y + 1.0, 0.2)
        chip.rect(MET3, x - 0.2, exit_y + 0.3, x + 0.2, exit_y + 1.2)
        chip.square(VIA2, x, exit_y + 0.5, 0.2)
        chip.rect(MET2, x - 0.15, exit_y - 0.2, x + 0.15, exit_y + 0.7)
        straps.append((net, x, exit_y))

    # the dummy ring to vss from the tab under dummy column 3
    vx = ax + 3 * PITCH + UNIT / 2 + 0.8
    chip.square(VIA2, vx, ay - 0.94, 0.2)
    chip.rect(MET2, vx - 0.15, exit_y - 0.2, vx + 0.15, ay - 0.74)
    straps.append(("vss", vx, exit_y))

    for net, x, y in straps:
        chip.square(VIA1, x, y, 0.15)
    return [(net, x, y + 0.16) for net, x, y in straps], ax + columns * PITCH - GAP, ay + rows * PITCH - GAP


def route(chip, channels, riser_x):
    """Straps to tracks in metal1, tracks in metal2, and a metal3 riser for each net in two channels."""
    used = collections.Counter(net for _, _, nets in channels for net in nets)
    risers = {net: riser_x + RISER_PITCH * k for k, net in enumerate(n for n in used if used[n] > 1)}
    spans = collections.defaultdict(list)
    labelled = set()

    for base, straps, nets in channels:
        tracks = {net: base + 0.4 + TRACK_PITCH * j for j, net in enumerate(nets)}
        for net, x, y in straps:
            tc = tracks[net]
            chip.rect(MET1, x - STRAP / 2, min(y, tc - 0.16), x + STRAP / 2, max(y, tc + 0.16))
            chip.square(VIA1, x, tc, 0.15)
        for net, tc in tracks.items():
            xs = [x for n, x, _ in straps if n == net]
            end = risers[net] + 0.2 if net in risers else max(xs) + 0.16
            chip.rect(MET2, min(xs) - 0.16, tc - TRACK / 2, end, tc + TRACK / 2)
            if net in risers:
                chip.square(VIA2, risers[net], tc, 0.2)
                spans[net].append(tc)
            if net in PORTS and net not in labelled:
                chip.label(net, end - 0.15, tc)
                labelled.add(net)

    for net, ys in spans.items():
        x = risers[net]
        chip.rect(MET3, x - RISER / 2, min(ys) - 0.2, x + RISER / 2, max(ys) + 0.2)
    missing = set(PORTS) - labelled
    assert not missing, f"ports with no track: {sorted(missing)}"
    return riser_x + RISER_PITCH * len(risers)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="file to write")
    path = parser.parse_args().gds

    chip = Layout("gopowersense_core")
    channels, right, y = place_rows(chip, ROWS, 0.0, 0.0)

    # channel of the capacitor array, then the array above it
    cap_nets = ["fbn", "fbp", "cn", "cp", "gp", "gn", "vss"]
    base = y
    ay = base + 0.4 + TRACK_PITCH * (len(cap_nets) - 1) + 0.3 + 1.0 + 3.0
    straps, cap_right, cap_top = capacitor_array(chip, 2.0, ay)
    assert {net for net, _, _ in straps} == set(cap_nets)
    channels.append((base, straps, cap_nets))

    route(chip, channels, max(right, cap_right) + 1.5)
    chip.layout.write(path)


if __name__ == "__main__":
    main()
