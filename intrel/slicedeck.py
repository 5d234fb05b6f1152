"""Decks of the whole slice: supplies, clock, bias, word source, codes, channel and receiver."""

import math
from dataclasses import dataclass, field

import numpy as np

from intrel import netlist, prbs, sim

WORDS = 512
# The settling run gives the final state of the slice with the clock held: the pads' levels, to
# which the channel's coupling capacitors are charged, and the HBT temperatures. Every bias node
# of the driver and predrivers is within 1 % by 17.3 ns (benches/drvbias.py, ss_hot).
SETTLE_NS = 40.0
# The lane holds the clock until those bias nodes have settled.
CLOCK_HOLD_NS = 18.0
# The logic raises dp_en at least this long before idle falls, and the lane's dp_en rises with the
# supplies, so idle falls at the first word boundary this long after power-up.
WAKE_LEAD_NS = 20.0
# wclk's first rise comes at least this long after the clock starts (2.74 ns at ff_cold)
FIRST_WCLK_NS = 2.5
WORD_NS = 4.0
RECEIVER_BIAS = 1.25
CLOCK_HZ = 5e9
CLOCK_SWING = 0.4
CLOCK_SHAPE = 2.0
BIAS_SOURCE = 2.5
BIAS_RESISTOR = 20.4e3
REFERENCE_OHM = 4.99e3
CELLS = [
    "ser40to8", "ring5", "cml2cmos", "cmos2cml", "cml_latch", "cml_latch_slow", "cml_mux2", "div2",
    "tx_final", "predrv", "driver", "term", "pad", "bias", "cal_cmp", "dcc_det",
]


@dataclass
class Setup:
    """What the bench around the slice does. Codes are fixed until the logic and the model set them."""

    stop_ns: float = 64.0
    done_word: int | None = 10
    step_ps: float = 4.0
    # against a 2 ps reference at tt the far end came 2.15 mV apart at a 4 ps limit, 1.12 mV at 3 ps;
    # 3.5 ps met the bound at tt but stopped with a time step too small at ss_hot and ss_cold
    max_step_ps: float | None = 3.0
    codes: dict = field(default_factory=lambda: {"pre": 2, "main": 40, "post": 8})
    term_code: int = 13
    dcc_code: int = 32
    mode_long: bool = True
    reset_word: int = 1
    idle_exit_word: int = 4
    seed: int = 0x7F
    word_source: bool = True
    power_up: bool = False
    clock_running: bool = True
    clock_start_ns: float = 0.0
    static_dp_en: bool = False
    # the word at which the word source drops dp_en, as the logic does in idle with power_down set
    dp_en_off_word: int | None = None
    channel: str = "long"
    solver: str = "klu"
    method: str = "trap"
    trtol: float = 7.0


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(ctx, setup):
    lines = ["* static codes through 1 kohm"]
    fields = [("pre", setup.codes["pre"], 3), ("main", setup.codes["main"], 6),
              ("post", setup.codes["post"], 4), ("t", setup.term_code, 5), ("dcc", setup.dcc_code, 6)]
    for name, value, width in fields:
        for k, bit in enumerate(bits_of(value, width)):
            lines.append(f"v{name}{k} s{name}{k} 0 {'{vdd}' if bit else 0}")
            lines.append(f"r{name}{k} s{name}{k} {name}{k} 1k")
    lines.append(f"vmode smode 0 {'{vdd}' if setup.mode_long else 0}")
    lines.append("rmode smode mode_long 1k")
    return "\n".join(lines)


def write_word_files(rundir, setup):
    """State file of the word source: state k holds what the logic drives after k wclk edges."""
    stream = prbs.prbs7(WORDS * 40, seed=setup.seed)
    words = prbs.words(stream, 40)
    states = int(setup.stop_ns / 4) + 4
    lines = []
    for state in range(states):
        idle = state < setup.idle_exit_word
        # the logic holds d at the zero word while idle is high
        word = [0] * 40 if idle else words[state - 1]
        done = setup.done_word is not None and state >= setup.done_word
        dp_en = setup.dp_en_off_word is None or state < setup.dp_en_off_word
        controls = [state >= setup.reset_word, idle, dp_en, done]
        outputs = " ".join(f"{int(bit)}s" for bit in list(word) + controls)
        lines.append(f"{state} {outputs} 0 -> {min(state + 1, states - 1)}")
    (rundir / "words.state").write_text("\n".join(lines) + "\n")


def idle_exit_word(hold_ns):
    """First word at which idle may fall, WAKE_LEAD_NS after dp_en rises with the supplies.

    State k of the word source starts at the k-th wclk rise, which comes at least
    hold_ns + FIRST_WCLK_NS + (k - 1) * WORD_NS after power-up. Reset is released at word 1,
    so idle falls at word 2 at the earliest.
    """
    words = math.ceil((WAKE_LEAD_NS - hold_ns - FIRST_WCLK_NS) / WORD_NS - 1e-9) + 1
    return max(words, 2)


def slice_text(cell_text):
    return cell_text + (sim.TOP / "tree.spice").read_text() + (sim.TOP / "tx_slice.spice").read_text()


def hbt_nets(cell_text):
    """Collector and emitter nets of every npn13G2 in the slice that can conduct, as ngspice names them.

    A device with its base on its emitter (the predrivers' neutralizing replicas) carries no current,
    and its collector may sit below its emitter by a small forward base-collector voltage.
    """
    text = slice_text(cell_text)
    ports, _ = netlist.subcircuits(text)["tx_slice"]
    devices = netlist.flatten(text, "tx_slice", ports, "xslice", leaves=())
    pairs = [(d.path, d.nets[0], d.nets[2]) for d in devices if d.master == "npn13g2" and d.nets[1] != d.nets[2]]
    if not pairs:
        raise RuntimeError("no npn13G2 found in the slice")
    return pairs


def rails(setup):
    if not setup.power_up:
        return "vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}"
    return "vvcc vcc 0 pwl(0 0 1n {vcc})\nvvdd vdd 0 pwl(0 0 1n {vdd})"


def bias_input(setup):
    """Bench reference of ibias: a fixed source through a resistor into the bias cell's diode.

    Every deck that holds the bias cell with the driver takes this one source, so that the model's
    pulses and the lane see the same ibias at each corner.
    """
    level = f"pwl(0 0 1.5n 0 2n {BIAS_SOURCE})" if setup.power_up else f"{BIAS_SOURCE}"
    return f"vbias sbias 0 {level}\nrbias sbias ibias {BIAS_RESISTOR:.6g}"


def clock_input(setup):
    """5 GHz clock DC-coupled from a 50 ohm source between vcc and vcc - 0.8 V, returned to ground."""
    if setup.clock_running:
        delay = setup.clock_start_ns * 1e-9
        # tanh of a cosine gives real edges (32 ps from 10 to 90 %, as a 40 ps ramp) with no
        # breakpoints, and starts from the held levels
        wave = (f"{CLOCK_SWING / math.tanh(CLOCK_SHAPE):.6g}"
                f"*tanh({CLOCK_SHAPE}*cos({2 * math.pi * CLOCK_HZ:.10g}*(time-{delay:.6g})))")
        held = f"time < {delay:.6g} ? {CLOCK_SWING:g}"
        clock_p = f"bckp sckp 0 v = {{vcc}} - {CLOCK_SWING:g} + ({held} : {wave})"
        clock_n = f"bckn sckn 0 v = {{vcc}} - {CLOCK_SWING:g} - ({held} : {wave})"
    elif setup.power_up:
        clock_p = "vckp sckp 0 pwl(0 0 1n {vcc})"
        clock_n = f"vckn sckn 0 pwl(0 0 1n {{vcc-{2 * CLOCK_SWING:g}}})"
    else:
        clock_p, clock_n = "vckp sckp 0 {vcc}", f"vckn sckn 0 {{vcc-{2 * CLOCK_SWING:g}}}"
    return f"""{clock_p}
{clock_n}
rckp sckp clk5_p 50
rckn sckn clk5_n 50"""


def logic_inputs(ctx, setup):
    if setup.word_source:
        d_digital = " ".join(f"dd{k}" for k in range(40))
        d_analog = " ".join(f"ad{k}" for k in range(40))
        resistors = "\n".join(f"rd{k} ad{k} d{k} 200" for k in range(40))
        return f"""* word source timed from wclk: a clocked state machine that changes 1 ns after each rise
aadc [wclk zero] [dwclk dzero] wclk_bridge
.model wclk_bridge adc_bridge(in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay=1p fall_delay=1p)
vzero zero 0 0
awords [dzero] dwclk dzero [{d_digital} drst didle dden ddone] wordsrc
.model wordsrc d_state(clk_delay=1n reset_delay=1n state_file="words.state" reset_state=0)
adac [{d_digital} drst didle dden ddone] [{d_analog} arst aidle aden done] word_bridge
.model word_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
{resistors}
rrst arst rst_n 200
ridle aidle idle 200
rden aden dp_en 200
rdone done 0 1meg"""
    # the logic's reset values: word zero, reset held, idle, data path off
    lines = ["* logic inputs at their reset values"]
    lines += [f"rd{k} d{k} 0 200" for k in range(40)]
    lines += ["rrst rst_n 0 200", "vidle sidle 0 {vdd}", "ridle sidle idle 200"]
    lines += ["vden sden 0 {vdd}", "rden sden dp_en 200"] if setup.static_dp_en else ["rden dp_en 0 200"]
    return "\n".join(lines)


def ic_lines(initial):
    if not initial:
        return ""
    return "\n".join(f".ic v({net})={value:.9g}" for net, value in sorted(initial.items()))


def option_lines(setup):
    # XSPICE models pull trtol down to xtrtol, so both are set
    return (f".options method={setup.method} {setup.solver} reltol=1e-3 "
            f"trtol={setup.trtol:g} xtrtol={setup.trtol:g} interp noinit")


def analysis_lines(setup, saves, analysis):
    if analysis == "settle":
        # every node voltage at a coarse step: only the last point is used
        return f"tran 1n {setup.stop_ns}n 0 100p uic"
    uic = " uic" if setup.power_up else ""
    limit = f" 0 {setup.max_step_ps}p" if setup.max_step_ps else ""
    # the word source raises done once enough words have gone for the comparison window,
    # so a corner whose clock starts late runs longer and stop_ns is only a bound
    stop = "stop when v(done) > 0.5\n" if setup.word_source and setup.done_word is not None else ""
    return f"{stop}save {' '.join(saves)}\ntran {setup.step_ps}p {setup.stop_ns}n{limit}{uic}\nrusage all"


def settling_run(ctx, setup, settle_ns=SETTLE_NS):
    """Every node voltage of a settling run from power-up with the clock held.

    A DC operating point of the whole slice is unreliable, since the latches and the
    trip-point-biased clock converter have several solutions. The settling run starts from
    zero with the supplies, the clock source held at its mean and every logic input at its
    start value. The channel is left out: its DC state follows from the lane's own
    operating point, and charging it from zero would launch a common-mode wave that rings
    in the lossless lines.
    """
    # Only the end state is used, so the run is integrated with gear: under the trapezoidal rule the
    # power-up rang at ff_cold until an idle pair's self-heating took a NaN at 5.4 ns.
    settle = Setup(**{**setup.__dict__, "word_source": False, "power_up": True, "channel": None,
                      "clock_running": False, "static_dp_en": True, "stop_ns": settle_ns,
                      "method": "gear"})
    rundir = ctx.rundir / "settle"
    sim.run(deck(ctx, settle, [], analysis="settle"), rundir, "settle")
    raw = sim.read_raw(rundir / "slice.raw")
    if raw["time"][-1] < settle_ns * 1e-9 * (1 - 1e-6):
        raise sim.SimulationError(f"settling run ended at {raw['time'][-1]:.4g} s")
    nodes = {name[2:-1]: values for name, values in raw.items()
             if name.startswith("v(") and "#" not in name}
    if len(nodes) < 100:
        raise sim.SimulationError(f"settling run gave only {len(nodes)} node voltages")
    return raw["time"], nodes


COMPARATOR_NODES = ("xslice.xcal.", "xslice.xdcc.", "cal_out", "dcc_out")


def is_thermal(net):
    """Self-heating nodes of the HBTs and resistors, in kelvin above ambient."""
    return net.endswith((".t", ".dt"))


def slow_nodes(time_s, nodes, at_s, fraction=0.01, floor=1e-3):
    """Electrical nodes of the data path that at_s into the settling run are not yet within fraction of their final value.

    Returns (net, value at at_s, final value) for each, the largest miss first. A node whose
    final value is under floor / fraction in size is judged against floor instead.
    """
    late = []
    for net, values in nodes.items():
        # the comparators sit off the data path and wait for the calibration's own settling
        if is_thermal(net) or net.startswith(COMPARATOR_NODES):
            continue
        final = float(values[-1])
        value = float(np.interp(at_s, time_s, values))
        if abs(value - final) > max(fraction * abs(final), floor):
            late.append((net, value, final))
    return sorted(late, key=lambda item: -abs(item[1] - item[2]))


def line_state(channel):
    """The channel carries no DC, so every node behind its coupling capacitors sits at the receiver's bias."""
    library = netlist.subcircuits((sim.ROOT / "channel" / f"{channel}.spice").read_text())
    ports, body = library[f"channel_{channel}_side"]
    nets = set()
    for line in body:
        words = line.split()
        count = 4 if words[0][0].lower() == "t" else 2
        nets.update(w.lower() for w in words[1:1 + count])
    nets -= {"0", ports[0], ports[1]}
    state = {"rxp": RECEIVER_BIAS, "rxn": RECEIVER_BIAS}
    for side in ("xp", "xn"):
        state.update({f"xchan.{side}.{net}": RECEIVER_BIAS for net in nets})
    return state


def warm_state(nodes, channel):
    """Start values for a lane that powers up: the nodes that settle far slower than the slice.

    Started from the settling run's whole node state, the lane's first time point failed with
    a NaN in an HBT's self-heating at every corner (doc/notes/lane-operating-point.md), so the
    lane powers up from zero with the clock held. Only the thermal nodes (about 5 ns of rth
    times cth, behind bias that takes several ns to arrive), the pads, to which the channel's
    coupling capacitors are charged, and every channel node at the receiver's bias are given
    their settled values. Electrical nodes get none, since a node held above a supply that
    starts from zero forward-biases its junctions.
    """
    warm = {net: float(values[-1]) for net, values in nodes.items() if is_thermal(net)}
    warm.update({"txp": float(nodes["txp"][-1]), "txn": float(nodes["txn"][-1])})
    warm.update(line_state(channel))
    return warm


def deck(ctx, setup, saves, analysis="tran", initial=None):
    ports = netlist.subcircuits((sim.TOP / "tx_slice.spice").read_text())["tx_slice"][0]
    far_end = f"""* channel and far-end receiver
xchan txp txn rxp rxn channel_{setup.channel}
xrxpadp rxp vrxrail 0 pad
xrxpadn rxn vrxrail 0 pad
rrxp rxp vrx 50
rrxn rxn vrx 50""" if setup.channel else "* no channel while settling"
    channel_include = f".include {sim.ROOT / 'channel' / (setup.channel + '.spice')}" if setup.channel else ""
    return f"""* intrel slice, corner {ctx.corner}
{ctx.header}
{ctx.netlist}
.include {sim.TOP / 'tree.spice'}
.include {sim.TOP / 'tx_slice.spice'}
{channel_include}

{rails(setup)}
{bias_input(setup)}
vrx vrx 0 {RECEIVER_BIAS}
vrxrail vrxrail 0 {{vcc}}

* 5 GHz clock
{clock_input(setup)}

{logic_inputs(ctx, setup)}
cwclk wclk 0 30f
ccal cal_out 0 10f
cdcc dcc_out 0 10f
{code_sources(ctx, setup)}

* off-chip reference resistor of the calibration
rrref rref 0 {REFERENCE_OHM:.6g}

xslice {" ".join(ports)} tx_slice

{far_end}

{option_lines(setup)}
{ic_lines(initial)}
.control
set num_threads=1
{analysis_lines(setup, saves, analysis)}
write slice.raw
.endc
.end
"""
