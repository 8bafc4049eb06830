import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
MIM = (36, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

GRID = 0.005
CONTACT = 0.16
CONTACT_PITCH = 0.34
GATE_TO_CONTACT = 0.11
ACTIV_OVER_CONTACT = 0.07
DIFFUSION = 0.38
END_DIFFUSION = 0.34
ENDCAP = 0.18
STRIP = 0.22
WIRE = 0.22
VIA = 0.19
PAD = 0.31
WIDTH = 15.2

cell = gdstk.Cell("doolatch_datapath")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def box(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hwire(layer, x0, x1, y, width=WIRE):
    x0, x1 = sorted((x0, x1))
    rect(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width=WIRE):
    y0, y1 = sorted((y0, y1))
    rect(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def contacts(x0, y0, x1, y1):
    # contact array centred in a rectangle that already holds the enclosures
    columns = max(1, int((x1 - x0 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    xs = (x0 + x1) / 2 - (columns - 1) * CONTACT_PITCH / 2
    ys = (y0 + y1) / 2 - (rows - 1) * CONTACT_PITCH / 2
    for i in range(columns):
        for j in range(rows):
            box(CONT, xs + i * CONTACT_PITCH, ys + j * CONTACT_PITCH, CONTACT, CONTACT)


VIA_LAYERS = {1: (METAL1, VIA1, METAL2), 2: (METAL2, VIA2, METAL3), 3: (METAL3, VIA3, METAL4)}
METALS = [METAL1, METAL2, METAL3, METAL4]
PAD_SHAPES = {"h": (0.29, WIRE), "v": (WIRE, 0.29), "s": (PAD, PAD), "b": (0.39, 0.39), "w": (0.66, WIRE), "t": (WIRE, 0.66), "n": None}


def via(x, y, low, high, pads=None):
    # via stack from metal `low` to `high`; pads gives each metal's landing, odd metals wide, even tall
    metals = range(low, high + 1)
    if pads is None:
        pads = "".join("h" if level % 2 else "v" for level in metals)
    for level, shape in zip(metals, pads):
        size = PAD_SHAPES[shape]
        if size:
            box(METALS[level - 1], x, y, *size)
    for level in range(low, high):
        box(VIA_LAYERS[level][1], x, y, VIA, VIA)


def tap(x0, y0, x1, y1, substrate):
    # diffusion tie under a rail; substrate ties carry pSD
    rect(ACTIV, x0, y0, x1, y1)
    contacts(x0 + ACTIV_OVER_CONTACT, y0 + ACTIV_OVER_CONTACT, x1 - ACTIV_OVER_CONTACT, y1 - ACTIV_OVER_CONTACT)
    if substrate:
        rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


class Mos:
    """Vertical-gate transistor: strip k sits left of gate k, strips in `bare` get no contacts."""

    def __init__(self, x, y, w, l, nf=1, pmos=False, bare=()):
        lengths = list(l) if isinstance(l, (list, tuple)) else [l] * nf
        self.x, self.y, self.w, self.lengths = x, y, w, lengths
        self.strips, self.gates = [], []
        edge = x + END_DIFFUSION
        self.strips.append(edge - DIFFUSION / 2)
        for length in lengths:
            self.gates.append(edge + length / 2)
            edge += length
            self.strips.append(edge + DIFFUSION / 2)
            edge += DIFFUSION
        self.right = edge - DIFFUSION + END_DIFFUSION
        self.top = y + w
        self.middle = y + w / 2
        rect(ACTIV, x, y, self.right, self.top)
        for gate, length in zip(self.gates, lengths):
            rect(POLY, gate - length / 2, y - ENDCAP, gate + length / 2, self.top + ENDCAP)
        count = max(1, int((w - 2 * ACTIV_OVER_CONTACT - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
        self.span = (count - 1) * CONTACT_PITCH + CONTACT + 0.1
        for k, strip in enumerate(self.strips):
            if k in bare:
                continue
            contacts(strip - CONTACT / 2, y + ACTIV_OVER_CONTACT, strip + CONTACT / 2, self.top - ACTIV_OVER_CONTACT)
            rect(METAL1, strip - STRIP / 2, self.middle - self.span / 2, strip + STRIP / 2, self.middle + self.span / 2)
        if pmos:
            rect(PSD, x - 0.3, y - 0.3, self.right + 0.3, self.top + 0.3)

    def gate_contact(self, k, y, offset=0.0):
        # poly from gate k out to a contacted pad at height y
        gate, length = self.gates[k], self.lengths[k]
        edge = self.top if y > self.top else self.y
        xc = gate + offset
        rect(POLY, gate - length / 2, edge, gate + length / 2, y)
        rect(POLY, min(gate - length / 2, xc - 0.15), y - 0.15, max(gate + length / 2, xc + 0.15), y + 0.15)
        box(CONT, xc, y, CONTACT, CONTACT)
        box(METAL1, xc, y, PAD, PAD)
        return xc

    def gate_bar(self, ks, y):
        # poly bar joining gates ks at height y
        edge = self.top if y > self.top else self.y
        xs = [self.gates[k] for k in ks]
        for k in ks:
            rect(POLY, self.gates[k] - self.lengths[k] / 2, edge, self.gates[k] + self.lengths[k] / 2, y)
        rect(POLY, min(xs) - self.lengths[ks[0]] / 2, y - 0.15, max(xs) + self.lengths[ks[-1]] / 2, y + 0.15)

    def strip_to(self, k, y):
        # metal1 from strip k to height y (a rail or a pad level)
        vwire(METAL1, self.strips[k], self.middle, y)


class Row:
    """Device row: VSS rail and substrate tie below, n-well with VDD rail and well tie above."""

    def __init__(self, y, wn, wp, x0=0.0, x1=None, gap=1.1, below=0.48, above=0.48, nmos=True, pmos=True):
        x1 = WIDTH if x1 is None else x1
        self.x0, self.x1 = x0, x1
        self.has_pmos = pmos
        self.vss = y
        self.nb = y + below
        self.nt = self.nb + wn
        self.pad = self.nt + 0.36
        self.jog = self.pad + 0.45
        self.pb = self.nt + gap
        self.pt = self.pb + wp
        self.vdd = self.pt + above
        if nmos:
            rect(METAL1, x0, y - 0.22, x1, y + 0.22)
            tap(x0 + 0.1, y - 0.15, x1 - 0.1, y + 0.15, True)
        if pmos:
            rect(METAL1, x0, self.vdd - 0.22, x1, self.vdd + 0.22)
            tap(x0 + 0.3, self.vdd - 0.15, x1 - 0.3, self.vdd + 0.15, False)
            rect(NWELL, x0, self.pb - 0.31, x1, self.vdd + 0.39)
            self.top = self.vdd + 0.39
        else:
            self.top = self.nt + 0.5

    def nmos(self, x, w, l=0.13, nf=1, bare=()):
        return Mos(x, self.nb, w, l, nf, bare=bare)

    def pmos(self, x, w, l=0.13, nf=1, bare=()):
        return Mos(x, self.pt - w, w, l, nf, pmos=True, bare=bare)

    def inverter(self, x, wn, wp, mirror=False, gated="", shift=False, lp=0.13):
        # returns (input pad x, output strip x); the output runs through the gap on metal1
        # gated lists the sides whose source stays off the rail for a sleep rail; shift moves the pmos
        # one strip right, so that its source clears the metal2 track over the stage
        n = self.nmos(x, wn)
        p = self.pmos(x + DIFFUSION + 0.13 if shift else x, wp, lp)
        source, drain = (1, 0) if mirror else (0, 1)
        p_source = 1 if shift else source
        gate = n.gates[0]
        if shift:
            rect(PSD, x - 0.3, p.y - 0.3, p.right + 0.3, p.top + 0.3)
            bend = self.pb - 0.2
            rect(POLY, gate - 0.065, n.top, gate + 0.065, bend + 0.065)
            rect(POLY, gate - 0.065, bend - 0.065, p.gates[0] + 0.065, bend + 0.065)
            rect(POLY, p.gates[0] - 0.065, bend - 0.065, p.gates[0] + 0.065, p.y)
        else:
            rect(POLY, gate - 0.065, n.top, gate + 0.065, p.y)
        pad = n.gate_contact(0, self.pad, 0.2 if mirror else -0.2)
        if "n" not in gated:
            n.strip_to(source, self.vss)
        if "p" not in gated:
            p.strip_to(p_source, self.vdd)
        vwire(METAL1, n.strips[drain], n.middle, p.middle)
        self.sources = (n.strips[source], n.middle, p.strips[p_source], p.middle)
        return pad, n.strips[drain]

    def gate2(self, x, wn, wp, nand, supply=2):
        # two-input gate; the series pair has a bare middle strip and its supply on strip `supply`,
        # and the output reaches the series end on metal2
        far = 2 - supply
        n = self.nmos(x, wn, nf=2, bare=(1,) if nand else ())
        p = self.pmos(x, wp, nf=2, bare=() if nand else (1,))
        for gate in n.gates:
            rect(POLY, gate - 0.065, n.top, gate + 0.065, p.y)
        pads = (n.gate_contact(0, self.pad, -0.2), n.gate_contact(1, self.pad, 0.2))
        out = n.strips[1]
        series, parallel = (n, p) if nand else (p, n)
        series.strip_to(supply, self.vss if nand else self.vdd)
        parallel.strip_to(0, self.vdd if nand else self.vss)
        parallel.strip_to(2, self.vdd if nand else self.vss)
        vwire(METAL1, out, n.middle, p.middle)
        via(out, series.middle, 1, 2, "vh")
        via(series.strips[far], series.middle, 1, 2, "vh")
        hwire(METAL2, series.strips[far], out, series.middle)
        return pads, out


def label(name, layer, x, y):
    box(PIN[layer], x, y, 0.2, 0.2)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


TRUNK = {"DL": 12.25, "DLB": 14.0, "VSS": 8.45, "VDD": 10.2}


def to_trunk(net, x, y, low=3):
    # metal3 run from a via stack at (x, y) to the net's metal4 trunk
    hwire(METAL3, x, TRUNK[net], y)
    via(TRUNK[net], y, low, 4)
    trunk_span.setdefault(net, []).append(y)


def rails(row):
    for net, y in (("VSS", row.vss), ("VDD", row.vdd)):
        if net == "VDD" and not row.has_pmos:
            continue
        via(TRUNK[net], y, 1, 4, "hbbv")
        trunk_span.setdefault(net, []).append(y)


def write_driver(y):
    # buffers, set stacks beside the flip-flop outputs that they pull down, then the two current branches
    row = Row(y, 0.6, 1.0, below=1.85, above=0.95)
    low, high = row.nb - 0.35, row.pt + 0.35
    lane_zero, lane_one = row.nb - 0.8, row.nb - 1.25
    we_pad, web = row.inverter(0.4, 0.3, 0.5)
    d_pad, dinv = row.inverter(1.42, 0.3, 0.5)
    dbuf_in, dbuf = row.inverter(2.44, 0.3, 0.5)
    hwire(METAL1, dinv, dbuf_in, row.pad)

    # set stacks: VSS, dinv, web, one on the left; zero, web, dbuf, VSS on the right
    set_one = row.nmos(3.5, 0.6, nf=2, bare=(1,))
    set_one.strip_to(0, row.vss)
    dinv_gate = set_one.gate_contact(0, row.pad)
    web_gates = [set_one.gate_contact(1, low)]
    flip_one_in, one = row.inverter(5.05, 0.3, 0.3, mirror=True)
    flip_zero_in, zero = row.inverter(6.1, 0.3, 0.3)
    set_zero = row.nmos(7.15, 0.6, nf=2, bare=(1,))
    set_zero.strip_to(2, row.vss)
    web_gates.append(set_zero.gate_contact(0, low))
    dbuf_gate = set_zero.gate_contact(1, row.jog)
    link = row.nb + 0.25
    hwire(METAL1, set_one.strips[2], one, link)
    hwire(METAL1, zero, set_zero.strips[0], link)

    # flip-flop cross connections
    hwire(METAL1, one, flip_zero_in, row.jog)
    vwire(METAL1, flip_zero_in, row.jog, row.pad)
    via(zero, row.pad, 1, 2, "vh")
    via(flip_one_in, row.pad, 1, 2, "nh")
    hwire(METAL2, flip_one_in, zero, row.pad)

    # data into the set stacks
    via(dinv, row.pad, 1, 3, "nbh")
    via(dinv_gate, row.pad, 1, 3, "nbh")
    hwire(METAL3, dinv, dinv_gate, row.pad)
    via(dbuf, row.jog, 1, 3, "nbh")
    via(dbuf_gate, row.jog, 1, 3, "nbh")
    hwire(METAL3, dbuf, dbuf_gate, row.jog)

    # current branches: pmos switch over the nmos that sets the current, joined at their left strips
    branches = []
    for x in (8.75, 10.2):
        p, n = row.pmos(x, 1.0), row.nmos(x, 0.4, 0.5)
        p.strip_to(1, row.vdd)
        vwire(METAL1, n.strips[0], n.middle, p.middle)
        branches.append((p, n))
    web_gates += [p.gate_contact(0, high, -0.2) for p, _ in branches]
    rect(PSD, branches[0][0].right, row.pt - 1.3, branches[1][0].x, row.pt + 0.3)

    # web down to the set stacks and up to the switches
    via(web, row.nb + 0.15, 1, 2, "hv")
    vwire(METAL2, web, low, high)
    hwire(METAL2, web, web_gates[1], low)
    hwire(METAL2, web, web_gates[-1], high)
    for pad, level in zip(web_gates, (low, low, high, high)):
        via(pad, level, 1, 2, "nh")

    # flip-flop outputs to the current branches, each on its own metal3 lane below the row
    for x, middle, lane, pads, (_, n) in ((one, row.nb + 0.15, lane_one, "hwh", branches[0]),
                                          (set_zero.strips[0], set_zero.middle, lane_zero, "hbh", branches[1])):
        via(x, middle, 1, 3, pads)
        vwire(METAL3, x, lane, middle)
        gate = n.gate_contact(0, lane)
        via(gate, lane, 1, 3, "nbh")
        hwire(METAL3, x, gate, lane)

    # data lines
    dl, dlb = branches[0][1].strips[1], branches[1][1].strips[1]
    vwire(METAL1, dl, row.nb - 0.1, branches[0][1].middle)
    via(dl, branches[0][1].middle, 1, 3, "hbh")
    to_trunk("DL", dl, branches[0][1].middle)
    vwire(METAL1, dlb, branches[1][1].middle, row.pad)
    via(dlb, row.pad, 1, 3, "hbh")
    to_trunk("DLB", dlb, row.pad)
    rails(row)
    ports.update(WE=(METAL1, we_pad, row.pad), D=(METAL1, d_pad, row.pad))
    return row


def dummy(row, x, w, l, pmos):
    # dummy finger with gate, source and drain all on the rail, under one metal1 block
    if pmos:
        device = row.pmos(x, w, l)
        y, rail = device.y - 0.36, row.vdd
    else:
        device = row.nmos(x, w, l)
        y, rail = device.top + 0.36, row.vss
    device.gate_contact(0, y)
    rect(METAL1, device.strips[0] - STRIP / 2, y + (0.155 if not pmos else -0.155),
         device.strips[1] + STRIP / 2, rail)
    return device


def sense_amplifier(y):
    # logic row: sae and sleep buffers, output isolation, nor latch, q driver, precharge
    logic = Row(y, 1.0, 2.0)
    sae_pad, saeb = logic.inverter(0.4, 0.5, 1.0)
    saeb_in, sael = logic.inverter(1.42, 1.0, 2.0)
    hwire(METAL1, saeb, saeb_in, logic.pad)
    sleep_pad, sleepb = logic.inverter(2.44, 0.3, 0.5)
    sleepb_in, awake = logic.inverter(3.46, 0.3, 0.5)
    hwire(METAL1, sleepb, sleepb_in, logic.pad)
    b_pad, setin = logic.inverter(4.48, 1.0, 0.6)
    (setin_in, held_in), heldb = logic.gate2(5.5, 0.5, 1.0, nand=False, supply=0)
    hwire(METAL1, setin, setin_in, logic.pad)
    (heldb_in, rstin_in), held = logic.gate2(7.03, 0.5, 1.0, nand=False, supply=2)
    a_pad, rstin = logic.inverter(8.56, 1.0, 0.6, mirror=True)
    hwire(METAL1, rstin, rstin_in, logic.pad)
    q_pad, q = logic.inverter(9.58, 1.0, 2.0)

    # latch cross connections
    hwire(METAL1, heldb, heldb_in, logic.jog)
    vwire(METAL1, heldb_in, logic.jog, logic.pad)
    via(held, logic.pad, 1, 2, "vh")
    via(held_in, logic.pad, 1, 2, "nh")
    hwire(METAL2, held_in, held, logic.pad)
    via(heldb, logic.jog, 1, 2, "nh")
    hwire(METAL2, heldb, q_pad, logic.jog)
    vwire(METAL2, q_pad, logic.jog, logic.pad)
    via(q_pad, logic.pad, 1, 2, "nv")

    # precharge pair, sharing the supply strip
    pre = logic.pmos(11.59, 1.0, nf=2)
    pre.strip_to(1, logic.vdd)
    bar = pre.y - 0.35
    pre.gate_bar([0, 1], bar)
    box(CONT, pre.strips[1], bar, CONTACT, CONTACT)
    box(METAL1, pre.strips[1], bar, PAD, PAD)
    x_a, x_b = pre.strips[0], pre.strips[2]

    # sael to the precharge gates
    via(sael, bar, 1, 3, "nbh")
    hwire(METAL3, sael, pre.strips[1], bar)
    via(pre.strips[1], bar, 1, 3, "nth")

    # flip-flop row: separated nmos pairs below, cross-coupled pmos above
    # The B pairs are split at their drain, so B sits on two end strips as A does. One shared B strip
    # gave B 0.6 um2 less drain area than A and moved the offset by about -1.5 uA.
    core = Row(logic.vdd + 0.78, 2.0, 1.0, gap=1.8, below=0.95, above=0.95)
    dummy(core, 0.4, 2.0, 0.5, False)
    left = core.nmos(1.83, 2.0, [0.5, 0.26])
    middle_left = core.nmos(3.9, 2.0, [0.26, 0.5])
    middle_right = core.nmos(middle_left.right + 0.25, 2.0, [0.5, 0.26])
    right = core.nmos(middle_right.right + 0.25, 2.0, [0.26, 0.5])
    dummy(core, right.right + 0.25, 2.0, 0.5, False)
    b_strips = (middle_left.strips[2], middle_right.strips[0])
    rect(METAL1, b_strips[0] - STRIP / 2, middle_left.middle - middle_left.span / 2,
         b_strips[1] + STRIP / 2, middle_left.middle + middle_left.span / 2)
    tracks = [core.nb + 0.3, core.nb + 0.77, core.nb + 1.24, core.nb + 1.7]
    lower, upper = core.nt + 0.36, core.nt + 0.86

    # sael on the separating gates, below the pairs
    low = core.nb - 0.35
    sael_gates = [left.gate_contact(1, low), middle_left.gate_contact(0, low),
                  middle_right.gate_contact(1, low), right.gate_contact(0, low)]
    hwire(METAL1, sael, sael_gates[-1], low)
    via(sael, low, 1, 2, "hv")
    vwire(METAL2, sael, logic.pt - 1.35, low)

    # sources of the pairs, data lines
    # The tracks run DL, sa, sb, DLB from the bottom, and all four span the pairs from the left sa
    # strip, so sa sees DL as sb sees DLB. sb and both data lines carry stubs for this.
    for device, k, track in ((left, 1, 1), (right, 1, 1), (middle_left, 1, 2), (middle_right, 1, 2),
                             (left, 2, 0), (right, 0, 0), (middle_left, 0, 3), (middle_right, 2, 3)):
        via(device.strips[k], tracks[track], 1, 3, "nbh")
    start, end = left.strips[1], right.strips[1]
    hwire(METAL3, start, end, tracks[1])
    hwire(METAL3, start, end, tracks[2])
    to_trunk("DL", start, tracks[0])
    to_trunk("DLB", start, tracks[3])

    # A: drains of N5, gates of N6; B: drain of N6, gates of N5
    # A and B change gap tracks at the middle, so each has half its run on the lower track beside the
    # data lines and the loads of the two latch nodes stay equal
    drain_via = core.nt - 0.25
    x_drain = (b_strips[0] + b_strips[1]) / 2
    for x, track in ((left.strips[0], upper), (right.strips[2], lower)):
        via(x, drain_via, 1, 2, "nv")
        vwire(METAL2, x, drain_via, track)
        via(x, track, 2, 3, "vh")
    a_left, a_right = middle_left.gate_contact(1, upper, -0.1), middle_right.gate_contact(0, lower, 0.1)
    b_left, b_right = left.gate_contact(0, lower), right.gate_contact(1, upper)
    for x, track in ((a_left, upper), (a_right, lower), (b_left, lower), (b_right, upper)):
        via(x, track, 1, 3, "nth")
    hwire(METAL3, left.strips[0], a_left, upper)
    hwire(METAL3, a_right, right.strips[2], lower)
    hwire(METAL3, b_left, x_drain, lower)
    hwire(METAL3, x_drain, b_right, upper)

    # cross-coupled pmos, ABBA around the shared supply strips, split at B as the nmos pairs are
    dummy(core, 2.23, 1.0, 0.5, True)
    pair_left = core.pmos(3.66, 1.0, 0.5, nf=2)
    pair_right = core.pmos(middle_right.x, 1.0, 0.5, nf=2)
    dummy(core, pair_right.right + 0.25, 1.0, 0.5, True)
    pair_left.strip_to(1, core.vdd)
    pair_right.strip_to(1, core.vdd)
    rect(METAL1, b_strips[0] - STRIP / 2, pair_left.middle - pair_left.span / 2,
         b_strips[1] + STRIP / 2, pair_left.middle + pair_left.span / 2)
    p_a, p_b = pair_left.y + 0.2, pair_left.y + 0.8
    for x, track in ((pair_left.strips[0], p_a), (pair_right.strips[2], p_a), (x_drain, p_b)):
        via(x, track, 1, 3, "nbh")
    hwire(METAL3, pair_left.strips[0], x_a, p_a)
    hwire(METAL3, x_drain, x_b, p_b)

    # the gates of P2 continue the poly of the N6 gates below
    for gate in (middle_left.gates[1], middle_right.gates[0]):
        rect(POLY, gate - 0.25, core.nt, gate + 0.25, pair_left.y)
    b_level = core.pb - 0.35
    for device, k, track in ((pair_left, 0, lower), (pair_right, 1, upper)):
        x = device.gate_contact(k, b_level)
        via(x, b_level, 1, 2, "nv")
        vwire(METAL2, x, b_level, track)
        via(x, track, 2, 3, "vh")
    for x, track in ((pair_left.strips[0], upper), (pair_right.strips[2], lower)):
        vwire(METAL2, x, p_a, track)
        via(x, track, 2, 3, "vh")
    via(x_drain, drain_via, 1, 2, "nv")
    vwire(METAL2, x_drain, drain_via, p_b)
    for track in (lower, upper):
        via(x_drain, track, 2, 3, "vh")

    # A and B down to the precharge pair and the isolation inverters
    for x, bottom, top in ((x_a, logic.pad, p_a), (x_b, logic.nt - 0.3, p_b)):
        via(x, pre.middle, 1, 2, "nv")
        vwire(METAL2, x, bottom, top)
        via(x, top, 2, 3, "vh")
    box(METAL2, a_pad - 0.18, logic.pad, 0.66, WIRE)
    via(a_pad, logic.pad, 1, 3, "nnh")
    hwire(METAL3, a_pad, x_a, logic.pad)
    via(x_a, logic.pad, 2, 3, "vh")
    via(b_pad, logic.pad, 1, 2, "nv")
    vwire(METAL2, b_pad, logic.pad, logic.nt - 0.3)
    via(b_pad, logic.nt - 0.3, 2, 3, "vh")
    hwire(METAL3, b_pad, x_b, logic.nt - 0.3)
    via(x_b, logic.nt - 0.3, 2, 3, "vh")

    # input loads, two rows of N1 N2 N2 N1 around shared ground strips
    loads = []
    y_row = core.vdd + 0.78
    for order in (("DL", "DLB"), ("DLB", "DL")):
        row = Row(y_row, 0.7, 0.0, pmos=False)
        dummy(row, 0.4, 0.7, 1.0, False)
        load = row.nmos(2.33, 0.7, 3.2, nf=2)
        dummy(row, 10.04, 0.7, 1.0, False)
        load.strip_to(1, row.vss)
        bar = row.pad
        gates = [load.gate_contact(k, bar) for k in (0, 1)]
        hwire(METAL1, gates[0], gates[1], bar)
        hwire(METAL2, 0.2, gates[0], bar)
        via(gates[0], bar, 1, 2, "nh")
        via(load.strips[0], load.middle, 1, 3, "nbh")
        to_trunk(order[0], load.strips[0], load.middle)
        vwire(METAL1, load.strips[2], load.middle, bar)
        via(load.strips[2], bar, 1, 3, "vbh")
        to_trunk(order[1], load.strips[2], bar)
        rails(row)
        loads.append(row)
        y_row = row.nt + 1.0

    # awake up the left edge to the load gates
    via(awake, logic.jog, 1, 3, "nbh")
    hwire(METAL3, 0.2, awake, logic.jog)
    via(0.2, logic.jog, 2, 3, "vh")
    vwire(METAL2, 0.2, logic.jog, loads[-1].pad)

    # SLEEP_N up to the column periphery's sleep buffer and reset switch
    via(sleep_pad, logic.pad, 1, 4, "ntwv")
    riser_bottom["SLEEP_N"] = logic.pad

    rails(logic)
    rails(core)
    ports.update(SAE=(METAL1, sae_pad, logic.pad), SLEEP_N=(METAL1, sleep_pad, logic.pad),
                 Q=(METAL1, q, logic.pad))
    return loads[-1]


PITCH = 3.8
COLUMNS = 4
# metal4 risers of the column periphery's sleep nets
RISER = {"vssg": 1.4, "vddg": 3.9, "sleepb": 9.66, "SLEEP_N": 2.645, "war": 7.92, "awake": 11.0}
sleep_lines = {"vssg": [], "vddg": [], "sleepb": []}


def sleep_rail(net, x, y, strip=None, lift=0.0):
    # a gated source up to its sleep rail, a metal3 line across the row at the source's height;
    # lift moves the metal2 landing off centre, away from a tie's stub
    if strip is not None and abs(strip - x) > 1e-6:
        hwire(METAL1, strip, x, y)
    box(METAL1, x, y, 0.29, 0.4)
    box(METAL2, x, y + lift, WIRE, 0.66)
    via(x, y, 1, 3, "nnh")
    if y not in sleep_lines[net]:
        sleep_lines[net].append(y)


def draw_sleep_lines():
    for net, levels in sleep_lines.items():
        for y in levels:
            hwire(METAL3, 0.11, WIDTH - 0.11, y)
            via(RISER[net], y, 3, 4, "hv")
        ends = levels + riser_ends.get(net, [])
        vwire(METAL4, RISER[net], min(ends), max(ends))


# metal2 tracks from the left edge of each column
TRACK = {"pass": 0.505, "bl": 0.96, "vddc": 1.95, "clamp": 2.4, "blb": 2.85, "assist": 3.35, "share": 2.46,
         "wal": 2.9}
TIE = 3.825
SHARE = 5.06


def periphery_rails(row):
    # metal3 along each rail, stacked down between the tiles, and onto the metal4 trunks
    for net, y in (("VSS", row.vss), ("VDD", row.vdd)):
        if net == "VDD" and not row.has_pmos:
            continue
        hwire(METAL3, 0.11, WIDTH - 0.11, y)
        # each tie's metal2 reaches into its own row, away from the other rail of the next row
        low, high = (y - 0.145, y + 0.555) if net == "VSS" else (y - 0.555, y + 0.145)
        for c in range(COLUMNS - 1):
            via(c * PITCH + TIE, y, 1, 3, "hnh")
            rect(METAL2, c * PITCH + TIE - 0.11, low, c * PITCH + TIE + 0.11, high)
        via(TRUNK[net], y, 3, 4, "hv")
        trunk_span.setdefault(net, []).append(y)


def track(name, c, y0, y1):
    vwire(METAL2, c * PITCH + TRACK[name], y0, y1)


def wa_buffer(y):
    row = Row(y, 1.0, 0.6)
    wa_pad, wab = row.inverter(0.4, 0.3, 0.5, gated="n")
    sleep_rail("vssg", *row.sources[:2])
    wab_in, wal = row.inverter(1.42, 0.3, 0.6, gated="p")
    sleep_rail("vddg", *row.sources[2:])
    hwire(METAL1, wab, wab_in, row.pad)
    hwire(METAL1, wal, TRACK["wal"], row.jog)
    via(TRACK["wal"], row.jog, 1, 2, "hv")

    # reset switch driver, on WA over metal3; war rises to the share row on metal4
    war_in, war = row.inverter(5.6, 0.3, 0.5, gated="n")
    sleep_rail("vssg", *row.sources[:2])
    via(wa_pad, row.pad, 1, 3, "nth")
    via(war_in, row.pad, 1, 3, "nth")
    hwire(METAL3, wa_pad, war_in, row.pad)
    level = row.nb + 0.86
    via(war, level, 1, 4, "htwv")
    hwire(METAL4, war, RISER["war"], level)

    # sleep buffer; SLEEP_N comes up from the sense amplifier on metal4
    sleep_in, sleepb = row.inverter(9.0, 0.5, 0.5)
    awake_in, awake = row.inverter(10.02, 0.3, 0.6, lp=0.2)
    hwire(METAL1, sleepb, awake_in, row.pad)
    vwire(METAL1, sleep_in, row.pad, row.jog)
    via(sleep_in, row.jog, 1, 3, "hth")
    hwire(METAL3, RISER["SLEEP_N"], sleep_in, row.jog)
    via(RISER["SLEEP_N"], row.jog, 3, 4, "hv")
    riser_tops["SLEEP_N"] = row.jog
    via(sleepb, row.pad, 1, 4, "vtwv")
    riser_ends["sleepb"] = [row.pad]

    # second finger of the awake pmos, its gate bent in below the pair
    pull_up = row.pmos(10.02, 0.6, 0.2, nf=2)
    pull_up.strip_to(2, row.vdd)
    bend = row.pb - 0.2
    rect(POLY, pull_up.gates[0] - 0.1, bend - 0.065, pull_up.gates[1] + 0.1, bend + 0.065)
    rect(POLY, pull_up.gates[1] - 0.1, bend - 0.065, pull_up.gates[1] + 0.1, pull_up.y)

    # footer of the first stages, three fingers on awake
    footer = row.nmos(11.75, 1.0, nf=3)
    footer.strip_to(0, row.vss)
    footer.strip_to(2, row.vss)
    footer.gate_bar([0, 1, 2], row.pad)
    box(CONT, footer.strips[1], row.pad, CONTACT, CONTACT)
    box(METAL1, footer.strips[1], row.pad, PAD, PAD)
    hwire(METAL1, awake, footer.strips[1], row.pad)
    via(RISER["awake"], row.pad, 1, 4, "ntwv")
    riser_bottom["awake"] = row.pad
    for k in (1, 3):
        sleep_rail("vssg", footer.strips[k], row.nb + 0.15)

    periphery_rails(row)
    ports.update(WA=(METAL1, wa_pad, row.pad))
    return row, row.nb + 0.5


def share_switches(y, wa_level):
    # one nmos a column from its supply to the shared capacitor, gate on assist
    row = Row(y, 2.0, 0.0, pmos=False)
    level = row.nb + 0.5
    for c in range(COLUMNS):
        x = c * PITCH
        switch = row.nmos(x + 1.8, 2.0)
        pad = switch.gate_contact(0, row.pad, 0.2)
        hwire(METAL1, pad, x + TRACK["assist"], row.pad)
        via(x + TRACK["assist"], row.pad, 1, 2, "hv")
        via(switch.strips[0], row.nb + 1.5, 1, 2, "nv")
        via(switch.strips[1], level, 1, 3, "nth")
    hwire(METAL3, TRACK["share"], (COLUMNS - 1) * PITCH + TRACK["share"], level)
    via(SHARE, level, 3, 4, "hv")

    # capacitor reset between the second and third switch: XAW, XAR, XAR, XAW around the share strip
    reset = row.nmos(6.75, 1.5, nf=4)
    reset.strip_to(0, row.vss)
    reset.strip_to(4, row.vss)
    via(reset.strips[2], level, 1, 3, "hwh")
    series = row.nb + 1.0
    for k in (1, 3):
        via(reset.strips[k], series, 1, 2, "hv")
    hwire(METAL2, reset.strips[1], reset.strips[3], series)
    low, high = reset.top + 0.35, reset.top + 0.87
    sleep = [reset.gate_contact(k, low) for k in (0, 3)]
    hwire(METAL1, sleep[0], sleep[1], low)
    via(sleep[1], low, 1, 3, "nth")
    hwire(METAL3, sleep[1], RISER["awake"], low)
    via(RISER["awake"], low, 3, 4, "hv")
    reset.gate_bar([1, 2], high)
    box(CONT, reset.strips[2], high, CONTACT, CONTACT)
    box(METAL1, reset.strips[2], high, PAD, PAD)
    # metal2 landing kept below the tie stub of the row above
    box(METAL2, reset.strips[2], high - 0.17, WIRE, 0.66)
    via(reset.strips[2], high, 1, 4, "nnwv")
    vwire(METAL4, RISER["war"], wa_level, high)
    riser_tops["awake"] = low
    periphery_rails(row)
    return row, level


def assist_logic(y):
    row = Row(y, 0.5, 1.0)
    for c in range(COLUMNS):
        x = c * PITCH
        (_, wal_pad), assistb = row.gate2(x + 0.31, 0.5, 0.5, nand=True, supply=0)
        assist_in, assist = row.inverter(x + 1.84, 0.5, 1.0, gated="p", shift=True)
        source, middle = row.sources[2:]
        if c == 0:
            sleep_rail("vddg", x + 3.78, middle, source, lift=-0.17)
        else:
            # the drain strip sits 0.41 um to the left, so the landing is trimmed on that side
            rect(METAL1, x + 2.81, middle - 0.145, source, middle + 0.145)
            via(x + 2.92, middle, 1, 3, "nth")
            if middle not in sleep_lines["vddg"]:
                sleep_lines["vddg"].append(middle)
        hwire(METAL1, assistb, assist_in, row.jog)
        vwire(METAL1, assist_in, row.jog, row.pad)
        hwire(METAL1, assist, x + TRACK["assist"], row.jog)
        via(x + TRACK["assist"], row.jog, 1, 2, "hv")
        # the series pair's output strip is too short on its own for the metal1 area rule
        vwire(METAL1, x + 1.48, row.nb + 0.15, row.nt - 0.15)
        via(x + TRACK["pass"], row.pad, 1, 2, "nv")
        via(wal_pad, row.pad, 1, 3, "nbh")
    hwire(METAL3, 0.11, WIDTH - 0.11, row.pad)
    via(TRACK["wal"], row.pad, 2, 3, "vh")
    periphery_rails(row)
    return row


def equalisers(y):
    row = Row(y, 0.5, 1.0)
    for c in range(COLUMNS):
        x = c * PITCH
        eq_pad, eqb = row.inverter(x + 0.72, 0.3, 0.5, gated="n")
        source, middle = row.sources[:2]
        sleep_rail("vssg", x + 0.94, middle, source)
        eqb_in, clamp = row.inverter(x + 1.74, 0.5, 1.0, gated="p", shift=True)
        sleep_rail("vddg", *row.sources[2:])
        hwire(METAL1, eqb, eqb_in, row.pad)
        via(clamp, row.nt - 0.25, 1, 2, "vv")
        ports[f"EQ{c}"] = (METAL1, eq_pad, row.pad)
    periphery_rails(row)
    return row


def selects(y):
    row = Row(y, 0.5, 1.0)
    for c in range(COLUMNS):
        x = c * PITCH
        pass_in, passed = row.inverter(x + 0.355, 0.5, 1.0, mirror=True, gated="p")
        sleep_rail("vddg", *row.sources[2:])
        csel_pad, cselb = row.inverter(x + 1.4, 0.5, 1.0, gated="n")
        source, middle = row.sources[:2]
        sleep_rail("vssg", x + 1.515, middle, source)
        hwire(METAL1, pass_in, cselb, row.jog)
        vwire(METAL1, pass_in, row.jog, row.pad)
        via(passed, row.nt - 0.25, 1, 2, "vv")
        ports[f"CSEL{c}"] = (METAL1, csel_pad, row.pad)
    periphery_rails(row)
    return row


def clamps_and_headers(y):
    row = Row(y, 0.6, 3.0, gap=1.3)
    bar = row.pb - 0.35
    for c in range(COLUMNS):
        x = c * PITCH
        left, right = row.nmos(x + 0.81, 0.6), row.nmos(x + 2.19, 0.6)
        left.strip_to(1, row.vss)
        right.strip_to(0, row.vss)
        for strip in (left.strips[0], right.strips[1]):
            via(strip, left.middle, 1, 2, "nv")
            box(METAL1, strip, row.nb + 0.22, STRIP, 0.52)
        pads = (left.gate_contact(0, row.pad), right.gate_contact(0, row.pad))
        hwire(METAL1, pads[0], pads[1], row.pad)
        via(x + TRACK["clamp"], row.pad, 1, 2, "hv")

        header = row.pmos(x + 1.29, 3.0, nf=2)
        header.strip_to(0, row.vdd)
        header.strip_to(2, row.vdd)
        via(header.strips[1], header.middle, 1, 2, "vv")
        header.gate_bar([0, 1], bar)
        box(CONT, header.strips[1], bar, CONTACT, CONTACT)
        box(METAL1, header.strips[1], bar, PAD, PAD)
        hwire(METAL1, header.strips[1], x + TRACK["assist"], bar)
        via(x + TRACK["assist"], bar, 1, 2, "hv")

    # sleep header of the second stages, 2 x 2 um in each of the first two tiles, gate on sleepb
    gate_level = row.pb + 0.5
    for c in (0, 1):
        x = c * PITCH
        sleep_header = row.pmos(x + 2.9, 2.0, nf=2)
        sleep_header.strip_to(0, row.vdd)
        sleep_header.strip_to(2, row.vdd)
        sleep_header.gate_bar([0, 1], gate_level)
        box(CONT, sleep_header.strips[1], gate_level, CONTACT, CONTACT)
        box(METAL1, sleep_header.strips[1], gate_level, PAD, PAD)
        via(sleep_header.strips[1], gate_level, 1, 3, "nth")
        sleep_rail("vddg", sleep_header.strips[1], sleep_header.middle)
        # pSD bridged to the next tile's header, closer than the pSD space
        rect(PSD, sleep_header.right, sleep_header.y - 0.3, x + PITCH + 1.29, sleep_header.top + 0.3)
    sleep_lines["sleepb"].append(gate_level)
    periphery_rails(row)
    return row


def pass_gates(y):
    row = Row(y, 1.5, 0.0, below=0.95, pmos=False)
    low = row.nb - 0.35
    dl, dlb = row.nt + 0.35, row.nt + 0.85
    for c in range(COLUMNS):
        x = c * PITCH
        true_n, comp_n = row.nmos(x + 0.3, 1.5), row.nmos(x + 2.7, 1.5)
        via(true_n.strips[1], true_n.middle, 1, 2, "vv")
        via(comp_n.strips[0], comp_n.middle, 1, 2, "vv")
        vwire(METAL1, true_n.strips[0], true_n.middle, dl)
        vwire(METAL1, comp_n.strips[1], comp_n.middle, dlb)
        via(true_n.strips[0], dl, 1, 3, "vth")
        via(comp_n.strips[1], dlb, 1, 3, "vth")

        # pass below the pair, joined on metal3
        xa, xb = true_n.gate_contact(0, low, -0.2), comp_n.gate_contact(0, low, 0.2)
        via(xa, low, 1, 3, "nth")
        via(xb, low, 1, 3, "nth")
        hwire(METAL3, xa, xb, low)

    hwire(METAL3, 0.45, TRUNK["DL"], dl)
    hwire(METAL3, PITCH - 0.44, COLUMNS * PITCH - 0.44, dlb)
    for net, level in (("DL", dl), ("DLB", dlb)):
        via(TRUNK[net], level, 3, 4, "hv")
        trunk_span.setdefault(net, []).append(level)
    periphery_rails(row)
    row.top = row.nt + 1.3
    return row


def share_capacitor(top, reset):
    # MIM under the periphery; its top plate comes down through TopVia1 and Via4 to the share line on metal4,
    # its bottom plate through Via4 to the VSS trunk
    side = 14.0
    x0, y1 = (WIDTH - side) / 2, top
    y0 = y1 - side
    rect(MIM, x0, y0, x0 + side, y1)
    rect(METAL5, x0 - 0.6, y0 - 1.6, x0 + side + 0.6, y1 + 0.6)
    count = int((side - 2 * 0.36 + 0.84) / (0.42 + 0.84) + 1e-6)
    start = (side - (count * 1.26 - 0.84)) / 2
    for i in range(count):
        for j in range(count):
            box(VMIM, x0 + start + 0.21 + i * 1.26, y0 + start + 0.21 + j * 1.26, 0.42, 0.42)
    rect(TOPMETAL1, x0 + start - 0.42, y0 + start - 0.42, x0 + side - start + 0.42, y1 - start + 0.42)

    # top plate out above the capacitor
    island = y1 + 2.0
    rect(TOPMETAL1, SHARE - 0.82, y1 - start, SHARE + 0.82, island + 0.63)
    rect(METAL5, SHARE - 0.31, island - 0.31, SHARE + 0.31, island + 1.0)
    box(TOPVIA1, SHARE, island, 0.42, 0.42)
    box(VIA4, SHARE, island + 0.7, VIA, VIA)
    box(METAL4, SHARE, island + 0.7, PAD, PAD)
    vwire(METAL4, SHARE, island + 0.7, reset)

    # bottom plate to VSS
    for x in (TRUNK["VSS"] - 0.45, TRUNK["VSS"], TRUNK["VSS"] + 0.45):
        box(VIA4, x, y0 - 1.1, VIA, VIA)
    hwire(METAL4, TRUNK["VSS"] - 0.45, TRUNK["VSS"] + 0.45, y0 - 1.1, 0.29)


def column_periphery(y):
    wa, reset = wa_buffer(y)
    switches, share = share_switches(wa.vdd + 0.78, wa.nb + 0.86)
    logic = assist_logic(switches.nt + 1.0)
    eq = equalisers(logic.vdd + 0.78)
    select = selects(eq.vdd + 0.78)
    clamps = clamps_and_headers(select.vdd + 0.78)
    gates = pass_gates(clamps.vdd + 0.78)
    top = gates.top
    vwire(METAL4, SHARE, reset, share)
    draw_sleep_lines()

    # vertical tracks of each tile
    track("wal", 0, wa.jog, logic.pad)
    for c in range(COLUMNS):
        x = c * PITCH
        track("vddc", c, switches.nb + 1.5, top - 0.11)
        track("pass", c, logic.pad, gates.nb - 0.35)
        track("assist", c, switches.pad, clamps.pb - 0.35)
        track("clamp", c, eq.nt - 0.25, clamps.pad)
        track("bl", c, clamps.nb + 0.3, top - 0.11)
        track("blb", c, clamps.nb + 0.3, top - 0.11)
        for name, port in (("bl", "BL"), ("blb", "BLB"), ("vddc", "VDDC")):
            ports[f"{port}{c}"] = (METAL2, x + TRACK[name], top - 0.2)
    return wa, reset


ports = {}
trunk_span = {}
riser_tops = {}
riser_bottom = {}
riser_ends = {}


def draw_trunks():
    for net, x in TRUNK.items():
        ys = trunk_span.get(net)
        if ys:
            vwire(METAL4, x, min(ys), max(ys))
            ports.setdefault(net, (METAL4, x, min(ys)))


def datapath():
    write = write_driver(0.0)
    loads = sense_amplifier(write.vdd + 0.78)
    wa, reset = column_periphery(loads.nt + 1.0)
    share_capacitor(wa.vss - 3.5, reset)
    for net in ("SLEEP_N", "awake"):
        vwire(METAL4, RISER[net], riser_bottom[net], riser_tops[net])


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/doolatch_datapath.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    block = sys.argv[sys.argv.index("--block") + 1] if "--block" in sys.argv else "datapath"
    cell.name = "doolatch_" + block
    if block == "write":
        write_driver(0.0)
    elif block == "sense":
        sense_amplifier(0.0)
    else:
        datapath()
    draw_trunks()
    for name, (layer, x, y) in ports.items():
        label(name, layer, x, y)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)


if __name__ == "__main__":
    main()
