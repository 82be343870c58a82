import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5),
}

# cut size, lower and upper metal enclosure of each contact, from the kit's rules (ct, via, via2, via3);
# both enclosures are drawn on all four sides at the larger of the kit's two values
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.08, 0.06),
    "via1": ("met1", "met2", 0.15, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.085, 0.085),
    "via3": ("met3", "met4", 0.20, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_OF = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}


def snap(v):
    return round(v / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on one of LAYERS, corners in um."""
    li = cell.layout().layer(*LAYERS[layer])
    cell.shapes(li).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def label(cell, layer, text, x, y):
    """A text on a metal's label purpose, which Magic reads as a net name."""
    li = cell.layout().layer(*LAYERS[layer + ".label"])
    cell.shapes(li).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def via(cell, x, y, lo, hi):
    """Cuts and pads from metal lo up to metal hi, centred on (x, y)."""
    i, j = STACK.index(lo), STACK.index(hi)
    for a, b in zip(STACK[i:j], STACK[i + 1:j + 1]):
        cut = CUT_OF[(a, b)]
        _, _, size, enclosure_lo, enclosure_hi = CUTS[cut]
        box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal, enclosure in ((a, enclosure_lo), (b, enclosure_hi)):
            p = max(size / 2 + enclosure, snap(MIN_AREA[metal] ** 0.5 / 2 + 0.0025))
            box(cell, metal, x - p, y - p, x + p, y + p)


def pack(spans, clearance):
    """Left-edge packing of net spans onto as few tracks as they allow."""
    ends, track = [], {}
    for left, right, net in sorted(spans):
        for t, end in enumerate(ends):
            if end + clearance <= left:
                break
        else:
            t = len(ends)
            ends.append(None)
        ends[t] = right
        track[net] = t
    return track, len(ends)


# one res_high_po unit: poly 1.41 wide, 2.16 um contact head at each end
WIDTH, HEAD, LENGTH = 1.41, 2.16, 13.17
RES_GAP = 0.3


def res_length(l):
    """Unit length, heads included, for a drawn body of l."""
    return snap(l + 2 * HEAD - 0.16)


def head(x, y, side, length=LENGTH):
    return x, y + side * (length - HEAD), x + WIDTH, y + side * (length - HEAD) + HEAD


def cover(cell, *heads):
    """li and met1 over one or more neighbouring heads and the gaps between them."""
    x0, y0 = min(h[0] for h in heads), min(h[1] for h in heads)
    x1, y1 = max(h[2] for h in heads), max(h[3] for h in heads)
    box(cell, "li", x0, y0, x1, y1)
    box(cell, "met1", x0 + 0.05, y0 + 0.03, x1 - 0.05, y1 - 0.03)


def resistor(cell, x, y, length=LENGTH):
    box(cell, "poly", x, y, x + WIDTH, y + length)
    box(cell, "polyres", x, y + HEAD - 0.08, x + WIDTH, y + length - HEAD + 0.08)
    for side in (0, 1):
        hx, hy, _, _ = head(x, y, side, length)
        cover(cell, head(x, y, side, length))
        for slot in (0.255, 0.965):
            box(cell, "licon", hx + slot, hy + 0.08, hx + slot + 0.19, hy + HEAD - 0.08)
        for i in range(4):
            for j in range(6):
                cx, cy = hx + 0.165 + 0.36 * i, hy + 0.18 + 0.36 * j
                box(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


# MIM unit and its pitch
CAP = 6.075
ENCLOSURE = 0.14
# the via2 to the bottom plate sits on a met3 tab right of capm and keeps 0.14 um clear of it, because Magic
# grows via2 by 0.04 before it checks the 0.1 um of capm.8
TAB = 0.405
# 1.2 um between bottom plates keeps every other plate 1.34 um from a capm (Magic capm.11)
CAP_GAP = 1.2
CAP_PITCH_X = CAP + ENCLOSURE + TAB + CAP_GAP
CAP_PITCH_Y = CAP + 2 * ENCLOSURE + CAP_GAP

# tracks, as offsets from the capm corner
TOP_TRACKS = [0.52 + 0.63 * i for i in range(9)]
BOTTOM_TRACKS = [0.40 + 0.51 * i for i in range(11)]
TOP_VIAS = [0.6, 3.04, 5.475]
BOTTOM_VIA = CAP + 0.24
TOP_HALF, BOTTOM_HALF = 0.165, 0.185
BUS_CLEARANCE = 1.6
ARRAY_Y = 1.5


def cut(cell, layer, x, y):
    box(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def mim_array(ly, name, grid, left, right):
    """MIM units on a grid {(column, row): (top net, bottom net)}, each row's plates on tracks to met3 buses at
    the sides, left and right in the order given; returns the cell and the bus positions."""
    cell = ly.create_cell(name)
    columns = 1 + max(c for c, _ in grid)
    rows = 1 + max(r for _, r in grid)
    nets = {n for unit in grid.values() for n in unit}

    # bus positions
    left = [n for n in left if n in nets]
    right = [n for n in right if n in nets]
    buses = {n: 0.25 + i for i, n in enumerate(left)}
    array_x = round(len(left) - 0.5 + BUS_CLEARANCE, 2)
    capm_right = array_x + (columns - 1) * CAP_PITCH_X + CAP
    for i, n in enumerate(right):
        buses[n] = round(capm_right + BUS_CLEARANCE + 0.25 + i, 3)
    side = {n: ("left" if n in left else "right") for n in nets}

    def corner(c, r):
        return array_x + c * CAP_PITCH_X, ARRAY_Y + r * CAP_PITCH_Y

    # units
    for (c, r) in grid:
        x, y = corner(c, r)
        box(cell, "capm", x, y, x + CAP, y + CAP)
        box(cell, "met3", x - ENCLOSURE, y - ENCLOSURE, x + CAP + TAB, y + CAP + ENCLOSURE)

    # row tracks, met4 to the top plates and met2 to the bottom plates
    bus_top = {n: 0.0 for n in buses}
    for r in range(rows):
        for plate, layer, offsets, half in (
            (0, "met4", TOP_TRACKS, TOP_HALF),
            (1, "met2", BOTTOM_TRACKS, BOTTOM_HALF),
        ):
            row_nets = [n for n in left + right if any(grid[c, r][plate] == n for c in range(columns))]
            assert len(row_nets) <= len(offsets), f"row {r} needs {len(row_nets)} {layer} tracks"
            for n, offset in zip(row_nets, offsets):
                y = ARRAY_Y + r * CAP_PITCH_Y + offset
                stops = []
                for c in range(columns):
                    if grid[c, r][plate] != n:
                        continue
                    x = corner(c, r)[0]
                    if plate == 0:
                        for dx in TOP_VIAS:
                            cut(cell, "via3", x + dx, y)
                            stops.append(x + dx)
                    else:
                        cut(cell, "via2", x + BOTTOM_VIA, y)
                        stops.append(x + BOTTOM_VIA)
                bus = buses[n]
                cut(cell, "via3" if plate == 0 else "via2", bus, y)
                far = max(stops) if side[n] == "left" else min(stops)
                box(cell, layer, min(bus, far) - half, y - half, max(bus, far) + half, y + half)
                bus_top[n] = max(bus_top[n], y + 0.25)

    # buses
    for n, x in buses.items():
        box(cell, "met3", x - 0.25, 0, x + 0.25, bus_top[n])
    return cell, buses



FINGER_MAX = 5.0


def pitch(l):
    """Finger pitch: gate, licon 0.17 and 0.055 from licon to gate on each side."""
    return snap(l + 0.28)


def split(w, finger=None):
    """(count, width) of a transistor's fingers: w in fingers of the given width, or without one in the fewest
    equal fingers of at most FINGER_MAX."""
    nf = round(w / finger) if finger else math.ceil(w / FINGER_MAX - 1e-9)
    assert not finger or abs(nf * finger - w) < 1e-6, (w, finger)
    return nf, w / nf


def mos(cell, kind, x0, yd, w, l=0.15, finger=None):
    """One transistor with its fingers upright and its gates strapped below, diffusion from (x0, yd), its fingers
    as split() gives them; returns its width and the x of its gate, source and drain drops with the y where each
    starts."""
    step = pitch(l)
    nf, wf = split(w, finger)
    width = nf * step + 0.29
    top = yd + wf
    box(cell, "diff", x0, yd, x0 + width, top)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x0 - 0.125, yd - 0.125, x0 + width + 0.125, top + 0.125)

    # gates and their strap below the diffusion
    xg = x0 - 0.55
    for i in range(nf):
        gx = x0 + 0.285 + i * step
        box(cell, "poly", gx, yd - 0.405, gx + l, top + 0.13)
    box(cell, "poly", xg - 0.165, yd - 0.405, x0 + 0.285 + (nf - 1) * step + l, yd - 0.075)
    yg = yd - 0.24
    box(cell, "licon", xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)
    box(cell, "npc", xg - 0.185, yg - 0.185, xg + 0.185, yg + 0.185)
    box(cell, "li", xg - 0.165, yg - 0.165, xg + 0.165, yg + 0.165)
    via(cell, xg, yg, "li", "met1")

    # contact columns, sources even and drains odd
    ys, yt = yd - 1.0, top + 0.3
    for i in range(nf + 1):
        cx = x0 + 0.145 + i * step
        low, high = column(cell, cx, yd, wf)
        if i % 2 == 0:
            box(cell, "met1", cx - 0.115, ys, cx + 0.115, high)
        else:
            box(cell, "met1", cx - 0.115, low, cx + 0.115, yt + 0.23)

    # source strap below, drain strap above with its drop on the right
    xs = x0 + 0.145
    last_source = x0 + 0.145 + 2 * (nf // 2) * step
    box(cell, "met1", xs - 0.115, ys, last_source + 0.115, ys + 0.23)
    xd = x0 + width + 0.45
    box(cell, "met1", x0 + 0.145 + step - 0.115, yt, xd + 0.1, yt + 0.23)
    box(cell, "met1", xd - 0.1, yt, xd + 0.1, yt + 0.23)
    return width, {"gate": (xg, yg), "source": (xs, ys + 0.115), "drain": (xd, yt + 0.115)}


def column(cell, cx, yd, wf):
    """licon, li and mcon of one source or drain column; returns the span that met1 must cover."""
    count = max(1, int((wf - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (count - 1) * 0.34
    y_first = yd + wf / 2 - span / 2
    mcons = max(1, int(span / 0.36 + 1e-9) + 1)
    mspan = (mcons - 1) * 0.36
    for j in range(count):
        cy = y_first + j * 0.34
        box(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box(cell, "li", cx - 0.085, y_first - 0.165, cx + 0.085, y_first + span + 0.165)
    m_first = yd + wf / 2 - mspan / 2
    for j in range(mcons):
        cy = m_first + j * 0.36
        box(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    return m_first - 0.145, m_first + mspan + 0.145


def fingers(cell, kind, x0, yd, wf, l, gates, nets):
    """A row of fingers on one diffusion, each gate contacted below it (l of 1 um or more), gates[i] between
    columns nets[i] and nets[i + 1]; returns the width and (net, x, y) where each drop down starts."""
    step = pitch(l)
    nf = len(gates)
    assert len(nets) == nf + 1 and l >= 1.0
    width = nf * step + 0.29
    top = yd + wf
    box(cell, "diff", x0, yd, x0 + width, top)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x0 - 0.125, yd - 0.125, x0 + width + 0.125, top + 0.125)

    # the gate contact keeps 0.235 from p diffusion (licon.9 with psdm.5a)
    drops = []
    yg = yd - 0.32
    for i, gate in enumerate(gates):
        gx = x0 + 0.285 + i * step
        box(cell, "poly", gx, yg - 0.165, gx + l, top + 0.13)
        xc = gx + l / 2
        box(cell, "licon", xc - 0.085, yg - 0.085, xc + 0.085, yg + 0.085)
        box(cell, "npc", xc - 0.185, yg - 0.185, xc + 0.185, yg + 0.185)
        via(cell, xc, yg, "li", "met1")
        drops.append((gate, xc, yg))
    for i, net in enumerate(nets):
        cx = x0 + 0.145 + i * step
        _, high = column(cell, cx, yd, wf)
        box(cell, "met1", cx - 0.115, yd - 0.6, cx + 0.115, high)
        drops.append((net, cx, yd - 0.6))
    return width, drops


def tap_strip(cell, kind, x0, x1, y):
    """A contacted tap strip from x0 to x1 with its lower edge at y; returns the y of its met1 centre."""
    box(cell, "tap", x0, y, x1, y + 0.41)
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    n = int((x1 - x0 - 0.24 - 0.17) / 0.34 + 1e-9) + 1
    for i in range(n):
        cx = x0 + 0.205 + i * 0.34
        box(cell, "licon", cx - 0.085, y + 0.12, cx + 0.085, y + 0.29)
    box(cell, "li", x0, y + 0.04, x1, y + 0.37)
    n = int((x1 - x0 - 0.4) / 0.36 + 1e-9) + 1
    for i in range(n):
        cx = x0 + 0.2 + i * 0.36
        box(cell, "mcon", cx - 0.085, y + 0.12, cx + 0.085, y + 0.29)
    box(cell, "met1", x0, y + 0.06, x1, y + 0.35)
    return y + 0.205


# the strip of met4 rails between a cell's upper blocks and the block that hangs mirrored under it
RAIL_TOP, RAIL_PITCH, RAIL_WIDTH = -2.0, 0.8, 0.4


def draw_rails(top, track, upper, down, ports):
    """Each net's rail at its track {net: (track, left, right)}, with the met3 buses of the upper blocks {net: [x]}
    carried down to it and those of the lower block [(net, x, bottom)] carried up to it, and a label on a port's rail."""
    for net, (t, left, right) in track.items():
        y = RAIL_TOP - t * RAIL_PITCH
        box(top, "met4", left, y - RAIL_WIDTH / 2, right, y + RAIL_WIDTH / 2)
        for bx in upper.get(net, []):
            box(top, "met3", bx - 0.25, y - 0.25, bx + 0.25, 0)
            via(top, bx, y, "met3", "met4")
        for lower, bx, bottom in down:
            if lower == net:
                box(top, "met3", bx - 0.25, bottom, bx + 0.25, y + 0.25)
                via(top, bx, y, "met3", "met4")
        if net in ports:
            label(top, "met4", net, left + 0.3, y)


def main(draw, out, size):
    """Command line of a layout script: `script.py [GDS]` writes the cell that draw fills, and
    `script.py --png PNG GDS` a picture of a written cell in the kit's layer colours, size (width, height) in pixels."""
    import os
    import sys
    if sys.argv[1:2] == ["--png"]:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(sys.argv[3], 0)
        view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(sys.argv[2], *size)
        return
    out = sys.argv[1] if len(sys.argv) > 1 else out
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
