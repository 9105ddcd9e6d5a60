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

# device kinds: implant and threshold layers over each row; the thick oxide is drawn over the stack
KINDS = {
    "nfet": {"implant": "nsdm", "tap": "psdm", "extra": []},
    "plvt": {"implant": "psdm", "tap": "nsdm", "extra": ["lvtn"], "well": True},
    "native": {"implant": "nsdm", "tap": "psdm", "extra": ["lvtn"]},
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
STRAP = 0.4
STRAP_PITCH = 0.9
FINGER_MAX = 6.0
# long tail and sink units take wider fingers, still within latch-up reach of the tap below
TAIL_FINGER_MAX = 8.0

PAIR_W = 1.0
PAIR_L = 8.0
PAIR_PATTERN = "ABBAABBAABBAAB"
TERM_PATTERN = "ABBA"
SENSE_L = 25.0
SENSE_ROWS = ["ABCD", "CDAB"]
TAIL_W = 32.0
TAIL_L = 4.0
TAIL_UNITS = 8
LOAD_W = 24.0
LOAD_L = 8.0
LOAD_ROWS = ["ABBA", "BAAB", "BAAB", "ABBA"]

# input transconductor, with its trim units folded into equal fingers
GM_PATTERN = "ABBXAABBAAB"
GM_TAILS = [32.0, 32.0, 16.0]
GM_TAIL_L = 4.0
GM_LOADS = [24.0, 24.0, 6.5]
GM_LOAD_L = 8.0
GM_LOAD_ROWS = ["ABABAB", "BABABA"]

# output buffer and its twin; a native finger must keep the model's w = 10 um at l = 2 um
FOLLOWER_W = 10.0
FOLLOWER_L = 2.0
SINK_W = 32.0
SINK_L = 4.0
SINK_ROWS = ["ABBA", "BAAB"]
SINK_UNITS = 8

# node capacitors, the p columns of a node beside its n columns: top plates, bottom plates, units of 5 x 5 um a side
RESONATOR1_CAPS = [("x1p", "x1n", "vss", "vss", 74), ("y1p", "y1n", "vss", "vss", 95)]
RESONATOR2_CAPS = [("x2p", "x2n", "vss", "vss", 77), ("x1p", "x1n", "x2p", "x2n", 16), ("y2p", "y2n", "vss", "vss", 97)]
REPLICA_CAPS = [("hpp", "hpn", "vss", "vss", 91), ("hpp", "hpn", "refp", "refn", 1), ("yp", "yn", "vss", "vss", 94)]
CIN_SIZE = 5.5
MIM_STRAP = 1.3
COLUMN_UNITS = 10
UNIT_PITCH = 6.2
COLUMN_PITCH = 6.6

# core buses on m4, bias lines on top and every p/n pair between two vss shields; the replica's share
# tracks with their counterparts on resonator 2
BUSES = [["vdd"], ["vbp"], ["vctl"], ["vcm"], ["vss"], ["inp"], ["inn"], ["vss"], ["x1p"], ["x1n"], ["vss"],
         ["y1p"], ["y1n"], ["vss"], ["x2p", "hpp"], ["x2n", "hpn"], ["vss"], ["y2p", "yp"], ["y2n", "yn"], ["vss"],
         ["outp", "refp"], ["outn", "refn"], ["vss"]]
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
    """one mim unit with its lower left capm corner at x, y; the caller draws both plates' metal"""
    draw.box("capm", x, y, x + size, y + size)
    rows = int((size - 0.28 - 0.2) / 0.4) + 1
    columns = int((MIM_STRAP - 0.13 - 0.2) / 0.4) + 1
    for i in range(columns):
        for j in range(rows):
            draw.square("via3", x + size / 2 + (i - (columns - 1) / 2) * 0.4, y + size / 2 + (j - (rows - 1) / 2) * 0.4, 0.2)


def parse(tokens):
    """split 'vdd ^vbp outp ^vbp vdd' into column nets and gates"""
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
                # dummy with its gate on the diffusion of both sides, so lvs drops it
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
    for layer in [spec["implant"]] + spec["extra"]:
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
    y_high = max([y_top_bar + BAR] + list(tracks.values())) + TRACK / 2
    return track_list, (tap_y - SD / 2 - 0.5, y_high, x_end)


def channel(draw, nets, tracks_by_row, x_first):
    """vertical m3 straps left of the rows, joined to each row's m2 tracks; a net listed twice gets two straps"""
    straps = {}
    for index, net in enumerate(nets):
        straps.setdefault(net, []).append(x_first - index * STRAP_PITCH)
    span = {}
    for tracks in tracks_by_row:
        for net, ty in tracks:
            if net not in straps:
                raise ValueError("no strap for " + net)
            draw.box("m2", min(straps[net]) - 0.19, ty - TRACK / 2, -STUB, ty + TRACK / 2)
            for sx in straps[net]:
                draw.via2(sx, ty)
            low, high = span.get(net, (ty, ty))
            span[net] = (min(low, ty), max(high, ty))
    return straps, span


def fingers(width, limit=FINGER_MAX):
    """the fewest pairs of equal fingers that make up width, each pair sharing its drain"""
    pairs = int(-(-width // (2 * limit)))
    return pairs, round(width / pairs / 2 / 0.005) * 0.005


def shared(pattern, letters, source, on_source=False):
    """one finger a letter, neighbours sharing a source or a drain column; X is a dummy on a source"""
    tokens = [source if on_source else letters[pattern[0]][1]]
    for letter in pattern:
        if letter == "X":
            if not on_source:
                raise ValueError("dummy off a source column in " + pattern)
            tokens += ["x", source]
            continue
        gate, drain = letters[letter]
        if tokens[-1] != (source if on_source else drain):
            raise ValueError("fingers share no column in " + pattern)
        on_source = not on_source
        tokens += [gate, source if on_source else drain]
    return tokens


def paired(pattern, letters, source):
    """two fingers a letter around their drain, sources between letters"""
    tokens = [source]
    for letter in pattern:
        gate, drain = letters[letter]
        tokens += [gate, drain, gate, source]
    return tokens


def with_dummies(tokens):
    return " ".join([tokens[0], "x"] + tokens + ["x", tokens[-1]])


def swapped(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


def row_extent(segments, top, bottom):
    wmax = max(segment[0] for segment in segments)
    above = wmax + GAP + BAR + (ZONE + len(top) * TRACK_PITCH if top else 0) + 0.1
    below = GAP + BAR + (ZONE + len(bottom) * TRACK_PITCH if bottom else 0) + ZONE + SD + 0.5
    return below, above


def integrator(layout):
    cell = layout.create_cell("integrator")
    draw = Drawing(layout, cell)
    pair = {"A": ("^inp", "outn"), "B": ("_inn", "outp")}
    term = {"A": ("^tp", "outp"), "B": ("_tn", "outn")}
    sense = {"A": ("^outp", "outp"), "B": ("_outn", "outp"), "C": ("_outn", "outn"), "D": ("^outp", "outn")}
    tail_pairs, tail_width = fingers(TAIL_W, TAIL_FINGER_MAX)
    load_pairs, load_width = fingers(LOAD_W)
    tails = "S" * (tail_pairs * (TAIL_UNITS // 2 - 1)) + "T" * tail_pairs + "S" * (tail_pairs * (TAIL_UNITS // 2))

    # the upper output track of a row runs beside the tap of the row above, so the order alternates
    rows = [
        ("nfet", [(tail_width, TAIL_L, " ".join(paired(tails, {"S": ("^vctl", "src"), "T": ("^vctl", "srct")}, "vss")))],
         ["src", "srct"], ["vss"], "vss"),
        ("native", [(PAIR_W, PAIR_L, with_dummies(shared(PAIR_PATTERN, pair, "src")))], ["outn", "outp"], ["src"], "vss"),
        ("native", [(PAIR_W, PAIR_L, with_dummies(shared(swapped(PAIR_PATTERN), pair, "src")))], ["outp", "outn"], ["src"], "vss"),
        ("native", [(PAIR_W, PAIR_L, with_dummies(shared(TERM_PATTERN, term, "srct")))], ["outp", "outn"], ["srct"], "vss"),
    ]
    for pattern in SENSE_ROWS:
        rows.append(("native", [(PAIR_W, SENSE_L, " ".join(shared(pattern, sense, "vss", True)))], [], ["vss"], "vss"))
    for index, pattern in enumerate(LOAD_ROWS):
        loads = "".join(letter * load_pairs for letter in pattern)
        rows.append(("plvt", [(load_width, LOAD_L, " ".join(paired(loads, {"A": ("^vbp", "outp"), "B": ("^vbp", "outn")}, "vdd")))],
                     ["outp", "outn"][::1 - 2 * (index % 2)], ["vdd"], "vdd"))

    # each p strap mirrors its n strap about the middle of the channel, with vss at both ends
    ports = ["vss", "tp", "inp", "outp", "outn", "inn", "tn", "vss", "vctl", "vbp", "vdd"]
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
    for net, xs in straps.items():
        low, high = span[net]
        if net in ports:
            low = 0.3
        for x in xs:
            draw.box("m3", x - STRAP / 2, low - 0.3, x + STRAP / 2, high + 0.3)
    return cell, [(net, x) for net in dict.fromkeys(ports) for x in straps[net]]


def gm_in(layout):
    cell = layout.create_cell("gm_in")
    draw = Drawing(layout, cell)
    pair = {"A": ("^inp", "x1n"), "B": ("_inn", "x1p")}
    loads = {"A": ("^vbp", "x1p"), "B": ("^vbp", "x1n")}
    tail_pairs, tail_width = fingers(sum(GM_TAILS), TAIL_FINGER_MAX)
    load_width = round(sum(GM_LOADS) / len("".join(GM_LOAD_ROWS)) / 0.005) * 0.005
    rows = [
        ("nfet", [(tail_width, GM_TAIL_L, " ".join(paired("S" * tail_pairs, {"S": ("^vctl", "gsrc")}, "vss")))], ["gsrc"], ["vss"], "vss"),
        ("native", [(PAIR_W, PAIR_L, with_dummies(shared(GM_PATTERN, pair, "gsrc")))], ["x1p", "x1n"], ["gsrc"], "vss"),
    ]
    for index, pattern in enumerate(GM_LOAD_ROWS):
        rows.append(("plvt", [(load_width, GM_LOAD_L, " ".join(paired(pattern, loads, "vdd")))],
                     ["x1n", "x1p"][::1 - 2 * (index % 2)], ["vdd"], "vdd"))
    return stack(cell, draw, rows, ["vss", "inp", "x1p", "x1n", "inn", "vss", "vctl", "vbp", "vdd"], ["gsrc"])


def buffer(layout):
    cell = layout.create_cell("buffer")
    draw = Drawing(layout, cell)
    sink_pairs, sink_width = fingers(SINK_W, TAIL_FINGER_MAX)
    sinks = {"A": ("^bias", "outp"), "B": ("^bias", "outn")}
    rows = []
    for pattern in SINK_ROWS:
        units = "".join(letter * sink_pairs for letter in pattern * (SINK_UNITS // 4 // len(SINK_ROWS)))
        rows.append(("nfet", [(sink_width, SINK_L, " ".join(paired(units, sinks, "vss")))], ["outp", "outn"], ["vss"], "vss"))
    rows.append(("native", [(FOLLOWER_W, FOLLOWER_L, "outp ^inp vdd _inn outn")], ["vdd"], ["outp", "outn"], "vss"))
    return stack(cell, draw, rows, ["vss", "inp", "outp", "outn", "inn", "vss", "vdd", "bias"], [])


def integrator_ports(inp, inn, outp, outn, tp, tn):
    return {"inp": inp, "inn": inn, "outp": outp, "outn": outn, "tp": tp, "tn": tn,
            "vctl": "vctl", "vbp": "vbp", "vdd": "vdd", "vss": "vss"}


def capacitors(draw, x, y_top, caps, direction, avoid):
    """columns of mim units hanging below y_top; return the risers (net, x, y) that go up to the buses"""
    risers = []
    plates = []
    for top_p, top_n, bottom_p, bottom_n, units in caps:
        size = CIN_SIZE if units == 1 else 5.0
        for first in range(0, units, COLUMN_UNITS):
            for top, bottom in ((top_p, bottom_p), (top_n, bottom_n)):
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
                draw.box("m4", left + (size - MIM_STRAP) / 2, y_low + 0.1, left + (size + MIM_STRAP) / 2, y_top + 2.3)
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
    follower, follower_straps = buffer(layout)
    main_buffer = {"inp": "x2p", "inn": "x2n", "outp": "outp", "outn": "outn", "bias": "vctl", "vdd": "vdd", "vss": "vss"}
    twin = dict(main_buffer, inp="hpp", inn="hpn", outp=None, outn=None)

    # block line, replica mirrored about the axis
    blocks = [
        (gm, gm_straps, {net: net for net, _ in gm_straps}, False),
        (unit, unit_straps, integrator_ports("y1n", "y1p", "x1p", "x1n", "x1p", "x1n"), False),
        (unit, unit_straps, integrator_ports("x1p", "x1n", "y1p", "y1n", "vcm", "vcm"), False),
        (unit, unit_straps, integrator_ports("y2n", "y2p", "x2p", "x2n", "x2p", "x2n"), False),
        (unit, unit_straps, integrator_ports("x2p", "x2n", "y2p", "y2n", "vcm", "vcm"), False),
        (follower, follower_straps, main_buffer, False),
        (follower, follower_straps, twin, True),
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
            placed = [(net, origin - sx) for net, sx in straps]
        else:
            origin = x - box.left
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(origin, y_line))))
            placed = [(net, origin + sx) for net, sx in straps]
        for port, sx in placed:
            if nets[port]:
                drops.append((nets[port], sx, y_line + 0.3))
        channels.append((min(sx for _, sx in placed) - 1.0, max(sx for _, sx in placed) + 1.0))
        x += box.width() + 4.0

    # capacitor columns under the buses
    risers = capacitors(draw, 0.0, -3.0, RESONATOR1_CAPS, 1, channels)
    risers += capacitors(draw, axis - 3.0, -3.0, RESONATOR2_CAPS, -1, channels)
    risers += capacitors(draw, axis + 3.0, -3.0, REPLICA_CAPS, 1, channels)

    # buses and their vias
    track = {}
    shields = []
    for index, nets in enumerate(BUSES):
        for net in nets:
            if net in track:
                shields.append((net, y_line - 2.0 - index * BUS_PITCH))
            else:
                track[net] = y_line - 2.0 - index * BUS_PITCH
    reach = {}
    for net, sx, sy in drops + risers:
        by = track[net]
        draw.box("m3", sx - STRAP / 2, min(sy, by) - 0.2, sx + STRAP / 2, max(sy, by) + 0.2)
        draw.via3(sx, by)
        low, high = reach.get(net, (sx, sx))
        reach[net] = (min(low, sx), max(high, sx))
    bus_tracks(draw, reach, track, shields, risers)
    return top


def bus_tracks(draw, reach, track, shields, risers, pins=PINS):
    for net, (low, high) in list(reach.items()):
        # a pair's buses run the same length, so both see the same stretch of shield
        partner = reach.get(net[:-1] + "n") if net.endswith("p") else None
        if partner:
            reach[net] = reach[net[:-1] + "n"] = (min(low, partner[0]), max(high, partner[1]))

    # bus tracks and pins
    for net, (low, high) in reach.items():
        by = track[net]
        draw.box("m4", low - BUS / 2, by - BUS / 2, high + BUS / 2, by + BUS / 2)
        if net in pins:
            draw.box("m4_pin", low - BUS / 2, by - BUS / 2, low + 1.5, by + BUS / 2)
            draw.label("m4_label", low + 0.5, by, net)

    # shields span their net's whole bus, tied by the risers that pass them
    for net, by in shields:
        low, high = reach[net]
        draw.box("m4", low - BUS / 2, by - BUS / 2, high + BUS / 2, by + BUS / 2)
        for riser in risers:
            if riser[0] == net and riser[2] < by < track[net]:
                draw.via3(riser[1], by)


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


def main(gds, png=None, top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    (top or core)(layout)
    layout.write(gds)
    if png:
        picture(gds, png)


if __name__ == "__main__":
    main(*sys.argv[1:])
