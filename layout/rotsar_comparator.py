import pya

OUTPUT = globals().get("output", "build/gds/rotsar_comparator.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("rotsar_comparator")


def um(value):
    return int(round(value * 1000))


def snap(value, grid=10):
    return int(round(value / grid)) * grid


def layer(number, datatype=0):
    return layout.layer(number, datatype)


ACTIV, GATPOLY, NWELL = layer(1), layer(5), layer(31)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = layer(8), layer(10), layer(30), layer(50), layer(67), layer(126)
METAL3_PIN, METAL3_TEXT = layer(30, 2), layer(30, 25)

TRACK_PITCH = 0.5
TRUNK_PITCH = 0.6
ZONE_GAP = 0.8
WELL_GAP = 4.0  # zone gap where a guard ring side runs
RING = 0.6
GAP = 0.8
cells = {}


# DRAWING

def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


def rect(layer_index, x1, y1, x2, y2):
    top.shapes(layer_index).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(layer_index, x, y, half=200):
    rect(layer_index, x - half, y - half, x + half, y + half)


def via(x, y, bottom, upper):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1), x, y)


def boxes(cell, layer_index):
    found = {(b.left, b.bottom, b.right, b.top)
             for b in (item.shape().bbox().transformed(item.trans()) for item in cell.begin_shapes_rec(layer_index))}
    return sorted(found)


def tap_cell(kind, width, length):
    return pcell(kind, w=f"{width / 1000:g}u", l=f"{length / 1000:g}u")


# DEVICES

class Device:
    def __init__(self, kind, w, l, stripes, gate, ng=1):
        self.stripes, self.gate = stripes, gate
        self.cell = pcell(kind, w=w, l=l, ng=ng)
        active = self.cell.bbox_per_layer(ACTIV)
        self.width, self.height = active.width(), active.top
        self.metal = boxes(self.cell, METAL1)
        self.poly = boxes(self.cell, GATPOLY)
        assert len(self.metal) == ng + 1 == len(stripes), (kind, w, l, ng)


class Tap:
    # Its Metal1 is tied into the channel below every few um.
    def __init__(self, kind, width, length, net, every=4.0):
        self.gate = None
        self.cell = tap_cell(kind, um(width), um(length))
        active = self.cell.bbox_per_layer(ACTIV)
        self.width, self.height = active.width(), active.top
        metal = self.cell.bbox_per_layer(METAL1)
        count = max(1, int(um(width) // um(every)))
        centres = [snap(metal.left + metal.width() * (k + 0.5) / count) for k in range(count)]
        self.metal = [(x - 80, metal.bottom, x + 80, metal.top) for x in centres]
        self.stripes = [net] * count
        self.poly = []


class Row:
    # Tracks follow the order in which the row meets its nets, unless drains or gates give another one.
    def __init__(self, items, well=False, gap=GAP, drains=None, gates=None, mirrored=False):
        self.items, self.well, self.gap, self.mirrored = items, well, gap, mirrored
        self.width = sum(item.width for item in items) + um(gap) * (len(items) - 1)
        self.height = max(item.height for item in items)
        self.gates = ordered(gates, [item.gate for item in items if item.gate])
        self.drains = ordered(drains, [label(net) for item in items for net in item.stripes])


def unique(nets):
    return list(dict.fromkeys(nets))


# A net named "kind@place" joins devices next to each other in one row. All nets of a kind share one track
# in the row's channel, each net a short Metal2 piece of its own.
def label(net):
    return net.split("@")[0] + "@" if "@" in net else net


def ordered(order, nets):
    if order is None:
        return unique(nets)
    assert sorted(net for net in order if "+" not in net) == sorted(unique(nets)), (order, unique(nets))
    return list(order)


# A track named "net+shield" is one more track of net, drawn across the row and tied to net's trunks, so
# that the nets on either side of it see the same neighbour.
def base(net):
    return net.split("+")[0]


# WIRING
# Channel k lies below row k. Its lower zone holds one Metal2 track for each gate net of row k - 1, its
# upper zone one for each source or drain net of row k, and straight Metal1 stubs reach them. A net
# that meets more than one channel runs on a Metal3 column of its own: a trunk beside the rows for the
# ports, the supplies and slow nets, or a local column among the devices where capacitance counts.

def build(rows, axis, trunk_pairs, local, ports, pairs=()):
    channels = []
    for k in range(len(rows) + 1):
        lower = rows[k - 1].gates if k > 0 else []
        upper = rows[k].drains if k < len(rows) else []
        well_edge = k == 0 or k == len(rows) or rows[k - 1].well != rows[k].well
        channels.append([lower, upper, well_edge, None])

    tracks, row_y, y = {}, [], um(1.5)
    for k, channel in enumerate(channels):
        lower, upper, well_edge, _ = channel
        y += um(1.0) if k > 0 else 0
        for net in lower:
            tracks[net, k, "gate"] = y
            y += um(TRACK_PITCH)
        channel[3] = y
        y += um(WELL_GAP if well_edge else ZONE_GAP)
        for net in upper:
            tracks[net, k, "drain"] = y
            y += um(TRACK_PITCH)
        if k < len(rows):
            y += um(0.8)
            row_y.append(y)
            y += rows[k].height
    height = y + um(1.0)

    # DEVICES AND STUBS
    # A mirrored row runs every stub through the whole depth of its zone and contacts each gate on the
    # finger nearest the axis. Each track of a pair is then crossed by the mirror image of its partner's
    # stubs, where a stub that stopped at its own track crossed only the tracks nearer the row.
    reach = {}
    for k, row in enumerate(rows):
        x = snap(axis - row.width // 2)
        for item in row.items:
            place(item.cell, x, row_y[k])
            for (left, bottom, right, _), net in zip(item.metal, item.stripes):
                centre = x + (left + right) // 2
                track = tracks[label(net), k, "drain"]
                end = tracks[row.drains[0], k, "drain"] if row.mirrored else track
                rect(METAL1, centre - 80, end - 100, centre + 80, row_y[k] + bottom + 100)
                via(centre, track, "Metal1", "Metal2")
                reach.setdefault((net, k, "drain"), []).append(centre)
            if item.gate:
                edge = row_y[k] + item.height
                rect(GATPOLY, x + item.poly[0][0], edge + 100, x + item.poly[-1][2], edge + 500)
                finger = item.poly[0]
                if row.mirrored:
                    finger = min(item.poly, key=lambda poly: abs(x + (poly[0] + poly[2]) // 2 - axis))
                centre = x + (finger[0] + finger[2]) // 2
                via(centre, edge + 350, "GatPoly", "Metal1")
                track = tracks[item.gate, k + 1, "gate"]
                end = tracks[row.gates[-1], k + 1, "gate"] if row.mirrored else track
                rect(METAL1, centre - 80, edge + 300, centre + 80, end + 100)
                via(centre, track, "Metal1", "Metal2")
                reach.setdefault((item.gate, k + 1, "gate"), []).append(centre)
            x = snap(x + item.width + um(row.gap))
        for net in row.drains:
            if "+" in net:
                reach[net, k, "drain"] = [snap(axis - row.width // 2), snap(axis + row.width // 2)]
    left_edge = min(snap(axis - row.width // 2) for row in rows)
    right_edge = max(snap(axis + row.width // 2) for row in rows)

    # TRUNKS
    levels = {}
    for (net, _, _), y in tracks.items():
        levels.setdefault(base(net), []).append(y)
    trunks = {net: [um(x)] for net, x in local.items()}
    for index, pair in enumerate(trunk_pairs):
        offset = um(2.5) + (index + 1) * um(TRUNK_PITCH)
        for net, x in zip(pair, (left_edge - offset, right_edge + offset)):
            if net and (net in ports or len(levels[net]) > 1):
                trunks.setdefault(net, []).append(x)
    for net, found in levels.items():
        assert net in trunks or len(found) == 1 or net.endswith("@"), f"{net} needs a trunk"
    for key, xs in reach.items():
        net, track = base(key[0]), tracks[label(key[0]), key[1], key[2]]
        ends = xs + trunks.get(net, [])
        spare = snap(max(0, um(0.8) - (max(ends) - min(ends) + 290)) // 2 + 5)  # Metal2 area
        rect(METAL2, min(ends) - 145 - spare, track - 100, max(ends) + 145 + spare, track + 100)
        for x in trunks.get(net, []):
            via(x, track, "Metal2", "Metal3")
    # The columns of a mirrored pair span the same height.
    spans = dict(levels)
    for first, second in pairs:
        spans[first] = spans[second] = levels[first] + levels[second]
    for net, xs in trunks.items():
        low, high = min(spans[net]) - 300, max(spans[net]) + 300
        if net in ports:
            high = height
            top.shapes(METAL3_PIN).insert(pya.Box(xs[0] - 145, high - 500, xs[0] + 145, high))
            top.shapes(METAL3_TEXT).insert(pya.Text(net, pya.Trans(xs[0], high - 250)))
        for x in xs:
            rect(METAL3, x - 145, low, x + 145, high)
    return levels, channels, trunks, row_y, (left_edge, right_edge)


# GUARD RINGS

def ring(kind, left, bottom, right, upper):
    width = um(RING)
    place(tap_cell(kind, right - left + width, width), left, bottom)
    place(tap_cell(kind, right - left + width, width), left, upper)
    place(tap_cell(kind, width, upper - bottom - width), left, bottom + width)
    place(tap_cell(kind, width, upper - bottom - width), right, bottom + width)


def well_ring(channels, tracks, edges, first, last, net):
    # NWell over rows first to last, inside an ntap1 ring whose lower and upper sides run in the zone gaps
    # of the channels below and above them. Its side rails meet every track of net that crosses them.
    bottom = channels[first][3] + um(1.2)
    upper = channels[last + 1][3] + um(1.2)
    left, right = edges[0] - um(2.0), edges[1] + um(2.0)
    width = um(RING)
    rect(NWELL, left - um(1.0), bottom - um(1.0), right + width + um(1.0), upper + width + um(1.0))
    ring("ntap1", left, bottom, right, upper)
    for y in tracks[net]:
        if bottom + width < y < upper:
            for x in (left + width // 2, right + width // 2):
                via(x, y, "Metal1", "Metal2")


def outer_ring(trunks, net, margin=1.5):
    # ptap1 ring around everything drawn. Each trunk of net runs the full height and meets its lower and
    # upper sides.
    box = top.bbox()
    width = um(RING)
    left, bottom = box.left - um(margin) - width, box.bottom - um(margin) - width
    right, upper = box.right + um(margin), box.top + um(margin)
    ring("ptap1", left, bottom, right, upper)
    for x in trunks[net]:
        for y in (bottom + width // 2, upper + width // 2):
            via(x, y, "Metal1", "Metal2")
            via(x, y, "Metal2", "Metal3")
            pad(METAL2, x, y)
        rect(METAL3, x - 145, bottom + width // 2 - 100, x + 145, upper + width // 2 + 100)


# CAPACITORS
# The cap_cmim plates sit over the devices in two bands. Each band's bottom plates touch a Metal5 bus that
# runs to both ground trunks, and each top plate reaches a stack on the local column of its net.

def ground_bus(y, grounds):
    rect(METAL5, grounds[0], y - um(2.0), grounds[1], y - um(0.4))
    for x in grounds:
        via(x, y - um(1.2), "Metal3", "Metal5")
        pad(METAL4, x, y - um(1.2))


def capacitor(plate, size, y, levels, left=True):
    x = plate - um(2.2 + size) if left else plate + um(2.2)
    cell = pcell("cmim", w=f"{size:g}u", l=f"{size:g}u")
    place(cell, x, y)
    middle = y + um(size / 2)
    rect(METAL3, plate - 145, min([middle, *levels]), plate + 145, max([middle, *levels]))
    via(plate, middle, "Metal3", "TopMetal1")
    pad(METAL4, plate, middle)
    pad(METAL5, plate, middle)
    # The strap overlaps the top plate's own TopMetal1, whose inset from the plate edge depends on the size.
    top_plate = cell.bbox_per_layer(TOPMETAL1)
    edge = x + (top_plate.right if left else top_plate.left)
    rect(TOPMETAL1, edge + (-300 if left else 300), middle - um(1.0), plate + (um(1.0) if left else -um(1.0)),
         middle + um(1.0))


# COMPARATOR

def pmos(stripes, gate, w, l, ng=1):
    return Device("pmos", w, l, stripes, gate, ng)


def nmos(stripes, gate, w, l, ng=1):
    return Device("nmos", w, l, stripes, gate, ng)


def p_switch(drain, gate, w="0.3u", source="avdd", l="0.13u"):
    return pmos([source, drain], gate, w, l)


def n_switch(drain, gate, w="0.15u", source="avss", l="0.13u"):
    return nmos([source, drain], gate, w, l)


def flipped(stripes, flip):
    return stripes[::-1] if flip else stripes


# TRIM SEGMENTS
# Eight rows, as cells/rotsar_trimdac.spice: each a segment of eight unit fingers with its enable switch and
# steering pair, or the small groups 2, 1 and 0 and the half unit side by side, each with its own switches.
# The rows of groups 5 and 4 sit symmetrically about the middle of the array, so both groups have their
# centroid there, and group 3 and the small groups take the two middle rows. Odd rows are mirrored, so the
# switches sit at alternate ends.
TRIM_ROWS = 8
TRIM_ORDER = [[("5a", "trim5", 8)], [("4a", "trim4", 8)], [("5b", "trim5", 8)], [("3", "trim3", 8)],
              [("2", "trim2", 4), ("1", "trim1", 2), ("0", "trim0", 1), ("_half", "half", 1)],
              [("5c", "trim5", 8)], [("4b", "trim4", 8)], [("5d", "trim5", 8)]]
assert len(TRIM_ORDER) == TRIM_ROWS


def segment(name, bit, count, mirror):
    source, steer = f"source@{name}", f"steer@{name}"
    items = [
        pmos(flipped(["avdd", source] * (count // 2) + ["avdd"] if count > 1 else ["avdd", source], mirror),
             "vbp", f"{count * 0.4:g}u", "4u", count),
        pmos(flipped([source, steer], mirror), "trim_en_b", "0.4u", "0.13u"),
        pmos(flipped([steer, "outp"], mirror), f"{bit}_b", "0.4u", "0.13u"),
    ]
    # The half unit's outn switch is held off, for the outputs' balance (cells/rotsar_trimdac.py).
    items.append(pmos(flipped(["outn", steer], mirror), bit if bit != "half" else "avdd", "0.4u", "0.13u"))
    return items


def trim_row(row):
    mirror = row % 2 == 1
    items = flipped([item for name, bit, count in TRIM_ORDER[row] for item in segment(name, bit, count, mirror)],
                    mirror)
    dummy = pmos(["avdd", "avdd"], "avdd", "0.4u", "4u")
    # vbp's track lies between static bit tracks and avdd. Beside trim_en_b, which moves at every start and
    # stop of the preamplifier, it took 138 fF.
    # The outputs' tracks lie side by side between two avdd tracks. Beside a segment's drain strip, which
    # rises to avdd while the preamplifier is off, outp took 16 fF that outn did not.
    bits = unique(item.gate for item in items if item.gate not in ("vbp", "trim_en_b", "avdd"))
    return Row([dummy, *items, dummy], well=True,
               drains=["source@", "avdd", "outp", "outn", "avdd+shield", "steer@"],
               gates=["trim_en_b", *bits, "vbp", "avdd"])


# INPUT PAIR
# Two rows of ABBAABBA and BAABBAAB, each with a dummy at either end, so both devices share one centroid.
def pair_row(pattern):
    fingers, count = [], {"A": 0, "B": 0}
    for name in pattern:
        drain, gate = ("outn", "vip") if name == "A" else ("outp", "vin")
        fingers.append(pmos(flipped(["tail", drain], count[name] % 2 == 1), gate, "2u", "2u"))
        count[name] += 1
    dummy = pmos(["avdd", "avdd"], "avdd", "2u", "2u")
    return Row([dummy, *fingers, dummy], well=True)


# The input devices have top on their outer stripes. With the stack nodes outside, stack_p lay beside the
# tail's drain and stack_n beside its source, and the 0.18 fF difference to top moved the threshold by
# 0.3 mV at ff_hot.
LATCH_CORE_P = Row([
    pmos(["decide_n", "stack_n"], "decide_p", "2u", "0.3u"),
    pmos(["top", "stack_n", "top", "stack_n", "top"], "outp", "8u", "0.5u", 4),
    pmos(["avdd", "top"], "clock", "1u", "0.5u"),
    pmos(["top", "stack_p", "top", "stack_p", "top"], "outn", "8u", "0.5u", 4),
    pmos(["stack_p", "decide_p"], "decide_n", "2u", "0.3u"),
], well=True, drains=["avdd+shield", "decide_n", "stack_n", "top", "stack_p", "decide_p", "avdd"], mirrored=True)

LATCH_DETECT_P = Row([
    p_switch("set", "high_p_b", "0.6u"),
    p_switch("rise_p", "low_p_b", "0.6u"),
    p_switch("high_p_b", "decide_p", "1u"),
    pmos(["avdd", "low_p_b"], "decide_p", "0.15u", "1u"),
    pmos(["low_n_b", "avdd"], "decide_n", "0.15u", "1u"),
    pmos(["high_n_b", "avdd"], "decide_n", "1u", "0.13u"),
    pmos(["rise_n", "avdd"], "low_n_b", "0.6u", "0.13u"),
    pmos(["clear", "avdd"], "high_n_b", "0.6u", "0.13u"),
], well=True, mirrored=True)

LATCH_LOGIC_P = Row([
    p_switch("hold_mid", "clear", "1.2u"),
    pmos(["hold_mid", "cmp"], "cmp_b", "1.2u", "0.13u"),
    p_switch("won_p_mid", "high_p_b", "1.2u"),
    pmos(["won_p_mid", "won_p"], "rise_n", "1.2u", "0.13u"),
    p_switch("either_mid", "won_p", "1.2u"),
    pmos(["either_mid", "valid_b"], "won_n", "1.2u", "0.13u"),
    p_switch("valid", "valid_b", "0.6u"),
    p_switch("clock_b", "latch_clk", "0.6u"),
    p_switch("clock", "clock_b", "2u"),
    pmos(["won_n", "won_n_mid"], "rise_p", "1.2u", "0.13u"),
    pmos(["won_n_mid", "avdd"], "high_n_b", "1.2u", "0.13u"),
    pmos(["cmp_b", "hold_b_mid"], "cmp", "1.2u", "0.13u"),
    pmos(["hold_b_mid", "avdd"], "set", "1.2u", "0.13u"),
], well=True, mirrored=True)

LATCH_CORE_N = Row([
    n_switch("set", "high_p_b", "0.3u"),
    n_switch("rise_p", "low_p_b", "0.3u"),
    nmos(["avss", "high_p_b"], "decide_p", "0.15u", "1u"),
    n_switch("low_p_b", "decide_p", "1u"),
    n_switch("stack_p", "clock", "0.3u"),
    n_switch("decide_p", "clock", "0.3u"),
    nmos(["avss", "decide_p"], "decide_n", "2u", "0.5u"),
    nmos(["decide_n", "avss"], "decide_p", "2u", "0.5u"),
    nmos(["decide_n", "avss"], "clock", "0.3u", "0.13u"),
    nmos(["stack_n", "avss"], "clock", "0.3u", "0.13u"),
    nmos(["low_n_b", "avss"], "decide_n", "1u", "0.13u"),
    nmos(["high_n_b", "avss"], "decide_n", "0.15u", "1u"),
    nmos(["rise_n", "avss"], "low_n_b", "0.3u", "0.13u"),
    nmos(["clear", "avss"], "high_n_b", "0.3u", "0.13u"),
], mirrored=True)

LATCH_LOGIC_N = Row([
    n_switch("cmp", "clear", "0.3u"),
    n_switch("cmp", "cmp_b", "0.3u"),
    n_switch("won_p", "high_p_b", "0.3u"),
    n_switch("won_p", "rise_n", "0.3u"),
    n_switch("valid_b", "won_p", "0.3u"),
    n_switch("valid_b", "won_n", "0.3u"),
    n_switch("valid", "valid_b", "0.3u"),
    n_switch("clock_b", "latch_clk", "0.3u"),
    n_switch("clock", "clock_b", "1u"),
    nmos(["won_n", "avss"], "rise_p", "0.3u", "0.13u"),
    nmos(["won_n", "avss"], "high_n_b", "0.3u", "0.13u"),
    nmos(["cmp_b", "avss"], "cmp", "0.3u", "0.13u"),
    nmos(["cmp_b", "avss"], "set", "0.3u", "0.13u"),
], mirrored=True)

BITS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "half"]

# LOADS
# Each load is split into two fingers of 1 um, placed ABBA.
PREAMP_N = Row([
    *(n_switch(f"{bit}_b", bit) for bit in BITS),
    n_switch("trim_en_b", "pre_en"),
    n_switch("pre_en_b", "pre_en"),
    n_switch("en_late", "pre_en_b"),
    n_switch("equalise", "en_late"),
    nmos(["avss", "outp"], "outp", "1u", "8u"),
    nmos(["outn", "avss"], "outn", "1u", "8u"),
    nmos(["avss", "outn"], "outn", "1u", "8u"),
    nmos(["outp", "avss"], "outp", "1u", "8u"),
    nmos(["outp", "outn"], "equalise", "0.5u", "0.13u"),
    n_switch("short_b", "cal_short"),
], drains=["avss", "outp", "outn", "avss+shield", "short_b", *(f"{bit}_b" for bit in BITS), "trim_en_b", "pre_en_b",
            "en_late", "equalise"],
    gates=["pre_en", "pre_en_b", "en_late", "equalise", *BITS, "outp", "outn", "cal_short"])

PREAMP_LOGIC_P = Row([
    *(p_switch(f"{bit}_b", bit) for bit in BITS),
    p_switch("trim_en_b", "pre_en"),
    p_switch("pre_en_b", "pre_en"),
    pmos(["avdd", "en_late"], "pre_en_b", "0.15u", "2u"),
    p_switch("equalise", "en_late"),
    p_switch("short_b", "cal_short"),
], well=True)

# The input short's tracks lie between a dummy's avdd track and the row, clear of the tail's nodes, which
# move when the preamplifier starts. Beside tail_drain, vin took 11.6 fF that vip did not.
SWITCHES = Row([
    pmos(["vip", "vin", "vip", "vin", "vip", "vin"], "short_b", "10u", "0.5u", 5),
    pmos(["avdd", "avdd"], "avdd", "1u", "0.5u"),
    pmos(["tail_drain", "tail", "tail_drain"], "pre_en_b", "4u", "0.13u", 2),
], well=True, drains=["tail_drain", "tail", "avdd", "vip", "vin"])

# Two rows of 27 fingers of 0.4/1 um, as cells/rotsar_preamp.spice.
TAIL = pmos(["avdd", "tail_drain"] * 14, "vbp", "10.8u", "1u", 27)

# SUBSTRATE AND WELL TIES
# A tie row spans the rows beside it. The ring alone leaves the middle of the wide rows too far from
# a tie (LU.a and LU.b), so the NMOS rows have two ptap1 rows and the preamplifier's well has ntap1 rows.
def tie_row(kind, net, rows):
    width = max(row.width for row in rows if isinstance(row, Row)) / 1000
    return Row([Tap(kind, width, 0.6, net)], well=kind == "ntap1")


ROWS = [
    LATCH_LOGIC_P, LATCH_DETECT_P, LATCH_CORE_P,
    "ptap", LATCH_CORE_N, LATCH_LOGIC_N, "ptap", PREAMP_N,
    PREAMP_LOGIC_P, SWITCHES, "ntap",
    *(trim_row(row) for row in range(TRIM_ROWS // 2)), "ntap",
    *(trim_row(row) for row in range(TRIM_ROWS // 2, TRIM_ROWS)), "ntap",
    *(Row([TAIL], well=True) for _ in range(2)), "ntap",
    pair_row("ABBAABBA"), pair_row("BAABBAAB"),
]
for index, row in enumerate(ROWS):
    if row == "ptap":
        ROWS[index] = tie_row("ptap1", "avss", ROWS[index - 1:index + 2])
    elif row == "ntap":
        ROWS[index] = tie_row("ntap1", "avdd", ROWS[index - 1:index + 2])
PREAMP_N_ROW = ROWS.index(PREAMP_N)

PORTS = ["vip", "vin", "cal_short", "pre_en", "latch_clk", *BITS, "vbp", "cmp", "valid", "avdd", "avss"]
# The inputs run innermost and vbp between the supplies, each clear of the clock, the enables and the short's
# control. Beside latch_clk and cal_short, vip and vin took 12.5 fF each, which moved the plates by 4.7 mV
# at every clock edge.
TRUNKS = [("vip", "vin"), ("avss", "avss"), ("vbp", "short_b"), ("avdd", "avdd"), ("latch_clk", "cal_short"),
          ("cmp", "valid"), ("pre_en", "pre_en_b"), ("trim_en_b", None), ("tail", "tail_drain"),
          ("trim5", "trim5_b"), ("trim4", "trim4_b"), ("trim3", "trim3_b"), ("trim2", "trim2_b"),
          ("trim1", "trim1_b"), ("trim0", "trim0_b"), ("half", "half_b")]

# LOCAL COLUMNS
# The latch's inner nodes and the preamplifier outputs stay among the devices, mirrored about the axis.
# Routed to the side trunks they carried 90 fF each and differed by 10%, which put the threshold beyond 16 mV.
# The latch clock falls as the decision starts, so its column runs on the axis and the column of its
# complement runs clear of the latch rows. Beside decide_p it coupled 0.7 fF more into one side than the
# other and set the decision by itself.
LOCAL = {"outp": -2.5, "outn": 2.5, "decide_p": -3.1, "decide_n": 3.1, "stack_p": -4.1, "stack_n": 4.1,
         "high_p_b": -5.3, "high_n_b": 5.3, "low_p_b": -5.9, "low_n_b": 5.9, "set": -6.5, "clear": 6.5,
         "rise_p": -7.1, "rise_n": 7.1, "won_p": -7.7, "won_n": 7.7, "clock": 0.0, "clock_b": 18.0,
         "valid_b": -8.9, "cmp_b": 8.9, "en_late": -20.0, "equalise": 20.0}

PAIRS = [("outp", "outn"), ("decide_p", "decide_n"), ("stack_p", "stack_n"), ("high_p_b", "high_n_b"),
         ("low_p_b", "low_n_b"), ("set", "clear"), ("rise_p", "rise_n"), ("won_p", "won_n")]

levels, channels, trunks, row_y, edges = build(ROWS, 0, TRUNKS, LOCAL, PORTS, PAIRS)
well_ring(channels, levels, edges, 0, 2, "avdd")
well_ring(channels, levels, edges, PREAMP_N_ROW + 1, len(ROWS) - 1, "avdd")

# CAPACITORS
# The output and equaliser capacitors lie over the NMOS rows, the integration capacitors over the latch.
outputs, integration = row_y[ROWS.index(LATCH_CORE_N)], row_y[1]
ground_bus(outputs, trunks["avss"])
capacitor(trunks["outp"][0], 9.5, outputs, levels["outp"])
capacitor(trunks["outn"][0], 9.5, outputs, levels["outn"], left=False)
capacitor(trunks["en_late"][0], 7, outputs, levels["en_late"])
ground_bus(integration, trunks["avss"])
capacitor(trunks["stack_p"][0], 3.7, integration, levels["stack_p"])
capacitor(trunks["stack_n"][0], 3.7, integration, levels["stack_n"], left=False)

outer_ring(trunks, "avss")
layout.write(OUTPUT)
