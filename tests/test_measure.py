import numpy as np
import pytest

from intrel.measure import (
    align,
    compare_bits,
    deemphasis_ladder,
    energy_per_bit,
    eye,
    lane_supplies,
    mean_over,
    peak_over,
    rising_edges,
    sample,
    settled_swing,
    swing,
    worst_resistance,
)
from intrel.prbs import prbs7

UI = 100e-12
T0 = 1e-9


def nrz(levels, edge, rise_delay=0.0, step=UI / 200, pad=3):
    """Bit k holds levels[k] from T0 + k UI, with linear edges of full length edge centred on the boundary."""
    levels = np.asarray(levels, dtype=float)
    time = np.arange(T0 - pad * UI, T0 + (levels.size + pad) * UI, step)
    volts = np.full(time.size, levels[0])
    for k in range(1, levels.size):
        change = levels[k] - levels[k - 1]
        centre = T0 + k * UI + (rise_delay if change > 0 else 0.0)
        volts += change * np.clip((time - centre) / edge + 0.5, 0.0, 1.0)
    return time, volts


def bit_levels(bits, high, low):
    return np.where(np.asarray(bits) == 1, high, low)


# sample

def test_sample_on_a_line():
    time = np.array([0.0, 1e-9])
    volts = np.array([0.0, 1.0])
    assert np.allclose(sample(time, volts, 0.0, UI, 3), [0.05, 0.15, 0.25], atol=1e-12)
    assert np.allclose(sample(time, volts, 2e-10, UI, 2, phase=0.0), [0.2, 0.3], atol=1e-12)
    assert np.allclose(sample(time, volts, 0.0, UI, 10, phase=1.0)[-1], 1.0, atol=1e-12)


def test_sample_levels_and_edges():
    bits = [0, 1, 1, 0, 1, 0, 0]
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=UI)
    assert np.allclose(sample(time, volts, T0, UI, len(bits)), [-0.3, 0.4, 0.4, -0.3, 0.4, -0.3, -0.3], atol=1e-9)

    # a full-UI edge is 3/4 of the way at phase 0.25
    early = sample(time, volts, T0, UI, len(bits), phase=0.25)
    assert early[1] == pytest.approx(-0.3 + 0.75 * 0.7, abs=1e-9)
    assert early[3] == pytest.approx(0.4 - 0.75 * 0.7, abs=1e-9)


@pytest.mark.parametrize(
    "time, volts, start, ui, count, phase",
    [
        (None, [0.0, 1.0], 0.0, UI, 1, 0.5),
        ([0.0, 1e-9], None, 0.0, UI, 1, 0.5),
        ([], [], 0.0, UI, 1, 0.5),
        ([0.0], [0.0], 0.0, UI, 1, 0.5),
        ([0.0, 1e-9], [0.0, np.nan], 0.0, UI, 1, 0.5),
        ([0.0, np.nan], [0.0, 1.0], 0.0, UI, 1, 0.5),
        ([0.0, 1e-9, 2e-9], [0.0, 1.0], 0.0, UI, 1, 0.5),
        ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], 0.0, UI, 1, 0.5),
        ([1e-9, 1e-9], [0.0, 1.0], 1e-9, UI, 1, 0.0),
        ([[0.0, 1e-9]], [[0.0, 1.0]], 0.0, UI, 1, 0.5),
        (["a", "b"], [0.0, 1.0], 0.0, UI, 1, 0.5),
        ([0.0, 1e-9], [0.0, 1.0], 0.0, UI, 0, 0.5),
        ([0.0, 1e-9], [0.0, 1.0], 0.0, UI, 2.0, 0.5),
        ([0.0, 1e-9], [0.0, 1.0], 0.0, 0.0, 1, 0.5),
        ([0.0, 1e-9], [0.0, 1.0], 0.0, -UI, 1, 0.5),
        ([0.0, 1e-9], [0.0, 1.0], 0.0, UI, 1, 1.5),
        ([0.0, 1e-9], [0.0, 1.0], 0.0, UI, 1, None),
        ([0.0, 1e-9], [0.0, 1.0], np.nan, UI, 1, 0.5),
        ([0.0, 1e-9], [0.0, 1.0], -1e-12, UI, 1, 0.0),
        ([0.0, 1e-9], [0.0, 1.0], 0.0, UI, 11, 0.5),
    ],
)
def test_sample_bad_input(time, volts, start, ui, count, phase):
    with pytest.raises(ValueError):
        sample(time, volts, start, ui, count, phase)


# compare_bits

def test_known_latency_and_two_errors():
    sent = prbs7(127)
    received = np.concatenate((np.ones(9, dtype=np.uint8), sent, prbs7(20)))
    received[9 + 30] ^= 1
    received[9 + 100] ^= 1
    result = compare_bits(sent, received, max_latency=20)
    assert (result.latency, result.errors, result.compared) == (9, 2, 127)


def test_inverted_stream_is_not_a_match():
    sent = prbs7(127)
    received = 1 - prbs7(254)
    result = compare_bits(sent, received, max_latency=127)
    # the inverse of an m-sequence against any shift of it disagrees in 127 or 63 places
    assert result.errors == 63
    assert result.compared == 127


@pytest.mark.parametrize("better_first", [True, False])
def test_best_latency_in_both_orders(better_first):
    rng = np.random.default_rng(11)
    sent = rng.integers(0, 2, 24)
    received = rng.integers(0, 2, 90)
    early, late = 5, 50
    received[early:early + 24] = sent
    received[late:late + 24] = sent
    received[early + 3] ^= 1
    received[late + 7] ^= 1
    received[(late if better_first else early) + 15] ^= 1
    result = compare_bits(sent, received, max_latency=66)
    assert result.latency == (early if better_first else late)
    assert result.errors == 1


def test_repeated_pattern_takes_the_earliest_latency():
    sent = prbs7(127)
    received = np.concatenate((np.zeros(4, dtype=np.uint8), prbs7(254)))
    result = compare_bits(sent, received, max_latency=131)
    assert (result.latency, result.errors) == (4, 0)


def test_latency_beyond_search_is_not_found():
    sent = prbs7(127)
    received = np.concatenate((np.zeros(30, dtype=np.uint8), sent))
    assert compare_bits(sent, received, max_latency=30).errors == 0
    assert compare_bits(sent, received, max_latency=29).errors > 30


@pytest.mark.parametrize(
    "sent, received, max_latency",
    [
        (None, [0, 1], 0),
        ([0, 1], None, 0),
        ([], [0, 1], 0),
        ([0, 1], [], 0),
        ([0, 1, 1], [0, 1], 5),
        ([0, 2], [0, 1, 0], 1),
        ([0, 1], [0, np.nan, 1], 1),
        ([0, 1], [0.5, 1, 1], 1),
        ([[0, 1]], [0, 1, 1], 1),
        ([0, 1], [0, 1, 1], -1),
        ([0, 1], [0, 1, 1], 1.0),
        ([0, 1], [0, 1, 1], None),
    ],
)
def test_compare_bad_input(sent, received, max_latency):
    with pytest.raises(ValueError):
        compare_bits(sent, received, max_latency)


# eye

def crossing_phases(high, low, edge_ui, rise_delay_ui=0.0):
    """Phases after a slot boundary at which linear rising and falling edges cross 0 V."""
    rising = rise_delay_ui - edge_ui / 2 + edge_ui * low / (high + low)
    falling = -edge_ui / 2 + edge_ui * high / (high + low)
    return rising, falling


@pytest.mark.parametrize("shift", [0.0, 0.45, -0.45])
def test_eye_of_linear_edges_does_not_move_with_the_start(shift):
    bits = prbs7(127)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=0.2 * UI)
    result = eye(time, volts, T0 + shift * UI, UI, bits)

    # a 0 reads below 0 V from 0.1/7 UI after the boundary, a 1 up to 0.1/7 UI before the next
    rising, falling = crossing_phases(0.4, 0.3, 0.2)
    assert falling == pytest.approx(0.1 / 7)
    assert result.height == pytest.approx(2 * 0.3, abs=1e-9)
    assert result.width_ui == pytest.approx(1 + rising - falling, abs=1e-9)
    assert result.width_ui == pytest.approx(1 - 0.2 / 7, abs=1e-9)
    assert 0.1 - shift <= result.best_phase <= 0.9 - shift


def lag_record(bits, amplitude, tau_ui, points=200):
    """NRZ of +-amplitude from t = 0 through a first-order lag, evaluated exactly, settled low before."""
    phase = np.arange(points) / points
    level = -amplitude
    pieces = []
    for bit in bits:
        target = amplitude if bit else -amplitude
        pieces.append(target + (level - target) * np.exp(-phase / tau_ui))
        level = target + (level - target) * np.exp(-1 / tau_ui)
    time = (np.arange(len(bits))[:, None] + phase).ravel() * UI
    return time, np.concatenate(pieces)


# a lone 1 after a long run of 0s reads A (1 - 2 exp(-2p)) at phase p of its slot, open from
# p = ln(2) / 2, and falls towards -A from A (1 - 2 exp(-2)) when a 0 follows, so the eye
# peaks at p = 1 and closes at p = 1 + ln(2 - 2 exp(-2)) / 2
LAG_HEIGHT = 2 * 0.35 * (1 - 2 * np.exp(-2))
LAG_WIDTH = 1 + np.log(2 - 2 * np.exp(-2)) / 2 - np.log(2) / 2


@pytest.mark.parametrize("shift", [0.0, 0.45, -0.45])
def test_eye_through_a_lag_does_not_move_with_the_start(shift):
    bits = prbs7(3 * 127)
    time, volts = lag_record(bits, 0.35, 0.5)
    assert LAG_HEIGHT == pytest.approx(0.5105, abs=1e-4)
    assert LAG_WIDTH == pytest.approx(0.9273, abs=1e-4)
    result = eye(time, volts, (127 + 0.3 + shift) * UI, UI, bits[127:254])
    # the peak is a cusp, so a phase grid of 1/64 UI can miss it by up to 1 %
    assert result.height == pytest.approx(LAG_HEIGHT, rel=0.01)
    assert result.width_ui == pytest.approx(LAG_WIDTH, abs=2e-4)
    assert result.best_phase + 0.3 + shift == pytest.approx(1.0, abs=1 / 64)


def test_eye_started_from_an_alignment():
    sent = prbs7(3 * 127)
    time, far = lag_record(sent, 0.35, 0.5)
    start = 127 * UI
    phase, offset, comparison = align(time, far, sent, start, 200, 127, UI)
    # the open phases run from 0.35 to 1.27 UI of the slot, so phase 0 of the next slot is the earliest
    assert (phase, offset, comparison.latency, comparison.errors) == (0.0, 0, 1, 0)
    expected = sent[offset:offset + 127]

    centred = eye(time, far, start + (comparison.latency + phase - 0.5) * UI, UI, expected)
    assert centred.width_ui == pytest.approx(LAG_WIDTH, abs=2e-4)
    assert centred.height == pytest.approx(LAG_HEIGHT, rel=0.01)
    with pytest.raises(ValueError, match="edge of the phase window"):
        eye(time, far, start + comparison.latency * UI, UI, expected)


@pytest.mark.parametrize("rise_delay", [0.2, -0.2])
def test_eye_of_skewed_edges(rise_delay):
    bits = prbs7(127)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=0.2 * UI, rise_delay=rise_delay * UI)
    result = eye(time, volts, T0, UI, bits)
    rising, falling = crossing_phases(0.4, 0.3, 0.2, rise_delay)
    assert result.height == pytest.approx(0.6, abs=1e-9)
    assert result.width_ui == pytest.approx(1 - abs(rising - falling), abs=1e-9)
    assert result.width_ui == pytest.approx(0.8286 if rise_delay > 0 else 0.7714, abs=1e-4)


@pytest.mark.parametrize("high, low, height", [(0.3, 0.1, -0.2), (0.4, -0.1, 0.2), (-0.1, -0.4, -0.2)])
def test_eye_is_sliced_at_zero(high, low, height):
    bits = prbs7(127)
    time, volts = nrz(bit_levels(bits, high, low), edge=0.2 * UI)
    result = eye(time, volts, T0, UI, bits)
    # +300/+100 mV has 200 mV between its levels but every 0 reads as a 1
    assert result.height == pytest.approx(height, abs=1e-9)
    assert (result.width_ui > 0) == (height > 0)


def test_inverted_eye_is_closed():
    bits = prbs7(127)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=0.2 * UI)
    result = eye(time, -volts, T0, UI, bits)
    assert result.height == pytest.approx(-0.8, abs=1e-9)
    assert result.width_ui == 0.0


def isolated(bits, bit):
    """Indices of a bit between two of the other, whose edges never pass through its own level."""
    bits = np.asarray(bits)
    return np.flatnonzero((bits[1:-1] == bit) & (bits[:-2] != bit) & (bits[2:] != bit)) + 1


@pytest.mark.parametrize("which", [0, -1])
def test_eye_takes_the_weakest_one(which):
    bits = prbs7(127)
    index = isolated(bits, 1)[which]
    levels = bit_levels(bits, 0.4, -0.4)
    levels[index] = 0.25
    time, volts = nrz(levels, edge=0.1 * UI)
    assert eye(time, volts, T0, UI, bits).height == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("which", [0, -1])
def test_eye_takes_the_strongest_zero(which):
    bits = prbs7(127)
    index = isolated(bits, 0)[which]
    levels = bit_levels(bits, 0.4, -0.4)
    levels[index] = -0.22
    time, volts = nrz(levels, edge=0.1 * UI)
    assert eye(time, volts, T0, UI, bits).height == pytest.approx(0.44, abs=1e-9)


def shaped_record(bits, shape):
    """Every bit carries +shape or -shape over its UI, one point a phase, linear between points."""
    phases = len(shape)
    signs = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    volts = np.concatenate([np.outer(signs, shape).ravel(), [signs[-1] * shape[-1]]])
    time = np.arange(volts.size) / phases * UI
    return time, volts


@pytest.mark.parametrize("peak, width", [(48, (56 + 2 / 3 - 39 - 1 / 3) / 64), (14, (20 + 2 / 3 - 7 - 1 / 3) / 64)])
def test_eye_width_is_the_run_through_the_best_phase(peak, width):
    shape = np.full(64, -0.1)
    shape[8:21] = 0.2
    shape[40:57] = 0.2
    shape[peak] = 0.3
    stream = prbs7(42)
    time, volts = shaped_record(stream, shape)
    result = eye(time, volts, UI, UI, stream[1:-1])
    # the opening is twice the shape, so it crosses zero a third of a step into the closed side
    assert result.height == pytest.approx(0.6)
    assert result.best_phase == pytest.approx(peak / 64)
    assert result.width_ui == pytest.approx(width)


def test_eye_takes_the_earliest_of_equal_phases():
    shape = np.full(32, -0.1)
    shape[4:28] = 0.1
    shape[[9, 21]] = 0.25
    stream = prbs7(32)
    result = eye(*shaped_record(stream, shape), UI, UI, stream[1:-1], phases=32)
    assert result.best_phase == pytest.approx(9 / 32)
    assert result.height == pytest.approx(0.5)


@pytest.mark.parametrize("shift", [1.0, -1.0])
def test_eye_open_at_the_window_edge_fails(shift):
    bits = prbs7(127)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=0.2 * UI)
    with pytest.raises(ValueError, match="edge of the phase window"):
        eye(time, volts, T0 + shift * UI, UI, bits)


def test_eye_window_must_fit_the_record():
    bits = prbs7(20)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=0.2 * UI, pad=1)
    # half a UI of margin on each side is needed, one UI is there
    assert eye(time, volts, T0, UI, bits).height == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(ValueError):
        eye(time, volts, T0 + 0.6 * UI, UI, bits)
    with pytest.raises(ValueError):
        eye(time, volts, T0 - 0.6 * UI, UI, bits)


@pytest.mark.parametrize(
    "change",
    [
        {"bits": np.ones(20)},
        {"bits": np.zeros(20)},
        {"bits": np.r_[prbs7(19), 2]},
        {"bits": prbs7(200)},
        {"bits": None},
        {"bits": []},
        {"phases": 1},
        {"phases": 32.0},
        {"window": (0.0, 1.0)},
        {"window": (1.5, -0.5)},
        {"window": None},
        {"window": (-0.5,)},
        {"window": (-0.5, "late")},
        {"volts": None},
        {"volts": np.full(10, 0.1)},
        {"volts": "high"},
        {"ui": 0.0},
        {"start": None},
        {"start": T0 - 4 * UI},
        {"nan": True},
        {"complex": True},
        {"reversed": True},
    ],
)
def test_eye_bad_input(change):
    bits = prbs7(20)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=0.2 * UI)
    if change.pop("nan", False):
        volts[100] = np.nan
    if change.pop("complex", False):
        volts = volts + 1j * 1e-3
    if change.pop("reversed", False):
        time = time[::-1]
    arguments = {"time": time, "volts": volts, "start": T0, "ui": UI, "bits": bits, "phases": 64}
    arguments.update(change)
    with pytest.raises(ValueError):
        eye(**arguments)


# edges and alignment

def test_rising_edges_of_a_triangle():
    time = np.arange(9) * 1e-9
    volts = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.5, 0.5, 1.0, 0.0])
    assert np.allclose(rising_edges(time, volts, 0.25), [0.25e-9, 2.25e-9, 4.5e-9], rtol=0, atol=1e-18)
    assert np.allclose(rising_edges(time, -volts, -0.75), [1.25e-9, 3.25e-9, 7.25e-9], rtol=0, atol=1e-18)
    # touching the level from below is not an edge, leaving it upwards is
    assert np.allclose(rising_edges(time, volts, 0.5), [0.5e-9, 2.5e-9, 6e-9], rtol=0, atol=1e-18)
    assert rising_edges(time, volts, 2.0).size == 0


@pytest.mark.parametrize(
    "time, volts, level",
    [(None, [0, 1], 0.5), ([0, 1], None, 0.5), ([0, 1], [0, 1], None), ([0, 1, 2], [0, 1], 0.5),
     ([1, 0], [0, 1], 0.5), ([0, 1], [0, np.nan], 0.5), ([0, 1], [0, 1], np.inf)],
)
def test_rising_edges_bad_input(time, volts, level):
    with pytest.raises(ValueError):
        rising_edges(time, volts, level)


ALIGN_PHASES = 20


def far_record(stream, clean, noise_seed=3):
    """20 points a UI, each bit at +-0.3 V on the clean phase indices and random +-0.5 V elsewhere."""
    rng = np.random.default_rng(noise_seed)
    signs = np.where(np.asarray(stream) == 1, 1.0, -1.0)
    volts = rng.choice([-0.5, 0.5], size=(signs.size, ALIGN_PHASES))
    volts[:, clean] = 0.3 * signs[:, None]
    volts = np.concatenate([volts.ravel(), [volts[-1, -1]]])
    time = T0 + np.arange(volts.size) / ALIGN_PHASES * UI
    return time, volts


def test_align_finds_phase_offset_and_latency():
    sent = prbs7(400)
    rng = np.random.default_rng(5)
    latency, offset = 13, 80
    stream = np.concatenate((rng.integers(0, 2, latency), sent[offset:offset + 150], rng.integers(0, 2, 20)))
    time, far = far_record(stream, clean=slice(11, 15))
    result = align(time, far, sent, T0, stream.size, 127, UI, phases=ALIGN_PHASES)
    assert result.phase == pytest.approx(11 / 20)
    assert result.offset == offset
    assert (result.comparison.latency, result.comparison.errors, result.comparison.compared) == (latency, 0, 127)

    # the unpacking the lane bench relies on
    phase, found_offset, comparison = result
    assert (phase, found_offset, comparison) == (result.phase, result.offset, result.comparison)


def test_align_with_a_later_clean_phase():
    sent = prbs7(300)
    stream = np.concatenate((np.zeros(4, dtype=np.uint8), sent[40:200]))
    time, far = far_record(stream, clean=slice(17, 19))
    result = align(time, far, sent, T0, stream.size, 127, UI, phases=ALIGN_PHASES)
    assert result.phase == pytest.approx(17 / 20)
    assert (result.offset, result.comparison.latency, result.comparison.errors) == (40, 4, 0)


def test_align_offsets_fall_on_word_boundaries():
    sent = prbs7(400)
    stream = np.concatenate((np.ones(6, dtype=np.uint8), sent[100:250]))
    time, far = far_record(stream, clean=slice(0, 20))
    # the stream starts 100 bits into sent, so the first whole window on a 40-bit word is at 120
    result = align(time, far, sent, T0, stream.size, 127, UI, phases=ALIGN_PHASES)
    assert (result.phase, result.offset, result.comparison.latency, result.comparison.errors) == (0.0, 120, 26, 0)


def test_align_never_matches_an_inverted_stream():
    sent = prbs7(400)
    time, far = far_record(prbs7(254), clean=slice(0, 20))
    assert align(time, far, sent, T0, 254, 127, UI, phases=ALIGN_PHASES).comparison.errors == 0
    # an inverted m-sequence disagrees with every shift of itself in 63 or 127 places
    assert align(time, -far, sent, T0, 254, 127, UI, phases=ALIGN_PHASES).comparison.errors == 63


@pytest.mark.parametrize(
    "change",
    [
        {"sent": None},
        {"sent": [0, 1, 2] * 50},
        {"bits_wanted": 201},
        {"bits_wanted": 0},
        {"count": 100},
        {"count": 300},
        {"phases": 0},
        {"ui": -UI},
        {"far": None},
        {"start": T0 - UI},
    ],
)
def test_align_bad_input(change):
    sent = prbs7(200)
    time, far = far_record(prbs7(254), clean=slice(0, 20))
    arguments = {"time": time, "far": far, "sent": sent, "start": T0, "count": 200, "bits_wanted": 127, "ui": UI,
                 "phases": ALIGN_PHASES}
    arguments.update(change)
    with pytest.raises(ValueError):
        align(**arguments)


# swing

SWING_BITS = [1, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 0, 0]


def settling_levels(bits, ones, zeros):
    """Each bit takes the level of its place in its run, the last entry holding."""
    levels, place = [], 0
    for k, bit in enumerate(bits):
        place = place + 1 if k and bit == bits[k - 1] else 0
        table = ones if bit else zeros
        levels.append(table[min(place, len(table) - 1)])
    return np.array(levels)


@pytest.mark.parametrize(
    "settle_bits, expected",
    [(3, 0.7), (4, 0.7), (2, (0.45 + 0.4 + 0.4) / 3 + (0.3 + 0.3 + 0.35) / 3), (1, None)],
)
def test_swing_of_settled_levels(settle_bits, expected):
    levels = settling_levels(SWING_BITS, ones=[0.5, 0.45, 0.4], zeros=[-0.4, -0.35, -0.3])
    time, volts = nrz(levels, edge=0.2 * UI)
    if expected is None:
        # single-bit runs end on 0.5 and -0.4
        expected = np.mean([0.5, 0.45, 0.4, 0.4]) - np.mean([-0.3, -0.3, -0.4, -0.35])
    assert swing(time, volts, T0, UI, SWING_BITS, settle_bits) == pytest.approx(expected, abs=1e-9)


def test_swing_sign_follows_polarity():
    levels = settling_levels(SWING_BITS, ones=[0.5, 0.45, 0.4], zeros=[-0.4, -0.35, -0.3])
    time, volts = nrz(levels, edge=0.2 * UI)
    assert swing(time, -volts, T0, UI, SWING_BITS) == pytest.approx(-0.7, abs=1e-9)


@pytest.mark.parametrize(
    "change",
    [
        {"settle_bits": 5},
        {"bits": [1, 1, 1, 0, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1]},
        {"bits": [0, 0, 0, 1, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0]},
        {"bits": SWING_BITS * 3},
        {"bits": None},
        {"settle_bits": 0},
        {"settle_bits": 2.5},
        {"volts": np.zeros(3)},
        {"ui": -UI},
        {"start": T0 + 4 * UI},
    ],
)
def test_swing_bad_input(change):
    time, volts = nrz(bit_levels(SWING_BITS, 0.4, -0.3), edge=0.2 * UI)
    arguments = {"time": time, "volts": volts, "start": T0, "ui": UI, "bits": SWING_BITS, "settle_bits": 3}
    arguments.update(change)
    with pytest.raises(ValueError):
        swing(**arguments)


def slow_pattern(runs, ones, zeros, first=0):
    """Runs of six equal bits, alternating from first, each level settling as the run goes on."""
    bits = [(first + index // 6) % 2 for index in range(6 * runs)]
    return bits, settling_levels(bits, ones, zeros)


@pytest.mark.parametrize("first", [0, 1])
def test_settled_swing_of_a_slow_pattern(first):
    bits, levels = slow_pattern(5, ones=[0.6, 0.5, 0.45, 0.42, 0.41, 0.4], zeros=[-0.5, -0.4, -0.35, -0.32, -0.31, -0.3],
                                first=first)
    time, volts = nrz(levels, edge=0.2 * UI)
    # the crossings after 5 UI are read on the sixth bit of their run, where the level has settled
    result = settled_swing(time, volts, T0 + 5 * UI, 5.5 * UI)
    assert result == pytest.approx(0.4 + 0.3, abs=1e-9)


def test_settled_swing_weights_highs_and_lows_alike():
    # two lows and one high would read 2 * mean |v| = 0.6667 V with the levels pooled
    bits, levels = slow_pattern(4, ones=[0.4], zeros=[-0.3], first=1)
    time, volts = nrz(levels, edge=0.2 * UI)
    assert settled_swing(time, volts, T0 + 3 * UI, 5.5 * UI) == pytest.approx(0.7, abs=1e-9)


def test_settled_swing_skips_crossings_that_do_not_settle_in_the_record():
    _, levels = slow_pattern(4, ones=[0.6, 0.5, 0.4], zeros=[-0.3])
    time, volts = nrz(levels, edge=0.2 * UI)
    keep = time <= T0 + 19 * UI
    # the rise 18 UI in would read 0.5 V at the end of the record if it were not skipped
    assert settled_swing(time[keep], volts[keep], T0, 5.5 * UI) == pytest.approx(0.4 + 0.3, abs=1e-9)
    assert settled_swing(time[keep], volts[keep], T0, 0.5 * UI) == pytest.approx(0.6 + 0.3, abs=1e-9)


@pytest.mark.parametrize(
    "change",
    [
        {"t_start": T0 + 20 * UI},
        {"settle": 40 * UI},
        {"settle": 0.0},
        {"settle": None},
        {"t_start": None},
        {"volts": None},
        {"flat": True},
    ],
)
def test_settled_swing_bad_input(change):
    _, levels = slow_pattern(4, ones=[0.4], zeros=[-0.3])
    time, volts = nrz(levels, edge=0.2 * UI)
    if change.pop("flat", False):
        volts = np.full(time.size, 0.2)
    arguments = {"time": time, "volts": volts, "t_start": T0, "settle": 5.5 * UI}
    arguments.update(change)
    with pytest.raises(ValueError):
        settled_swing(**arguments)


# output resistance

@pytest.mark.parametrize(
    "ohms, worst",
    [([51.47, 49.2], 51.47), ([49.2, 51.47], 51.47), ([48.0, 51.5], 48.0), ([51.5, 48.0], 48.0),
     ([49.0, 51.0], 49.0), ([51.0, 49.0], 51.0), ([50.0, 50.0, 62.0], 62.0)],
)
def test_worst_resistance(ohms, worst):
    assert worst_resistance(ohms) == worst


def test_worst_resistance_against_another_target():
    assert worst_resistance([40.0, 47.0], target=45.0) == 40.0
    assert worst_resistance([47.0, 44.0], target=45.0) == 47.0


@pytest.mark.parametrize("ohms, target", [([], 50.0), (None, 50.0), ([0.0, 50.0], 50.0), ([-51.0], 50.0),
                                          ([np.nan], 50.0), ([50.0], 0.0), ([50.0], None)])
def test_worst_resistance_bad_input(ohms, target):
    with pytest.raises(ValueError):
        worst_resistance(ohms, target)


# de-emphasis

@pytest.mark.parametrize("order", [1, -1])
def test_deemphasis_ladder(order):
    db = np.array([0.0, 0.5, 1.5, 2.0, 2.25])[::order]
    settled = np.array([0.4, 0.38, 0.36, 0.34, 0.32])
    transition = settled * 10 ** (db / 20)
    ladder = deemphasis_ladder(transition, settled)
    assert np.allclose(ladder.db, db, rtol=0, atol=1e-12)
    assert ladder.minimum == pytest.approx(0.0, abs=1e-12)
    assert ladder.maximum == pytest.approx(2.25)
    assert ladder.step == pytest.approx(1.0)


def test_deemphasis_of_a_halved_transition():
    ladder = deemphasis_ladder([0.8, 0.2], [0.4, 0.4])
    assert ladder.db == pytest.approx((20 * np.log10(2), -20 * np.log10(2)))
    assert (ladder.minimum, ladder.maximum) == pytest.approx((-6.0206, 6.0206), abs=1e-4)
    assert ladder.step == pytest.approx(12.0412, abs=1e-4)


@pytest.mark.parametrize(
    "transition, settled",
    [([0.5, 0.6], [0.4]), ([0.5], [0.4]), ([0.5, -0.6], [0.4, 0.4]), ([0.5, 0.6], [0.4, 0.0]),
     (None, [0.4, 0.4]), ([0.5, np.nan], [0.4, 0.4]), ([[0.5, 0.6]], [[0.4, 0.4]])],
)
def test_deemphasis_bad_input(transition, settled):
    with pytest.raises(ValueError):
        deemphasis_ladder(transition, settled)


# window averages

def test_mean_over_uneven_steps():
    time = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 4e-9])
    values = np.array([0.0, 1.0, 1.0, 1.0, 0.0])
    # a mean of the points would read 0.6
    assert mean_over(time, values, 0.0, 4e-9) == pytest.approx((0.5 + 0.2 + 1.4) / 4, rel=1e-12)


def test_mean_over_a_window_between_points():
    time = np.linspace(0.0, 10e-9, 101)
    values = 0.05 + 1e7 * time
    assert mean_over(time, values, 2.35e-9, 7.15e-9) == pytest.approx(0.0975, rel=1e-12)


def test_mean_over_a_step():
    time = np.array([0.0, 5e-9, 5e-9, 10e-9])
    values = np.array([-0.1, -0.1, -0.2, -0.2])
    assert mean_over(time, values, 4e-9, 8e-9) == pytest.approx(-(1 * 0.1 + 3 * 0.2) / 4, rel=1e-12)


def test_peak_over():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    values = np.array([0.0, 0.2, -0.5, 0.1, 0.9])
    assert peak_over(time, values, 0.0, 4e-9) == pytest.approx(0.9)
    assert peak_over(time, values, 0.5e-9, 3.5e-9) == pytest.approx(0.5)
    assert peak_over(time, values, 1.2e-9, 1.5e-9) == pytest.approx(0.15)
    assert peak_over(time, -values, 3.2e-9, 3.4e-9) == pytest.approx(0.42)


@pytest.mark.parametrize("function", [mean_over, peak_over])
@pytest.mark.parametrize(
    "change",
    [
        {"t_start": 3e-9, "t_stop": 1e-9},
        {"t_start": 2e-9, "t_stop": 2e-9},
        {"t_start": -1e-9},
        {"t_stop": 5e-9},
        {"t_stop": None},
        {"values": None},
        {"values": [0.0, 1.0]},
        {"values": [0.0, 1.0, np.nan, 1.0, 0.0]},
        {"time": [0.0, 2e-9, 1e-9, 3e-9, 4e-9]},
    ],
)
def test_window_bad_input(function, change):
    arguments = {"time": np.linspace(0.0, 4e-9, 5), "values": np.ones(5), "t_start": 1e-9, "t_stop": 3e-9}
    arguments.update(change)
    with pytest.raises(ValueError):
        function(**arguments)


# energy per bit

def test_energy_of_constant_supplies():
    time = np.linspace(0.0, 10e-9, 11)
    supplies = [(2.5, np.full(11, -0.1)), (1.2, np.full(11, -0.01))]
    assert energy_per_bit(time, supplies, 1e-9, 9e-9, 10e9) == pytest.approx(26.2e-12, rel=1e-12)


def test_energy_window_between_points():
    time = np.linspace(0.0, 10e-9, 101)
    current = -(0.05 + 1e7 * time)
    # the mean current of a ramp is its value at the window centre, 4.75 ns
    assert energy_per_bit(time, [(2.5, current)], 2.35e-9, 7.15e-9, 10e9) == pytest.approx(
        2.5 * 0.0975 / 10e9, rel=1e-9
    )


def test_energy_across_a_step():
    time = np.array([0.0, 5e-9, 5e-9, 10e-9])
    current = np.array([-0.1, -0.1, -0.2, -0.2])
    assert energy_per_bit(time, [(2.5, current)], 4e-9, 8e-9, 10e9) == pytest.approx(
        2.5 * (1 * 0.1 + 3 * 0.2) / 4 / 10e9, rel=1e-9
    )


def test_energy_weights_by_time():
    time = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 4e-9])
    current = -np.array([0.0, 1.0, 1.0, 1.0, 0.0])
    assert energy_per_bit(time, [(2.0, current)], 0.0, 4e-9, 10e9) == pytest.approx(
        2.0 * 0.525 / 10e9, rel=1e-12
    )


@pytest.mark.parametrize("taking", [0, 1])
def test_energy_refuses_a_supply_that_takes_power(taking):
    time = np.linspace(0.0, 10e-9, 11)
    supplies = [(2.5, np.full(11, -0.1)), (1.2, np.full(11, -0.01))]
    supplies[taking] = (supplies[taking][0], -supplies[taking][1])
    # the total is still positive when the 1.2 V supply takes 12 mW
    with pytest.raises(ValueError, match=f"supply {taking}"):
        energy_per_bit(time, supplies, 0.0, 10e-9, 10e9)


def test_lane_supplies_pair_each_rail_with_its_source():
    time = np.linspace(0.0, 10e-9, 11)
    raw = {"time": time, "i(vvcc)": np.full(11, -0.1), "i(vvdd)": np.full(11, -0.01), "i(vvdrv)": np.full(11, -1.0)}
    supplies = lane_supplies(raw, 2.5, 1.2)
    assert [volts for volts, _ in supplies] == [2.5, 1.2]
    # crossed over, the rails would read 2.5 * 0.01 + 1.2 * 0.1 = 145 mW
    assert energy_per_bit(time, supplies, 1e-9, 9e-9, 10e9) == pytest.approx(26.2e-12, rel=1e-12)


@pytest.mark.parametrize(
    "raw, vcc, vdd",
    [
        ({"i(vvcc)": np.ones(3)}, 2.5, 1.2),
        ({"i(vvdd)": np.ones(3)}, 2.5, 1.2),
        (None, 2.5, 1.2),
        ({"i(vvcc)": np.ones(3), "i(vvdd)": np.ones(3)}, None, 1.2),
        ({"i(vvcc)": np.ones(3), "i(vvdd)": np.ones(3)}, 2.5, 0.0),
        ({"i(vvcc)": np.ones(3), "i(vvdd)": np.array([1.0, np.nan, 1.0])}, 2.5, 1.2),
        ({"i(vvcc)": np.ones(3) + 0.5j, "i(vvdd)": np.ones(3)}, 2.5, 1.2),
    ],
)
def test_lane_supplies_bad_input(raw, vcc, vdd):
    with pytest.raises(ValueError):
        lane_supplies(raw, vcc, vdd)


@pytest.mark.parametrize(
    "change",
    [
        {"supplies": [(2.5, np.full(11, 0.1))]},
        {"t_start": 9e-9, "t_stop": 1e-9},
        {"t_start": 2e-9, "t_stop": 2e-9},
        {"t_start": -1e-9},
        {"t_stop": 11e-9},
        {"supplies": []},
        {"supplies": None},
        {"supplies": [(2.5,)]},
        {"supplies": [2.5]},
        {"supplies": [(2.5, np.full(10, -0.1))]},
        {"supplies": [(2.5, np.r_[np.full(10, -0.1), np.nan])]},
        {"supplies": [(-2.5, np.full(11, 0.1))]},
        {"supplies": [(None, np.full(11, -0.1))]},
        {"bit_rate": 0.0},
        {"bit_rate": None},
        {"time": np.linspace(10e-9, 0.0, 11)},
        {"time": None},
    ],
)
def test_energy_bad_input(change):
    arguments = {
        "time": np.linspace(0.0, 10e-9, 11),
        "supplies": [(2.5, np.full(11, -0.1))],
        "t_start": 1e-9,
        "t_stop": 9e-9,
        "bit_rate": 10e9,
    }
    arguments.update(change)
    with pytest.raises(ValueError):
        energy_per_bit(**arguments)
