import numpy as np
import pytest

from intrel.measure import compare_bits, energy_per_bit, eye, sample, swing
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

@pytest.mark.parametrize(
    "rise_delay, width, flat",
    [(0.2 * UI, 57 / 64, (0.3, 0.9)), (-0.2 * UI, 58 / 64, (0.1, 0.7))],
)
def test_eye_of_skewed_edges(rise_delay, width, flat):
    bits = prbs7(127)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=0.2 * UI, rise_delay=rise_delay)
    result = eye(time, volts, T0, UI, bits)
    # the rising and falling edges cross 0.1 UI from the boundary, on its late or early side
    assert result.height == pytest.approx(0.7, abs=1e-9)
    assert result.width_ui == pytest.approx(width)
    assert flat[0] <= result.best_phase <= flat[1]


@pytest.mark.parametrize("offset, best_phase, width", [(-0.3, 51 / 64, 44 / 64), (0.3, 13 / 64, 45 / 64)])
def test_eye_centre_follows_the_start(offset, best_phase, width):
    bits = prbs7(127)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=UI)
    result = eye(time, volts, T0 + offset * UI, UI, bits)
    # full-UI edges leave a triangular eye, 0.7 * (1 - 2 |phase - centre|)
    assert result.best_phase == pytest.approx(best_phase)
    assert result.height == pytest.approx(0.7 * (1 - 2 * abs(best_phase - 0.5 + offset)), abs=1e-9)
    assert result.width_ui == pytest.approx(width)


@pytest.mark.parametrize("index", [3, 121])
def test_eye_takes_the_weakest_one(index):
    bits = prbs7(127)
    assert bits[index] == 1
    levels = bit_levels(bits, 0.4, -0.3)
    levels[index] = 0.35
    time, volts = nrz(levels, edge=0.1 * UI)
    assert eye(time, volts, T0, UI, bits).height == pytest.approx(0.65, abs=1e-9)


@pytest.mark.parametrize("index", [8, 122])
def test_eye_takes_the_strongest_zero(index):
    bits = prbs7(127)
    assert bits[index] == 0
    levels = bit_levels(bits, 0.4, -0.3)
    levels[index] = -0.22
    time, volts = nrz(levels, edge=0.1 * UI)
    assert eye(time, volts, T0, UI, bits).height == pytest.approx(0.62, abs=1e-9)


def shaped_record(bits, shape):
    """Every bit carries +shape or -shape over its UI, one point a phase."""
    phases = len(shape)
    signs = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    volts = np.concatenate([np.outer(signs, shape).ravel(), -np.asarray(shape[:1])])
    time = np.arange(volts.size) / phases * UI
    return time, volts


@pytest.mark.parametrize(
    "peak, width",
    [(5, (11 + 14) / 64), (25, 11 / 64), (55, (11 + 14) / 64)],
)
def test_eye_width_is_the_run_through_the_best_phase(peak, width):
    shape = np.full(64, -0.1)
    for first, last in ((0, 10), (20, 30), (50, 63)):
        shape[first:last + 1] = 0.2
    shape[peak] = 0.3
    bits = prbs7(40)
    time, volts = shaped_record(bits, shape)
    result = eye(time, volts, 0.0, UI, bits)
    assert result.height == pytest.approx(0.6)
    assert result.best_phase == peak / 64
    assert result.width_ui == pytest.approx(width)


def test_eye_takes_the_earliest_of_equal_phases():
    shape = np.full(32, 0.1)
    shape[[9, 21]] = 0.25
    bits = prbs7(30)
    result = eye(*shaped_record(bits, shape), 0.0, UI, bits, phases=32)
    assert result.best_phase == 9 / 32
    assert result.height == pytest.approx(0.5)


def test_closed_and_inverted_eyes():
    bits = prbs7(127)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=0.2 * UI)
    inverted = eye(time, -volts, T0, UI, bits)
    assert inverted.height == pytest.approx(-0.7, abs=1e-9)
    assert inverted.width_ui == 0.0

    open_everywhere = eye(*shaped_record(bits[:40], np.linspace(0.1, 0.2, 16)), 0.0, UI, bits[:40], phases=16)
    assert open_everywhere.width_ui == 1.0
    assert open_everywhere.best_phase == 15 / 16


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
        {"volts": None},
        {"volts": np.full(10, 0.1)},
        {"volts": "high"},
        {"ui": 0.0},
        {"start": None},
        {"start": T0 - 4 * UI},
        {"nan": True},
        {"reversed": True},
    ],
)
def test_eye_bad_input(change):
    bits = prbs7(20)
    time, volts = nrz(bit_levels(bits, 0.4, -0.3), edge=0.2 * UI)
    if change.pop("nan", False):
        volts[100] = np.nan
    if change.pop("reversed", False):
        time = time[::-1]
    arguments = {"time": time, "volts": volts, "start": T0, "ui": UI, "bits": bits, "phases": 64}
    arguments.update(change)
    with pytest.raises(ValueError):
        eye(**arguments)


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


def test_energy_nets_a_supply_that_takes_current():
    time = np.linspace(0.0, 10e-9, 11)
    supplies = [(2.5, np.full(11, -0.1)), (1.2, np.full(11, 0.05))]
    assert energy_per_bit(time, supplies, 0.0, 10e-9, 10e9) == pytest.approx(19e-12, rel=1e-12)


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
