#!/usr/bin/env python3
"""Layout of the woomix mixer core (circuits/mixer_core.spice), both paths.

Run by `make layout` with $PYTHON_EXE: writes build/gds/mixer_core.gds.
The devices come from the kit's own Magic generators (run in batch here); this script
only places them and draws the wires. Coordinates are in um, x = 0 is the core's axis.

Floor plan, bottom to top:
  LO inputs, the four last inverters in one row       order  a_i  a_q  b_q  b_i
  the four coupling MIMs above their inverters, vss walls between them
  the four gate bias resistors, then the gate buses (shielded by vss lines)
  the pair row: eight pairs as sixteen halves, interleaved, a dummy at each end,
    vss lines between halves and a window for each MIM's gate drop
  the x and summing buses, I and Q apart by vss lines
  the transconductor quad, two rows of four halves, common centroid
  the bleeders, two rows of four halves, common centroid
  the bleeder degeneration resistors, p_i n_i below p_q n_q
Every pair of a path's a and b parts (and p and n parts) sits mirrored about x = 0.
"""
import os
import subprocess
import sys
import tempfile

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A"

# device cells from the kit's generators: name -> (generator, parameters)
DEVICES = {
    "gm": ("nfet_01v8", "w 5 l 0.5 nf 8"),        # transconductor half, 40/0.5
    "pair": ("nfet_01v8", "w 4.5 l 0.2 nf 3"),    # pair half, 13.5/0.2 (also the dummies)
    "invn": ("nfet_01v8", "w 2.6 l 0.5 nf 2"),    # inverter nfet, 5.2/0.5
    "invp": ("pfet_01v8", "w 6.2 l 0.5 nf 2"),    # inverter pfet, 12.4/0.5
    "bleed": ("pfet_01v8", "w 20 l 0.5 nf 15"),   # bleeder half, 300/0.5
    "cc": ("cap_mim_m3_1", "w 12 l 30"),          # coupling MIM, upright
    "rb": ("res_high_po_0p35", "w 0.35 l 7.5"),   # gate bias resistor
    "rd": ("res_high_po_5p73", "w 5.73 l 15.75 nx 5"),  # bleeder degeneration, 5 strips
}

LAYERS = {
    "nwell": (64, 20), "tap": (65, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "m2.label": (69, 5), "m3.label": (70, 5), "m2.pin": (69, 16), "m3.pin": (70, 16),
    "boundary": (235, 4),
}


def generate(tmp):
    """Run the kit's Magic generators once, one GDS a device."""
    lines = []
    for name, (gen, params) in DEVICES.items():
        lines += [f"load {name} -silent", "box 0 0 0 0",
                  f"magic::gencell sky130::sky130_fd_pr__{gen} inst0 {params}",
                  "select top cell", f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    with open(os.path.join(tmp, "gen.tcl"), "w") as f:
        f.write("\n".join(lines) + "\n")
    rc = f"{PDK}/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "gen.tcl"],
                         cwd=tmp, capture_output=True, text=True, timeout=300)
    for name in DEVICES:
        if not os.path.exists(os.path.join(tmp, f"{name}.gds")):
            sys.exit(f"mixer_core layout: Magic wrote no {name}.gds\n{run.stdout}\n{run.stderr}")


ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("mixer_core")


def L(name):
    return ly.layer(*LAYERS[name])


def grid(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(L(layer)).insert(db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))


def hw(layer, x0, x1, y, w):
    box(layer, x0, y - w / 2, x1, y + w / 2)


def vw(layer, x, y0, y1, w):
    box(layer, x - w / 2, y0, x + w / 2, y1)


# cut half size, then the metal below and above with their half sizes
VIAS = {
    "via1": (.075, ("m1", .16), ("m2", .16)),
    "via2": (.1, ("m2", .185), ("m3", .2)),
    "via3": (.1, ("m3", .2), ("m4", .2)),
}


def via(cut, x, y):
    x, y = grid(x), grid(y)
    size, *metals = VIAS[cut]
    box(cut, x - size, y - size, x + size, y + size)
    for layer, half in metals:
        box(layer, x - half, y - half, x + half, y + half)


def via1(x, y):
    via("via1", x, y)


def via2(x, y):
    via("via2", x, y)


def via3(x, y):
    via("via3", x, y)


def via12_3(x, y):
    via1(x, y)
    via2(x, y)


def label(layer, x, y, text, w=0.4):
    """A port: pin shape and text on the metal, in the top cell."""
    box(layer + ".pin", x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    top.shapes(L(layer + ".label")).insert(db.DText(text, db.DTrans(db.DVector(grid(x), grid(y)))))


# ---------------------------------------------------------------- device cells

CELLS = {}
with tempfile.TemporaryDirectory(prefix="mixer_core_") as tmpdir:
    generate(tmpdir)
    for name in DEVICES:
        src = db.Layout()
        src.read(os.path.join(tmpdir, f"{name}.gds"))
        dev = [c for c in src.each_cell() if c.name != name]
        if len(dev) != 1:
            sys.exit(f"mixer_core layout: {name}.gds holds {len(dev)} device cells")
        cell = ly.create_cell(dev[0].name)
        cell.copy_tree(dev[0])
        CELLS[name] = cell


def boxes(cell, layer, trans):
    reg = db.Region(cell.begin_shapes_rec(L(layer))).merged()
    return [db.DBox(p.bbox().left * ly.dbu, p.bbox().bottom * ly.dbu,
                    p.bbox().right * ly.dbu, p.bbox().top * ly.dbu).transformed(trans)
            for p in reg.each()]


class Unit:
    """One generated device placed with its bounding box's lower left at (x, y).

    flip mirrors it about its horizontal axis, rot turns it by 90 degrees.
    stripes: source/drain met1 strips, left to right (even index: s, odd: d);
    bot, top: gate contact pads; guard: outer edge of the guard ring's li."""

    def __init__(self, name, x, y, flip=False, rot=False, mirror=False):
        cell = CELLS[name]
        bb = cell.dbbox()
        angle = (90 if rot else 0) + (180 if mirror else 0)
        flip = flip != mirror
        t = db.DCplxTrans(1, angle, flip, 0, 0)
        b2 = bb.transformed(t)
        t = db.DCplxTrans(1, angle, flip, grid(x - b2.left), grid(y - b2.bottom))
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        self.bb = bb.transformed(t)
        m1 = boxes(cell, "m1", t)
        li = boxes(cell, "li", t)
        self.guard = max(li, key=lambda b: b.area()) if li else self.bb
        if name in ("cc", "rb", "rd"):
            self.m1 = m1
            self.m4 = boxes(cell, "m4", t)
            return
        tall = [b for b in m1 if b.height() > 1.0]
        pads = [b for b in m1 if b.height() <= 1.0]
        self.stripes = sorted(tall, key=lambda b: b.left)
        cy = self.bb.center().y
        self.bot = sorted([p for p in pads if p.center().y < cy], key=lambda b: b.left)
        self.top = sorted([p for p in pads if p.center().y > cy], key=lambda b: b.left)

    def s(self):
        return self.stripes[0::2]

    def d(self):
        return self.stripes[1::2]

    def gate_bar(self, side):
        """met1 over the gate pads of one side, widened away from the stripes for a via.
        Returns the y of a via1 centre on it."""
        pads = self.bot if side == "bot" else self.top
        x0, x1 = pads[0].left, pads[-1].right
        if side == "bot":
            y0, y1 = pads[0].bottom - 0.095, pads[0].top
        else:
            y0, y1 = pads[0].bottom, pads[0].top + 0.095
        box("m1", x0, y0, x1, y1)
        return (y0 + y1) / 2

    def strap(self, stripes, y, x0=None, x1=None, layer="m2"):
        """via1 on each stripe at y (met1 widened there), met2 strap across them."""
        for s in stripes:
            xc = s.center().x
            box("m1", xc - .13, y - .16, xc + .13, y + .16)
            box("via1", xc - .075, y - .075, xc + .075, y + .075)
        xa = min(s.center().x for s in stripes) - .13 if x0 is None else x0
        xb = max(s.center().x for s in stripes) + .13 if x1 is None else x1
        box("m2", xa, y - .16, xb, y + .16)

    def tie(self, side, step=0.5):
        """mcons along one side of the guard ring, met1 over them. Returns the met1 box."""
        g = self.guard
        if side in ("bot", "top"):
            yc = g.bottom + .085 if side == "bot" else g.top - .085
            x = g.left + .4
            while x < g.right - .4:
                box("mcon", x - .085, yc - .085, x + .085, yc + .085)
                x += step
            b = db.DBox(g.left + .25, yc - .115, g.right - .25, yc + .115)
        else:
            xc = g.left + .085 if side == "left" else g.right - .085
            y = g.bottom + .4
            while y < g.top - .4:
                box("mcon", xc - .085, y - .085, xc + .085, y + .085)
                y += step
            b = db.DBox(xc - .115, g.bottom + .25, xc + .115, g.top - .25)
        box("m1", b.left, b.bottom, b.right, b.top)
        return b


# ---------------------------------------------------------------- vertical met3 tracks
# Every vertical met3 wire is drawn through vseg and remembered, so that a spine can be
# placed where it is free along its strap (pick).
VSEGS = []


def vseg(net, x, y0, y1, w=0.4):
    y0, y1 = min(y0, y1), max(y0, y1)
    vw("m3", x, y0, y1, w)
    VSEGS.append((x, y0, y1, w, net))


def free(net, x, y0, y1, w=0.4):
    y0, y1 = min(y0, y1), max(y0, y1)
    for (xs, a, b, ws, n) in VSEGS:
        near = b > y0 - 0.5 and a < y1 + 0.5 and abs(xs - x) < (w + ws) / 2 + 0.35
        if near and (n != net or abs(xs - x) > 0.001):
            return False
    return True


def pick(net, cands, y0, y1):
    for x in cands:
        if free(net, x, y0, y1):
            return x
    sys.exit(f"mixer_core layout: no free met3 track for {net} near x = {cands[0]:.2f}")


# ---------------------------------------------------------------- floor plan

def dims(name):
    return CELLS[name].dbbox().width(), CELLS[name].dbbox().height()


W_GM, H_GM = dims("gm")
W_PR, H_PR = dims("pair")
W_BL, H_BL = dims("bleed")
W_CC, H_CC = dims("cc")
W_RD, H_RD = dims("rd")
W_IN, H_IN = dims("invn")
W_IP, H_IP = dims("invp")

HALF = 42.0                 # half width of the core, to the supply rails' outer edges
RAIL_W = 2.0                # vertical vss and vdd rails on met3 at both edges
X_VSS = HALF - 1.0          # rail centres: vss outside, vdd inside
X_VDD = HALF - 3.6
X_BUS = HALF - 4.6          # inner buses end at the vdd rail's inner edge
Y0 = 0.0

# ---------------------------------------------------------------- LO inverters
# n halves over a vss strap, p halves above under a vdd strap; input from the bottom edge
# between two vss shields, output straight up into its MIM's bottom plate. Inverter k
# sits under MIM k, and the right two are the mirror images of the left two.
PATHS = ["a_i", "a_q", "b_q", "b_i"]
LO_IN = {"a_i": "lo0b", "a_q": "lo45b", "b_q": "lo225b", "b_i": "lo180b"}
CAP_GAP = 3.2
cap_x = [(-2 * W_CC - 1.5 * CAP_GAP) + k * (W_CC + CAP_GAP) for k in range(4)]

y_lo_pin = Y0 + 0.4
y_vss_inv = Y0 + 2.2
y_n = Y0 + 3.0
y_p = y_n + H_IN + 1.2
y_vdd_inv = y_p + H_IP + 0.5
y_cap = y_vdd_inv + 1.5

for k, p in enumerate(PATHS):
    sg = 1 if k < 2 else -1               # +1 left half, -1 right half (mirrored)
    xcap = cap_x[k] + W_CC / 2
    xc = xcap - sg * 2.0
    n = Unit("invn", xc - W_IN / 2, y_n, mirror=sg < 0)
    pp = Unit("invp", xc - W_IP / 2, y_p, mirror=sg < 0)
    yb = n.gate_bar("bot")
    n.gate_bar("top")
    pp.gate_bar("bot")
    xg = xc
    box("m1", xg - .2, n.top[0].bottom, xg + .2, pp.bot[0].top)
    via12_3(xg, yb)
    vseg(LO_IN[p], xg, y_lo_pin - .2, yb + .2)
    label("m3", xg, y_lo_pin, LO_IN[p])
    for dx in (-1.2, 1.2):                # the same vss shields beside every LO line
        vseg("vss", xg + dx, y_lo_pin - .2, y_vss_inv + .2)
        via2(xg + dx, y_vss_inv)
    ys_n = n.stripes[0].bottom + 0.45
    yd_n = n.stripes[0].top - 0.45
    n.strap(n.s(), ys_n)
    n.strap(n.d(), yd_n)
    ys_p = pp.stripes[0].top - 0.45
    yd_p = pp.stripes[0].bottom + 0.45
    pp.strap(pp.s(), ys_p)
    pp.strap(pp.d(), yd_p)
    xd = n.d()[0].center().x
    xo = xd + sg * 2.2                    # output spine, outward of the gate column
    box("m2", min(xd, xo) - .2, yd_n - .16, max(xd, xo) + .2, yd_n + .16)
    box("m2", min(xd, xo) - .2, yd_p - .16, max(xd, xo) + .2, yd_p + .16)
    via2(xo, yd_n)
    via2(xo, yd_p)
    vseg("l" + p, xo, yd_n - .2, y_cap + 1.0)      # into the MIM's bottom plate
    # n sources down to the vss strap, p sources up to the vdd strap (inward side)
    xs_n = xc - sg * (W_IN / 2 + 0.5)
    box("m2", min(xs_n, xc) - .2, ys_n - .16, max(xs_n, xc), ys_n + .16)
    via2(xs_n, ys_n)
    vseg("vss", xs_n, y_vss_inv - .2, ys_n + .2)
    via2(xs_n, y_vss_inv)
    xs_p = xc - sg * (W_IP / 2 + 0.5)
    box("m2", min(xs_p, xc) - .2, ys_p - .16, max(xs_p, xc), ys_p + .16)
    via2(xs_p, ys_p)
    vseg("vdd", xs_p, ys_p - .2, y_vdd_inv + .2)
    via2(xs_p, y_vdd_inv)
    t = n.tie("bot")
    for x in (t.left + .3, t.right - .3):
        box("m1", x - .16, y_vss_inv, x + .16, t.top)
        via1(x, y_vss_inv)
    t = pp.tie("top")
    for x in (t.left + .3, t.right - .3):
        box("m1", x - .16, t.bottom, x + .16, y_vdd_inv)
        via1(x, y_vdd_inv)

hw("m2", -HALF, HALF, y_vss_inv, 0.6)
hw("m2", -HALF, HALF, y_vdd_inv, 0.6)

# ---------------------------------------------------------------- coupling MIMs
caps = {}
for k, p in enumerate(PATHS):
    caps[p] = Unit("cc", cap_x[k], y_cap, mirror=k >= 2)
y_cap_top = y_cap + H_CC

# vss walls on met3 beside every bottom plate, 1.4 um away on both sides, so that each LO line
# sees the same neighbours and no other LO line
wall_x = [cap_x[0] - 1.6] + [cap_x[k] + W_CC + CAP_GAP / 2 for k in range(3)] + [cap_x[3] + W_CC + 1.6]
# The walls go up to met4 as well, where each MIM has its top plate and the strip that brings
# its bottom plate up: without them a path's two bottom-plate strips face each other in the
# middle gap, which loads the Q lines more than the I lines.
for x in wall_x:
    vseg("vss", x, y_vss_inv - .2, y_cap_top, 0.4)
    via2(x, y_vss_inv)
    vw("m4", x, y_cap, y_cap_top, 0.4)
    for y in (y_cap + 1.0, y_cap + H_CC / 2, y_cap_top - 1.0):
        via3(x, y)

y_rb = y_cap_top + 2.0
y_vbpair = y_rb - 0.75
y_gbus0 = y_rb + 3.0
GBUS = ["vss", "ga_i", "vss", "ga_q", "vss", "gb_q", "vss", "gb_i", "vss"]
GP = 1.2
y_g = {n: y_gbus0 + i * GP for i, n in enumerate(GBUS) if n != "vss"}
y_gshield = [y_gbus0 + i * GP for i, n in enumerate(GBUS) if n == "vss"]
y_gtop = y_gbus0 + (len(GBUS) - 1) * GP
NET_G = {"a_i": "ga_i", "a_q": "ga_q", "b_q": "gb_q", "b_i": "gb_i"}

# ---------------------------------------------------------------- pair row
# halves: p_a/p_b drive sum_p from x_p, n_a/n_b drive sum_n from x_n; I and Q interleaved,
# the sequence mirrored about x = 0 so that every device's centroid is on the axis.
HALF_ROW = ["pa_i", "pa_q", "pb_i", "pb_q", "na_i", "na_q", "nb_i", "nb_q"]
ROW = ["dummy"] + HALF_ROW + HALF_ROW[::-1] + ["dummy"]
# Halves 0.8 um apart, room for a vss shield, and two 2.3 um windows a side where a MIM's gate
# drop comes up between two shields: so no drop runs beside a pair's gate spine.
GAP, WINDOW = 0.8, 2.3
WINDOW_AFTER = (8, 4)        # windows outward of these halves, counted from the row's left end
row_x, gap_x, drop_x = [0.0] * len(ROW), [], []
edge = -GAP / 2
for k in range(len(ROW) // 2 - 1, -1, -1):
    row_x[k] = edge - W_PR
    edge = row_x[k]
    if k == 0:
        break
    if k in WINDOW_AFTER:
        gap_x += [edge - 0.4, edge - WINDOW + 0.4]
        drop_x.append(edge - WINDOW / 2)
        edge -= WINDOW
    else:
        gap_x.append(edge - GAP / 2)
        edge -= GAP
for k in range(len(ROW) // 2):
    row_x[len(ROW) - 1 - k] = -row_x[k] - W_PR
gap_x = gap_x + [0.0] + [-x for x in gap_x]
drop_x = sorted(drop_x + [-x for x in drop_x])      # a_i, a_q, b_q, b_i
y_pr = y_gtop + 1.0
# vss shields keep the I and Q nets apart, and the x nets away from the sums
UP = ["xp_i", "xn_i", "vss", "xp_q", "xn_q", "vss", "sum_ip", "sum_in", "vss", "sum_qp", "sum_qn", "vss"]
UP_P = 1.0
y_up0 = y_pr + H_PR + 1.2
y_up = {n: y_up0 + i * UP_P for i, n in enumerate(UP) if n != "vss"}
y_upshield = [y_up0 + i * UP_P for i, n in enumerate(UP) if n == "vss"]
y_uptop = y_up0 + (len(UP) - 1) * UP_P
y_xbot = min(y_up[n] for n in y_up if n.startswith("x"))
y_xtop = max(y_up[n] for n in y_up if n.startswith("x"))


def pair_nets(h):
    side, gate, path = h[0], h[1], h[3]
    src = ("xp_" if side == "p" else "xn_") + path
    drn = "sum_" + path + side
    return f"g{gate}_{path}", src, drn


for k, h in enumerate(ROW):
    u = Unit("pair", row_x[k], y_pr)
    sg = 1 if u.bb.center().x < 0 else -1
    yb = u.gate_bar("bot")
    yt = u.gate_bar("top")
    xg = u.top[0].center().x
    via12_3(xg, yb)
    via12_3(xg, yt)
    ys = u.stripes[0].bottom + 1.4
    yd = u.stripes[0].top - 1.4
    t = u.tie("bot")
    xt = t.left + .16 if sg > 0 else t.right - .16
    box("m1", xt - .16, y_gshield[-1], xt + .16, t.top)
    via1(xt, y_gshield[-1])
    if h == "dummy":
        # gate, source and drain all on vss: one strap, one spine down to the top shield
        u.strap(u.stripes, ys)
        via2(xg, ys)
        vseg("vss", xg, y_gshield[-1] - .2, yt + .2)
        via2(xg, y_gshield[-1])
        continue
    g, src, drn = pair_nets(h)
    xs = u.bb.left + 0.35 if sg > 0 else u.bb.right - 0.35
    xd = u.bb.right - 0.45 if sg > 0 else u.bb.left + 0.45
    u.strap(u.s(), ys, x0=min(xs, u.s()[0].center().x) - .2, x1=max(xs, u.s()[-1].center().x) + .2)
    u.strap(u.d(), yd, x0=min(xd, u.d()[0].center().x) - .2, x1=max(xd, u.d()[-1].center().x) + .2)
    vseg(g, xg, y_gbus0 - .2, yt + .2)     # past every gate bus: all spines alike
    via2(xg, y_g[g])
    via2(xs, ys)
    vseg(src, xs, ys - .2, y_xtop + .2)    # past every x bus: the four x nets alike
    via2(xs, y_up[src])
    via2(xd, yd)
    vseg(drn, xd, yd - .2, y_up[drn] + .2)
    via2(xd, y_up[drn])

# vss shields between the halves, from the lowest gate shield to the top of the drain buses,
# so that no gate spine or drain wire runs beside another path's
for x in gap_x:
    at_window = any(abs(x - d) < 1.0 for d in drop_x)
    vseg("vss", x, (y_cap_top + 1.4) if at_window else (y_gshield[0] - .2), y_upshield[-1] + .2)
    for y in y_gshield + y_upshield:
        via2(x, y)

for n, y in y_up.items():
    hw("m2", -X_BUS, X_BUS, y, 0.3)
for y in y_upshield:
    hw("m2", -HALF, HALF, y, 0.3)

# ---------------------------------------------------------------- MIM top plates to the gate buses
# Each top plate (met4) drops on met3 in its window of the pair row, between two vss lines, past
# every gate bus to the top shield with a via only at its own bus, so the four gate wires have
# the same length and the same neighbours.
for k, p in enumerate(PATHS):
    c = caps[p]
    sg = 1 if k < 2 else -1
    plate = max(c.m4, key=lambda b: b.area())
    xdrop = drop_x[k]
    if not plate.left + 0.5 < xdrop < plate.right - 0.5:
        sys.exit(f"mixer_core layout: the {p} drop at {xdrop:.2f} misses its top plate")
    vw("m4", xdrop, plate.top - 1.0, y_rb + 1.0, 0.8)
    via3(xdrop, y_rb + 0.8)
    vseg(NET_G[p], xdrop, y_rb - .3, y_gtop + .2)
    via2(xdrop, y_g[NET_G[p]])
    # gate bias resistor laid flat outward of the drop, vbpair at its far end
    r = Unit("rb", xdrop - 1.2 - dims("rb")[1] if sg > 0 else xdrop + 1.2, y_rb - 0.9, rot=True)
    pads = sorted(r.m1, key=lambda b: b.left)
    near, far = (pads[-1], pads[0]) if sg > 0 else (pads[0], pads[-1])
    box("m1", min(xdrop, near.left), near.bottom, max(xdrop, near.right), near.top)
    via12_3(xdrop, near.center().y)
    via1(far.center().x, far.center().y)
    box("m2", far.center().x - .16, y_vbpair - .16, far.center().x + .16, far.center().y)
hw("m2", -HALF - 2.0, X_BUS, y_vbpair, 0.32)
label("m2", -HALF - 1.8, y_vbpair, "vbpair", w=0.32)

for y in y_gshield:
    hw("m2", -HALF, HALF, y, 0.3)
for n, y in y_g.items():
    hw("m2", -X_BUS, X_BUS, y, 0.3)

# ---------------------------------------------------------------- transconductor quad
# columns A B C D in the lower row and D C B A in the upper: every device's two halves
# share one centroid, so a gradient in x or y moves all four alike.
QUAD = [["gp_i", "gn_i", "gp_q", "gn_q"], ["gn_q", "gp_q", "gn_i", "gp_i"]]
GM_PITCH = W_GM + 1.6        # the vss rail between columns sits in the gap
x_q0 = -2 * GM_PITCH + 0.8
y_q0 = y_uptop + 1.6
CH = 2.4
y_q1 = y_q0 + H_GM + CH
y_rfp = y_q0 + H_GM + 0.8
y_rfn = y_rfp + 0.8
y_qtop = y_q1 + H_GM
y_vssq = y_qtop + 0.6
# vss rails between the columns, first, so that the drains' drops are chosen clear of them
x_vssq = sorted(set(grid(x_q0 + col * GM_PITCH + dx) for col in range(4) for dx in (-.8, W_GM + .8)))
for xv in x_vssq:
    vseg("vss", xv, y_uptop + 0.6, y_vssq + 0.3)
    via2(xv, y_vssq)
for row, names in enumerate(QUAD):
    for col, h in enumerate(names):
        x = x_q0 + col * GM_PITCH
        u = Unit("gm", x, y_q0 if row == 0 else y_q1)
        ybar = u.gate_bar("top" if row == 0 else "bot")
        pads = u.top if row == 0 else u.bot
        j = 2 if row == 0 else 4
        xj = (pads[j].center().x + pads[j + 1].center().x) / 2
        yline = y_rfp if h.startswith("gp") else y_rfn
        box("m1", xj - .16, min(ybar, yline), xj + .16, max(ybar, yline))
        via1(xj, yline)
        ys = u.stripes[0].bottom + 1.2 if row == 0 else u.stripes[0].top - 1.2
        yd = u.stripes[0].top - 1.2 if row == 0 else u.stripes[0].bottom + 1.2
        u.strap(u.s(), ys, x0=u.bb.left - .9, x1=u.bb.right + .9)
        u.strap(u.d(), yd, x0=u.bb.left - .3, x1=u.bb.right + .3)
        for xv in (u.bb.left - .8, u.bb.right + .8):
            via2(xv, ys)
        net = "x" + h[1] + "_" + h[3]
        d0, d1 = u.bb.left - .2, u.bb.right + .2
        cands = [d0 + 0.1 * i for i in range(int((d1 - d0) / 0.1) + 1)]
        cands.sort(key=lambda c: abs(c - u.bb.center().x) if row == 0 else -abs(c - u.bb.center().x))
        xdrop = pick(net, cands, y_xbot - .2, yd + .2)
        via2(xdrop, yd)
        vseg(net, xdrop, y_xbot - .2, yd + .2)      # past every x bus, as the pairs' spines
        via2(xdrop, y_up[net])
        u.tie("bot" if row == 0 else "top")
hw("m2", -HALF - 2.0, x_q0 + 4 * GM_PITCH, y_rfp, 0.3)
hw("m2", x_q0 - 1.6, HALF + 2.0, y_rfn, 0.3)
label("m2", -HALF - 1.8, y_rfp, "rfp", w=0.3)
label("m2", HALF + 1.8, y_rfn, "rfn", w=0.3)
hw("m2", -HALF, HALF, y_vssq, 0.6)

# ---------------------------------------------------------------- bleeders
# two rows of four halves, common centroid; a path's p and n halves mirror each other
BLEED = [["bp_i", "bp_q", "bn_q", "bn_i"], ["bn_i", "bn_q", "bp_q", "bp_i"]]
BL_PITCH = W_BL + 0.4        # implants apart; one nwell over the row
x_b0 = -2 * BL_PITCH + 0.2
y_vbp0 = y_vssq + 1.0
y_b0 = y_vbp0 + 2.0
y_vdd_b0 = y_b0 + H_BL + 0.4
y_vbp1 = y_vdd_b0 + 1.0
y_b1 = y_vbp1 + 2.0
y_vdd_b1 = y_b1 + H_BL + 0.4
BS = ["bsp_i", "bsn_i", "vss", "bsp_q", "bsn_q", "vss"]
y_bs = {n: y_vdd_b1 + 1.0 + i * UP_P for i, n in enumerate(BS) if n != "vss"}
y_bsshield = [y_vdd_b1 + 1.0 + i * UP_P for i, n in enumerate(BS) if n == "vss"]
VBP_DY = 1.2                 # vbp_q line above vbp_i, a vss line between them
for row, names in enumerate(BLEED):
    y = y_b0 if row == 0 else y_b1
    y_vbp = y_vbp0 if row == 0 else y_vbp1
    y_vdd = y_vdd_b0 if row == 0 else y_vdd_b1
    for col, h in enumerate(names):
        u = Unit("bleed", x_b0 + col * BL_PITCH, y, mirror=col >= 2)
        path = h[3]
        sg = 1 if col < 2 else -1
        ybar = u.gate_bar("bot")
        yl = y_vbp if path == "i" else y_vbp + VBP_DY
        for pad in (u.bot[4], u.bot[-5]):
            xg = pad.center().x
            box("m1", xg - .16, yl - .16, xg + .16, ybar)
            via1(xg, yl)
        ys = u.stripes[0].top - 2.0
        yd = u.stripes[0].bottom + 2.0
        u.strap(u.s(), ys)
        u.strap(u.d(), yd)
        # spines in the unit's outer part, clear of the quad's met3
        outer = u.bb.left if sg > 0 else u.bb.right
        bs = "bs" + h[1] + "_" + path
        sn = "sum_" + path + h[1]
        # any place along the straps will do: a fine grid, outer side first
        span = [u.stripes[0].center().x + 0.1 * i for i in range(int((u.stripes[-1].center().x - u.stripes[0].center().x) / 0.1) + 1)]
        by_outer = sorted(span, key=lambda c: abs(c - outer))
        s_c = [c for c in by_outer if u.s()[0].center().x <= c <= u.s()[-1].center().x]
        d_c = [c for c in by_outer if u.d()[0].center().x <= c <= u.d()[-1].center().x]
        sx = pick(bs, s_c, ys - .2, y_bs[bs] + .2)
        dx = pick(sn, d_c, y_up[sn] - .2, yd + .2)
        via2(sx, ys)
        vseg(bs, sx, ys - .2, y_bs[bs] + .2)
        via2(sx, y_bs[bs])
        via2(dx, yd)
        vseg(sn, dx, y_up[sn] - .2, yd + .2)
        via2(dx, y_up[sn])
        t = u.tie("top")
        for x in (t.left + .3, t.center().x, t.right - .3):
            box("m1", x - .16, t.bottom, x + .16, y_vdd + .16)
            via1(x, y_vdd)
    box("nwell", x_b0, y, -x_b0, y + H_BL)
    hw("m2", -HALF - 2.0, HALF - 6, y_vbp, 0.3)
    hw("m2", -HALF, HALF, y_vbp + VBP_DY / 2, 0.3)
    hw("m2", -HALF + 6, HALF + 2.0, y_vbp + VBP_DY, 0.3)
    hw("m2", -HALF, HALF, y_vdd, 0.6)
label("m2", -HALF - 1.8, y_vbp0, "vbp_i", w=0.3)
label("m2", HALF + 1.8, y_vbp0 + VBP_DY, "vbp_q", w=0.3)
# the two rows' vbp lines joined outside the rails
vseg("vbp_i", -HALF - 1.0, y_vbp0 - .2, y_vbp1 + .2)
via2(-HALF - 1.0, y_vbp0)
via2(-HALF - 1.0, y_vbp1)
vseg("vbp_q", HALF + 1.0, y_vbp0 + VBP_DY - .2, y_vbp1 + VBP_DY + .2)
via2(HALF + 1.0, y_vbp0 + VBP_DY)
via2(HALF + 1.0, y_vbp1 + VBP_DY)
for n, y in y_bs.items():
    hw("m2", -X_BUS, X_BUS, y, 0.3)
for y in y_bsshield:
    hw("m2", -HALF, HALF, y, 0.3)

# ---------------------------------------------------------------- degeneration resistors
# five upright strips each, two rows of two: p_i n_i below, p_q n_q above, n mirroring p.
# Lower ends to the bleeder sources, upper ends to vdd.
RD = [["bsp_i", "bsn_i"], ["bsp_q", "bsn_q"]]
RD_GAP = 2.0
y_rd0 = max(y_bs.values()) + 1.5
y_vdd_rd0 = y_rd0 + H_RD + 0.8
y_rd1 = y_vdd_rd0 + 1.5
y_vdd_top = y_rd1 + H_RD + 0.8
for row, names in enumerate(RD):
    for col, n in enumerate(names):
        sg = 1 if col == 0 else -1
        r = Unit("rd", -W_RD - RD_GAP / 2 if col == 0 else RD_GAP / 2, y_rd0 if row == 0 else y_rd1,
                 mirror=col == 1)
        ends = {}
        for b in r.m1:
            ends.setdefault(round(b.center().y, 2), []).append(b)
        ylo, yhi = min(ends), max(ends)
        lo_pads, hi_pads = ends[ylo], ends[yhi]
        x0, x1 = min(b.left for b in lo_pads), max(b.right for b in lo_pads)
        box("m1", x0, min(b.bottom for b in lo_pads), x1, max(b.top for b in lo_pads))
        xb0, xb1 = min(b.left for b in hi_pads), max(b.right for b in hi_pads)
        yb1 = max(b.top for b in hi_pads)
        box("m1", xb0, min(b.bottom for b in hi_pads), xb1, yb1)
        y_vdd = y_vdd_rd0 if row == 0 else y_vdd_top
        box("m1", xb0 + 1.0, yb1, xb1 - 1.0, y_vdd + .16)
        for xx in (xb0 + 1.5, (xb0 + xb1) / 2, xb1 - 1.5):
            via1(xx, y_vdd)
        y_pad = (min(b.bottom for b in lo_pads) + max(b.top for b in lo_pads)) / 2
        if row == 0:
            box("m1", x0 + 1.0, y_bs[n] - .16, x1 - 1.0, y_pad)
            for xx in (x0 + 1.5, (x0 + x1) / 2, x1 - 1.5):
                via1(xx, y_bs[n])
        else:
            # over the lower resistor on met3, between its strips' contacts
            cands = [(x0 + x1) / 2 + sg * d for d in (0, 1.6, -1.6, 3.2, -3.2, 4.8, -4.8)]
            xs = pick(n, cands, y_bs[n] - .2, y_pad + .2)
            vseg(n, xs, y_bs[n] - .2, y_pad + .2)
            via2(xs, y_bs[n])
            via12_3(xs, y_pad)
    hw("m2", -HALF, HALF, y_vdd_rd0 if row == 0 else y_vdd_top, 0.6)

# ---------------------------------------------------------------- supply rails and ports
y_end = y_vdd_top + 1.0
for sg in (-1, 1):
    xv = sg * X_VSS
    xd = sg * X_VDD
    vseg("vss", xv, Y0, y_end, RAIL_W)
    vseg("vdd", xd, y_vss_inv + 1.0, y_end, RAIL_W)
    for y in [y_vss_inv, y_vssq, y_vbp0 + VBP_DY / 2, y_vbp1 + VBP_DY / 2] + y_gshield + y_upshield + y_bsshield:
        for dx in (-.6, 0, .6):
            via2(xv + dx, y)
    for y in (y_vdd_inv, y_vdd_b0, y_vdd_b1, y_vdd_rd0, y_vdd_top):
        for dx in (-.6, 0, .6):
            via2(xd + dx, y)
label("m3", -X_VSS, Y0 + 0.4, "vss")
label("m3", -X_VDD, y_end - 0.4, "vdd")
for n, sg in (("sum_ip", -1), ("sum_in", -1), ("sum_qp", 1), ("sum_qn", 1)):
    y = y_up[n]
    xe = sg * (HALF + 1.8)
    box("m2", min(xe, sg * (HALF - 6)) - .15, y - .15, max(xe, sg * (HALF - 6)) + .15, y + .15)
    label("m2", xe, y, n, w=0.3)

bb = top.dbbox()
box("boundary", bb.left, bb.bottom, bb.right, bb.top)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"mixer_core layout: {OUT}, {bb.width():.2f} x {bb.height():.2f} um")
