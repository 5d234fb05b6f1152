import argparse
import os
import sys
from pathlib import Path

import numpy as np

from intrel import plant as slice_plant
from intrel.prbs import prbs7

WORD_NS = 4.0
TICK_NS = 8.0
WAKE_NS = 20.0
BURSTS = 6
# gap bounds from Implementation of 1.5Gbps Serial ATA, Table 1 (COMRESET and COMWAKE spacing). The
# table gives no burst length, so bursts are held to the COMWAKE window, which is the same nominal length
BURST_NS = (103.0, 109.0)
LONG_GAP_NS = (310.0, 329.0)
SHORT_GAP_NS = (103.0, 109.0)
SHEET_SCALES = (235 / 260, 1.0, 285 / 260)
FAULT_TERM_CODE = 16
RUN = 7
FAULT = 15
CAL = 2
# the line's wake limit of 32 words, after which the sequencer leaves run for the fault state
WAKE_LIMIT_NS = 32 * WORD_NS
# a trial code reaches the pins one wclk after the SAR sets it, and cal_out must be in the first
# synchroniser flop one wclk before the SAR's 64th tick, so the comparator has 64 ticks less one word
CAL_WAIT_NS = 64 * TICK_NS - WORD_NS
DCC_WAIT_NS = 128 * TICK_NS - WORD_NS
# comparator settling of benches/comparators.py at ss_cold_high, schematic (results/crossed)
SLOW_CAL_SETTLE_NS = 210.0
SLOW_DCC_SETTLE_NS = 34.67


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 (x^31 + x^28 + 1, Fibonacci form) as uint8 bits, seed bit 30 sent first"""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 1 << 31:
        raise ValueError(f"seed must be a nonzero 31-bit value, got {seed!r}")
    bits = np.empty(count + 31, dtype=np.uint8)
    bits[:31] = [(seed >> (30 - k)) & 1 for k in range(31)]
    for start in range(31, count + 31, 28):
        stop = min(start + 28, count + 31)
        bits[start:stop] = bits[start - 31:stop - 31] ^ bits[start - 28:stop - 28]
    return bits[:count]


def word_bits(words, width=40):
    """serial stream of captured words, bit 0 of each word first"""
    if not words:
        raise ValueError("no words captured")
    return np.array([(word >> k) & 1 for word in words for k in range(width)], dtype=np.uint8)


def stream_errors(stream, reference):
    """bit errors of a stream against a reference at the offset where the stream's first 64 bits occur"""
    stream = np.asarray(stream, dtype=np.uint8)
    reference = np.asarray(reference, dtype=np.uint8)
    if stream.size < 64:
        raise ValueError("stream is shorter than 64 bits")
    offset = reference.tobytes().find(stream[:64].tobytes())
    if offset < 0 or offset + stream.size > reference.size:
        return None
    return int(np.count_nonzero(stream != reference[offset:offset + stream.size]))


def edges(events, name, value, start_ps=0, stop_ps=None):
    """times in ns at which a signal took a value, within a window in ps"""
    return [time / 1000 for signal, level, time in events
            if signal == name and level == value and time >= start_ps and (stop_ps is None or time <= stop_ps)]


def wake_leads(events):
    """for every fall of idle, ns since dp_en last rose, or None when dp_en was low"""
    leads, dp_en, rose = [], 0, None
    for name, value, time in sorted(events, key=lambda event: event[2]):
        if name == "dp_en":
            if value == 1 and dp_en == 0:
                rose = time
            dp_en = value
        elif name == "idle" and value == 0:
            leads.append((time - rose) / 1000 if dp_en == 1 and rose is not None else None)
    return leads


def burst_timing(events, start_ps, stop_ps):
    """burst and gap lengths in ns from the falls and rises of idle between two times"""
    falls = edges(events, "idle", 0, start_ps, stop_ps)
    rises = edges(events, "idle", 1, start_ps, stop_ps)
    if not falls:
        raise ValueError("no burst in the window")
    bursts, gaps = [], []
    for index, fall in enumerate(falls):
        later = [rise for rise in rises if rise > fall]
        if not later:
            raise ValueError("a burst never ends")
        bursts.append(later[0] - fall)
        if index + 1 < len(falls):
            gaps.append(falls[index + 1] - later[0])
    return bursts, gaps


def traced_words(events):
    """(cycle, idle, d) for every traced wclk cycle, the cycle counted from the first one traced"""
    idle = {time: value for name, value, time in events if name == "trace_idle"}
    words = {time: value for name, value, time in events if name == "trace_d"}
    if not words or set(idle) != set(words):
        raise ValueError("the trace of d and idle is missing or uneven")
    times = sorted(words)
    samples = []
    for time in times:
        cycle, rest = divmod(time - times[0], round(WORD_NS * 1000))
        if rest:
            raise ValueError(f"a traced word at {time} ps is off the word grid")
        samples.append((cycle, idle[time], words[time]))
    if [cycle for cycle, _, _ in samples] != list(range(len(samples))):
        raise ValueError("the trace skips a word")
    return samples


def hold_misses(samples, period, width=40):
    """misses of a traced stream against one period of a PRBS that runs on through idle

    Every word with idle high must be zero, and every word with idle low must be the PRBS word of its
    own cycle, so a held, stale or skipped word after an exit or in a burst is caught. Returns the
    misses, the data words checked and the exits checked."""
    period = np.asarray(period, dtype=np.uint8)
    if period.size < width:
        raise ValueError("the PRBS period is shorter than a word")
    misses = []
    held = [cycle for cycle, idle, word in samples if idle and word != 0]
    if held:
        misses.append(f"{len(held)} words not zero while idle was high, first in cycle {held[0]}")
    data = [(cycle, word) for cycle, idle, word in samples if not idle]
    if not data:
        return misses + ["no word with idle low"], 0, 0
    repeated = np.tile(period, 2 + width // period.size)
    first_cycle, first_word = data[0]
    phase = repeated.tobytes().find(word_bits([first_word], width).tobytes())
    if phase < 0:
        return misses + [f"the first data word {first_word:010x} is not in the PRBS"], len(data), 0
    wrong = []
    for cycle, word in data:
        start = (phase + width * (cycle - first_cycle)) % period.size
        if not np.array_equal(word_bits([word], width), repeated[start:start + width]):
            wrong.append(cycle)
    if wrong:
        misses.append(f"{len(wrong)} data words out of the PRBS sequence, first in cycle {wrong[0]}")
    exits = sum(1 for (cycle, idle, _), (_, later, _) in zip(samples, samples[1:]) if idle and not later)
    return misses, len(data), exits


class Bench:
    def __init__(self, rundir, cal_sigma_pct, dcc_sigma_pct):
        self.rundir = Path(rundir)
        self.image = slice_plant.compile_bench(self.rundir)
        self.cal_sigma = cal_sigma_pct
        self.dcc_sigma = dcc_sigma_pct
        self.failures = []
        self.figures = {}
        self.unknown = 0

    def run(self, name, plant, **plusargs):
        folder = self.rundir / name
        results, events, words, checks = slice_plant.run_bench(plant, folder, self.image, **plusargs)
        self.unknown += results["reset_unknown_outputs"]
        return results, events, words, checks

    def judge(self, name, misses):
        if misses:
            self.failures.append(name)
            print(f"case {name} fail: {'; '.join(misses)}", file=sys.stderr)
        else:
            print(f"case {name} pass", file=sys.stderr)

    def state_time(self, events, state):
        times = edges(events, "state", state)
        return times[0] if times else None

    def common(self, results, events, misses):
        if results["off_edge_changes"]:
            misses.append(f"{results['off_edge_changes']} changes of d or idle away from a wclk edge")
        if results["reset_unknown_outputs"]:
            misses.append(f"{results['reset_unknown_outputs']} output bits unknown after reset")
        if results["idle_data_changes"]:
            misses.append(f"d changed {results['idle_data_changes']} times while idle stayed high")
        leads = wake_leads(events)
        if any(lead is None or lead < WAKE_NS for lead in leads):
            misses.append(f"idle fell with dp_en leading by {leads} ns")
        return leads

    def bring_up(self, name, plant, expect_codes=True, **plusargs):
        results, events, _, _ = self.run(name, plant, **plusargs)
        misses = []
        leads = self.common(results, events, misses)
        if results["state"] != RUN or not results["active"] or results["timed_out"] or results["fault"]:
            misses.append(f"bring-up ended in state {results['state']}, time-out {results['timed_out']}")
        if expect_codes:
            term, dcc = plant.expected_term_code(), plant.expected_dcc_code()
            if results["term_code"] != term:
                misses.append(f"term_code {results['term_code']} against {term}")
            if results["dcc_code"] != dcc:
                misses.append(f"dcc_code {results['dcc_code']} against {dcc}")
        self.judge(name, misses)
        return results, events, leads

    def spread(self):
        # every sheet and comparator pair once, with the detector offsets spread over them
        terms, duty_errors = [], []
        for row, scale in enumerate(SHEET_SCALES):
            for column, cal in enumerate((-3, 0, 3)):
                dcc = (-3, 0, 3)[(row + column) % 3]
                plant = slice_plant.Plant(cal_offset=cal * self.cal_sigma,
                                          dcc_offset_pct=dcc * self.dcc_sigma).scaled(scale)
                name = f"spread_sheet{round(260 * scale)}_cal{cal:+d}_dcc{dcc:+d}"
                results, _, _ = self.bring_up(name, plant)
                terms.append(plant.term_ohm[results["term_code"]])
                duty_errors.append(abs(plant.duty_pct[results["dcc_code"]] - 50.0))
        self.figures["term_ohm_min"] = min(terms)
        self.figures["term_ohm_max"] = max(terms)
        self.figures["duty_error_max_pct"] = max(duty_errors)

    def unreachable(self, name, plant, **plusargs):
        results, events, _, _ = self.run(name, plant, **plusargs)
        misses = []
        self.common(results, events, misses)
        start, fault = self.state_time(events, CAL), self.state_time(events, FAULT)
        if results["state"] != FAULT or fault is None or start is None:
            misses.append(f"ended in state {results['state']}, not the fault state")
        elif fault - start > results["cal_limit_ps"] / 1000 + TICK_NS:
            misses.append(f"fault {fault - start:.0f} ns after calibration began, limit {results['cal_limit_ps'] / 1000:.0f} ns")
        else:
            self.figures[f"{name}_fault_ns"] = fault - start
        if results["idle"] != 1 or results["dp_en"] != 0 or results["rst_n"] != 0:
            misses.append(f"line not held in idle: idle {results['idle']}, dp_en {results['dp_en']}, rst_n {results['rst_n']}")
        return results, misses

    def calibration_faults(self):
        for name, rref in (("rref_above_range", 5000.0), ("rref_below_range", 50.0)):
            plant = slice_plant.Plant(rref_ohm=rref)
            results, misses = self.unreachable(name, plant)
            if not results["cal_failed"] or results["timed_out"]:
                misses.append(f"status cal_failed {results['cal_failed']}, timed_out {results['timed_out']}")
            if results["term_code"] != FAULT_TERM_CODE:
                misses.append(f"term_code {results['term_code']} against the default {FAULT_TERM_CODE}")
            self.judge(name, misses)

        results, misses = self.unreachable("calibration_timeout", slice_plant.Plant(), force_timeout=1)
        if not results["timed_out"] or results["timeout_step"] != CAL:
            misses.append(f"status timed_out {results['timed_out']}, step {results['timeout_step']}")
        self.judge("calibration_timeout", misses)

    def burst_sequence(self, name, oob, gap_window):
        results, events, _, _ = self.run(name, slice_plant.Plant(), oob=oob, trace=1)
        misses = []
        self.common(results, events, misses)
        self.held_data(name, events, misses)
        busy = edges(events, "oob_busy", 1)
        done = edges(events, "oob_busy", 0)
        if not busy or not done:
            self.judge(name, ["no burst sequence ran"])
            return
        bursts, gaps = burst_timing(events, busy[0] * 1000, done[-1] * 1000)
        after = [fall for fall in edges(events, "idle", 0) if fall > done[-1]]
        rises = edges(events, "idle", 1, busy[0] * 1000)
        if len(bursts) != BURSTS:
            misses.append(f"{len(bursts)} bursts")
        if not all(BURST_NS[0] <= burst <= BURST_NS[1] for burst in bursts):
            misses.append(f"bursts of {sorted(set(bursts))} ns")
        if len(gaps) != BURSTS - 1 or not all(gap_window[0] <= gap <= gap_window[1] for gap in gaps):
            misses.append(f"gaps of {sorted(set(gaps))} ns")
        if after and rises and after[0] - max(r for r in rises if r < after[0]) < gap_window[0]:
            misses.append("the last gap is short")
        self.figures[f"{name}_burst_min_ns"] = min(bursts)
        self.figures[f"{name}_burst_max_ns"] = max(bursts)
        if gaps:
            self.figures[f"{name}_gap_min_ns"] = min(gaps)
            self.figures[f"{name}_gap_max_ns"] = max(gaps)
        if results["state"] != RUN or results["idle"] != 0:
            misses.append("the line did not return to active")
        self.judge(name, misses)

    def held_data(self, name, events, misses):
        held, words, exits = hold_misses(traced_words(events), prbs7(127))
        misses += held
        if not exits:
            misses.append("no idle exit was traced")
        self.figures[f"{name}_data_words_checked"] = words
        self.figures[f"{name}_exits_checked"] = exits

    def wake_power_down(self):
        # CONTROL 0x000D, then 0x0009: the exit is asked for while power_down stays set
        results, events, _, _ = self.run("wake_power_down", slice_plant.Plant(), wake_power_down=1, trace=1)
        misses = []
        self.common(results, events, misses)
        self.held_data("wake_power_down", events, misses)
        request = edges(events, "request", 0)
        if not request:
            self.judge("wake_power_down", misses + ["the exit was never asked for"])
            return
        if not edges(events, "dp_en", 0, 0, request[0] * 1000):
            misses.append("dp_en never fell in idle with power_down")
        falls = edges(events, "idle", 0, request[0] * 1000)
        if not falls:
            misses.append("the line stayed in idle")
        else:
            wake = falls[0] - request[0]
            self.figures["wake_power_down_ns"] = wake
            if wake > WAKE_LIMIT_NS:
                misses.append(f"idle fell {wake:.0f} ns after the request, limit {WAKE_LIMIT_NS:.0f} ns")
        if results["state"] != RUN or results["timed_out"] or results["idle"] != 0 or results["dp_en"] != 1:
            misses.append(f"ended in state {results['state']}, time-out {results['timed_out']}, "
                          f"idle {results['idle']}, dp_en {results['dp_en']}")
        self.judge("wake_power_down", misses)

    def wake_timeout(self):
        # the wake counter held at zero, so dp_en never leads long enough and the wait must time out
        results, events, _, _ = self.run("wake_timeout", slice_plant.Plant(), wake_power_down=1, wake_stall=1)
        misses = []
        self.common(results, events, misses)
        request = edges(events, "request", 0)
        faults = edges(events, "state", FAULT)
        if not request or not faults or results["state"] != FAULT:
            self.judge("wake_timeout", misses + [f"ended in state {results['state']}, not the fault state"])
            return
        delay = faults[0] - request[0]
        self.figures["wake_timeout_ns"] = delay
        if not WAKE_LIMIT_NS <= delay <= WAKE_LIMIT_NS + 2 * TICK_NS:
            misses.append(f"fault {delay:.0f} ns after the request, limit {WAKE_LIMIT_NS:.0f} ns")
        if not results["timed_out"] or results["timeout_step"] != RUN:
            misses.append(f"status timed_out {results['timed_out']}, step {results['timeout_step']}")
        if results["idle"] != 1 or results["dp_en"] != 0 or results["rst_n"] != 0:
            misses.append(f"line not held in idle: idle {results['idle']}, dp_en {results['dp_en']}, rst_n {results['rst_n']}")
        self.judge("wake_timeout", misses)

    def slow_comparators(self):
        # settling at the slow crossed corner and twice that. A comparator slower than the SAR's wait
        # is a miss whatever code comes out, because a stale decision can land on a wrong code silently
        for name, factor in (("comparators_ss_cold_high", 1.0), ("comparators_twice_ss_cold_high", 2.0)):
            plant = slice_plant.Plant(cal_settle_ns=factor * SLOW_CAL_SETTLE_NS,
                                      dcc_settle_ns=factor * SLOW_DCC_SETTLE_NS)
            if plant.cal_settle_ns >= CAL_WAIT_NS or plant.dcc_settle_ns >= DCC_WAIT_NS:
                self.judge(name, [f"settling {plant.cal_settle_ns} and {plant.dcc_settle_ns} ns against waits "
                                  f"of {CAL_WAIT_NS} and {DCC_WAIT_NS} ns"])
                continue
            self.bring_up(name, plant)
        self.figures["cal_wait_ns"] = CAL_WAIT_NS

    def idle_power_down(self):
        results, events, _, _ = self.run("idle_power_down", slice_plant.Plant(), idle_cycle=1)
        misses = []
        leads = self.common(results, events, misses)
        drops = edges(events, "dp_en", 0, 100_000)
        if len(drops) < 1 or len(leads) < 2:
            misses.append("dp_en did not drop in idle, or the line did not wake")
        else:
            self.figures["wake_lead_ns"] = leads[-1]
        self.judge("idle_power_down", misses)

    def patterns(self):
        # the reference holds the PRBS31 stream from its seed far past the end of bring-up
        references = {"prbs7": np.tile(prbs7(127), 50), "prbs31": prbs31(400_000)}
        for pattern, name in enumerate(("prbs7", "prbs31")):
            results, events, words, _ = self.run(name, slice_plant.Plant(), pattern=pattern, capture=128)
            misses = []
            self.common(results, events, misses)
            stream = word_bits(words)
            errors = stream_errors(stream, references[name])
            if errors is None or errors:
                misses.append(f"{stream.size} bits, errors {errors}")
            self.figures[f"{name}_bits"] = stream.size
            self.judge(name, misses)

    def registers(self):
        results, events, _, checks = self.run("registers", slice_plant.Plant(), registers=1)
        misses = [line for line in checks if line.endswith("fail") or " fail " in line]
        self.common(results, events, misses)
        if not any(line == "check registers pass" for line in checks):
            misses.append("the register test did not report")
        self.judge("registers", misses[:8])

    def restart(self):
        results, events, _ = self.bring_up("restart", slice_plant.Plant(), restart=1)
        if len(edges(events, "state", 0)) < 2 or len(edges(events, "state", RUN)) < 2:
            self.failures.append("restart_sequence")
            print("case restart_sequence fail: bring-up did not run twice", file=sys.stderr)
        else:
            print("case restart_sequence pass", file=sys.stderr)

    def gates(self):
        plant = slice_plant.Plant()
        results = slice_plant.run_gates(plant, self.rundir / "gates")
        self.unknown += results["reset_unknown_outputs"]
        misses = []
        if results["reset_unknown_outputs"]:
            misses.append(f"{results['reset_unknown_outputs']} output bits unknown after reset")
        if results["idle_data_changes"]:
            misses.append(f"d changed {results['idle_data_changes']} times while idle stayed high")
        if results["state"] != RUN or results["timed_out"]:
            misses.append(f"bring-up ended in state {results['state']}")
        codes = (results["term_code"], results["dcc_code"])
        if codes != (plant.expected_term_code(), plant.expected_dcc_code()):
            misses.append(f"codes {codes}")
        self.judge("gates_power_on", misses)

    def short_mode(self):
        results, _, _ = self.bring_up("short_mode", slice_plant.Plant(), mode_long=0)
        codes = (results["mode_long"], results["pre_code"], results["main_code"], results["post_code"])
        if codes != (0, 0, 31, 0):
            self.failures.append("short_mode_codes")
            print(f"case short_mode_codes fail: {codes}", file=sys.stderr)
        else:
            print("case short_mode_codes pass", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="self-checking logic bench around the slice model")
    parser.add_argument("--corner", help="accepted and ignored, the logic bench is cycle-based")
    # offset sigmas of cal_cmp and dcc_det over 20 fixed-seed mismatch samples of benches/comparators.py at tt
    parser.add_argument("--cal-sigma", type=float, default=0.40, help="cal_cmp offset sigma in percent of resistance")
    parser.add_argument("--dcc-sigma", type=float, default=0.24, help="dcc_det offset sigma in percent of duty")
    arguments = parser.parse_args()

    rundir = Path(os.environ.get("SIGNOFF_DIR") or slice_plant.ROOT / "build" / "run" / "logic")
    rundir.mkdir(parents=True, exist_ok=True)
    try:
        bench = Bench(rundir, arguments.cal_sigma, arguments.dcc_sigma)

        # power-on from the reset values
        plant = slice_plant.Plant()
        results, events, leads = bench.bring_up("power_on", plant, hands_off=1)
        if edges(events, "state", RUN):
            bench.figures["bringup_us"] = edges(events, "state", RUN)[0] / 1000

        bench.spread()
        bench.slow_comparators()
        bench.calibration_faults()
        bench.burst_sequence("comwake", 1, SHORT_GAP_NS)
        bench.burst_sequence("comreset", 2, LONG_GAP_NS)
        bench.idle_power_down()
        bench.wake_power_down()
        bench.wake_timeout()
        bench.patterns()
        bench.registers()
        bench.restart()
        bench.short_mode()
        bench.gates()
    except (RuntimeError, OSError, KeyError, ValueError, slice_plant.PlantError) as failure:
        sys.exit(f"error: logic bench could not run: {failure}")

    if bench.failures:
        print("missed: " + ", ".join(bench.failures), file=sys.stderr)
    for name, value in bench.figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cal_sigma_pct = {arguments.cal_sigma}")
    print(f"dcc_sigma_pct = {arguments.dcc_sigma}")
    print(f"failures = {len(bench.failures)}")
    print(f"reset_unknown_outputs = {bench.unknown}")


if __name__ == "__main__":
    main()
