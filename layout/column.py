#!/usr/bin/env python3
"""Switch column of one interleaved phase, drawn from layers with klayout.db.

Slice k spans the rungs Xk to Xk+2 and carries the rail pair (Xk, Xk+1) on its
bottom edge and (Xk+1, Xk+2) on its top edge, so the five slices stack rung to
rung on shared straps. Each slice sits in its own deep n-well tub, except the
substrate NMOS of slice 0. In a slice the NMOS row lies under a channel of met2
tracks and the PMOS row over it. NMOS terminals drop onto the lower half of the
channel and PMOS terminals onto the upper half. A net with both takes one track
where its drops can cross into the other half clear of other drops, and
otherwise a track in each half joined by a met3 link. A source on its own well
net goes straight to the tap strip.
"""

import argparse
import os
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# device rules in um
SD = 0.32           # source or drain length between gates
BAR = 0.16          # gate bar above the diffusion, clear of p+ for a contact over a gate
PAD = 0.33          # gate bar and contact pad height
GATE_X = -0.25      # gate pad centre, from the diffusion's near edge
GAP = 0.6           # between devices, for the gate contact beside a taller neighbour
GAP_VT = 0.9        # beside a device with a threshold implant
GAP_PAD = 1.2       # after a stack, whose last gate is contacted on its right
JUNCTION = 0.3      # uncontacted diffusion between two gates of a stack
TAP_SPACE = 0.3     # diffusion to body tap
TAP_H = 0.41

# channel and rails
PITCH = 0.5
WIRE = 0.14         # met1 and met2 between contacts and vias
STRAP_W = 1.0
STRAP_IN = 0.1      # inner strap edge from the slice edge
DNW_EDGE = 3.2      # deep n-well from the slice edge, half the tub spacing
RING_OUT, RING_IN = 0.4, 1.03
RISER_W = 0.4
STITCH = 4.0        # tap to strap stitch spacing

MODELS = {"n": ("n", None), "nlvt": ("n", "lvtn"), "p": ("p", None), "plvt": ("p", "lvtn"), "phvt": ("p", "hvtp")}


def snap(value):
    return round(value * 200) / 200


def nm(value):
    return int(round(value * 200)) * 5


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(nm(x), nm(y))))


def um_box(x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    return db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


# circuits, as in ip/gate_driver.sp and ip/nonoverlap.sp
# (name, model, drain, gate, source, body, w, l, nf), (name, "mim", top, bottom, side)
# or ALIGN, which starts the NMOS and PMOS rows again at one x

ALIGN = "align"


def nonoverlap(vdd, vss, ck, pn, pp):
    """Sections of the non-overlap generator, each one column of the rows."""
    def n(net):
        return {"VDD": vdd, "VSS": vss, "CK": ck, "PN": pn, "PP": pp}.get(net, "no_" + net)

    sections = {
        "arm": [
            ("xanbset", "n", "anb", "a1", "VSS", "VSS", 0.42, 0.15),
            ("xann", "nlvt", "an", "anb", "VSS", "VSS", 0.42, 0.15),
            ("xanbn", "n", "anb", "an", "VSS", "VSS", 0.42, 0.15),
            ("xanset", "phvt", "an", "CK", "VDD", "VDD", 0.42, 0.15),
            ("xanp", "phvt", "an", "anb", "VDD", "VDD", 0.42, 1),
            ("xanbp", "p", "anb", "an", "VDD", "VDD", 0.42, 1),
            ALIGN,
            ("xapbset1", "n", "apb", "CK", "apbs", "VSS", 0.42, 0.15),
            ("xapbset2", "n", "apbs", "an", "VSS", "VSS", 0.42, 0.15),
            ("xapn", "nlvt", "ap", "apb", "VSS", "VSS", 0.42, 0.15),
            ("xapbn", "n", "apb", "ap", "VSS", "VSS", 0.42, 0.15),
            ("xapset2", "phvt", "ap", "a1", "aps1", "VDD", 0.42, 0.15),
            ("xapset1", "phvt", "aps1", "anb", "VDD", "VDD", 0.42, 0.15),
            ("xapp", "phvt", "ap", "apb", "VDD", "VDD", 0.42, 1),
            ("xapbp", "p", "apb", "ap", "VDD", "VDD", 0.42, 1),
        ],
        "delay": [
            ("xd1n", "nlvt", "a1", "CK", "VSS", "VSS", 0.42, 0.15),
            ("xd1s", "plvt", "d1", "VSS", "VDD", "VDD", 0.42, 1.5),
            ("xd1p", "p", "a1", "CK", "d1", "VDD", 0.42, 0.15),
            ("xd1c", "p", "VDD", "a1", "VDD", "VDD", 0.84, 0.5),
            ALIGN,
            ("xd2n", "n", "a2", "a1", "VSS", "VSS", 0.42, 0.15),
            ("xd2s", "plvt", "d2", "VSS", "VDD", "VDD", 0.42, 2.5),
            ("xd2p", "p", "a2", "a1", "d2", "VDD", 0.42, 0.15),
            ("xd2c", "p", "VDD", "a2", "VDD", "VDD", 0.84, 0.5),
        ],
        "pn": [
            ("xpnbn3", "n", "pns2", "a2", "VSS", "VSS", 0.84, 0.15),
            ("xpnbn2", "n", "pns1", "CK", "pns2", "VSS", 0.84, 0.15),
            ("xpnbn1", "n", "pnb", "an", "pns1", "VSS", 0.84, 0.15),
            ("xpnbp1", "p", "pnb", "a2", "VDD", "VDD", 0.42, 0.15),
            ("xpnbp2", "p", "pnb", "CK", "VDD", "VDD", 0.42, 0.15),
            ("xpnbp3", "p", "pnb", "an", "VDD", "VDD", 0.42, 0.15),
            ALIGN,
            ("xpnn", "n", "PN", "pnb", "VSS", "VSS", 0.64, 0.15),
            ("xpnp", "p", "PN", "pnb", "VDD", "VDD", 1.26, 0.15),
        ],
        "pp": [
            ("xppn1", "n", "PP", "a1", "pps", "VSS", 1.68, 0.15),
            ("xppn2", "n", "pps", "ap", "VSS", "VSS", 1.68, 0.15),
            ("xppp1", "p", "PP", "a1", "VDD", "VDD", 1.26, 0.15),
            ("xppp2", "p", "PP", "ap", "VDD", "VDD", 0.42, 0.15),
        ],
    }

    def nets(row):
        if row == ALIGN:
            return row
        name, model, d, g, s, b, w, l = row
        return (name, model, n(d), n(g), n(s), n(b), w, l, 1)

    return {key: [nets(row) for row in rows] for key, rows in sections.items()}


def converter(vl, vm, vh, into):
    """ac-coupled converter of slices 1 to 4, from the slice below"""
    return [
        ("xcu", "mim", "q", into, 8),
        ("xqn", "n", "qb", "q", vl, vl, 0.64, 0.15, 1),
        ("xqp", "p", "qb", "q", vh, vh, 1.26, 0.15, 1),
        ALIGN,
        ("xkn1", "n", "q", "qb", "kn", vl, 1.26, 0.15, 1),
        ("xkn2", "n", "kn", vm, vl, vl, 1.26, 0.15, 1),
        ("xkp1", "p", "q", "qb", "kp", vh, 0.42, 0.15, 1),
        ("xkp2", "p", "kp", vm, vh, vh, 0.42, 0.15, 1),
        ALIGN,
    ]


def switches(vl, vh, parts):
    """Non-overlap sections with SLk after the PN driver and SHk+1 after the PP gate.

    The arming latches sit between the two gates that they enable, which keeps
    ap short: its high-threshold pull-ups take about 1 us to set it on a 0.86 V
    span at ss and 0 C.
    """
    return [
        *parts["delay"], ALIGN, *parts["pn"], ALIGN,
        ("xsl", "n", "FL", "pn", vl, vl, 2, 0.15, 1), ALIGN,
        *parts["arm"], ALIGN, *parts["pp"], ALIGN,
        ("xsh", "p", "FH", "pp", vh, vh, 4, 0.15, 2),
    ]


def slice0():
    tub = [
        ("xcu", "mim", "u", "CK", 11),
        ("xun", "nlvt", "ub", "u", "X1", "X1", 1.26, 0.15, 1),
        ("xkn", "n", "u", "ub", "X1", "X1", 0.42, 0.15, 1),
        ("xup", "plvt", "ub", "u", "X2", "X2", 0.42, 0.5, 1),
        ("xkp", "p", "u", "ub", "X2", "X2", 0.42, 0.15, 1),
        ALIGN,
        ("xyp", "plvt", "ys", "u", "X2", "X2", 1.68, 0.35, 1),
        ("xyp2", "plvt", "y", "u", "ys", "X2", 1.68, 0.35, 1),
        ("xop", "p", "cd", "y", "X2", "X2", 1.68, 0.15, 1),
    ]
    parts = nonoverlap("X2", "X0", "cd", "pn", "pp")
    drivers = [
        ("xyn", "nlvt", "y", "CK", "X0", "X0", 6, 0.5, 2),
        ("xon", "nlvt", "cd", "y", "X0", "X0", 0.42, 0.15, 1),
        ALIGN,
        ("xoutn", "n", "OUT", "cd", "X0", "X0", 0.42, 0.15, 1),
        ("xoutp", "p", "OUT", "cd", "X2", "X2", 0.84, 0.15, 1),
        ALIGN,
        *parts["delay"], ALIGN, *parts["pn"], ALIGN,
        ("xl1n", "n", "gl1", "pn", "X0", "X0", 0.64, 0.15, 1),
        ("xl1p", "p", "gl1", "pn", "X2", "X2", 1.26, 0.15, 1),
        ALIGN,
        ("xl2n", "n", "gl", "gl1", "X0", "X0", 1.3, 0.15, 1),
        ("xl2p", "p", "gl", "gl1", "X2", "X2", 2.6, 0.15, 1),
        ALIGN,
        ("xsl0", "n", "F0", "gl", "X0", "X0", 8, 0.15, 4),
        ALIGN,
        *parts["arm"], ALIGN, *parts["pp"], ALIGN,
        ("xsh1", "p", "F1", "pp", "X2", "X2", 5, 0.15, 2),
        ALIGN,
        ("xr0n", "n", "r0n", "pp", "X0", "X0", 0.42, 0.15, 1),
        ("xb1n", "nlvt", "b0b", "pp", "X0", "X0", 0.84, 0.15, 1),
        ("xb1p", "p", "b0b", "pp", "X2", "X2", 1.68, 0.15, 1),
        ALIGN,
        ("xb2n", "n", "b0", "b0b", "X0", "X0", 2.6, 0.15, 2),
        ("xb2p", "p", "b0", "b0b", "X2", "X2", 3.9, 0.15, 3),
    ]
    bootstrap = [
        ("xch0", "mim", "h0", "b0b", 2.6),
        ("xch0l", "mim", "h0", "X1", 2),
        ("xrh0", "p", "h0", "g0", "X1", "X1", 0.42, 0.5, 1),
        ("xrg0", "p", "g0", "h0", "X1", "X1", 0.42, 0.5, 1),
        ("xra0", "p", "g0", "r0n", "X1", "X1", 0.42, 0.5, 1),
        ("xr0p", "plvt", "r0n", "pp", "X1", "X1", 0.42, 0.35, 1),
        ("xcg0", "mim", "g0", "b0", 12.89),
        ("xsh0", "p", "F0", "g0", "X1", "X1", 28, 0.15, 8),
    ]
    return {
        "rails": ("X0", "X1", "X2"),
        "edges": {"FL": "F0", "FH": "F1", "IN": "CK", "OUT": "OUT"},
        "groups": [
            {"well": "tub", "pwell": "X1", "nwell": "X2", "items": tub},
            {"well": "substrate", "pwell": "X0", "nwell": "X2", "items": drivers},
            {"well": "nwell", "nwell": "X1", "items": bootstrap},
        ],
    }


def middle():
    items = [
        *converter("VL", "VM", "VH", "IN"),
        ("xoutn", "n", "OUT", "qb", "VL", "VL", 0.84, 0.15, 1),
        ("xoutp", "p", "OUT", "qb", "VH", "VH", 1.26, 0.15, 1),
        ALIGN,
        *switches("VL", "VH", nonoverlap("VH", "VL", "qb", "pn", "pp")),
    ]
    return {
        "rails": ("VL", "VM", "VH"),
        "edges": {"FL": "FL", "FH": "FH", "IN": "IN", "OUT": "OUT"},
        "groups": [{"well": "tub", "pwell": "VL", "nwell": "VH", "items": items}],
    }


def slice4():
    low = [
        *converter("VL", "VM", "VH", "IN"),
        *switches("VL", "VH", nonoverlap("VH", "VL", "qb", "pn", "pp")),
        ALIGN,
        ("xb1n", "n", "b5b", "pn", "VL", "VL", 0.42, 0.15, 1),
        ("xb1p", "p", "b5b", "pn", "VH", "VH", 0.84, 0.15, 1),
        ALIGN,
        ("xb2n", "n", "b5", "b5b", "VL", "VL", 0.42, 0.15, 1),
        ("xb2p", "p", "b5", "b5b", "VH", "VH", 0.84, 0.15, 1),
        ("xcg5", "mim", "g5", "b5", 5),
        ("xch5", "mim", "h5", "b5b", 2.6),
    ]
    # restorers of the SL5 gate sit in their own p-well at X5
    high = [
        ("xrh5", "n", "h5", "g5", "VM", "VM", 0.42, 0.5, 1),
        ("xrg5", "n", "g5", "h5", "VM", "VM", 0.42, 0.5, 1),
        ("xr5p", "p", "r5n", "pn", "VH", "VH", 0.42, 0.15, 1),
        ("xr5n", "nlvt", "r5n", "pn", "VM", "VM", 0.42, 0.15, 1),
        ("xra5", "n", "g5", "r5n", "VM", "VM", 0.42, 0.5, 1),
        ("xsl5", "nlvt", "FH", "g5", "VM", "VM", 2, 0.15, 1),
    ]
    return {
        "rails": ("VL", "VM", "VH"),
        "edges": {"FL": "FL", "FH": "FH", "IN": "IN"},
        "groups": [
            {"well": "tub", "pwell": "VL", "nwell": "VH", "items": low},
            {"well": "tub", "pwell": "VM", "nwell": "VH", "items": high},
        ],
    }


# drawing

class Chain:
    """Gates side by side on one diffusion, as fingers of one device or as a series stack.

    nodes[i] lies left of gates[i]; a node of None is an uncontacted junction
    inside a stack. Fingers of one gate share a bar and one contact on the
    left. In a stack the first gate is contacted on the left, the last on the
    right and any other straight above itself.
    """

    def __init__(self, model, finger, nodes, gates, lengths, names):
        self.kind, self.vt = MODELS[model]
        self.model, self.finger, self.nodes, self.gates, self.lengths, self.names = model, finger, nodes, gates, lengths, names
        self.fingers = len(set(gates)) == 1 and None not in nodes
        self.node_x, self.gate_x, x = [], [], 0.0
        for i, node in enumerate(nodes):
            width = SD if node is not None else JUNCTION
            self.node_x.append(x + width / 2)
            x += width
            if i < len(gates):
                self.gate_x.append(x)
                x += lengths[i]
        self.length = x

    def pads(self):
        """(gate index, pad x, bar from, bar to), relative to the diffusion's left edge"""
        if self.fingers:
            return [(0, GATE_X, GATE_X - PAD / 2, self.length - SD)]
        last = len(self.gates) - 1
        found = [(0, GATE_X, GATE_X - PAD / 2, self.gate_x[0] + self.lengths[0])]
        for i in range(1, last):
            centre = self.gate_x[i] + self.lengths[i] / 2
            found.append((i, centre, centre - 0.135, centre + 0.135))
        found.append((last, self.length - GATE_X, self.gate_x[last], self.length - GATE_X + PAD / 2))
        return found

    def contacts(self):
        count = max(1, int((self.finger - 0.33) / 0.34 + 1e-6) + 1)
        first = snap(self.finger / 2 - (count - 1) * 0.17)
        low, high = first - 0.165, first + (count - 1) * 0.34 + 0.165
        cuts = max(1, int((high - low - 0.17) / 0.36 + 1e-6) + 1)
        start = snap((low + high) / 2 - (cuts - 1) * 0.18)
        return [first + i * 0.34 for i in range(count)], (low, high), [start + i * 0.36 for i in range(cuts)]

    def terminals(self, x):
        """(net, is gate, x, near, far): where each terminal's met1 starts and
        ends, measured from the diffusion edge toward the channel."""
        middle = self.finger + BAR + PAD / 2
        found = [(self.gates[i], True, x + centre, middle - 0.145, middle + 0.145) for i, centre, _, _ in self.pads()]
        _, _, cuts = self.contacts()
        for node, centre in zip(self.nodes, self.node_x):
            if node is not None:
                found.append((node, False, x + centre, cuts[0] - 0.145, cuts[-1] + 0.145))
        return found

    def draw(self, sheet, x, base, up):
        def y(v):
            return base + up * v

        finger = self.finger
        sheet.box("diff", x, y(0), x + self.length, y(finger))
        for gx, l in zip(self.gate_x, self.lengths):
            sheet.box("poly", x + gx, y(-0.13), x + gx + l, y(finger + BAR))
        middle = finger + BAR + PAD / 2
        pads = self.pads()
        sheet.box("npc", x + pads[0][1] - 0.185, y(middle - 0.185), x + pads[-1][1] + 0.185, y(middle + 0.185))
        for _, centre, left, right in pads:
            sheet.box("poly", x + left, y(finger + BAR), x + right, y(finger + BAR + PAD))
            sheet.square("licon", x + centre, y(middle), 0.17)
            sheet.box("li", x + centre - 0.085, y(middle - 0.165), x + centre + 0.085, y(middle + 0.165))
            sheet.square("mcon", x + centre, y(middle), 0.17)
        rows, (low, high), cuts = self.contacts()
        for node, centre in zip(self.nodes, self.node_x):
            if node is None:
                continue
            for v in rows:
                sheet.square("licon", x + centre, y(v), 0.17)
            sheet.box("li", x + centre - 0.085, y(low), x + centre + 0.085, y(high))
            for v in cuts:
                sheet.square("mcon", x + centre, y(v), 0.17)
        if self.vt:
            sheet.box(self.vt, x - 0.18, y(-0.18), x + self.length + 0.18, y(finger + 0.18))


def chains(items, uses):
    """Devices of one row as chains: a multi-finger device alone, and neighbours
    in series joined where the node between them goes nowhere else."""
    found = []
    for name, model, drain, gate, source, body, w, l, nf in items:
        last = found[-1] if found else None
        if last and nf == 1 and last["nf"] == 1 and (last["model"], last["w"], last["body"]) == (model, w, body):
            if len(last["gates"]) == 1 and uses[last["nodes"][0]] == 2 and last["nodes"][0] in (drain, source):
                last["nodes"].reverse()
            shared = last["nodes"][-1]
            if uses[shared] == 2 and shared in (drain, source):
                last["nodes"][-1:] = [None, source if shared == drain else drain]
                last["gates"].append(gate)
                last["lengths"].append(l)
                last["names"].append(name)
                continue
        nodes = [source if j % 2 == 0 else drain for j in range(nf + 1)]
        found.append({"model": model, "w": w, "body": body, "nf": nf, "nodes": nodes,
                      "gates": [gate] * nf, "lengths": [l] * nf, "names": [name]})
    return [(Chain(c["model"], snap(c["w"] / c["nf"]), c["nodes"], c["gates"], c["lengths"], c["names"]), c["body"]) for c in found]


def tap_strip(sheet, kind, x0, x1, y0):
    """Body tap from x0 to x1 with its bottom edge on y0, contacted up to met1."""
    sheet.box("tap", x0, y0, x1, y0 + TAP_H)
    centre = y0 + TAP_H / 2
    count = int((x1 - x0 - 0.24 - 0.17) / 0.34) + 1
    start = snap((x0 + x1) / 2 - (count - 1) * 0.17)
    for i in range(count):
        sheet.square("licon", start + i * 0.34, centre, 0.17)
    sheet.box("li", x0 + 0.04, centre - 0.165, x1 - 0.04, centre + 0.165)
    cuts = int((x1 - x0 - 0.2 - 0.17) / 0.36) + 1
    start = snap((x0 + x1) / 2 - (cuts - 1) * 0.18)
    for i in range(cuts):
        sheet.square("mcon", start + i * 0.36, centre, 0.17)
    sheet.box("met1", x0 + 0.05, centre - 0.145, x1 - 0.05, centre + 0.145)
    sheet.box("psdm" if kind == "p" else "nsdm", x0 - 0.15, y0 - 0.15, x1 + 0.15, y0 + TAP_H + 0.15)
    return centre


def mim_span(side):
    """x of the bottom-plate tail, the top-plate tail and the right edge, from the capm's left edge."""
    return -0.6, side + 1.59, side + 2.09


def mim(sheet, x, y, side):
    """cap_mim_m3_1 with its lower left capm corner at (x, y), its bottom plate
    reached on a met3 lip to the left and its top plate on a met3 pad to the right."""
    sheet.box("capm", x, y, x + side, y + side)
    sheet.box("met3", x - 1.0, y - 0.14, x + side + 0.14, y + side + 0.14)
    cuts = max(1, int((side - 0.48) / 0.8) + 1)
    start = snap(x + side / 2 - (cuts - 1) * 0.4)
    lift = snap(y + side / 2 - (cuts - 1) * 0.4)
    for i in range(cuts):
        for j in range(cuts):
            sheet.square("via3", start + i * 0.8, lift + j * 0.8, 0.2)
    sheet.box("met4", x, y, x + side, y + side)
    pad = x + mim_span(side)[1]
    centre = snap(y + side / 2)
    sheet.box("met4", x + side / 2, centre - 0.5, pad + 0.35, centre + 0.5)
    sheet.square("via3", pad, centre, 0.2)
    sheet.square("met3", pad, centre, 0.5)
    return centre


# the clock risers c2 to c4 stand beside the converters, clear of the coupling
# capacitors. c1 stays at the left edge: beside slice 0's converter it coupled
# into u, which missed its flip in 2 of 30 mismatch samples at ss and 0 C.
RISERS = {"F0": 1, "CK": 2, "F1": 3, "F2": 5, "F3": 7, "F4": 9, "F5": 11, "c1": 4, "c2": 30.6, "c3": 31.6, "c4": 30.6}
RAIL_RISERS = (12, 13, 14)
FIRST_GROUP = 16.0
GUARDED = ("q", "u", "g0", "h0", "g5", "h5", "no_a1", "no_a2")   # ac-coupled and dead-time nodes
LINK_SPACE = 0.8
REACH = 0.5         # a drop that crosses into the other half keeps this far from its drops


def place(spec):
    """x of every chain and capacitor. N and P rows fill independently from
    the group's left edge or the last ALIGN; a capacitor takes the width of both."""
    uses = Counter()
    for group in spec["groups"]:
        for item in group["items"]:
            if item != ALIGN:
                uses.update(item[2:4] if item[1] == "mim" else item[2:5])
    uses.update(spec["edges"].values())
    uses.update(dict.fromkeys(spec["rails"], 100))

    groups, devices, mims = [], [], []
    x, previous = FIRST_GROUP, None
    for group in spec["groups"]:
        tub = group["well"] == "tub"
        if previous is not None and not (tub and previous == "tub"):
            x += 5.5
        start = x
        cursor = dict.fromkeys("np", x + (RING_IN + 1.0 if tub else 1.0))
        gap_before = dict.fromkeys("np", 0.0)
        runs = []
        for item in group["items"] + [None]:
            if item is None or item == ALIGN or item[1] == "mim":
                for kind in "np":
                    row = [one for one in runs if MODELS[one[1]][0] == kind]
                    for chain, body in chains(row, uses):
                        well = group["pwell"] if kind == "n" else group["nwell"]
                        if body != well:
                            raise ValueError(f"{chain.names[0]} has its body on {body}, the well is on {well}")
                        cursor[kind] = snap(cursor[kind] + max(gap_before[kind], GAP_VT if chain.vt else 0.0))
                        devices.append((chain, kind, cursor[kind], group))
                        cursor[kind] += chain.length
                        gap_before[kind] = max(GAP, GAP_VT if chain.vt else 0.0, 0.0 if chain.fingers else GAP_PAD)
                runs = []
                if item is None:
                    break
                if item == ALIGN:
                    cursor = dict.fromkeys(cursor, max(cursor.values()))
                    continue
                left = max(cursor.values()) + 0.6
                mims.append((item, left + 1.0))
                cursor = dict.fromkeys(cursor, left + 1.0 + mim_span(item[4])[2] + 0.6)
                gap_before = dict.fromkeys("np", 0.0)
                continue
            runs.append(item)
        x = max(cursor.values()) + (RING_IN + 1.0 if tub else 1.0)
        groups.append((group, start, x))
        previous = group["well"]
    return groups, devices, mims


def first_fit(intervals, order):
    """Rows of a half channel: each net takes the first row where its span fits.

    A guarded net keeps the rows on either side free over its span, because
    coupling from a switching neighbour slows the starved dead-time stages
    and the ac-coupled nodes far more than the same load to a rail.
    """
    rows, where = [], {}
    for net in order:
        low, high = intervals[net]
        guarded = net in GUARDED
        index = 0
        while True:
            while len(rows) <= index + 1:
                rows.append([])
            here = all(high + 0.2 <= a or low >= b + 0.2 for a, b, _ in rows[index])
            sides = all(high + 0.2 <= a or low >= b + 0.2
                        for side in (index - 1, index + 1) if side >= 0
                        for a, b, kept in rows[side] if guarded or kept)
            if here and sides:
                break
            index += 1
        rows[index].append((low, high, guarded))
        where[net] = index
    while rows and not rows[-1]:
        rows.pop()
    return where, len(rows)


def draw_slice(layout, name, spec, columns, width=None):
    """Draw one slice; columns gives the riser x of its edge nets FL FH IN OUT.

    Returns the sheet, its height and the x where its devices end.
    """
    sheet = Sheet(layout, name)
    rails = spec["rails"]
    groups, devices, mims = place(spec)

    # terminals: a source or drain on its own well net drops onto the tap strip
    drops = {"n": [], "p": []}
    taps = {"n": [], "p": []}
    for chain, kind, x, group in devices:
        body = group["pwell"] if kind == "n" else group["nwell"]
        for net, is_gate, tx, near, far in chain.terminals(x):
            if not is_gate and net == body:
                taps[kind].append((tx, near, far))
            else:
                drops[kind].append((net, tx, near, far))

    nets = {"n": {}, "p": {}}
    for kind in "np":
        for net, tx, _, _ in drops[kind]:
            nets[kind].setdefault(net, []).append(tx)

    # a net with terminals in both rows takes one track, in the half of its
    # more numerous terminals, where its longer drops pass no other drop
    home = {}
    for net in [net for net in nets["n"] if net in nets["p"] and net not in rails]:
        order = "np" if len(nets["n"][net]) >= len(nets["p"][net]) else "pn"
        for kind in order:
            other = "p" if kind == "n" else "n"
            clear = all(abs(tx - ox) >= REACH or (onet == net and abs(tx - ox) < 0.005)
                        for tx in nets[other][net] for onet, ox, _, _ in drops[kind])
            if clear:
                home[net] = kind
                nets[kind][net] += nets[other].pop(net)
                break

    def half(net):
        if net in home:
            return home[net]
        return "n" if net in nets["n"] or net not in nets["p"] else "p"

    # met3 columns: capacitor tails, edge risers, rail risers and links
    columns3 = []
    keepout = [(RISERS["F0"] - 1.0, FIRST_GROUP - 0.5)]
    keepout += [(RISERS[name] - 0.75, RISERS[name] + 0.75) for name in ("c2", "c3", "c4")]
    for (_, _, top, bottom, side), cx in mims:
        low, high, right = mim_span(side)
        keepout.append((cx - 1.5, cx + right + 0.4))
        for net, tx in ((bottom, cx + low), (top, cx + high)):
            columns3.append((net, tx, half(net), "mim"))
            nets[half(net)].setdefault(net, []).append(tx)
    for edge, net in spec["edges"].items():
        if columns.get(edge) is not None:
            columns3.append((net, columns[edge], half(net), edge))
            nets[half(net)].setdefault(net, []).append(columns[edge])
    for rail, column in zip(rails, RAIL_RISERS):
        for kind in "np":
            if rail in nets[kind]:
                nets[kind][rail].append(column)

    links = []
    mixed = [net for net in nets["n"] if net in nets["p"] and net not in rails]
    mixed.sort(key=lambda net: (net not in GUARDED, net))
    for net in mixed:
        xs = sorted(nets["n"][net] + nets["p"][net])
        target = xs[len(xs) // 2]
        for step in range(2000):
            tx = snap(target + (step // 2 + 1) * 0.1 * (1 if step % 2 else -1) if step else target)
            if all(not (a <= tx <= b) for a, b in keepout) and all(abs(tx - other) >= LINK_SPACE for _, other in links):
                break
        else:
            raise ValueError(f"{name}: no room for the met3 link of {net}")
        links.append((net, tx))
        nets["n"][net].append(tx)
        nets["p"][net].append(tx)

    def rank(kind):
        def key(net):
            edge = net in spec["edges"].values()
            return (net in rails, edge, net not in GUARDED, -len(nets[kind][net]), net)
        return sorted(nets[kind], key=key)

    intervals = {kind: {net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in nets[kind].items()} for kind in "np"}
    rows_n, count_n = first_fit(intervals["n"], rank("n"))
    rows_p, count_p = first_fit(intervals["p"], rank("p"))

    # heights
    widest = {kind: max(chain.finger for chain, k, _, _ in devices if k == kind) for kind in "np"}
    hole = DNW_EDGE + RING_IN
    ptap = snap(hole + 0.3)
    nbase = snap(ptap + TAP_H + TAP_SPACE)
    channel = snap(nbase + widest["n"] + BAR + PAD + 0.45)
    track = {"n": {net: snap(channel + PITCH / 2 + row * PITCH) for net, row in rows_n.items()}}
    split = snap(channel + count_n * PITCH + 0.4)
    upper = snap(split + count_p * PITCH)
    track["p"] = {net: snap(upper - PITCH / 2 - row * PITCH) for net, row in rows_p.items()}
    band = snap(upper + 0.1)
    pbase = snap(band + 0.35 + BAR + PAD + widest["p"])
    ntap = snap(pbase + TAP_SPACE)
    dnw_top = snap(ntap + TAP_H + 0.6)
    height = snap(dnw_top + DNW_EDGE)
    end = max(x1 for _, _, x1 in groups)
    width = width or end
    base = {"n": (nbase, 1, ptap + TAP_H / 2), "p": (pbase, -1, ntap + TAP_H / 2)}

    # devices and their drops
    pads = {}
    for chain, kind, x, group in devices:
        chain.draw(sheet, x, base[kind][0], base[kind][1])
    for kind in "np":
        edge, up, tap = base[kind]
        for net, tx, near, far in drops[kind]:
            ty = track[home.get(net, kind)][net]
            sheet.box("met1", tx - 0.115, edge + up * near, tx + 0.115, edge + up * far)
            sheet.box("met1", tx - WIRE / 2, edge + up * near, tx + WIRE / 2, ty)
            sheet.square("via1", tx, ty, 0.15)
            sheet.box("met1", tx - 0.13, ty - 0.16, tx + 0.13, ty + 0.16)
            pads.setdefault((ty, net), []).append((tx - 0.16, tx + 0.16))
        for tx, near, far in taps[kind]:
            sheet.box("met1", tx - 0.115, edge + up * near, tx + 0.115, edge + up * far)
            sheet.box("met1", tx - WIRE / 2, edge + up * far, tx + WIRE / 2, tap)

    # capacitors, each centred on the track of its top plate, then links and risers
    centres = {}
    for (_, _, top, bottom, side), cx in mims:
        centres[top] = centres[bottom] = mim(sheet, cx, snap(track[half(top)][top] - side / 2), side)
    for net, tx, kind, what in columns3:
        ty = track[kind][net]
        pads.setdefault((ty, net), []).append((tx - 0.185, tx + 0.185))
        if what == "mim":
            riser(sheet, tx, centres[net], ty, [ty])
        elif what in ("FL", "IN"):
            riser(sheet, tx, columns.get("bottom", -0.5), ty, [ty])
        else:
            riser(sheet, tx, ty, height + columns.get("top", 0.5), [ty])
    for net, tx in links:
        riser(sheet, tx, track["n"][net], track["p"][net], [track["n"][net], track["p"][net]])
        for kind in "np":
            pads.setdefault((track[kind][net], net), []).append((tx - 0.185, tx + 0.185))

    # tracks
    for kind in "np":
        for net, xs in nets[kind].items():
            ty = track[kind][net]
            sheet.box("met2", min(xs), ty - WIRE / 2, max(xs), ty + WIRE / 2)
    low_rail = [track[kind][rails[0]] for kind in "np" if rails[0] in track[kind]]
    high_rail = [track[kind][rails[2]] for kind in "np" if rails[2] in track[kind]]
    for rail, column in zip(rails, RAIL_RISERS):
        for ty in (track[kind][rail] for kind in "np" if rail in track[kind]):
            pads.setdefault((ty, rail), []).append((column - 0.185, column + 0.185))
    landings(sheet, pads)

    # wells, implants and taps
    below, above = -STRAP_IN - STRAP_W / 2, STRAP_IN + STRAP_W / 2
    nwell = db.Region()
    for group, x0, x1 in groups:
        tub = group["well"] == "tub"
        inner0, inner1 = x0 + (RING_IN + 0.3 if tub else 0.5), x1 - (RING_IN + 0.3 if tub else 0.5)
        if tub:
            sheet.box("dnwell", x0, DNW_EDGE, x1, dnw_top)
            nwell += um_box(x0 - RING_OUT, DNW_EDGE - RING_OUT, x1 + RING_OUT, dnw_top + RING_OUT) \
                - um_box(x0 + RING_IN, DNW_EDGE + RING_IN, x1 - RING_IN, dnw_top - RING_IN)
        if group["well"] != "nwell":
            centre = tap_strip(sheet, "p", inner0, inner1, ptap)
            sheet.box("nsdm", inner0 - 0.15, nbase - 0.15, inner1 + 0.15, channel - 0.3)
            stitches(sheet, inner0, inner1, centre, below if group["pwell"] == rails[0] else above, 1.0)
        nwell += um_box(inner0 - 0.3, band, inner1 + 0.3, ntap + TAP_H + 0.3)
        centre = tap_strip(sheet, "n", inner0, inner1, ntap)
        sheet.box("psdm", inner0 - 0.15, band + 0.15, inner1 + 0.15, pbase + 0.15)
        stitches(sheet, inner0, inner1, centre, height + (above if group["nwell"] == rails[2] else below), 3.0)
    sheet.region("nwell", nwell.merged())

    # rails: pairs of straps on both edges, tied to the tracks by met3 risers
    for centre in (below, above, height + below, height + above):
        sheet.box("met2", 0, centre - STRAP_W / 2, width, centre + STRAP_W / 2)
    if low_rail:
        riser(sheet, RAIL_RISERS[0], below, max(low_rail), [below, *low_rail])
    riser(sheet, RAIL_RISERS[1], above, height + below,
          [above, height + below, *(track[kind][rails[1]] for kind in "np" if rails[1] in track[kind])])
    if high_rail:
        riser(sheet, RAIL_RISERS[2], min(high_rail), height + above, [height + above, *high_rail])

    return sheet, height, end


def riser(sheet, x, y0, y1, vias):
    sheet.box("met3", x - RISER_W / 2, min(y0, y1) - 0.165, x + RISER_W / 2, max(y0, y1) + 0.165)
    for y in vias:
        sheet.square("via2", x, y, 0.2)


def landings(sheet, pads):
    """met2 under the vias of each track, merged where two would leave a notch."""
    for (y, _), spans in pads.items():
        spans.sort()
        low, high = spans[0]
        for a, b in spans[1:] + [(1e9, 1e9)]:
            if a > high + 0.3:
                sheet.box("met2", low, y - 0.14, high, y + 0.14)
                low, high = a, b
            else:
                high = max(high, b)


def stitches(sheet, x0, x1, y, target, phase):
    """met1 stitches from a tap strip at y down or up to the strap at target.

    Stitches sit at x = phase modulo STITCH, and the two tap kinds use
    different phases so that those of neighbouring slices never meet.
    """
    sx = (int((x0 + 0.4 - phase) / STITCH) + 1) * STITCH + phase
    while sx <= x1 - 0.4:
        sheet.box("met1", sx - 0.2, y, sx + 0.2, target + (0.2 if target > y else -0.2))
        sheet.square("via1", sx, target, 0.15)
        sx += STITCH


SLICES = [
    ("column_slice0", slice0, {"FL": RISERS["F0"], "FH": RISERS["F1"], "IN": RISERS["CK"], "OUT": RISERS["c1"], "bottom": -2.5}),
    ("column_slice1", middle, {"FL": RISERS["F1"], "FH": RISERS["F2"], "IN": RISERS["c1"], "OUT": RISERS["c2"]}),
    ("column_slice2", middle, {"FL": RISERS["F2"], "FH": RISERS["F3"], "IN": RISERS["c2"], "OUT": RISERS["c3"]}),
    ("column_slice3", middle, {"FL": RISERS["F3"], "FH": RISERS["F4"], "IN": RISERS["c3"], "OUT": RISERS["c4"]}),
    ("column_slice4", slice4, {"FL": RISERS["F4"], "FH": RISERS["F5"], "IN": RISERS["c4"], "top": 2.5}),
]


def column(layout):
    top = Sheet(layout, "column")
    width = max(x1 for _, spec, _ in SLICES for _, _, x1 in place(spec())[0])
    y = 0.0
    for index, (name, spec, columns) in enumerate(SLICES):
        sheet, height, _ = draw_slice(layout, name, spec(), columns, width)
        top.cell.insert(db.CellInstArray(sheet.cell.cell_index(), db.Trans(0, nm(y))))
        if index == 0:
            top.text("met2", "X0", width / 2, y - STRAP_IN - STRAP_W / 2)
            top.text("met2", "X1", width / 2, y + STRAP_IN + STRAP_W / 2)
            top.text("met3", "F0", RISERS["F0"], y - 2.3)
            top.text("met3", "CK", RISERS["CK"], y - 2.3)
        top.text("met2", f"X{index + 2}", width / 2, y + height + STRAP_IN + STRAP_W / 2)
        top.text("met3", f"F{index + 1}", RISERS[f"F{index + 1}"], y + height + (2.3 if index == 4 else 0))
        y += height
    return top


def picture(gds, png, width=1000):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(PDK_ROOT) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "column.gds"))
    parser.add_argument("--png", help="also write a picture of the layout here")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    column(layout)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out}")
    if args.png:
        picture(out, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
