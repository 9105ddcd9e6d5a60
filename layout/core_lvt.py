import sys

import klayout.db as db

import core
from core import (BUS, BUS_PITCH, COLUMN_PITCH, KINDS, MIM_STRAP, PAIR_PATTERN, STRAP, UNIT_PITCH,
                  Drawing, fingers, integrator_ports, paired, shared, stack, with_dummies)

KINDS["nlvt"] = {"implant": "nsdm", "tap": "psdm", "extra": ["lvtn"]}
KINDS["pfet"] = {"implant": "psdm", "tap": "nsdm", "extra": [], "well": True}

# integrator_lvt units
PAIR_W = 0.72
PAIR_L = 7.0
SENSE_W = 0.42
SENSE_L = 12.0
TAIL_W = 40.0
TAIL_L = 4.0
TAIL_UNITS = 8
LOAD_W = 32.0
LOAD_L = 8.0
LOAD_ROWS = ["ABBA", "BAAB", "BAAB", "ABBA"]

# input transconductor: two units and a half unit of twice the length a side
GM_TAIL_W = 100.0
GM_LOAD_W = 72.73
GM_LOAD_ROWS = ["ABABAB", "BABABA"]

SWITCH_FINGER = 4.0
SWITCH_L = 0.15
LOGIC_L = 0.15
PASS_L = 0.35

# node banks: columns of twelve units under one met4 comb; the left column is a slot for a trim or Cin
BANK_ROWS = 12
BANK_GROUPS = 5
SLOT_PITCH = 8.8
# the main trims, x base and x unit are set against the extracted wiring, as in bank_lvt and filter_lvt
BANKS = {
    "bank_y1": {"unit": (5.03, 5.035), "base": [(5.03, 5.035)] * 20, "slot": (2.62, 2.62), "slot_net": "vss"},
    "bank_y2": {"unit": (5.03, 5.035), "base": [(5.03, 5.035)] * 20, "slot": (2.3, 2.3), "slot_net": "vss"},
    "bank_x1": {"unit": (4.63, 4.615), "base": [(4.63, 4.615)] * 7 + [(4.89, 4.89)], "slot": (3.66, 3.66), "slot_net": "vss"},
    "bank_x2": {"unit": (4.63, 4.615), "base": [(4.63, 4.615)] * 7 + [(4.89, 4.89)], "slot": (6.32, 6.32), "slot_net": "vss"},
    "bank_hp": {"unit": (5.0, 5.0), "base": [(5.0, 5.0)] * 12, "slot": (5.15, 5.15), "slot_net": "ref"},
    "bank_yr": {"unit": (5.0, 5.0), "base": [(5.0, 5.0)] * 20, "slot": None, "slot_net": "vss"},
}

# coupling bank: 3.175 um units, and eight of 2.833 um a direction in the base
CK_UNIT = 3.175
CK_BASE_UNIT = 2.833
CK_BASE = 8
CK_UNIT_PITCH = 4.4
CK_COLUMN_PITCH = 4.8

TOP_BUSES = core.BUSES
# lines that only the x nodes carry, over and inside the coupling banks, are drawn narrow
NARROW = 0.4
BOTTOM_BUSES = ["vss", "vdd", "code0", "code1", "code2", "code3", "code4", "b0", "b1", "b2", "b3", "b4"]
PINS = core.PINS + ["b0", "b1", "b2", "b3", "b4"]
BANK_GAP = 4.0
CAP_TOP = -7.0

# metal load on each replica high-pass node, in place of eight hp base units
# Beyond 1.013 times hp, x1 and x2 carry about this much capacitance that does not follow the MIM
# corner (the coupling banks' wiring and switch devices, and on x1 the input transconductor), so
# hp carries it too and the main and replica MIMs keep one ratio.
WIRE_LOAD_FINGERS = 17
WIRE_LOAD_LENGTH = 90.0
WIRE_LOAD_PITCH = 0.7
WIRE_LOAD_WIDTH = 0.35


def snap(value, grid=0.01):
    return round(value / grid) * grid


def even(width, limit=core.FINGER_MAX):
    """fingers() on a 10 nm width, so contact columns centre on the 5 nm grid"""
    pairs, _ = fingers(width, limit)
    return pairs, snap(width / pairs / 2)


def alternating(count, gate, drain, source):
    """count fingers in a row, drain and source columns alternating"""
    tokens = [drain]
    for index in range(count):
        tokens += [gate, source if index % 2 == 0 else drain]
    return tokens


def split(width, limit=SWITCH_FINGER):
    count = int(-(-round(width, 3) // limit))
    return count, snap(width / count)


def device(width, length, gate, drain, source, limit=SWITCH_FINGER):
    count, finger = split(width, limit)
    return (finger, length, " ".join(alternating(count, gate, drain, source)))


def integrator(layout):
    cell = layout.create_cell("integrator_lvt")
    draw = Drawing(layout, cell)
    pair = {"A": ("^inp", "outn"), "B": ("_inn", "outp")}
    term = {"A": ("^tp", "outp"), "B": ("_tn", "outn")}
    sense = {"A": ("^outp", "outp"), "B": ("_outn", "outp"), "C": ("_outn", "outn"), "D": ("^outp", "outn")}
    tail_pairs, tail_width = even(TAIL_W, core.TAIL_FINGER_MAX)
    load_pairs, load_width = even(LOAD_W)
    tails = "S" * (tail_pairs * (TAIL_UNITS // 2 - 1)) + "T" * tail_pairs + "S" * (tail_pairs * (TAIL_UNITS // 2))

    # seven units a side have no exact common centroid in one row; this pattern is a seventh of a finger off
    rows = [
        ("nfet", [(tail_width, TAIL_L, " ".join(paired(tails, {"S": ("^vctl", "src"), "T": ("^vctl", "srct")}, "vss")))],
         ["src", "srct"], ["vss"], "vss"),
        ("nlvt", [(PAIR_W, PAIR_L, with_dummies(shared(PAIR_PATTERN, pair, "src")))], ["outn", "outp"], ["src"], "vss"),
        ("nlvt", [(PAIR_W, PAIR_L, with_dummies(shared("AB", term, "srct")))], ["outp", "outn"], ["srct"], "vss"),
        ("nlvt", [(SENSE_W, SENSE_L, " ".join(shared("ABCD", sense, "vss", True)))], [], ["vss"], "vss"),
    ]
    for index, pattern in enumerate(LOAD_ROWS):
        loads = "".join(letter * load_pairs for letter in pattern)
        rows.append(("plvt", [(load_width, LOAD_L, " ".join(paired(loads, {"A": ("^vbp", "outp"), "B": ("^vbp", "outn")}, "vdd")))],
                     ["outp", "outn"][::1 - 2 * (index % 2)], ["vdd"], "vdd"))
    ports = ["vss", "tp", "inp", "outp", "outn", "inn", "tn", "vss", "vctl", "vbp", "vdd"]
    return stack(cell, draw, rows, ports, ["src", "srct"])


def gm_in(layout):
    cell = layout.create_cell("gm_in_lvt")
    draw = Drawing(layout, cell)
    pair = {"A": ("^inp", "x1n"), "B": ("_inn", "x1p")}
    loads = {"A": ("^vbp", "x1p"), "B": ("^vbp", "x1n")}
    tail_pairs, tail_width = even(GM_TAIL_W, core.TAIL_FINGER_MAX)
    load_width = snap(GM_LOAD_W / len("".join(GM_LOAD_ROWS)))

    # the half units take their own segment, since netgen merges only devices of one length
    rows = [
        ("nfet", [(tail_width, TAIL_L, " ".join(paired("S" * tail_pairs, {"S": ("^vctl", "gsrc")}, "vss")))], ["gsrc"], ["vss"], "vss"),
        ("nlvt", [(PAIR_W, PAIR_L, with_dummies(shared("ABBA", pair, "gsrc"))),
                  (PAIR_W, 2 * PAIR_L, with_dummies(shared("AB", pair, "gsrc")))], ["x1p", "x1n"], ["gsrc"], "vss"),
    ]
    for index, pattern in enumerate(GM_LOAD_ROWS):
        rows.append(("plvt", [(load_width, LOAD_L, " ".join(paired(pattern, loads, "vdd")))],
                     ["x1n", "x1p"][::1 - 2 * (index % 2)], ["vdd"], "vdd"))
    return stack(cell, draw, rows, ["vss", "inp", "x1p", "x1n", "inn", "vss", "vctl", "vbp", "vdd"], ["gsrc"])


def codebit(layout):
    """one bit of a resonator's code line buffer: two inverters"""
    cell = layout.create_cell("codebit")
    draw = Drawing(layout, cell)
    rows = [("nfet", [(0.42, LOGIC_L, "mid ^in vss"), (2.0, LOGIC_L, "vss _mid out")], ["out"], ["vss"], "vss"),
            ("pfet", [(1.0, LOGIC_L, "mid ^in vdd"), (5.0, LOGIC_L, "vdd _mid out")], ["out"], ["vdd"], "vdd")]
    return stack(cell, draw, rows, ["vss", "in", "out", "vdd"], ["mid"])


def switch(layout, steps):
    """a group's switch, 8 um a least step at the least length, in fingers of 4 um"""
    cell = layout.create_cell(f"switch{steps}")
    draw = Drawing(layout, cell)
    pairs, width = even(8.0 * steps, SWITCH_FINGER)
    rows = [("nfet", [(width, SWITCH_L, " ".join(paired("S" * pairs, {"S": ("^gate", "plate")}, "vss")))], ["plate"], ["vss"], "vss")]
    return stack(cell, draw, rows, ["plate", "gate", "vss"], [])


def ckgroup(layout, steps):
    """both halves of a coupling group: pass pair and hold device each way, and the complement"""
    cell = layout.create_cell(f"ckgroup{steps}")
    draw = Drawing(layout, cell)
    rows = [
        ("nfet", [(0.42, LOGIC_L, "nbit ^bit vss"), device(0.42 * steps, LOGIC_L, "^bit", "fwd", "b"),
                  device(0.42 * steps, LOGIC_L, "^bit", "rev", "a")], ["fwd", "rev", "nbit"], ["a", "vss", "b"], "vss"),
        ("pfet", [(1.0, LOGIC_L, "nbit ^bit vdd")], ["nbit"], ["vdd"], "vdd"),
        ("plvt", [device(3.0 * steps, PASS_L, "_nbit", "fwd", "b"), device(3.0 * steps, PASS_L, "_nbit", "rev", "a"),
                  device(1.0 * steps, PASS_L, "^bit", "fwd", "a"), device(1.0 * steps, PASS_L, "^bit", "rev", "b")],
         ["fwd", "a"], ["rev", "b"], "vdd"),
    ]
    # a and b never run side by side, since their coupling adds to Ck at every code
    return stack(cell, draw, rows, ["fwd", "a", "vss", "b", "rev", "bit", "vdd"], ["nbit"])


def wire_load(layout):
    """interdigitated met4 fingers of p and of n against vss fingers, over a met3 vss sheet"""
    cell = layout.create_cell("wire_load")
    draw = Drawing(layout, cell)
    spine = 2.5
    bottom = spine + 0.5 + WIRE_LOAD_WIDTH
    top = bottom + WIRE_LOAD_LENGTH
    width = (2 * WIRE_LOAD_FINGERS + 1) * WIRE_LOAD_PITCH
    straps = []
    for index, net in enumerate(("p", "n")):
        left = 1.0 + index * (width + 2.0)
        right = left + width
        draw.box("m4", left, spine - 0.5, right, spine + 0.5)
        draw.box("m4", left, top - 0.5, right, top + 0.5)
        for finger in range(2 * WIRE_LOAD_FINGERS + 1):
            x = left + (finger + 0.5) * WIRE_LOAD_PITCH
            if finger % 2:
                draw.box("m4", x - WIRE_LOAD_WIDTH / 2, spine, x + WIRE_LOAD_WIDTH / 2, top - 0.5 - WIRE_LOAD_WIDTH)
            else:
                draw.box("m4", x - WIRE_LOAD_WIDTH / 2, spine + 0.5 + WIRE_LOAD_WIDTH, x + WIRE_LOAD_WIDTH / 2, top)
                draw.via3(x, top - 0.1)
        sx = snap(left + 0.4)
        draw.box("m3", sx - STRAP / 2, 0.0, sx + STRAP / 2, spine + 0.2)
        draw.via3(sx, spine)
        straps.append((net, sx))
    sheet_right = 1.0 + 2 * width + 2.0
    draw.box("m3", 0.0, bottom, sheet_right, top + 0.5)
    straps.append(("vss", 0.2 + STRAP / 2))
    draw.box("m3", 0.2, 0.0, 0.2 + STRAP, bottom + 0.5)
    return cell, straps


def mim(draw, x, y, width, height):
    """one mim unit of width x height with its lower left capm corner at x, y"""
    draw.box("capm", x, y, x + width, y + height)
    cx = snap(x + width / 2)
    cy = snap(y + height / 2)
    rows = int((height - 0.6) / 0.4) + 1
    columns = int((min(MIM_STRAP, width - 0.28) - 0.13 - 0.2) / 0.4) + 1
    for i in range(columns):
        for j in range(rows):
            draw.square("via3", cx + (i - (columns - 1) / 2) * 0.4, cy + (j - (rows - 1) / 2) * 0.4, 0.2)


def column(draw, x, units, pitch, strap_top, width=None):
    """units hanging from y = 0 with their left edges at x; return the column's box"""
    width = width or max(unit[0] for unit in units)
    y_low = 0.0
    for index, (w, l) in enumerate(units):
        y_low = -index * pitch - l
        mim(draw, x + (width - w) / 2, y_low, w, l)
    center = snap(x + width / 2)
    draw.box("m4", center - MIM_STRAP / 2, y_low + 0.1, center + MIM_STRAP / 2, strap_top)
    return (x, y_low, x + width)


def sheet(draw, columns):
    x1 = min(item[0] for item in columns) - 0.14
    x2 = max(item[2] for item in columns) + 0.14
    y1 = min(item[1] for item in columns) - 0.14
    draw.box("m3", x1, y1, x2, 0.14)
    return x1, y1, x2


def place(parent, cell, x, y, mirror=False, flip=False):
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
            (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror, flip)]
    parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(code, db.DVector(x, y))))


def block_straps(draw, straps, x, y, up, down):
    """extend a row block's port straps: up to the y given for each net, down as drops at the block bottom"""
    drops = []
    for net, sx in straps:
        gx = x + sx
        if net in up:
            top, via = up[net]
            draw.box("m3", gx - STRAP / 2, y, gx + STRAP / 2, top + (0.2 if via else 0.0))
            if via:
                draw.via3(gx, top)
        elif net in down:
            drops.append((down[net], gx, y + 0.3))
    return drops


def node_bank(layout, name, switches):
    """one node and side: slot, base and five binary groups, each group's switch under its plate"""
    spec = BANKS[name]
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    strap_top = 3.0
    risers = []
    drops = []
    boxes = []

    # slot and base on the left
    x = 0.0
    if spec["slot"]:
        slot = column(draw, x, [spec["slot"]], UNIT_PITCH, strap_top)
        boxes.append(slot)
        if spec["slot_net"] != "vss":
            x1, y1, x2 = sheet(draw, [slot])
            risers.append((spec["slot_net"], [x1 + 0.35 + 0.2 * i for i in range(int((x2 - x1 - 0.7) / 0.2) + 1)], 0.14, False))
    x += SLOT_PITCH
    base = spec["base"]
    half = (len(base) + 1) // 2
    base_columns = [column(draw, x, base[:half], UNIT_PITCH, strap_top, spec["unit"][0] if len(set(base)) == 1 else None),
                    column(draw, x + COLUMN_PITCH, base[half:], UNIT_PITCH, strap_top)]
    boxes += base_columns
    if spec["slot"] and spec["slot_net"] == "vss":
        base_columns.insert(0, slot)
    x1, y1, x2 = sheet(draw, base_columns)
    risers.append(("vss", [x1 + 0.35 + 0.2 * i for i in range(int((x2 - x1 - 0.7) / 0.2) + 1)], 0.14, False))
    drops.append(("vss", x1 + 0.35, y1 + 0.2))
    x += 2 * COLUMN_PITCH

    # groups, each on its own plate, cells at one height under the lowest plate
    y_cells = -(BANK_ROWS - 1) * UNIT_PITCH - max(item["unit"][1] for item in BANKS.values()) - 2.0
    right = x
    for group in range(BANK_GROUPS):
        units = 6 * 2 ** group
        cell_switch, straps = switches[2 ** group]
        box = cell_switch.dbbox()
        plate_x = dict(straps)["plate"]
        x = max(x, right + 1.0 - (box.left - plate_x) - 0.6)
        columns = []
        for first in range(0, units, BANK_ROWS):
            columns.append(column(draw, x + len(columns) * COLUMN_PITCH, [spec["unit"]] * min(BANK_ROWS, units - first),
                                  UNIT_PITCH, strap_top, spec["unit"][0]))
        boxes += columns
        x1, y1, x2 = sheet(draw, columns)
        origin = snap(x + 0.6 - plate_x)
        oy = snap(y_cells - box.top)
        place(cell, cell_switch, origin, oy)
        drops += block_straps(draw, straps, origin, oy, {"plate": (y1 + 1.0, False)}, {"gate": f"b{group}", "vss": "vss"})
        right = origin + box.right
        x = max(x2 + 0.14 + (COLUMN_PITCH - spec["unit"][0]), right + 1.0)

    # top plates to one comb
    left = min(item[0] for item in boxes)
    end = max(item[2] for item in boxes)
    draw.box("m4", left, strap_top - 1.0, end, strap_top)
    risers.append(("node", [left + 10.0 + 0.2 * i for i in range(int((end - left - 20.0) / 0.2))], strap_top - 0.5, True))
    return cell, max(end, right) + 0.5, risers, drops


def ck_bank(layout, groups):
    """coupling bank of one side between a (x1) and b (x2)"""
    cell = layout.create_cell("ckbank")
    draw = Drawing(layout, cell)
    a_comb = 3.5
    b_comb = 6.5
    columns_a = []
    columns_b = []
    risers = []
    drops = []
    y_lines = -(2 ** (BANK_GROUPS - 1) - 1) * CK_UNIT_PITCH - CK_UNIT - 2.0
    a_line = y_lines
    b_line = y_lines - 5.0

    def ck_column(x, count, top, unit=CK_UNIT):
        box = column(draw, x, [(unit, unit)] * count, CK_UNIT_PITCH, a_comb if top == "a" else 1.9)
        if top == "a":
            columns_a.append(box)
        else:
            # the jumper is kept 1.34 um off the capm, as met3 of another net must be
            center = snap(x + unit / 2)
            draw.via3(center, 1.7)
            draw.box("m3", center - STRAP / 2, 1.5, center + STRAP / 2, b_comb - 0.3)
            draw.via3(center, b_comb - 0.5)
            columns_b.append(box)
        return box

    # base: forward units on a b plate, reverse units on an a plate, each plate tied to its comb and line
    # The smaller base units keep the right edge of a full unit, so the reverse jumper stays clear of the stub.
    inset = CK_UNIT - CK_BASE_UNIT
    forward = ck_column(inset, CK_BASE, "a", CK_BASE_UNIT)
    reverse = ck_column(CK_COLUMN_PITCH + inset, CK_BASE, "b", CK_BASE_UNIT)
    for box, net, comb, line in ((forward, "b", b_comb, b_line), (reverse, "a", a_comb, a_line)):
        x1, y1, x2 = sheet(draw, [(box[0] - inset, box[1], box[2])])
        stub = x1 + 0.35
        draw.box("m3", stub - STRAP / 2, 0.0, stub + STRAP / 2, comb - 0.3)
        draw.via3(stub, comb - 0.5)
        draw.box("m3", stub - STRAP / 2, line - 0.2, stub + STRAP / 2, y1 + 0.5)
        draw.via3(stub, line)
    risers.append(("a", [snap(forward[0] - inset + CK_UNIT / 2) + 0.2 * i for i in range(-3, 4)], a_comb - 0.5, True))

    # groups, reverse column left of forward, cells under them
    x = 2 * CK_COLUMN_PITCH + 0.5
    right = x
    y_cells = b_line - 2.0
    for group in range(BANK_GROUPS):
        steps = 2 ** group
        cell_group, straps = groups[steps]
        box = cell_group.dbbox()
        offsets = dict(straps)
        x = max(x, right + 1.0 - (box.left - offsets["fwd"]) - CK_COLUMN_PITCH - 0.6)
        reverse = ck_column(x, steps, "b")
        forward = ck_column(x + CK_COLUMN_PITCH, steps, "a")
        rev_sheet = sheet(draw, [reverse])
        fwd_sheet = sheet(draw, [forward])
        origin = snap(forward[0] + 0.6 - offsets["fwd"])
        if not rev_sheet[0] + 0.35 < origin + offsets["rev"] < rev_sheet[2] - 0.35:
            raise ValueError("reverse strap off its plate")
        oy = snap(y_cells - box.top)
        place(cell, cell_group, origin, oy)
        up = {"fwd": (fwd_sheet[1] + 1.0, False), "rev": (rev_sheet[1] + 1.0, False), "a": (a_line, True), "b": (b_line, True)}
        drops += block_straps(draw, straps, origin, oy, up, {"bit": f"b{group}", "vss": "vss", "vdd": "vdd"})
        right = origin + box.right
        x = max(forward[2] + (CK_COLUMN_PITCH - CK_UNIT), right + 1.0)

    # combs and the bottom lines
    # a rises at the combs' left end and b at their right end, so the x1 and x2 buses each cross
    # about one bank rather than x2's crossing both
    end = max(item[2] for item in columns_a + columns_b)
    risers.append(("b", [snap(end + 0.2) - 0.2 * i for i in range(10)], b_comb - 0.5, True))
    draw.box("m4", -0.5, a_comb - 1.0, end + 0.5, a_comb)
    draw.box("m4", -0.5, b_comb - 1.0, end + 0.5, b_comb)
    for line in (a_line, b_line):
        draw.box("m4", -0.5, line - NARROW / 2, max(end, right) + 0.5, line + NARROW / 2)
    return cell, max(end, right) + 1.0, risers, drops


def core_lvt(layout):
    top = layout.create_cell("core_lvt")
    draw = Drawing(layout, top)
    unit, unit_straps = integrator(layout)
    gm, gm_straps = gm_in(layout)
    follower, follower_straps = core.buffer(layout)
    code, code_straps = codebit(layout)
    switches = {2 ** group: switch(layout, 2 ** group) for group in range(BANK_GROUPS)}
    groups = {2 ** group: ckgroup(layout, 2 ** group) for group in range(BANK_GROUPS)}
    banks = {name: node_bank(layout, name, switches) for name in BANKS}
    ck = ck_bank(layout, groups)
    load, load_straps = wire_load(layout)
    main_buffer = {"inp": "x2p", "inn": "x2n", "outp": "outp", "outn": "outn", "bias": "vctl", "vdd": "vdd", "vss": "vss"}
    twin = dict(main_buffer, inp="hpp", inn="hpn", outp=None, outn=None)

    # bank line: the replica right of the axis, resonator 2 its mirror image, the coupling banks, and
    # resonator 1 a translated copy of the replica
    axis = 0.0
    replica = [("code", "rb"), ("bank_yr", "yn"), ("bank_yr", "yp"), ("bank_hp", "hpn"), ("bank_hp", "hpp")]
    copies = {"r2": {"bank_yr": "bank_y2", "bank_hp": "bank_x2", "yn": "y2n", "yp": "y2p", "hpn": "x2n", "hpp": "x2p", "rb": "r2"},
              "r1": {"bank_yr": "bank_y1", "bank_hp": "bank_x1", "yn": "y1n", "yp": "y1p", "hpn": "x1n", "hpp": "x1p", "rb": "r1"}}
    code_pitch = code.dbbox().width() + 1.0
    widths = {"code": BANK_GROUPS * code_pitch + 1.0, "ck": ck[1]}
    widths.update({name: bank[1] for name, bank in banks.items()})
    placements = []
    cursor = axis + 3.0
    for kind, net in replica:
        placements.append((kind, net, "rb", cursor, widths[kind], True))
        cursor += widths[kind] + BANK_GAP
    replica_end = cursor - BANK_GAP
    for kind, net, region, left, width, mirrored in list(placements):
        placements.append((copies["r2"].get(kind, kind), copies["r2"][net], "r2", 2 * axis - left - width, width, False))
    cursor = 2 * axis - replica_end - BANK_GAP
    for net in ("n", "p"):
        cursor -= widths["ck"]
        placements.append(("ck", net, "ck", cursor, widths["ck"], False))
        cursor -= BANK_GAP
    shift = snap(cursor - replica_end)
    for kind, net, region, left, width, mirrored in placements[:len(replica)]:
        placements.append((copies["r1"].get(kind, kind), copies["r1"][net], "r1", left + shift, width, True))
    canonical = {"rb": lambda gx: gx, "r2": lambda gx: 2 * axis - gx, "r1": lambda gx: gx - shift, "ck": None}

    # block line over the banks, placed the same way
    y_line = len(TOP_BUSES) * BUS_PITCH + 2.0
    blocks = [(follower, follower_straps, twin, "rb", False),
              (unit, unit_straps, integrator_ports("hpp", "hpn", "yp", "yn", "vcm", "vcm"), "rb", False),
              (unit, unit_straps, integrator_ports("yn", "yp", "hpp", "hpn", "hpp", "hpn"), "rb", False)]
    x = axis + 5.0
    placed_blocks = []
    for cell, straps, nets, region, _ in blocks:
        placed_blocks.append((cell, straps, nets, region, x, True))
        x += cell.dbbox().width() + 4.0
    resonator2 = [main_buffer, integrator_ports("x2p", "x2n", "y2p", "y2n", "vcm", "vcm"),
                  integrator_ports("y2n", "y2p", "x2p", "x2n", "x2p", "x2n")]
    resonator1 = [None, integrator_ports("x1p", "x1n", "y1p", "y1n", "vcm", "vcm"),
                  integrator_ports("y1n", "y1p", "x1p", "x1n", "x1p", "x1n")]
    for (cell, straps, _, _, left, _), nets2, nets1 in zip(list(placed_blocks), resonator2, resonator1):
        width = cell.dbbox().width()
        placed_blocks.append((cell, straps, nets2, "r2", 2 * axis - left - width, False))
        if nets1:
            placed_blocks.append((cell, straps, nets1, "r1", left + shift, True))
    gm_right = min(left for _, _, _, region, left, _ in placed_blocks if region == "r1") - 4.0
    placed_blocks.append((gm, gm_straps, {net: net for net, _ in gm_straps}, "r1", gm_right - gm.dbbox().width(), True))
    load_left = max(left + cell.dbbox().width() for cell, _, _, region, left, _ in placed_blocks if region == "rb") + 3.0
    placed_blocks.append((load, load_straps, {"p": "hpp", "n": "hpn", "vss": "vss"}, "rb", load_left, False))
    drops = []
    block_spans = []
    for cell, straps, nets, region, left, mirrored in placed_blocks:
        box = cell.dbbox()
        if mirrored:
            origin = snap(left + box.right)
            place(top, cell, origin, y_line, mirror=True)
            placed = [(net, origin - sx) for net, sx in straps]
        else:
            origin = snap(left - box.left)
            place(top, cell, origin, y_line)
            placed = [(net, origin + sx) for net, sx in straps]
        for low, high in block_spans:
            if left < high + 2.0 and left + box.width() > low - 2.0:
                raise ValueError("blocks overlap")
        block_spans.append((left, left + box.width()))
        for port, sx in placed:
            if nets[port]:
                drops.append((nets[port], sx, y_line + 0.3, region))

    # risers go up between the blocks' straps; each copy keeps clear of every copy's straps, so the
    # replica and its copies pick the same places
    clear = [canonical[region](sx) for _, sx, _, region in drops]
    real = [sx for _, sx, _, _ in drops]
    drops = [drop[:3] for drop in drops]
    risers = []
    coupling_risers = []
    bottom_drops = []
    code_origins = []
    for kind, net, region, left, width, mirrored in placements:
        if kind == "code":
            code_origins.append((region, left, width, mirrored))
            continue
        if kind == "ck":
            cell, _, cell_risers, cell_drops = ck
            nets = {"a": "x1" + net, "b": "x2" + net}
            code_region = "r1"
        else:
            cell, _, cell_risers, cell_drops = banks[kind]
            nets = {"node": net, "ref": "ref" + net[-1]}
            code_region = region
        nets.update({f"b{bit}": f"{code_region}b{bit}" for bit in range(BANK_GROUPS)})
        nets.update({"vss": "vss", "vdd": "vdd"})
        origin = snap(left + width if mirrored else left)
        place(top, cell, origin, CAP_TOP, mirror=mirrored)
        globalx = (lambda lx: origin - lx) if mirrored else (lambda lx: origin + lx)
        for riser_net, options, ry, via in cell_risers:
            for lx in options:
                gx = globalx(lx)
                fold = canonical[region]
                if all(abs(gx - other) > 1.1 for other in real) and \
                        (fold is None or all(abs(fold(gx) - other) > 1.1 for other in clear)):
                    break
            else:
                raise ValueError("no clear riser for " + nets[riser_net])
            real.append(gx)
            risers.append((nets[riser_net], gx, CAP_TOP + ry, via))
            if kind == "ck":
                coupling_risers.append((nets[riser_net], gx))
        for drop_net, lx, ly in cell_drops:
            bottom_drops.append((nets[drop_net], globalx(lx), CAP_TOP + ly))

    # bottom buses under the lowest cell, code buffers below them with their straps up
    y_low = min(inst.dbbox().bottom for inst in top.each_inst() if inst.dbbox().top < 0)
    bottom_track = {}
    for index, net in enumerate(BOTTOM_BUSES):
        bottom_track[net] = y_low - 2.0 - index * BUS_PITCH
    y_code = y_low - 2.0 - len(BOTTOM_BUSES) * BUS_PITCH - 0.5
    code_box = code.dbbox()
    for region, left, width, mirrored in code_origins:
        # the straps face the banks; resonator 2's bits are the mirror image of the replica's
        for bit in range(BANK_GROUPS):
            if mirrored:
                origin = snap(left + 1.0 + bit * code_pitch - code_box.left)
                place(top, code, origin, y_code, flip=True)
                gx = lambda sx: origin + sx
            else:
                origin = snap(left + width - 1.0 - bit * code_pitch + code_box.left)
                place(top, code, origin, y_code, mirror=True, flip=True)
                gx = lambda sx: origin - sx
            nets = {"in": f"b{bit}", "out": f"{region}b{bit}", "vdd": "vdd", "vss": "vss"}
            for port, sx in code_straps:
                bottom_drops.append((nets[port], gx(sx), y_code - 0.3))

    # top buses and their vias
    track = {}
    shields = []
    for index, nets in enumerate(TOP_BUSES):
        for net in nets:
            if net in track:
                shields.append((net, y_line - 2.0 - index * BUS_PITCH))
            else:
                track[net] = y_line - 2.0 - index * BUS_PITCH
    reach = {}
    for net, sx, sy in drops:
        by = track[net]
        draw.box("m3", sx - STRAP / 2, by - 0.2, sx + STRAP / 2, sy + 0.2)
        draw.via3(sx, by)
        low, high = reach.get(net, (sx, sx))
        reach[net] = (min(low, sx), max(high, sx))
    for net, sx, sy, via in risers:
        by = track[net]
        draw.box("m3", sx - STRAP / 2, sy - 0.2, sx + STRAP / 2, by + 0.2)
        draw.via3(sx, by)
        if via:
            draw.via3(sx, sy)
        if (net, sx) in coupling_risers:
            continue
        low, high = reach.get(net, (sx, sx))
        reach[net] = (min(low, sx), max(high, sx))

    # supplies of the two bus stacks tied at the left edge
    edge = min([left for _, _, _, left, _, _ in placements] + [sx for _, sx, _ in drops] + [0.0]) - 6.0
    edges = {"vdd": edge, "vss": edge - 1.5}
    for net, ex in edges.items():
        draw.box("m3", ex - STRAP / 2, bottom_track[net] - 0.2, ex + STRAP / 2, track[net] + 0.2)
        draw.via3(ex, track[net])
        draw.via3(ex, bottom_track[net])
        risers.append((net, ex, bottom_track[net], False))
        reach[net] = (min(reach[net][0], ex), reach[net][1])

    core.bus_tracks(draw, reach, track, shields, risers, PINS)

    # x buses beyond their resonator's own span reach the coupling banks as narrow lines, the same
    # length for p and n
    for node in ("x1", "x2"):
        points = [sx for net, sx in coupling_risers if net[:2] == node]
        low, high = reach[node + "p"]
        start, stop = (high, max(points)) if max(points) > high else (low, min(points))
        for net in (node + "p", node + "n"):
            draw.box("m4", min(start, stop), track[net] - NARROW / 2, max(start, stop), track[net] + NARROW / 2)

    # bottom buses: code lines within their region, supplies and the code inputs along the whole core
    bottom_reach = {}
    for net, sx, sy in bottom_drops:
        key = "code" + net[-1] if net[:2] in ("r1", "r2", "rb") else net
        by = bottom_track[key]
        draw.box("m3", sx - STRAP / 2, min(sy, by) - 0.2, sx + STRAP / 2, max(sy, by) + 0.2)
        draw.via3(sx, by)
        low, high = bottom_reach.get(net, (sx, sx))
        bottom_reach[net] = (min(low, sx), max(high, sx))
    for net in ["vdd", "vss"] + [f"b{bit}" for bit in range(BANK_GROUPS)]:
        low, high = bottom_reach[net]
        bottom_reach[net] = (edge - 3.0, high)
    for net, (low, high) in bottom_reach.items():
        key = "code" + net[-1] if net[:2] in ("r1", "r2", "rb") else net
        by = bottom_track[key]
        draw.box("m4", low - BUS / 2, by - BUS / 2, high + BUS / 2, by + BUS / 2)
        if net.startswith("b"):
            draw.box("m4_pin", low - BUS / 2, by - BUS / 2, low + 1.5, by + BUS / 2)
            draw.label("m4_label", low + 0.5, by, net)
    return top


if __name__ == "__main__":
    core.main(*sys.argv[1:], top=core_lvt)
