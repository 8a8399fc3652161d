# ----------------------------------------------------------------------------
# luatic_core.py  hand-placed gdstk layout of the Luatic core
# ----------------------------------------------------------------------------
# Every source and drain leaves downwards and every gate upwards, on metal 1,
# to a metal 2 track of its own net in the channel between rows. A net with
# more than one track, or one that reaches a capacitor, joins them on a
# vertical metal 3 trunk. Units are um.

import pathlib
import sys

import gdstk

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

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
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
LABEL = {MET2: (69, 5), MET3: (70, 5)}

# ---------------------------------------------------------------------------
# Rules used below
# ---------------------------------------------------------------------------

END       = 0.29    # diffusion beyond a gate at a contacted end (as in the schematic's ad)
GAP       = 0.30    # uncontacted diffusion between stacked gates
CONTACT   = 0.17    # licon and mcon
TO_GATE   = 0.055   # licon to gate
ENDCAP    = 0.13    # poly beyond diffusion
GATE_PAD  = 0.30    # poly contact above the diffusion, clear of p+ diffusion
TAP_H     = 0.41    # tap strip height
TAP_GAP   = 0.30    # tap strip to diffusion
PITCH     = 0.70    # metal 2 track pitch
STUB      = 0.26    # metal 1 stub width
TRUNK     = 0.40    # metal 3 trunk width
WELL_GAP  = 1.30    # n-well to n-well

# ---------------------------------------------------------------------------
# Capacitors: name, top plate, bottom plate, w (along x), l (along y)
# ---------------------------------------------------------------------------

UNIT = 11.18   # CA and CB units, 0.25 pF, square
CAPACITORS = {
    "CINT":  ("SUM",     "VTH",  14.14, 14.14),
    "CC":    ("VTHO",    "CASB", 9.5,   9.5),
    "CSA":   ("CSA",     "VSS",  7.07,  7.07),
    "CSB":   ("CSB",     "VSS",  7.07,  7.07),
    "CD":    ("STAGE1",  "VSS",  2.0,   2.0),
    "CRESA": ("STARVEA", "VSS",  4.0,   4.0),
    "CRESB": ("STARVEB", "VSS",  4.0,   4.0),
}

# ---------------------------------------------------------------------------
# Transistor rows, bottom to top
# ---------------------------------------------------------------------------
# A device is (type, w, l, diffusion nodes left to right, gates); a series
# stack shares its uncontacted inner diffusion. A number is a gap in um.


def comparator_nmos(side):
    ramp = "I" + side
    return [
        ("nfet", 0.42, 1,    ["VSS", "DIODE" + side],    ["DIODE" + side]),
        ("nfet", 0.42, 1,    ["STAGE1" + side, "VSS"],   ["DIODE" + side]),
        0.2,
        ("nfet_lvt", 0.42, 0.35, ["VSS", "STAGE2" + side], ["STAGE1" + side]),
        0.2,
        ("nfet", 0.42, 0.15, ["CMP" + side, "VSS"],      ["STAGE2" + side]),
        0.6,
        ("nfet", 0.42, 0.15, ["VSS", ramp],              ["RST" + side]),
        ("nfet", 0.42, 0.15, [ramp, "CS" + side],        ["SMP" + side]),
        ("nfet", 0.42, 0.15, ["CS" + side, "SUM"],       ["XFR" + side]),
        0.6,
        ("nfet", 4,    0.5,  ["DET" + side, "NS" + side], [ramp]),
        ("nfet", 4,    0.5,  ["NS" + side, "VSS"],       ["NS" + side]),
    ]


def finger(side, gate):
    drain = "STAGE1" + side if gate == "VTH" else "DIODE" + side
    return ("pfet_lvt", 1, 0.5, ["TAIL" + side, drain], [gate])


P1A = ("pfet_lvt", 10, 15, ["TAIL", "P1"],     ["SUM"])
P1B = ("pfet_lvt", 10, 15, ["P1", "MIRROR"],   ["SUM"])
P2A = ("pfet_lvt", 10, 15, ["TAIL", "P2"],     ["VREF"])
P2B = ("pfet_lvt", 10, 15, ["P2", "STAGE1"],   ["VREF"])
ON_TAIL = (P1A, P1B, P2A, P2B)   # the EA input pair, in n-wells of its own tied to TAIL

ROWS = [
    ("n", comparator_nmos("A") + [
        1.0,
        ("nfet", 0.42, 0.15, ["SUM", "VTH"],         ["ARM"]),
        ("nfet", 0.42, 1,    ["OVR", "OVM", "VSS"],  ["DETA", "DETB"]),
        1.0,
    ] + comparator_nmos("B") + [
        1.0,
        ("nfet", 0.5,  20,   ["VSS", "VCAS"],        ["VCAS"]),
    ]),
    ("n", [
        ("nfet", 2.5, 20, ["VSS", "NA3", "NA2", "NA1", "CASA"], ["MIRROR"] * 4),
        2.0,
        ("nfet_lvt", 5, 1, ["CASA", "MIRROR"], ["VCAS"]),
    ]),
    ("n", [
        ("nfet", 2.5, 20, ["VSS", "NB3", "NB2", "NB1", "CASB"], ["MIRROR"] * 4),
        2.0,
        ("nfet_lvt", 5, 1, ["CASB", "STAGE1"], ["VCAS"]),
        1.5,
        ("nfet", 0.5, 2, ["VSS", "VTHO"], ["STAGE1"]),
    ]),
    # Common-centroid quads, the comparator pairs as two 1/0.5 fingers each.
    # The EA's upper devices take the lower row, so that STAGE1 stays short.
    ("p", [finger("A", "IA"), finger("A", "VTH"), 4.0, finger("B", "IB"), finger("B", "VTH"), 44.9, P1B, P2B]),
    ("p", [finger("A", "VTH"), finger("A", "IA"), 4.0, finger("B", "VTH"), finger("B", "IB"), 44.9, P2A, P1A]),
    ("p", [
        ("pfet", 0.84, 0.35, ["STARVEA", "CMPA"], ["STAGE2A"]),
        ("pfet", 0.84, 0.35, ["STARVEB", "CMPB"], ["STAGE2B"]),
        ("pfet", 0.42, 1,    ["OVR", "VDD"],      ["DETA"]),
        ("pfet", 0.42, 1,    ["VDD", "OVR"],      ["DETB"]),
        2.0,
        ("pfet_lvt", 0.42, 20, ["VDD", "B1", "B2", "B3", "B4", "VCAS"], ["IBIAS"] * 5),
    ]),
    ("p", [
        ("pfet_lvt", 0.63, 20, ["VDD", "TM", "TAIL"],  ["IBIAS"] * 2),
        ("pfet_lvt", 0.875, 20, ["VDD", "VTHO"],       ["IBIAS"]),
        ("pfet_lvt", 0.42, 20, ["VDD", "PUA", "DETA"], ["IBIAS"] * 2),
        ("pfet_lvt", 0.42, 20, ["VDD", "PUB", "DETB"], ["IBIAS"] * 2),
    ]),
    ("p", [
        ("pfet_lvt", 0.875, 20, ["VDD", "TAILA"],   ["IBIAS"]),
        ("pfet_lvt", 0.875, 20, ["TAILA", "VDD"],   ["IBIAS"]),
        ("pfet_lvt", 0.875, 20, ["VDD", "STAGE2A"], ["IBIAS"]),
        ("pfet_lvt", 0.875, 20, ["VDD", "STARVEA"], ["IBIAS"]),
        ("pfet_lvt", 0.875, 20, ["VDD", "TAILB"],   ["IBIAS"]),
        ("pfet_lvt", 0.875, 20, ["TAILB", "VDD"],   ["IBIAS"]),
        ("pfet_lvt", 0.875, 20, ["VDD", "STAGE2B"], ["IBIAS"]),
        ("pfet_lvt", 0.875, 20, ["VDD", "STARVEB"], ["IBIAS"]),
    ]),
]

ROW_X = 2.0   # left end of the first device in every row

# Metal 2 tracks of each channel, bottom to top. Channel k lies under row k
# and holds the gates of row k - 1, then the sources and drains of row k.
CHANNELS = [
    "| VCAS VTH SUM VSS CSA CSB NSA IA NSB IB DETA DETB OVR DIODEA DIODEB STAGE1A STAGE1B STAGE2A STAGE2B CMPA CMPB",
    "ARM XFRA XFRB SMPA SMPB RSTA RSTB VCAS NSA IA NSB IB DETA DETB DIODEA DIODEB STAGE1A STAGE1B STAGE2A STAGE2B"
    " | VSS CASA MIRROR",
    "VCAS MIRROR | VTHO CASB VSS STAGE1",
    "VCAS MIRROR STAGE1 | STAGE1 VDD TAILA TAILB DIODEA DIODEB STAGE1A STAGE1B MIRROR P1 P2 TAIL",
    "IA VTH IB VREF SUM | VDD TAIL P1 P2 TAILA TAILB DIODEA DIODEB STAGE1A STAGE1B",
    "IA VTH IB SUM VREF | VDD VCAS STARVEA STARVEB OVR CMPA CMPB",
    "STAGE2A STAGE2B DETA DETB IBIAS | VDD TAIL VTHO DETA DETB",
    "IBIAS | VDD TAILA TAILB STAGE2A STAGE2B STARVEA STARVEB",
    "IBIAS |",
]

# Metal 3 trunks, x in um. Capacitor nets take theirs from the capacitor
# placement below; VSS also drops into each bottom plate. Each STAGE1
# trunk keeps about 2 um to its neighbours, and no two of a comparator's
# DIODE, STAGE1, STAGE2 and CMP trunks sit side by side. Charge on STAGE1
# sets the comparator delay, and the drawn coupling had nearly doubled it.
TRUNKS = {
    "VDD":     [1.6],
    "CMPA":    [2.5],
    "DETA":    [3.4],
    "STAGE2A": [5.4],
    "DIODEA":  [6.3],
    "TAILA":   [7.2],
    "STAGE1A": [9.1],
    "IA":      [11.0],
    "NSA":     [13.93],
    "DIODEB":  [14.83],
    "TAILB":   [15.73],
    "STAGE1B": [18.0],
    "CMPB":    [23.0],
    "STAGE2B": [29.0],
    "IB":      [30.5],
    "NSB":     [35.4],
    "OVR":     [36.5],
    "DETB":    [38.0],
    "TAIL":    [44.0],
    "P1":      [70.0],
    "P2":      [72.6],
    "VREF":    [76.0],
    "MIRROR":  [80.0],
    "VCAS":    [86.0],
    "STAGE1":  [88.6],
    "IBIAS":   [112.0],
}
GROUND = 91.4   # VSS trunk that joins the CA and CB plate to the plate of CD

PORTS = "VDD VSS VREF IA IB IBIAS ARM RSTA RSTB SMPA SMPB XFRA XFRB CMPA CMPB OVR VTHO VTH".split()


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

cell = gdstk.Cell("luatic_core")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def mos(x, top, w, l, nodes, gates):
    """One transistor or series stack with its diffusion top at y = top. Returns
    its right end and its terminals (net, x, y, 'down' or 'up')."""
    bottom = top - w
    terminals = []
    gate_x = []
    cursor = x + END
    for index, _ in enumerate(gates):
        gate_x.append(cursor + l / 2)
        cursor += l + (GAP if index < len(gates) - 1 else END)
    box(DIFF, x, bottom, cursor, top)

    # Source and drain contacts at the two ends. A wide device is contacted
    # along its lower end only, which keeps local interconnect off STAGE1 and
    # the other high-impedance nodes; the currents are nanoamps.
    for net, column in ((nodes[0], x + END - TO_GATE - CONTACT / 2), (nodes[-1], cursor - END + TO_GATE + CONTACT / 2)):
        count = max(1, int((w - 0.16 + 0.17) // 0.34))
        first = bottom + snap((w - (count * 0.34 - 0.17)) / 2)
        if count > 4:
            count, first = 4, bottom + 0.1
        for index in range(count):
            box(LICON, column - 0.085, first + index * 0.34, column + 0.085, first + index * 0.34 + CONTACT)
        box(LI, column - 0.085, bottom, column + 0.085, min(top, first + count * 0.34 - 0.17 + 0.08))
        box(MCON, column - 0.085, bottom, column + 0.085, bottom + CONTACT)
        box(MET1, column - STUB / 2, bottom, column + STUB / 2, bottom + 0.23)
        terminals.append((net, column, bottom + 0.23, "down"))

    # gates with a poly contact above the diffusion
    contact = top + GATE_PAD
    for net, center in zip(gates, gate_x):
        half = max(l, 0.27) / 2
        box(POLY, center - l / 2, bottom - ENDCAP, center + l / 2, contact)
        box(POLY, center - half, contact - 0.08, center + half, contact + CONTACT + 0.08)
        box(LICON, center - 0.085, contact, center + 0.085, contact + CONTACT)
        box(LI, center - 0.165, contact - 0.08, center + 0.165, contact + CONTACT + 0.08)
        box(MCON, center - 0.085, contact, center + 0.085, contact + CONTACT)
        box(MET1, center - STUB / 2, contact - 0.06, center + STUB / 2, contact + CONTACT + 0.06)
        terminals.append((net, center, contact - 0.06, "up"))
    return cursor, terminals


def tap_strip(x0, x1, y, net, kind):
    """Substrate or well tap under a row, contacted to metal 1 at both ends."""
    box(TAP, x0, y, x1, y + TAP_H)
    box(NSDM if kind == "p" else PSDM, x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_H + 0.15)
    middle = y + TAP_H / 2
    box(LI, x0 + 0.05, middle - 0.085, x1 - 0.05, middle + 0.085)
    position = x0 + 0.2
    while position < x1 - 0.8:
        box(LICON, position, middle - 0.085, position + CONTACT, middle + 0.085)
        position += 2.0
    box(LICON, x1 - 0.3, middle - 0.085, x1 - 0.13, middle + 0.085)
    terminals = []
    for end in (x0 + 0.3, x1 - 0.3):
        box(MCON, end - 0.085, middle - 0.085, end + 0.085, middle + 0.085)
        box(MET1, end - STUB / 2, middle - 0.145, end + STUB / 2, middle + 0.145)
        terminals.append((net, end, middle + 0.145, "down"))
    return terminals


def via1(x, y):
    square(VIA1, x, y, 0.15)


def via2(x, y):
    square(VIA2, x, y, 0.2)
    square(MET2, x, y, 0.37)


def via3(x, y):
    square(VIA3, x, y, 0.2)
    square(MET3, x, y, 0.4)
    square(MET4, x, y, 0.5)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def capacitor(x, y, w, l, edge):
    """A cap_mim_m3_1 with its lower left corner at (x, y), contacted by two via3
    near the given edge. Returns the centre of its metal 4 pad. Metal 4 over
    the plate is kept small because Magic counts it as wiring capacitance."""
    box(CAPM, x, y, x + w, y + l)
    px, py = {"top": (x + w / 2, y + l - 1.0), "bottom": (x + w / 2, y + 1.0),
              "left": (x + 1.0, y + l / 2), "right": (x + w - 1.0, y + l / 2)}[edge]
    along = edge in ("top", "bottom")
    for step in (-0.5, 0.5):
        square(VIA3, px + step * along, py + step * (not along), 0.2)
    box(MET4, px - (0.9 if along else 0.4), py - (0.4 if along else 0.9),
        px + (0.9 if along else 0.4), py + (0.4 if along else 0.9))
    return px, py


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def row(index, top):
    """Draw row index with its diffusion tops at y = top. Returns its terminals, its
    extent and the x span of the n-well on TAIL, if it holds one."""
    kind, items = ROWS[index]
    widest = max(item[1] for item in items if not isinstance(item, float))
    bottom = top - widest
    x = ROW_X
    terminals, lvt, isolated = [], [], []
    for item in items:
        if isinstance(item, float):
            x += item
            continue
        device, w, l, nodes, gates = item
        right, found = mos(x, top, w, l, nodes, gates)
        terminals += found
        if item in ON_TAIL:
            isolated += [x, right]
        if device.endswith("lvt"):
            if lvt and lvt[-1][1] >= x - 0.5:
                lvt[-1][1] = right
            else:
                lvt.append([x, right, w])
            lvt[-1][2] = max(lvt[-1][2], w)
        x = right + 0.4
    right = x - 0.4

    # implants, nitride cut and threshold adjust
    box(PSDM if kind == "p" else NSDM, ROW_X - 0.125, bottom - 0.15, right + 0.125, top + 0.125)
    box(NPC, ROW_X, top + 0.2, right, top + 0.57)
    for start, end, w in lvt:
        box(LVTN, start - 0.2, top - w - 0.2, end + 0.2, top + 0.2)

    # taps, split where the EA input pair sits in its own well
    tap = bottom - TAP_GAP - TAP_H
    if not isolated:
        terminals += tap_strip(ROW_X - 1.2, right + 1.2, tap, "VDD" if kind == "p" else "VSS", kind)
        return terminals, right + 1.2, tap, None
    start, end = min(isolated) - 1.2, max(isolated) + 1.2
    assert end >= right + 1.2, "the TAIL well must end its row"
    terminals += tap_strip(ROW_X - 1.2, start - 1.0 - WELL_GAP, tap, "VDD", kind)
    terminals += tap_strip(start, end, tap, "TAIL", kind)
    return terminals, end, tap, (start - 0.5, end + 0.5)


# ---------------------------------------------------------------------------
# Transistor area
# ---------------------------------------------------------------------------

FOOT = -1.0   # where metal 4 risers from the capacitors meet their trunks


def transistors():
    """Draw rows, stubs and tracks from y = 0 up. Returns {net: [(x0, x1, y) of each
    track]} and the lower edge of the n-well."""
    halves = [[half.split() for half in channel.split("|")] for channel in CHANNELS]
    tracks = {}
    stubs = []   # gate terminals waiting for the channel above
    wells = []
    y = 0.0
    top = None
    for index, (below, above) in enumerate(halves):
        names = below + above
        levels = {}
        for position, net in enumerate(names):
            levels[(position < len(below), net)] = y + 0.5 + PITCH * position
        # stubs of the row below, gates up
        for net, x, start, side in stubs:
            assert (True, net) in levels, f"channel {index} lacks a gate track for {net}"
            level = levels[(True, net)]
            box(MET1, x - STUB / 2, start, x + STUB / 2, level + 0.16)
            via1(x, level)
            tracks.setdefault((index, True, net), []).append(x)
        y += 0.3 + PITCH * len(names)
        if index == len(ROWS):
            break

        widest = max(item[1] for item in ROWS[index][1] if not isinstance(item, float))
        top = y + TAP_GAP + TAP_H + TAP_GAP + 0.3 + widest
        terminals, right, tap, isolated = row(index, top)
        if ROWS[index][0] == "p":
            wells.append((right, tap, top, isolated))
        stubs = []
        for net, x, start, side in terminals:
            if side == "up":
                stubs.append((net, x, start, side))
                continue
            assert (False, net) in levels, f"channel {index} lacks a source track for {net}"
            level = levels[(False, net)]
            box(MET1, x - STUB / 2, level - 0.16, x + STUB / 2, start)
            via1(x, level)
            tracks.setdefault((index, False, net), []).append(x)
        for key in levels:
            assert (index, *key) in tracks or key[0], f"channel {index}: {key[1]} has no stub"
        y = top + 0.8

    # n-wells
    # The EA input pair's wells ride on TAIL, so that a supply step does not
    # reach SUM through the pair's bodies. Each row of the pair has a well of
    # its own, because the well's junction capacitance on TAIL costs phase
    # margin. The VDD well steps around them.
    well = min(tap for _, tap, _, _ in wells) - 0.5
    pair = [(span, tap, top) for _, tap, top, span in wells if span]
    upper = min(tap for _, tap, _, span in wells if not span) - 0.5
    assert upper - max(top for *_, top in pair) - 0.5 >= WELL_GAP, "TAIL well too close to the rows above"
    box(NWELL, ROW_X - 1.7, upper, max(right for right, *_ in wells) + 0.5, max(top for _, _, top, _ in wells) + 0.5)
    box(NWELL, ROW_X - 1.7, well, min(span[0] for span, *_ in pair) - WELL_GAP, upper + 1.0)
    for (left, right), tap, top in pair:
        box(NWELL, left, tap - 0.5, right, top + 0.5)

    # every track, with the y it was given
    placed = {}
    y = 0.0
    for index, (below, above) in enumerate(halves):
        for position, net in enumerate(below + above):
            key = (index, position < len(below), net)
            assert key in tracks, f"channel {index}: {net} has no stub"
            placed.setdefault(net, []).append((min(tracks[key]), max(tracks[key]), y + 0.5 + PITCH * position))
        y += 0.3 + PITCH * len(below + above)
        if index < len(ROWS):
            widest = max(item[1] for item in ROWS[index][1] if not isinstance(item, float))
            y += TAP_GAP + TAP_H + TAP_GAP + 0.3 + widest + 0.8
    return placed, well


# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

CAP_TOP = -8.0               # top edge of every capacitor
RAMP_LINES = {"IA": -4.9, "IB": -2.4}   # metal 2 from the CA and CB array to the ramp trunks
ORDER = [["CRESA", "CSA"], ["CSB", "CRESB"], ["CINT"], ["CC"]]   # plates left to right; CD sits by the EA


def capacitors():
    """Draw the capacitors under the transistor area. Returns the trunk x of each net they touch."""
    feet = {}          # top plate nets: riser x
    plates = []        # (net, x of the trunk into the plate, plate top)
    x = 0.0
    for group in ORDER:
        bottom_net = CAPACITORS[group[0]][1]
        left = x
        x += 2.5
        lowest = CAP_TOP
        for name in group:
            top_net, _, w, l = CAPACITORS[name]
            center, level = capacitor(x, CAP_TOP - l, w, l, "top")
            box(MET4, center - 0.4, level, center + 0.4, FOOT + 0.25)
            feet[top_net] = center
            lowest = min(lowest, CAP_TOP - l)
            x += w + 3.0
        x -= 2.0
        box(MET3, left, lowest - 1.0, x, CAP_TOP + 1.0)
        plates.append((bottom_net, left + 0.7, CAP_TOP + 1.0))
        x += 2.0

    # CA and CB, interdigitated in a 2 by 4 array with a ring of dummy units
    pitch = UNIT + 4.0
    left = x + 4.0
    bottom = CAP_TOP - 3 * pitch - UNIT
    pattern = ["DDDDDD", "DABABD", "DBABAD", "DDDDDD"]
    lines = {}
    for j, units in enumerate(pattern):
        for i, unit in enumerate(units):
            ux, uy = left + i * pitch, bottom + j * pitch
            if unit == "D":
                # dummy: top plate strapped down onto the VSS bottom plate, away from the array
                if j in (0, 3):
                    cx, cy = capacitor(ux, uy, UNIT, UNIT, "bottom" if j == 0 else "top")
                    edge = uy - 1.0 if j == 0 else uy + UNIT + 1.0
                    box(MET4, cx - 0.4, min(cy, edge), cx + 0.4, max(cy, edge))
                    via3(cx, edge)
                else:
                    cx, cy = capacitor(ux, uy, UNIT, UNIT, "left" if i == 0 else "right")
                    edge = ux - 1.0 if i == 0 else ux + UNIT + 1.0
                    box(MET4, min(cx, edge), cy - 0.4, max(cx, edge), cy + 0.4)
                    via3(edge, cy)
                continue
            # A units strap down and B units up, so that IA and IB each own two
            # lines of equal total length; the middle gap holds one of each.
            down = unit == "A"
            cx, cy = capacitor(ux, uy, UNIT, UNIT, "bottom" if down else "top")
            gap = uy - 2.0 if down else uy + UNIT + 2.0
            if j == 1 and not down:
                gap -= 0.75
            if j == 2 and down:
                gap += 0.75
            box(MET4, cx - 0.4, min(cy, gap), cx + 0.4, max(cy, gap))
            lines.setdefault((unit, gap), []).append(cx)
    # VSS plate: one strip per row of units and a bar at each side, leaving no
    # metal 3 under the IA and IB lines in the gaps
    right = left + 5 * pitch + UNIT
    for j in range(4):
        box(MET3, left - 1.5, bottom + j * pitch - (2.0 if j == 0 else 0.5),
            right + 1.5, bottom + j * pitch + UNIT + (2.0 if j == 3 else 0.5))
    for edge in (left - 1.5, right + 0.5):
        box(MET3, edge, bottom - 2.0, edge + 1.0, CAP_TOP + 2.0)
    plates.append(("VSS", GROUND, CAP_TOP + 2.0))

    # IA leaves on the left, IB on the right, each down to its metal 2 line
    exits = {"IA": left - 3.0, "IB": right + 3.0}
    for (unit, gap), xs in lines.items():
        net = "I" + unit
        box(MET4, min(xs + [exits[net]]) - 0.4, gap - 0.25, max(xs + [exits[net]]) + 0.4, gap + 0.25)
    for net, line in RAMP_LINES.items():
        gaps = [gap for (unit, gap) in lines if "I" + unit == net]
        box(MET4, exits[net] - 0.4, min(gaps) - 0.25, exits[net] + 0.4, line + 0.75)
        via3(exits[net], line + 0.5)
        box(MET3, exits[net] - 0.2, line - 0.2, exits[net] + 0.2, line + 0.7)
        via2(exits[net], line)
        box(MET2, min(TRUNKS["IA"] + TRUNKS["IB"]) - 0.2, line - 0.13, max(exits.values()) + 0.2, line + 0.13)
        via2(TRUNKS[net][0], line)
    return feet, plates


def compensation(stage1, ground, level):
    """CD beside the EA's STAGE1 trunk, centred on its last track, on a VSS trunk
    that rises into its plate. Returns the y of its STAGE1 via and of its plate bottom."""
    _, _, w, l = CAPACITORS["CD"]
    x0, y0 = ground - 0.7, level - 1.0 - l / 2
    box(MET3, x0, y0, x0 + w + 2.0, y0 + l + 2.0)
    pad, middle = capacitor(x0 + 1.0, y0 + 1.0, w, l, "left")
    box(MET4, stage1 - 0.4, middle - 0.4, pad, middle + 0.4)
    via3(stage1, middle)
    return middle, y0


# ---------------------------------------------------------------------------
# Trunks, ports and output
# ---------------------------------------------------------------------------

def main():
    placed, well = transistors()
    feet, plates = capacitors()

    # trunks as (x, lowest y, highest y); None runs to the net's last track
    trunks = {net: [(x, None, None) for x in xs] for net, xs in TRUNKS.items()}
    for net, x in feet.items():
        trunks.setdefault(net, []).append((x, FOOT, None))
        via3(x, FOOT)
    for net, x, top in plates:
        trunks.setdefault(net, []).append((x, top - 0.5, None))
    for net, line in RAMP_LINES.items():
        trunks[net] = [(trunks[net][0][0], line, None)]
    ground = plates[-1][1]
    middle, floor = compensation(TRUNKS["STAGE1"][0], ground, max(y for _, _, y in placed["STAGE1"]))
    assert floor + CAPACITORS["CD"][3] + 2.0 < well - 0.5, "CD reaches the n-well"
    trunks["STAGE1"] = [(TRUNKS["STAGE1"][0], None, middle)]
    trunks["VSS"] = [point for point in trunks["VSS"] if point[0] != ground] + [(ground, plates[-1][2] - 0.5, floor + 0.5)]
    every = sorted(x for points in trunks.values() for x, _, _ in points)
    assert all(b - a >= 0.8 for a, b in zip(every, every[1:])), "trunks closer than 0.8 um"

    for net, found in placed.items():
        assert len(found) == 1 or net in trunks, f"{net} has {len(found)} tracks and no trunk"
        xs = [x for x, _, _ in trunks.get(net, [])]
        for x0, x1, y in found:
            box(MET2, min([x0] + xs) - 0.2, y - 0.13, max([x1] + xs) + 0.2, y + 0.13)
            for x in xs:
                via2(x, y)
    for net, points in trunks.items():
        levels = [y for _, _, y in placed[net]]
        for x, low, high in points:
            low = min(levels) if low is None else min(low, min(levels))
            high = max(levels) if high is None else max(high, max(levels))
            box(MET3, x - TRUNK / 2, low - 0.2, x + TRUNK / 2, high + 0.2)

    for net in PORTS:
        if net in trunks:
            x = trunks[net][0][0]
            label(MET3, net, x, max(y for _, _, y in placed[net]))
        else:
            x0, _, y = placed[net][0]
            label(MET2, net, x0, y)

    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/luatic_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    xmin, ymin = cell.bounding_box()[0]
    xmax, ymax = cell.bounding_box()[1]
    print(f"{out}: {xmax - xmin:.2f} x {ymax - ymin:.2f} um")


if __name__ == "__main__":
    main()
