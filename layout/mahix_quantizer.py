# ==============================================================================
# mahix_quantizer.py  quantizer core layout, common-centroid MIM array
# ==============================================================================

import datetime
import sys
from pathlib import Path

import gdstk

OUTPUT = "build/gds/mahix_quantizer.gds"
TOP = "mahix_quantizer"

# ------------------------------------------------------------------------------
# SKY130 layers, drawing and label purposes
# ------------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
CAPM  = (89, 44)

LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ------------------------------------------------------------------------------
# Dimensions, um
# ------------------------------------------------------------------------------

SLOT     = 1.5     # device pitch along the row
CONTACT  = 0.41    # source and drain contact column from the gate centre
DROP     = 0.26    # met1 drop and met2 track width
TRACK    = 0.46    # met2 track pitch
UNIT     = 5.0     # MIM unit, capm side
EDGE     = 1.34    # unrelated met3 to capm, Magic's capm.11
WIRE3    = 0.3     # met3 bottom-plate wire width
PITCH3   = 0.7     # met3 bottom-plate wire pitch, clear of via2 pads
WIRE4    = 0.5     # met4 top-plate wire width
GAP_ROW  = 2.5     # capm to capm across a channel of two top-plate wires
GAP_AXIS = 1.6     # capm to capm across the axis
GAP_SIDE = 6.5     # capm to capm across four bottom-plate wires and two shields
GAP_EDGE = 6.1     # the same, with a top-plate trunk kept 1.5 um off the wires

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    rect(cell, MET2, x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    rect(cell, MET3, x - 0.165, y - 0.2, x + 0.165, y + 0.2)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET3, x, y, 0.5)
    square(cell, MET4, x, y, 0.5)


def mos(cell, x, width, length, nets):
    """One finger, diffusion from y = 0 up to width, gate contact above it.

    Returns the terminals as (net, x, y) with y the bottom of the met1 that
    must be carried up to the net's track.
    """
    half = length / 2
    rect(cell, DIFF, x - CONTACT - 0.145, 0, x + CONTACT + 0.145, width)

    pad = max(0.135, half)
    contact = width + 0.335
    rect(cell, POLY, x - half, -0.13, x + half, contact)
    rect(cell, POLY, x - pad, contact - 0.165, x + pad, contact + 0.165)
    square(cell, LICON, x, contact, 0.17)
    rect(cell, NPC, x - 0.185, contact - 0.185, x + 0.185, contact + 0.185)
    rect(cell, LI, x - 0.085, contact - 0.165, x + 0.085, contact + 0.165)
    square(cell, MCON, x, contact, 0.17)
    terminals = [(nets[1], x, contact - 0.145)]

    count = max(1, int((width - 0.29) / 0.34 + 1e-6) + 1)
    first = (width - (count - 1) * 0.34) / 2
    last = first + (count - 1) * 0.34
    for side, net in ((-1, nets[0]), (1, nets[2])):
        column = x + side * CONTACT
        for index in range(count):
            square(cell, LICON, column, first + index * 0.34, 0.17)
        rect(cell, LI, column - 0.085, first - 0.165, column + 0.085, last + 0.165)
        square(cell, MCON, column, last, 0.17)
        terminals.append((net, column, last - 0.145))
    return terminals


def tap(cell, x, net):
    rect(cell, TAP, x - 0.3, 0, x + 0.3, 0.6)
    square(cell, LICON, x, 0.3, 0.17)
    rect(cell, LI, x - 0.085, 0.135, x + 0.085, 0.465)
    square(cell, MCON, x, 0.3, 0.17)
    return [(net, x, 0.155)]


def mim(cell, x, y, dummy_side=None):
    """Unit with its capm corner at (x, y); a dummy shorts its plates on one side."""
    rect(cell, CAPM, x, y, x + UNIT, y + UNIT)
    rect(cell, MET3, x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)
    rect(cell, MET4, x, y, x + UNIT, y + UNIT)
    for row in range(11):
        for column in range(11):
            square(cell, VIA3, x + 0.5 + 0.4 * column, y + 0.5 + 0.4 * row, 0.2)
    if dummy_side is None:
        return
    centre = (x + UNIT / 2, y + UNIT / 2)
    reach = UNIT / 2 + 0.6
    dx, dy = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}[dummy_side]
    px, py = centre[0] + dx * (reach - 0.2), centre[1] + dy * (reach - 0.2)
    if dx:
        rect(cell, MET3, px - 0.3, py - 1, px + 0.3, py + 1)
        rect(cell, MET4, min(px, centre[0]) - 0.25, py - 0.5, max(px, centre[0]) + 0.25, py + 0.5)
    else:
        rect(cell, MET3, px - 1, py - 0.3, px + 1, py + 0.3)
        rect(cell, MET4, px - 0.5, min(py, centre[1]) - 0.25, px + 0.5, max(py, centre[1]) + 0.25)
    square(cell, VIA3, px, py, 0.2)


def bus(cell, y, pins, ends=(), text=None):
    """Met2 track at y with a met1 drop from every device pin below it."""
    xs = [x for x, _ in pins] + list(ends)
    rect(cell, MET2, min(xs) - 0.16, y - DROP / 2, max(xs) + 0.16, y + DROP / 2)
    for x, bottom in pins:
        rect(cell, MET1, x - DROP / 2, bottom, x + DROP / 2, y + 0.16)
        via1(cell, x, y)
    if text:
        label(cell, MET2, text, min(xs), y)


def riser(cell, x, top, y):
    """Met3 from the array down to a met2 track at y."""
    rect(cell, MET3, x - WIRE3 / 2, y - 0.2, x + WIRE3 / 2, top)
    via2(cell, x, y)


# ------------------------------------------------------------------------------
# Devices, as in the netlists: (kind, drain, gate, source, W, L)
# ------------------------------------------------------------------------------

def driver(inp, en, enb, wn=0.42, wp=0.84):
    pmos = [("p", enb, inp, "VDDA", wp, 0.15), ("p", en, enb, "VDDA", wp, 0.15)]
    nmos = [("n", enb, inp, "VSSA", wn, 0.15), ("n", en, enb, "VSSA", wn, 0.15)]
    return pmos, nmos


def tgate(a, b, en, enb, wn=0.84, wp=1.68):
    return ("n", a, en, b, wn, 0.15), ("p", a, enb, b, wp, 0.15)


def drivers(names):
    pmos, nmos = [], []
    for name in names:
        p, n = driver(name, name.lower() + "e", name.lower() + "b")
        pmos += p
        nmos += n
    return pmos, nmos


def switches(p):
    """Bit switches and the top-plate and plate-B switches of one side."""
    top, cdb, vin, aout, summ = (("topp", "cdbp", "VINP", "AOUTP", "SUMP") if p else
                                 ("topn", "cdbn", "VINN", "AOUTN", "SUMN"))
    plate = "bp" if p else "bn"
    high, low = ("VREFP", "VREFN") if p else ("VREFN", "VREFP")
    bits = []
    for bit in (2, 1, 0):
        bits += [tgate(f"{plate}{bit}", vin, "sampe", "sampb", 1.68, 3.36),
                 tgate(f"{plate}{bit}", high, f"qp{bit}e", f"qp{bit}b"),
                 tgate(f"{plate}{bit}", low, f"qn{bit}e", f"qn{bit}b")]
    centre = [tgate(cdb, "VCM", "cdvcme", "cdvcmb", 1.68, 3.36),
              tgate(cdb, summ, "cdvge", "cdvgb", 1.68, 3.36),
              tgate(top, cdb, "cdrste", "cdrstb", 0.42, 0.84),
              tgate(top, aout, "topene", "topenb", 1.26, 2.52)]
    return ([n for n, _ in bits], [p_ for _, p_ in bits],
            [n for n, _ in centre], [p_ for _, p_ in centre])


# comparator, symmetric pairs mirrored about the tail switch
TAIL = ("n", "tail", "strobee", "VSSA", 0.42, 0.5)   # XM3
COMPARATOR_NMOS = [
    ("n", "setb", "outp", "VSSA", 0.42, 0.15),     # XM22
    ("n", "outp", "dip", "VSSA", 1.0, 0.3),        # XM11
    ("n", "outp", "outn", "VSSA", 0.5, 0.3),       # XM9
    ("n", "dip", "topp", "tail", 4.0, 0.5),        # XM1
    TAIL,
    ("n", "din", "topn", "tail", 4.0, 0.5),        # XM2
    ("n", "outn", "outp", "VSSA", 0.5, 0.3),       # XM10
    ("n", "outn", "din", "VSSA", 1.0, 0.3),        # XM12
    ("n", "resetb", "outn", "VSSA", 0.42, 0.15),   # XM24
]
LATCH_NMOS_LEFT = [
    ("n", "o1", "setb", "VSSA", 0.84, 0.15),       # XM16
    ("n", "CMP", "qb", "o1", 0.84, 0.15),          # XM15
]
LATCH_NMOS_RIGHT = [
    ("n", "qb", "CMP", "qb1", 0.84, 0.15),         # XM19
    ("n", "qb1", "resetb", "VSSA", 0.84, 0.15),    # XM20
]
COMPARATOR_PMOS_LEFT = [
    ("p", "CMP", "setb", "VDDA", 1.0, 0.15),       # XM13
    ("p", "CMP", "qb", "VDDA", 1.0, 0.15),         # XM14
    ("p", "setb", "outp", "VDDA", 1.0, 0.15),      # XM21
    ("p", "mid", "clkb", "VDDA", 0.42, 0.5),       # XM6
    ("p", "outp", "outn", "mid", 1.0, 0.15),       # XM7
    ("p", "dip", "strobee", "VDDA", 0.84, 0.15),   # XM4
]
COMPARATOR_PMOS_RIGHT = [
    ("p", "din", "strobee", "VDDA", 0.84, 0.15),   # XM5
    ("p", "outn", "outp", "mid", 1.0, 0.15),       # XM8
    ("p", "tail", "strobee", "VDDA", 0.42, 0.15),  # XM25
    ("p", "resetb", "outn", "VDDA", 1.0, 0.15),    # XM23
    ("p", "qb", "resetb", "VDDA", 1.0, 0.15),      # XM17
    ("p", "qb", "CMP", "VDDA", 1.0, 0.15),         # XM18
    ("p", "clkb", "strobee", "VDDA", 1.0, 0.15),   # XMCP
]
CLOCK_NMOS = [("n", "clkb", "strobee", "VSSA", 0.5, 0.15)]  # XMCN

# ------------------------------------------------------------------------------
# Device row, P side on the left, N side mirrored on the right
# ------------------------------------------------------------------------------

def sections():
    """(kind, devices, taps counted from the right end) from left to right.

    Drivers whose lines reach only the top-plate and plate-B switches sit
    near the comparator: a long line slowed the top-plate switch edges and
    tripled the Va gain error of the residue. Their NMOS and PMOS face each
    other across a section edge, so that their input tracks stay clear of the
    switches. Taps are counted from the axis side, and a tap (None) stands
    opposite each clock-inverter device, so that both halves keep mirrored
    slots.
    """
    outer_left = drivers(["SAMP", "QP2", "QP1", "QP0"])
    inner_left = drivers(["TOPEN", "CDVG"])
    inner_right = drivers(["CDVCM", "STROBE"])
    outer_right = drivers(["QN2", "QN1", "QN0", "CDRST"])
    p_bits_n, p_bits_p, p_centre_n, p_centre_p = switches(True)
    n_bits_n, n_bits_p, n_centre_n, n_centre_p = switches(False)
    return [
        ("p", outer_left[0], True),
        ("n", outer_left[1] + p_bits_n, True),
        ("p", p_bits_p[::-1] + p_centre_p + [None] + COMPARATOR_PMOS_LEFT + inner_left[0],
         True),
        ("n", [None] + inner_left[1] + [None] + p_centre_n + LATCH_NMOS_LEFT, True),
        ("n", COMPARATOR_NMOS, False),
        ("n", LATCH_NMOS_RIGHT + n_centre_n[::-1] + [None] + inner_right[1] + CLOCK_NMOS,
         False),
        ("p", inner_right[0] + COMPARATOR_PMOS_RIGHT + n_centre_p[::-1] + n_bits_p, False),
        ("n", n_bits_n[::-1] + outer_right[1][::-1], False),
        ("p", outer_right[0][::-1], False),
    ]


def place_row(cell):
    """Draws the row centred on the comparator tail and returns every pin by net.

    A tap stands at each section's end and between every twelve devices, which
    keeps every diffusion within Magic's 15 um latch-up distance.
    """
    plan, x = [], 0.0
    for kind, devices, from_right in sections():
        slots = []
        for index, device in enumerate(devices[::-1] if from_right else devices):
            if index % 12 == 0:
                slots.append(None)
            slots.append(device)
        slots.append(None)
        plan.append((kind, x, slots[::-1] if from_right else slots))
        x += SLOT * (len(slots) + 1)
    axis = next(start + SLOT * slots.index(TAIL) for _, start, slots in plan if TAIL in slots)

    pins = {}
    for kind, start, slots in plan:
        start -= axis
        supply = "VSSA" if kind == "n" else "VDDA"
        tap_implant, implant = (PSDM, NSDM) if kind == "n" else (NSDM, PSDM)
        top = max(slot[4] for slot in slots if slot)
        found, run = [], []
        for index, slot in enumerate(slots + [None]):
            x = start + SLOT * index
            if slot:
                # right of the axis, source and drain swap sides as in a mirror
                nets = slot[1:4] if x < 0 else slot[3:0:-1]
                found.append(mos(cell, x, slot[4], slot[5], nets))
                run.append(x)
                continue
            if run:
                rect(cell, implant, run[0] - 0.68, -0.125, run[-1] + 0.68, top + 0.125)
                run = []
            if index < len(slots):
                found.append(tap(cell, x, supply))
                rect(cell, tap_implant, x - 0.425, -0.125, x + 0.425, 0.725)
        for net, px, py in (pin for group in found for pin in group):
            pins.setdefault(net, []).append((px, py))
        if kind == "p":
            last = start + SLOT * (len(slots) - 1)
            rect(cell, NWELL, start - 0.5, -0.2, last + 0.5, top + 0.2)
    return pins


# ------------------------------------------------------------------------------
# MIM array, 4 x 4 active units inside a ring of dummies
# ------------------------------------------------------------------------------

# (row, column) from the bottom left; P where row + column is even, N mirrored
UNITS = {
    (0, 0): "bp2", (3, 3): "bp2", (1, 3): "bp2", (2, 0): "bp2",
    (0, 2): "bp1", (3, 1): "bp1", (1, 1): "cdbp", (2, 2): "bp0",
    (0, 3): "bn2", (3, 0): "bn2", (1, 0): "bn2", (2, 3): "bn2",
    (0, 1): "bn1", (3, 2): "bn1", (1, 2): "cdbn", (2, 1): "bn0",
}


def array_sites():
    """Capm corners of the six columns and six rows of sites, axis at x = 0."""
    xs = [0.0]
    for gap in (GAP_EDGE, GAP_SIDE, GAP_AXIS, GAP_SIDE, GAP_EDGE):
        xs.append(xs[-1] + UNIT + gap)
    width = xs[-1] + UNIT
    xs = [value - width / 2 for value in xs]
    ys = [index * (UNIT + GAP_ROW) for index in range(6)]
    return xs, ys


def place_array(cell, y0):
    """Draws the array from y0 up; returns met3 risers and top-plate trunks."""
    xs, ys = array_sites()
    ys = [y0 + y for y in ys]
    risers, trunks = {}, {}

    # dummy ring, plates shorted on the outer side
    for i in range(6):
        for j in range(6):
            if 0 < i < 5 and 0 < j < 5:
                continue
            side = "down" if i == 0 else "up" if i == 5 else "left" if j == 0 else "right"
            mim(cell, xs[j], ys[i], side)
    for i in range(5):
        for j in (0, 5):
            rect(cell, MET3, xs[j] - 0.14, ys[i] + UNIT, xs[j] + UNIT + 0.14, ys[i + 1])
    for j in range(5):
        rect(cell, MET3, xs[j] + UNIT, ys[5] - 0.14, xs[j + 1], ys[5] + UNIT + 0.14)
    for j in (1, 2, 3):
        rect(cell, MET4, xs[j] + UNIT - 0.1, ys[0] + 2, xs[j + 1] + 0.1, ys[0] + 3)
    for j in (0, 2, 3, 5):
        risers.setdefault("VSSA", []).append((xs[j] + UNIT / 2, ys[0] - 0.6))

    # Active units, bottom plates out sideways to a wire each, stepped by row.
    # Plate B floats from the hold until it joins the summing node, while the
    # bottom plates beside it step from their code to VIN. A neighbour of the
    # other side couples a signal-dependent charge into the returned residue,
    # so the plate-B riser runs between two VCM shields.
    for column in range(4):
        slot = 0
        for row in range(4):
            net = UNITS[row, column]
            x, y = xs[column + 1], ys[row + 1]
            mim(cell, x, y)
            mid = y + UNIT / 2
            shielded = net in ("cdbp", "cdbn")
            slot += shielded

            def position(step):
                if column < 2:
                    return x - EDGE - WIRE3 / 2 - PITCH3 * step
                return x + UNIT + EDGE + WIRE3 / 2 + PITCH3 * step

            wire = position(slot)
            if column < 2:
                rect(cell, MET3, wire - WIRE3 / 2, mid - 0.15, x, mid + 0.15)
            else:
                rect(cell, MET3, x + UNIT, mid - 0.15, wire + WIRE3 / 2, mid + 0.15)
            risers.setdefault(net, []).append((wire, mid + 0.15))
            if shielded:
                risers.setdefault("VCM", []).append((position(slot - 1), mid - 0.6))
                risers.setdefault("VCM", []).append((position(slot + 1), mid + 0.15))
                slot += 1
            slot += 1

    # Top plates: a P wire above every row and an N wire below it, so each unit
    # has the P wire on its top edge and the N wire on its bottom edge, and
    # the two sides see the same plate-to-wire coupling.
    trunk_p = xs[0] + UNIT + 0.6
    trunk_n = xs[5] - 0.6
    wire_p = [ys[i] - GAP_ROW + 0.8 for i in range(2, 6)]
    wire_n = [ys[i] - 0.8 for i in range(1, 5)]
    for y in wire_p:
        rect(cell, MET4, trunk_p - 0.2, y - WIRE4 / 2, xs[4] + UNIT, y + WIRE4 / 2)
    for y in wire_n:
        rect(cell, MET4, xs[1], y - WIRE4 / 2, trunk_n + 0.2, y + WIRE4 / 2)
    for row, column in UNITS:
        cx = xs[column + 1] + UNIT / 2
        cy = ys[row + 1] + UNIT / 2
        y = wire_p[row] if (row + column) % 2 == 0 else wire_n[row]
        rect(cell, MET4, cx - WIRE4 / 2, min(cy, y), cx + WIRE4 / 2, max(cy, y))
    trunks["topp"] = (trunk_p, wire_p[-1] + WIRE4 / 2)
    trunks["topn"] = (trunk_n, wire_p[-1] + WIRE4 / 2)
    return risers, trunks

# ------------------------------------------------------------------------------
# Channel, one met2 track a net; mirrored nets share a track
# ------------------------------------------------------------------------------

TRACKS = [
    # Inner driver inputs lowest, under the top-plate and plate-B tracks: each
    # lies on one side only, and a crossing would couple one side alone.
    ("TOPEN", "CDVCM"), ("CDVG", "STROBE"),
    ("topene",), ("topenb",), ("cdvge",), ("cdvgb",), ("cdvcme",), ("cdvcmb",), ("strobee",),
    ("VSSA",), ("topp", "topn"), ("VCM",), ("cdbp", "cdbn"), ("VDDA",),

    # comparator nodes between static tracks
    ("dip", "din"), ("VREFP",), ("outp",), ("VINP", "VINN"), ("outn",), ("VREFN",),
    ("tail",), ("AOUTP", "AOUTN"), ("mid",), ("SUMP", "SUMN"), ("setb", "resetb"), ("qb",),
    ("o1", "qb1"), ("CMP",), ("clkb",), ("strobeb",),

    ("bp0",), ("bn0",), ("bp1",), ("bn1",), ("bp2",), ("bn2",),
    ("sampe",), ("sampb",), ("qp2e",), ("qp2b",), ("qp1e",), ("qp1b",), ("qp0e",), ("qp0b",),
    ("qn2e",), ("qn2b",), ("qn1e",), ("qn1b",), ("qn0e",), ("qn0b",), ("cdrste",), ("cdrstb",),
    ("SAMP", "QN2"), ("QP2", "QN1"), ("QP1", "QN0"), ("QP0", "CDRST"),
]

PORTS = ["VINP", "VINN", "VREFP", "VREFN", "VCM", "AOUTP", "AOUTN", "SUMP", "SUMN",
         "CMP", "SAMP", "TOPEN", "CDVG", "CDVCM", "CDRST", "QP2", "QP1", "QP0",
         "QN2", "QN1", "QN0", "STROBE", "VDDA", "VSSA"]
PROBES = ["topp", "topn", "cdbp", "cdbn"]
MIRRORED = ["topene", "topenb", "cdvge", "cdvgb", "cdvcme", "cdvcmb", "strobee", "clkb"]

CHANNEL = 5.2      # first track above the device row
ARRAY_GAP = 3.0    # last track to the dummy row's shorting tabs


def build(path):
    library = gdstk.Library(TOP)
    cell = library.new_cell(TOP)

    pins = place_row(cell)
    track_y = {net: CHANNEL + TRACK * index
               for index, nets in enumerate(TRACKS) for net in nets}
    if set(track_y) != set(pins):
        raise ValueError(f"nets without a track or pins: {set(track_y) ^ set(pins)}")
    risers, trunks = place_array(cell, CHANNEL + TRACK * len(TRACKS) + ARRAY_GAP)
    ends = {net: [x for x, _ in risers.get(net, [])] for net in track_y}
    for net, (x, _) in trunks.items():
        ends[net].append(x)

    # A one-sided driver would leave its line crossing the drops of one side
    # only, and the plate-B drop it crosses takes a kick at the release that
    # the other side lacks, so these tracks run equally far either way.
    for net in MIRRORED:
        reach = max(abs(x) for x, _ in pins[net])
        ends[net] += [-reach, reach]

    # nets that share a track must stay apart
    for nets in TRACKS:
        spans = sorted((min(xs), max(xs)) for xs in
                       ([x for x, _ in pins[net]] + ends[net] for net in nets))
        for (_, right), (left, _) in zip(spans, spans[1:]):
            if left - right < 1.0:
                raise ValueError(f"{' and '.join(nets)} overlap on their track")

    # tracks, drops and risers
    for net, y in track_y.items():
        bus(cell, y, pins[net], ends[net], net if net in PORTS + PROBES else None)
        for x, top in risers.get(net, []):
            riser(cell, x, top, y)
        if net in trunks:
            x, top = trunks[net]
            rect(cell, MET4, x - 0.2, y - 0.25, x + 0.2, top)
            via2(cell, x, y)
            via3(cell, x, y)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # The header holds the time of writing. A fixed one keeps rebuilt GDS files
    # equal byte for byte, which the record stamps compare.
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))
    return library


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
