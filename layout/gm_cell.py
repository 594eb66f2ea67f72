import os
import sys

import klayout.db as db

# DEVICE SIZES
# w and l in um, keyed by the schematic's instance names. MIM entries are the plate's w and l.
# Shunt and mirror are pfet_01v8, every other pfet pfet_01v8_lvt.
REGULAR_PFETS = {"xsp1", "xsp2", "xsn1", "xsn2", "xmp1", "xmp2", "xmn1", "xmn2"}
LOADS = 8
SIZES = {
    # triode quad, section a
    "xqa1a": (0.55, 20), "xqa1b": (0.55, 20), "xqa2a": (0.55, 20), "xqa2b": (0.55, 20),
    "xqa3a": (0.55, 20), "xqa3b": (0.55, 20), "xqa4a": (0.55, 20), "xqa4b": (0.55, 20),
    # triode quad, section b
    "xqb1a": (0.8, 20), "xqb1b": (0.8, 20), "xqb2a": (0.8, 20), "xqb2b": (0.8, 20),
    "xqb3a": (0.8, 20), "xqb3b": (0.8, 20), "xqb4a": (0.8, 20), "xqb4b": (0.8, 20),
    # range switch
    "xsbpn": (1, 0.5), "xsbpp": (1, 1), "xsbpo": (1, 0.5),
    "xsbnn": (1, 0.5), "xsbnp": (1, 1), "xsbno": (1, 0.5),
    # source-follower loops
    "xfp": (20, 12), "xfn": (20, 12),
    **{f"xl{side}{i}": (7.6, 20) for side in "pn" for i in range(1, 9)},
    "xsp1": (3.4, 17), "xsp2": (3.4, 17), "xspc": (4, 2),
    "xsn1": (3.4, 17), "xsn2": (3.4, 17), "xsnc": (4, 2),
    # output mirrors
    "xmp1": (3.4, 17), "xmp2": (3.4, 17), "xmpc": (4, 2),
    "xmn1": (3.4, 17), "xmn2": (3.4, 17), "xmnc": (4, 2),
    # output sinks
    "xop": (4, 2), "xon": (4, 2),
    **{f"xo{side}{i}": (1.7, 20) for side in "pn" for i in range(1, 5)},
    "xopc1": (1, 20), "xopc2": (1, 20), "xonc1": (1, 20), "xonc2": (1, 20),
    # phase-lead capacitors
    "xffp": (31, 31), "xffn": (31, 31),
}

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m1_label": (68, 5), "m2_label": (69, 5), "m3_label": (70, 5), "m4_label": (71, 5),
}

# RULE VALUES (um)
CONTACT = 0.17          # licon and mcon
CONTACT_PITCH = 0.36
END_SD = 0.30           # contacted diffusion at a strip end
MID_SD = 0.34           # contacted diffusion between two gates
MID_BARE = 0.30         # uncontacted diffusion between two gates
ENDCAP = 0.13
PAD_LICON = 0.25        # gate top to poly licon, keeps it clear of PSDM (licon.9)
PAD_TOP = 0.50          # gate top to poly pad top
STUB = 0.32             # m1 stub and gate strip height, enough for a via1
ROW_GAP = 1.3           # diffusion to diffusion between rows
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
TRACK_OFFSET = 0.9      # strip end to its first track
BUS_PITCH = 0.8
BUS_WIDTH = 0.4
RING = 0.42             # tap ring width
BRIDGE = 0.5            # routing stub height above or below a strip
CENTRE_GAP = 1.6        # extra room for the tap across the middle of the quad
MIM_SURROUND = 0.2      # m3 bottom plate beyond capm


def snap(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gm_cell")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.mirror = False
        self.nets = {}
        self.tracks = {}
        self.bus_taps = {}

    # coordinates are mirrored about x = 0 while the n side is drawn
    def x(self, value):
        return -value if self.mirror else value

    def net(self, name):
        return self.nets.get(name, name)

    def box(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((self.x(x0), self.x(x1)))
        ya, yb = sorted((y0, y1))
        self.top.shapes(self.index[layer]).insert(db.Box(snap(xa), snap(ya), snap(xb), snap(yb)))

    def square(self, layer, xc, yc, size):
        self.box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def label(self, layer, text, xc, yc):
        self.top.shapes(self.index[layer]).insert(db.Text(text, snap(self.x(xc)), snap(yc)))

    def via1(self, xc, yc):
        self.square("via1", xc, yc, 0.15)
        self.box("m1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)

    # TRACKS
    # A track is a vertical m2 wire at one x. It runs over every via1 that lands on it, and to its
    # bus in the channel or to a tap ring where it is told to.
    def track(self, key, xc, y, net):
        xa = self.x(xc)
        entry = self.tracks.setdefault(key, {"x": xa, "ys": [], "net": net})
        entry["ys"].append(y)

    def land(self, key, xc, yc, net):
        self.via1(xc, yc)
        self.track(key, xc, yc, net)


def contact_rows(length, pitch=CONTACT_PITCH, margin=0.04):
    """Centres of as many contacts as fit along length, centred."""
    count = max(1, int((length - 2 * margin - CONTACT) / pitch + 1e-9) + 1)
    span = CONTACT + (count - 1) * pitch
    start = (length - span) / 2 + CONTACT / 2
    return [start + i * pitch for i in range(count)]


def strip(d, kind, x0, y0, names, terms, pad="U", size=None):
    """One diffusion strip with gates in series along x.

    names: instance names of the gates, left to right; terms: the net of each diffusion piece
    (None leaves it uncontacted). Returns the m1 columns of the contacted pieces and the gate strips.
    """
    sizes = [size or SIZES[name] for name in names]
    widths = {w for w, _ in sizes}
    assert len(widths) == 1, names
    w = widths.pop()
    lengths = [l for _, l in sizes]

    # pieces along x
    pieces = []
    x = x0
    for i, net in enumerate(terms):
        end = i in (0, len(terms) - 1)
        size = END_SD if end else (MID_SD if net else MID_BARE)
        pieces.append((x, x + size, net))
        x += size
        if i < len(lengths):
            x += lengths[i]
    x_end = x
    gates = []
    for i, length in enumerate(lengths):
        gates.append(pieces[i][1])

    d.box("diff", x0, y0, x_end, y0 + w)
    implant = "nsdm" if kind == "n" else "psdm"
    d.box(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + w + 0.125)
    if kind == "p" and not set(names) & REGULAR_PFETS:
        d.box("lvtn", x0 - 0.18, y0 - 0.18, x_end + 0.18, y0 + w + 0.18)

    # source and drain contacts
    columns = []
    for i, (xa, xb, net) in enumerate(pieces):
        if not net:
            columns.append(None)
            continue
        if i == 0:
            xc = xb - 0.07 - CONTACT / 2
        elif i == len(pieces) - 1:
            xc = xa + 0.07 + CONTACT / 2
        else:
            xc = (xa + xb) / 2
        # contacts stay 0.1 inside the diffusion, so a gate strip may pass over the column
        ys = [y0 + y for y in contact_rows(w, margin=0.1)]
        for yc in ys:
            d.square("licon", xc, yc, CONTACT)
            d.square("mcon", xc, yc, CONTACT)
        d.box("li", xc - CONTACT / 2, ys[0] - 0.17, xc + CONTACT / 2, ys[-1] + 0.17)
        d.box("m1", xc - 0.115, ys[0] - 0.145, xc + 0.115, ys[-1] + 0.145)
        columns.append({"x": xc, "y": y0 + w / 2, "bottom": ys[0] - 0.145, "top": ys[-1] + 0.145})

    # gates with their contact pads
    strips = []
    if pad == "U":
        pad_y = y0 + w + PAD_LICON + CONTACT / 2
    else:
        pad_y = y0 - PAD_LICON - CONTACT / 2
    for gx, length in zip(gates, lengths):
        if pad == "U":
            d.box("poly", gx, y0 - ENDCAP, gx + length, y0 + w + PAD_TOP)
        else:
            d.box("poly", gx, y0 - PAD_TOP, gx + length, y0 + w + ENDCAP)
        xs = [gx + x for x in contact_rows(length, margin=0.15)]
        for xc in xs:
            d.square("licon", xc, pad_y, CONTACT)
            d.square("mcon", xc, pad_y, CONTACT)
        d.box("li", xs[0] - 0.17, pad_y - CONTACT / 2, xs[-1] + 0.17, pad_y + CONTACT / 2)
        d.box("npc", xs[0] - 0.2, pad_y - 0.185, xs[-1] + 0.2, pad_y + 0.185)
        d.box("m1", xs[0] - 0.145, pad_y - STUB / 2, xs[-1] + 0.145, pad_y + STUB / 2)
        strips.append({"x0": xs[0] - 0.145, "x1": xs[-1] + 0.145, "y": pad_y, "gx": gx, "l": length})
    if len(strips) > 1:
        # one NPC over all pads keeps the NPC spacing rule out of the way
        d.box("npc", strips[0]["x0"] - 0.055, pad_y - 0.185, strips[-1]["x1"] + 0.055, pad_y + 0.185)
    return {"columns": columns, "gates": strips, "x0": x0, "x1": x_end, "y0": y0, "w": w, "pad": pad}


def sd_to_track(d, device, index, key, x_track, net, route="side"):
    """Connects a source or drain to a track: at the diffusion's height, or by a bridge over
    (route 'over') or under ('under') the strip, on the side away from the gate pads."""
    column = device["columns"][index]
    xc = column["x"]
    if route == "side":
        yc = column["y"]
    elif route == "over":
        yc = device["y0"] + device["w"] + BRIDGE
        d.box("m1", xc - 0.115, column["top"] - 0.1, xc + 0.115, yc)
    else:
        yc = device["y0"] - BRIDGE
        d.box("m1", xc - 0.115, yc, xc + 0.115, column["bottom"] + 0.1)
    d.box("m1", min(xc, x_track), yc - STUB / 2, max(xc, x_track), yc + STUB / 2)
    d.land(key, x_track, yc, net)


def gate_to_track(d, device, index, key, x_track, net):
    """Runs a gate's m1 strip out to a track, over the strip's end contacts."""
    gate = device["gates"][index]
    yc = gate["y"]
    d.box("m1", min(gate["x0"], x_track), yc - STUB / 2, max(gate["x1"], x_track), yc + STUB / 2)
    d.land(key, x_track, yc, net)


def join_gates(d, device):
    gates = device["gates"]
    yc = gates[0]["y"]
    d.box("m1", gates[0]["x0"], yc - STUB / 2, gates[-1]["x1"], yc + STUB / 2)


def tap_stripe(d, kind, x0, y0, x1, y1):
    """Tap with licon and li only, so m1 may cross it anywhere."""
    implant = "psdm" if kind == "p" else "nsdm"
    d.box("tap", x0, y0, x1, y1)
    d.box("li", x0, y0, x1, y1)
    d.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 > y1 - y0:
        for xc in contact_rows(x1 - x0 - 1.0, pitch=0.5):
            d.square("licon", x0 + 0.5 + xc, (y0 + y1) / 2, CONTACT)
    else:
        for yc in contact_rows(y1 - y0 - 1.0, pitch=0.5):
            d.square("licon", (x0 + x1) / 2, y0 + 0.5 + yc, CONTACT)


def tap_ring(d, kind, x0, y0, x1, y1):
    """Tap ring with licon, li, mcon and m1 all round; returns its m1 centre lines."""
    implant = "psdm" if kind == "p" else "nsdm"
    half = RING / 2
    sides = [
        (x0 - half, y0 - half, x1 + half, y0 + half),
        (x0 - half, y1 - half, x1 + half, y1 + half),
        (x0 - half, y0 - half, x0 + half, y1 + half),
        (x1 - half, y0 - half, x1 + half, y1 + half),
    ]
    for xa, ya, xb, yb in sides:
        d.box("tap", xa, ya, xb, yb)
        d.box("li", xa, ya, xb, yb)
        d.box("m1", xa, ya, xb, yb)
        d.box(implant, xa - 0.125, ya - 0.125, xb + 0.125, yb + 0.125)
    for xa, xb, yc in ((x0, x1, y0), (x0, x1, y1)):
        for xc in contact_rows(xb - xa - 1.0, pitch=0.5):
            d.square("licon", xa + 0.5 + xc, yc, CONTACT)
            d.square("mcon", xa + 0.5 + xc, yc, CONTACT)
    for xc, ya, yb in ((x0, y0, y1), (x1, y0, y1)):
        for yc in contact_rows(yb - ya - 1.0, pitch=0.5):
            d.square("licon", xc, ya + 0.5 + yc, CONTACT)
            d.square("mcon", xc, ya + 0.5 + yc, CONTACT)


# SIDE COLUMNS
# Drawn for the p side with its outer edge on the left; the n side is the mirror image with the
# p-side nets and devices renamed.
N_SIDE_NETS = {"inp": "inn", "gbp": "gbn", "dp": "dn", "fp": "fn", "outp": "outn", "op": "on",
               "op1": "on1", "op2": "on2", "op3": "on3", "opc": "onc", "sp": "sn", "sp1": "sn1",
               "mp": "mn", "mp1": "mn1", **{f"lp{i}": f"ln{i}" for i in range(1, LOADS)}}
N_SIDE_DEVICES = {"xsbpn": "xsbnn", "xsbpp": "xsbnp", "xsbpo": "xsbno", "xfp": "xfn",
                  "xsp1": "xsn1", "xsp2": "xsn2", "xspc": "xsnc", "xmp1": "xmn1", "xmp2": "xmn2",
                  "xmpc": "xmnc", "xop": "xon", "xopc1": "xonc1", "xopc2": "xonc2",
                  **{f"xop{i}": f"xon{i}" for i in range(1, 5)},
                  **{f"xlp{i}": f"xln{i}" for i in range(1, LOADS + 1)}}


# Bottom to top, and the tracks on the outer (left) and inner (right) side of each column. Names
# joined by | share one track position; their nets join neighbouring rows of a series stack
# only, so their wires never overlap.
NFET_COLUMN = ["xsbpo", "xsbpn", "xop", "xopc1", "xopc2", "xop1", "xop2", "xop3", "xop4", "xfp"]
NFET_LEFT = ["vssL", "op", "cmc", "vbn", "vbcn", "rsel", "gbp", "vbf", "fp", "op2"]
NFET_RIGHT = ["vssR", "opc|op1|op3", "outp", "rselb", "dp", "inp"]
LOAD_LEFT = "|".join(f"lp{i}" for i in range(2, LOADS, 2))
LOAD_RIGHT = "|".join(f"lp{i}" for i in range(1, LOADS, 2))
PFET_COLUMN = ["xsbpp", "xspc", "xmpc", "xsp2", "xmp2", "xmp1", "xsp1"] + \
    [f"xlp{i}" for i in range(LOADS, 0, -1)]
PFET_LEFT = ["inp", "gbp", "rselb", "dp", "vbcp", "outp", "sp1", "mp1", "fp", LOAD_LEFT, "vddL"]
PFET_RIGHT = ["sp", "mp", "vddR", LOAD_RIGHT]


def column_width(names):
    """Longest strip of a column on either side; every strip in a column has one gate."""
    lengths = [SIZES[name][1] for name in names]
    lengths += [SIZES[N_SIDE_DEVICES[name]][1] for name in names]
    return max(lengths) + 2 * END_SD


def track_x(x_left, x_right, side, slot):
    if side == "L":
        return x_left - TRACK_OFFSET - TRACK_PITCH * slot
    return x_right + TRACK_OFFSET + TRACK_PITCH * slot


def column(d, side, band, x0, width, left_tracks, right_tracks, supply):
    """Track positions and the two ways of reaching them, for one column."""
    names = N_SIDE_DEVICES if side == "n" else {}
    tx = {}
    for side_name, tracks in (("L", left_tracks), ("R", right_tracks)):
        for i, names_here in enumerate(tracks):
            for name in names_here.split("|"):
                tx[name] = track_x(x0, x0 + width, side_name, i)
    key = lambda name: (side, band, name)

    def to(device, index, name, route="side"):
        track_net = supply if name.startswith(supply) else d.net(name)
        sd_to_track(d, device, index, key(name), tx[name], track_net, route)

    def gate(device, index, name):
        gate_to_track(d, device, index, key(name), tx[name], d.net(name))

    return (lambda name: names.get(name, name)), to, gate, key


def side_nfets(d, side, x0, y0, width):
    """Range switch nfets, output sinks and follower. Returns the top of the column."""
    dev, to, gate, key = column(d, side, "nfet", x0, width, NFET_LEFT, NFET_RIGHT, "vss")
    net = d.net
    y = y0

    off = strip(d, "n", x0, y, [dev("xsbpo")], [net("gbp"), "vss"])
    to(off, 0, "gbp")
    to(off, 1, "vssR")
    gate(off, 0, "rselb")
    y += off["w"] + ROW_GAP

    on = strip(d, "n", x0, y, [dev("xsbpn")], [net("gbp"), net("inp")])
    to(on, 0, "gbp")
    to(on, 1, "inp")
    gate(on, 0, "rsel")
    y += on["w"] + ROW_GAP

    cascode = strip(d, "n", x0, y, [dev("xop")], [net("op"), net("outp")])
    to(cascode, 0, "op")
    to(cascode, 1, "outp")
    gate(cascode, 0, "vbcn")
    y += cascode["w"] + ROW_GAP

    # steered and fixed sinks, each a series stack on one row per device
    for name, left, right, bias in (("xopc1", "op", "opc", "cmc"), ("xopc2", "vssL", "opc", "cmc"),
                                    ("xop1", "op", "op1", "vbn"), ("xop2", "op2", "op1", "vbn"),
                                    ("xop3", "op2", "op3", "vbn"), ("xop4", "vssL", "op3", "vbn")):
        unit = strip(d, "n", x0, y, [dev(name)], [net(left) if left != "vssL" else "vss", net(right)])
        to(unit, 0, left)
        to(unit, 1, right)
        gate(unit, 0, bias)
        y += unit["w"] + ROW_GAP

    follower = strip(d, "n", x0, y, [dev("xfp")], [net("fp"), net("dp")])
    to(follower, 0, "fp")
    to(follower, 1, "dp")
    gate(follower, 0, "vbf")
    return y + follower["w"] + PAD_TOP


def side_pfets(d, side, x0, y0, width):
    """Range switch pfet, cascodes, interdigitated shunt and mirror, and follower loads, from
    the channel upwards. Returns the top of the column."""
    dev, to, gate, key = column(d, side, "pfet", x0, width, PFET_LEFT, PFET_RIGHT, "vdd")
    net = d.net
    y = y0

    switch = strip(d, "p", x0, y, [dev("xsbpp")], [net("inp"), net("gbp")])
    to(switch, 0, "inp")
    to(switch, 1, "gbp", "under")
    gate(switch, 0, "rselb")
    y += switch["w"] + ROW_GAP

    for name, outer, inner in (("xspc", "dp", "sp"), ("xmpc", "outp", "mp")):
        cascode = strip(d, "p", x0, y, [dev(name)], [net(outer), net(inner)])
        to(cascode, 0, outer)
        to(cascode, 1, inner)
        gate(cascode, 0, "vbcp")
        y += cascode["w"] + ROW_GAP

    # shunt and mirror in the order S M M S, each a series pair split over two rows
    units = (("xsp2", "sp1", "vdd"), ("xmp2", "mp1", "vdd"), ("xmp1", "mp1", "mp"),
             ("xsp1", "sp1", "sp"))
    trunk = x0 + END_SD + 0.5 * min(SIZES[dev(name)][1] for name, _, _ in units)
    for name, left, right in units:
        unit = strip(d, "p", x0, y, [dev(name)], [net(left), net(right)])
        to(unit, 0, left)
        to(unit, 1, "vddR" if right == "vdd" else right)
        pad = unit["gates"][0]
        d.via1(trunk, pad["y"])
        d.track(key("fp_trunk"), trunk, pad["y"], net("fp"))
        y += unit["w"] + ROW_GAP

    # follower load, a series stack from vdd (bottom row) up to fp, on vbcp; the even nodes of
    # the stack run on the left, the odd ones on the right
    node = lambda k: "fp" if k == 0 else ("vddL" if k == LOADS else f"lp{k}")
    for i in range(LOADS, 0, -1):
        even, odd = (i, i - 1) if i % 2 == 0 else (i - 1, i)
        load = strip(d, "p", x0, y, [dev(f"xlp{i}")], [node(even), node(odd)])
        to(load, 0, node(even))
        to(load, 1, node(odd))
        gate(load, 0, "vbcp")
        y += load["w"] + ROW_GAP
    return y - ROW_GAP + PAD_TOP


# TRIODE QUAD
# Each device is two series halves placed at mirror rows about the centre, so every device has
# its centroid at the middle of the column; sections a and b alternate. Devices 1 and 2 (on dp)
# have their middle node on the right, 3 and 4 (on dn) on the left, so the column is symmetric.
QUAD_ORDER = ["xqa1", "xqb3", "xqa2", "xqb4", "xqa3", "xqb1", "xqa4", "xqb2"]
QUAD_GATES = {"1": "inp", "2": "inn", "3": "inn", "4": "inp"}
QUAD_OUTER = {"1": ("dp", "vc1"), "2": ("vc2", "dp"), "3": ("dn", "vc1"), "4": ("vc2", "dn")}


def quad(d, y0):
    width = max(l for name, (w, l) in SIZES.items() if name.startswith("xq")) + 2 * END_SD
    x0 = -width / 2
    x1 = width / 2
    left = ["vss", "dp", "vc1", "vc2", "xqa3", "xqa4", "xqb3", "xqb4"]
    right = ["vss", "dn", "vc1", "vc2", "xqa1", "xqa2", "xqb1", "xqb2"]
    tx = {("L", n): track_x(x0, x1, "L", i) for i, n in enumerate(left)}
    tx.update({("R", n): track_x(x0, x1, "R", i) for i, n in enumerate(right)})
    trunks = {"inp": x0 + 3, "gbp": x0 + 6, "gbn": x1 - 6, "inn": x1 - 3}

    rows = [(name, "a") for name in QUAD_ORDER] + [(name, "b") for name in reversed(QUAD_ORDER)]
    y = y0
    centre = None
    dummy_w = SIZES[rows[0][0] + "a"][0]
    for position in range(len(rows) + 2):
        if position in (0, len(rows) + 1):
            # dummy rows: every terminal on vss, so LVS drops them
            unit = strip(d, "n", x0, y, ["dummy"], ["vss", "vss"], size=(dummy_w, width - 2 * END_SD))
            sd_to_track(d, unit, 0, ("quad", "L", "vss"), tx[("L", "vss")], "vss")
            sd_to_track(d, unit, 1, ("quad", "R", "vss"), tx[("R", "vss")], "vss")
            gate_to_track(d, unit, 0, ("quad", "L", "vss"), tx[("L", "vss")], "vss")
            y += unit["w"] + ROW_GAP
            continue
        if position == len(rows) // 2 + 1:
            # substrate tap across the centre of the column, for the latch-up distance
            centre = y - ROW_GAP + 1.5
            y += CENTRE_GAP
        device, half = rows[position - 1]
        number = device[-1]
        outer = QUAD_OUTER[number][0 if half == "a" else 1]
        middle_left = number in "34"
        middle = device[1:]
        terms = [middle, outer] if middle_left else [outer, middle]
        name = device + half
        unit = strip(d, "n", x0, y, [name], terms)
        middle_side, outer_side = ("L", "R") if middle_left else ("R", "L")
        middle_index, outer_index = (0, 1) if middle_left else (1, 0)
        sd_to_track(d, unit, middle_index, ("quad", middle_side, device),
                    tx[(middle_side, device)], middle)
        sd_to_track(d, unit, outer_index, ("quad", outer_side, outer),
                    tx[(outer_side, outer)], outer)
        gate_net = QUAD_GATES[number] if device[2] == "a" else ("gbp" if number in "14" else "gbn")
        gate = unit["gates"][0]
        d.via1(trunks[gate_net], gate["y"])
        d.track(("quad", "trunk", gate_net), trunks[gate_net], gate["y"], gate_net)
        y += unit["w"] + ROW_GAP
    return y - ROW_GAP + PAD_TOP, tx, x0, x1, centre


# PHASE-LEAD CAPACITORS
def mim(d, name, x0, y0, top_net, bottom_net, top_x, bottom_x):
    """One cap_mim_m3_1: m3 bottom plate, capm, via3 field, m4 top plate. Returns where each
    plate's m4 lead starts."""
    w, l = SIZES[name]
    d.box("capm", x0, y0, x0 + w, y0 + l)
    d.box("m3", x0 - MIM_SURROUND, y0 - MIM_SURROUND, x0 + w + MIM_SURROUND, y0 + l + MIM_SURROUND)
    d.box("m4", x0, y0, x0 + w, y0 + l)
    for xc in contact_rows(w - 1.0, pitch=1.0):
        for yc in contact_rows(l - 1.0, pitch=1.0):
            d.square("via3", x0 + 0.5 + xc, y0 + 0.5 + yc, 0.2)
    # bottom plate: an m3 tab out of the plate with a via3 clear of capm
    d.box("m3", bottom_x - 0.5, y0 + l, bottom_x + 0.5, y0 + l + 3.0)
    d.square("via3", bottom_x, y0 + l + 2.4, 0.2)
    return {bottom_net: (bottom_x, y0 + l + 2.0), top_net: (top_x, y0 + l - 1.0)}


def main(path):
    d = Drawing()

    # VERTICAL PLAN
    mim_height = max(SIZES["xffp"][1], SIZES["xffn"][1])
    mim_gap = 3.0
    mim_y = 0.0
    nfet_ring_y0 = mim_y + mim_height + 5.0
    rows_y0 = nfet_ring_y0 + 1.6

    quad_top, quad_tx, qx0, qx1, quad_centre = quad(d, rows_y0)

    # NFET COLUMNS
    # Their inner tracks end 1.6 um short of the quad's outer ones.
    side_x0 = quad_tx[("L", "xqb4")] - 1.6
    nfet_width = column_width(NFET_COLUMN)
    nfet_x0 = side_x0 - TRACK_OFFSET - (len(NFET_RIGHT) - 1) * TRACK_PITCH - nfet_width
    nfet_tops = []
    for side in ("p", "n"):
        d.mirror = side == "n"
        d.nets = N_SIDE_NETS if side == "n" else {}
        nfet_tops.append(side_nfets(d, side, nfet_x0, rows_y0, nfet_width))
    d.mirror = False
    d.nets = {}

    nfet_outer = nfet_x0 - TRACK_OFFSET - (len(NFET_LEFT) - 1) * TRACK_PITCH
    mim_outer = -mim_gap / 2 - max(SIZES["xffp"][0], SIZES["xffn"][0])
    left_edge = min(nfet_outer, mim_outer) - 1.6
    right_edge = -left_edge
    nfet_ring_y1 = max([quad_top] + nfet_tops) + 1.4
    tap_ring(d, "p", left_edge, nfet_ring_y0, right_edge, nfet_ring_y1)

    # substrate taps beside the quad and across its middle
    stripe_x = side_x0 + 0.8
    for xc in (stripe_x, -stripe_x):
        tap_stripe(d, "p", xc - RING / 2, nfet_ring_y0, xc + RING / 2, nfet_ring_y1)
    tap_stripe(d, "p", stripe_x, quad_centre - RING / 2, -stripe_x, quad_centre + RING / 2)

    # BUSES
    bus_nets = ["vc1", "vc2", "cmc", "vbn", "vbcn", "vbf", "rsel", "rselb", "inp", "inn",
                "gbp", "gbn", "dp", "dn", "fp", "fn", "outp", "outn", "vbcp", "vbp"]
    bus_y0 = nfet_ring_y1 + 1.5
    bus_y = {name: bus_y0 + i * BUS_PITCH for i, name in enumerate(bus_nets)}
    nwell_ring_y0 = bus_y0 + len(bus_nets) * BUS_PITCH + 1.2

    # PFET COLUMNS
    # Their outer tracks, which run down to the buses, fall over the nfet column's devices,
    # clear of every nfet track.
    pfet_width = column_width(PFET_COLUMN)
    pfet_x0 = nfet_x0 + TRACK_OFFSET + (len(PFET_LEFT) - 1) * TRACK_PITCH + 0.6
    pfet_tops = []
    for side in ("p", "n"):
        d.mirror = side == "n"
        d.nets = N_SIDE_NETS if side == "n" else {}
        pfet_tops.append(side_pfets(d, side, pfet_x0, nwell_ring_y0 + 1.6, pfet_width))
    d.mirror = False
    d.nets = {}
    nwell_ring_y1 = max(pfet_tops) + 1.4
    tap_ring(d, "n", left_edge, nwell_ring_y0, right_edge, nwell_ring_y1)

    # well taps on both sides of each pfet column, outside its tracks
    outer = pfet_x0 - TRACK_OFFSET - (len(PFET_LEFT) - 1) * TRACK_PITCH - 0.8
    inner = pfet_x0 + pfet_width + TRACK_OFFSET + (len(PFET_RIGHT) - 1) * TRACK_PITCH + 0.8
    for xc in (outer, inner, -outer, -inner):
        tap_stripe(d, "n", xc - RING / 2, nwell_ring_y0, xc + RING / 2, nwell_ring_y1)
    d.box("nwell", left_edge - 0.6, nwell_ring_y0 - 0.6, right_edge + 0.6, nwell_ring_y1 + 0.6)

    # CAPACITORS
    # xffp (top inn, bottom dp) on the left, xffn (top inp, bottom dn) on the right
    reach = {}
    left_x = -mim_gap / 2 - SIZES["xffp"][0]
    right_x = mim_gap / 2 + SIZES["xffn"][0]
    reach.update(mim(d, "xffp", left_x, mim_y, "inn", "dp", left_x + 4.0, left_x + 1.5))
    reach.update(mim(d, "xffn", mim_gap / 2, mim_y, "inp", "dn", right_x - 4.0, right_x - 1.5))
    for net_name, (xc, start) in reach.items():
        d.box("m4", xc - 0.3, start, xc + 0.3, bus_y[net_name] + 0.3)
        d.square("via3", xc, bus_y[net_name], 0.2)
        d.bus_taps.setdefault(net_name, []).append(xc)

    # TRACKS TO BUSES AND RINGS
    nfet_ring = (nfet_ring_y0, nfet_ring_y1)
    nwell_ring = (nwell_ring_y0, nwell_ring_y1)
    for key, entry in d.tracks.items():
        net_name = entry["net"]
        xc = entry["x"]
        ys = list(entry["ys"])
        if net_name in bus_y:
            ys.append(bus_y[net_name])
            d.square("via2", xc, bus_y[net_name], 0.2)
            d.bus_taps.setdefault(net_name, []).append(xc)
        if net_name == "vss":
            targets = [nfet_ring[0]] if key[0] != "quad" else list(nfet_ring)
            for yc in targets:
                d.square("via1", xc, yc, 0.15)
                ys.append(yc)
        if net_name == "vdd":
            yc = nwell_ring[1]
            d.square("via1", xc, yc, 0.15)
            ys.append(yc)
        d.top.shapes(d.index["m2"]).insert(db.Box(
            snap(xc - TRACK_WIDTH / 2), snap(min(ys) - 0.25),
            snap(xc + TRACK_WIDTH / 2), snap(max(ys) + 0.25)))

    # vbp reaches no device since the follower loads moved to vbcp; a stub of its bus keeps the
    # port labelled
    d.bus_taps.setdefault("vbp", [left_edge + 2.0, left_edge + 4.0])

    for net_name, xs in d.bus_taps.items():
        yc = bus_y[net_name]
        d.top.shapes(d.index["m3"]).insert(db.Box(
            snap(min(xs) - 0.4), snap(yc - BUS_WIDTH / 2), snap(max(xs) + 0.4), snap(yc + BUS_WIDTH / 2)))

    # PORT LABELS
    for name in ["inp", "inn", "outp", "outn", "vc1", "vc2", "cmc", "vbn", "vbp", "vbf", "vbcn",
                 "vbcp", "rsel", "rselb"]:
        xs = d.bus_taps[name]
        d.top.shapes(d.index["m3_label"]).insert(db.Text(name, snap(min(xs)), snap(bus_y[name])))
    d.top.shapes(d.index["m1_label"]).insert(db.Text("vss", snap(0), snap(nfet_ring_y0)))
    d.top.shapes(d.index["m1_label"]).insert(db.Text("vdd", snap(0), snap(nwell_ring_y1)))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    d.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_cell.gds")
