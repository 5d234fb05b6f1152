"""Power bench: the supply current of every block of the slice in long mode, with the clock and data running."""

import os

os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse
import hashlib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from intrel import measure, netlist, sim, slicedeck

BIT_RATE = 10e9
SUPPLIES = ("vcc", "vdd")

# Term, dcc, pre, main and post codes that the logic found on the model at each corner in the
# clean-clone run. The training costs about as much as this whole bench, so it is not rerun here.
CODES = {
    "tt": (13, 32, 2, 33, 15),
    "ss_hot": (22, 32, 2, 33, 15),
    "ss_cold": (18, 32, 2, 33, 15),
    "ff_cold": (6, 32, 2, 33, 15),
}

# the window opens at the first wclk rise this long after idle falls and holds whole words
EXIT_SETTLE_NS = 2.5
WINDOW_WORDS = 3
STEP_PS = 4.0
MAX_STEP_PS = 5.0
# bound on the run after the clock starts; the word source stops it one word after the window
CLOCKED_NS = 30.0
# in the idle run the window opens at the first wclk rise this long after dp_en falls
IDLE_SETTLE_NS = 6.0

# the vcc rail's current may move this much from the window's first word to its last
SETTLED_PCT = 1.0
# a block that returns more than this to its supply points to a swapped meter
REVERSE_FLOOR_A = 1e-6
BALANCE_FLOOR_A = 1e-6
BALANCE_FRACTION = 1e-4

# a netlist need not hold every block named here, but each group must keep one
ENERGY_GROUPS = {
    "clocking": ("div2", "cml2cmos", "ring5", "tx_final"),
    "serialisation": ("ser40to8", "cmos2cml", "cml_latch", "cml_mux2"),
    "predrivers": ("predrv_pre", "predrv_main", "predrv_post"),
    "driver": ("driver", "term", "pad"),
    "rest": ("bias", "cal_cmp", "dcc_det"),
}
TREE_BLOCKS = ("div2", "cmos2cml", "cml_latch", "cml_mux2")


@dataclass(frozen=True)
class Meter:
    source: str
    block: str
    supply: str
    instance: str


@dataclass(frozen=True)
class BenchResistor:
    name: str
    group: str
    source: str
    pin: str
    ohms: float


# arithmetic

def power_mw(current_a, volts):
    return current_a * volts * 1e3


def energy_pj(power_mw_value, bit_rate=BIT_RATE):
    if bit_rate <= 0:
        raise ValueError(f"bit rate must be positive, got {bit_rate}")
    return power_mw_value * 1e-3 / bit_rate * 1e12


def block_powers(currents, volts):
    """Power of each block in mW from {(block, supply): mean current in A} and {supply: V}."""
    powers = {}
    for (block, supply), current in currents.items():
        if supply not in volts:
            raise ValueError(f"no voltage for supply {supply} of {block}")
        if current < -REVERSE_FLOOR_A:
            raise ValueError(f"{block} returns {-current * 1e3:.4g} mA to {supply}: a meter of the wrong sign")
        powers[block] = powers.get(block, 0.0) + power_mw(current, volts[supply])
    return powers


def group_of(block):
    """Energy group of a block. A variant of a grouped cell (cml_latch_slow of cml_latch) joins its group."""
    for group, blocks in ENERGY_GROUPS.items():
        if block in blocks:
            return group
    bases = [base for blocks in ENERGY_GROUPS.values() for base in blocks if block.startswith(base + "_")]
    if not bases:
        raise ValueError(f"{block} is in no energy group")
    return group_of(max(bases, key=len))


def energy_split(powers, bit_rate=BIT_RATE):
    """Energy per bit of each group in pJ; every block must find a group, and every group a block."""
    totals, members = dict.fromkeys(ENERGY_GROUPS, 0.0), dict.fromkeys(ENERGY_GROUPS, 0)
    for block, value in powers.items():
        group = group_of(block)
        totals[group] += value
        members[group] += 1
    empty = [group for group, count in members.items() if count == 0]
    if empty:
        raise ValueError(f"no meter in {' '.join(empty)}")
    return {group: energy_pj(total, bit_rate) for group, total in totals.items()}


def in_tree(block):
    return any(block == base or block.startswith(base + "_") for base in TREE_BLOCKS)


def check_balance(currents, rails):
    """Each rail's current must be the sum of its block meters, or some current bypasses them."""
    for supply, rail in rails.items():
        metered = sum(current for (_, pin), current in currents.items() if pin == supply)
        if abs(rail - metered) > max(BALANCE_FLOOR_A, BALANCE_FRACTION * abs(rail)):
            raise ValueError(f"{supply} gives {rail * 1e3:.6g} mA but its meters read {metered * 1e3:.6g} mA")


# meters

def block_name(instance, master):
    if master == "predrv":
        return "predrv_" + instance.removeprefix("xprd")
    return master


def meter_lines(lines, leaves, scope, inner=()):
    """LINES of a subcircuit body with the vcc and vdd pins of every leaf instance moved behind a 0 V source.

    LEAVES maps each leaf cell to its ports. Instances of the subcircuits in INNER are left alone,
    since their own bodies are metered. Any other element on a supply net is refused, since its
    current would reach the rail past every meter.
    """
    out, meters = [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            out.append(line)
            continue
        if head.startswith("x"):
            instance, nets, master = netlist.instance_words(line)
            if master in inner:
                out.append(line)
                continue
            if master in leaves:
                ports = leaves[master]
                if len(ports) != len(nets) or words[1 + len(nets)].lower() != master:
                    raise ValueError(f"{scope}.{instance}: {master} has {len(ports)} ports, called with {len(nets)}")
                for k, port in enumerate(ports):
                    if port not in SUPPLIES:
                        continue
                    if nets[k] != port:
                        raise ValueError(f"{scope}.{instance}: {port} pin on {nets[k]}")
                    local = f"{port}_{instance}"
                    source = f"vsupply_{instance}_{port}"
                    words[1 + k] = local
                    out.append(f"{source} {port} {local} 0")
                    meters.append(Meter(f"v.{scope}.{source}", block_name(instance, master), port,
                                        f"{scope}.{instance}"))
                line = " ".join(words)
        nodes = {word.lower() for word in line.split()[1:] if "=" not in word}
        if nodes & set(SUPPLIES):
            raise ValueError(f"{scope}: {words[0]} reaches {' '.join(sorted(nodes & set(SUPPLIES)))} without a meter")
        out.append(line)
    return out, meters


def metered_slice(cell_text, cells=None):
    """tree and tx_slice as the slice's own netlists give them, every leaf instance metered, and the meters."""
    cells = slicedeck.CELLS if cells is None else cells
    library = netlist.subcircuits(cell_text)
    missing = [cell for cell in cells if cell not in library]
    if missing:
        raise ValueError(f"cells missing from the netlist: {' '.join(missing)}")
    leaves = {cell: library[cell][0] for cell in cells}

    tree_path, slice_path = sim.TOP / "tree.spice", sim.TOP / "tx_slice.spice"
    slice_lines = netlist.logical_lines(slice_path.read_text(), slice_path.parent)
    tree_instances = [netlist.instance_words(line)[0] for line in slice_lines
                      if line.lower().startswith("x") and netlist.instance_words(line)[2] == "tree"]
    if len(tree_instances) != 1:
        raise ValueError(f"tx_slice holds {len(tree_instances)} trees")

    tree_text, tree_meters = meter_lines(netlist.logical_lines(tree_path.read_text(), tree_path.parent),
                                         leaves, f"xslice.{tree_instances[0]}")
    slice_text, slice_meters = meter_lines(slice_lines, leaves, "xslice", inner=("tree",))
    return "\n".join(tree_text + slice_text) + "\n", tree_meters + slice_meters


def bench_resistors(deck_text, slice_ports):
    """Resistors of the deck's top level from a bench source to a slice pin, by what they carry."""
    found, depth = [], 0
    for line in netlist.logical_lines(deck_text.split(".control", 1)[0]):
        words = line.split()
        head = words[0].lower()
        depth += (head == ".subckt") - (head == ".ends")
        if depth or not head.startswith("r") or len(words) < 4:
            continue
        nodes = [word.lower() for word in words[1:3]]
        pins = [node for node in nodes if node in slice_ports]
        if len(pins) != 1:
            continue
        pin = pins[0]
        source = nodes[1 - nodes.index(pin)]
        if pin.startswith("clk5"):
            group = "clock"
        elif pin == "ibias":
            group = "bias"
        elif pin == "rref":
            group = "reference"
        elif re.fullmatch(r"d\d+|rst_n|idle|dp_en", pin):
            group = "logic"
        else:
            group = "codes"
        found.append(BenchResistor(words[0].lower(), group, source, pin, netlist.number(words[3])))
    return found


# deck

def setup_for(codes, hold_ns):
    term, dcc, pre, main, post = codes
    setup = slicedeck.Setup(stop_ns=hold_ns + CLOCKED_NS, step_ps=STEP_PS, max_step_ps=MAX_STEP_PS,
                            codes={"pre": pre, "main": main, "post": post}, term_code=term, dcc_code=dcc,
                            mode_long=True, method="gear", channel=None)
    # Idle falls at the word that the logic's wake lead allows, as in the lane. With idle low from
    # power-up the driver's idle pair xqiqn2 stopped the run with a time step too small.
    setup.idle_exit_word = slicedeck.idle_exit_word(hold_ns)
    # wclk can rise once while vdd ramps, and the word source counts that rise too, so done comes
    # one word late at a corner where it does not
    setup.done_word = setup.idle_exit_word + 1 + WINDOW_WORDS
    setup.power_up = True
    setup.clock_start_ns = hold_ns
    return setup


def idle_setup_for(codes, hold_ns):
    """The same run held in idle, with dp_en dropped where idle would have fallen, as power_down does."""
    setup = setup_for(codes, hold_ns)
    setup.dp_en_off_word = setup.idle_exit_word
    setup.idle_exit_word = setup.done_word + 4 + int(setup.stop_ns / 4)
    setup.done_word = setup.dp_en_off_word + 3 + WINDOW_WORDS
    setup.stop_ns += 8.0
    return setup


def power_deck(ctx, setup, meters_text, saves, initial):
    text = slicedeck.deck(ctx, setup, saves, initial=initial)
    for name in ("tree.spice", "tx_slice.spice"):
        include = f".include {sim.TOP / name}"
        if include not in text:
            raise ValueError(f"the slice deck no longer includes {name}")
        text = text.replace(include, meters_text if name == "tree.spice" else "")
    # every solution point is kept, so that the averages integrate the currents the solver found
    options = slicedeck.option_lines(setup)
    if options not in text:
        raise ValueError("the slice deck's options line has changed")
    return text.replace(options, options.replace(" interp", ""))


def saves_for(meters, resistors):
    vectors = [f"i({meter.source})" for meter in meters] + ["i(vvcc)", "i(vvdd)"]
    nets = {"wclk", "idle", "done"}
    for resistor in resistors:
        nets.update((resistor.source, resistor.pin))
    nets -= {"0", "gnd"}
    return vectors + [f"v({net})" for net in sorted(nets)]


# analysis

def vector(raw, name):
    try:
        values = raw[name]
    except (KeyError, TypeError):
        raise ValueError(f"the record has no {name}") from None
    return np.asarray(values, dtype=float)


def word_edges(raw, vdd, event="idle", settle_ns=EXIT_SETTLE_NS):
    """The fall of EVENT (idle, or dp_en in the idle run), and the wclk rises that bound the window's words
    from the first that comes SETTLE_NS after it."""
    time_s = vector(raw, "time")
    falls = measure.rising_edges(time_s, -vector(raw, f"v({event})"), -0.5 * vdd)
    if len(falls) == 0:
        raise RuntimeError(f"{event} never fell")
    edges = measure.rising_edges(time_s, vector(raw, "v(wclk)"), 0.5 * vdd)
    edges = edges[edges > falls[0] + settle_ns * 1e-9]
    if len(edges) < WINDOW_WORDS + 1:
        raise RuntimeError(f"wclk rose {len(edges)} times once {event} had fallen, {WINDOW_WORDS + 1} needed")
    return falls[0], edges[:WINDOW_WORDS + 1]


def mean_currents(raw, meters, start, stop):
    time_s = vector(raw, "time")
    currents = {}
    for meter in meters:
        key = (meter.block, meter.supply)
        currents[key] = currents.get(key, 0.0) + measure.mean_over(
            time_s, vector(raw, f"i({meter.source})"), start, stop)
    return currents


def rail_currents(raw, start, stop):
    time_s = vector(raw, "time")
    return {supply: -measure.mean_over(time_s, vector(raw, f"i(v{supply})"), start, stop) for supply in SUPPLIES}


def bench_powers(raw, resistors, start, stop):
    """Power that each group of bench sources delivers into the slice's pins, in mW; the resistors are left out."""
    time_s = vector(raw, "time")

    def volts(net):
        return 0.0 if net in ("0", "gnd") else vector(raw, f"v({net})")

    powers = {}
    for resistor in resistors:
        pin = volts(resistor.pin)
        into = np.broadcast_to(pin * (volts(resistor.source) - pin) / resistor.ohms, time_s.shape)
        powers[resistor.group] = powers.get(resistor.group, 0.0) + 1e3 * measure.mean_over(time_s, into, start, stop)
    return powers


def clock_termination_current(raw, resistors, start, stop):
    """Mean current out of the clock pins into the bench source, which tx_final's input terminations carry."""
    time_s = vector(raw, "time")
    clock = [resistor for resistor in resistors if resistor.group == "clock"]
    if not clock:
        raise ValueError("no clock source resistors")
    return sum(measure.mean_over(time_s, (vector(raw, f"v({r.pin})") - vector(raw, f"v({r.source})")) / r.ohms,
                                 start, stop) for r in clock)


def analyse(raw, meters, resistors, vcc, vdd, idle=False):
    """Each block's power over the window; with IDLE, over a window of the slice held in idle with dp_en low."""
    volts = {"vcc": vcc, "vdd": vdd}
    if idle:
        exit_s, edges = word_edges(raw, vdd, "dp_en", IDLE_SETTLE_NS)
        if np.min(vector(raw, "v(idle)")[vector(raw, "time") >= edges[0]]) < 0.5 * vdd:
            raise RuntimeError("idle fell in the idle run")
    else:
        exit_s, edges = word_edges(raw, vdd)
    start, stop = edges[0], edges[-1]
    currents = mean_currents(raw, meters, start, stop)
    rails = rail_currents(raw, start, stop)
    check_balance(currents, rails)
    powers = block_powers(currents, volts)
    energies = energy_split(powers)

    # the rails over the first and the last word of the window
    first, last = rail_currents(raw, edges[0], edges[1]), rail_currents(raw, edges[-2], edges[-1])
    drift = {supply: 100 * (last[supply] - first[supply]) / first[supply] for supply in SUPPLIES}

    event = "dp_en_off_ns" if idle else "idle_exit_ns"
    figures = {event: exit_s * 1e9, "window_start_ns": start * 1e9, "window_ns": (stop - start) * 1e9}
    for block in sorted(powers):
        figures[f"block_{block}_mw"] = powers[block]
    figures["block_tree_mw"] = sum(value for block, value in powers.items() if in_tree(block))
    # part of tx_final's figure, not beside it
    figures["block_tx_final_terminations_mw"] = power_mw(clock_termination_current(raw, resistors, start, stop), vcc)
    for (block, supply), current in sorted(currents.items()):
        figures[f"current_{block}_{supply}_ma"] = current * 1e3
    for supply in SUPPLIES:
        figures[f"current_{supply}_ma"] = rails[supply] * 1e3
        figures[f"power_{supply}_mw"] = power_mw(rails[supply], volts[supply])
    figures["power_total_mw"] = sum(powers.values())
    # no bits go in idle, so the idle run gives power alone
    if not idle:
        for group, value in energies.items():
            figures[f"energy_{group}_pj"] = value
        figures["energy_total_pj"] = energy_pj(figures["power_total_mw"])
        # the lane's own figure on the rails, over the same window
        figures["energy_rails_pj"] = 1e12 * measure.energy_per_bit(
            vector(raw, "time"), measure.lane_supplies(raw, vcc, vdd), start, stop, BIT_RATE)
    for group, value in sorted(bench_powers(raw, resistors, start, stop).items()):
        figures[f"bench_{group}_mw"] = value
    for supply in SUPPLIES:
        figures[f"settling_{supply}_pct"] = drift[supply]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir")
    parser.add_argument("--codes", type=int, nargs=5, metavar=("TERM", "DCC", "PRE", "MAIN", "POST"),
                        help="codes in place of the corner's trained ones")
    parser.add_argument("--hold-ns", type=float, default=slicedeck.CLOCK_HOLD_NS)
    parser.add_argument("--settle-ns", type=float, default=slicedeck.SETTLE_NS)
    # the lane's integration is trap at 3 ps
    parser.add_argument("--method", choices=["gear", "trap"], default="gear")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_PS)
    parser.add_argument("--idle", action="store_true",
                        help="hold the slice in idle with dp_en low, as power_down leaves it")
    parser.add_argument("--netlists", type=Path,
                        help="folder holding cells/ and top/ to read in place of the work tree's")
    args = parser.parse_args()

    if args.netlists:
        if not (args.netlists / "cells").is_dir() or not (args.netlists / "top").is_dir():
            raise ValueError(f"{args.netlists} holds no cells/ and top/")
        sim.CELLS, sim.TOP = args.netlists.resolve() / "cells", args.netlists.resolve() / "top"
        netlist.TOP = sim.TOP

    rundir = Path(args.rundir or sim.ROOT / "build" / "run-power" / (args.corner + ("-idle" if args.idle else "")))
    cells = slicedeck.CELLS
    if args.netlists:
        # an older folder lacks the cells added since, and its top level calls none of them
        cells = [cell for cell in cells if (sim.CELLS / f"{cell}.spice").exists()]
    ctx = sim.Context(args.corner, rundir, cells)
    codes = tuple(args.codes) if args.codes else CODES[ctx.corner]
    setup = (idle_setup_for if args.idle else setup_for)(codes, args.hold_ns)
    setup.method, setup.max_step_ps = args.method, args.max_step_ps
    for name, value in zip(("term_code", "dcc_code", "pre_code", "main_code", "post_code"), codes):
        print(f"{name} = {value}")

    meters_text, meters = metered_slice(ctx.netlist, cells)
    # other benches change the cells between runs, so each run names the netlist it read
    digest = hashlib.sha256((ctx.netlist + meters_text).encode()).hexdigest()[:12]
    print(f"slice netlist sha256 {digest}", file=sys.stderr)
    ports = netlist.subcircuits((sim.TOP / "tx_slice.spice").read_text())["tx_slice"][0]
    resistors = bench_resistors(slicedeck.deck(ctx, setup, []), set(ports))
    if not any(resistor.group == "clock" for resistor in resistors):
        raise ValueError("no clock source resistors found in the slice deck")

    # thermal nodes from the lane's settling run; the electrical nodes power up with the supplies
    settle_time, settle_nodes = slicedeck.settling_run(ctx, setup, args.settle_ns)
    initial = {net: float(values[-1]) for net, values in settle_nodes.items() if slicedeck.is_thermal(net)}
    cpu_settle = sum(cpu for deck, cpu in sim.RUN_CPU.items() if Path(deck).parent == ctx.rundir / "settle")

    slicedeck.write_word_files(ctx.rundir, setup)
    deck = power_deck(ctx, setup, meters_text, saves_for(meters, resistors), initial)
    try:
        sim.run(deck, ctx.rundir, "power")
    finally:
        cpu_power = sim.RUN_CPU.get(str(ctx.rundir / "power.sp"), 0.0)
        print(f"cpu_settle_s = {cpu_settle:.6g}")
        print(f"cpu_power_s = {cpu_power:.6g}", flush=True)
    raw = sim.read_raw(ctx.rundir / "slice.raw")

    figures = analyse(raw, meters, resistors, ctx.vcc, ctx.vdd, idle=args.idle)
    late = slicedeck.slow_nodes(settle_time, settle_nodes, figures["window_start_ns"] * 1e-9)
    for net, value, final in late[:20]:
        print(f"not settled when the window opens: {net} {value:.4f} V, {final:.4f} V settled", file=sys.stderr)
    figures["unsettled_nodes"] = len(late)
    figures["meters"] = len(meters)
    figures["power_ns"] = float(raw["time"][-1]) * 1e9
    figures["cpu_s"] = cpu_settle + cpu_power
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))

    # vdd follows the data, so only the vcc rail is held to the bound
    if abs(figures["settling_vcc_pct"]) > SETTLED_PCT:
        raise RuntimeError(f"vcc current moved {figures['settling_vcc_pct']:.3g} % from the window's first word to its last")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, RuntimeError, ValueError, KeyError) as error:
        print(f"power failed: {error}", file=sys.stderr)
        sys.exit(1)
