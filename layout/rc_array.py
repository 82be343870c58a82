import klayout.db as db

from primitives import (HEAD, LENGTH, RAIL_PITCH, RAIL_TOP, RES_GAP, WIDTH, box, cover, draw_rails, head, label, main,
                        mim_array, mos, pack, resistor, split, tap_strip, via)

# one res_high_po unit, as primitives draws it
RES_PITCH_X, RES_PITCH_Y = WIDTH + RES_GAP, LENGTH + RES_GAP

COLS, ROWS = 68, 11
TRACK, TRACKS = 0.42, 31
TAP_GAP, TAP = 0.6, 0.5
BOTTOM = 1.25 + TAP + TAP_GAP

# channel order from the left edge; the virtual grounds sit next to the array
RES_NETS = ["y3p", "y3n", "cmpa", "cmpb", "y1p", "y1n", "y2p", "y2n", "inp", "inn", "v3pr", "v3nr",
            "vref", "vcm", "vtp2", "vtn2", "vss"]
VIRTUAL = ["v1n", "v1p", "v2n", "v2p"]


def run(row, first, last):
    step = 1 if last >= first else -1
    return [(row, col) for col in range(first, last + step, step)]


def mirror(path):
    return [(ROWS - 1 - row, COLS - 1 - col) for row, col in reversed(path)]


def plan():
    """Pieces as (resistor, sites in series order, {unit index: net}) and the spare sites."""
    pieces = []

    # summing strings in the outer rows
    row = run(0, 0, 67)
    pieces.append(("sa", row, {0: "y3p", 34: "cmpa", 68: "vtn2"}))
    pieces.append(("sb", mirror(row), {0: "y3n", 34: "cmpb", 68: "vtp2"}))

    # replica strings, two point-symmetric halves each
    for name, near, far, path in [("rrp", "v3pr", "vtp", run(1, 0, 67) + run(2, 67, 34)),
                                  ("rrn", "v3nr", "vtn", run(2, 33, 0) + run(3, 0, 67))]:
        pieces.append((name, path, {0: near, 102: name + "_m"}))
        pieces.append((name, mirror(path), {0: name + "_m", 102: far}))

    # filter resistors: half in row 4, mirrored half in row 6, n resistors mirrored in x
    # The odd unit of a 17-unit resistor sits in row 5 beside the centre, so its centroid misses the
    # centre by that unit's offset over 17. The n resistors take their virtual ground at the far end,
    # which the mirror brings into the left half of row 6, close to the channel.
    filters = [("rqp", "v1n", "y1p", 0, None), ("rinp", "v1n", "inp", 6, 31), ("r3p", "v1n", "y2n", 14, 32),
               ("r2p", "v2n", "y1p", 22, 33), ("r2n", "y1n", "v2p", 38, 34), ("r3n", "y2p", "v1p", 46, 35),
               ("rinn", "inn", "v1p", 54, 36), ("rqn", "y1n", "v1p", 62, None)]
    for name, near, far, first, odd in filters:
        size = 6 if odd is None else 8
        path = run(4, first, first + size - 1)
        if odd is None:
            pieces.append((name, path, {0: near, size: name + "_m"}))
            pieces.append((name, mirror(path), {0: name + "_m", size: far}))
        else:
            pieces.append((name, path, {0: near, size: name + "_a"}))
            pieces.append((name, [(5, odd)], {0: name + "_a", 1: name + "_b"}))
            pieces.append((name, mirror(path), {0: name + "_b", size: far}))

    # ladders fill the rest of rows 4 to 6
    left = run(5, 1, 30) + run(4, 30, 37)
    right = run(6, 30, 37) + run(5, 37, 62)
    pieces.append(("dl", left[:28], {0: "vref", 4: "vtp", 16: "vcm", 28: "vtn"}))
    pieces.append(("tl", left[28:], {0: "vtn2", 10: "vss"}))
    pieces.append(("tl", right[:14], {0: "vref", 2: "vtp2", 14: "vtn2"}))
    pieces.append(("dl", right[14:], {0: "vtn", 20: "vss"}))

    spares = [(5, 0)] + run(5, 63, 67)
    return pieces, spares


def entry_sides(path):
    """Head (0 bottom, 1 top) where each unit of a series path is entered."""
    for first in (0, 1):
        sides = [first]
        for (row, _), (next_row, _) in zip(path, path[1:]):
            leave = 1 - sides[-1]
            if next_row == row:
                sides.append(leave)
            elif leave == (1 if next_row > row else 0):
                sides.append(1 - leave)
            else:
                break
        else:
            return sides
    raise ValueError("path cannot be strapped")


def site_x(x0, col):
    return x0 + (col + 1) * RES_PITCH_X


def site_y(row):
    return BOTTOM + (row + 1) * RES_PITCH_Y



def terminals(pieces):
    ends = []
    for _, path, nodes in pieces:
        sides = entry_sides(path)
        for index, net in nodes.items():
            if index == len(path):
                row, col = path[-1]
                ends.append((net, row, col, 1 - sides[-1]))
            else:
                row, col = path[index]
                ends.append((net, row, col, sides[index]))
    return ends


def assign_tracks(ends):
    """Give every terminal a met2 track in its own row: bottom heads low, top heads high."""
    rows_of = {}
    for net, row, _, _ in ends:
        rows_of.setdefault(net, []).append(row)
    tracks = {}
    for row in range(ROWS):
        here = [end for end in ends if end[1] == row]
        used = 0
        for side in (0, 1):
            group = sorted((end for end in here if end[3] == side), key=lambda end: order(end[0], rows_of))
            # one free track keeps the virtual grounds off their neighbours
            grounds = [end for end in group if end[0] in VIRTUAL]
            if grounds and len(grounds) < len(group):
                group.insert(len(grounds), None)
            if side == 1:
                group.reverse()
            first = 0 if side == 0 else TRACKS - len(group)
            assert len(group) <= TRACKS - 6
            for index, end in enumerate(group):
                if end:
                    tracks[end] = site_y(row) + 0.25 + (first + index) * TRACK
            used += len(group)
        assert used < TRACKS
    return tracks


def order(net, rows_of):
    if net in VIRTUAL:
        return 0, 0
    if net in RES_NETS:
        return 2, 0
    return 1, sum(rows_of[net]) / len(rows_of[net])


def channel(tracks):
    """x of every net's vertical met3; inner nets share columns where their spans do not overlap."""
    spans = {}
    for (net, *_), y in tracks.items():
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    columns = {net: 0.5 + index for index, net in enumerate(RES_NETS)}
    x = columns[RES_NETS[-1]]
    inner = [(*spans[net], net) for net in spans if net not in RES_NETS + VIRTUAL]
    for net, index in pack(inner, 1.0)[0].items():
        columns[net] = round(x + 0.8 * (index + 1), 3)
    x = max(columns.values()) + 1.0
    for index, net in enumerate(VIRTUAL):
        columns[net] = round(x + 1.5 * index, 3)
    return columns, spans


def draw_resistors(ly):
    cell = ly.create_cell("res_block")
    pieces, spares = plan()
    ends = terminals(pieces)
    tracks = assign_tracks(ends)
    columns, spans = channel(tracks)
    x0 = columns[VIRTUAL[-1]] + 1.5

    # units, dummy ring included
    for row in range(-1, ROWS + 1):
        for col in range(-1, COLS + 1):
            resistor(cell, site_x(x0, col), site_y(row))

    # series straps
    for _, path, _ in pieces:
        sides = entry_sides(path)
        for (a, b), side in zip(zip(path, path[1:]), sides[1:]):
            ha = head(site_x(x0, a[1]), site_y(a[0]), side if a[0] == b[0] else 1 - side)
            cover(cell, ha, head(site_x(x0, b[1]), site_y(b[0]), side))

    # dummies: heads shorted, neighbours strapped, so all reach the ring
    dummies = set(spares) | {(row, col) for row in range(-1, ROWS + 1) for col in range(-1, COLS + 1)
                             if row in (-1, ROWS) or col in (-1, COLS)}
    for row, col in dummies:
        x, y = site_x(x0, col), site_y(row)
        box(cell, "met1", x + 0.05, y + 0.03, x + WIDTH - 0.05, y + LENGTH - 0.03)
        if (row, col + 1) in dummies:
            for side in (0, 1):
                cover(cell, head(x, y, side), head(x + RES_PITCH_X, y, side))
        if (row + 1, col) in dummies:
            cover(cell, head(x, y, 1), head(x, y + RES_PITCH_Y, 0))

    # implants and markers over the whole array
    left, right = site_x(x0, -1), site_x(x0, COLS) + WIDTH
    bottom, top = site_y(-1), site_y(ROWS) + LENGTH
    box(cell, "rpm", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    box(cell, "npc", left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)
    box(cell, "psdm", left - 0.13, bottom - TAP_GAP - TAP - 0.13, right + 0.13, top + TAP_GAP + TAP + 0.13)

    # substrate tap rows, joined in li to the outer heads of the dummy rows
    for tap_low, li_low, li_high in [(bottom - TAP_GAP - TAP, bottom - TAP_GAP - TAP, bottom + HEAD),
                                     (top + TAP_GAP, top - HEAD, top + TAP_GAP + TAP)]:
        box(cell, "tap", left, tap_low, right, tap_low + TAP)
        box(cell, "li", left, li_low, right, li_high)
        x = left + 0.3
        while x + 0.3 < right:
            box(cell, "licon", x - 0.085, tap_low + TAP / 2 - 0.085, x + 0.085, tap_low + TAP / 2 + 0.085)
            x += 0.6

    # string ends to the channel: met1 jog, met2 track, met3 vertical
    for (net, row, col, side), y in tracks.items():
        x = site_x(x0, col) + WIDTH / 2
        _, head_low, _, head_high = head(x, site_y(row), side)
        if side == 0 and y + 0.16 > head_high - 0.03:
            box(cell, "met1", x - 0.16, head_high - 0.2, x + 0.16, y + 0.16)
        if side == 1 and y - 0.16 < head_low + 0.03:
            box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, head_low + 0.2)
        via(cell, x, y, "met1", "met2")
        box(cell, "met2", columns[net], y - 0.07, x, y + 0.07)
        via(cell, columns[net], y, "met2", "met3")

    # close the notch between pads of one net on neighbouring tracks
    for net in spans:
        ys = sorted(y for (name, *_), y in tracks.items() if name == net)
        for low, high in zip(ys, ys[1:]):
            if high - low < 0.8:
                box(cell, "met2", columns[net] - 0.185, low, columns[net] + 0.185, high)

    # ring to the vss bus
    y = bottom + HEAD / 2
    box(cell, "met1", columns["vss"], y - 0.2, left + 0.2, y + 0.2)
    via(cell, columns["vss"], y, "met1", "met3")
    spans["vss"] = (y, spans["vss"][1])

    buses = {}
    for net, (low, high) in spans.items():
        x = columns[net]
        if net in RES_NETS + VIRTUAL:
            buses[net] = x
            low = 0.0
        else:
            low -= 0.25
        box(cell, "met3", x - 0.25, low, x + 0.25, high + 0.25)
    return cell, buses



# quad kinds: (top, bottom) of the p unit and of its mirrored n unit
KINDS = {
    "R": (("v3p", "y3n"), ("v3n", "y3p")),
    "F": (("v1n", "y1p"), ("v1p", "y1n")),
    "G": (("v2n", "y2p"), ("v2p", "y2n")),
    "T": (("vtp2", "vss"), ("vtn2", "vss")),
    "Z": (("y1p", "v2n"), ("y1n", "v2p")),
}
for bit, first, second in zip((4, 3, 2, 1), "ABCD", "abcd"):
    KINDS[first] = ((f"c1p_b{bit}", "y1p"), (f"c1n_b{bit}", "y1n"))
    KINDS[second] = ((f"c2p_b{bit}", "y2p"), (f"c2n_b{bit}", "y2n"))

# one line per pair of rows, from the centre rows outward, and one code per quad from the outer column inward
# (see placement). Each bank bit shares its rows with replica units only, because Magic couples a met4 track
# to the bottom plate of every unit it crosses. A bit track then reaches the bank outputs only through its own
# units and their mirror images, in proportion to the bit weight.
PLAN = [
    "RRRRRRRRRR0",
    "RRDRRRRdRRR",
    "RRCRRRRRCRR",
    "RRcRRRRRcRR",
    "RBRRBRRBRRB",
    "RbRRbRRbRRb",
    "AARAAARAARA",
    "aaRaaaTaaRa",
    "GGGGGGGGGGG",
    "GTGGTGGTGGT",
    "FFFFFFFFFFF",
    "FYFFZFFTFFT",
]

# bus order, left channel from the outer edge inward and right channel from the array outward
# the n bank's bit-0 bus runs beside its own virtual ground, and the outputs keep a bus away from the bits
BITS = (4, 3, 2, 1, 0)
LEFT = [f"c1p_b{b}" for b in BITS] + [f"c1n_b{b}" for b in BITS] + [
    "v1p", "v1n", "y1p", "y1n", "vtp2", "y3n", "v3p", "vss"]
RIGHT = ["v3n", "y3p", "vtn2", "y2n", "y2p", "v2n", "v2p"] + [f"c2n_b{b}" for b in BITS[::-1]] + [
    f"c2p_b{b}" for b in BITS[::-1]]


def placement(plan=PLAN):
    """{(column, row): (top net, bottom net)} including the dummy ring.

    A quad holds the p unit at (q, low) and (last - q, high) and the n unit mirrored. "0" is the centre quad
    with the four bit-0 units, and "Y" holds the third unit of each Cz beside a decoupling unit of each side.
    """
    pairs, slots = len(plan), len(plan[0])
    columns, rows = 2 * slots, 2 * pairs
    units = {}
    for k, line in enumerate(plan):
        low, high = pairs - 1 - k, pairs + k
        for q, code in enumerate(line):
            left, right = q, columns - 1 - q
            if code == "0":
                units[left, low], units[right, low] = ("c1p_b0", "y1p"), ("c1n_b0", "y1n")
                units[left, high], units[right, high] = ("c2p_b0", "y2p"), ("c2n_b0", "y2n")
            elif code == "Y":
                (zp, zn), (tp, tn) = KINDS["Z"], KINDS["T"]
                units[left, low], units[right, low], units[right, high], units[left, high] = zp, zn, tp, tn
            else:
                p, n = KINDS[code]
                units[left, low] = units[right, high] = p
                units[right, low] = units[left, high] = n

    grid = {(c + 1, r + 1): unit for (c, r), unit in units.items()}
    for c in range(columns + 2):
        for r in range(rows + 2):
            grid.setdefault((c, r), ("vss", "vss"))
    return grid


def draw_capacitors(ly, plan=PLAN, name="cap_block"):
    return mim_array(ly, name, placement(plan), LEFT, RIGHT)


TRACK0, TRACK_PITCH = 1.5, 0.5   # lowest track above the block's edge
ROW_GAP = 1.4         # met1 drops from the source strap down to the channel

BANKS = [("c1p", "v1n"), ("c1n", "v1p"), ("c2p", "v2n"), ("c2n", "v2p")]
INVERTERS = [(f"code{k}", f"gb{k}") for k in range(4, -1, -1)] + [(f"gb{k}", f"g{k}") for k in range(4, -1, -1)]
INVERTERS += [("rstb", "rst"), ("cal_en", "pd3")]
SWITCH_NETS = ["vdd", "vss", "code4", "code3", "code2", "code1", "code0", "int_rst", "cal_en", "pd3",
            "v3pr", "v3nr", "v3p", "v3n", "y3p", "y3n"] + [vg for _, vg in BANKS]
SWITCH_NETS += [f"{bank}_b{k}" for bank, _ in BANKS for k in range(4, -1, -1)]


def devices():
    """(type, w, drain, gate, source) in placement order, nmos first."""
    nmos = []
    for bank, vg in BANKS:
        for k in range(4, -1, -1):
            nmos.append(("n", 2.25 * 2 ** k, f"{bank}_b{k}", f"g{k}", vg))   # bank switch
            nmos.append(("n", 0.42, f"{bank}_b{k}", f"gb{k}", "vss"))        # idle plate to vss
    nmos += [("n", 40, "v3pr", "en3", "v3p"), ("n", 40, "v3nr", "en3", "v3n")]
    nmos += [("n", 4, "v3p", "rst", "y3n"), ("n", 4, "v3n", "rst", "y3p")]
    nmos += [("n", 0.84, y, a, "vss") for a, y in INVERTERS]
    nmos += [("n", 0.84, "en3", "pd3", "vss"), ("n", 0.84, "en3", "rst", "vss")]
    nmos += [("n", 0.84, "rstb", "int_rst", "vss"), ("n", 0.84, "rstb", "pd3", "vss")]
    pmos = [("p", 1.68, y, a, "vdd") for a, y in INVERTERS]
    pmos += [("p", 3.36, "nor_m", "pd3", "vdd"), ("p", 3.36, "en3", "rst", "nor_m")]
    pmos += [("p", 3.36, "reset_m", "int_rst", "vdd"), ("p", 3.36, "rstb", "pd3", "reset_m")]
    return nmos, pmos



def draw_switches(ly):
    cell = ly.create_cell("switch_block")
    nmos, pmos = devices()
    drops = []                                   # (net, x, y where the drop starts)

    # nmos row, then the pmos row in one well, diffusion bottoms at y = 0 for now
    x = 1.0
    for group, tie in ((nmos, "vss"), (pmos, "vdd")):
        start = x
        x += 1.2
        tallest = 0.0
        for kind, w, drain, gate, source in group:
            width, pins = mos(cell, kind, x, 0.0, w)
            for net, pin in ((gate, "gate"), (source, "source"), (drain, "drain")):
                drops.append((net, *pins[pin]))
            tallest = max(tallest, split(w)[1])
            x += width + 1.7
        ytap = tallest + 0.9
        drops.append((tie, start, tap_strip(cell, "p" if group is nmos else "n", start - 0.2, x - 1.0, ytap)))
        if group is pmos:
            box(cell, "nwell", start - 0.6, -0.6, x - 0.6, ytap + 0.6)
        x += 1.5

    # bus places, then tracks packed under the row
    xs = {}
    for net, dx, _ in drops:
        xs.setdefault(net, []).append(dx)
    buses, last = {}, 0.0
    for net in sorted(SWITCH_NETS, key=lambda n: sum(xs[n]) / len(xs[n])):
        buses[net] = round(max(sum(xs[net]) / len(xs[net]), last + 1.0) / 0.005) * 0.005
        last = buses[net]
        xs[net].append(buses[net])
    track, count = pack([(min(v) - 0.2, max(v) + 0.2, net) for net, v in xs.items()], 0.6)
    level = {net: -ROW_GAP - t * TRACK_PITCH for net, t in track.items()}
    bottom = -ROW_GAP - (count - 1) * TRACK_PITCH - TRACK0

    # channel: met1 drops with via1 onto met2 tracks, met3 buses down to the block's edge
    for net, dx, dy in drops:
        box(cell, "met1", dx - 0.1, level[net], dx + 0.1, dy)
        via(cell, dx, level[net], "met1", "met2")
    for net, v in xs.items():
        box(cell, "met2", min(v) - 0.185, level[net] - 0.1, max(v) + 0.185, level[net] + 0.1)
    for net, bx in buses.items():
        box(cell, "met3", bx - 0.25, bottom, bx + 0.25, level[net])
        via(cell, bx, level[net], "met2", "met3")
    cell.transform(db.DTrans(db.DVector(0, -bottom)))
    return cell, buses


PORTS = ("vdd vss vref vcm inp inn v1p v1n y1p y1n v2p v2n y2p y2n v3p v3n y3p y3n cmpa cmpb "
         "code4 code3 code2 code1 code0 int_rst cal_en pd3").split()
BLOCK_GAP = 3.0
RAIL_CLEARANCE = 1.0


def rails(buses):
    """One met4 rail per net, packed where spans do not overlap.

    The bank-bit rails lie below a full-width vss rail, away from the filter's nets, because a bit rail beside an
    output rail adds its coupling to that bit's weight and shows up as a code-step error.
    """
    spans = {}
    for net, xs in buses.items():
        if len(xs) < 2 and net not in PORTS:
            raise SystemExit(f"rc_array: net {net} has one bus and is no port")
        reach = 0.25 if len(xs) > 1 else 1.25       # a lone port's rail is long enough for its label
        spans[net] = (min(xs) - reach, max(xs) + reach)
    spans["vss"] = (min(left for left, _ in spans.values()), max(right for _, right in spans.values()))
    bits = [net for net in spans if net.startswith(("c1p_b", "c1n_b", "c2p_b", "c2n_b"))]
    analog = [net for net in spans if net not in bits and net != "vss"]
    track = {}
    for group in (analog, ["vss"], bits):
        packed, count = pack([(*spans[net], net) for net in group], RAIL_CLEARANCE)
        base = len(set(track.values()))
        track.update({net: base + t for net, t in packed.items()})
    return {net: (track[net], *spans[net]) for net in spans}


def draw(ly):
    top = ly.create_cell("rc_array")
    upper, x = {}, 0.0
    for drawer in (draw_resistors, draw_capacitors):
        cell, block_buses = drawer(ly)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        for net, bx in block_buses.items():
            upper.setdefault(net, []).append(x + bx)
        cap_x = x
        x += cell.dbbox().right + BLOCK_GAP

    # the switch row hangs mirrored under the strip, below the capacitor array, shifted clear of its buses
    switches, lower = draw_switches(ly)
    for shift in [0.05 * k for k in range(200)]:
        buses = {net: list(xs) for net, xs in upper.items()}
        for net, bx in lower.items():
            buses.setdefault(net, []).append(cap_x + shift + bx)
        track = rails(buses)
        depth = {net: RAIL_TOP - t * RAIL_PITCH for net, (t, _, _) in track.items()}
        down = [(cap_x + shift + bx, depth[net], net) for net, bx in lower.items()]
        if all(abs(ux - lx) >= 0.8 or depth[net] - 0.8 > reach or net == other
               for net, xs in upper.items() for ux in xs for lx, reach, other in down):
            break
    else:
        raise SystemExit("rc_array: no shift of the switch row clears the array's buses")
    edge = RAIL_TOP - max(t for t, _, _ in track.values()) * RAIL_PITCH - 2.0
    top.insert(db.DCellInstArray(switches.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(cap_x + shift, edge))))

    # strip of met4 rails, each bus carried to its rail
    draw_rails(top, track, upper, [(net, cap_x + shift + bx, edge) for net, bx in lower.items()], PORTS)
    return top


if __name__ == "__main__":
    main(draw, "build/gds/rc_array.gds", (900, 600))
