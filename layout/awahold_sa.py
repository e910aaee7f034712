# ==============================================================================
# awahold_sa.py : KLayout layout of the sense amplifier and trim bank
# ==============================================================================
# klayout -zz -r layout/awahold_sa.py -rd netlist=cells/awahold_sa.spice -rd gds=build/gds/awahold_sa.gds
#
# Device sizes are read from the netlist, so a resized amplifier needs no edit
# here. The placement table names the devices of each row and how many of their
# fingers each piece takes; a device that the table does not place goes into an
# extra row of its type, so a new device is still drawn and matched.

import math
import os
import re
import sys

import pya

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Rows from the bottom. A piece is (device, share), where the share of the
# device's fingers is "all", "1/2", "1/4" (rounded up) or a finger count,
# ("tie",), or ("dummy", device), a one-finger copy of the device with every
# terminal on VSS. "|" marks the axis: the pieces after it are mirrored.

ROWS = [
    ("p", [("tie",), ("XPSI", "all")] + [("XPB%d" % bit, "all") for bit in range(6, -1, -1)] + [("tie",)]),
    ("n", [("XNSI", "all")] + [("XNB%d" % bit, "all") for bit in range(6, -1, -1)]),
    # Bank and matching load change sides from row to row, so BANK and DUMMY
    # see the same wiring. With the bank on one side BANK carried 3.9 fF
    # more, a gap of 3.6 mV (ss) to 7.1 mV (ff) between codes 0 and 128.
    ("n", [("XCB3", "all"), ("XCB2", "all"), ("XCB1", "all"), ("XCB0", "all"), "|", ("XCBD", 15)]),
    ("n", [("XCBD", 16), "|", ("XCB4", "all")]),
    ("n", [("XCB5", "1/2"), "|", ("XCBD", 16)]),
    ("n", [("XCBD", 16), "|", ("XCB5", "1/2")]),
    ("n", [("XCB6", "1/4"), "|", ("XCBD", 16)]),
    ("n", [("XCBD", 16), "|", ("XCB6", "1/4")]),
    ("n", [("XCB6", "1/4"), "|", ("XCBD", 16)]),
    ("n", [("XCBD", 16), "|", ("XCB6", "1/4")]),
    ("p", [("tie",), ("XSXD", "all"), "|", ("XSYD", "all"), ("tie",)]),
    ("p", [("tie",), ("XSXB", "all"), "|", ("XSYB", "all"), ("tie",)]),
    ("p", [("tie",), ("XPRB", "all"), "|", ("XPRD", "all"), ("tie",)]),
    ("n", [("tie",), ("XNT", "1/2"), "|", ("XNT", "1/2"), ("tie",)]),
    ("n", [("dummy", "XN1"), ("XN1", "1/4"), "|", ("XN2", "1/4"), ("dummy", "XN1")]),
    ("n", [("dummy", "XN1"), ("XN2", "1/4"), "|", ("XN1", "1/4"), ("dummy", "XN1")]),
    ("n", [("dummy", "XN1"), ("XN2", "1/4"), "|", ("XN1", "1/4"), ("dummy", "XN1")]),
    ("n", [("dummy", "XN1"), ("XN1", "1/4"), "|", ("XN2", "1/4"), ("dummy", "XN1")]),
    ("n", [("XN3", "1/2"), "|", ("XN4", "1/2")]),
    ("n", [("XN3", "1/2"), "|", ("XN4", "1/2")]),
    ("p", [("XP3", "1/2"), "|", ("XP4", "1/2")]),
    ("p", [("XPR3", "all"), ("XPR1", "all"), ("XP3", "1/2"), "|", ("XP4", "1/2"), ("XPR2", "all"),
           ("XPR4", "all")]),
]


# Metal3 trunks run over the rows near the net's own devices. The nets of a
# pair get trunks mirrored about the axis.
PAIRS = [("X", "Y"), ("OUTN", "OUTP"), ("INP", "INN"), ("BANK", "DUMMY"), ("TC7", "TC7B")]

# Nets whose trunk runs on the axis, so that both halves of a pair see the
# same coupling to it. SAE off the axis coupled 1.3 fF into INP alone, a
# kick of tens of mV on a lightly loaded input.
CENTRED = ["SAE"]

# Internal nets the benches probe, labelled as text
PROBED = ["X", "Y"]

# Nets whose trunks keep two pitches from any other trunk: the probed nodes,
# so their loads do not depend on which supply runs beside them, and the
# inputs, which a moving S or SAE beside one of them kicked by 10 to 20 mV.
QUIET = PROBED + ["INP", "INN"]

# ------------------------------------------------------------------------------
# Drawing rules, um
# ------------------------------------------------------------------------------

GRID = 0.005            # drawing grid
GAP = 0.40              # between pieces of a row
TIE = 1.00              # ntap1 and ptap1 side, ntap1 at 1 um for NBL.a
TRACK_W = 0.30          # Metal2 track
TRACK_PITCH = 0.60
TRACK_END = 0.15        # track beyond its last via, 0.05 um endcap
TRACK_MIN = 0.50        # M2.d, 0.144 um2 at 0.3 um wide
TRACK_CLEAR = 0.52      # between the last vias of two tracks on one level
TRUNK_W = 0.30          # Metal3 trunk
TRUNK_PITCH = 0.60
CHANNEL_EDGE = 0.50     # first track from the row above or below
ROW_SPACE = 0.40        # between a channel and the next channel
WELL_MARGIN = 0.40      # row NWell beyond its pieces
BAR_LOW = 0.22          # gate bar above the active area
BAR_H = 0.30
CONT = 0.16
VIA = 0.19
M1_PAD = 0.26
M1_LAND_H = 0.30
GATE_RISER = 0.20

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0),
}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def fail(message):
    # KLayout ends with status 0 on a SystemExit that carries a message
    print("awahold_sa.py: error: " + message, file=sys.stderr)
    sys.exit(1)


def read_netlist(path):
    devices = {}
    ports = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            continue
        if not words[0].upper().startswith("X") or len(words) < 7:
            fail("unparsed line: " + line)
        params = {"ng": "1"}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key.lower() not in ("w", "l", "ng") or not value:
                fail("unparsed parameter %s of %s" % (word, words[0]))
            params[key.lower()] = value
        model = words[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fail("no drawing for model " + model + " of " + words[0])
        devices[words[0]] = {
            "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "type": "n" if model.endswith("nmos") else "p",
            "w": microns(params["w"]), "l": microns(params["l"]), "ng": int(params["ng"]),
        }
    if not ports or not devices:
        fail("no subcircuit in " + path)
    return ports, devices


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text.strip())
    if not match:
        fail("unparsed size " + text)
    value = float(match.group(1))
    return value * 1e-3 if match.group(2) == "n" else (value if match.group(2) else value * 1e6)


# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------

def expand_rows(devices):
    used = {name: 0 for name in devices}
    rows = []
    for kind, pieces in ROWS:
        row = []
        mirror = False
        for piece in pieces:
            if piece == "|":
                mirror = True
                continue
            if piece[0] == "tie":
                row.append({"tie": True, "mirror": mirror})
                continue
            if piece[0] == "dummy":
                if piece[1] not in devices:
                    fail("dummy copies the unknown device " + piece[1])
                base = devices[piece[1]]
                row.append({"device": None, "w": base["w"] / base["ng"], "l": base["l"], "ng": 1,
                            "nets": ("VSS", "VSS", "VSS"), "type": kind, "mirror": mirror})
                continue
            name, share = piece
            if name not in devices:
                continue
            device = devices[name]
            if device["type"] != kind:
                fail(name + " is placed in a row of the other type")
            if isinstance(share, int):
                fingers = min(share, device["ng"] - used[name])
            else:
                parts = {"all": 1, "1/2": 2, "1/4": 4}[share]
                fingers = min(-(-device["ng"] // parts), device["ng"] - used[name])
            if fingers <= 0:
                continue
            used[name] += fingers
            row.append(make_piece(name, device, fingers, mirror))
        if any(not piece.get("tie") for piece in row):
            rows.append((kind, row))

    # devices the table left out, or fingers it did not place
    for kind in ("n", "p"):
        extra = []
        for name, device in devices.items():
            left = device["ng"] - used[name]
            if device["type"] == kind and left > 0:
                extra.append(make_piece(name, device, left, False))
                used[name] = device["ng"]
        if extra:
            rows.append((kind, extra))

    for kind, row in rows:
        row.insert(0, {"tie": True, "mirror": False})
        row.append({"tie": True, "mirror": True})
    return rows


def make_piece(name, device, fingers, mirror):
    finger_w = device["w"] / device["ng"]
    if abs(finger_w * 100 - round(finger_w * 100)) > 1e-6:
        fail(name + ": finger width %.4f um is no multiple of 10 nm" % finger_w)
    return {"device": name, "w": finger_w * fingers, "l": device["l"], "ng": fingers,
            "nets": (device["s"], device["g"], device["d"]), "type": device["type"],
            "mirror": mirror}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("awahold_sa")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cache = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(pya.DText(name, pya.DTrans(x, y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail("no PCell " + name + " in SG13_dev")
            self.cache[key] = cell
        return self.cache[key]

    def shapes_of(self, cell, layer):
        # merged, because a PCell may draw one stripe as several boxes
        number = LAYERS[layer]
        region = pya.Region()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) == number:
                region.insert(pya.Region(cell.begin_shapes_rec(index)))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]


def build_piece(drawing, piece):
    if piece.get("tie"):
        return None
    name = "nmos" if piece["type"] == "n" else "pmos"
    params = {"w": "%.3fu" % piece["w"], "l": "%.3fu" % piece["l"], "ng": piece["ng"]}
    return drawing.pcell(name, params)


def place_row(drawing, kind, row):
    # cells and their widths, then centre the row on x = 0
    for piece in row:
        if piece.get("tie"):
            tie = "ptap1" if kind == "n" else "ntap1"
            piece["cell"] = drawing.pcell(tie, {"w": "%.2fu" % TIE, "l": "%.2fu" % TIE})
            piece["active"] = pya.DBox(0, 0, TIE, TIE)
        else:
            piece["cell"] = build_piece(drawing, piece)
            boxes = drawing.shapes_of(piece["cell"], "Activ")
            active = pya.DBox()
            for box in boxes:
                active += box
            piece["active"] = active
    width = sum(piece["active"].width() for piece in row) + GAP * (len(row) - 1)
    x = -width / 2
    for piece in row:
        piece["x"] = x
        x += piece["active"].width() + GAP
    return width


def row_terminals(drawing, kind, row):
    # stripes and gate bars of every piece, y from the row's active bottom
    sd = []
    gates = []
    for piece in row:
        cell = piece["cell"]
        active = piece["active"]
        left = piece["x"]
        width = active.width()

        def to_x(local):
            offset = local - active.left
            return left + (width - offset if piece["mirror"] else offset)

        piece["height"] = active.height()
        if piece.get("tie"):
            sd.append((left + width / 2, 0.0, "VSS" if kind == "n" else "VDD"))
            continue

        source, gate, drain = piece["nets"]
        stripes = sorted((box for box in drawing.shapes_of(cell, "Metal1")
                          if box.bottom >= active.bottom - 0.05 and box.top <= active.top + 0.05),
                         key=lambda box: box.center().x)
        for number, box in enumerate(stripes):
            sd.append((to_x(box.center().x), box.bottom - active.bottom,
                       source if number % 2 == 0 else drain))
        polys = drawing.shapes_of(cell, "GatPoly")
        xs = [to_x(box.left) for box in polys] + [to_x(box.right) for box in polys]
        gates.append((min(xs), max(xs), active.height(),
                      [(to_x(box.left), to_x(box.right), box.top - active.bottom) for box in polys],
                      gate))
    return sd, gates


def insert_row(drawing, row, y):
    for piece in row:
        active = piece["active"]
        left = piece["x"]
        if piece["mirror"]:
            trans = pya.DCplxTrans(1, 180, True, left + active.width() + active.left, y - active.bottom)
        else:
            trans = pya.DCplxTrans(1, 0, False, left - active.left, y - active.bottom)
        drawing.top.insert(pya.DCellInstArray(piece["cell"].cell_index(), trans))


def draw_gate(drawing, x1, x2, active_top, polys):
    centre = (x1 + x2) / 2
    half = max((x2 - x1) / 2, BAR_H / 2)
    bar_bottom = active_top + BAR_LOW
    bar_top = bar_bottom + BAR_H
    drawing.box("GatPoly", centre - half, bar_bottom, centre + half, bar_top)
    for left, right, top in polys:
        if top < bar_bottom + 0.05:
            drawing.box("GatPoly", left, top - 0.05, right, bar_bottom + 0.05)
    drawing.box("Cont", centre - CONT / 2, bar_bottom + (BAR_H - CONT) / 2,
                centre + CONT / 2, bar_bottom + (BAR_H + CONT) / 2)
    pad_bottom = bar_bottom + (BAR_H - M1_PAD) / 2
    drawing.box("Metal1", centre - M1_PAD / 2, pad_bottom, centre + M1_PAD / 2, pad_bottom + M1_PAD)
    return centre, pad_bottom + M1_PAD / 2


def land(drawing, x, y):
    drawing.box("Metal1", x - M1_PAD / 2, y - M1_LAND_H / 2, x + M1_PAD / 2, y + M1_LAND_H / 2)
    drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def place_trunks(channels):
    # channels: list of {net: [x, ...]}, bottom up; a trunk spans the
    # channels of its net, and two trunks whose spans meet keep a pitch apart
    spans = {}
    centres = {}
    for number, channel in enumerate(channels):
        for net, xs in channel.items():
            low, high = spans.get(net, (number, number))
            spans[net] = (min(low, number), max(high, number))
            centres.setdefault(net, []).append((min(xs) + max(xs)) / 2)
    spans = {net: span for net, span in spans.items() if span[0] != span[1]}
    centres = {net: sum(centres[net]) / len(centres[net]) for net in spans}
    placed = {}

    def free(net, x):
        low, high = spans[net]
        for other, other_x in placed.items():
            other_low, other_high = spans[other]
            pitch = TRUNK_PITCH * (2 if net in QUIET or other in QUIET else 1)
            if other_low <= high and low <= other_high and abs(other_x - x) < pitch - 1e-6:
                return False
        return True

    def candidates(centre):
        centre = round(centre / 0.005) * 0.005
        yield centre
        for step in range(1, 400):
            yield centre + step * TRUNK_PITCH
            yield centre - step * TRUNK_PITCH

    for net in CENTRED:
        if net in spans:
            placed[net] = 0.0
    for first, second in PAIRS:
        if first not in spans or second not in spans:
            continue
        for x in candidates((centres[first] - centres[second]) / 2):
            if abs(2 * x) >= TRUNK_PITCH and free(first, x) and free(second, -x):
                placed[first] = x
                placed[second] = -x
                break
    for net in sorted(spans, key=lambda name: (spans[name][0] - spans[name][1], name)):
        if net in placed:
            continue
        for x in candidates(centres[net]):
            if free(net, x):
                placed[net] = x
                break
    missing = [net for net in spans if net not in placed]
    if missing:
        fail("no trunk column for " + ", ".join(missing))
    return placed


def assign_levels(channel, trunk_x, crossings):
    # Nets whose tracks do not meet share a level. The widest go first, and
    # the nets of a pair take one level together, so mirrored rows get
    # mirrored tracks. Where the tracks of a pair overlap (a net whose devices
    # lie across the axis from its trunk), they take two adjacent levels, and
    # which of them is lower alternates from one such channel to the next, so
    # two channels alike give both nets the same neighbours.
    spans = {}
    for net, xs in channel.items():
        ends = list(xs) + ([trunk_x[net]] if net in trunk_x else [])
        spans[net] = (min(ends), max(ends))
    partner = {}
    for first, second in PAIRS:
        partner[first] = second
        partner[second] = first

    def apart(one, other):
        return one[0] > other[1] + TRACK_CLEAR or one[1] < other[0] - TRACK_CLEAR

    levels = []
    level_of = {}

    def place(group):
        for number, used in enumerate(levels + [[]]):
            if all(apart(spans[member], other) for member in group for other in used):
                if number == len(levels):
                    levels.append([])
                levels[number] += [spans[member] for member in group]
                for member in group:
                    level_of[member] = number
                return

    def width(name):
        mate = partner.get(name)
        ends = [spans[name]] + ([spans[mate]] if mate in spans else [])
        return max(high - low for low, high in ends)

    for net in sorted(spans, key=lambda name: (-width(name), min(name, partner.get(name, name)), name)):
        if net in level_of:
            continue
        mate = partner.get(net)
        if mate not in spans or mate in level_of:
            place([net])
        elif apart(spans[net], spans[mate]):
            place([net, mate])
        else:
            pair = tuple(sorted((net, mate)))
            turn = crossings.get(pair, 0)
            crossings[pair] = turn + 1
            place([pair[turn % 2]])
            place([pair[1 - turn % 2]])
    return level_of, spans, len(levels)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    netlist = globals().get("netlist") or "cells/awahold_sa.spice"
    gds = globals().get("gds") or "build/gds/awahold_sa.gds"
    ports, devices = read_netlist(netlist)
    rows = expand_rows(devices)
    drawing = Drawing()

    widths = [place_row(drawing, kind, row) for kind, row in rows]
    print("row widths: " + " ".join("%.1f" % width for width in widths))

    # terminals and channels, two a row: source and drain below, gates above
    terminals = [row_terminals(drawing, kind, row) for kind, row in rows]
    channels = []
    for sd, gates in terminals:
        below = {}
        for x, _, net in sd:
            below.setdefault(net, []).append(x)
        above = {}
        for x1, x2, _, _, net in gates:
            above.setdefault(net, []).append((x1 + x2) / 2)
        channels += [below, above]
    trunk_x = place_trunks(channels)
    crossings = {}
    packed = [assign_levels(channel, trunk_x, crossings) for channel in channels]

    # rows and tracks, bottom up
    track_y = {}
    y = 0.0
    for number, ((kind, row), (sd, gates)) in enumerate(zip(rows, terminals)):
        level_below, spans_below, count_below = packed[2 * number]
        level_above, spans_above, count_above = packed[2 * number + 1]
        active_bottom = y + 2 * CHANNEL_EDGE + (count_below - 1) * TRACK_PITCH
        if kind == "p":
            active_bottom += WELL_MARGIN
        insert_row(drawing, row, active_bottom)
        row_top = active_bottom + max(piece["height"] for piece in row)

        def below_y(net):
            return active_bottom - CHANNEL_EDGE - level_below[net] * TRACK_PITCH - \
                (WELL_MARGIN if kind == "p" else 0.0)

        for x, bottom, net in sd:
            ty = below_y(net)
            drawing.box("Metal1", x - 0.08, ty, x + 0.08, active_bottom + bottom + 0.05)
            land(drawing, x, ty)

        gate_base = row_top + BAR_LOW + BAR_H + CHANNEL_EDGE
        for x1, x2, height, polys, net in gates:
            placed_polys = [(left, right, active_bottom + top) for left, right, top in polys]
            x, pad_y = draw_gate(drawing, x1, x2, active_bottom + height, placed_polys)
            ty = gate_base + level_above[net] * TRACK_PITCH
            drawing.box("Metal1", x - GATE_RISER / 2, pad_y, x + GATE_RISER / 2, ty)
            land(drawing, x, ty)

        for net, (x1, x2) in spans_below.items():
            track_y.setdefault(net, []).append((below_y(net), x1, x2))
        for net, (x1, x2) in spans_above.items():
            track_y.setdefault(net, []).append((gate_base + level_above[net] * TRACK_PITCH, x1, x2))

        if kind == "p":
            group = []
            for piece in row + [{"tie": True}]:
                if not piece.get("tie"):
                    group.append(piece)
                    continue
                if group:
                    drawing.box("pSD", group[0]["x"] - 0.18, active_bottom - 0.30,
                                group[-1]["x"] + group[-1]["active"].width() + 0.18,
                                active_bottom + max(member["height"] for member in group) + 0.30)
                group = []
            left = min(piece["x"] for piece in row) - WELL_MARGIN - 0.3
            right = max(piece["x"] + piece["active"].width() for piece in row) + WELL_MARGIN + 0.3
            drawing.box("NWell", left, active_bottom - WELL_MARGIN - 0.3,
                        right, row_top + WELL_MARGIN + 0.3)
        y = gate_base + (count_above - 1) * TRACK_PITCH + ROW_SPACE

    # Metal2 tracks, Metal3 trunks
    for net, tracks in track_y.items():
        xt = trunk_x.get(net)
        for ty, x1, x2 in tracks:
            short = math.ceil(max(0.0, TRACK_MIN - (x2 - x1 + 2 * TRACK_END)) / 2 / GRID - 1e-6) * GRID
            drawing.box("Metal2", x1 - TRACK_END - short, ty - TRACK_W / 2,
                        x2 + TRACK_END + short, ty + TRACK_W / 2)
            if xt is not None:
                drawing.box("Via2", xt - VIA / 2, ty - VIA / 2, xt + VIA / 2, ty + VIA / 2)
        if xt is not None:
            ys = sorted(track[0] for track in tracks)
            drawing.box("Metal3", xt - TRUNK_W / 2, ys[0] - TRACK_END, xt + TRUNK_W / 2, ys[-1] + TRACK_END)

    # labels at the left end of the lowest track of each net
    for net in list(ports) + PROBED:
        if net not in track_y:
            fail("net " + net + " is not drawn")
        ty, x1, _ = min(track_y[net])
        x = x1 - TRACK_END + 0.15
        if net in ports:
            drawing.box("Metal2.pin", x - 0.15, ty - TRACK_W / 2, x + 0.15, ty + TRACK_W / 2)
            drawing.text("Metal2.pin", net, x, ty)
        drawing.text("Metal2.text", net, x, ty)

    drawing.top.flatten(-1, True)
    drawing.layout.cleanup()
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    drawing.layout.write(gds)
    box = drawing.top.dbbox()
    print("awahold_sa: %.2f x %.2f um, %.1f um2, %d devices" %
          (box.width(), box.height(), box.width() * box.height(), len(devices)))


main()
