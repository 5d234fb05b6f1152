"""Blocks bench: the leaf blocks at one corner, the taps that the model picks and the codes that the logic finds."""

import os

# scikit-rf's fit would otherwise take every core
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse
import dataclasses
import resource
import sys

import numpy as np

from benches import comparators, driver, drvbias, final, pulse, tx_final
from intrel import model, plant, sim, slicedeck

CELLS = slicedeck.CELLS
DUTY_CODES = (0, 32, 63)
DUTY_STEP = 2e-12

# data through the final muxes in the middle code's duty run: 20 bits a half-rate input, launched
# 60 ps after the clock source's edge, about 30 ps after ck5o rises
MUX_CODE = 32
MUX_BITS = 20
MUX_FIRST_EDGE = 60e-12


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def duty(ctx, code):
    """duty of the buffered clock that dcc_det watches, at one dcc code, from tx_final and its predrivers

    The run at the middle code also carries data through the final muxes into the predrivers, and
    returns their bits and edges with the duty.
    """
    # a 2 ps step limit moved the duty by at most 0.022 % against 1 ps at tt, in 60 % of the time
    save = ["ck5o_p", "ck5o_n"]
    even = odd = None
    if code == MUX_CODE:
        rng = np.random.default_rng(tx_final.SEED)
        even, odd = rng.integers(0, 2, MUX_BITS), rng.integers(0, 2, MUX_BITS)
        save += [f"{s}_{side}" for s in tx_final.SEGMENTS for side in "pn"]

    def make(start, code=code):
        return tx_final.deck(ctx, code, 4e-9, even, odd, MUX_FIRST_EDGE, save=save, max_step=DUTY_STEP,
                             start=start)

    data = tx_final.simulate_started(ctx, f"duty{code}", make, lambda: make(None, MUX_CODE))
    ck5o = tx_final.voltage(data, "ck5o_p") - tx_final.voltage(data, "ck5o_n")
    value = tx_final.duty(data["time"], ck5o, 1.5e-9)
    if code != MUX_CODE:
        return value, {}
    misses, _, compared, edges = final.mux_bits(data, even, odd, 1.5e-9)
    if any(len(e) == 0 for e in edges.values()):
        raise ValueError("no mux edges to measure in the duty run")
    return value, {
        "mux_edge_ps": float(np.mean(edges["main"])) * 1e12,
        "mux_edge_max_ps": max(float(np.max(e)) for e in edges.values()) * 1e12,
        "mux_edges": sum(len(e) for e in edges.values()),
        "final_errors": misses,
        "final_bits": compared,
    }


def duty_table(measured):
    """duty for every dcc code, linear between the measured codes"""
    codes = sorted(measured)
    return tuple(float(x) for x in np.interp(np.arange(plant.DCC_CODES), codes, [measured[c] for c in codes]))


def slice_plant(ohms, figures, duties, taps=None):
    """the slice as the logic sees it at this corner, from this run's block figures"""
    values = dict(
        term_ohm=tuple(float(x) for x in ohms),
        rref_ohm=comparators.RREF,
        replica_ratio=comparators.RREF / comparators.TARGET_OHM,
        cal_offset=figures["cal_offset_pct"],
        duty_pct=duty_table(duties),
        dcc_offset_pct=figures["dcc_offset_pct"],
    )
    if taps:
        values.update(pre_code=taps["pre"], post_code=taps["post"])
    return plant.Plant(**values)


def train(ctx, slice_model, name, mode_long=True):
    codes = plant.train(slice_model, mode_long=mode_long, rundir=ctx.rundir / name)
    status = codes.pop("status")
    if not status["active"] or status["fault"]:
        raise RuntimeError(f"the logic did not reach active around the {name} plant: {status}")
    return codes


def training(ctx, checks=True):
    """the codes that the logic finds around this corner's block figures, with the model's taps

    The lane bench runs this same part before the whole slice, so its codes come from its own run.
    It leaves out the runs that only check (comparator settling, the pulses' linearity), which
    no code depends on.
    """
    # the term codes, the comparators and the duty runs need nothing from each other
    jobs = [
        lambda: driver.term_codes(sim.subcontext(ctx, "termcodes"), [50.0]),
        lambda: comparators.comparator_figures(sim.subcontext(ctx, "comparators"), settling=checks),
    ]
    jobs += [lambda code=code: duty(sim.subcontext(ctx, f"duty{code}"), code) for code in DUTY_CODES]
    ((_,), ohms), figures, *duty_runs = sim.side_by_side(jobs)
    duties = {code: run[0] for code, run in zip(DUTY_CODES, duty_runs)}
    for _, mux in duty_runs:
        figures.update(mux)
    for code, value in duties.items():
        figures[f"duty_code{code}_pct"] = value

    # calibration first, since the pulses depend on the termination
    first = slice_plant(ohms, figures, duties)
    calibrated = train(ctx, first, "logic_cal")
    term_code = calibrated["term_code"]

    pulses = pulse.pulse_responses(ctx, term_code, check=checks)
    if checks:
        figures["pulse_linearity_pct"] = pulses["linearity_pct"]
    long = model.choose_taps(pulses, "long")
    short = model.choose_taps(pulses, "short")
    figures.update(long.figures("model"))
    figures.update(short.figures("model_short"))

    # the model's taps loaded through the register block
    codes = train(ctx, dataclasses.replace(first, pre_code=long.codes["pre"], post_code=long.codes["post"]),
                  "logic_taps")
    if codes["term_code"] != term_code:
        raise RuntimeError(f"term_code moved from {term_code} to {codes['term_code']} between bring-ups")
    for tap in model.TAPS:
        if codes[f"{tap}_code"] != long.codes[tap]:
            raise RuntimeError(f"the logic drives {tap}_code {codes[f'{tap}_code']}, the model chose {long.codes[tap]}")
    figures.update({f"logic_{name}": value for name, value in codes.items()})
    return figures, codes, ohms, pulses


def run(ctx):
    """every block figure at the corner, the driver rows at the codes that the logic drives"""
    figures, codes, ohms, _ = training(ctx)
    driven, bias = sim.side_by_side([lambda: driver.figures(ctx, codes["term_code"], ohms),
                                     lambda: drvbias.main(sim.subcontext(ctx, "drvbias"))])
    figures.update(driven)
    figures.update({f"drvbias_{name}": value for name, value in bias.items()})
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "blocks" / args.corner, CELLS)
    figures = run(ctx)
    figures["blocks_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, plant.PlantError, RuntimeError, ValueError, KeyError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
