"""Figures from simulated records: samples, bit errors, alignment, eye, swing, output
resistance, de-emphasis, window averages and energy per bit."""

import math
from dataclasses import dataclass
from numbers import Integral, Real
from typing import NamedTuple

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


class Alignment(NamedTuple):
    phase: float
    offset: int
    comparison: BitComparison


@dataclass(frozen=True)
class Ladder:
    db: tuple
    minimum: float
    maximum: float
    step: float


WORD_BITS = 40
EYE_WINDOW = (-0.5, 1.5)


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
    if np.iscomplexobj(values):
        raise ValueError(f"{name} must be real, take the real part of an ac vector first")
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


# edges and alignment

def rising_edges(time, volts, level):
    """Times at which volts rises through level, linearly interpolated between points.

    A point exactly at level counts as below it, so a record that touches level
    and turns back gives no edge. The result is empty when nothing rises through.
    """
    time, volts = _record(time, volts)
    level = _scalar("level", level)
    above = volts > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def align(time, far, sent, start, count, bits_wanted, ui, phases=20):
    """Sampling phase, word offset and bit comparison that best match the far end to the sent stream.

    The far-end record is sliced at 0 V at start + (k + phase) * ui for k in 0 .. count - 1,
    for each phase in 0, 1/phases .. (phases - 1)/phases. Every window of bits_wanted sent bits
    that begins on a word boundary (offset a multiple of WORD_BITS) is searched for in the
    sliced stream at latencies 0 .. count - bits_wanted with compare_bits. The fewest errors
    win, and a tie goes to the earliest phase, then the earliest offset, then the earliest
    latency. An inverted far end is never matched. Returns Alignment(phase, offset, comparison).

    With no errors the matched phase lies inside the eye, so an eye started at
    start + (comparison.latency + phase - 0.5) * ui finds it at 0.5 UI and its whole
    opening within the default eye window. Started at start + comparison.latency * ui,
    an eye whose opening runs across a slot edge can reach the window edge and is refused.
    """
    time, far = _record(time, far, "far")
    sent = _bits("sent bits", sent)
    start = _scalar("start", start)
    count = _integer("count", count, 1)
    bits_wanted = _integer("bits_wanted", bits_wanted, 1)
    ui = _scalar("ui", ui, positive=True)
    phases = _integer("phases", phases, 1)
    if bits_wanted > sent.size:
        raise ValueError(f"bits_wanted ({bits_wanted}) exceeds the {sent.size} sent bits")
    if count < bits_wanted:
        raise ValueError(f"count ({count}) is smaller than bits_wanted ({bits_wanted})")

    best = None
    for phase in np.arange(phases) / phases:
        received = (sample(time, far, start, ui, count, phase=phase) > 0).astype(np.uint8)
        for offset in range(0, sent.size - bits_wanted + 1, WORD_BITS):
            window = sent[offset:offset + bits_wanted]
            result = compare_bits(window, received, max_latency=count - bits_wanted)
            if best is None or result.errors < best.comparison.errors:
                best = Alignment(phase=float(phase), offset=offset, comparison=result)
    return best


# eye

def eye(time, volts, start, ui, bits, phases=64, window=EYE_WINDOW):
    """Eye of a differential record against the sent bits, with the slicer at 0 V.

    Slot k starts at start + k * ui and carries bits[k]. Every slot is sampled at the
    phases window[0], window[0] + 1/phases .. up to window[1], in UI from the start of
    the slot, so an eye that straddles a slot edge is still found whole. At phase p let
    m1 be the lowest sample of a sent 1 and m0 the highest sample of a sent 0. The
    opening at p is 2 * min(m1, -m0), the eye symmetric about 0 V, and it is positive
    only when every 1 reads above 0 V and every 0 below. An offset that a 0 V slicer
    would misread therefore closes the eye.

    height is the largest opening in volts, at best_phase (the earliest on a tie),
    which is in UI from the start of the slot and can lie outside 0 .. 1.
    width_ui is the length of the run of open phases through best_phase. Each end of
    the run is placed where the opening, interpolated linearly between the last open
    phase and the first closed one, crosses zero. A closed eye has width 0 and a
    height of zero or below.

    The window must be wider than one UI and the record must hold every sampling
    instant. An eye still open at either end of the window is refused because its
    width cannot be measured there. Move start nearer the eye centre in that case.
    """
    time, volts = _record(time, volts)
    start = _scalar("start", start)
    ui = _scalar("ui", ui, positive=True)
    bits = _bits("bits", bits)
    phases = _integer("phases", phases, 2)
    try:
        first, last = window
    except (TypeError, ValueError):
        raise ValueError(f"window must be a (first, last) pair of phases, got {window!r}") from None
    first = _scalar("window start", first)
    last = _scalar("window end", last)
    if last - first <= 1.0:
        raise ValueError(f"the phase window {first} .. {last} must be wider than one UI")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("the eye needs both ones and zeros in bits")

    grid = first + np.arange(int(math.floor((last - first) * phases + 1e-9)) + 1) / phases
    _instants(time, start, ui, bits.size, grid[0])
    _instants(time, start, ui, bits.size, grid[-1])
    instants = start + (np.arange(bits.size)[:, None] + grid[None, :]) * ui
    values = np.interp(instants.ravel(), time, volts).reshape(instants.shape)
    openings = 2 * np.minimum(values[ones].min(axis=0), -values[~ones].max(axis=0))

    best = int(np.argmax(openings))
    height = float(openings[best])
    if height <= 0:
        return Eye(height=height, width_ui=0.0, best_phase=float(grid[best]))

    left = best
    while left > 0 and openings[left - 1] > 0:
        left -= 1
    right = best
    while right < grid.size - 1 and openings[right + 1] > 0:
        right += 1
    if left == 0 or right == grid.size - 1:
        raise ValueError(
            f"the eye is open at the edge of the phase window {first} .. {last} UI, "
            "so start is misplaced by more than the window allows"
        )

    def crossing(inside, outside):
        fraction = openings[inside] / (openings[inside] - openings[outside])
        return grid[inside] + fraction * (grid[outside] - grid[inside])

    width = crossing(right, right + 1) - crossing(left, left - 1)
    return Eye(height=height, width_ui=float(width), best_phase=float(grid[best]))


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


def settled_swing(time, volts, t_start, settle):
    """Peak-to-peak swing of a slow pattern, the mean settled high less the mean settled low.

    Every 0 V crossing after t_start is read again settle seconds later (linearly
    interpolated), provided that instant lies within the record. Rising crossings give
    the highs and falling ones the lows, and at least one of each is needed.
    """
    time, volts = _record(time, volts)
    t_start = _scalar("t_start", t_start)
    settle = _scalar("settle", settle, positive=True)

    levels = []
    for sign in (1.0, -1.0):
        crossings = rising_edges(time, sign * volts, 0.0)
        crossings = crossings[(crossings > t_start) & (crossings + settle <= time[-1])]
        if crossings.size == 0:
            kind = "rising" if sign > 0 else "falling"
            raise ValueError(f"no {kind} crossing after {t_start:.6g} s settles within the record")
        levels.append(float(np.mean(np.interp(crossings + settle, time, volts))))
    return levels[0] - levels[1]


# output resistance

def worst_resistance(ohms, target=50.0):
    """The resistance farthest from target, the first one on a tie."""
    ohms = _array("ohms", ohms)
    target = _scalar("target", target, positive=True)
    if np.any(ohms <= 0):
        raise ValueError(f"resistances must be positive, got {ohms.tolist()}")
    return float(ohms[int(np.argmax(np.abs(ohms - target)))])


# de-emphasis

def deemphasis_ladder(transition, settled):
    """De-emphasis of each post code, 20 log10(transition / settled), in dB.

    transition and settled are the differential levels of the first bit after a
    transition and of a settled run, one entry per post code in code order. Returns
    Ladder(db, minimum, maximum, step), step being the largest change between
    adjacent codes.
    """
    transition = _array("transition", transition)
    settled = _array("settled", settled)
    if transition.size != settled.size:
        raise ValueError(f"{transition.size} transition levels but {settled.size} settled levels")
    if transition.size < 2:
        raise ValueError("a ladder needs at least two codes")
    if np.any(transition <= 0) or np.any(settled <= 0):
        raise ValueError("levels must be positive magnitudes")

    db = 20 * np.log10(transition / settled)
    return Ladder(
        db=tuple(float(x) for x in db),
        minimum=float(db.min()),
        maximum=float(db.max()),
        step=float(np.max(np.abs(np.diff(db)))),
    )


# window averages

def _window(time, values, t_start, t_stop, values_name):
    time, values = _record(time, values, values_name)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"t_stop ({t_stop:.6g} s) must come after t_start ({t_start:.6g} s)")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"window {t_start:.6g} s to {t_stop:.6g} s leaves the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)"
        )
    inside = (time > t_start) & (time < t_stop)
    window_time = np.concatenate(([t_start], time[inside], [t_stop]))
    window_values = np.concatenate(
        ([np.interp(t_start, time, values)], values[inside], [np.interp(t_stop, time, values)])
    )
    return window_time, window_values, t_start, t_stop


def mean_over(time, values, t_start, t_stop):
    """Time average of values over [t_start, t_stop] by the trapezoid rule.

    The ends are interpolated linearly, so the window need not fall on points and
    a record with uneven time steps is weighted by time, never by point.
    """
    window_time, window_values, t_start, t_stop = _window(time, values, t_start, t_stop, "values")
    return float(np.trapezoid(window_values, window_time) / (t_stop - t_start))


def peak_over(time, values, t_start, t_stop):
    """Largest magnitude of values over [t_start, t_stop], the ends interpolated linearly."""
    _, window_values, _, _ = _window(time, values, t_start, t_stop, "values")
    return float(np.max(np.abs(window_values)))


# energy

def lane_supplies(raw, vcc, vdd):
    """Supply list of the lane for energy_per_bit: vcc with i(vvcc) and vdd with i(vvdd)."""
    if raw is None:
        raise ValueError("raw is missing")
    supplies = []
    for name, volts, vector in (("vcc", vcc, "i(vvcc)"), ("vdd", vdd, "i(vvdd)")):
        try:
            current = raw[vector]
        except (KeyError, IndexError, TypeError):
            raise ValueError(f"the record has no {vector}") from None
        supplies.append((_scalar(name, volts, positive=True), _array(vector, current)))
    return supplies


def energy_per_bit(time, supplies, t_start, t_stop, bit_rate):
    """Mean power delivered by the supplies over [t_start, t_stop], in joules per bit.

    Each supply is (volts, current) with the ngspice current of its voltage
    source, which is negative while the source delivers power. Each current is
    averaged with mean_over. A supply whose mean delivered power is negative is
    refused, since it points to a current of the wrong sign or source.
    """
    if supplies is None:
        raise ValueError("supplies are missing")
    try:
        supplies = list(supplies)
    except TypeError:
        raise ValueError("supplies must be a list of (volts, current) pairs") from None
    if not supplies:
        raise ValueError("supplies are empty")
    bit_rate = _scalar("bit_rate", bit_rate, positive=True)

    total = 0.0
    for index, supply in enumerate(supplies):
        try:
            volts, current = supply
        except (TypeError, ValueError):
            raise ValueError(f"supply {index} must be a (volts, current) pair") from None
        volts = _scalar(f"supply {index} volts", volts, positive=True)
        time_checked, current = _record(time, current, f"supply {index} current")
        power = -volts * mean_over(time_checked, current, t_start, t_stop)
        if power < 0:
            raise ValueError(
                f"supply {index} at {volts:.6g} V delivers {power:.6g} W on average, "
                "negative, so its current has the wrong sign or source"
            )
        total += power
    return float(total / bit_rate)
