# ----------------------------------------------------------------------------
# core.py   Drawn core: rf_gm, lo_quad and if_amp from kit PCells
# ----------------------------------------------------------------------------
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds"

# ----------------------------------------------------------------------------
# Device sizes, as in cells/*.spice
# ----------------------------------------------------------------------------
RT_W, RT_L       = "6u", "0.95u"     # 50 ohm RF and LO terminations
RE_W, RE_L       = "2u", "4.5u"      # rf_gm degeneration, 600 ohm
RTAIL_W, RTAIL_L = "20u", "3.6u"     # rf_gm tail, 48 ohm
TAIL_W, TAIL_NG  = "21u", 4          # if_amp tail sinks, four
SINK_W, SINK_NG  = "75u", 15         # if_amp follower sinks
BLEED_W, BLEED_NG = "175u", 5        # if_amp bleed, four a side
BLEED_W_FINGER   = "%gu" % (float(BLEED_W[:-1]) / BLEED_NG)   # one finger, for the well taps
HV_L             = "1u"
RC_W, RC_L       = "4u", "5u"        # if_amp collector loads
RFC_W, RFC_L     = "8u", "3.9u"      # if_amp follower collector resistor
RFB_W, RFB_L     = "6u", "10.8u"     # if_amp RF and RB
CFC_W, CFC_L     = "20u", "20u"      # if_amp follower decoupling
CX_W, CX_L       = "22.3u", "22.3u"  # if_amp input filter, two crossed
FOLLOWER_NX      = 2

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT = {"Cont": (0.16, 0.20), "Via1": (0.19, 0.29), "Via2": (0.19, 0.29),
       "Via3": (0.19, 0.29), "Via4": (0.19, 0.29)}
ENCLOSE = 0.05

# npn13G2 (Nx=1) pins, from the PCell origin
NPN_PITCH = 6.7                          # pSD rings abut
NPN_C     = (-0.925, 1.01, 0.925, 1.25)  # Metal1
NPN_B     = (-0.975, -1.26, 0.975, -1.02)
NPN_E     = (-0.925, -0.785, 0.925, 0.77)  # Metal2
NPN_RING  = (-3.15, -3.13, 3.15, -2.63)    # bottom side of the substrate tie


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Block:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.variants = {}

    def layer(self, name, purpose=0):
        number, _ = LAYER[name]
        return self.layout.layer(number, purpose)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, name, x1, y1, x2, y2):
        """Fill a region with as many cuts as fit, centred."""
        size, space = CUT[name]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(name, x, y, x + size, y + size)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Cuts and landing pads from one metal to another over a region."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.cuts("Via%d" % (level + 1), x1 + ENCLOSE, y1 + ENCLOSE,
                      x2 - ENCLOSE, y2 - ENCLOSE)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)

    def label(self, metal, text, x1, y1, x2, y2):
        number, _ = LAYER[metal]
        self.top.shapes(self.layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(number, 25)).insert(
            pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def net_name(self, metal, text, x, y):
        """Text alone, no pin shape: names an inner net for probes."""
        number, _ = LAYER[metal]
        self.top.shapes(self.layout.layer(number, 25)).insert(
            pya.DText(text, pya.DTrans(x, y)))

    def device(self, pcell, params, x, y, rotation=0, mirror=False):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("no PCell %s" % pcell)
            self.variants[key] = cell
        cell = self.variants[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(),
                                           pya.DTrans(rotation, mirror, x, y)))

    def save(self):
        os.makedirs(OUT, exist_ok=True)
        path = os.path.join(OUT, self.name + ".gds")
        self.layout.write(path)
        box = self.top.dbbox()
        print("%s: %.1f x %.1f um, %s" % (self.name, box.width(), box.height(), path))


def npn(block, x, y, nx=1, side=1):
    block.device("npn13G2", {"Nx": nx}, x, y, mirror=(side < 0))


def ring_contacts(block, x, y, side=1):
    """Contacts on the emitter-side edge of an HBT's substrate tie."""
    x1, y1, x2, y2 = NPN_RING
    block.cuts("Cont", x + x1 + 0.1, y + side * (y1 + 0.1), x + x2 - 0.1, y + side * (y2 - 0.1))


def um(value):
    return float(value[:-1])


def rppd(block, w, l, x, y):
    """Resistor with its body from (x, y); returns its two Metal1 heads."""
    block.device("rppd", {"w": w, "l": l}, x, y)
    width, length = um(w), um(l)
    return ((x + 0.02, y - 0.43, x + width - 0.02, y - 0.13),
            (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43))


def tie_dummy(block, x, y, rail_y, side=1):
    """Dummy HBT with collector, base and emitter on the substrate rail."""
    block.box("Metal1", x - 2.3, y + side * NPN_C[1], x, y + side * NPN_C[3])
    block.box("Metal1", x - 2.3, y + side * NPN_B[1], x, y + side * NPN_B[3])
    block.box("Metal1", x - 2.3, rail_y, x - 2.0, y + side * NPN_C[3])
    block.box("Metal1", x - 0.2, y + side * NPN_B[3], x + 0.2, y + side * (NPN_E[1] + 0.1))


# ----------------------------------------------------------------------------
# HBT strips
# ----------------------------------------------------------------------------
# A row with side -1 is mirrored about its centre line: collectors face
# down and bases and emitters up.
BUS_W   = 0.6
RAIL    = (-3.01, -2.75)              # Metal1 on the ring contacts
COLUMNS = 18                          # 16 devices and a dummy at each end
CENTRES = [(i - (COLUMNS - 1) / 2) * NPN_PITCH for i in range(COLUMNS)]
TERM_X  = NPN_PITCH + 0.6              # terminations beyond the dummies
SPAN    = (CENTRES[0] - TERM_X - 3.5, CENTRES[-1] + TERM_X + 3.5)
DEVICES = (CENTRES[1] - 1.2, CENTRES[-2] + 1.2)   # straps of the outer devices


def bus(block, net, y, label=True, x1=SPAN[0], x2=SPAN[1]):
    block.box("Metal3", x1, y - BUS_W / 2, x2, y + BUS_W / 2)
    if label:
        block.label("Metal3", net, x1, y - BUS_W / 2, x1 + 1.0, y + BUS_W / 2)


def hbt(block, x, y, collector_y, base_y, side=1):
    """One HBT with its collector and base straps to Metal3 buses."""
    npn(block, x, y, side=side)
    ring_contacts(block, x, y, side)
    block.box("Metal2", x - 0.55, y + side * 1.03, x + 0.55, collector_y + side * BUS_W / 2)
    block.cuts("Via1", x - 0.5, y + side * 1.035, x + 0.5, y + side * 1.225)
    block.via("Metal2", "Metal3", x - 0.55, collector_y - BUS_W / 2, x + 0.55, collector_y + BUS_W / 2)
    block.box("Metal2", x - 0.8, base_y - side * BUS_W / 2, x - 0.42, y - side * 1.03)
    block.cuts("Via1", x - 0.705, y - side * 1.235, x - 0.515, y - side * 1.045)
    block.via("Metal2", "Metal3", x - 0.8, base_y - BUS_W / 2, x - 0.42, base_y + BUS_W / 2)


def emitter_strap(block, x, y, end, side=1):
    block.box("Metal2", x + 0.42, end, x + 0.8, y + side * NPN_E[1])


def row_ends(block, y, bottom, side=1):
    """Dummies at both ends, substrate rail, and its drops to a lower rail."""
    for x in (CENTRES[0], CENTRES[-1]):
        npn(block, x, y, side=side)
        ring_contacts(block, x, y, side)
        tie_dummy(block, x, y, y + side * RAIL[0], side)
        block.box("Metal1", x - 3.1, bottom, x - 2.1, y + side * RAIL[1])
    block.box("Metal1", CENTRES[0] - 3.1, y + side * RAIL[0], CENTRES[-1] + 3.1, y + side * RAIL[1])


def termination(block, x, flip, y, signal_y, bias_y):
    """50 ohm resistor from a signal bus to a bias bus, drawn below both."""
    width = um(RT_W)
    low, high = rppd(block, RT_W, RT_L, x - width / 2, y)
    near = x + flip * (width / 2 - 1.0)
    far = x - flip * (width / 2 - 1.0)
    block.box("Metal2", near - 0.5, min(high[1], signal_y - BUS_W / 2),
              near + 0.5, max(high[3], signal_y + BUS_W / 2))
    block.cuts("Via1", near - 0.45, high[1] + 0.055, near + 0.45, high[3] - 0.055)
    block.via("Metal2", "Metal3", near - 0.5, signal_y - BUS_W / 2, near + 0.5, signal_y + BUS_W / 2)
    block.box("Metal2", far - 0.5, min(low[1], bias_y - BUS_W / 2),
              far + 0.5, max(low[3], bias_y + BUS_W / 2))
    block.cuts("Via1", far - 0.45, low[1] + 0.055, far + 0.45, low[3] - 0.055)
    block.via("Metal2", "Metal3", far - 0.5, bias_y - BUS_W / 2, far + 0.5, bias_y + BUS_W / 2)


# Metal4 risers join the base and emitter buses of the quad's two rows,
# four a net, mirrored about the centre, and two for VLO over the dummies.
# The INP risers run down to the edge that rf_gm abuts, where its OUTP stubs
# meet them; OUTN meets INN along the bus. The INN risers run on up to the
# top edge, so that both emitter nets cross every LO bus equally often and
# carry the same riser capacitance. Riser x is a column centre and an offset
# between the device straps.
RISER_W = 1.0
RISERS  = {"INP": ((3, -2.25), (7, -2.25)), "INN": ((3, 2.25), (7, 2.25)),
           "LOP": ((1, -2.25), (5, -2.25)), "LON": ((1, 2.25), (5, 2.25)),
           "VLO": ((0, 0.0),)}


def riser_x(net):
    left = [CENTRES[column] + offset for column, offset in RISERS[net]]
    return left + [-x for x in left]


def join_x():
    return riser_x("INP")


# ----------------------------------------------------------------------------
# rf_gm
# ----------------------------------------------------------------------------
# VBRF runs between RFP and RFN so that each RF bus has the same neighbour.
# OUTP and OUTN are 2 um apart to keep their coupling low. The OUTP collector
# straps go on under OUTN to the top edge, as long as the OUTN straps, because
# a capacitance difference between the Gm collectors lets the quad chop their
# swing at twice the LO into a ripple at the LO.
GM_ORDER = "PNNPPNNPPNNPPNNP"     # common centroid, both sides centred
GM_BUS   = {"OUTN": 5.4, "OUTP": 3.4, "RFP": -4.3, "VBRF": -5.5, "RFN": -6.7}
GM_TOP   = GM_BUS["OUTN"] + BUS_W / 2


def rf_gm():
    block = Block("rf_gm")
    for net, y in GM_BUS.items():
        if net.startswith("OUT"):
            bus(block, net, y, x1=DEVICES[0], x2=DEVICES[1])
        else:
            bus(block, net, y)

    # HBT row, each with its degeneration resistor below. The emitters are
    # named EP1..EP8 and EN1..EN8 as in the schematic, so that the start-up
    # and headroom testbenches can probe them on the extracted netlist.
    count = {"P": 0, "N": 0}
    for index, side in enumerate(GM_ORDER):
        x = CENTRES[index + 1]
        hbt(block, x, 0, GM_BUS["OUT" + side], GM_BUS["RF" + side])
        if side == "P":
            block.box("Metal2", x - 0.55, GM_BUS["OUTP"], x + 0.55, GM_TOP)   # strap to OUTN length
        low, high = rppd(block, RE_W, RE_L, x - 1.0, -12.0)
        emitter_strap(block, x, 0, high[1])
        count[side] += 1
        block.net_name("Metal2", "E%s%d" % (side, count[side]), x + 0.61, (high[1] + NPN_E[1]) / 2)
        block.cuts("Via1", x + 0.515, high[1] + 0.055, x + 0.705, high[3] - 0.055)
        block.box("Metal1", low[0], -13.9, low[2], low[3])

    # Tail bus and resistor
    block.box("Metal1", CENTRES[1] - 1.0, -13.9, CENTRES[-2] + 1.0, -13.4)
    low, high = rppd(block, RTAIL_W, RTAIL_L, -um(RTAIL_W) / 2, -13.9 - 0.43 - um(RTAIL_L))
    block.box("Metal1", high[0], high[1], high[2], -13.4)

    # Substrate rails, the lower one on the tail resistor's ground end
    row_ends(block, 0, low[1])
    block.box("Metal1", CENTRES[0] - 3.1, low[1], CENTRES[-1] + 3.1, low[3])
    block.label("Metal1", "VSS", CENTRES[0] - 3.1, low[1], CENTRES[0] - 2.1, low[3])

    # 50 ohm terminations, mirrored at the row ends
    termination(block, CENTRES[0] - TERM_X, -1, -9.0, GM_BUS["RFP"], GM_BUS["VBRF"])
    termination(block, CENTRES[-1] + TERM_X, 1, -9.0, GM_BUS["RFN"], GM_BUS["VBRF"])

    # Collector joins up to the top edge
    for x in join_x():
        block.via("Metal3", "Metal4", x - RISER_W / 2, GM_BUS["OUTP"] - BUS_W / 2,
                  x + RISER_W / 2, GM_BUS["OUTP"] + BUS_W / 2)
        block.box("Metal4", x - RISER_W / 2, GM_BUS["OUTP"] - BUS_W / 2, x + RISER_W / 2, GM_TOP)

    block.save()


# ----------------------------------------------------------------------------
# lo_quad
# ----------------------------------------------------------------------------
# Device per column, two rows. Each row is mirror-symmetric, so every device
# has its centroid at the centre of the array. Both rows of a column share
# one collector net, so the upper row is mirrored and the two rows meet on one
# pair of collector buses between them. Base and emitter buses lie outside,
# INP, LOP, VLO, LON, INN from the lower row and INN, LOP, VLO, LON, INP from
# the upper one. Each emitter bus is inner in one row and outer in the other,
# and lies next to LOP in one row and next to LON in the other, so that the
# LO couples into INP and INN alike from both LO sides. An emitter bus that
# lies beside one LO side only picks up the LO, and the quad chops it into a
# ripple at twice the LO. VLO lies between LOP and LON in both rows. LON is
# the outer LO bus in both rows and carries about 7 fF more than LOP, which
# does not reach the IF.
QUAD_ROWS  = ["3456654334566543", "5634436556344365"]
QUAD_NETS  = {"3": ("OUTP", "LOP", "INP"), "4": ("OUTN", "LON", "INP"),
              "5": ("OUTP", "LON", "INN"), "6": ("OUTN", "LOP", "INN")}
QUAD_OUTER = [{"INP": 4.3, "LOP": 5.7, "VLO": 7.1, "LON": 8.5, "INN": 9.9},
              {"INN": 4.3, "LOP": 5.7, "VLO": 7.1, "LON": 8.5, "INP": 9.9}]
QUAD_STRIP = 8.0                       # rows with their pSD edges abutting
QUAD_OUT   = {"OUTP": 3.0, "OUTN": 5.0}    # from the lower row, 2 um apart
QUAD_SHIFT = QUAD_OUTER[0]["INN"] + BUS_W / 2  # cell starts at y = 0


def lo_quad():
    block = Block("lo_quad")
    rows = [(QUAD_SHIFT, 1), (QUAD_SHIFT + QUAD_STRIP, -1)]
    level = {net: [y - side * outer.get(net, 0) for (y, side), outer in zip(rows, QUAD_OUTER)]
             for net in QUAD_OUTER[0]}
    level.update({net: [QUAD_SHIFT + offset] * 2 for net, offset in QUAD_OUT.items()})

    # Buses, the X pair on to the edge that if_amp abuts
    for net, offset in QUAD_OUT.items():
        bus(block, net, QUAD_SHIFT + offset, x1=DEVICES[0], x2=SPAN[1])
    for net in ("INP", "INN"):
        for row, y in enumerate(level[net]):
            bus(block, net, y, label=(row == 0), x1=DEVICES[0], x2=DEVICES[1])
    for net in ("LOP", "LON"):
        for row, y in enumerate(level[net]):
            bus(block, net, y, label=(row == 0))
    for row, y in enumerate(level["VLO"]):
        bus(block, "VLO", y, label=(row == 0))

    # HBT rows
    for row, (y, side) in enumerate(rows):
        for index, device in enumerate(QUAD_ROWS[row]):
            x = CENTRES[index + 1]
            collector, base, emitter = QUAD_NETS[device]
            hbt(block, x, y, level[collector][row], level[base][row], side)
            emitter_y = level[emitter][row]
            emitter_strap(block, x, y, emitter_y - side * BUS_W / 2, side)
            block.via("Metal2", "Metal3", x + 0.42, emitter_y - BUS_W / 2, x + 0.8, emitter_y + BUS_W / 2)
        row_ends(block, y, rows[0][0] + RAIL[0], side)
    block.label("Metal1", "VSS", CENTRES[0] - 3.1, rows[0][0] + RAIL[0], CENTRES[0] - 2.1, rows[0][0] + RAIL[1])

    # Risers between the rows
    for net in RISERS:
        lower, upper = level[net]
        for x in riser_x(net):
            for y in (lower, upper):
                block.via("Metal3", "Metal4", x - RISER_W / 2, y - BUS_W / 2, x + RISER_W / 2, y + BUS_W / 2)
            bottom = BUS_W / 2 if net == "INP" else lower
            top = level["INP"][1] if net == "INN" else upper
            block.box("Metal4", x - RISER_W / 2, bottom - BUS_W / 2, x + RISER_W / 2, top + BUS_W / 2)

    # LO terminations
    y = rows[0][0]
    termination(block, CENTRES[0] - TERM_X, -1, y - 1.0, level["LOP"][0], level["VLO"][0])
    termination(block, CENTRES[-1] + TERM_X, 1, y - 1.0, level["LON"][0], level["VLO"][0])

    block.save()


# ----------------------------------------------------------------------------
# if_amp helpers
# ----------------------------------------------------------------------------
def resistor(block, w, l, x, y, low_net_y, high_net_y, low_x, high_x):
    """Vertical rppd centred on x, each head strapped on Metal2 to a bus."""
    low, high = rppd(block, w, l, x - um(w) / 2, y)
    for head, bus_y, strap in ((low, low_net_y, low_x), (high, high_net_y, high_x)):
        block.box("Metal2", strap - 0.5, min(head[1], bus_y - BUS_W / 2),
                  strap + 0.5, max(head[3], bus_y + BUS_W / 2))
        block.cuts("Via1", strap - 0.45, head[1] + 0.055, strap + 0.45, head[3] - 0.055)
        block.via("Metal2", "Metal3", strap - 0.5, bus_y - BUS_W / 2, strap + 0.5, bus_y + BUS_W / 2)


class Mos:
    """hv MOS with a gate bar on one side, a source comb on the other and a
    Metal2 drain bar across the middle."""

    def __init__(self, block, pcell, w, ng, x, y, gate_top):
        block.device(pcell, {"w": w, "l": HV_L, "ng": str(ng)}, x, y)
        length = um(HV_L)
        pitch = length + 0.38
        self.finger = um(w) / ng
        self.stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.gates = [x + 0.34 + length / 2 + k * pitch for k in range(ng)]
        self.right = x + ng * pitch + 0.3
        top = y + self.finger
        left, right = self.gates[0] - length / 2, self.gates[-1] + length / 2

        # gate bar
        if gate_top:
            poly, cont, metal = (top + 0.1, top + 0.48), (top + 0.24, top + 0.40), (top + 0.19, top + 0.45)
        else:
            poly, cont, metal = (y - 0.48, y - 0.1), (y - 0.40, y - 0.24), (y - 0.45, y - 0.19)
        block.box("GatPoly", left, poly[0], right, poly[1])
        for gate in self.gates:
            block.box("Cont", gate - 0.08, cont[0], gate + 0.08, cont[1])
        block.box("Metal1", left, metal[0], right, metal[1])
        self.gate_metal = metal

        # source comb on the far side
        if gate_top:
            comb = (y - 0.8, y - 0.5)
            reach = (y - 0.8, y)
        else:
            comb = (top + 0.5, top + 0.8)
            reach = (top, top + 0.8)
        for stripe in self.stripes[0::2]:
            block.box("Metal1", stripe - 0.08, reach[0], stripe + 0.08, reach[1])
        block.box("Metal1", self.stripes[0] - 0.08, comb[0], self.stripes[-1] + 0.08, comb[1])
        self.comb = comb

        # drain bar
        middle = y + self.finger / 2
        self.drain_y = middle
        drains = self.stripes[1::2]
        for stripe in drains:
            block.box("Metal1", stripe - 0.145, middle - 0.2, stripe + 0.145, middle + 0.2)
            block.box("Via1", stripe - 0.095, middle - 0.095, stripe + 0.095, middle + 0.095)
        block.box("Metal2", drains[0] - 0.2, middle - 0.25, drains[-1] + 0.2, middle + 0.25)
        self.drains = drains

    def drain_to(self, block, bus_y, count=1, avoid=()):
        free = [x for x in self.drains if all(abs(x - a) > 1.0 for a in avoid)]
        picks = [free[round(i * (len(free) - 1) / max(1, count - 1))] for i in range(count)]
        for stripe in picks:
            block.box("Metal2", stripe - 0.2, min(self.drain_y - 0.25, bus_y - BUS_W / 2),
                      stripe + 0.2, max(self.drain_y + 0.25, bus_y + BUS_W / 2))
            block.via("Metal2", "Metal3", stripe - 0.2, bus_y - BUS_W / 2, stripe + 0.2, bus_y + BUS_W / 2)

    def gate_to(self, block, bus_y):
        gate = self.gates[0]
        low, high = self.gate_metal
        block.cuts("Via1", gate - 0.095, low + 0.035, gate + 0.095, high - 0.035)
        block.box("Metal2", gate - 0.19, min(low, bus_y - BUS_W / 2), gate + 0.19, max(high, bus_y + BUS_W / 2))
        block.via("Metal2", "Metal3", gate - 0.19, bus_y - BUS_W / 2, gate + 0.19, bus_y + BUS_W / 2)


def riser(block, x, y1, y2, width=RISER_W):
    """Metal4 from one Metal3 bus to another."""
    for y in (y1, y2):
        block.via("Metal3", "Metal4", x - width / 2, y - BUS_W / 2, x + width / 2, y + BUS_W / 2)
    block.box("Metal4", x - width / 2, min(y1, y2) - BUS_W / 2, x + width / 2, max(y1, y2) + BUS_W / 2)


def mim_top_to(block, x1, x2, y1, y2, island_x, bus_y):
    """TopMetal1 from a MIM top plate to a Metal5 island over a Metal3 bus."""
    block.box("TopMetal1", x1, y1, x2, y2)
    block.via("Metal3", "Metal5", island_x - 0.6, bus_y - BUS_W / 2, island_x + 0.6, bus_y + BUS_W / 2)
    block.box("Metal5", island_x - 0.6, bus_y - 0.5, island_x + 0.6, bus_y + 0.5)
    block.box("TopVia1", island_x - 0.21, bus_y - 0.21, island_x + 0.21, bus_y + 0.21)


# ----------------------------------------------------------------------------
# if_amp
# ----------------------------------------------------------------------------
# Rows from the bottom: hv NMOS tail and sinks, bus group S1, the pair
# (A drives CN, B drives CP), followers and collector loads, bus group S3,
# RF and RB, bus group S4, hv PMOS bleed. INP and INN sit at the heights of
# lo_quad's OUTP and OUTN buses and run on to the edge where the two cells
# abut. In S4, INP and INN lie on either side of a track that holds FBN on
# the left and FBP on the right, each only as long as its RF needs. The
# input filter lies over the bleed row, its bottom plates strapped down to
# S4 on Metal5 and its top plates on TopMetal1.
AMP_ORDER   = "ABBAABBAABBAABBA"
AMP_NMOS    = [("OUTN", SINK_W, SINK_NG), ("TAIL", TAIL_W, TAIL_NG), ("TAIL", TAIL_W, TAIL_NG),
               ("TAIL", TAIL_W, TAIL_NG), ("TAIL", TAIL_W, TAIL_NG), ("OUTP", SINK_W, SINK_NG)]
AMP_BLEED   = "NPPNNPPN"          # INP and INN sides, common centroid
AMP_PAIR_Y  = 19.0
AMP_S1      = {"INN": -4.3, "INP": -6.3, "TAIL": -8.3, "VBT": -9.5, "OUTN": -10.7, "OUTP": -11.9}
AMP_S2      = {"CN": 4.4, "CP": 7.4}
AMP_FOLLOW  = 9.5                 # follower row above the pair
AMP_S3      = {"FC": 13.9, "VCC": 14.9}
AMP_RFB_Y   = 16.8
AMP_S4      = {"VCC": 29.4, "INP": 30.8, "FBN": 32.2, "FBP": 32.2, "INN": 33.6, "VBP": 35.0}
AMP_BLEED_Y = 37.0
AMP_BLEED_X = 35.5                # half width of the bleed row
AMP_FB_X    = (8.0, 12.5)         # FBN and FBP, mirrored
AMP_CX_Y    = 39.0                # input filter plates, over the bleed row
AMP_CX_X    = (5.0, 6.7, 20.0)    # inner plate edge, bottom strap, top island
AMP_INP_RISERS = [6, 11]
AMP_INN_RISERS = [7, 10]
AMP_VCC_RISERS = [1, 16]


def if_amp():
    block = Block("if_amp")
    pair = AMP_PAIR_Y
    level = {}
    for group, base in ((AMP_S1, pair), (AMP_S2, pair), (AMP_S3, pair), (AMP_S4, pair)):
        for net, offset in group.items():
            y = base + offset
            named = net not in ("TAIL", "CN", "CP", "FC") and not (group is AMP_S3 and net == "VCC")
            named = named and not (group is AMP_S4 and net in ("INP", "INN"))
            if group is AMP_S1 and net in ("INP", "INN"):
                bus(block, net, y, label=named, x2=DEVICES[1])
            elif group is AMP_S4 and net in ("INP", "INN", "VBP"):
                bus(block, net, y, label=named, x1=-AMP_BLEED_X, x2=AMP_BLEED_X)
            elif net == "FBN":
                bus(block, net, y, x1=-AMP_FB_X[1], x2=-AMP_FB_X[0])
            elif net == "FBP":
                bus(block, net, y, x1=AMP_FB_X[0], x2=AMP_FB_X[1])
            else:
                bus(block, net, y, label=named, x1=DEVICES[0], x2=DEVICES[1])
            level.setdefault(net, []).append(y)

    # NMOS tail and sinks, with the substrate rail and taps below
    x = -sum(1.38 * ng + 0.3 for _, _, ng in AMP_NMOS) / 2 - 0.75 * (len(AMP_NMOS) - 1)
    first = x
    for net, w, ng in AMP_NMOS:
        device = Mos(block, "nmosHV", w, ng, x, 0, gate_top=True)
        device.drain_to(block, pair + AMP_S1[net], count=3 if ng > 4 else 1)
        device.gate_to(block, pair + AMP_S1["VBT"])
        x = device.right + 1.5
    block.device("ptap1", {"w": "%.2fu" % (x - 1.5 - first), "l": "1u"}, first, -2.5)
    block.box("Metal1", CENTRES[0] - 3.1, -2.5, CENTRES[-1] + 3.1, -0.5)
    block.label("Metal1", "VSS", CENTRES[0] - 3.1, -2.5, CENTRES[0] - 2.1, -0.5)

    # Pair
    for index, side in enumerate(AMP_ORDER):
        x = CENTRES[index + 1]
        collector = "CN" if side == "A" else "CP"
        base = "INP" if side == "A" else "INN"
        hbt(block, x, pair, pair + AMP_S2[collector], pair + AMP_S1[base])
        emitter_strap(block, x, pair, pair + AMP_S1["TAIL"] - BUS_W / 2)
        tail = pair + AMP_S1["TAIL"]
        block.via("Metal2", "Metal3", x + 0.42, tail - BUS_W / 2, x + 0.8, tail + BUS_W / 2)
    row_ends(block, pair, -2.5)

    # Followers beside the outputs, collector loads between
    follow = pair + AMP_FOLLOW
    for column, base, output in ((4, "CN", "OUTN"), (12, "CP", "OUTP")):
        x = CENTRES[column] + NPN_PITCH / 2
        npn(block, x, follow, FOLLOWER_NX)
        block.box("Metal2", x - 0.8, pair + AMP_S2[base] - BUS_W / 2, x - 0.42, follow - 1.03)
        block.cuts("Via1", x - 0.705, follow - 1.235, x - 0.515, follow - 1.045)
        block.via("Metal2", "Metal3", x - 0.8, pair + AMP_S2[base] - BUS_W / 2, x - 0.42, pair + AMP_S2[base] + BUS_W / 2)
        fc = pair + AMP_S3["FC"]
        block.box("Metal2", x - 0.55, follow + 1.05, x + 2.4, fc + BUS_W / 2)
        block.cuts("Via1", x - 0.5, follow + 1.07, x + 2.35, follow + 1.41)
        block.via("Metal2", "Metal3", x - 0.55, fc - BUS_W / 2, x + 2.4, fc + BUS_W / 2)
        centre = x + 0.925
        block.via("Metal2", "Metal3", centre - 0.5, follow - 0.5, centre + 0.5, follow + 0.5)
        riser(block, centre, follow, pair + AMP_S1[output], width=1.0)
    for column, net in ((2, "CN"), (14, "CP")):
        x = CENTRES[column] + NPN_PITCH / 2
        resistor(block, RC_W, RC_L, x, pair + 6.8, pair + AMP_S2[net], pair + AMP_S3["VCC"], x - 1.0, x + 1.0)
    resistor(block, RFC_W, RFC_L, 0.0, pair + 7.6, pair + AMP_S3["VCC"], pair + AMP_S3["FC"], -3.0, 3.0)

    # RB and RF, mirrored about the centre
    straps = []
    for x, low_net, high_net in ((-16.75, "VCC", "INP"), (-6.7, "FBN", "INP"),
                                 (6.7, "FBP", "INN"), (16.75, "VCC", "INN")):
        low_y = pair + (AMP_S3["VCC"] if low_net == "VCC" else AMP_S4[low_net])
        outer = 2.0 if x > 0 else -2.0
        resistor(block, RFB_W, RFB_L, x, pair + AMP_RFB_Y, low_y, pair + AMP_S4[high_net], x + outer, x - outer)
        straps += [x - 2.0, x + 2.0]

    # Bleed PMOS, sources on a top rail with the well taps
    bleed = pair + AMP_BLEED_Y
    pitch = 9.0
    start = -pitch * (len(AMP_BLEED) - 1) / 2 - 3.6
    for index, side in enumerate(AMP_BLEED):
        device = Mos(block, "pmosHV", BLEED_W, BLEED_NG, start + index * pitch, bleed, gate_top=False)
        device.drain_to(block, pair + AMP_S4["INP" if side == "N" else "INN"], count=2, avoid=straps)
        device.gate_to(block, pair + AMP_S4["VBP"])
        comb = device.comb
        if index < len(AMP_BLEED) - 1:
            tap = device.right + 0.4
            block.device("ntap1", {"w": "1u", "l": BLEED_W_FINGER}, tap, bleed)
            block.box("Metal1", tap + 0.08, bleed + 1.0, tap + 0.92, comb[1])
    top = comb[1]
    right = start + (len(AMP_BLEED) - 1) * pitch + 7.2
    block.device("ntap1", {"w": "%.2fu" % (right - start), "l": "1u"}, start, top + 0.6)
    block.box("NWell", start - 0.62, bleed - 0.62, right + 0.62, top + 1.84)
    block.box("ThickGateOx", start - 0.62, bleed - 0.62, right + 0.62, bleed + um(BLEED_W_FINGER) + 0.62)
    block.box("Metal1", start, comb[0], right, top + 1.5)
    for x in (start + 1.0, right - 1.0):
        block.via("Metal1", "Metal4", x - 0.6, top + 0.6, x + 0.6, top + 1.5)
        block.box("Metal4", x - 0.6, pair + AMP_S4["VCC"] - BUS_W / 2, x + 0.6, top + 1.5)
        block.via("Metal3", "Metal4", x - 0.6, pair + AMP_S4["VCC"] - BUS_W / 2, x + 0.6, pair + AMP_S4["VCC"] + BUS_W / 2)

    # Risers between S1, S3 and S4
    for column in AMP_INP_RISERS:
        riser(block, CENTRES[column], pair + AMP_S1["INP"], pair + AMP_S4["INP"])
    for column in AMP_INN_RISERS:
        riser(block, CENTRES[column], pair + AMP_S1["INN"], pair + AMP_S4["INN"])
    for column in AMP_VCC_RISERS:
        riser(block, CENTRES[column], pair + AMP_S3["VCC"], pair + AMP_S4["VCC"])

    # Input filter over the bleed row, the left plate's bottom on INP and
    # the right plate's on INN
    w = um(CX_W)
    inner, strap, island = AMP_CX_X
    y1 = pair + AMP_CX_Y
    for side, bottom_net, top_net in ((-1, "INP", "INN"), (1, "INN", "INP")):
        x1 = inner if side > 0 else -inner - w
        block.device("cmim", {"w": CX_W, "l": CX_L}, x1, y1)
        bottom_y = pair + AMP_S4[bottom_net]
        block.via("Metal3", "Metal5", side * strap - 0.6, bottom_y - BUS_W / 2, side * strap + 0.6, bottom_y + BUS_W / 2)
        block.box("Metal5", side * strap - 0.6, bottom_y - BUS_W / 2, side * strap + 0.6, y1)
        top_y = pair + AMP_S4[top_net]
        mim_top_to(block, side * island - 1.0, side * island + 1.0, top_y - 1.0, y1 + 2.0, side * island, top_y)

    # Follower decoupling over the NMOS row, bottom plate on the VSS rail
    w, l = um(CFC_W), um(CFC_L)
    x1, y1 = 14.0, 0.8
    block.device("cmim", {"w": CFC_W, "l": CFC_L}, x1, y1)
    block.box("Metal5", x1 - 0.6, -2.5, x1 + 3.0, y1)
    block.via("Metal1", "Metal5", x1 - 0.5, -2.4, x1 + 2.9, -0.6)
    fc = pair + AMP_S3["FC"]
    mim_top_to(block, x1 + w - 3.0, x1 + w - 1.0, y1 + l - 1.0, fc + 1.0, x1 + w - 2.0, fc)

    block.save()


# ----------------------------------------------------------------------------
# Access lines
# ----------------------------------------------------------------------------
# Each pair runs straight from its two pins to its block, on Metal3 of the
# width of the reference line. The pair is spaced so that each line sees only
# the substrate, as its pi section assumes. The substrate tap sits well away
# from the lines. make line-caps extracts these cells.
LINE_W     = 10.0
LINE_SPACE = 20.0
LINES      = {"rf_line": (("RFP", "RFN"), 300.0),
              "lo_line": (("LOP", "LON"), 300.0),
              "if_line": (("IFP", "IFN"), 200.0)}


def access_line(name):
    block = Block(name)
    nets, length = LINES[name]
    for index, net in enumerate(nets):
        y = index * (LINE_W + LINE_SPACE)
        block.box("Metal3", 0, y, length, y + LINE_W)
        block.label("Metal3", net, 0, y, 1.0, y + LINE_W)

    tap_y = -LINE_SPACE - 1.0
    block.device("ptap1", {"w": "10u", "l": "1u"}, 0, tap_y)
    block.box("Metal1", 0, tap_y, 10.0, tap_y + 1.0)
    block.label("Metal1", "VSS", 0, tap_y, 10.0, tap_y + 1.0)
    block.save()


if __name__ == "__main__":
    rf_gm()
    lo_quad()
    if_amp()
    for name in LINES:
        access_line(name)
