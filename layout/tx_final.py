"""Layout of tx_final from the kit's device PCells.

Devices stand side by side in rows, each row on a substrate-tap strip. Every terminal rises on its
own Metal2 stub to a Metal3 track of its net in the channel above the row, and nets that reach
more than one channel run on a Metal4 trunk at a chosen x. The MIM capacitors sit over the input
channel. Run with the kit's KLayout Python: python3 layout/tx_final.py build/layout/tx_final.gds
"""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
GRID = 0.005
STUB = 0.3          # metal2 stub width
TRACK = 0.4         # metal3 track width
PITCH = 1.4         # metal3 track pitch; the wider gap cuts the coupling within pairs
POWER = {"vcc": 1.2, "gnd": 1.2, "vdd": 0.8}
STUB_SPACE = 0.8    # closest stubs of different nets, centre to centre
STRIP = 0.6         # substrate-tap strip height
LANE = 10.4         # resistors that lie above a row's devices
RHIGH_LANE = 18.5   # latch bleeder and loads in the lane, clear of the stubs below
LOAD_LANE = 10.9
MUX_BLEED_LANE = 21.3
MUX_LOAD_LANE = 56.6
MUX_BLEED_MIRRORED = 47.0
MUX_LOAD_MIRRORED = 21.0

# pairs whose pins lie unevenly along a channel; both tracks run over the same length
MATCHED = ("clk5", "ck5o", "e", "o", "even_master", "odd_master", "odd1", "even1", "select_pre_sink",
           "select_post_sink")
EDGE = 7.0           # the supply trunks and ports stand this far outside the rows


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.text = {key: self.layout.layer(*pair) for key, pair in LABELS.items()}
        self.variants = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name, x, y, rotation=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit has no PCell {name}")
            self.variants[key] = cell
        cell = self.variants[key]
        trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes(self, cell, trans, layer):
        """Boxes of one layer of a placed PCell, in the sheet's coordinates."""
        found = []
        for item in cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])):
            box = item.shape().bbox().transformed(item.trans()).to_dtype(self.layout.dbu)
            box = box.transformed(trans)
            if box not in found:
                found.append(box)
        return found

    def via(self, lower, x, y):
        """One cut from metal LOWER to the metal above, with a pad on each."""
        self.square(f"via{lower}", x, y, 0.19)
        for level in (lower, lower + 1):
            self.square(f"m{level}", x, y, 0.3 if level == 1 else 0.4)

    def label(self, layer, net, x, y):
        self.top.shapes(self.text[layer]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


# devices
# Each draws one PCell with its local wiring and returns its width, its height, and its pins as
# (net, x, y): Metal2 pads from which a stub may rise straight up without meeting other metal2.

class Pin:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, snap(x), snap(y)


def npn(sheet, x, y, nx, c, b, e):
    pitch = 1.85
    span = pitch * (nx - 1)
    ox, oy = x + 3.35, y + 3.33
    sheet.place("npn13G2", ox, oy, Nx=nx)
    top = (1.01, 1.25) if nx == 1 else (1.02, 1.46)

    # collector strip out to the left
    sheet.box("m1", ox - 2.15, oy + top[0], ox - 0.9, oy + top[0] + 0.3)
    sheet.via(1, ox - 1.75, oy + top[0] + 0.15)

    # base strip out to the right
    right = 0.975 + span
    sheet.box("m1", ox + right - 0.05, oy - 1.26, ox + right + 1.15, oy - 0.96)
    sheet.via(1, ox + right + 0.8, oy - 1.11)

    pins = [Pin(c, ox - 1.75, oy + top[0] + 0.15), Pin(b, ox + right + 0.8, oy - 1.11),
            Pin(e, ox + span / 2, oy + 0.55)]
    return 6.7 + span, 7.11, pins


def mos(sheet, x, y, kind, w, l, ng, d, g, s, strip=None):
    """nmos, nmosHV or pmos of total width W in NG fingers; S joins the strip below when it is its net."""
    finger = w / ng
    ox, oy = x + 1.2, y + 1.0
    cell, trans = sheet.place(kind, ox, oy, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    columns = sorted((b for b in sheet.shapes(cell, trans, "m1") if abs(b.height() - finger) < 1e-3
                      and b.width() < 0.2), key=lambda b: b.left)
    gates = sorted(sheet.shapes(cell, trans, "poly"), key=lambda b: b.left)
    if len(columns) != ng + 1 or len(gates) != ng:
        raise SystemExit(f"{kind} w={w} ng={ng}: {len(columns)} columns, {len(gates)} gates")
    active = sheet.shapes(cell, trans, "activ")
    right = max(b.right for b in active)
    top = oy + finger

    # gate bar with a contact on every finger
    sheet.box("poly", gates[0].left - 0.1, top + 0.15, gates[-1].right + 0.1, top + 0.52)
    for gate in gates:
        centre = (gate.left + gate.right) / 2
        sheet.box("cont", centre - 0.08, top + 0.27, centre + 0.08, top + 0.43)
    sheet.box("m1", ox - 0.9, top + 0.22, gates[-1].right + 0.05, top + 0.48)
    sheet.via(1, ox - 0.7, top + 0.35)
    pins = [Pin(g, ox - 0.7, top + 0.35)]

    # drains on a metal2 strap at mid height
    drains = columns[1::2]
    middle = oy + finger / 2
    for column in drains:
        centre = (column.left + column.right) / 2
        sheet.via(1, centre, middle)
    centres = [(c.left + c.right) / 2 for c in drains]
    sheet.box("m2", centres[0] - 0.2, middle - 0.2, centres[-1] + 0.2, middle + 0.2)
    pins.append(Pin(d, centres[-1], middle))

    # sources on a metal1 bar below
    sources = columns[0::2]
    for column in sources:
        sheet.box("m1", column.left, oy - 0.45, column.right, oy)
    if s == strip:
        sheet.box("m1", sources[0].left, y - 0.75, sources[-1].right, oy - 0.45)
    else:
        sheet.box("m1", sources[0].left, oy - 0.75, right + 1.1, oy - 0.45)
        sheet.via(1, right + 0.8, oy - 0.6)
        pins.append(Pin(s, right + 0.8, oy - 0.6))
    if kind == "nmosHV":
        sheet.box("tgo", ox - 0.27, oy - 0.52, right + 0.27, top + 0.8)
    return right + 1.3 - x, finger + 1.8, pins


def resistor(sheet, x, y, kind, w, l, a, b):
    """rppd or rhigh lying along x; A is the right head, B the left."""
    ox, oy = x + l + 0.81, y + 0.2
    sheet.place(kind, ox, oy, 90, w=f"{w:g}u", l=f"{l:g}u")
    head = w - 0.25
    sheet.via(1, ox + 0.28, oy + head)
    sheet.via(1, ox - l - 0.28, oy + head)
    return l + 1.62, w + 0.4, [Pin(a, ox + 0.28, oy + head), Pin(b, ox - l - 0.28, oy + head)]


def upright(sheet, x, y, kind, w, l, a, b):
    """A wide rppd standing along y; A is the top head, B the bottom."""
    ox, oy = x + 0.2, y + 0.61
    sheet.place(kind, ox, oy, w=f"{w:g}u", l=f"{l:g}u")
    sheet.via(1, ox + 0.4, oy + l + 0.28)
    sheet.via(1, ox + w - 0.4, oy - 0.28)
    return w + 0.4, l + 1.22, [Pin(a, ox + 0.4, oy + l + 0.28), Pin(b, ox + w - 0.4, oy - 0.28)]


def strip(sheet, x0, x1, y, net):
    """Substrate-tap strip (gnd) or, inside an nwell, well-tap strip (vdd)."""
    if net == "gnd":
        sheet.place("ptap1", x0, y, w=f"{x1 - x0:g}u", l=f"{STRIP:g}u")
    else:
        sheet.place("ntap1", x0, y - 0.2, w=f"{x1 - x0:g}u", l="1u")
    sheet.box("m1", x0 + 0.21, y + 0.12, x1 - 0.21, y + STRIP - 0.12)


def cmim(sheet, x, y, w, top, bottom):
    """MIM capacitor; returns its two Metal4 drops (net, x, y)."""
    sheet.place("cmim", x, y, w=f"{w:g}u", l=f"{w:g}u")
    mid = y + w / 2

    # top plate out on topmetal1 to a metal5 island
    sheet.box("tm1", x + w - 1.0, mid - 0.9, x + w + 2.6, mid + 0.9)
    sheet.square("topvia1", x + w + 1.9, mid, 0.42)
    sheet.box("m5", x + w + 1.45, mid - 0.45, x + w + 2.9, mid + 0.45)
    sheet.via(4, x + w + 2.6, mid)

    # bottom plate out on metal5
    sheet.box("m5", x - 2.0, mid - 0.4, x - 0.5, mid + 0.4)
    sheet.via(4, x - 1.5, mid)
    return [(top, x + w + 2.6, mid), (bottom, x - 1.5, mid)]


# rows, channels and trunks

class Row:
    def __init__(self, name, items, tracks, wells=()):
        self.name, self.items, self.tracks, self.wells = name, items, tracks, wells


def draw(sheet, rows, trunks, caps, ports):
    y = 0.0
    tracks = {}          # net -> list of (y, x0, x1, width)
    spans = {}
    width = 0.0
    metal4 = []          # (net, x, half width, y0, y1) of every vertical metal4

    # bottom gnd rail
    rail = y + 0.6
    tracks.setdefault("gnd", []).append([rail, None, None, POWER["gnd"]])
    y += 1.5

    for row in rows:
        # strip, devices
        base = y + STRIP + 0.6
        pins, height, x_end, cursor = [], 0.0, 0.0, 0.0
        for kind, offset, func, args in row.items:
            if kind == "lane":
                x, lift = cursor + offset, LANE
            else:
                x, lift = cursor + offset, 0.0
            wide, tall, found = func(sheet, x, base + lift, *args)
            if kind != "lane":
                cursor = x + wide
            pins += found
            height = max(height, lift + tall)
            x_end = max(x_end, x + wide)
        width = max(width, x_end)
        for x0, x1, net in row.wells or [(0.0, None, "gnd")]:
            x1 = x_end if x1 is None else x1
            strip(sheet, x0, x1, y, net)
            if net != "gnd":
                sheet.box("nwell", x0 - 1.0, y - 1.0, x1 + 1.0, base + height + 0.3)
                sheet.via(1, x0 + 0.5, y + STRIP / 2)
                pins.append(Pin(net, x0 + 0.5, y + STRIP / 2))

        # stubs must stand apart unless they share a net
        # two close pins of one net share one stub, since two via2 cuts side by side would merge
        pins.sort(key=lambda p: p.x)
        for first, second in zip(pins, pins[1:]):
            if first.net == second.net and second.x - first.x < STUB_SPACE:
                second.x = first.x
            if first.net != second.net and second.x - first.x < STUB_SPACE:
                raise SystemExit(f"row {row.name}: stubs of {first.net} and {second.net} at "
                                 f"{first.x:.3f} and {second.x:.3f}")

        # channel
        level = base + height + 0.8
        slots = {}
        for entry in row.tracks:
            nets = entry if isinstance(entry, tuple) else (entry,)
            size = max(POWER.get(n, TRACK) for n in nets)
            centre = level + size / 2
            for net in nets:
                slots[net] = centre
                tracks.setdefault(net, []).append([centre, None, None, size])
            level += size + PITCH - TRACK
        for pin in pins:
            if pin.net not in slots:
                raise SystemExit(f"row {row.name}: no track for {pin.net}")
            centre = slots[pin.net]
            sheet.box("m2", pin.x - STUB / 2, pin.y, pin.x + STUB / 2, centre + 0.2)
            sheet.via(2, pin.x, centre)
            span = spans.setdefault((row.name, pin.net), [pin.x, pin.x])
            span[0], span[1] = min(span[0], pin.x), max(span[1], pin.x)
        for net, centre in slots.items():
            if net not in POWER and (row.name, net) not in spans:
                raise SystemExit(f"row {row.name}: a track of {net} with no pin below it")
            record = [t for t in tracks[net] if t[0] == centre][-1]
            if (row.name, net) in spans:
                record[1], record[2] = spans[(row.name, net)]
        row.slots = slots
        row.ground_stubs = [p.x for p in pins if p.net == "gnd"]
        row.channel = base + height + 0.8
        row.top = level
        y = level + 0.4

    # caps over the channels, dropping on metal4 to their tracks
    for x, w, top, bottom, row_name in caps:
        row = next(r for r in rows if r.name == row_name)
        for net, dx, dy in cmim(sheet, x, row.channel + 0.8, w, top, bottom):
            centre = row.slots[net]
            sheet.box("m4", dx - 0.2, min(dy, centre), dx + 0.2, max(dy, centre))
            sheet.via(3, dx, centre)
            metal4.append((net, dx, 0.2, min(dy, centre) - 0.2, max(dy, centre) + 0.2))
            record = [t for t in tracks[net] if t[0] == centre][-1]
            record[1] = dx if record[1] is None else min(record[1], dx)
            record[2] = dx if record[2] is None else max(record[2], dx)

    if os.environ.get("LAYOUT_PLAN"):
        for (row_name, net), (x0, x1) in sorted(spans.items(), key=lambda kv: (kv[0][1], kv[0][0])):
            print(f"{net:24s} {row_name:6s} {x0:8.1f} {x1:8.1f}")
        print("width", width)

    # supply trunks on both edges, gnd outermost
    left, right = -EDGE, width + EDGE
    trunks = {net: (x if isinstance(x, list) else [x]) for net, x in trunks.items()}
    trunks["gnd"] = [left + 1.0, right - 1.0]
    trunks["vcc"] = [left + 4.0, right - 4.0]

    # trunks join a net's tracks
    for net, places in trunks.items():
        ys = [t[0] for t in tracks[net]]
        size = 2.0 if net in POWER else 0.4
        for x in places:
            sheet.box("m4", x - size / 2, min(ys) - 0.2, x + size / 2, max(ys) + 0.2)
            metal4.append((net, x, size / 2, min(ys) - 0.2, max(ys) + 0.2))
            for record in tracks[net]:
                for offset in ((-0.5, 0.0, 0.5) if net in POWER else (0.0,)):
                    sheet.via(3, x + offset, record[0])
                record[1] = x if record[1] is None else min(record[1], x)
                record[2] = x if record[2] is None else max(record[2], x)
    # ports on the block's edge: metal3 out to the side, or metal4 up to the top from the top channel
    labels = []
    for net, (row_name, side, *place) in ports.items():
        row = next(r for r in rows if r.name == row_name)
        centre = row.slots[net]
        record = [t for t in tracks[net] if t[0] == centre][-1]
        edge = left if side == "left" else right
        if side == "up":
            x = place[0]
            sheet.box("m4", x - 0.2, centre - 0.2, x + 0.2, rows[-1].top + 0.2)
            sheet.via(3, x, centre)
            metal4.append((net, x, 0.2, centre - 0.2, rows[-1].top + 0.2))
            record[1], record[2] = min(record[1], x), max(record[2], x)
            labels.append(("m4", net, x, rows[-1].top))
            continue
        if net not in POWER:
            record[1 if side == "left" else 2] = edge + (0.3 if side == "left" else -0.3)
        labels.append(("m3", net, edge + (0.2 if side == "left" else -0.2), centre))

    # the two sides of a pair span the same length of each channel they share
    for net, records in tracks.items():
        other = net[:-2] + "_n"
        if net[:-2] not in MATCHED or not net.endswith("_p") or other not in tracks:
            continue
        for record in records:
            twin = [t for t in tracks[other] if abs(t[0] - record[0]) < 3 * PITCH and t[1] is not None]
            if record[1] is None or not twin:
                continue
            twin = min(twin, key=lambda t: abs(t[0] - record[0]))
            record[1] = twin[1] = min(record[1], twin[1])
            record[2] = twin[2] = max(record[2], twin[2])

    # metal4 of two nets that pass each other stand apart
    for index, (na, xa, ha, a0, a1) in enumerate(metal4):
        for nb, xb, hb, b0, b1 in metal4[index + 1:]:
            gap = 0.9 if na in POWER or nb in POWER else 2.2
            if na != nb and a0 < b1 + 0.5 and b0 < a1 + 0.5 and abs(xa - xb) < gap + ha + hb:
                raise SystemExit(f"metal4 of {na} and {nb} at {xa} and {xb}")

    # tracks; nets that share a slot must stand apart along it
    taken = {}
    for net, records in tracks.items():
        for centre, x0, x1, size in records:
            if net not in POWER and x0 is not None:
                for other, a, b in taken.get(centre, []):
                    if x0 < b + 1.2 and a < x1 + 1.2:
                        raise SystemExit(f"tracks of {net} and {other} overlap at y {centre:.2f}")
                taken.setdefault(centre, []).append((net, x0, x1))
    for net, records in tracks.items():
        for centre, x0, x1, size in records:
            if x0 is None:
                raise SystemExit(f"track of {net} joins nothing")
            if net in POWER:
                x0, x1 = left + 0.3, right - 0.3
            sheet.box("m3", x0 - 0.3, centre - size / 2, x1 + 0.3, centre + size / 2)

    # ground strips to the gnd track below each
    for row_index, row in enumerate(rows):
        below = rail if row_index == 0 else rows[row_index - 1].slots["gnd"]
        strip_y = (below + 0.9) if row_index == 0 else rows[row_index - 1].top + 0.4
        taken = rows[row_index - 1].ground_stubs if row_index else []
        for x in range(2, int(width) - 2, 12):
            while any(abs(x - other) < STUB_SPACE for other in taken):
                x += 1.0
            if any(x0 - 1 < x < x1 + 1 for x0, x1, n in (row.wells or []) if n != "gnd"):
                continue
            sheet.box("m2", x - 0.15, below, x + 0.15, strip_y + STRIP / 2 + 0.2)
            sheet.via(2, x, below)
            sheet.via(1, x, strip_y + STRIP / 2)

    for layer, net, x, y in labels:
        sheet.label(layer, net, x, y)
    return width, rows[-1].top + 0.2


# tiles, in the order the schematic lists them

def seq(func, *args, gap=0.6):
    return ("seq", gap, func, args)


def lane(offset, func, *args):
    return ("lane", offset, func, args)


def latch(name, inputs, outputs, clocks, line, gap=0.6, swapped=False):
    """CML latch: sample pair, hold pair, clock pair, loads, tail and its bleeder.

    SWAPPED draws the hold clock device where the sample one stands, so that a clock line that
    reaches latches of both polarities spans the same length on either side.
    """
    in_p, in_n = inputs
    out_p, out_n = outputs
    clock_sample, clock_hold = clocks
    sample, hold, tail = f"latch_{name}_sample", f"latch_{name}_hold", f"latch_{name}_tail"
    return [
        lane(gap - 0.6 + RHIGH_LANE, resistor, "rhigh", 0.5, 40, tail, "gnd"),
        lane(gap - 0.6 + LOAD_LANE, resistor, "rppd", 1, 0.85, "vcc", out_p),
        lane(gap - 0.6 + LOAD_LANE + 3.2, resistor, "rppd", 1, 0.85, "vcc", out_n),
        seq(npn, 1, *((hold, clock_hold) if swapped else (sample, clock_sample)), tail, gap=gap),
        seq(mos, "nmos", 48, 0.5, 6, tail, line, "gnd", "gnd"),
        seq(npn, 1, *((sample, clock_sample) if swapped else (hold, clock_hold)), tail),
        seq(npn, 2, out_n, in_p, sample),
        seq(npn, 2, out_p, in_n, sample),
        seq(npn, 2, out_n, out_p, hold),
        seq(npn, 2, out_p, out_n, hold),
    ]


def mux(name, left, right, select, line, gap=0.6, mirrored=False):
    """Final 2:1 mux: LEFT drives while select_p is high, RIGHT while select_n is.

    The select pair stands at the end next to its followers, on the right when MIRRORED.
    """
    out_p, out_n = f"{name}_p", f"{name}_n"
    left_e, right_e, tail = f"mux_{name}_left", f"mux_{name}_right", f"mux_{name}_tail"
    selects = [
        (npn, 2, left_e, f"{select}_p", tail),
        (npn, 2, right_e, f"{select}_n", tail),
        (mos, "nmos", 160, 0.5, 20, tail, line, "gnd", "gnd"),
    ]
    data = [
        (npn, 3, out_n, f"{left}_p", left_e),
        (npn, 3, out_p, f"{left}_n", left_e),
        (npn, 3, out_n, f"{right}_p", right_e),
        (npn, 3, out_p, f"{right}_n", right_e),
    ]
    body = data[::-1] + selects[::-1] if mirrored else selects + data
    bleed, load = (MUX_BLEED_MIRRORED, MUX_LOAD_MIRRORED) if mirrored else (MUX_BLEED_LANE, MUX_LOAD_LANE)
    return [
        lane(gap + bleed, resistor, "rhigh", 0.5, 8, tail, "gnd"),
        lane(gap + load, resistor, "rppd", 2.5, 0.54, "vcc", out_p),
        lane(gap + load + 3.0, resistor, "rppd", 2.5, 0.54, "vcc", out_n),
        seq(*body[0], gap=gap),
        *(seq(*item) for item in body[1:]),
    ]


def amplifier(name, inputs, outputs, nx, load, tail_units, gap=0.6):
    """Cascoded pair of the clock buffer: pair, cascode to the tail, loads, tail."""
    top, tail = f"{name}_top", f"{name}_tail"
    return [
        seq(resistor, "rppd", 2, load, "vcc", outputs[0], gap=gap),
        seq(npn, nx, outputs[1], inputs[0], top),
        seq(npn, 2, top, "cascode", tail),
        seq(mos, "nmos", 8 * tail_units, 0.5, tail_units, tail, "nbl_clk", "gnd", "gnd"),
        seq(npn, nx, outputs[0], inputs[1], top),
        seq(resistor, "rppd", 2, load, "vcc", outputs[1]),
    ]


def follower_pair(out, gap=0.6):
    """Emitter followers off the clock bus, next to the clock driver to keep the bus short."""
    return [
        seq(npn, 1, "vcc", "clock_p", f"{out}_p", gap=gap),
        seq(npn, 1, "vcc", "clock_n", f"{out}_n"),
    ]


def sinks(out, gap=0.6):
    """HV sinks of a follower pair on nbh_clk."""
    return [
        seq(mos, "nmosHV", 16, 0.5, 4, f"{out}_p", "nbh_clk", "gnd", "gnd", gap=gap),
        seq(mos, "nmosHV", 16, 0.5, 4, f"{out}_n", "nbh_clk", "gnd", "gnd"),
    ]


def tap_units(name, gap=0.6):
    """Unit sinks of a tap segment's select followers on the tap line, with their bleeders."""
    sink = f"select_{name}_sink"
    return [
        seq(resistor, "rhigh", 0.5, 8, f"{sink}_p", "gnd", gap=gap),
        seq(mos, "nmos", 32, 0.5, 4, f"{sink}_p", "nbl_tap", "gnd", "gnd"),
        seq(mos, "nmos", 32, 0.5, 4, f"{sink}_n", "nbl_tap", "gnd", "gnd"),
        seq(resistor, "rhigh", 0.5, 8, f"{sink}_n", "gnd"),
    ]


def tap_cascodes(name, gap=0.6):
    """HV cascodes between a tap segment's select lines and its unit sinks."""
    out, sink = f"select_{name}", f"select_{name}_sink"
    return [
        seq(mos, "nmosHV", 16, 0.5, 2, f"{out}_p", "cascode", f"{sink}_p", "gnd", gap=gap),
        seq(mos, "nmosHV", 16, 0.5, 2, f"{out}_n", "cascode", f"{sink}_n", "gnd"),
    ]


def dac():
    """DCC offset DAC: unit cells, steering switches, code inverters."""
    items = []
    units = (1, 2, 4, 8, 16, 32, 2, 1)
    for bit, m in enumerate(units):
        items.append(seq(mos, "nmos", 1.0 * m, 0.5, m, f"cell{bit}", "nbl_clk", "gnd", "gnd"))
    steer_n = [(f"dcc{b}", b, units[b]) for b in range(6)] + [("vdd", 7, 1)]
    steer_p = [(f"inverse{b}", b, units[b]) for b in range(6)] + [("vdd", 6, 2)]
    for gate, cell, m in steer_n:
        items.append(seq(mos, "nmos", 0.5 * m, 0.13, m, "dac_n", gate, f"cell{cell}", "gnd"))
    for gate, cell, m in steer_p:
        items.append(seq(mos, "nmos", 0.5 * m, 0.13, m, "dac_p", gate, f"cell{cell}", "gnd"))
    for bit in range(6):
        items.append(seq(mos, "nmos", 0.5, 0.13, 1, f"inverse{bit}", f"dcc{bit}", "gnd", "gnd"))
    items.append(seq(mos, "pmos", 1, 0.13, 1, "inverse0", "dcc0", "vdd", "vdd", gap=4.0))
    for bit in range(1, 6):
        items.append(seq(mos, "pmos", 1, 0.13, 1, f"inverse{bit}", f"dcc{bit}", "vdd", "vdd"))
    return items


def rows():
    dac_row = Row("dac", dac(), [
        "vdd", "nbl_clk", "cell0", "cell1", "cell2", "cell3", "cell4", "cell5", "cell6", "cell7",
        "dac_n", "dac_p", "dcc0", "dcc1", "dcc2", "dcc3", "dcc4", "dcc5",
        "inverse0", "inverse1", "inverse2", "inverse3", "inverse4", "inverse5", "gnd",
    ], wells=[(0.0, 221.5, "gnd"), (224.5, 251.0, "vdd")])

    input_row = Row("input", [
        *amplifier("ck5o", ("buffer_p", "buffer_n"), ("ck5o_p", "ck5o_n"), 3, 0.9, 12, gap=0.0),
        seq(upright, "rppd", 10, 1.65, "vcc", "clk5_p", gap=1.0),
        seq(upright, "rppd", 10, 1.65, "vcc", "clk5_n"),
        *amplifier("input", ("clk5_p", "clk5_n"), ("buffer_p", "buffer_n"), 4, 0.8, 10, gap=1.0),
        seq(mos, "nmosHV", 16, 0.5, 2, "buffer_n", "cascode", "dac_n", "gnd", gap=1.0),
        seq(mos, "nmosHV", 16, 0.5, 2, "buffer_p", "cascode", "dac_p", "gnd"),
        seq(npn, 1, "vcc", "vcc", "cascode_top", gap=1.0),
        seq(resistor, "rppd", 1, 0.7, "cascode_top", "cascode"),
        seq(mos, "nmosHV", 8, 0.5, 2, "cascode", "nbh_clk", "gnd", "gnd"),
    ], [
        "buffer_p", "buffer_n", "nbh_clk", "ck5o_n", "ck5o_p", "cascode", "clk5_p", "clk5_n", "nbl_clk",
        ("ck5o_top", "input_top", "cascode_top"), ("ck5o_tail", "input_tail"), "dac_n", "dac_p", "vcc", "gnd",
    ])

    # the select followers stand under the select pairs of their muxes, around the clock driver
    clock_row = Row("clock", [
        *sinks("latch_clock_even", gap=2.0),
        *sinks("latch_clock_odd", gap=1.0),
        *follower_pair("latch_clock_even", gap=1.0),
        *follower_pair("latch_clock_odd"),
        *tap_cascodes("pre", gap=1.0),
        *follower_pair("select_pre"),
        *follower_pair("select_post"),
        *tap_cascodes("post"),
        *amplifier("clock", ("buffer_p", "buffer_n"), ("clock_p", "clock_n"), 3, 0.9, 12, gap=1.0),
        *follower_pair("select_main", gap=8.0),  # under the select pair of the main mux
        *follower_pair("latch_clock_late"),
        *sinks("select_main", gap=1.0),
        *sinks("latch_clock_late", gap=1.0),
        *tap_units("pre", gap=1.0),
        *tap_units("post", gap=1.0),
    ], [
        "clock_p", "clock_n", "select_pre_n", "select_pre_p", "cascode",
        "select_post_p", "select_post_n", "nbl_tap", "select_main_n", "select_main_p", "nbh_clk",
        "buffer_n", "buffer_p", "nbl_clk", "latch_clock_even_p", "latch_clock_even_n",
        "select_pre_sink_p", "select_pre_sink_n", "latch_clock_odd_n", "latch_clock_odd_p",
        "select_post_sink_n", "select_post_sink_p",
        "latch_clock_late_p", "latch_clock_late_n", "clock_top", "clock_tail", "vcc", "gnd",
    ])

    mux_row = Row("mux", [
        *mux("pre", "even1", "odd2", "select_pre", "nbl_tap", gap=0.0, mirrored=True),
        *mux("post", "even3", "odd4", "select_post", "nbl_tap", gap=1.0),
        *mux("main", "odd3", "even2", "select_main", "nbl_dp", gap=1.0),
    ], [
        ("pre_n", "post_n", "main_n"), ("pre_p", "post_p", "main_p"), "nbl_tap",
        tuple(f"mux_{s}_left" for s in ("pre", "post", "main")),
        tuple(f"mux_{s}_right" for s in ("pre", "post", "main")),
        tuple(f"mux_{s}_tail" for s in ("pre", "post", "main")),
        "select_pre_p", "select_pre_n", "nbl_dp", "select_post_n", "select_post_p", "vcc",
        "select_main_n", "select_main_p",
        ("even1_n", "even3_n", "even2_n"), ("even1_p", "even3_p", "even2_p"),
        ("odd2_p", "odd4_p", "odd3_p"), ("odd2_n", "odd4_n", "odd3_n"), "gnd",
    ])

    even_clock = ("latch_clock_even_p", "latch_clock_even_n")
    odd_clock = ("latch_clock_odd_p", "latch_clock_odd_n")
    late_clock = ("latch_clock_late_p", "latch_clock_late_n")
    even_row = Row("even", [
        *latch("e1", ("e_p", "e_n"), ("even_master_p", "even_master_n"), even_clock, "nbl_dp", gap=0.0),
        *latch("e2", ("even_master_p", "even_master_n"), ("even1_p", "even1_n"), even_clock[::-1], "nbl_dp"),
        *latch("e3", ("even1_p", "even1_n"), ("even2_p", "even2_n"), even_clock, "nbl_dp"),
        *latch("e4", ("even2_p", "even2_n"), ("even3_p", "even3_n"), late_clock[::-1], "nbl_tap"),
    ], [
        "vcc", tuple(f"latch_e{k}_sample" for k in range(1, 5)), tuple(f"latch_e{k}_hold" for k in range(1, 5)),
        tuple(f"latch_e{k}_tail" for k in range(1, 5)), "nbl_tap", "nbl_dp",
        ("e_p", "even1_p"), ("e_n", "even1_n"), ("even_master_n", "even3_n"), ("even_master_p", "even3_p"),
        "vcc", "even2_p", "even2_n", *even_clock, *late_clock, "gnd",
    ])

    odd_row = Row("odd", [
        *latch("o1", ("o_p", "o_n"), ("odd_master_p", "odd_master_n"), odd_clock, "nbl_dp", gap=0.0),
        *latch("o2", ("odd_master_p", "odd_master_n"), ("odd1_p", "odd1_n"), odd_clock[::-1], "nbl_dp"),
        *latch("o3", ("odd1_p", "odd1_n"), ("odd2_p", "odd2_n"), odd_clock, "nbl_dp"),
        *latch("o4", ("odd2_p", "odd2_n"), ("odd3_p", "odd3_n"), late_clock[::-1], "nbl_dp"),
        *latch("o5", ("odd3_p", "odd3_n"), ("odd4_p", "odd4_n"), late_clock, "nbl_tap", swapped=True),
    ], [
        "vcc", tuple(f"latch_o{k}_sample" for k in range(1, 6)), tuple(f"latch_o{k}_hold" for k in range(1, 6)),
        tuple(f"latch_o{k}_tail" for k in range(1, 6)), "nbl_tap",
        *odd_clock[::-1], *late_clock[::-1], "nbl_dp",
        ("o_n", "odd1_n"), ("o_p", "odd1_p"), ("odd_master_n", "odd4_n"), ("odd_master_p", "odd4_p"),
        "odd2_p", "odd2_n", "odd3_n", "odd3_p", "gnd",
    ])
    return [dac_row, even_row, odd_row, input_row, clock_row, mux_row]


# the channel where each port leaves the block, and the side, or the x where it rises to the top edge
PORTS = {
    "vcc": ("input", "left"), "vdd": ("dac", "left"), "gnd": ("dac", "left"),
    "dcc0": ("dac", "left"), "dcc1": ("dac", "left"), "dcc2": ("dac", "left"),
    "dcc3": ("dac", "left"), "dcc4": ("dac", "left"), "dcc5": ("dac", "left"),
    "nbl_clk": ("dac", "left"), "nbh_clk": ("input", "left"),
    "clk5_p": ("input", "left"), "clk5_n": ("input", "left"),
    "ck5o_p": ("input", "left"), "ck5o_n": ("input", "left"),
    "pre_p": ("mux", "up", 6.0), "pre_n": ("mux", "up", 27.0), "post_p": ("mux", "up", 140.0),
    "post_n": ("mux", "up", 130.0), "main_p": ("mux", "up", 229.0), "main_n": ("mux", "up", 225.0),
    "nbl_tap": ("mux", "left"),
    "e_p": ("even", "left"), "e_n": ("even", "left"), "nbl_dp": ("even", "left"),
    "o_p": ("odd", "left"), "o_n": ("odd", "left"),
}

# metal4 trunk x of each net that reaches more than one channel
TRUNKS = {
    "odd2_n": 12.0, "odd2_p": 16.0, "latch_clock_even_p": 20.0, "latch_clock_even_n": 24.0,
    "latch_clock_odd_p": 30.0, "latch_clock_odd_n": 33.0, "even1_n": 41.8, "even1_p": 44.5,
    "select_pre_n": 73.8, "select_pre_p": 76.5, "select_post_p": 93.4, "select_post_n": 96.1,
    "nbl_clk": 86.0, "cascode": 110.0, "buffer_p": 125.0, "buffer_n": 127.7, "dac_n": 131.7,
    "dac_p": 140.5, "nbh_clk": 149.1, "odd4_p": 156.5, "odd4_n": 159.2,
    "select_main_p": 176.0, "select_main_n": 180.0, "nbl_dp": 184.0, "even3_p": 188.0, "even3_n": 191.0,
    "latch_clock_late_n": 197.0, "latch_clock_late_p": 200.7, "even2_p": 212.0, "even2_n": 215.0,
    "odd3_p": 218.0, "odd3_n": 221.0, "nbl_tap": 235.0,
}

# x, size, top plate, bottom plate, and the row over whose channel each sits
CAPS = [
    (100.0, 10.0, "cascode", "gnd", "input"),
    (55.0, 4.1, "buffer_p", "gnd", "input"),
    (66.0, 4.1, "buffer_n", "gnd", "input"),
]


def main():
    sheet = Sheet("tx_final")
    width, height = draw(sheet, rows(), TRUNKS, CAPS, PORTS)
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    sheet.layout.write(str(out))
    print(f"tx_final {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
