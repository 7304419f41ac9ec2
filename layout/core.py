import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "nwell": (64, 20), "lvtn": (125, 44),
}
PORT_LABEL = (70, 5)

# cut sizes and pitches
CUT = {"licon": (0.17, 0.34), "mcon": (0.17, 0.36), "via1": (0.15, 0.32), "via2": (0.2, 0.4), "via3": (0.2, 0.4)}

SD = 0.40  # diffusion between gates
TAP_GAP = 0.40
TAP_W = 0.50
BUS_H = 0.40
BUS_PITCH = 0.80
# a gate contact keeps 0.235 um from p+ diffusion, 0.05 um further out than from n+
PAD_OUT = {"n": 0.0, "nlvt": 0.0, "p": 0.05}
TRUNK_W = 0.6
TRUNK_PITCH = 1.6
LANE_PITCH = 2.4


def snap(value):
    return int(math.floor(value * 200 + 0.5)) * 5


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wires = {}  # net: (layer, y1, y2, x1) of each horizontal wire that the channel picks up

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        box = db.Box(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cuts(self, layer, x1, y1, x2, y2):
        size, pitch = CUT[layer]
        nx = math.floor((x2 - x1 - size) / pitch + 1e-6) + 1
        ny = math.floor((y2 - y1 - size) / pitch + 1e-6) + 1
        assert nx > 0 and ny > 0, (layer, x1, y1, x2, y2)
        ox = snap((x1 + x2 - size - (nx - 1) * pitch) / 2) / 1000
        oy = snap((y1 + y2 - size - (ny - 1) * pitch) / 2) / 1000
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*PORT_LABEL)).insert(db.Text(text, snap(x), snap(y)))

    def line(self, net, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.wires.setdefault(net, []).append((layer, min(y1, y2), max(y1, y2), min(x1, x2)))


def column(sheet, x1, x2, y1, y2, m1=None):
    """A contacted column over diffusion or tap: licon and li from y1 to y2, mcon and m1 over the span m1 only,
    which keeps the m1 of neighbouring nets apart."""
    xc = (x1 + x2) / 2
    sheet.cuts("licon", xc - 0.085, y1, xc + 0.085, y2)
    sheet.rect("li", xc - 0.085, y1 - 0.08, xc + 0.085, y2 + 0.08)
    my1, my2 = m1 or (y1, y2)
    sheet.cuts("mcon", xc - 0.085, my1, xc + 0.085, my2)
    sheet.rect("m1", xc - 0.13, my1 - 0.06, xc + 0.13, my2 + 0.06)


def fet(sheet, x0, y0, w, l, gates, regions, straps, buses, under=None, up=None, taps=(True, True), kind="n",
        below_only=False):
    """One diffusion island of fingers. gates: net of each finger; regions: net of each diffusion between them.
    straps: net: (y1, y2) of the m2 straps over the diffusion; buses: net: (y1, y2) of m2 gate buses above,
    under: the same below for fingers contacted at both ends, or at the lower end alone with below_only, which
    leaves the space above to regions whose m1 runs up to its bus (up: region index: net).
    kind: "n", "nlvt" or "p"; a p island's ties are n taps on the VDD strap, and its n well is drawn by the band."""
    pitch = SD + l
    width = len(gates) * l + len(regions) * SD
    x1, x2 = x0, x0 + width
    implant, tie_implant, tie_net = ("psdm", "nsdm", "VDD") if kind == "p" else ("nsdm", "psdm", "VSS")
    sheet.rect("diff", x1, y0, x2, y0 + w)
    sheet.rect(implant, x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + w + 0.125)
    if kind == "nlvt":
        sheet.rect("lvtn", x1 - 0.18, y0 - 0.18, x2 + 0.18, y0 + w + 0.18)

    # source and drain columns
    cy1, cy2 = y0 + 0.14, y0 + w - 0.14
    for index, net in enumerate(regions):
        rx = x0 + index * pitch
        xc = rx + SD / 2
        if up and index in up:
            column(sheet, rx, rx + SD, cy1, cy2)
            by1, by2 = buses[up[index]]
            sheet.rect("m1", xc - 0.13, cy2, xc + 0.13, by2)
            sheet.cuts("via1", xc - 0.075, by1 + 0.06, xc + 0.075, by2 - 0.06)
        else:
            sy1, sy2 = straps[net]
            column(sheet, rx, rx + SD, cy1, cy2, (sy1, sy2))
            sheet.cuts("via1", xc - 0.075, sy1 + 0.06, xc + 0.075, sy2 - 0.06)

    # gates, contacted above and, where under is given, also below
    pad_w = max(l, 0.33)
    out = PAD_OUT[kind]
    ends = ([] if below_only else [(1, y0 + w, buses)]) + ([(-1, y0, under)] if under else [])
    for index, net in enumerate(gates):
        fx = x0 + SD + index * pitch
        xc = fx + l / 2
        top = y0 + w + (0.13 if below_only else 0.48 + out)
        bottom = y0 - 0.48 - out if under else y0 - 0.13
        sheet.rect("poly", fx, bottom, fx + l, top)
        for side, edge, rails in ends:
            sheet.rect("poly", xc - pad_w / 2, edge + side * 0.15, xc + pad_w / 2, edge + side * (0.48 + out))
            ly1, ly2 = sorted((edge + side * (0.23 + out), edge + side * (0.40 + out)))
            sheet.cuts("licon", xc - pad_w / 2 + 0.08, ly1, xc + pad_w / 2 - 0.08, ly2)
            sheet.rect("li", xc - pad_w / 2 + 0.08, ly1 - 0.08, xc + pad_w / 2 - 0.08, ly2 + 0.08)
            sheet.rect("mcon", xc - 0.085, ly1, xc + 0.085, ly2)
            by1, by2 = rails[net]
            if by1 < edge + 0.5 and by2 > edge - 0.5:
                # a lone bus lies over the pads, so the via lands on the contact and no m1 stub is needed
                sheet.rect("m1", xc - 0.16, ly1 - 0.06, xc + 0.16, ly2 + 0.06)
            else:
                sheet.rect("m1", xc - 0.13, ly1 - 0.06 if side > 0 else ly2 + 0.06, xc + 0.13, by2 if side > 0 else by1)
            sheet.cuts("via1", xc - 0.075, by1 + 0.06, xc + 0.075, by2 - 0.06)
    for side, edge, _ in ends:
        overhang = 0.1 + (pad_w - l) / 2
        sheet.rect("npc", x1 + SD - overhang, edge + side * 0.13, x2 - SD + overhang, edge + side * (0.50 + out))

    # substrate ties at the ends
    for present, tx in zip(taps, (x1 - TAP_GAP - TAP_W, x2 + TAP_GAP)):
        if not present:
            continue
        sheet.rect("tap", tx, y0, tx + TAP_W, y0 + w)
        sheet.rect(tie_implant, tx - 0.125, y0 - 0.125, tx + TAP_W + 0.125, y0 + w + 0.125)
        sy1, sy2 = straps[tie_net]
        column(sheet, tx, tx + TAP_W, cy1, cy2, (sy1, sy2))
        xc = tx + TAP_W / 2
        sheet.cuts("via1", xc - 0.075, sy1 + 0.06, xc + 0.075, sy2 - 0.06)
    left = x1 - (TAP_GAP + TAP_W if taps[0] else 0)
    right = x2 + (TAP_GAP + TAP_W if taps[1] else 0)
    return left, right


def fet_band(sheet, x0, y0, w, islands, strap_nets, bus_nets, under_nets=(), gap=1.0, kind="n"):
    """Fingers in one row. Each island is (l, gates, regions, options); the straps and buses span the row.
    A p row sits in one n well. Returns the y above the buses."""
    # a strap keeps its distance from a lone gate bus that lies over the pads
    low = 0.45 if len(under_nets) == 1 else 0.14
    high = 0.45 if len(bus_nets) == 1 else 0.14
    strap_h = (w - low - high - 0.3 * (len(strap_nets) - 1)) / len(strap_nets)
    straps = {net: (y0 + low + k * (strap_h + 0.3), y0 + low + k * (strap_h + 0.3) + strap_h)
              for k, net in enumerate(strap_nets)}
    buses = {net: (y0 + w + 0.75 + k * BUS_PITCH, y0 + w + 0.75 + k * BUS_PITCH + BUS_H)
             for k, net in enumerate(bus_nets)}
    under = {net: (y0 - 0.75 - k * BUS_PITCH - BUS_H, y0 - 0.75 - k * BUS_PITCH) for k, net in enumerate(under_nets)}
    if len(bus_nets) == 1:
        buses = {bus_nets[0]: (y0 + w + 0.17, y0 + w + 0.46)}
    if len(under_nets) == 1:
        out = PAD_OUT[kind]
        under = {under_nets[0]: (y0 - 0.46 - out, y0 - 0.17 - out)}
    x = x0
    for l, gates, regions, options in islands:
        taps = options.get("taps", (True, True))
        x += TAP_GAP + TAP_W if taps[0] else 0
        _, right = fet(sheet, x, y0, w, l, gates, regions, straps, buses,
                       under if options.get("under") else None, options.get("up"), taps, kind,
                       options.get("below_only", False))
        x = right + gap
    end = x - gap + 0.3
    if kind == "p":
        sheet.rect("nwell", x0 - 0.2, y0 - 0.2, end - 0.1, y0 + w + 0.2)
    for rails in (straps, buses, under):
        for net, (y1, y2) in rails.items():
            sheet.line(net, "m2", x0, y1, end, y2)
    return y0 + w + 0.75 + len(bus_nets) * BUS_PITCH


def resistor(sheet, xc, y0, w, l):
    """A straight p+ poly resistor body from y0 to y0 + l. Returns the m1 rects of the lower and upper heads."""
    head = 2.0
    poly_y1, poly_y2 = y0 - head - 0.08, y0 + l + head + 0.08
    sheet.rect("poly", xc - w / 2, poly_y1, xc + w / 2, poly_y2)
    sheet.rect("polyres", xc - w / 2, y0, xc + w / 2, y0 + l)
    sheet.rect("psdm", xc - w / 2 - 0.11, poly_y1 - 0.11, xc + w / 2 + 0.11, poly_y2 + 0.11)
    sheet.rect("npc", xc - w / 2 - 0.095, poly_y1 - 0.095, xc + w / 2 + 0.095, poly_y2 + 0.095)
    rpm_half = max(w / 2 + 0.2, 0.635)
    sheet.rect("rpm", xc - rpm_half, poly_y1 - 0.2, xc + rpm_half, poly_y2 + 0.2)
    columns = [0.0] if w < 0.69 else [-(w / 2 - 0.35), w / 2 - 0.35]
    heads = []
    for hy1, hy2 in ((y0 - head, y0), (y0 + l, y0 + l + head)):
        for dx in columns:
            sheet.rect("licon", xc + dx - 0.095, hy1, xc + dx + 0.095, hy2)
        sheet.rect("li", xc - w / 2, hy1 - 0.08, xc + w / 2, hy2 + 0.08)
        for dx in columns:
            sheet.cuts("mcon", xc + dx - 0.085, hy1 + 0.02, xc + dx + 0.085, hy2 - 0.02)
        m1 = (xc - max(w / 2 - 0.05, 0.13), hy1 - 0.04, xc + max(w / 2 - 0.05, 0.13), hy2 + 0.04)
        sheet.rect("m1", *m1)
        heads.append(m1)
    return heads


def resistor_string(sheet, x0, y0, w, segment, count, pitch):
    """Straight segments joined in series by m1 at alternate ends.
    Returns the m1 heads of both terminals and the right edge."""
    heads = [resistor(sheet, x0 + k * pitch, y0, w, segment) for k in range(count)]
    for k in range(count - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = heads[k][end], heads[k + 1][end]
        y1, y2 = (a[3] - 0.6, a[3]) if end else (a[1], a[1] + 0.6)
        sheet.rect("m1", a[0], y1, b[2], y2)
    last_end = 0 if count % 2 == 0 else 1
    return heads[0][0], heads[-1][last_end], x0 + (count - 1) * pitch + max(w / 2 + 0.2, 0.635)


def drop(sheet, head, lane, side):
    """Run a resistor head down (or up) in m1 to an m2 lane and via it there."""
    x1, y1, x2, y2 = head
    xc = (x1 + x2) / 2
    ly1, ly2 = lane
    if side < 0:
        sheet.rect("m1", xc - 0.13, ly1, xc + 0.13, y1 + 0.3)
    else:
        sheet.rect("m1", xc - 0.13, y2 - 0.3, xc + 0.13, ly2)
    sheet.cuts("via1", xc - 0.075, ly1 + 0.06, xc + 0.075, ly2 - 0.06)
    return xc


def resistor_band(sheet, x0, y, strings):
    """Resistor strings side by side, each (w, l, segments, first net, last net), with m2 lanes below and above
    for their terminals. Returns the y above the band."""
    strings = [(w, l / count, count, first, last) for w, l, count, first, last in strings]
    below = sum(2 - count % 2 for _, _, count, _, _ in strings)
    lanes = iter([(y + k * 0.8, y + k * 0.8 + 0.4) for k in range(below)])
    res_y = y + below * 0.8 + 3.0
    top = res_y + max(segment for _, segment, _, _, _ in strings) + 3.5
    above = iter([(top + k * 0.8, top + k * 0.8 + 0.4) for k in range(len(strings))])
    x = x0 + 2.0
    for w, segment, count, first_net, last_net in strings:
        # a wide body keeps its rpm 0.84 um from the last
        x += max(0.0, max(w / 2 + 0.2, 0.635) - 1.0)
        first, last, right = resistor_string(sheet, x, res_y, w, segment, count, max(1.2, w + 0.4))
        for head, net, side in ((first, first_net, -1), (last, last_net, 1 if count % 2 else -1)):
            lane = next(lanes) if side < 0 else next(above)
            xc = drop(sheet, head, lane, side)
            sheet.line(net, "m2", x0, lane[0], xc + 0.3, lane[1])
        x = right + 2.0
    return top + len(strings) * 0.8 + 2.0


def mim(sheet, x0, y0, w, l):
    """A MIM capacitor with its capm from (x0, y0).
    Returns the m4 top plate and the m4 strip that contacts the lower plate below it."""
    sheet.rect("capm", x0, y0, x0 + w, y0 + l)
    sheet.rect("m3", x0 - 0.2, y0 - 2.0, x0 + w + 0.2, y0 + l + 0.2)
    top = (x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
    sheet.rect("m4", *top)
    sheet.cuts("via3", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    strip = (x0, y0 - 1.8, x0 + w, y0 - 1.1)
    sheet.rect("m4", *strip)
    sheet.cuts("via3", strip[0] + 0.1, strip[1] + 0.1, strip[2] - 0.1, strip[3] - 0.1)
    return top, strip


def cap_row(sheet, x0, y, sizes, nets):
    """MIM capacitors side by side from y, each with an m4 lane below for its lower plate and one above for its top.
    nets: (top, bottom) of each capacitor from the left. Returns the y above the lanes."""
    count = len(sizes)
    lanes_below = [y + (count - 1 - k) * LANE_PITCH for k in range(count)]
    cap_y = y + count * LANE_PITCH + 2.5
    lanes_above = [cap_y + max(sizes) + 1.5 + k * LANE_PITCH for k in range(count)]
    cx = x0 + 2.0
    for k, ((top_net, bottom_net), size) in enumerate(zip(nets, sizes)):
        top, strip = mim(sheet, cx, cap_y, size, size)
        cx += size + 4.0
        xs = strip[0] + 1.0
        sheet.rect("m4", xs, lanes_below[k], xs + 1.0, strip[3])
        sheet.line(bottom_net, "m4", x0, lanes_below[k], xs + 1.0, lanes_below[k] + 0.8)
        xs = top[2] - 2.0
        sheet.rect("m4", xs, top[3] - 1.0, xs + 1.0, lanes_above[k] + 0.8)
        sheet.line(top_net, "m4", x0, lanes_above[k], xs + 1.0, lanes_above[k] + 0.8)
    return lanes_above[-1] + 0.8 + 2.0


def channel(sheet, order, x_right, ports):
    """Vertical m3 trunks left of x_right, one for each net in order, picking up every horizontal wire of that net."""
    assert set(sheet.wires) <= set(order), set(sheet.wires) - set(order)
    for k, net in enumerate(order):
        tx2 = x_right - k * TRUNK_PITCH
        tx1 = tx2 - TRUNK_W
        pieces = sheet.wires.get(net, [])
        if not pieces:
            continue
        y1 = min(piece[1] for piece in pieces) - 0.2
        y2 = max(piece[2] for piece in pieces) + 0.2
        sheet.rect("m3", tx1, y1, tx2, y2)
        for layer, py1, py2, px1 in pieces:
            sheet.rect(layer, tx1, py1, px1, py2)
            via = "via2" if layer == "m2" else "via3"
            sheet.cuts(via, tx1 + 0.1, py1 + 0.045, tx2 - 0.1, py2 - 0.045)
        if net in ports:
            sheet.label(net, (tx1 + tx2) / 2, (y1 + y2) / 2)


def interleave_quad(nf):
    """Gate and diffusion nets of the signal pair (gp, gn) and the replica pair (gr), common centroid in one row.
    Slots of two fingers share a source and the second half mirrors the first. The dummy finger at each end
    has gate, drain and source on VDD."""
    assert nf % 2 == 0
    half = []
    for j in range(nf):
        if j % 2 == 0:
            half.append(("DET", ("gp", "gn") if j % 4 == 0 else ("gn", "gp")))
        else:
            half.append(("REF", ("gr", "gr")))
    slots = half + [(source, pair[::-1]) for source, pair in reversed(half)]
    gates, regions = ["VDD"], ["VDD", "VDD"]
    for source, pair in slots:
        gates += list(pair)
        regions += [source, "VDD"]
    gates.append("VDD")
    regions.append("VDD")
    return gates, regions


def balanced(pattern, source):
    """Regions of a row whose fingers follow pattern (each finger named by its drain), sources shared in pairs."""
    return [pattern[0]] + [source if k % 2 else pattern[k - 1] for k in range(1, len(pattern) + 1)]


def squarer(layout):
    # device sizes
    PAIR = 36.0, 0.15, 10                           # xm1 to xm4, w l nf each; nf even
    TAIL = 20.0, 1.0, 10                            # xm5, xm6; nf even; xm0 is one finger of these
    CF = 20.0, 10.0, 2                              # xcf
    COUPLING = 22.4                                 # xcp, xcn
    REPLICA, TRIM = 21.6, 9.8                       # xcr3, xcr4; xcx
    RC = 15.0                                       # xcd, xcr
    LAG_W, LAG_L = 2.85, 1.5                        # xrlag
    RES_W = 0.35
    RF, RP, RN, RR = 200.0, 200.0, 200.0, 200.0     # xrf, xrp, xrn, xrr3 and xrr4, eight segments each
    RQ = 59.0                                       # xrq, two segments
    SWITCH = 1.0, 0.15                              # xsf, xsp, xsn, each finger of xsr; w l

    sheet = Sheet(layout, "squarer")
    x0 = 0.0
    y = 0.0

    # rc capacitors, side by side
    y = cap_row(sheet, x0, y, (RC, RC), [("DET", "VSS"), ("REF", "VSS")])

    # tails, one row: xm5 (a) and xm6 (b) as a b b a, dummies and the mirror diode xm0 on islands of their own
    w, l, nf = TAIL
    assert nf % 2 == 0
    pattern = ["DET", "REF", "REF", "DET"] * (nf // 2)
    islands = [(l, ["VSS"], ["VSS", "VSS"], {"taps": (True, False)}),
               (l, ["nb"] * len(pattern), balanced(pattern, "VSS"), {"taps": (False, False)}),
               (l, ["VSS"], ["VSS", "VSS"], {"taps": (False, False)}),
               (l, ["nb"], ["VSS", "nb"], {"taps": (False, True), "up": {1: "nb"}})]
    y = fet_band(sheet, x0 + 1.0, y, w / nf, islands, ["DET", "REF", "VSS"], ["nb", "VSS"]) + 2.0

    # signal and replica pairs
    w, l, nf = PAIR
    gates, regions = interleave_quad(nf)
    y = fet_band(sheet, x0 + 1.0, y, w / nf, [(l, gates, regions, {})],
                 ["DET", "VDD", "REF", "VSS"], ["gp", "gr", "gn", "VDD"]) + 2.0

    # power-up switches xsp and xsn in a short row of their own, in an n well, gates from below, drains and sources up
    # to their buses; next to the pairs, so that little wire hangs on gp and gn
    w, l = SWITCH
    islands = [(l, ["SETTLEB"], [gate, "vgf"], {"taps": taps, "up": {0: gate, 1: "vgf"}, "under": True,
                                                "below_only": True})
               for gate, taps in (("gp", (True, False)), ("gn", (False, True)))]
    y = fet_band(sheet, x0 + 1.0, y + 1.0, w, islands, ["VDD"], ["gp", "vgf", "gn"], ["SETTLEB"], kind="p") + 2.0

    # coupling capacitors, side by side; lower plates are the gates
    y = cap_row(sheet, x0, y, (COUPLING, COUPLING), [("SQP", "gp"), ("SQN", "gn")])

    # power-up switches xsf and xsr in one n well, gate from below, drain and source up to their buses
    islands = [(l, ["SETTLEB"], ["IBSQ", "vgf"], {"taps": (True, False), "up": {0: "IBSQ", 1: "vgf"}, "under": True,
                                                  "below_only": True}),
               (l, ["SETTLEB"] * 2, ["gr", "vgf", "gr"], {"taps": (False, True), "up": {0: "gr", 1: "vgf", 2: "gr"},
                                                          "under": True, "below_only": True})]
    y = fet_band(sheet, x0 + 1.0, y + 1.0, w, islands, ["VDD"], ["IBSQ", "vgf", "gr"], ["SETTLEB"], kind="p") + 2.0

    # bias resistors of the signal pair, whose gp and gn lanes stay outermost
    y = resistor_band(sheet, x0, y, [(RES_W, RQ, 2, "IBSQ", "nb"), (RES_W, RF, 8, "IBSQ", "vgf"),
                                     (RES_W, RP, 8, "vgf", "gp"), (RES_W, RN, 8, "vgf", "gn")])

    # the replica's coupling capacitors, lower plates on its gate, and its resistors
    y = cap_row(sheet, x0, y, (REPLICA, REPLICA, TRIM), [("vlag", "gr"), ("vlag", "gr"), ("VSS", "gr")])
    y = resistor_band(sheet, x0, y, [(RES_W, RR, 8, "vgf", "gr"), (RES_W, RR, 8, "vgf", "gr"),
                                     (LAG_W, LAG_L, 1, "VDD", "vlag")])

    # filter mos capacitor
    w, l, nf = CF
    fet_band(sheet, x0 + 1.0, y, w / nf, [(l, ["vgf"] * nf, ["VSS"] * (nf + 1), {})], ["VSS"], ["vgf"])

    # channel of trunks on the left
    order = ["gp", "VSS", "gn", "SQP", "VDD", "SQN", "DET", "REF", "gr", "vlag", "vgf", "nb", "IBSQ", "SETTLEB"]
    channel(sheet, order, x0 - 1.0, ["SQP", "SQN", "DET", "REF", "IBSQ", "SETTLEB", "VDD", "VSS"])
    return sheet.cell


def lna_core(layout):
    # device sizes
    M1 = 279.0, 0.15, 90                                # xm1, w l nf
    M1_GROUP = 10                                       # fingers between substrate ties, even
    M1_ROWS = 2
    M3 = 12.4, 0.15, 4                                  # xm3, fingers as wide as those of m1; nf even
    M2 = 140.0, 0.15, 40                                # xm2; nf even
    BALUN = 44.4, 0.15, 6                               # xm4, xm5 each; nf even
    TAIL = 100.0, 0.5, 25                               # xm6; xm7 is one finger of it
    CTF = 20.0, 10.0, 2                                 # xctf
    CIN, CBAL = 40.0, 16.0                              # xcin, xcbal
    RES_W = 0.35
    RBIAS, RBAL = 20.0, 20.0                            # xrbias, xrbal, two segments each
    RTF = 200.0                                         # xrtf, sixteen segments
    SWITCH = 1.0, 0.15                                  # each finger of xstf, xstd
    LOAD_W, RDQ, RL = 1.41, 2.05, 1.86                  # xrdq, xrlp, xrln

    sheet = Sheet(layout, "lna_core")
    x0 = 0.0
    y = 0.0

    # tail filter mos capacitor
    w, l, nf = CTF
    islands = [(l, ["tailgate"] * nf, ["VSS"] * (nf + 1), {})]
    y = fet_band(sheet, x0 + 1.0, y, w / nf, islands, ["VSS"], ["tailgate"]) + 2.0

    # balun tail and its mirror
    w, l, nf = TAIL
    regions = (["VSS", "tail"] * nf)[:nf + 1]
    islands = [(l, ["tailgate"] * nf, regions, {"taps": (True, False)}),
               (l, ["IBBAL"], ["VSS", "IBBAL"], {"taps": (False, True), "up": {1: "IBBAL"}})]
    y = fet_band(sheet, x0 + 1.0, y, w / nf, islands, ["tail", "VSS"], ["tailgate", "IBBAL"]) + 2.0

    # tail filter resistor
    y = resistor_band(sheet, x0, y, [(RES_W, RTF, 16, "IBBAL", "tailgate")])

    # power-up switch across it, four fingers, and a two-finger dummy on the opposite edge, low vt, gates from below
    w, l = SWITCH
    islands = [(l, ["SETTLE"] * 4, ["IBBAL", "tailgate"] * 2 + ["IBBAL"],
                {"up": dict(enumerate(["IBBAL", "tailgate"] * 2 + ["IBBAL"])), "under": True, "below_only": True,
                 "taps": (True, False)}),
               (l, ["SETTLEB"] * 2, ["tailgate"] * 3,
                {"up": {0: "tailgate", 1: "tailgate", 2: "tailgate"}, "under": True, "below_only": True,
                 "taps": (False, True)})]
    y = fet_band(sheet, x0 + 1.0, y + 1.0, w, islands, ["VSS"], ["IBBAL", "tailgate"], ["SETTLE", "SETTLEB"],
                 kind="nlvt") + 2.0

    # balun pair as a b b a, xm4 (a) driven, xm5 (b) at the reference gate; dummies on islands of their own
    w, l, nf = BALUN
    assert nf % 2 == 0
    pattern = ["SQP", "SQN", "SQN", "SQP"] * (nf // 2)
    gates = ["balgate" if drain == "SQP" else "VDD" for drain in pattern]
    islands = [(l, ["VSS"], ["VSS", "VSS"], {"taps": (True, False)}),
               (l, gates, balanced(pattern, "tail"), {"taps": (False, False)}),
               (l, ["VSS"], ["VSS", "VSS"], {"taps": (False, True)})]
    y = fet_band(sheet, x0 + 1.0, y, w / nf, islands, ["SQP", "tail", "SQN", "VSS"], ["balgate", "VSS", "VDD"]) + 2.0

    # loads and the balun gate bias
    y = resistor_band(sheet, x0, y, [(LOAD_W, RL, 1, "VDD", "SQP"), (LOAD_W, RL, 1, "VDD", "SQN"),
                                     (LOAD_W, RDQ, 1, "VDD", "LOUT"), (RES_W, RBAL, 2, "VDD", "balgate")])

    # balun coupling capacitor
    y = cap_row(sheet, x0, y, (CBAL,), [("LOUT", "balgate")])

    # cascode
    w, l, nf = M2
    regions = ["drain1", "LOUT"] * (nf // 2) + ["drain1"]
    # vss runs between the lout and drain1 straps, which would otherwise couple across the cascode
    y = fet_band(sheet, x0 + 1.0, y, w / nf, [(l, ["VDD"] * nf, regions, {})], ["LOUT", "VSS", "drain1"], ["VDD"]) + 2.0

    # input device in groups of fingers with substrate ties between them, gate contacted at both ends, in rows
    w, l, nf = M1
    assert nf % M1_GROUP == 0
    group = (l, ["gate"] * M1_GROUP, ["SRC", "drain1"] * (M1_GROUP // 2) + ["SRC"], {"under": True})
    groups = nf // M1_GROUP
    per_row = -(-groups // M1_ROWS)
    for row in range(M1_ROWS):
        islands = [group] * min(per_row, groups - row * per_row)
        y = fet_band(sheet, x0 + 1.0, y + 1.0, w / nf, islands, ["SRC", "drain1", "VSS"], ["gate"], ["gate"]) + 2.0

    # bias mirror
    w, l, nf = M3
    islands = [(l, ["IBLNA"] * nf, ["VSS", "IBLNA"] * (nf // 2) + ["VSS"], {})]
    y = fet_band(sheet, x0 + 1.0, y, w / nf, islands, ["IBLNA", "VSS"], ["IBLNA"]) + 2.0

    # gate bias resistor and input dc block
    y = resistor_band(sheet, x0, y, [(RES_W, RBIAS, 2, "IBLNA", "gate")])
    cap_row(sheet, x0, y, (CIN,), [("GIN", "gate")])

    # channel of trunks on the left
    order = ["SQP", "VDD", "SQN", "LOUT", "balgate", "drain1", "gate", "SRC", "GIN", "tail", "VSS", "tailgate",
             "IBBAL", "IBLNA", "SETTLE", "SETTLEB"]
    channel(sheet, order, x0 - 1.0, ["GIN", "SRC", "LOUT", "SQP", "SQN", "IBLNA", "IBBAL", "SETTLE", "SETTLEB", "VDD",
                                     "VSS"])
    return sheet.cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for build in (squarer, lna_core):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = build(layout)
        layout.write(str(out / f"{cell.name}.gds"))


if __name__ == "__main__":
    main()
