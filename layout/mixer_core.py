import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from capsiro import heads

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
MCON_PITCH = 0.36
SD = 0.29          # diffusion between gates, as the schematic areas assume
ISLAND_GAP = 0.27
STRIP = 0.26       # first-metal strap over a diffusion
PAD = 0.35         # first-metal pad under a via to a track over the diffusion
TRACK = 0.30       # second-metal track
TRACK_PITCH = 0.80
NODE_PITCH = 1.20  # between the sp and sn tracks of the transconductor
JUMPER = 0.34      # third-metal jumper and riser
RING = 0.41        # tap ring width
FIRST_TRACK = 0.60 # diffusion edge to the first source-drain track
FIRST_GATE_TRACK = 1.00
BAR = 0.325        # diffusion edge to the centre of a gate contact bar

# RESISTOR
# Two rows of licon a head, as many across as heads.contacts_per_row allows, keep each head near
# 145 / 10 = 14.5 ohm at typical (mrcp1), 2.3% of the 633 ohm body.
# The first row touches the body marker, because even 0.2 um of poly between them added about
# 10 ohm a head in Magic's rc extraction. Four vias lift the top head to its track.
RES_W = 2.0
RES_L = 26.28
RES_PITCH = 3.0
HEAD_ROWS = 2
HEAD_COLUMNS = heads.contacts_per_row(RES_W)
HEAD_PITCH = heads.CONTACT + heads.SPACING
HEAD_GAP = 0.0     # body marker to the first contact row
HEAD_VIAS = 4
VIA1_PITCH = 0.32
HEAD_LENGTH = HEAD_GAP + HEAD_ROWS * HEAD_PITCH - heads.SPACING + heads.ENCLOSURE
assert heads.head_ohms(RES_W, HEAD_ROWS) < heads.MAX_HEAD_SHARE * 48.2 * RES_L / RES_W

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


def jog(x, y0, y1):
    """Second-metal step between two tracks that meet at x."""
    box(MET2, x - TRACK / 2, y0, x + TRACK / 2, y1)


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


def is_dummy(island):
    sd_nets, gate_nets = island
    return len(set(sd_nets) | set(gate_nets)) == 1


def gate_runs(gate_nets):
    runs = []
    for k, net in enumerate(gate_nets):
        if runs and runs[-1][0] == net and runs[-1][2] == k - 1:
            runs[-1][2] = k
        else:
            runs.append([net, k, k])
    return runs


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
        dummy = is_dummy((sd_nets, gate_nets))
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
        for net, first, last in gate_runs(gate_nets):
            bar_x0 = gate_left[first]
            bar_x1 = gate_left[last] + length
            if bar_x1 - bar_x0 < 0.27:
                middle = (bar_x0 + bar_x1) / 2
                bar_x0, bar_x1 = middle - 0.135, middle + 0.135
            rect(POLY, bar_x0, width + 0.16, bar_x1, width + 0.49)
            contacts = stack(bar_x0 + 0.05, bar_x1 - 0.05, CUT, 0.34)
            v_cut = width + BAR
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
            rect(LI, sd_centres[0] - CUT / 2, width - 0.3, sd_centres[-1] + CUT / 2, width + BAR + CUT / 2)

        x = island_x + total + ISLAND_GAP

    x1 = x - ISLAND_GAP
    rect(implant, x0 - 0.125, -0.125, x1 + 0.125, width + 0.125)
    rect(NPC, x0 - 0.1, width + 0.14, x1 + 0.1, width + 0.51)
    if lvt:
        rect(LVTN, x0 - 0.18, -0.18, x1 + 0.18, width + 0.18)
    return x1


def strapped_row(x0, y0, width, length, islands, kind, lvt, over, gate_side, gate_tracks, rail=None, full=(), risers=False):
    """Draw islands of fingers whose sources and drains reach second-metal tracks laid over the diffusion.

    over maps a net to the track over the diffusion that its strips reach. The gate bars on gate_side
    ("top" or "bottom") have first-metal stubs to gate_tracks. With risers every run gets a second bar
    on the other side, joined to the same gate track by a third-metal riser. Strips of the nets in full
    carry first metal along their length and run on to the rail track, on the side away from the gates.
    """
    sign = 1 if gate_side == "top" else -1
    edge = {"top": y0 + width, "bottom": y0}
    licons = stack(y0 + 0.06, y0 + width - 0.06, CUT, 0.34)
    strap_low, strap_high = licons[0] - CUT / 2 - 0.08, licons[-1] + CUT / 2 + 0.08
    mcons = stack(strap_low, strap_high, CUT, MCON_PITCH)
    implant = NSDM if kind == "n" else PSDM
    sides = [gate_side] + ([{"top": "bottom", "bottom": "top"}[gate_side]] if risers else [])

    def bar_centre(side):
        return edge[side] + BAR if side == "top" else edge[side] - BAR

    x = x0
    for island in islands:
        sd_nets, gate_nets = island
        total = island_width(island, length)
        box(DIFF, x, y0, x + total, y0 + width)
        dummy = is_dummy(island)
        sd_centres = [x + SD / 2 + k * (SD + length) for k in range(len(sd_nets))]
        gate_left = [x + SD + k * (SD + length) for k in range(len(gate_nets))]

        # source and drain strips
        for xc, net in zip(sd_centres, sd_nets):
            for y in licons:
                cut(LICON, xc, y, CUT)
            box(LI, xc - CUT / 2, strap_low, xc + CUT / 2, strap_high)
            if net in full:
                for y in mcons:
                    cut(MCON, xc, y, CUT)
                low, high = mcons[0] - CUT / 2 - 0.06, mcons[-1] + CUT / 2 + 0.06
                if net not in over:
                    rail_y = tracks[rail]["y"]
                    low, high = min(low, rail_y), max(high, rail_y)
                box(MET1, xc - STRIP / 2, low, xc + STRIP / 2, high)
            if net in over:
                y = tracks[over[net]]["y"]
                cut(MCON, xc, y, CUT)
                box(MET1, xc - STRIP / 2, y - PAD / 2, xc + STRIP / 2, y + PAD / 2)
                via1(xc, y)
                touch(over[net], xc)

        # gate fingers
        poly_low = edge["bottom"] - (0.16 if "bottom" in sides else 0.13)
        poly_high = edge["top"] + (0.16 if "top" in sides else 0.13)
        if dummy:
            poly_low = edge["bottom"] - (0.16 if gate_side == "bottom" else 0.13)
            poly_high = edge["top"] + (0.16 if gate_side == "top" else 0.13)
        for xg in gate_left:
            box(POLY, xg, poly_low, xg + length, poly_high)

        # contact bars, one for each run of one net on each side
        for net, first, last in gate_runs(gate_nets):
            bar_x0 = gate_left[first]
            bar_x1 = gate_left[last] + length
            if bar_x1 - bar_x0 < 0.27:
                middle = (bar_x0 + bar_x1) / 2
                bar_x0, bar_x1 = middle - 0.135, middle + 0.135
            centre = (bar_x0 + bar_x1) / 2
            contacts = stack(bar_x0 + 0.05, bar_x1 - 0.05, CUT, 0.34)
            li_x0, li_x1 = contacts[0] - CUT / 2 - 0.1, contacts[-1] + CUT / 2 + 0.1
            for side in ([gate_side] if dummy else sides):
                yc = bar_centre(side)
                box(POLY, bar_x0, yc - 0.165, bar_x1, yc + 0.165)
                for xc in contacts:
                    cut(LICON, xc, yc, CUT)
                box(LI, li_x0, yc - CUT / 2, li_x1, yc + CUT / 2)
                if dummy:
                    continue
                spots = stack(li_x0, li_x1, CUT, MCON_PITCH)
                for xc in spots:
                    cut(MCON, xc, yc, CUT)
                box(MET1, spots[0] - CUT / 2 - 0.06, yc - 0.145, spots[-1] + CUT / 2 + 0.06, yc + 0.145)
            if dummy:
                # dummy gate joined to its own source and drain in local interconnect
                inner = edge[gate_side] - sign * 0.3
                box(LI, sd_centres[0] - CUT / 2, inner, sd_centres[-1] + CUT / 2, bar_centre(gate_side) + sign * CUT / 2)
                continue

            # stubs to the gate track, about one every 2 um
            name = gate_tracks[net]
            y_track = tracks[name]["y"]
            yc = bar_centre(gate_side)
            if risers:
                stubs = [centre - 0.2]
            elif bar_x1 - bar_x0 > 2.0:
                stubs = stack(bar_x0, bar_x1, CUT, 2.0)
            else:
                stubs = [centre]
            for xc in stubs:
                box(MET1, xc - STRIP / 2, yc, xc + STRIP / 2, y_track + sign * 0.16)
                via1(xc, y_track)
                touch(name, xc)
            if risers:
                # the far bar reaches the same track in third metal, across the tracks over the diffusion
                xr = centre + 0.15
                yb = bar_centre(sides[1])
                via1(xr, yb)
                box(MET2, xr - 0.185, yb - 0.185, xr + 0.185, yb + 0.185)
                via2(xr, yb)
                box(MET3, xr - JUMPER / 2, min(yb, y_track) - 0.165, xr + JUMPER / 2, max(yb, y_track) + 0.165)
                via2(xr, y_track)
                touch(name, xr)

        x += total + ISLAND_GAP

    x1 = x - ISLAND_GAP
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    for side in sides:
        yc = bar_centre(side)
        box(NPC, x0 - 0.1, yc - 0.185, x1 + 0.1, yc + 0.185)
    if lvt:
        box(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)


def units(pattern, unit_of):
    """Join units into islands where neighbouring diffusions share a net."""
    islands = []
    for key in pattern:
        sd_nets, gate_nets = unit_of[key]
        if islands and islands[-1][0][-1] == sd_nets[0]:
            islands[-1][0].extend(sd_nets[1:])
            islands[-1][1].extend(gate_nets)
        else:
            islands.append((list(sd_nets), list(gate_nets)))
    return islands


def resistor(xc, y0, top_track):
    """Poly resistor body from y0 upward, each head in HEAD_ROWS rows of licon.

    The top head is strapped to a track above. The bottom heads share one first-metal bar, returned by bottom_head.
    """
    box(POLY, xc - RES_W / 2, y0 - HEAD_LENGTH, xc + RES_W / 2, y0 + RES_L + HEAD_LENGTH)
    box(POLYRES, xc - RES_W / 2, y0, xc + RES_W / 2, y0 + RES_L)
    columns = [xc + HEAD_PITCH * (k - (HEAD_COLUMNS - 1) / 2) for k in range(HEAD_COLUMNS)]
    li_x0, li_x1 = columns[0] - CUT / 2, columns[-1] + CUT / 2
    for sign, start in ((-1, y0), (1, y0 + RES_L)):
        rows = [start + sign * (HEAD_GAP + CUT / 2 + k * HEAD_PITCH) for k in range(HEAD_ROWS)]
        for y in rows:
            for x in columns:
                cut(LICON, x, y, CUT)
        low, high = min(rows) - CUT / 2 - 0.08, max(rows) + CUT / 2 + 0.08
        box(LI, li_x0, low, li_x1, high)
        spot_rows = stack(low, high, CUT, MCON_PITCH)
        spot_columns = stack(li_x0, li_x1, CUT, MCON_PITCH)
        for y in spot_rows:
            for x in spot_columns:
                cut(MCON, x, y, CUT)
        head = (spot_columns[0] - CUT / 2 - 0.06, spot_rows[0] - CUT / 2 - 0.06,
                spot_columns[-1] + CUT / 2 + 0.06, spot_rows[-1] + CUT / 2 + 0.06)
        box(MET1, *head)
        if sign > 0:
            y_top = tracks[top_track]["y"]
            vias = [xc + VIA1_PITCH * (k - (HEAD_VIAS - 1) / 2) for k in range(HEAD_VIAS)]
            box(MET1, vias[0] - 0.16, head[1], vias[-1] + 0.16, y_top + 0.16)
            for x in vias:
                via1(x, y_top)
                touch(top_track, x)
        else:
            bottom = head
    return bottom


def resistor_npc(x0, x1, y0):
    for sign, start in ((-1, y0), (1, y0 + RES_L)):
        near = start + sign * HEAD_GAP
        far = start + sign * (HEAD_LENGTH - heads.ENCLOSURE)
        box(NPC, x0 - RES_W / 2 - 0.1, min(near, far) - 0.1, x1 + RES_W / 2 + 0.1, max(near, far) + 0.1)


# CIRCUIT

TC_W, TC_L = 1.4, 0.15
QUAD_W, QUAD_L = 3.0, 0.18
SINK_W, SINK_L, SINK_NF = 5.0, 0.5, 5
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
# Common centroid in islands of two units, so that every device gets 1.5 drain strips a unit.
QUAD_PAIRS = [("q2", "q3"), ("q1", "q4"), ("q4", "q1"), ("q3", "q2")] * 2
quad_islands = [nmos_dummy] + [island for pair in QUAD_PAIRS for island in units(pair, quad_unit)] + [nmos_dummy]

# Gate resistance of a quad device at typical: poly 48.2 ohm/sq, mrcp1 145.3 ohm a licon.
# A 3 um by 0.18 um finger fed from both ends gives 48.2 * 3 / 0.18 / 12 = 67 ohm.
# A run of two fingers has two licons a bar and two bars, 145.3 / 4 = 36 ohm.
# Four runs a device: (67 / 2 + 36) / 4 = 17 ohm (24 ohm at 55.8 ohm/sq and 243 ohm a licon).
QUAD_GATE_OHMS = (48.2 * QUAD_W / QUAD_L / 12 / 2 + 145.28 / 4) / 4
assert QUAD_GATE_OHMS < 50



def sink_unit(drain):
    return [drain if k % 2 == 0 else "vss" for k in range(SINK_NF + 1)]


sink_pair = {
    "p": (sink_unit("degp") + sink_unit("degn")[::-1][1:], ["vbsink"] * 2 * SINK_NF),
    "n": (sink_unit("degn") + sink_unit("degp")[::-1][1:], ["vbsink"] * 2 * SINK_NF),
}
# 15 pairs of units in three rows, each island one unit a side around a shared source, mirrored in turn
sink_rows = [
    [nmos_dummy] + [sink_pair["pn"[k % 2]] for k in range(5)] + [nmos_dummy],
    [nmos_dummy] + [sink_pair["np"[k % 2]] for k in range(5)] + [nmos_dummy],
    [nmos_dummy] + [sink_pair["pn"[k % 2]] for k in range(5)] + [nmos_dummy],
]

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
# Injection in its own well at the bottom, the NMOS rows in one p-tap ring, and the band on top
# with the quad between its cascodes. LO leaves on the top edge, IF on the two flanks at one
# height, and no port route reaches sp or sn.

tc_half = row_width(tc_islands, TC_L) / 2
quad_half = row_width(quad_islands, QUAD_L) / 2
sink_half = max(row_width(row, SINK_L) for row in sink_rows) / 2
inner_half = max(tc_half, sink_half, 4.5 * RES_PITCH + RES_W / 2)
spine_x = inner_half + 0.8
nmos_x = spine_x + 1.0
cas_width = row_width(cascode_islands["p"], CAS_L)
lo_x = quad_half - 0.4         # LO exits, over the dummies
sn_jog_x = quad_half + 0.5
node_riser_x = quad_half + 1.0
if_jog_x = quad_half + 1.6
cas_near = if_jog_x + 0.8 + 0.18 + RING + 0.8
cas_far = cas_near + cas_width
inj_spine_x = cas_far + 0.8 + RING + 0.18 + 0.8

# injection pair, ABBA in four rows of one well
inj_half = max(row_width(row, INJ_L) for row in inj_rows) / 2
inj_bottom = 0.0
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
vbinj_x = inj_half + 0.6
jumper(-vbinj_x, [f"vbinj_{index}" for index in rows])
jumper(vbinj_x, [f"vbinj_{index}" for index in rows])

# resistors, their heads on degm below and on degp or degn above
nmos_bottom = inj_top + RING + 1.5
res_y0 = nmos_bottom + RING + 0.6 + HEAD_LENGTH
res_top = res_y0 + RES_L + HEAD_LENGTH
track("degp_r", res_top + 0.6)
track("degn_r", res_top + 0.6 + TRACK_PITCH)

# sinks in three rows, the lower two around a shared gate track, sources on the tap bars
track("vss_1", tracks["degn_r"]["y"] + TRACK_PITCH, rail=True)
sink_a = tracks["vss_1"]["y"] + 0.9
track("degp_a", sink_a + 2.15)
track("degn_a", sink_a + 2.85)
track("vbsink", sink_a + SINK_W + BAR + 0.675)
sink_b = tracks["vbsink"]["y"] + 0.675 + BAR
track("degp_b", sink_b + 2.15)
track("degn_b", sink_b + 2.85)
track("vss_2", sink_b + SINK_W + 0.9, rail=True)
sink_c = tracks["vss_2"]["y"] + 0.9
track("degp_c", sink_c + 2.15)
track("degn_c", sink_c + 2.85)
track("vbsink_c", sink_c + SINK_W + BAR + 0.675)

# transconductor, gates and degeneration below, source node tracks above
y = tracks["vbsink_c"]["y"] + TRACK_PITCH
for k, name in enumerate(["degn", "degp", "rfn", "rfp"]):
    track(name, y + k * TRACK_PITCH)
tc_y0 = tracks["rfp"]["y"] + FIRST_GATE_TRACK
# sn nearer at the transconductor and sp at the quad, which balances the two nodes
track("sn_t", tc_y0 + TC_W + FIRST_TRACK)
track("sp_t", tracks["sn_t"]["y"] + NODE_PITCH)
track("vss_bar", tracks["sp_t"]["y"] + 1.0, rail=True)
nmos_top = tracks["vss_bar"]["y"] + RING / 2

# band: the cascode wells reach below the quad, so the quad sits clear of the ring
quad_y0 = nmos_top + 0.125 + 0.3 + 0.18 + RING + 0.45 + TRACK + 0.675 + BAR + 0.1
track("sp", quad_y0 + 0.4)
track("sn", quad_y0 + 1.1)
track("ifn", quad_y0 + 1.8)
track("ifp", quad_y0 + 2.5)
track("lop", quad_y0 + QUAD_W + 1.0)
track("lon", quad_y0 + QUAD_W + 1.7)
track("sn_c", tracks["sp"]["y"])
cas_y0 = quad_y0 + 0.1
track("vbinjc", cas_y0 - BAR - 0.725)
track("injp_c", cas_y0 + 3.4)
track("injn_c", cas_y0 + 3.4)
cas_bottom = tracks["vbinjc"]["y"] - TRACK / 2 - 0.45 - RING
cas_top = cas_y0 + CAS_W + 0.5 + RING
if_y = cas_top + 0.18 + 0.45 + TRACK / 2
top_y = if_y + 0.6

finger_row(
    -tc_half, tc_y0, TC_W, TC_L, tc_islands, "n", False,
    {"degp": "degp", "degn": "degn", "sp": "sp_t", "sn": "sn_t", "vss": "vss_bar"}, {"rfp": "rfp", "rfn": "rfn"}, False,
    li_nets={"sp", "sn", "vss"}, gate_side_nets={"degp", "degn"}, li_reach={"sp", "sn"},
    even={"rfp": "rfn", "degp": "degn"},
)
sink_places = ((sink_a, "top", "vss_1", "vbsink"), (sink_b, "bottom", "vss_2", "vbsink"), (sink_c, "top", "vss_2", "vbsink_c"))
for index, (row_y0, side, rail, gate) in enumerate(sink_places):
    name = "abc"[index]
    strapped_row(
        -row_width(sink_rows[index], SINK_L) / 2, row_y0, SINK_W, SINK_L, sink_rows[index], "n", False,
        {"degp": f"degp_{name}", "degn": f"degn_{name}"}, side, {"vbsink": gate}, rail=rail, full={"vss"},
    )
strapped_row(
    -quad_half, quad_y0, QUAD_W, QUAD_L, quad_islands, "n", True,
    {"sp": "sp", "sn": "sn", "ifn": "ifn", "ifp": "ifp"}, "top", {"lop": "lop", "lon": "lon"},
    rail="vss_bar", full={"vss"}, risers=True,
)
nmos = ring(-nmos_x - RING, nmos_bottom, nmos_x + RING, nmos_top, "p")
tap_bar(-nmos_x - RING, nmos_x + RING, tracks["vss_1"]["y"])
tap_bar(-nmos_x - RING, nmos_x + RING, tracks["vss_2"]["y"])

degm = [resistor((k - 4.5) * RES_PITCH, res_y0, "degp_r" if k % 2 == 0 else "degn_r") for k in range(10)]
box(MET1, degm[0][0], degm[0][1], degm[-1][2], degm[0][3])
resistor_npc(-4.5 * RES_PITCH, 4.5 * RES_PITCH, res_y0)

# degeneration spines, degp on the left and degn on the right
jumper(-spine_x, ["degp_r", "degp_a", "degp_b", "degp_c", "degp"])
jumper(spine_x, ["degn_r", "degn_a", "degn_b", "degn_c", "degn"])

# source nodes: transconductor to the quad and on to the cascode, all in second metal but one riser each
jumper(-node_riser_x, ["sp_t", "sp"])
touch("sn", sn_jog_x)
touch("sn_c", sn_jog_x)
jog(sn_jog_x, tracks["sn_c"]["y"] - TRACK / 2, tracks["sn"]["y"] + TRACK / 2)
jumper(node_riser_x, ["sn_t", "sn_c"])

# cascodes, one well each, mirrored about the centre
wells = {}
for side, sign in (("p", -1), ("n", 1)):
    node = "sp" if side == "p" else "sn_c"
    strapped_row(
        min(sign * cas_near, sign * cas_far), cas_y0, CAS_W, CAS_L, cascode_islands[side], "p", True,
        {"inj" + side: "inj" + side + "_c", "s" + side: node}, "bottom", {"vbinjc": "vbinjc"},
    )
    xa, xb = sorted((sign * (cas_near - 0.8 - RING), sign * (cas_far + 0.8 + RING)))
    wells[side] = ring(xa, cas_bottom, xb, cas_top, "n")
    tie("inj" + side + "_c", wells[side]["left"])
    tie("inj" + side + "_c", wells[side]["right"])

# injection to the cascodes along the flanks, outside the cascode wells
jumper(-inj_spine_x, [f"injp_{index}" for index in rows] + ["injp_c"])
jumper(inj_spine_x, [f"injn_{index}" for index in rows] + ["injn_c"])

# LO leaves upward over the dummies
touch("lop", -lo_x)
touch("lon", lo_x)
for name, x in (("lop", -lo_x), ("lon", lo_x)):
    via2(x, tracks[name]["y"])
    box(MET3, x - JUMPER / 2, tracks[name]["y"] - 0.165, x + JUMPER / 2, top_y)

# IF steps up beside the quad and leaves on the flanks above the cascode wells
for name, sign in (("ifp", -1), ("ifn", 1)):
    touch(name, sign * if_jog_x)
    jog(sign * if_jog_x, tracks[name]["y"] - TRACK / 2, if_y + TRACK / 2)

# transconductor gates leave on the flanks at one height
rf_jog_x = tc_half + 0.5
touch("rfn", rf_jog_x)
touch("rfp", -rf_jog_x)
jog(rf_jog_x, tracks["rfn"]["y"] - TRACK / 2, tracks["rfp"]["y"] + TRACK / 2)
jumper(-sink_half, ["vbsink", "vbsink_c"])

draw_tracks()

# PORTS
# Every port runs out to the cell's edge, and the pairs are mirrored about the centre line.
(left, bottom), (right, top) = cell.bounding_box()


def edge_wire(name, y, x_from, side):
    x_edge = left if side < 0 else right
    box(MET2, x_edge, y - TRACK / 2, x_from, y + TRACK / 2)
    label(name, MET2, x_edge + 0.15 if side < 0 else x_edge - 0.15, y)


edge_wire("ifp", if_y, -if_jog_x, -1)
edge_wire("ifn", if_y, if_jog_x, 1)
edge_wire("rfp", tracks["rfp"]["y"], -rf_jog_x, -1)
edge_wire("rfn", tracks["rfp"]["y"], rf_jog_x - TRACK / 2, 1)
edge_wire("vbsink", tracks["vbsink"]["y"], -sink_half, -1)
edge_wire("vbinjc", tracks["vbinjc"]["y"], -cas_near, -1)
vss_y = res_y0 + RES_L / 2
via1(nmos["left"], vss_y)
edge_wire("vss", vss_y, nmos["left"] + 0.2, -1)
label("lop", MET3, -lo_x, top - 0.15)
label("lon", MET3, lo_x, top - 0.15)
box(MET3, -vbinj_x - JUMPER / 2, bottom, -vbinj_x + JUMPER / 2, tracks["vbinj_0"]["y"])
label("vbinj", MET3, -vbinj_x, bottom + 0.15)
box(MET1, -0.5, bottom, 0.5, inj["bottom"])
label("vdd", MET1, 0.0, bottom + 0.15)

GDS_PATH.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(GDS_PATH)

# PICTURE
colours = {
    NWELL: ("#d9d2a6", 1), DIFF: ("#3a9a3a", 2), TAP: ("#6a4a9a", 2), POLY: ("#c83030", 3),
    POLYRES: ("#f0a000", 4), MET1: ("#3060d0", 5), MET2: ("#d060d0", 6), MET3: ("#30b0b0", 7),
}
figure, axes = plt.subplots(figsize=(6, 8), dpi=100)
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
