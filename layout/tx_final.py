"""Layout of tx_final from the kit's device PCells.

Devices stand side by side in rows, each row on a substrate-tap strip. Every terminal rises on its
own Metal2 stub to a Metal3 track of its net in the channel above the row, and nets that reach
more than one channel run on a Metal4 trunk at a chosen x. The MIM capacitors sit over the
channels. Run with the kit's KLayout Python: python3 layout/tx_final.py build/layout/tx_final.gds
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
MUX_BLEED_LANE = 12.2
MUX_LOAD_LANE = 56.6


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
    stubs_m4 = []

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
        for x0, x1, net in row.wells or [(0.0, x_end, "gnd")]:
            strip(sheet, x0, x1, y, net)
            if net != "gnd":
                sheet.box("nwell", x0 - 1.0, y - 1.0, x1 + 1.0, base + height + 0.3)
                sheet.via(1, x0 + 0.5, y + STRIP / 2)
                pins.append(Pin(net, x0 + 0.5, y + STRIP / 2))

        # stubs must stand apart unless they share a net
        pins.sort(key=lambda p: p.x)
        for first, second in zip(pins, pins[1:]):
            if os.environ.get("LAYOUT_PLAN") and first.net == second.net and 0 < second.x - first.x < STUB_SPACE:
                print(f"row {row.name}: close stubs of {first.net} at {first.x:.3f} and {second.x:.3f}")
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
            stubs_m4.append((net, dx))
            record = [t for t in tracks[net] if t[0] == centre][-1]
            record[1] = dx if record[1] is None else min(record[1], dx)
            record[2] = dx if record[2] is None else max(record[2], dx)

    if os.environ.get("LAYOUT_PLAN"):
        for (row_name, net), (x0, x1) in sorted(spans.items(), key=lambda kv: (kv[0][1], kv[0][0])):
            print(f"{net:24s} {row_name:6s} {x0:8.1f} {x1:8.1f}")
        print("width", width)

    # trunks join a net's tracks
    trunks = {net: (x if isinstance(x, list) else [x]) for net, x in trunks.items()}
    for net, places in trunks.items():
        ys = [t[0] for t in tracks[net]]
        size = 2.0 if net in POWER else 0.4
        for x in places:
            sheet.box("m4", x - size / 2, min(ys) - 0.2, x + size / 2, max(ys) + 0.2)
            for record in tracks[net]:
                for offset in ((-0.5, 0.0, 0.5) if net in POWER else (0.0,)):
                    sheet.via(3, x + offset, record[0])
                record[1] = x if record[1] is None else min(record[1], x)
                record[2] = x if record[2] is None else max(record[2], x)
    xs = sorted([(x, n) for n, places in trunks.items() for x in places] + [(x, n) for n, x in stubs_m4])
    for (xa, na), (xb, nb) in zip(xs, xs[1:]):
        if na != nb and xb - xa < 2.6:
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
                x0, x1 = min(x0, -1.5), max(x1, width + 1.5)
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

    for net in ports:
        records = tracks[net]
        centre, x0, x1, size = records[0]
        if net in POWER:
            x0, x1 = 0.0, width
        sheet.label("m3", net, (x0 + x1) / 2, centre)
    return width, y


# tiles, in the order the schematic lists them

def seq(func, *args, gap=0.6):
    return ("seq", gap, func, args)


def lane(offset, func, *args):
    return ("lane", offset, func, args)


def latch(name, inputs, outputs, clocks, line, gap=0.6):
    """CML latch: sample pair, hold pair, clock pair, loads, tail and its bleeder."""
    in_p, in_n = inputs
    out_p, out_n = outputs
    clock_sample, clock_hold = clocks
    sample, hold, tail = f"latch_{name}_sample", f"latch_{name}_hold", f"latch_{name}_tail"
    return [
        lane(gap - 0.6 + RHIGH_LANE, resistor, "rhigh", 0.5, 40, tail, "gnd"),
        lane(gap - 0.6 + LOAD_LANE, resistor, "rppd", 1, 0.85, "vcc", out_p),
        lane(gap - 0.6 + LOAD_LANE + 3.2, resistor, "rppd", 1, 0.85, "vcc", out_n),
        seq(npn, 1, sample, clock_sample, tail, gap=gap),
        seq(mos, "nmos", 48, 0.5, 6, tail, line, "gnd", "gnd"),
        seq(npn, 1, hold, clock_hold, tail),
        seq(npn, 2, out_n, in_p, sample),
        seq(npn, 2, out_p, in_n, sample),
        seq(npn, 2, out_n, out_p, hold),
        seq(npn, 2, out_p, out_n, hold),
    ]


def mux(name, left, right, select, line, gap=0.6):
    """Final 2:1 mux: LEFT drives while select_p is high, RIGHT while select_n is."""
    out_p, out_n = f"{name}_p", f"{name}_n"
    left_e, right_e, tail = f"mux_{name}_left", f"mux_{name}_right", f"mux_{name}_tail"
    return [
        lane(gap + MUX_BLEED_LANE, resistor, "rhigh", 0.5, 8, tail, "gnd"),
        lane(gap + MUX_LOAD_LANE, resistor, "rppd", 2.5, 0.54, "vcc", out_p),
        lane(gap + MUX_LOAD_LANE + 3.0, resistor, "rppd", 2.5, 0.54, "vcc", out_n),
        seq(npn, 2, left_e, f"{select}_p", tail, gap=gap),
        seq(mos, "nmos", 160, 0.5, 20, tail, line, "gnd", "gnd"),
        seq(npn, 2, right_e, f"{select}_n", tail),
        seq(npn, 3, out_n, f"{left}_p", left_e),
        seq(npn, 3, out_p, f"{left}_n", left_e),
        seq(npn, 3, out_n, f"{right}_p", right_e),
        seq(npn, 3, out_p, f"{right}_n", right_e),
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


def tap_sinks(name, gap=0.6):
    """Sinks of a tap segment's select followers: HV cascode, LV sink on the tap line, bleeder."""
    out, sink = f"select_{name}", f"select_{name}_sink"
    return [
        seq(resistor, "rhigh", 0.5, 8, f"{sink}_p", "gnd", gap=gap),
        seq(mos, "nmos", 32, 0.5, 4, f"{sink}_p", "nbl_tap", "gnd", "gnd"),
        seq(mos, "nmosHV", 16, 0.5, 2, f"{out}_p", "cascode", f"{sink}_p", "gnd"),
        seq(mos, "nmosHV", 16, 0.5, 2, f"{out}_n", "cascode", f"{sink}_n", "gnd"),
        seq(mos, "nmos", 32, 0.5, 4, f"{sink}_n", "nbl_tap", "gnd", "gnd"),
        seq(resistor, "rhigh", 0.5, 8, f"{sink}_n", "gnd"),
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
        seq(upright, "rppd", 10, 1.65, "vcc", "clk5_p", gap=0.0),
        seq(upright, "rppd", 10, 1.65, "vcc", "clk5_n"),
        seq(npn, 1, "vcc", "vcc", "cascode_top", gap=1.0),
        seq(resistor, "rppd", 1, 0.7, "cascode_top", "cascode"),
        seq(mos, "nmosHV", 8, 0.5, 2, "cascode", "nbh_clk", "gnd", "gnd"),
        *amplifier("input", ("clk5_p", "clk5_n"), ("buffer_p", "buffer_n"), 4, 0.8, 10, gap=1.0),
        seq(mos, "nmosHV", 16, 0.5, 2, "buffer_n", "cascode", "dac_n", "gnd", gap=1.0),
        seq(mos, "nmosHV", 16, 0.5, 2, "buffer_p", "cascode", "dac_p", "gnd"),
        *amplifier("ck5o", ("buffer_p", "buffer_n"), ("ck5o_p", "ck5o_n"), 3, 0.9, 12, gap=1.0),
    ], [
        "vcc", "clk5_p", "clk5_n", ("cascode_top", "input_top", "ck5o_top"), ("input_tail", "ck5o_tail"),
        "cascode", "nbh_clk", "nbl_clk", "buffer_p", "buffer_n", "dac_n", "dac_p", "ck5o_p", "ck5o_n", "gnd",
    ])

    clock_row = Row("clock", [
        *tap_sinks("pre", gap=0.0),
        *sinks("latch_clock_even", gap=1.0),
        *sinks("latch_clock_odd", gap=1.0),
        *follower_pair("select_pre", gap=1.0),
        *follower_pair("latch_clock_even"),
        *follower_pair("latch_clock_odd"),
        *amplifier("clock", ("buffer_p", "buffer_n"), ("clock_p", "clock_n"), 3, 0.9, 12, gap=1.0),
        *follower_pair("select_main", gap=1.0),
        *follower_pair("latch_clock_late"),
        *follower_pair("select_post"),
        *sinks("select_main", gap=1.0),
        *sinks("latch_clock_late", gap=1.0),
        *tap_sinks("post", gap=1.0),
    ], [
        "vcc", ("clock_top", "select_pre_sink_p", "select_post_sink_p"),
        ("clock_tail", "select_pre_sink_n", "select_post_sink_n"),
        "buffer_p", "buffer_n", "nbl_clk", "nbh_clk", "nbl_tap", "cascode", "clock_p", "clock_n",
        "select_pre_p", "select_pre_n", "latch_clock_even_p", "latch_clock_even_n",
        "select_main_p", "select_main_n", "latch_clock_odd_p", "latch_clock_odd_n",
        "latch_clock_late_p", "latch_clock_late_n", "select_post_p", "select_post_n", "gnd",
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
        tuple(f"latch_e{k}_tail" for k in range(1, 5)), "nbl_dp", "nbl_tap", *even_clock, *late_clock,
        ("e_p", "even1_p", "even3_p"), ("e_n", "even1_n", "even3_n"),
        ("even_master_p", "even2_p"), ("even_master_n", "even2_n"), "gnd",
    ])

    mux_row = Row("mux", [
        *mux("pre", "even1", "odd2", "select_pre", "nbl_tap", gap=60.0),
        *mux("main", "odd3", "even2", "select_main", "nbl_dp", gap=2.0),
        *mux("post", "even3", "odd4", "select_post", "nbl_tap", gap=2.0),
    ], [
        "vcc", tuple(f"mux_{s}_left" for s in ("pre", "main", "post")),
        tuple(f"mux_{s}_right" for s in ("pre", "main", "post")),
        tuple(f"mux_{s}_tail" for s in ("pre", "main", "post")), "nbl_tap", "nbl_dp",
        "select_pre_p", "select_pre_n", "select_main_p", "select_main_n", "select_post_p", "select_post_n",
        ("even1_p", "odd3_p", "even3_p"), ("even1_n", "odd3_n", "even3_n"),
        ("odd2_p", "even2_p", "odd4_p"), ("odd2_n", "even2_n", "odd4_n"),
        ("pre_p", "main_p", "post_p"), ("pre_n", "main_n", "post_n"), "gnd",
    ])

    odd_row = Row("odd", [
        *latch("o1", ("o_p", "o_n"), ("odd_master_p", "odd_master_n"), odd_clock, "nbl_dp", gap=0.0),
        *latch("o2", ("odd_master_p", "odd_master_n"), ("odd1_p", "odd1_n"), odd_clock[::-1], "nbl_dp"),
        *latch("o3", ("odd1_p", "odd1_n"), ("odd2_p", "odd2_n"), odd_clock, "nbl_dp"),
        *latch("o4", ("odd2_p", "odd2_n"), ("odd3_p", "odd3_n"), late_clock[::-1], "nbl_dp"),
        *latch("o5", ("odd3_p", "odd3_n"), ("odd4_p", "odd4_n"), late_clock, "nbl_tap"),
    ], [
        "vcc", tuple(f"latch_o{k}_sample" for k in range(1, 6)), tuple(f"latch_o{k}_hold" for k in range(1, 6)),
        tuple(f"latch_o{k}_tail" for k in range(1, 6)), "nbl_dp", "nbl_tap", *odd_clock, *late_clock,
        "odd_master_p", "odd_master_n", ("o_p", "odd1_p"), ("o_n", "odd1_n"),
        ("odd2_p", "odd4_p"), ("odd2_n", "odd4_n"), "odd3_p", "odd3_n", "gnd",
    ])
    return [dac_row, input_row, clock_row, even_row, mux_row, odd_row]


PORTS = [
    "clk5_p", "clk5_n", "ck5o_p", "ck5o_n", "e_p", "e_n", "o_p", "o_n", "pre_p", "pre_n", "main_p", "main_n",
    "post_p", "post_n", "dcc0", "dcc1", "dcc2", "dcc3", "dcc4", "dcc5", "vcc", "vdd", "gnd",
    "nbl_clk", "nbh_clk", "nbl_dp", "nbl_tap",
]

# metal4 trunk x of each net that reaches more than one channel
TRUNKS = {
    "gnd": [-6.0, 317.0], "vcc": [-3.0, 320.0],
    "nbh_clk": 36.0, "cascode": 42.0, "latch_clock_even_p": 50.0, "latch_clock_even_n": 56.0,
    "latch_clock_odd_p": 64.0, "select_pre_p": 67.0, "latch_clock_odd_n": 72.0, "select_pre_n": 90.6,
    "dac_n": 95.7, "even1_p": 104.6, "nbl_clk": 110.0, "even1_n": 115.6, "buffer_p": 121.0,
    "dac_p": 126.0, "odd2_p": 130.0, "odd2_n": 137.6, "nbl_dp": 143.0, "buffer_n": 150.0,
    "select_main_p": 162.0, "select_main_n": 180.5, "latch_clock_late_n": 185.8, "odd3_p": 192.8,
    "odd3_n": 203.8, "latch_clock_late_p": 200.7, "even2_p": 207.8, "nbl_tap": 213.0,
    "even2_n": 218.8, "select_post_p": 236.4, "even3_p": 245.0, "even3_n": 250.0,
    "select_post_n": 266.5, "odd4_p": 295.7, "odd4_n": 303.9,
}

# x, size, top plate, bottom plate, and the row over whose channel each sits
CAPS = [
    (2.0, 4.1, "buffer_p", "gnd", "input"),
    (14.0, 4.1, "buffer_n", "gnd", "input"),
    (-30.0, 10.0, "cascode", "gnd", "input"),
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
