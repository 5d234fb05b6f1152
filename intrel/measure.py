"""Figures from transient records: samples, bit errors, eye, swing and energy per bit."""

import math
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np


@dataclass(frozen=True)
class BitComparison:
    latency: int
    errors: int
    compared: int


@dataclass(frozen=True)
class Eye:
    height: float
    width_ui: float
    best_phase: float


# input checks

def _scalar(name, value, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _integer(name, value, minimum):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _array(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _record(time, volts, volts_name="volts"):
    time = _array("time", time)
    volts = _array(volts_name, volts)
    if time.size != volts.size:
        raise ValueError(f"time has {time.size} points but {volts_name} has {volts.size}")
    if time.size < 2:
        raise ValueError("a record needs at least two points")
    # repeated time points are accepted, only a step back in time is refused
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if time[-1] <= time[0]:
        raise ValueError("time must span a nonzero interval")
    return time, volts


def _bits(name, bits):
    if bits is None:
        raise ValueError(f"{name} are missing")
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} are empty")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def _instants(time, start, ui, count, phase):
    instants = start + (np.arange(count) + phase) * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(
            f"sampling from {instants[0]:.6g} s to {instants[-1]:.6g} s leaves the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)"
        )
    return instants


# sampling

def sample(time, volts, start, ui, count, phase=0.5):
    """Voltages at start + (k + phase) * ui for k in 0 .. count - 1, linearly interpolated."""
    time, volts = _record(time, volts)
    start = _scalar("start", start)
    ui = _scalar("ui", ui, positive=True)
    count = _integer("count", count, 1)
    phase = _scalar("phase", phase)
    if not 0.0 <= phase <= 1.0:
        raise ValueError(f"phase must lie in 0 .. 1, got {phase}")
    return np.interp(_instants(time, start, ui, count, phase), time, volts)


# bit errors

def compare_bits(sent, received, max_latency):
    """Latency of received against sent with the fewest bit errors, earliest on a tie."""
    sent = _bits("sent bits", sent)
    received = _bits("received bits", received)
    max_latency = _integer("max_latency", max_latency, 0)

    latencies = range(min(max_latency, received.size - sent.size) + 1)
    if not latencies:
        raise ValueError(
            f"{received.size} received bits cannot hold the {sent.size} sent bits at any latency"
        )

    # an inverted stream is never matched, so a sign swap shows up as errors
    best = None
    for latency in latencies:
        errors = int(np.count_nonzero(received[latency:latency + sent.size] != sent))
        if best is None or errors < best.errors:
            best = BitComparison(latency=latency, errors=errors, compared=int(sent.size))
    return best


# eye

def eye(time, volts, start, ui, bits, phases=64):
    """Eye of the expected bits over phases 0, 1/phases, .. of each UI, the earliest phase winning a tie."""
    time, volts = _record(time, volts)
    start = _scalar("start", start)
    ui = _scalar("ui", ui, positive=True)
    bits = _bits("bits", bits)
    phases = _integer("phases", phases, 2)
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("the eye needs both ones and zeros in bits")

    _instants(time, start, ui, bits.size, 0.0)
    _instants(time, start, ui, bits.size, (phases - 1) / phases)

    openings = np.empty(phases)
    for index in range(phases):
        values = np.interp(start + (np.arange(bits.size) + index / phases) * ui, time, volts)
        openings[index] = values[ones].min() - values[~ones].max()

    best = int(np.argmax(openings))
    height = float(openings[best])
    if height <= 0:
        return Eye(height=height, width_ui=0.0, best_phase=best / phases)

    # contiguous open run through the best phase, wrapping at the UI edge
    run = 1
    while run < phases and openings[(best + run) % phases] > 0:
        run += 1
    if run < phases:
        step = 1
        while openings[(best - step) % phases] > 0:
            run += 1
            step += 1
    return Eye(height=height, width_ui=run / phases, best_phase=best / phases)


# swing

def swing(time, volts, start, ui, bits, settle_bits=3):
    """Settled high level less settled low level, from the last bit of every long run."""
    time, volts = _record(time, volts)
    start = _scalar("start", start)
    ui = _scalar("ui", ui, positive=True)
    bits = _bits("bits", bits)
    settle_bits = _integer("settle_bits", settle_bits, 1)

    values = sample(time, volts, start, ui, bits.size)
    run_ends = np.flatnonzero(np.diff(bits.astype(int))).tolist() + [bits.size - 1]
    high, low = [], []
    run_start = 0
    for end in run_ends:
        if end - run_start + 1 >= settle_bits:
            (high if bits[end] else low).append(values[end])
        run_start = end + 1

    if not high:
        raise ValueError(f"no run of {settle_bits} or more ones in bits")
    if not low:
        raise ValueError(f"no run of {settle_bits} or more zeros in bits")
    return float(np.mean(high) - np.mean(low))


# energy

def energy_per_bit(time, supplies, t_start, t_stop, bit_rate):
    """Mean power delivered by the supplies over [t_start, t_stop], in joules per bit.

    Each supply is (volts, current) with the ngspice current of its voltage
    source, which is negative while the source delivers power.
    """
    time = _array("time", time)
    if supplies is None:
        raise ValueError("supplies are missing")
    try:
        supplies = list(supplies)
    except TypeError:
        raise ValueError("supplies must be a list of (volts, current) pairs") from None
    if not supplies:
        raise ValueError("supplies are empty")
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    bit_rate = _scalar("bit_rate", bit_rate, positive=True)
    if t_stop <= t_start:
        raise ValueError(f"t_stop ({t_stop:.6g} s) must come after t_start ({t_start:.6g} s)")

    delivered = np.zeros(time.size)
    for index, supply in enumerate(supplies):
        try:
            volts, current = supply
        except (TypeError, ValueError):
            raise ValueError(f"supply {index} must be a (volts, current) pair") from None
        volts = _scalar(f"supply {index} volts", volts, positive=True)
        time, current = _record(time, current, f"supply {index} current")
        delivered -= volts * current

    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"window {t_start:.6g} s to {t_stop:.6g} s leaves the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)"
        )

    inside = (time > t_start) & (time < t_stop)
    window_time = np.concatenate(([t_start], time[inside], [t_stop]))
    window_power = np.concatenate(
        ([np.interp(t_start, time, delivered)], delivered[inside], [np.interp(t_stop, time, delivered)])
    )
    mean_power = np.trapezoid(window_power, window_time) / (t_stop - t_start)
    if mean_power < 0:
        raise ValueError(
            f"mean delivered power is {mean_power:.6g} W, negative, so a supply current has the wrong sign"
        )
    return float(mean_power / bit_rate)
