import argparse
import re
import sys

from benches.driver import CELLS, slice_deck, term_codes
from benches.tx_final import print_window
from intrel import sim

CODE_SETS = (
    {"pre": 0, "main": 50, "post": 0},
    {"pre": 1, "main": 48, "post": 1},
    {"pre": 7, "main": 28, "post": 15},
)
TAILS = {"pre": "tpre", "main": "tm", "post": "tpost"}


def hbts():
    """(instance, collector, emitter) of every npn13G2 in the driver, with nets as the bench sees them"""
    text = (sim.CELLS / "driver.spice").read_text().replace("\n+", " ")
    ports = None
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("xq") and "npn13g2" in line.lower():
            devices.append((words[0].lower(), words[1], words[3]))
    outside = {"txp": "txp", "txn": "txn", "vcc": "vccd", "gnd": "0"}

    def net(name):
        if name in ports:
            return outside.get(name, name)
        return f"xdrv.{name}"

    return [(name, net(c), net(e)) for name, c, e in devices]


def operating_point(ctx, codes, term_code, main_high, devices):
    bits = [1 if main_high else 0] * 4
    patterns = {"main": bits, "pre": bits, "post": bits}
    lines = [".control", "set num_threads=1", "op"]
    for name, c, e in devices:
        lines.append(f"print v({c})-v({e})")
        lines.append(f"print @q.xdrv.{name}.qnpn13g2[vbc]")
    for tail in TAILS.values():
        lines.append(f"print v(xdrv.{tail})")
    lines += [".endc", ""]
    pads = (ctx.vcc - 0.6, ctx.vcc)
    deck = slice_deck(ctx, codes, term_code, patterns, load=False, pads=pads, control="\n".join(lines))
    name = f"op_{term_code}_{codes['post']}_{int(main_high)}"
    log = sim.run(deck, ctx.rundir, name=name)
    values = [float(v) for v in re.findall(r"^(?:v\(|@).* = (\S+)$", log, re.M)]
    expected = 2 * len(devices) + len(TAILS)
    if len(values) != expected:
        raise sim.SimulationError(f"{name}: {len(values)} values printed, {expected} expected")
    vce = values[0 : 2 * len(devices) : 2]
    vbc = values[1 : 2 * len(devices) : 2]
    tails = dict(zip(TAILS, values[2 * len(devices) :]))
    return vce, vbc, {segment: tails[segment] for segment in TAILS if codes[segment] > 0}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, args.rundir or sim.ROOT / "build" / "run" / "driver" / f"op_{args.corner}", CELLS)

    (code_45, code_55), ohms = term_codes(ctx, [45.0, 55.0])
    print(f"term_code_45 = {code_45}")
    print(f"term_code_55 = {code_55}")
    devices = hbts()
    names = [name for name, _, _ in devices]
    vce_all, tails_all = [], []
    vbc_by_device = {name: [] for name in names}
    vce_by_device = {name: [] for name in names}
    for term_code in (code_45, code_55):
        for codes in CODE_SETS:
            for main_high in (True, False):
                vce, vbc, tails = operating_point(ctx, codes, term_code, main_high, devices)
                vce_all += vce
                tails_all += list(tails.values())
                for name, value in zip(names, vbc):
                    vbc_by_device[name].append(value)
                for name, value in zip(names, vce):
                    vce_by_device[name].append(value)
    print(f"vce_max_v = {max(vce_all):.3f}")
    print_window(ctx.corner, vbc_by_device, vce_by_device, names=("vbc_int_max_v", "vce_min_v"))
    print(f"tail_min_v = {min(tails_all):.3f}")
    print(f"tail_max_v = {max(tails_all):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        print(f"driver_op bench failed: {error}", file=sys.stderr)
        sys.exit(1)
