"""Clock chain start from power-up and rank 1 timing with the real phase and lane loads."""

import argparse
import resource
import sys

import numpy as np

from intrel import sim, slicedeck

SOURCE_OHMS = 50
LANES = 8
PHASES = 5
CK1G25_PERIOD = 0.8e-9

# clock start as in the lane: power-up, the clock held while the bias settles, then the 5 GHz clock
HOLD_NS = slicedeck.CLOCK_HOLD_NS
RUN_AFTER_CLOCK_NS = 10.0
START_CELLS = slicedeck.CELLS

# rank 1: a ck1g25 source at the div2 output level, cycles before and during the measurement
RANK1_CELLS = ["bias", "div2", "cml2cmos", "ring5", "ser40to8", "cmos2cml", "cml_latch_slow", "cml_mux2"]
RANK1_SWING = 0.24
RANK1_EDGE = 30e-12
RANK1_HOLD = 14e-9
RANK1_CYCLES = 20
RANK1_SETTLED = 10
SLAVE_LOADS = 12
SELECT_LOADS = 4


def cpu_seconds():
    """CPU time of every finished child process, which is where ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def crossings(time, wave, level, rising):
    """Times where WAVE crosses LEVEL, rising or falling, by linear interpolation."""
    if len(time) != len(wave) or len(time) < 2:
        raise ValueError("a wave needs at least two samples and a time for each")
    if rising:
        index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        index = np.nonzero((wave[:-1] >= level) & (wave[1:] < level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def both_crossings(time, wave, level):
    return np.sort(np.concatenate([crossings(time, wave, level, True), crossings(time, wave, level, False)]))


def delays_after(edges, events):
    """Delay of every event from the last edge before it; events with no edge before them are left out."""
    edges = np.sort(np.asarray(edges, dtype=float))
    delays = []
    for event in np.asarray(events, dtype=float):
        before = edges[edges < event]
        if before.size:
            delays.append(event - before[-1])
    if not delays:
        raise ValueError("no event follows an edge")
    return np.array(delays)


def launch_delays(clock_edges, phase_edges, lane_moves):
    """Delay of every lane move from the clock edge that launched it.

    A lane moves after the phase edge just before it, and that phase edge follows the clock
    edge just before it, so the launching clock edge is found through the phase edge.
    """
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    phase_edges = np.sort(np.asarray(phase_edges, dtype=float))
    delays = []
    for move in np.asarray(lane_moves, dtype=float):
        phase = phase_edges[phase_edges < move]
        if phase.size == 0:
            continue
        clock = clock_edges[clock_edges < phase[-1]]
        if clock.size == 0:
            continue
        delays.append(move - clock[-1])
    if not delays:
        raise ValueError("no lane move follows a phase edge and a clock edge")
    return np.array(delays)


def margins(capture_edges, lane_moves):
    """Hold margin: the shortest time from a capture edge to the next lane move.
    Setup margin: the shortest time from a lane move to the next capture edge."""
    edges = np.sort(np.asarray(capture_edges, dtype=float))
    moves = np.asarray(lane_moves, dtype=float)
    moves = moves[(moves > edges[0]) & (moves < edges[-1])] if edges.size else moves[:0]
    if moves.size == 0:
        raise ValueError("no lane move between two capture edges")
    after = edges[np.searchsorted(edges, moves, side="left")] - moves
    before = moves - edges[np.searchsorted(edges, moves, side="left") - 1]
    return float(before.min()), float(after.min())


def first_edge_and_period(time, wave, level, after):
    """First rising crossing after AFTER, and the mean period of the rising crossings from it on."""
    rises = crossings(time, wave, level, True)
    rises = rises[rises > after]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges after {after * 1e9:.3g} ns, two are needed")
    return float(rises[0]), float(np.mean(np.diff(rises)))


def bias_lines():
    return "xbias ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv nbh_idle vcc vdd 0 bias\n"


def driver_load():
    """The predrivers and the driver as the loads they put on tx_final and on the bias lines.

    Their data paths play no part in the clock start, and with the real predrivers the run
    stalled on a post predriver pair 50 ps after the clock started at tt and ss_hot.
    """
    return """.subckt predrv a_p a_n y_p y_n vcc gnd nbl nbh nx=10 units=33 fingers=10 wload=8u lload=2.01u
ca_p a_p gnd {4f*nx}
ca_n a_n gnd {4f*nx}
xtail tail nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m={units} ad=2.7p as=2.7p pd=16.7u ps=16.7u
xcascode top cas tail gnd sg13_hv_nmos w=100u l=0.45u ng=10 ad=34p as=34p pd=220u ps=220u
rcas1 vcc cas 40k
rcas2 cas gnd 60k
rtail vcc top 150
ry_p vcc y_p 82
ry_n vcc y_n 82
.ends predrv
.subckt driver pre_p pre_n main_p main_n post_p post_n txp txn idle mode_long
+ pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 post0 post1 post2 post3
+ vcc vdd gnd nbl_drv nbh_clk nbh_tap nbh_idle
xfollow follow nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=29 ad=1.36p as=1.36p pd=8.7u ps=8.7u
rfollow vcc follow 300
xtap tap nbh_tap gnd gnd sg13_hv_nmos w=4u l=0.5u m=16 ad=1.36p as=1.36p pd=8.7u ps=8.7u
rtap vcc tap 600
xidle idle_drain nbh_idle gnd gnd sg13_hv_nmos w=4u l=0.5u m=72 ad=1.36p as=1.36p pd=8.7u ps=8.7u
ridle vcc idle_drain 130
xdac dac_drain nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=85 ad=7.5p as=7.5p pd=45u ps=45u
xdaccas dac_top vdd dac_drain gnd sg13_hv_nmos w=100u l=0.45u m=8 ad=34p as=34p pd=220u ps=220u
rdac vcc dac_top 20
cpre_p pre_p gnd 20f
cpre_n pre_n gnd 20f
cmain_p main_p gnd 20f
cmain_n main_n gnd 20f
cpost_p post_p gnd 20f
cpost_n post_n gnd 20f
.ends driver
"""


def start_deck(ctx, data_path=True, method="gear"):
    """The slice from power-up in the state the lane starts from: long mode, reset word, rst_n low, idle, data path on."""
    stop = HOLD_NS + RUN_AFTER_CLOCK_NS
    ports = sim.TOP.joinpath("tx_slice.spice").read_text().split(".subckt tx_slice", 1)[1]
    ports = ports.split("\n*", 1)[0].replace("\n+", " ").split()
    half, edge = 100e-12, 40e-12
    clock_p = f"pulse({{vcc}} {{vcc-0.8}} {HOLD_NS}n {edge} {edge} {half - edge} {2 * half})"
    clock_n = f"pulse({{vcc-0.8}} {{vcc}} {HOLD_NS}n {edge} {edge} {half - edge} {2 * half})"
    codes = {"pre": (2, 3), "main": (40, 6), "post": (8, 4), "t": (13, 5), "dcc": (32, 6)}
    code_lines = []
    for name, (value, width) in codes.items():
        for k in range(width):
            level = "{vdd}" if (value >> k) & 1 else "0"
            code_lines.append(f"v{name}{k} s{name}{k} 0 {level}\nr{name}{k} s{name}{k} {name}{k} 1k")
    words = "\n".join(f"rd{k} d{k} 0 200" for k in range(40))
    return f"""* clock chain start in the slice, corner {ctx.corner}
{ctx.header}
{ctx.netlist}
{driver_load()}
.include {sim.TOP / 'tree.spice'}
.include {sim.TOP / 'tx_slice.spice'}

* supplies from zero, then ibias
vvcc vcc 0 pwl(0 0 1n {{vcc}})
vvdd vdd 0 pwl(0 0 1n {{vdd}})
iib 0 sib pwl(0 0 1.5n 0 2n 100u)
rib sib ibias 50

* 5 GHz clock through 50 ohm, held until the bias has settled
vckp sckp 0 {clock_p}
vckn sckn 0 {clock_n}
rckp sckp clk5_p 50
rckn sckn clk5_n 50

* logic inputs as the lane starts
{words}
rrst rst_n 0 200
vidle sidle 0 {{vdd}}
ridle sidle idle 200
vden sden 0 {"{vdd}" if data_path else 0}
rden sden dp_en 200
vmode smode 0 {{vdd}}
rmode smode mode_long 1k
{chr(10).join(code_lines)}
cwclk wclk 0 30f

xslice {" ".join(ports)} tx_slice

* under KLU the run stalled on the post-tap pairs 50 ps after the clock started at tt and ss_hot
.options method={method} reltol=1e-3
.control
set num_threads=1
save v(wclk) v(xslice.ck1g25_p) v(xslice.ck1g25_n) v(xslice.ck1g25q_p) v(xslice.ck1g25q_n) v(xslice.ckr) v(xslice.ph0) v(xslice.ph1) v(xslice.ph2) v(xslice.ph3) v(xslice.ph4) v(xslice.nbl_clk) v(xslice.nbh_clk) i(vvcc) i(vvdd)
tran 2p {stop}n 0 50p uic
write start.raw
.endc
.end
"""


def clock_start(ctx, data_path=True, method="gear"):
    """Time from the first 5 GHz edge to the first wclk edge, and the wclk period after it.

    With DATA_PATH false, dp_en stays low as in bring-up, where the clock chain runs before
    the sequencer enables the data path.
    """
    rundir = ctx.rundir / ("clock_start" if data_path else "clock_start_dp_off")
    started = cpu_seconds()
    sim.run(start_deck(ctx, data_path, method), rundir, "start")
    raw = sim.read_raw(rundir / "start.raw")
    stop = (HOLD_NS + RUN_AFTER_CLOCK_NS) * 1e-9
    if raw["time"][-1] < stop * (1 - 1e-6):
        raise sim.SimulationError(f"clock start run ended at {raw['time'][-1] * 1e9:.4g} ns")
    time = raw["time"]
    clock = HOLD_NS * 1e-9
    first, period = first_edge_and_period(time, raw["v(wclk)"], ctx.vdd / 2, clock)
    ck = raw["v(xslice.ck1g25_p)"] - raw["v(xslice.ck1g25_n)"]
    late = time > stop - 2 * CK1G25_PERIOD
    before = time < clock
    return {
        "clock_start_first_wclk_ns": (first - clock) * 1e9,
        "clock_start_wclk_period_ns": period * 1e9,
        "clock_start_ck1g25_swing_mv": float(ck[late].max() - ck[late].min()) * 1e3,
        "clock_start_nbl_clk_mv": float(raw["v(xslice.nbl_clk)"][before][-1]) * 1e3,
        "clock_start_nbh_clk_mv": float(raw["v(xslice.nbh_clk)"][before][-1]) * 1e3,
        "clock_start_cpu_s": cpu_seconds() - started,
    }


def cml_source(node, vcc, inverted, start, period):
    high, low = vcc, vcc - RANK1_SWING
    first, second = (high, low) if inverted else (low, high)
    width = period / 2 - RANK1_EDGE
    return (f"v{node} {node}_source 0 pulse({first:g} {second:g} {start - RANK1_EDGE / 2:.6g} "
            f"{RANK1_EDGE:.6g} {RANK1_EDGE:.6g} {width:.6g} {period:.6g})\n"
            f"r{node} {node}_source {node} {SOURCE_OHMS}\n")


def word_bit(phase, lane):
    # neighbouring phases differ on every lane, so each lane moves on four of its five phases
    return (phase + lane) % 2


def rank1_deck(ctx, start, stop, method="trap"):
    vdd, vcc = ctx.vdd, ctx.vcc
    text = [f"rank 1 timing, corner {ctx.corner}\n", ctx.header, ctx.netlist]
    # from power-up with the clock held until the bias has settled, because the divider's
    # balanced state stalls an operating point
    text.append(f"vvcc vcc 0 pwl(0 0 1n {vcc:g})\nvvdd vdd 0 pwl(0 0 1n {vdd:g})\n")
    text.append(f"iibias 0 ibias_source pwl(0 0 1.5n 0 2n 100u)\nribias ibias_source ibias {SOURCE_OHMS}\n")
    text.append(f"vdp_en dp_en_source 0 pwl(0 0 1n {vdd:g})\nrdp_en dp_en_source dp_en {SOURCE_OHMS}\n")
    text.append(f"rmode_long mode_long 0 {SOURCE_OHMS}\n")
    text.append(bias_lines())

    # ck2g5 at the div2 output level into the second divider, whose outputs carry the tree's loads
    text.append(cml_source("ck2g5_p", vcc, inverted=False, start=start, period=CK1G25_PERIOD / 2))
    text.append(cml_source("ck2g5_n", vcc, inverted=True, start=start, period=CK1G25_PERIOD / 2))
    text.append("xdivider ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck1g25q_p ck1g25q_n vcc 0 nbl_clk nbh_clk div2\n")
    text.append("xcwck_p ck1g25_p 0 cparasitic c=40f\nxcwck_n ck1g25_n 0 cparasitic c=40f\n")
    text.append("xcwq_p ck1g25q_p 0 cparasitic c=40f\nxcwq_n ck1g25q_n 0 cparasitic c=40f\n")
    # slaves, half-period latches and 8:4 selects of the tree, as clock loads
    for k in range(SLAVE_LOADS):
        text.append(f"xckload{k} vcc ck_tie ck1g25_p ck1g25_n ckload{k}_p ckload{k}_n vcc 0 nbl_dp nbh_clk "
                    "cml_latch_slow\n")
    for k in range(SELECT_LOADS):
        text.append(f"xselload{k} vcc ck_tie vcc ck_tie ck1g25_n ck1g25_p selload{k}_p selload{k}_n vcc 0 "
                    "nbl_dp nbh_clk cml_mux2\n")
    text.append(f"vck_tie ck_tie 0 {vcc - RANK1_SWING:g}\n")
    text.append("xconvert ck1g25q_p ck1g25q_n ckr ckrb vcc vdd 0 nbl_clk nbh_clk cml2cmos\n")
    text.append("xcwckr ckr 0 cparasitic c=10f\nxcwckrb ckrb 0 cparasitic c=10f\n")
    text.append("xring ckr ckrb ph0 ph1 ph2 ph3 ph4 wclk vdd 0 ring5\n")
    text.append("xcwwclk wclk 0 cparasitic c=30f\n")

    # a static word through the logic's source impedance, reset released
    for phase in range(PHASES):
        for lane in range(LANES):
            bit = 8 * phase + lane
            level = vdd if word_bit(phase, lane) else 0.0
            text.append(f"vd{bit} d{bit}_source 0 pwl(0 0 1n {level:g})\nrd{bit} d{bit}_source d{bit} 200\n")
    text.append(f"vrst rst_source 0 pwl(0 0 1n {vdd:g})\nrrst rst_source rst_n 200\n")
    words = " ".join(f"d{bit}" for bit in range(40))
    lanes = " ".join(f"s{k}" for k in range(LANES)) + " " + " ".join(f"sb{k}" for k in range(LANES))
    text.append(f"xser {words} ph0 ph1 ph2 ph3 ph4 rst_n {lanes} vdd 0 ser40to8\n")

    # rank 1 inputs: level shifters into the master latches
    for k in range(LANES):
        text.append(f"xcws{k} s{k} 0 cparasitic c=10f\nxcwsb{k} sb{k} 0 cparasitic c=10f\n")
        text.append(f"xin{k} s{k} sb{k} lane{k}_p lane{k}_n vcc vdd 0 nbl_dp nbh_clk cmos2cml\n")
        text.append(f"xcwl{k}p lane{k}_p 0 cparasitic c=5f\nxcwl{k}n lane{k}_n 0 cparasitic c=5f\n")
        text.append(f"xmaster{k} lane{k}_p lane{k}_n ck1g25_n ck1g25_p held{k}_p held{k}_n vcc 0 "
                    "nbl_dp nbh_clk cml_latch_slow\n")

    saved = ["v(ck1g25_p)", "v(ck1g25_n)", "v(ck1g25q_p)", "v(ck1g25q_n)", "v(ckr)", "v(wclk)", "i(vvdd)", "i(vvcc)"]
    saved += [f"v(ph{p})" for p in range(PHASES)]
    saved += [f"v(s{k})" for k in range(LANES)]
    saved += [f"v(lane{k}_p)" for k in range(LANES)] + [f"v(lane{k}_n)" for k in range(LANES)]
    text.append(f".options method={method} reltol=1e-3 klu\n")
    text.append(".control\nset num_threads=1\n")
    text.append(f"save {' '.join(saved)}\n")
    text.append(f"tran 2p {stop:.6g} 0 10p uic\n")
    text.append("write rank1.raw\n")
    text.append(".endc\n.end\n")
    return "".join(text)


def rank1_margins(ctx, method="trap"):
    """Setup and hold margins of rank 1 against the ck1g25 edge that advances ring5."""
    rundir = ctx.rundir / "rank1"
    start = RANK1_HOLD
    stop = start + RANK1_CYCLES * CK1G25_PERIOD
    started = cpu_seconds()
    sim.run(rank1_deck(ctx, start, stop, method), rundir, "rank1")
    raw = sim.read_raw(rundir / "rank1.raw")
    if raw["time"][-1] < stop * (1 - 1e-6):
        raise sim.SimulationError(f"rank 1 run ended at {raw['time'][-1] * 1e9:.4g} ns")
    time = raw["time"]
    window = stop - RANK1_SETTLED * CK1G25_PERIOD

    capture = crossings(time, raw["v(ck1g25_p)"] - raw["v(ck1g25_n)"], 0.0, rising=True)
    ring_clock = crossings(time, raw["v(ck1g25q_p)"] - raw["v(ck1g25q_n)"], 0.0, rising=True)
    phases = np.sort(np.concatenate([crossings(time, raw[f"v(ph{p})"], ctx.vdd / 2, True)
                                     for p in range(PHASES)]))
    moves, selector = [], []
    for k in range(LANES):
        lane = both_crossings(time, raw[f"v(lane{k}_p)"] - raw[f"v(lane{k}_n)"], 0.0)
        moves.extend(lane[lane > window])
        lane = both_crossings(time, raw[f"v(s{k})"], ctx.vdd / 2)
        selector.extend(delays_after(phases, lane[lane > window]))
    # four moves a lane in each of the two words of the window
    if len(moves) < LANES * 4:
        raise sim.SimulationError(f"only {len(moves)} lane moves in the window")
    delays = launch_delays(ring_clock, phases, moves)
    phase_delays = delays_after(ring_clock, phases[phases > window])
    lead = delays_after(ring_clock, capture[capture > window])
    hold, setup = margins(capture, moves)
    figures = {
        "rank1_hold_margin_ps": hold * 1e12,
        "rank1_setup_margin_ps": setup * 1e12,
        "rank1_lane_delay_min_ps": float(np.min(delays)) * 1e12,
        "rank1_lane_delay_max_ps": float(np.max(delays)) * 1e12,
        "ring_clock_lead_ps": float(np.mean(lead)) * 1e12,
        "ring_clock_to_phase_min_ps": float(np.min(phase_delays)) * 1e12,
        "ring_clock_to_phase_max_ps": float(np.max(phase_delays)) * 1e12,
        "selector_settle_ps": float(np.max(selector)) * 1e12,
        "rank1_lane_moves": float(len(delays)),
        "rank1_cpu_s": cpu_seconds() - started,
    }
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--only", choices=("start", "rank1"))
    parser.add_argument("--data-path-off", action="store_true", help="start the clock with dp_en low")
    # some runs stall on a cml pair just after the clock starts under one method and not the other
    parser.add_argument("--start-method", choices=("gear", "trap"), default="gear")
    parser.add_argument("--rank1-method", choices=("gear", "trap"), default="trap")
    args = parser.parse_args()
    figures = {}
    if args.only != "rank1":
        ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "r1_clock" / args.corner, START_CELLS)
        figures.update(clock_start(ctx, data_path=not args.data_path_off, method=args.start_method))
    if args.only != "start":
        ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "r1_clock" / args.corner, RANK1_CELLS)
        figures.update(rank1_margins(ctx, method=args.rank1_method))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, KeyError, ValueError, OSError) as error:
        print(f"r1_clock failed: {error}", file=sys.stderr)
        sys.exit(1)
