import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS_PATH = ROOT / "build" / "gds" / "mixer_core.gds"
PNG_PATH = ROOT / "doc" / "mixer_core.png"

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL_TYPE = 5
PIN_TYPE = 16

# RULES AND PITCHES
CUT = 0.17         # licon and mcon
SD = 0.29          # diffusion between gates, as the schematic areas assume
ISLAND_GAP = 0.27
STRIP = 0.26       # first-metal strap over a diffusion
TRACK = 0.30       # second-metal track
TRACK_PITCH = 0.80
NODE_PITCH = 1.20  # between the sp and sn tracks
JUMPER = 0.34      # third-metal jumper
RING = 0.41        # tap ring width
FIRST_TRACK = 0.60 # diffusion edge to the first source-drain track
FIRST_GATE_TRACK = 1.00

# RESISTOR
RES_W = 2.0
RES_L = 26.28
RES_PITCH = 3.0

cell = gdstk.Cell("mixer_core")
tracks = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    xa, xb = sorted((snap(x0), snap(x1)))
    ya, yb = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=layer[0], datatype=layer[1]))


def cut(layer, xc, yc, size):
    xc, yc = snap(xc), snap(yc)
    box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def stack(start, stop, size, pitch):
    """Centres of cuts of one size placed evenly between start and stop."""
    count = max(1, int((stop - start - size) // pitch) + 1)
    used = (count - 1) * pitch
    first = (start + stop) / 2 - used / 2
    return [first + k * pitch for k in range(count)]


# TRACKS AND JUMPERS

def track(name, y, rail=False):
    tracks[name] = {"y": y, "x": [], "rail": rail}
    return name


def touch(name, x):
    tracks[name]["x"].append(x)


def via1(xc, yc):
    cut(VIA1, xc, yc, 0.15)


def via2(xc, yc):
    cut(VIA2, xc, yc, 0.20)


def jumper(x, names):
    ys = [tracks[name]["y"] for name in names]
    box(MET3, x - JUMPER / 2, min(ys) - 0.2, x + JUMPER / 2, max(ys) + 0.2)
    for name in names:
        via2(x, tracks[name]["y"])
        touch(name, x - 0.2)
        touch(name, x + 0.2)


def draw_tracks():
    for name, item in tracks.items():
        if item["rail"]:
            continue
        xs = item["x"]
        box(MET2, min(xs) - 0.3, item["y"] - TRACK / 2, max(xs) + 0.3, item["y"] + TRACK / 2)


def label(text, layer, x, y, half=0.1):
    box((layer[0], PIN_TYPE), x - half, y - half, x + half, y + half)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))


# TAP RINGS

def ring(x0, y0, x1, y1, kind):
    """Tap ring whose outer edge is the given box, with first metal over it."""
    implant = PSDM if kind == "p" else NSDM
    sides = [
        (x0, y0, x1, y0 + RING),
        (x0, y1 - RING, x1, y1),
        (x0, y0, x0 + RING, y1),
        (x1 - RING, y0, x1, y1),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        box(TAP, sx0, sy0, sx1, sy1)
        xc, yc = (sx0 + sx1) / 2, (sy0 + sy1) / 2
        if sx1 - sx0 > sy1 - sy0:
            box(LI, sx0 + 0.08, yc - 0.125, sx1 - 0.08, yc + 0.125)
            box(MET1, sx0 + 0.06, yc - 0.145, sx1 - 0.06, yc + 0.145)
            for x in stack(sx0 + RING + 0.1, sx1 - RING - 0.1, CUT, 0.5):
                cut(LICON, x, yc, CUT)
                cut(MCON, x, yc, CUT)
        else:
            box(LI, xc - 0.125, sy0 + 0.08, xc + 0.125, sy1 - 0.08)
            box(MET1, xc - 0.145, sy0 + 0.06, xc + 0.145, sy1 - 0.06)
            for y in stack(sy0 + RING + 0.1, sy1 - RING - 0.1, CUT, 0.5):
                cut(LICON, xc, y, CUT)
                cut(MCON, xc, y, CUT)
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + RING + 0.125)
    box(implant, x0 - 0.125, y1 - RING - 0.125, x1 + 0.125, y1 + 0.125)
    box(implant, x0 - 0.125, y0 - 0.125, x0 + RING + 0.125, y1 + 0.125)
    box(implant, x1 - RING - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        box(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return {"left": x0 + RING / 2, "right": x1 - RING / 2, "bottom": y0 + RING / 2, "top": y1 - RING / 2}


def tap_bar(x0, x1, yc):
    """Horizontal tap across a ring, merged with its sides."""
    box(TAP, x0, yc - RING / 2, x1, yc + RING / 2)
    box(LI, x0 + 0.08, yc - 0.125, x1 - 0.08, yc + 0.125)
    box(MET1, x0 + 0.06, yc - 0.145, x1 - 0.06, yc + 0.145)
    for x in stack(x0 + RING + 0.1, x1 - RING - 0.1, CUT, 0.5):
        cut(LICON, x, yc, CUT)
        cut(MCON, x, yc, CUT)
    box(PSDM, x0 - 0.125, yc - RING / 2 - 0.125, x1 + 0.125, yc + RING / 2 + 0.125)


def tie(name, x):
    """Join a track to the first metal of a ring side that it crosses."""
    via1(x, tracks[name]["y"])
    touch(name, x)


# FINGER ROWS

def island_width(island, length):
    sd_nets, _ = island
    return len(sd_nets) * SD + (len(sd_nets) - 1) * length


def row_width(islands, length):
    return sum(island_width(island, length) for island in islands) + ISLAND_GAP * (len(islands) - 1)


def finger_row(x0, y0, width, length, islands, kind, gate_up, sd_tracks, gate_tracks, lvt, li_nets=(), gate_side_nets=(), even=None, li_reach=()):
    """Draw islands of fingers; diffusion spans y0 to y0 + width.

    gate_up puts the gate contacts above the diffusion and the source-drain
    straps below it. sd_tracks and gate_tracks map nets to track names.
    Straps of li_nets have first metal only outside the diffusion, and straps
    of gate_side_nets leave past the gate bars, which must then clear them.
    A net in even runs its straps on to the named track, so that the two
    nets of a pair get straps of one length.
    A net in li_reach runs its local interconnect on to its track.
    """
    even = even or {}

    def far(net, v_track, sign):
        if net not in even:
            return v_track
        return max(v_track, local(even[net])) if sign > 0 else min(v_track, local(even[net]))

    def gy(v):
        return y0 + v if gate_up else y0 + width - v

    def rect(layer, xa, va, xb, vb):
        box(layer, xa, gy(va), xb, gy(vb))

    def local(name):
        y = tracks[name]["y"]
        return y - y0 if gate_up else y0 + width - y

    implant = NSDM if kind == "n" else PSDM
    x = x0
    for sd_nets, gate_nets in islands:
        island_x = x
        total = island_width((sd_nets, gate_nets), length)
        rect(DIFF, x, 0, x + total, width)
        dummy = len(set(sd_nets) | set(gate_nets)) == 1
        sd_centres = [x + SD / 2 + k * (SD + length) for k in range(len(sd_nets))]
        gate_left = [x + SD + k * (SD + length) for k in range(len(gate_nets))]

        # source and drain straps
        licons = stack(0.06, width - 0.06, CUT, 0.34)
        mcons = stack(0.06, width - 0.06, CUT, 0.36)
        for xc, net in zip(sd_centres, sd_nets):
            contacts = licons
            for v in contacts:
                cut(LICON, xc, gy(v), CUT)
            # local interconnect alone over the finger keeps the strap coupling low
            if net in gate_side_nets:
                landing = [width + 0.75]
            elif net in li_reach:
                landing = [local(sd_tracks[net])]
            elif net in li_nets:
                landing = [-0.35]
            else:
                landing = mcons
            rect(LI, xc - CUT / 2, min(contacts[0] - 0.08, landing[0]) - CUT / 2, xc + CUT / 2, max(contacts[-1] + 0.08, landing[-1]) + CUT / 2)
            for v in landing:
                cut(MCON, xc, gy(v), CUT)
            name = sd_tracks[net]
            v_track = local(name)
            reach = 0.0 if tracks[name]["rail"] else 0.16
            if net in gate_side_nets:
                rect(MET1, xc - STRIP / 2, landing[0] - CUT / 2 - 0.06, xc + STRIP / 2, far(net, v_track, 1) + reach)
            elif net in li_reach:
                rect(MET1, xc - STRIP / 2, v_track - reach, xc + STRIP / 2, v_track + CUT / 2 + 0.1)
            else:
                rect(MET1, xc - STRIP / 2, far(net, v_track, -1) - reach, xc + STRIP / 2, landing[-1] + CUT / 2 + 0.06)
            if not tracks[name]["rail"]:
                via1(xc, tracks[name]["y"])
                touch(name, xc)

        # gate fingers and contact bars, one bar for each run of one net
        for xg in gate_left:
            rect(POLY, xg, -0.13, xg + length, width + 0.16)
        runs = []
        for k, net in enumerate(gate_nets):
            if runs and runs[-1][0] == net and runs[-1][2] == k - 1:
                runs[-1][2] = k
            else:
                runs.append([net, k, k])
        for net, first, last in runs:
            bar_x0 = gate_left[first]
            bar_x1 = gate_left[last] + length
            if bar_x1 - bar_x0 < 0.27:
                middle = (bar_x0 + bar_x1) / 2
                bar_x0, bar_x1 = middle - 0.135, middle + 0.135
            rect(POLY, bar_x0, width + 0.16, bar_x1, width + 0.49)
            contacts = stack(bar_x0 + 0.05, bar_x1 - 0.05, CUT, 0.34)
            v_cut = width + 0.325
            for xc in contacts:
                cut(LICON, xc, gy(v_cut), CUT)
            rect(LI, contacts[0] - CUT / 2 - 0.1, v_cut - CUT / 2, contacts[-1] + CUT / 2 + 0.1, v_cut + CUT / 2)
            if dummy:
                continue
            # first-metal stubs up to the gate track, about one every 2 um
            name = gate_tracks[net]
            v_track = local(name)
            spots = stack(bar_x0, bar_x1, CUT, 2.0) if bar_x1 - bar_x0 > 2.0 else [(bar_x0 + bar_x1) / 2]
            for xc in spots:
                xc = min(contacts, key=lambda c: abs(c - xc))
                cut(MCON, xc, gy(v_cut), CUT)
                rect(MET1, xc - STRIP / 2, v_cut - CUT / 2 - 0.06, xc + STRIP / 2, far(net, v_track, 1) + 0.16)
                via1(xc, tracks[name]["y"])
                touch(name, xc)

        if dummy:
            # dummy gate joined to its own source and drain in local interconnect
            rect(LI, sd_centres[0] - CUT / 2, width - 0.3, sd_centres[-1] + CUT / 2, width + 0.325 + CUT / 2)

        x = island_x + total + ISLAND_GAP

    x1 = x - ISLAND_GAP
    rect(implant, x0 - 0.125, -0.125, x1 + 0.125, width + 0.125)
    rect(NPC, x0 - 0.1, width + 0.14, x1 + 0.1, width + 0.51)
    if lvt:
        rect(LVTN, x0 - 0.18, -0.18, x1 + 0.18, width + 0.18)
    return x1


def units(pattern, unit_of):
    """Join two-finger units into islands where neighbouring diffusions share a net."""
    islands = []
    for key in pattern:
        sd_nets, gate_nets = unit_of[key]
        if islands and islands[-1][0][-1] == sd_nets[0]:
            islands[-1][0].extend(sd_nets[1:])
            islands[-1][1].extend(gate_nets)
        else:
            islands.append((list(sd_nets), list(gate_nets)))
    return islands


def resistor(xc, y0, top_track, bottom_y):
    """Poly resistor body from y0 upward, heads strapped to a track above and a rail below."""
    box(POLY, xc - RES_W / 2, y0 - 0.45, xc + RES_W / 2, y0 + RES_L + 0.45)
    box(POLYRES, xc - RES_W / 2, y0, xc + RES_W / 2, y0 + RES_L)
    heads = int((RES_W - 0.34) / 0.5) + 1
    offsets = [0.5 * (k - (heads - 1) / 2) for k in range(heads)]
    for yc in (y0 - 0.285, y0 + RES_L + 0.285):
        for dx in offsets:
            cut(LICON, xc + dx, yc, CUT)
        box(LI, xc + offsets[0] - 0.165, yc - CUT / 2, xc + offsets[-1] + 0.165, yc + CUT / 2)
        cut(MCON, xc, yc, CUT)
    y_top = tracks[top_track]["y"]
    box(MET1, xc - STRIP / 2, y0 + RES_L + 0.285 - CUT / 2 - 0.06, xc + STRIP / 2, y_top + 0.16)
    via1(xc, y_top)
    touch(top_track, xc)
    box(MET1, xc - STRIP / 2, bottom_y, xc + STRIP / 2, y0 - 0.285 + CUT / 2 + 0.06)


def resistor_npc(x0, x1, y0):
    for yc in (y0 - 0.285, y0 + RES_L + 0.285):
        box(NPC, x0 - RES_W / 2 - 0.1, yc - 0.185, x1 + RES_W / 2 + 0.1, yc + 0.185)


# CIRCUIT

TC_W, TC_L = 1.4, 0.15
QUAD_W, QUAD_L = 6.0, 0.18
CAS_W, CAS_L, CAS_NF = 5.0, 0.35, 24
INJ_W, INJ_L = 3.6, 1.0
INJ_ROW_UNITS = (15, 14, 14, 15)

tc_unit = {
    "p": (["degp", "sp", "degp"], ["rfp", "rfp"]),
    "n": (["degn", "sn", "degn"], ["rfn", "rfn"]),
}
nmos_dummy = (["vss", "vss"], ["vss"])
# one island a unit, since neighbouring units share no net
tc_islands = [nmos_dummy] + [tc_unit["p" if k % 2 == 0 else "n"] for k in range(30)] + [nmos_dummy]

quad_unit = {
    "q1": (["ifn", "sp", "ifn"], ["lop", "lop"]),
    "q2": (["ifp", "sp", "ifp"], ["lon", "lon"]),
    "q3": (["ifp", "sn", "ifp"], ["lop", "lop"]),
    "q4": (["ifn", "sn", "ifn"], ["lon", "lon"]),
}
quad_islands = (
    [nmos_dummy]
    + units(["q2", "q3"], quad_unit)
    + units(["q1", "q4"], quad_unit)
    + units(["q4", "q1"], quad_unit)
    + units(["q3", "q2"], quad_unit)
    + [nmos_dummy]
)

cascode_islands = {
    side: [([inj if k % 2 == 0 else node for k in range(CAS_NF + 1)], ["vbinjc"] * CAS_NF)]
    for side, inj, node in (("p", "injp", "sp"), ("n", "injn", "sn"))
}

inj_unit = {"A": (["vdd", "injp", "vdd"], ["vbinj", "vbinj"]), "B": (["vdd", "injn", "vdd"], ["vbinj", "vbinj"])}
# outer rows and inner rows are each complementary, 29 units a side in all
inj_rows = [
    units(["ABBA"[k % 4] for k in range(count)], inj_unit) if index in (0, 2)
    else units(["BAAB"[k % 4] for k in range(count)], inj_unit)
    for index, count in enumerate(INJ_ROW_UNITS)
]

# FLOORPLAN, bottom to top

tc_half = row_width(tc_islands, TC_L) / 2
quad_half = row_width(quad_islands, QUAD_L) / 2
nmos_x = tc_half + 3.0
deg_jump_x = tc_half + 1.0
node_jump_x = quad_half + 1.2

y = 0.0
nmos_bottom = y
y += RING + 1.0
res_y0 = y + 0.45
y = res_y0 + RES_L + 0.285 + 0.6 + TRACK_PITCH / 2
track("degp_r", y)
track("degn_r", y + TRACK_PITCH)
y += 2 * TRACK_PITCH + 0.2
for k, name in enumerate(["degn", "degp", "rfn", "rfp"]):
    track(name, y + k * TRACK_PITCH)
tc_y0 = tracks["rfp"]["y"] + FIRST_GATE_TRACK
track("sp_t", tc_y0 + TC_W + FIRST_TRACK)
track("sn_t", tracks["sp_t"]["y"] + NODE_PITCH)
# the tap bar between the two rows also takes every dummy
track("vss_bar", tracks["sn_t"]["y"] + 1.6, rail=True)
for k, name in enumerate(["ifp", "ifn"]):
    track(name, tracks["vss_bar"]["y"] + 1.8 + k * TRACK_PITCH)
# sn is the nearer track at the quad and sp at the transconductor, which balances the two nodes
track("sp_q", tracks["ifn"]["y"] + TRACK_PITCH)
track("sn_q", tracks["sp_q"]["y"] + NODE_PITCH)
quad_y0 = tracks["sn_q"]["y"] + FIRST_TRACK
track("lop", quad_y0 + QUAD_W + FIRST_GATE_TRACK)
track("lon", tracks["lop"]["y"] + TRACK_PITCH)
nmos_top = tracks["lon"]["y"] + 1.2

finger_row(
    -tc_half, tc_y0, TC_W, TC_L, tc_islands, "n", False,
    {"degp": "degp", "degn": "degn", "sp": "sp_t", "sn": "sn_t", "vss": "vss_bar"}, {"rfp": "rfp", "rfn": "rfn"}, False,
    li_nets={"sp", "sn", "vss"}, gate_side_nets={"degp", "degn"}, li_reach={"sp", "sn"},
    even={"rfp": "rfn", "degp": "degn"},
)
finger_row(
    -quad_half, quad_y0, QUAD_W, QUAD_L, quad_islands, "n", True,
    {"ifp": "ifp", "ifn": "ifn", "sp": "sp_q", "sn": "sn_q", "vss": "vss_bar"}, {"lop": "lop", "lon": "lon"}, True,
    li_nets={"ifp", "ifn", "vss"}, even={"lop": "lon", "ifn": "ifp"},
)
nmos = ring(-nmos_x - RING, nmos_bottom, nmos_x + RING, nmos_top + RING, "p")
tap_bar(-nmos_x - RING, nmos_x + RING, tracks["vss_bar"]["y"])
for k in range(10):
    top = "degp_r" if k % 2 == 0 else "degn_r"
    resistor((k - 4.5) * RES_PITCH, res_y0, top, nmos["bottom"])
resistor_npc(-4.5 * RES_PITCH, 4.5 * RES_PITCH, res_y0)
jumper(-deg_jump_x, ["degp_r", "degp"])
jumper(deg_jump_x, ["degn_r", "degn"])

# cascodes, one well each, mirrored about the centre
cas_width = row_width(cascode_islands["p"], CAS_L)
cas_inner = 2.1
cas_bottom = nmos_top + RING + 1.5
cas_y0 = cas_bottom + RING + 0.6 + FIRST_TRACK + 2 * TRACK_PITCH
track("injp_c", cas_y0 - FIRST_TRACK - TRACK_PITCH)
track("injn_c", cas_y0 - FIRST_TRACK - TRACK_PITCH)
track("sp_c", cas_y0 - FIRST_TRACK)
track("sn_c", cas_y0 - FIRST_TRACK)
track("vbinjc", cas_y0 + CAS_W + FIRST_GATE_TRACK)
cas_top = tracks["vbinjc"]["y"] + 0.9
wells = {}
for side, sign in (("p", -1), ("n", 1)):
    x_near = sign * cas_inner
    x_far = sign * (cas_inner + cas_width)
    finger_row(
        min(x_near, x_far), cas_y0, CAS_W, CAS_L, cascode_islands[side], "p", True,
        {"inj" + side: "inj" + side + "_c", "s" + side: "s" + side + "_c"}, {"vbinjc": "vbinjc"}, True,
        li_nets={"inj" + side, "s" + side}, li_reach={"inj" + side, "s" + side},
    )
    xa, xb = sorted((x_near - sign * (RING + 0.8), x_far + sign * (RING + 0.8)))
    wells[side] = ring(xa, cas_bottom, xb, cas_top + RING, "n")
    tie("inj" + side + "_c", wells[side]["left"])
    tie("inj" + side + "_c", wells[side]["right"])
jumper(-node_jump_x, ["sp_c", "sp_q", "sp_t"])
jumper(node_jump_x, ["sn_c", "sn_q", "sn_t"])

# injection pair, ABBA in four rows of one well
inj_half = max(row_width(row, INJ_L) for row in inj_rows) / 2
inj_bottom = cas_top + RING + 1.8
y = inj_bottom + RING + 0.6
for index, row in enumerate(inj_rows):
    for k, name in enumerate(["injn", "injp", "vdd"]):
        track(f"{name}_{index}", y + k * TRACK_PITCH)
    row_y0 = y + 2 * TRACK_PITCH + FIRST_TRACK
    track(f"vbinj_{index}", row_y0 + INJ_W + FIRST_GATE_TRACK)
    finger_row(
        -row_width(row, INJ_L) / 2, row_y0, INJ_W, INJ_L, row, "p", True,
        {"vdd": f"vdd_{index}", "injp": f"injp_{index}", "injn": f"injn_{index}"}, {"vbinj": f"vbinj_{index}"}, True,
        li_nets={"vdd", "injp", "injn"},
    )
    y = tracks[f"vbinj_{index}"]["y"] + 0.8
inj_top = y + 0.1
inj = ring(-inj_half - 1.2 - RING, inj_bottom, inj_half + 1.2 + RING, inj_top + RING, "n")
rows = range(len(inj_rows))
for index in rows:
    tie(f"vdd_{index}", inj["left"])
    tie(f"vdd_{index}", inj["right"])
jumper(-inj_half - 0.6, [f"vbinj_{index}" for index in rows])
jumper(inj_half + 0.6, [f"vbinj_{index}" for index in rows])
inj_jump_x = cas_inner + cas_width / 2
jumper(-inj_jump_x, [f"injp_{index}" for index in rows] + ["injp_c"])
jumper(inj_jump_x, [f"injn_{index}" for index in rows] + ["injn_c"])

draw_tracks()

# PORTS
for name in ("rfp", "rfn", "lop", "lon", "ifp", "ifn", "vbinjc"):
    label(name, MET2, 0.0, tracks[name]["y"])
label("vbinj", MET2, 0.0, tracks["vbinj_3"]["y"])
label("vdd", MET2, 0.0, tracks["vdd_3"]["y"])
label("vss", MET1, 0.0, nmos["bottom"])

GDS_PATH.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(GDS_PATH)

# PICTURE
colours = {
    NWELL: ("#d9d2a6", 1), DIFF: ("#3a9a3a", 2), TAP: ("#6a4a9a", 2), POLY: ("#c83030", 3),
    POLYRES: ("#f0a000", 4), MET1: ("#3060d0", 5), MET2: ("#d060d0", 6), MET3: ("#30b0b0", 7),
}
figure, axes = plt.subplots(figsize=(6, 6), dpi=100)
for layer, (colour, order) in colours.items():
    shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
    if shapes:
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.5, zorder=order))
xmin, ymin = cell.bounding_box()[0]
xmax, ymax = cell.bounding_box()[1]
axes.set_xlim(xmin - 1, xmax + 1)
axes.set_ylim(ymin - 1, ymax + 1)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.set_title(f"mixer_core, {xmax - xmin:.1f} x {ymax - ymin:.1f} um")
figure.tight_layout()
PNG_PATH.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(PNG_PATH)
