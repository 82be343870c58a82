import klayout.db as db

from primitives import (RAIL_PITCH, RAIL_TOP, RES_GAP, WIDTH, box, cover, draw_rails, fingers, head, main, mim_array,
                        mos, pack, res_length, resistor, split, tap_strip, via)

ISLAND_GAP = 1.0
BOTTOM_TAP = -1.1
ROW_GAP, TRACK_PITCH, HALF_GAP = 1.4, 0.5, 0.3
BUS_PITCH = 1.0
BLOCK_GAP = 3.0
PORTS = "vdd vss inp inn outp outn senp senn vcm ib pd".split()


def units(source, sequence, wf, l, left=None, right=None):
    """A finger island from two-finger units (gate, drain) around shared sources, with a dummy finger on the
    rail given for either end (the rail must be the source)."""
    gates, nets = [], [source]
    for gate, drain in sequence:
        gates += [gate, gate]
        nets += [drain, source]
    if left:
        gates, nets = [left] + gates, [left] + nets
    if right:
        gates, nets = gates + [right], nets + [right]
    return ("fingers", wf, l, gates, nets)


def dummy(wf, rail):
    return ("fingers", wf, 1.0, [rail], [rail, rail])


def row(ly, name, kind, islands, well=False):
    """Islands side by side on one diffusion bottom, tap strip above; returns (cell, drops, width, height)."""
    cell = ly.create_cell(name)
    drops, x, tallest = [], 1.2, 0.0
    for island in islands:
        if island[0] == "mos":
            _, w, l, drain, gate, source, *finger = island
            width, pins = mos(cell, kind, x, 0.0, w, l, *finger)
            drops += [(gate, *pins["gate"]), (source, *pins["source"]), (drain, *pins["drain"])]
            tallest = max(tallest, split(w, *finger)[1])
            x += width + 1.7
        else:
            _, wf, l, gates, nets = island
            width, pins = fingers(cell, kind, x, 0.0, wf, l, gates, nets)
            drops += pins
            tallest = max(tallest, wf)
            x += width + ISLAND_GAP
    right = x - ISLAND_GAP + 0.2
    ytap = tallest + 0.9
    tie = "vss" if kind == "n" else "vdd"
    drops.append((tie, 0.0, tap_strip(cell, "p" if kind == "n" else "n", -0.2, right, ytap)))

    # tall fingers get a second tap under the gates, in li only so that the drops cross it (latch-up, LU.2)
    if tallest > 13.5:
        low = BOTTOM_TAP
        box(cell, "tap", -0.2, low, right, low + 0.41)
        box(cell, "psdm" if kind == "n" else "nsdm", -0.325, low - 0.125, right + 0.125, low + 0.535)
        box(cell, "li", -0.2, low + 0.04, right, low + 0.37)
        for i in range(int((right - 0.61) / 0.34 + 1e-9) + 1):
            cx = 0.005 + i * 0.34
            box(cell, "licon", cx - 0.085, low + 0.12, cx + 0.085, low + 0.29)
        via(cell, 0.0, low + 0.205, "li", "met1")
    if well:
        box(cell, "nwell", -0.6, -0.6, right + 0.4, ytap + 1.0)
    return cell, drops, right + 0.4, ytap + 1.0


def halves(ly, name, half, swap):
    """A row and its mirror image about the right edge, with the mirror's nets renamed."""
    cell, drops, width, height = half
    whole = ly.create_cell(name)
    whole.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, 0))))
    whole.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(2 * width, 0))))
    drops = drops + [(swap.get(net, net), 2 * width - x, y) for net, x, y in drops]
    return whole, drops, 2 * width, height


def block(ly, name, upper, lower, order=None, well=False, avoid=()):
    """Upper row, a channel of met2 tracks and the lower row mirrored under it; met3 buses from the tracks
    down to the block's edge, clear of the buses (avoid) that pass over it. Returns the cell and {net: bus x}."""
    cell = ly.create_cell(name)
    (ucell, udrops, uwidth, uheight), (lcell, ldrops, lwidth, lheight) = upper, lower
    width = max(uwidth, lwidth)
    ux, lx = (width - uwidth) / 2, (width - lwidth) / 2
    udrops = [(net, ux + x, y) for net, x, y in udrops]
    ldrops = [(net, lx + x, y) for net, x, y in ldrops]

    # buses in the order given, centred, or each near its drops
    xs = {}
    for net, x, _ in udrops + ldrops:
        xs.setdefault(net, []).append(x)
    if order:
        assert set(order) == set(xs), (name, set(xs) ^ set(order))
        first = width / 2 - (len(order) - 1) * BUS_PITCH / 2
        buses = {net: round((first + i * BUS_PITCH) / 0.005) * 0.005 for i, net in enumerate(order)}
    else:
        buses, last = {}, -1.0
        for net in sorted(xs, key=lambda n: sum(xs[n]) / len(xs[n])):
            x = round(max(sum(xs[net]) / len(xs[net]), last + BUS_PITCH) / 0.005) * 0.005
            # a bus via just clear of a drop via of its own net leaves a met2 notch under 0.14 um between them
            while (any(abs(x - other) < 0.8 for other in avoid)
                   or any(0.3 < abs(x - drop) < 0.5 for drop in xs[net])):
                x += 0.05
            buses[net] = last = x

    # tracks, upper nets first, then the lower row's
    levels, y0 = {}, -ROW_GAP
    for drops in (udrops, ldrops):
        spans = {}
        for net, x, _ in drops:
            low, high = spans.get(net, (buses[net], buses[net]))
            spans[net] = (min(low, x), max(high, x))
        track, count = pack([(low - 0.2, high + 0.2, net) for net, (low, high) in spans.items()], 0.6)
        for net, t in track.items():
            levels.setdefault(net, []).append((y0 - t * TRACK_PITCH, spans[net]))
        y0 -= count * TRACK_PITCH + HALF_GAP
    base = y0 + HALF_GAP + TRACK_PITCH - ROW_GAP
    bottom = base - lheight

    cell.insert(db.DCellInstArray(ucell.cell_index(), db.DTrans(db.DVector(ux, 0))))
    cell.insert(db.DCellInstArray(lcell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(lx, base))))

    # drops, met1 to a via on the net's own track in that half
    for drops, half in ((udrops, 0), (ldrops, -1)):
        for net, x, y in drops:
            level = levels[net][half][0]
            y = base - y if half else y
            box(cell, "met1", x - 0.1, min(level, y), x + 0.1, max(level, y))
            via(cell, x, level, "met1", "met2")
    for net, tracks in levels.items():
        for level, (low, high) in tracks:
            box(cell, "met2", low - 0.185, level - 0.1, high + 0.185, level + 0.1)
            via(cell, buses[net], level, "met2", "met3")
        top = max(level for level, _ in tracks)
        box(cell, "met3", buses[net] - 0.25, bottom, buses[net] + 0.25, top + 0.25)
    if well:
        box(cell, "nwell", -0.6, bottom, width + 0.6, uheight)
    cell.transform(db.DTrans(db.DVector(0, -bottom)))
    return cell, buses


def pair_rows():
    """xm1p (a) and xm1n (b) abba over baab, the start-up pair between, dummies at the ends."""
    a, b = ("inp", "o1p"), ("inn", "o1n")
    sp, sn = ("vcm", "o1p"), ("vcm", "o1n")
    wf, start = 12.5, 3.5
    rows = []
    for first, second, third, fourth in [(a, b, sp, sn), (b, a, sn, sp)]:
        rows.append([dummy(wf, "vss"), units("tail", [first, first, second, second], wf, 1.0),
                     units("tail", [third, fourth], start, 1.0), units("tail", [second, second, first, first], wf, 1.0),
                     dummy(wf, "vss")])
    return rows


def input_pair(ly, avoid=()):
    rows = [row(ly, f"pair_row{k}", "n", islands) for k, islands in enumerate(pair_rows())]
    return block(ly, "pair", *rows, order=["vss", "inp", "o1p", "tail", "o1n", "inn", "vcm"], avoid=avoid)


def tail_rows():
    """Tail, cmfb tails and the bias diode in one row with the diode in the middle; the cmfb pair abba."""
    t, c1, c2, nb = ("nb", "tail"), ("nb", "tc1"), ("nb", "tc2"), ("nb", "nb")
    left = [t, c1, t, c2, t, c1, t, c2, t]
    a, b = ("cms", "cmp"), ("vcm", "cmr")
    return [[units("vss", left + [nb] + left[::-1], 20.0, 1.0, "vss", "vss")],
            [dummy(15.0, "vss"), units("tc1", [a, a], 15.0, 1.0), units("tc2", [b, b, b, b], 15.0, 1.0),
             units("tc1", [a, a], 15.0, 1.0), dummy(15.0, "vss")]]


def tails(ly, avoid=()):
    upper, lower = tail_rows()
    return block(ly, "tails", row(ly, "tail_row", "n", upper), row(ly, "cmfb_pair_row", "n", lower), avoid=avoid)


# one finger for both pmos mirror families, so that every ratio is a finger count
LOAD_FINGER = 2.0


def symmetric(middle, pairs):
    """A unit sequence symmetric about its centre: middle (None or one unit), then each pair of units outwards."""
    left, right = [], []
    for first, second in pairs:
        left.insert(0, first)
        right.append(second)
    return left + ([middle] if middle else []) + right


def cmfb_load_rows():
    """The cmfb shares xm3bp, xm3bn (9 units each) around their diodes xmc3, xmc4 (8 units each), every device
    centred in its row. The shares split 5 and 4 over the rows, the odd unit in the centre."""
    b3p, b3n = ("cmp", "o1p"), ("cmp", "o1n")
    c3, c4 = ("cmp", "cmp"), ("cmr", "cmr")
    rows = []
    for p, n, c, d in ((b3p, b3n, c3, c4), (b3n, b3p, c4, c3)):
        sequence = symmetric(p, [(n, n), (c, c), (p, p), (d, d), (n, n), (c, c), (p, p), (d, d)])
        rows.append([units("vdd", sequence, LOAD_FINGER, 2.0, "vdd", "vdd")])
    return rows


def bias_load_rows():
    """The bias diode xmb0 in the middle of its copies xmb1, xmb2 (4 units each), and the fixed loads xm3ap,
    xm3an (2 units each) crosswise over the two rows."""
    b0, b1, b2 = ("pb", "pb"), ("pb", "nb"), ("pb", "ns")
    a3p, a3n = ("pb", "o1p"), ("pb", "o1n")
    rows = []
    for a, b in ((a3p, a3n), (a3n, a3p)):
        sequence = symmetric(None, [(b0, b0), (b1, b1), (a, b), (b2, b2)])
        rows.append([units("vdd", sequence, LOAD_FINGER, 2.0, "vdd", "vdd")])
    return rows


def cmfb_loads(ly, avoid=()):
    rows = [row(ly, f"cmfb_load_row{k}", "p", islands) for k, islands in enumerate(cmfb_load_rows())]
    return block(ly, "cmfb_loads", *rows, well=True, avoid=avoid)


def bias_loads(ly, avoid=()):
    rows = [row(ly, f"bias_load_row{k}", "p", islands) for k, islands in enumerate(bias_load_rows())]
    return block(ly, "bias_loads", *rows, well=True, avoid=avoid)


def output_stage(ly, avoid=()):
    # second stage, outp half on the left and its mirror image for outn
    swap = {"outp": "outn", "o1p": "o1n"}
    pmos = row(ly, "out_pmos", "p", [("mos", 123, 0.35, "outp", "o1p", "vdd"), ("mos", 1, 0.15, "o1p", "pdb", "vdd")],
               well=True)
    nmos = row(ly, "out_nmos", "n", [("mos", 112, 0.5, "outp", "ns", "vss", 4.0), ("mos", 1, 0.15, "outp", "pd", "vss")])
    upper = halves(ly, "out_pmos_pair", pmos, swap)
    lower = halves(ly, "out_nmos_pair", nmos, swap)
    return block(ly, "output", upper, lower, avoid=avoid)


def switches(ly, avoid=()):
    upper = row(ly, "switch_pmos", "p", [("mos", 1, 0.15, "pdb", "pd", "vdd"), ("mos", 2, 0.15, "ib", "pd", "pb"),
                                         ("mos", 1, 0.15, "pb", "pdb", "vdd"), ("mos", 1, 0.15, "cmp", "pdb", "vdd")],
                well=True)
    lower = row(ly, "switch_nmos", "n", [("mos", 0.5, 0.15, "pdb", "pd", "vss"), ("mos", 2, 0.15, "ib", "pdb", "pb"),
                                         ("mos", 0.5, 0.15, "nb", "pd", "vss"), ("mos", 0.5, 0.15, "ns", "pd", "vss"),
                                         ("mos", 4, 0.5, "ns", "ns", "vss", 4.0)])
    return block(ly, "switches", upper, lower, avoid=avoid)


def mim_grid():
    """Miller and sense-bypass units in a vss dummy ring, most in point-mirrored pairs of one side and
    checkered by side; the odd unit of each side and its partner form one mixed pair near the centre."""
    columns, rows = 7, 8
    miller, sense = (("o1p", "ccp"), ("o1n", "ccn")), (("senp", "cms"), ("senn", "cms"))
    grid = {}
    for r in range(rows // 2):
        for c in range(columns):
            if r == rows // 2 - 1 and 1 <= c <= 5:
                kinds, side, mixed = sense, (c + 1) % 2, c == 3
            else:
                kinds, side, mixed = miller, (c + r) % 2, (c, r) == (3, 2)
            p, n = kinds if mixed else (kinds[side], kinds[side])
            grid[c + 1, r + 1] = p
            grid[columns - c, rows - r] = n
    for c in range(columns + 2):
        for r in range(rows + 2):
            grid.setdefault((c, r), ("vss", "vss"))
    return grid


def capacitors(ly):
    return mim_array(ly, "miller", mim_grid(), ["vss", "senp", "ccp", "o1p"], ["o1n", "ccn", "senn", "cms"])


# resistor rows from the bottom: (name, units, body length, first net, last net); "d" is a dummy
SENSE = 14
SEGMENT = 867 / 2 / SENSE
RES_ROWS = [
    [("d", 1, 7.47, "vss", "vss"), ("rzpa", 1, 7.47, "ccp", "outp"), ("rzna", 1, 7.47, "ccn", "outn"),
     ("rsp", SENSE, SEGMENT, "senp", "rsp_m"), ("rsn", SENSE, SEGMENT, "senn", "rsn_m"),
     ("rznb", 1, 7.47, "ccn", "outn"), ("rzpb", 1, 7.47, "ccp", "outp"), ("d", 1, 7.47, "vss", "vss")],
    [("d", 1, 10.0, "vss", "vss"), ("rdc", 2, 10.0, "tc1", "rdc_m"),
     ("rsn", SENSE, SEGMENT, "rsn_m", "cms"), ("rsp", SENSE, SEGMENT, "rsp_m", "cms"),
     ("rdc", 2, 10.0, "rdc_m", "tc2"), ("d", 1, 10.0, "vss", "vss")],
]
RES_BUSES = ["vss", "rsp_m", "rsn_m", "rdc_m", "senp", "senn", "cms", "ccp", "ccn", "outp", "outn", "tc1", "tc2"]
RES_BUS_PITCH = 0.8
RES_TRACK = 0.42


def resistors(ly):
    cell = ly.create_cell("resistors")
    columns = {net: 0.5 + i * RES_BUS_PITCH for i, net in enumerate(RES_BUSES)}
    x0 = columns[RES_BUSES[-1]] + 1.5
    tap_y = 0.8
    y = tap_y + 0.41 + 0.6
    ends, tracks, bottom, right = [], {}, y, 0.0
    for runs in RES_ROWS:
        col, height = 0, 0.0
        for name, count, body, first, last in runs:
            length = res_length(body)
            height = max(height, length)
            sides = []
            for k in range(count):
                x = x0 + col * (WIDTH + RES_GAP)
                resistor(cell, x, y, length)
                if name == "d":
                    box(cell, "met1", x + 0.05, y + 0.03, x + WIDTH - 0.05, y + length - 0.03)
                elif k:
                    cover(cell, head(x - WIDTH - RES_GAP, y, k % 2, length), head(x, y, k % 2, length))
                sides.append((x, k % 2))
                col += 1
            ends.append((first, sides[0][0], y, 0, length))
            if name != "d":
                x, last_side = sides[-1]
                ends.append((last, x, y, 1 - last_side, length))
        right = max(right, x0 + col * (WIDTH + RES_GAP))
        row_ends = [e for e in ends if e[2] == y]
        # tracks over the row: bottom heads low, top heads high
        for side in (0, 1):
            group = sorted((e for e in row_ends if e[3] == side), key=lambda e: e[1])
            for i, (net, x, yy, _, length) in enumerate(group):
                track = yy + 0.25 + i * RES_TRACK if side == 0 else yy + length - 0.25 - i * RES_TRACK
                end(cell, x + WIDTH / 2, track, head(x, yy, side, length), columns[net])
                tracks.setdefault(net, []).append(track)
        y += height + RES_GAP
    top = y - RES_GAP

    # implants and markers
    box(cell, "rpm", x0 - 0.2, bottom - 0.2, right - RES_GAP + 0.2, top + 0.2)
    box(cell, "npc", x0 - 0.095, bottom - 0.095, right - RES_GAP + 0.095, top + 0.095)
    box(cell, "psdm", x0 - 0.13, tap_y - 0.125, right - RES_GAP + 0.13, top + 0.13)

    # substrate tap under the block, to the vss bus
    ytap = tap_strip(cell, "p", x0, right - RES_GAP, tap_y)
    box(cell, "met1", columns["vss"], ytap - 0.145, x0 + 0.5, ytap + 0.145)
    via(cell, columns["vss"], ytap, "met1", "met3")

    # buses
    buses = {}
    for net, x in columns.items():
        ys = sorted(tracks[net] + ([ytap] if net == "vss" else []))
        for low, high in zip(ys, ys[1:]):
            if high - low < 0.8:
                box(cell, "met2", x - 0.185, low, x + 0.185, high)
        low = min(ys) - 0.25 if net.endswith("_m") else 0.0
        if not net.endswith("_m"):
            buses[net] = x
        box(cell, "met3", x - 0.25, low, x + 0.25, max(ys) + 0.25)
    return cell, buses


def end(cell, x, track, h, bus):
    """A string end: met1 jog from its head to the track, met2 to the net's bus."""
    _, low, _, high = h
    if track + 0.16 > high - 0.03:
        box(cell, "met1", x - 0.16, high - 0.2, x + 0.16, track + 0.16)
    if track - 0.16 < low + 0.03:
        box(cell, "met1", x - 0.16, track - 0.16, x + 0.16, low + 0.2)
    via(cell, x, track, "met1", "met2")
    box(cell, "met2", bus, track - 0.07, x, track + 0.07)
    via(cell, bus, track, "met2", "met3")


def rails(buses, upper):
    """One met4 rail per net, packed; nets mostly above the rails take the upper tracks, so that their buses end
    before the lower tier's buses begin."""
    spans = {}
    for net, xs in buses.items():
        if len(xs) < 2 and net not in PORTS:
            raise SystemExit(f"opamp: net {net} has one bus and is no port")
        reach = 0.25 if len(xs) > 1 else 1.25
        spans[net] = (min(xs) - reach, max(xs) + reach)
    high = [net for net in spans if 2 * len(upper.get(net, [])) > len(buses[net])]
    track = {}
    for group in (high, [net for net in spans if net not in high]):
        packed, _ = pack([(*spans[net], net) for net in group], 1.0)
        base = len(set(track.values()))
        track.update({net: base + t for net, t in packed.items()})
    return {net: (track[net], *spans[net]) for net in spans}


def stack(ly, column):
    """Blocks of one column of the lower tier, each further from the rails than the last, with their buses
    clear of the nearer blocks' buses that they pass; returns [(cell, depth)], [(net, x, depth)] and the width."""
    placed, buses, depth, width = [], [], 0.0, 0.0
    for drawer in column:
        cell, block_buses = drawer(ly, avoid=[x - 1.0 for _, x, _ in buses])
        placed.append((cell, depth))
        buses += [(net, 1.0 + bx, depth) for net, bx in block_buses.items()]
        depth += cell.dbbox().height() + BLOCK_GAP
        width = max(width, 1.0 + cell.dbbox().right)
    return placed, buses, width


UPPER = ["capacitors", "resistors"]
LOWER = [["cmfb_loads", "output_stage"], ["tails", "bias_loads"], ["input_pair", "switches"]]


def draw(ly):
    top = ly.create_cell("opamp")
    upper, x = {}, 0.0
    for name in UPPER:
        cell, block_buses = globals()[name](ly)
        x -= cell.dbbox().left
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        for net, bx in block_buses.items():
            upper.setdefault(net, []).append(x + bx)
        x += cell.dbbox().right + BLOCK_GAP
    upper_width = x - BLOCK_GAP

    # lower tier hangs mirrored under the rails, at the shift that keeps every bus off other nets' buses
    # and gives the smallest cell
    cells, down_buses, x = [], [], 0.0
    for column in LOWER:
        placed, buses, width = stack(ly, [globals()[name] for name in column])
        cells += [(cell, x + 1.0, depth) for cell, depth in placed]
        down_buses += [(net, x + bx, depth) for net, bx, depth in buses]
        x += width + BLOCK_GAP
    lower_width, best = x - BLOCK_GAP, None
    lower_depth = max(below + cell.dbbox().height() for cell, _, below in cells)
    for shift in [0.05 * k for k in range(-300, 301)]:
        buses = {net: list(xs) for net, xs in upper.items()}
        for net, bx, _ in down_buses:
            buses.setdefault(net, []).append(bx + shift)
        track = rails(buses, upper)
        depth = {net: RAIL_TOP - t * RAIL_PITCH for net, (t, _, _) in track.items()}
        if all(abs(ux - (lx + shift)) >= 0.8 or depth[unet] - 0.8 > depth[lnet] or unet == lnet
               for unet, xs in upper.items() for ux in xs for lnet, lx, _ in down_buses):
            span = max(upper_width, shift + lower_width) - min(0.0, shift)
            strip = -RAIL_TOP + max(t for t, _, _ in track.values()) * RAIL_PITCH + 2.0
            area = span * (top.dbbox().top + strip + lower_depth)
            if best is None or (area, abs(shift)) < best[0]:
                best = (area, abs(shift)), shift, track
    if best is None:
        raise SystemExit("opamp: no shift of the lower tier clears the upper buses")
    _, shift, track = best
    edge = RAIL_TOP - max(t for t, _, _ in track.values()) * RAIL_PITCH - 2.0
    for cell, bx, below in cells:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(bx + shift, edge - below))))

    # rails, each bus carried to its rail
    draw_rails(top, track, upper, [(net, bx + shift, edge - below) for net, bx, below in down_buses], PORTS)
    return top


if __name__ == "__main__":
    main(draw, "build/gds/opamp.gds", (700, 700))
