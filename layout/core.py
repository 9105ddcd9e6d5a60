import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvi": (75, 20),
    "m4_label": (71, 5), "m4_pin": (71, 16),
}

# device kinds: implant, threshold and oxide layers around each segment
KINDS = {
    "nfet": {"implant": "nsdm", "tap": "psdm", "extra": []},
    "nlvt": {"implant": "nsdm", "tap": "psdm", "extra": ["lvtn"]},
    "plvt": {"implant": "psdm", "tap": "nsdm", "extra": ["lvtn"], "well": True},
    "native": {"implant": "nsdm", "tap": "psdm", "extra": ["lvtn", "hvi"], "thick": True},
}

SD = 0.34
GAP = 0.9
BAR = 0.37
ENDCAP = 0.15
STUB = 1.2
TRACK = 0.3
TRACK_PITCH = 0.7
ZONE = 0.5
SEGMENT_GAP = 0.7
TAP_GAP = 0.8
STRAP = 0.4
STRAP_PITCH = 0.9
FINGER_MAX = 6.0

PAIR_W = 1.0
PAIR_L = 8.0
PAIR_UNITS = 7
PAIR_SPLIT = 2
TERM_SPLIT = 2
SENSE_L = 8.0
SENSE_UNITS = 2
TAIL_W = 4.0
TAIL_L = 2.0
TAIL_UNITS = 8
LOAD_W = 8.0
LOAD_L = 2.0
LOAD_UNITS = 16
GM_UNITS = 2

# node capacitors, the p columns of a node beside its n columns: top plates, bottom plates, units of 5 x 5 um a side
RESONATOR1_CAPS = [("x1p", "x1n", "vss", "vss", 87), ("y1p", "y1n", "vss", "vss", 105), ("x1p", "x1n", "outp", "outn", 16)]
RESONATOR2_CAPS = [("outp", "outn", "vss", "vss", 51), ("y2p", "y2n", "vss", "vss", 105)]
REPLICA_CAPS = [("hpp", "hpn", "vss", "vss", 101), ("yp", "yn", "vss", "vss", 103), ("hpp", "hpn", "refp", "refn", 1)]
CIN_SIZE = 5.5
COLUMN_UNITS = 10
UNIT_PITCH = 6.2
COLUMN_PITCH = 6.6

# core buses on m4, one track each; the replica's share tracks with their counterparts on resonator 2
BUSES = [["vdd"], ["vss"], ["vctl"], ["vbp"], ["vcm"], ["inp"], ["inn"], ["x1p"], ["x1n"], ["y1p"], ["y1n"],
         ["outp", "hpp"], ["outn", "hpn"], ["y2p", "yp"], ["y2n", "yn"], ["refp"], ["refn"]]
BUS = 1.0
BUS_PITCH = 2.0
PINS = ["inp", "inn", "outp", "outn", "refp", "refn", "hpp", "hpn", "vcm", "vctl", "vbp", "vdd", "vss"]


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("m2", x - 0.19, y - 0.15, x + 0.19, y + 0.15)
        self.box("m3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.17)
        self.box("poly", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def contact_column(self, x, y1, y2):
        count = max(1, int((y2 - y1 - 0.17) / 0.36) + 1)
        start = (y1 + y2) / 2 - (count - 1) * 0.18
        for index in range(count):
            y = start + index * 0.36
            self.square("licon", x, y, 0.17)
            self.square("mcon", x, y, 0.17)
        self.box("li", x - 0.085, start - 0.165, x + 0.085, start + (count - 1) * 0.36 + 0.165)
        return start - 0.085, start + (count - 1) * 0.36 + 0.085

    def tap_strip(self, x1, x2, y, implant):
        """horizontal body tap on li, taken to m1 at its left end"""
        self.box("tap", x1, y - SD / 2, x2, y + SD / 2)
        self.box(implant, x1 - 0.2, y - SD / 2 - 0.2, x2 + 0.2, y + SD / 2 + 0.2)
        count = int((x2 - x1 - 0.24 - 0.17) / 0.36) + 1
        for index in range(count):
            self.square("licon", x1 + 0.205 + index * 0.36, y, 0.17)
        self.box("li", x1 + 0.04, y - 0.085, x1 + 0.205 + (count - 1) * 0.36 + 0.165, y + 0.085)
        self.square("mcon", x1 + 0.205, y, 0.17)
        self.box("m1", x1 + 0.075, y - 0.145, x1 + 0.445, y + 0.145)


def mim(draw, x, y, size=5.0):
    """one mim unit with its lower left capm corner at x, y; the m3 plate is drawn by the caller"""
    draw.box("capm", x, y, x + size, y + size)
    count = int((size - 0.28 - 0.2) / 0.4) + 1
    start = size / 2 - (count - 1) * 0.2
    for i in range(count):
        for j in range(count):
            draw.square("via3", x + start + i * 0.4, y + start + j * 0.4, 0.2)
    draw.box("m4", x + 0.05, y + 0.05, x + size - 0.05, y + size - 0.05)


def parse(tokens):
    """split 'vdd ^vbp lsp ^vbp vdd' into column nets and gates"""
    words = tokens.split()
    return words[0::2], words[1::2]


def row(draw, y0, kind, segments, top, bottom, tap_net):
    """draw one row of fingers with its diffusion bottom at y0; return its m2 tracks and extent"""
    spec = KINDS[kind]
    wmax = max(segment[0] for segment in segments)
    y_top_bar = y0 + wmax + GAP
    y_bottom_bar = y0 - GAP - BAR
    tracks = {}
    for index, net in enumerate(top):
        tracks[net] = y_top_bar + BAR + ZONE + TRACK / 2 + index * TRACK_PITCH
    for index, net in enumerate(bottom):
        tracks[net] = y_bottom_bar - ZONE - TRACK / 2 - index * TRACK_PITCH
    columns = []
    gates_top = []
    gates_bottom = []
    x = 0.0
    for w, length, tokens in segments:
        nets, gates = parse(tokens)
        x_start = x
        for index, net in enumerate(nets):
            columns.append((x + SD / 2, net, y0, y0 + w))
            if index == len(gates):
                break
            gate = gates[index]
            gx = x + SD
            if gate.startswith("^"):
                draw.box("poly", gx, y0 - ENDCAP, gx + length, y_top_bar + BAR / 2)
                gates_top.append((gx + length, gate[1:]))
            elif gate.startswith("_"):
                draw.box("poly", gx, y_bottom_bar + BAR / 2, gx + length, y0 + w + ENDCAP)
                gates_bottom.append((gx + length, gate[1:]))
            else:
                # dummy: gate shorted to the diffusion on both sides
                if nets[index + 1] != net:
                    raise ValueError("dummy between different nets: " + tokens)
                yc = y0 + w + 0.25 + 0.185
                left = x + SD / 2
                right = gx + length + SD / 2
                draw.box("poly", gx, y0 - ENDCAP, gx + length, y0 + w + 0.25)
                draw.poly_contact(gx + length / 2, yc)
                draw.box("li", left - 0.085, yc - 0.085, right + 0.085, yc + 0.085)
                draw.box("li", left - 0.085, y0 + w / 2, left + 0.085, yc)
                draw.box("li", right - 0.085, y0 + w / 2, right + 0.085, yc)
            x = gx + length
        x += SD
        draw.box("diff", x_start, y0, x, y0 + w)
        x += SEGMENT_GAP
    x_end = x - SEGMENT_GAP
    for layer in [spec["implant"]] + [name for name in spec["extra"] if name != "hvi"]:
        draw.box(layer, -0.2, y0 - 0.2, x_end + 0.2, y0 + wmax + 0.2)

    # gate bars, contacted at the left stub
    bar_x = -STUB + 0.3
    for gates, y_bar in ((gates_top, y_top_bar), (gates_bottom, y_bottom_bar)):
        if not gates:
            continue
        nets = {gate[1] for gate in gates}
        if len(nets) != 1:
            raise ValueError("one gate net per bar")
        net = nets.pop()
        yc = y_bar + BAR / 2
        draw.box("poly", -STUB, y_bar, max(gate[0] for gate in gates), y_bar + BAR)
        draw.poly_contact(bar_x, yc)
        draw.square("mcon", bar_x, yc, 0.17)
        draw.box("m1", bar_x - 0.145, yc - 0.16, bar_x + 0.145, yc + 0.16)
        draw.via1(bar_x, yc)
        tracks[net] = yc

    # source and drain columns up or down to their tracks
    reach = {}
    for xc, net, y1, y2 in columns:
        low, high = draw.contact_column(xc, y1 + 0.06, y2 - 0.06)
        ty = tracks[net]
        draw.box("m1", xc - 0.13, min(low - 0.06, ty - 0.2), xc + 0.13, max(high + 0.06, ty + 0.2))
        draw.via1(xc, ty)
        reach[net] = max(reach.get(net, bar_x), xc)
    for net, ty in tracks.items():
        draw.box("m2", -STUB, ty - TRACK / 2, reach.get(net, bar_x) + 0.16, ty + TRACK / 2)

    # body tap below the bottom tracks, within latch-up reach of every finger
    y_low = min([y_bottom_bar] + list(tracks.values())) - TRACK / 2
    tap_y = y_low - ZONE - SD / 2
    draw.tap_strip(bar_x - 0.205, x_end, tap_y, spec["tap"])
    draw.via1(bar_x, tap_y)
    draw.box("m2", -STUB, tap_y - TRACK / 2, bar_x + 0.16, tap_y + TRACK / 2)
    track_list = list(tracks.items()) + [(tap_net, tap_y)]

    if spec.get("well"):
        draw.box("nwell", -STUB - 0.4, tap_y - SD / 2 - 0.4, x_end + 0.4, y0 + wmax + 0.4)
    if spec.get("thick"):
        draw.box("hvi", -STUB - 0.5, tap_y - SD / 2 - 0.5, x_end + 0.5, y0 + wmax + 0.5)
    y_high = max([y_top_bar + BAR] + list(tracks.values())) + TRACK / 2
    return track_list, (tap_y - SD / 2 - 0.5, y_high, x_end)


def channel(draw, nets, tracks_by_row, x_first):
    """vertical m3 straps left of the rows, one per net, joined to each row's m2 tracks"""
    straps = {}
    for index, net in enumerate(nets):
        straps[net] = x_first - index * STRAP_PITCH
    span = {}
    for tracks in tracks_by_row:
        for net, ty in tracks:
            if net not in straps:
                raise ValueError("no strap for " + net)
            sx = straps[net]
            draw.box("m2", sx - 0.19, ty - TRACK / 2, -STUB, ty + TRACK / 2)
            draw.via2(sx, ty)
            low, high = span.get(net, (ty, ty))
            span[net] = (min(low, ty), max(high, ty))
    return straps, span


def fingers(width, limit=FINGER_MAX):
    """split a unit into an even number of equal fingers, so each unit starts and ends on its source"""
    count = int(-(-width // limit))
    count += count % 2
    return count, round(width / count / 0.005) * 0.005


def sequence(gates, drains, source, start):
    """columns and gates for a finger sequence; neighbours share a source or a drain column"""
    tokens = []
    column = start
    for index, gate in enumerate(gates):
        net = source if column == "source" else drains[gate]
        if tokens and tokens[-1] != net:
            raise ValueError("fingers %d and %d share no column" % (index - 1, index))
        if not tokens:
            tokens.append(net)
        tokens.append(gate)
        column = "drain" if column == "source" else "source"
        tokens.append(source if column == "source" else drains[gate])
    return tokens


def with_dummies(tokens):
    return " ".join([tokens[0], "x"] + tokens + ["x", tokens[-1]])


def row_extent(segments, top, bottom):
    wmax = max(segment[0] for segment in segments)
    above = wmax + GAP + BAR + (ZONE + len(top) * TRACK_PITCH if top else 0) + 0.1
    below = GAP + BAR + (ZONE + len(bottom) * TRACK_PITCH if bottom else 0) + ZONE + SD + 0.5
    return below, above


def integrator(layout):
    cell = layout.create_cell("integrator")
    draw = Drawing(layout, cell)

    # input pair, two rows mirrored so that both sides share one centroid
    pair = {"A": "^inp", "B": "_inn"}
    pair_drains = {"^inp": "outn", "_inn": "outp"}
    unit = "ABBA" * (PAIR_UNITS * PAIR_SPLIT // 4) + "AB" * (PAIR_UNITS * PAIR_SPLIT % 4 // 2)
    first = [pair[letter] for letter in unit]
    second = [pair["B" if letter == "A" else "A"] for letter in unit]
    rows = [
        ("native", [(PAIR_W, PAIR_L, with_dummies(sequence(first, pair_drains, "src", "drain")))], ["outn", "outp"], ["src"], "vss"),
        ("native", [(PAIR_W, PAIR_L, with_dummies(sequence(second, pair_drains, "src", "drain")))], ["outn", "outp"], ["src"], "vss"),
    ]

    # termination pair
    term = ["^tp", "_tn", "_tn", "^tp"] * (TERM_SPLIT // 2)
    rows.append(("native", [(PAIR_W, PAIR_L, with_dummies(sequence(term, {"^tp": "outp", "_tn": "outn"}, "srct", "drain")))],
                 ["outp", "outn"], ["srct"], "vss"))

    # common-mode sense, both outputs on both sides
    sense = ["^outp", "_outn", "_outn", "^outp"] * SENSE_UNITS
    sense_drains = ["outp", "outp", "outn", "outn"] * SENSE_UNITS
    tokens = ["vss"]
    for gate, drain, index in zip(sense, sense_drains, range(len(sense))):
        tokens += [gate, drain if index % 2 == 0 else "vss"]
    rows.append(("native", [(PAIR_W, SENSE_L, " ".join(tokens))], [], ["vss"], "vss"))

    # tail units, the termination's unit in the middle
    count, width = fingers(TAIL_W)
    units = ["src"] * (TAIL_UNITS // 2 - 1) + ["srct"] + ["src"] * (TAIL_UNITS - TAIL_UNITS // 2)
    tokens = ["vss"]
    finger = 0
    for net in units:
        for index in range(count):
            tokens += ["^vctl", net if finger % 2 == 0 else "vss"]
            finger += 1
    tail_row = ("nfet", [(width, TAIL_L, " ".join(tokens))], ["src", "srct"], ["vss"], "vss")

    # load units, interleaved by side
    count, width = fingers(LOAD_W)
    units = "ABBA" * (LOAD_UNITS // 4)
    tokens = ["vdd"]
    finger = 0
    for letter in units:
        for index in range(count):
            tokens += ["^vbp", {"A": "outp", "B": "outn"}[letter] if finger % 2 == 0 else "vdd"]
            finger += 1
    load_row = ("plvt", [(width, LOAD_L, " ".join(tokens))], ["outp", "outn"], ["vdd"], "vdd")

    rows = [tail_row] + rows + [load_row]
    ports = ["vss", "vdd", "vctl", "vbp", "inp", "inn", "tp", "tn", "outp", "outn"]
    return stack(cell, draw, rows, ports, ["src", "srct"])


def stack(cell, draw, rows, ports, inner):
    """stack rows from the bottom up, thick oxide around the native rows, straps on the left"""
    track_lists = []
    cursor = 0.0
    native = []
    for kind, segments, top, bottom, tap in rows:
        below, above = row_extent(segments, top, bottom)
        gap = 0.6 if kind == "native" and native else 1.5
        y0 = cursor + gap + below
        tracks, extent = row(draw, y0, kind, segments, top, bottom, tap)
        track_lists.append(tracks)
        if kind == "native":
            native.append((extent[0], y0 + max(segment[0] for segment in segments) + 0.5, extent[2]))
        cursor = y0 + above
    if native:
        draw.box("hvi", -STUB - 0.5, native[0][0], max(item[2] for item in native) + 0.5, native[-1][1])

    # port straps reach the cell bottom, where the core's buses are
    straps, span = channel(draw, ports + inner, track_lists, -STUB - 1.0)
    for net, x in straps.items():
        low, high = span[net]
        if net in ports:
            low = 0.3
        draw.box("m3", x - STRAP / 2, low - 0.3, x + STRAP / 2, high + 0.3)
    return cell, {net: straps[net] for net in ports}


def gm_in(layout):
    cell = layout.create_cell("gm_in")
    draw = Drawing(layout, cell)
    pair = ["^inp", "_inn", "_inn", "^inp"] * (GM_UNITS * PAIR_SPLIT // 2)
    pair_row = ("native", [(PAIR_W, PAIR_L, with_dummies(sequence(pair, {"^inp": "x1n", "_inn": "x1p"}, "gsrc", "drain")))],
                ["x1n", "x1p"], ["gsrc"], "vss")
    count, width = fingers(TAIL_W)
    tail_row = ("nfet", [(width, TAIL_L, " ".join(["vss"] + ["^vctl", "gsrc", "^vctl", "vss"] * (GM_UNITS * count // 2)))],
                ["gsrc"], ["vss"], "vss")
    count, width = fingers(LOAD_W)
    tokens = ["vdd"]
    for letter in "ABBA" * (GM_UNITS // 2):
        tokens += ["^vbp", {"A": "x1p", "B": "x1n"}[letter], "^vbp", "vdd"] * (count // 2)
    load_row = ("plvt", [(width, LOAD_L, " ".join(tokens))], ["x1p", "x1n"], ["vdd"], "vdd")
    return stack(cell, draw, [tail_row, pair_row, load_row], ["vss", "vdd", "vctl", "vbp", "inp", "inn", "x1p", "x1n"], ["gsrc"])


def integrator_ports(inp, inn, outp, outn, tp, tn):
    return {"inp": inp, "inn": inn, "outp": outp, "outn": outn, "tp": tp, "tn": tn,
            "vctl": "vctl", "vbp": "vbp", "vdd": "vdd", "vss": "vss"}


def capacitors(draw, x, y_top, caps, direction, avoid):
    """columns of mim units hanging below y_top; return the risers (net, x, y) that go up to the buses"""
    risers = []
    plates = []
    for top_p, top_n, bottom_p, bottom_n, units in caps:
        size = CIN_SIZE if units == 1 else 5.0
        for top, bottom in ((top_p, bottom_p), (top_n, bottom_n)):
            for first in range(0, units, COLUMN_UNITS):
                count = min(COLUMN_UNITS, units - first)
                skipped = False
                while True:
                    left = x if direction > 0 else x - size
                    if not any(left - 2.0 < high and left + size + 2.0 > low for low, high in avoid):
                        break
                    x += direction * COLUMN_PITCH
                    skipped = True
                for index in range(count):
                    mim(draw, left, y_top - size - index * UNIT_PITCH, size)
                y_low = y_top - size - (count - 1) * UNIT_PITCH
                draw.box("m4", left + 0.05, y_low + 0.05, left + size - 0.05, y_top + 2.3)
                draw.via3(left + size / 2, y_top + 2.0)
                risers.append((top, left + size / 2, y_top + 2.0))
                if plates and plates[-1][0] == bottom and not skipped:
                    plates[-1][1].append((left, y_low, left + size))
                else:
                    plates.append((bottom, [(left, y_low, left + size)]))
                x += direction * (size + COLUMN_PITCH - 5.0)

    # bottom plates, one sheet for each run of columns on the same net
    for bottom, columns in plates:
        x1 = min(column[0] for column in columns) - 0.14
        x2 = max(column[2] for column in columns) + 0.14
        draw.box("m3", x1, min(column[1] for column in columns) - 0.14, x2, y_top + 0.14)
        risers.append((bottom, x1 + 0.35, y_top + 0.14))
    return risers


def core(layout):
    top = layout.create_cell("core")
    draw = Drawing(layout, top)
    unit, unit_straps = integrator(layout)
    gm, gm_straps = gm_in(layout)

    # block line, replica mirrored about the axis
    blocks = [
        (gm, gm_straps, {net: net for net in gm_straps}, False),
        (unit, unit_straps, integrator_ports("y1n", "y1p", "x1p", "x1n", "x1p", "x1n"), False),
        (unit, unit_straps, integrator_ports("x1p", "x1n", "y1p", "y1n", "vcm", "vcm"), False),
        (unit, unit_straps, integrator_ports("y2n", "y2p", "outp", "outn", "outp", "outn"), False),
        (unit, unit_straps, integrator_ports("outp", "outn", "y2p", "y2n", "vcm", "vcm"), False),
        (unit, unit_straps, integrator_ports("hpp", "hpn", "yp", "yn", "vcm", "vcm"), True),
        (unit, unit_straps, integrator_ports("yn", "yp", "hpp", "hpn", "hpp", "hpn"), True),
    ]
    y_line = len(BUSES) * BUS_PITCH + 2.0
    x = 0.0
    drops = []
    channels = []
    axis = None
    for cell, straps, nets, mirrored in blocks:
        box = cell.dbbox()
        if mirrored:
            if axis is None:
                axis = x
                x += 6.0
            origin = x + box.right
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(origin, y_line))))
            placed = {net: origin - sx for net, sx in straps.items()}
        else:
            origin = x - box.left
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(origin, y_line))))
            placed = {net: origin + sx for net, sx in straps.items()}
        for port, sx in placed.items():
            drops.append((nets[port], sx, y_line + 0.3))
        channels.append((min(placed.values()) - 1.0, max(placed.values()) + 1.0))
        x += box.width() + 4.0
    x_end = x

    # capacitor columns under the buses
    risers = capacitors(draw, 0.0, -3.0, RESONATOR1_CAPS, 1, channels)
    risers += capacitors(draw, axis - 3.0, -3.0, RESONATOR2_CAPS, -1, channels)
    risers += capacitors(draw, axis + 3.0, -3.0, REPLICA_CAPS, 1, channels)

    # buses and their vias
    track = {}
    for index, nets in enumerate(BUSES):
        for net in nets:
            track[net] = y_line - 2.0 - index * BUS_PITCH
    reach = {}
    for net, sx, sy in drops + risers:
        by = track[net]
        draw.box("m3", sx - STRAP / 2, min(sy, by) - 0.2, sx + STRAP / 2, max(sy, by) + 0.2)
        draw.via3(sx, by)
        low, high = reach.get(net, (sx, sx))
        reach[net] = (min(low, sx), max(high, sx))
    for net, (low, high) in reach.items():
        by = track[net]
        draw.box("m4", low - BUS / 2, by - BUS / 2, high + BUS / 2, by + BUS / 2)
        if net in PINS:
            draw.box("m4_pin", low - BUS / 2, by - BUS / 2, low + 1.5, by + BUS / 2)
            draw.label("m4_label", low + 0.5, by, net)
    return top


def picture(gds, png):
    """write a small png of the drawn core, in the kit's layer colours"""
    import os
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, 1200, int(1200 * box.height() / box.width()) + 60)


def main(gds, png=None):
    layout = db.Layout()
    layout.dbu = 0.001
    core(layout)
    layout.write(gds)
    if png:
        picture(gds, png)


if __name__ == "__main__":
    main(*sys.argv[1:])
