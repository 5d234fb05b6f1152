"""Lane bench: the whole transistor slice sending PRBS7 through the long channel."""

import argparse
import resource
import subprocess
import sys

import numpy as np

from intrel import measure, netlist, prbs, sim

UI = 100e-12
BIT_RATE = 1 / UI
WORDS = 512
CELLS = [
    "ser40to8", "ring5", "cml2cmos", "cmos2cml", "cml_latch", "cml_mux2", "div2",
    "tx_final", "predrv", "driver", "term", "pad", "bias",
]

# fixed codes until the logic and the model supply them
LONG_CODES = {"pre": 2, "main": 40, "post": 8}
TERM_CODE = 16
DCC_CODE = 32

# word counts at which the word source releases reset and leaves idle
RESET_WORD = 1
IDLE_EXIT_WORD = 3


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(ctx, codes, term_code, dcc_code, mode_long):
    lines = ["* static codes through 1 kohm"]
    fields = [("pre", codes["pre"], 3), ("main", codes["main"], 6), ("post", codes["post"], 4),
              ("t", term_code, 5), ("dcc", dcc_code, 6)]
    for name, value, width in fields:
        for k, bit in enumerate(bits_of(value, width)):
            lines.append(f"v{name}{k} s{name}{k} 0 {ctx.vdd if bit else 0}")
            lines.append(f"r{name}{k} s{name}{k} {name}{k} 1k")
    lines.append(f"vmode smode 0 {ctx.vdd if mode_long else 0}")
    lines.append("rmode smode mode_long 1k")
    return "\n".join(lines)


def write_word_files(rundir, seed):
    stream = prbs.prbs7(WORDS * 40, seed=seed)
    words = prbs.words(stream, 40)
    with open(rundir / "words.hex", "w") as handle:
        for word in words:
            handle.write(f"{int(sum(int(b) << k for k, b in enumerate(word))):010x}\n")
    with open(rundir / "control.hex", "w") as handle:
        handle.write(f"{RESET_WORD:08x}\n{IDLE_EXIT_WORD:08x}\n{0:08x}\n")
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(rundir / "wordsrc.vvp"), str(sim.ROOT / "benches" / "wordsrc.v")],
        check=True,
    )


def hbt_nets(cell_text):
    """Collector and emitter nets of every npn13G2 in the slice, as ngspice names them."""
    text = cell_text + (sim.TOP / "tree.spice").read_text() + (sim.TOP / "tx_slice.spice").read_text()
    ports, _ = netlist.subcircuits(text)["tx_slice"]
    devices = netlist.flatten(text, "tx_slice", ports, "xslice", leaves=())
    pairs = [(d.path, d.nets[0], d.nets[2]) for d in devices if d.master == "npn13g2"]
    if not pairs:
        raise RuntimeError("no npn13G2 found in the slice")
    return pairs


def deck(ctx, stop_ns, hbts, codes, term_code, dcc_code):
    ports = netlist.subcircuits((sim.TOP / "tx_slice.spice").read_text())["tx_slice"][0]
    slice_nets = " ".join(ports)
    half = 100e-12
    edge = 40e-12
    clock = (f"pulse({{vcc}} {{vcc-0.8}} 0 {edge} {edge} {half - edge} {2 * half})",
             f"pulse({{vcc-0.8}} {{vcc}} 0 {edge} {edge} {half - edge} {2 * half})")
    d_digital = " ".join(f"dd{k}" for k in range(40))
    d_analog = " ".join(f"ad{k}" for k in range(40))
    word_resistors = "\n".join(f"rd{k} ad{k} d{k} 200" for k in range(40))
    saved = {"xslice.txp", "xslice.txn"}
    for _, collector, emitter in hbts:
        saved.update((collector, emitter))
    saved.discard("0")
    save_nets = " ".join(f"v({n})" for n in sorted(saved))
    return f"""* intrel lane, corner {ctx.corner}
{ctx.header}
{ctx.netlist}
.include {sim.TOP / 'tree.spice'}
.include {sim.TOP / 'tx_slice.spice'}
.include {sim.ROOT / 'channel' / 'long.spice'}

vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vrx vrx 0 1.25
vrxrail vrxrail 0 {{vcc}}

* 5 GHz clock and bias current through 50 ohm
vckp sckp 0 {clock[0]}
vckn sckn 0 {clock[1]}
rckp sckp clk5_p 50
rckn sckn clk5_n 50
iib 0 sib pwl(0 100u)
rib sib ibias 50

* word source timed from wclk
aadc [wclk] [dwclk] wclk_bridge
.model wclk_bridge adc_bridge(in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay=1p fall_delay=1p)
awords [dwclk] [{d_digital} drst didle dden] wordsrc
.model wordsrc d_cosim simulation="ivlng" sim_args=["wordsrc.vvp"]
adac [{d_digital} drst didle dden] [{d_analog} arst aidle aden] word_bridge
.model word_bridge dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)
{word_resistors}
rrst arst rst_n 200
ridle aidle idle 200
rden aden dp_en 200
cwclk wclk 0 30f
{code_sources(ctx, codes, term_code, dcc_code, mode_long=True)}

xslice {slice_nets} tx_slice

* long channel and far-end receiver
xchan txp txn rxp rxn channel_long
xrxpadp rxp vrxrail 0 pad
xrxpadn rxn vrxrail 0 pad
rrxp rxp vrx 50
rrxn rxn vrx 50

.options method=gear reltol=1e-3 interp
.control
set num_threads=1
save {save_nets} v(rxp) v(rxn) v(wclk) v(idle) i(vvcc) i(vvdd) {" ".join(f"v(d{k})" for k in range(40))}
tran 2p {stop_ns}n
write lane.raw
.endc
.end
"""


def sent_stream(time_s, raw, edges):
    """Words at the d pins, read 3 ns after each wclk rise, d[0] first."""
    bits = []
    for edge in edges:
        instant = edge + 3e-9
        if instant > time_s[-1]:
            break
        for k in range(40):
            volts = np.interp(instant, time_s, raw[f"v(d{k})"])
            bits.append(1 if volts > 0.5 * raw["vdd"] else 0)
    return np.array(bits, dtype=np.uint8)


def rising_edges(time_s, volts, level):
    above = volts > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time_s[index] + (level - volts[index]) / (volts[index + 1] - volts[index]) * (time_s[index + 1] - time_s[index])


def analyse(ctx, raw, hbts, bits_wanted, exit_time):
    time_s = raw["time"]
    raw["vdd"] = ctx.vdd
    edges = rising_edges(time_s, raw["v(wclk)"], 0.5 * ctx.vdd)
    if len(edges) < IDLE_EXIT_WORD + 3:
        raise RuntimeError(f"wclk gave {len(edges)} rising edges; the clock chain did not run")
    sent = sent_stream(time_s, raw, edges)
    far = raw["v(rxp)"] - raw["v(rxn)"]

    # received bits on a UI grid from 5 ns after idle exit, best phase first
    start = exit_time + 5e-9
    count = int((time_s[-1] - start) / UI) - 1
    if count < bits_wanted:
        raise RuntimeError(f"only {count} UI recorded after idle exit")
    best = None
    for phase in np.linspace(0.0, 1.0, 20, endpoint=False):
        volts = measure.sample(time_s, far, start, UI, count, phase=phase)
        received = (volts > 0).astype(np.uint8)
        for offset in range(0, len(sent) - bits_wanted):
            if offset % 40:
                continue
            window = sent[offset:offset + bits_wanted]
            result = measure.compare_bits(window, received, max_latency=count - bits_wanted)
            key = (result.errors, -phase)
            if best is None or key < best[0]:
                best = (key, phase, offset, result)
    _, phase, offset, result = best

    # refine the word offset to the single bit, then measure the eye on the aligned window
    expected = sent[offset:offset + bits_wanted]
    eye_start = start + result.latency * UI
    eye = measure.eye(time_s, far, eye_start, UI, expected)
    window_stop = eye_start + bits_wanted * UI
    energy = measure.energy_per_bit(
        time_s, [(ctx.vcc, raw["i(vvcc)"]), (ctx.vdd, raw["i(vvdd)"])], eye_start, window_stop, BIT_RATE)

    vce = min(np.min(raw[f"v({c})"] - (raw[f"v({e})"] if e != "0" else 0.0)) for _, c, e in hbts)
    return {
        "bit_errors": result.errors,
        "bits_compared": result.compared,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width_ui,
        "energy_long_pj": energy * 1e12,
        "min_vce_v": vce,
        "latency_ui": result.latency,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir")
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--seed", type=lambda s: int(s, 0), default=0x7F)
    parser.add_argument("--stop-ns", type=float, default=48.0)
    args = parser.parse_args()

    ctx = sim.Context(args.corner, args.rundir or sim.ROOT / "build" / "run" / "lane" / args.corner, CELLS)
    write_word_files(ctx.rundir, args.seed)
    hbts = hbt_nets(ctx.netlist)
    sim.run(deck(ctx, args.stop_ns, hbts, LONG_CODES, TERM_CODE, DCC_CODE), ctx.rundir, "lane")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime
    raw = sim.read_raw(ctx.rundir / "lane.raw")
    exit_edges = rising_edges(raw["time"], -raw["v(idle)"], -0.5 * ctx.vdd)
    if len(exit_edges) == 0:
        raise RuntimeError("idle never fell")
    figures = analyse(ctx, raw, hbts, args.bits, exit_edges[0])
    figures["cpu_s"] = cpu
    figures["cpu_s_per_bit"] = cpu / (args.stop_ns * 1e-9 / UI)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, RuntimeError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
