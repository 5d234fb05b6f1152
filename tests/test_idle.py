import numpy as np
import pytest

from benches.idle import UI, bit_phase, moving_mean, peak, valid_from
from intrel import sim
from intrel.prbs import prbs7

STEP = UI / 50
OFFSET = 37e-12


def nrz(levels, lag):
    """Level k from OFFSET + (k + lag) UI, with 20 ps linear edges."""
    time = np.arange(0.0, (len(levels) + lag) * UI, STEP)
    volts = np.full(time.size, levels[0])
    for k in range(1, len(levels)):
        edge = OFFSET + (k + lag) * UI
        volts += (levels[k] - levels[k - 1]) * np.clip((time - edge) / 20e-12 + 0.5, 0.0, 1.0)
    return time, volts


def test_phase_of_crossings():
    levels = np.where(prbs7(60) == 1, 0.4, -0.4)
    time, volts = nrz(levels, 0)
    assert bit_phase(time, volts, 0.0, time[-1]) == pytest.approx(OFFSET, abs=0.5e-12)


def test_valid_after_weak_and_wrong_bits():
    stream = prbs7(200, seed=0x5B)
    levels = np.where(stream == 1, 0.4, -0.4)
    lag = 5
    after = (80 + lag) * UI + OFFSET
    # bits 82 and 84 weak (under half of 0.4), bit 86 of the wrong sign, 87 just over half
    levels[82] *= 0.45
    levels[84] *= 0.45
    levels[86] *= -1
    levels[87] *= 0.55
    time, volts = nrz(levels, lag)
    found = valid_from(time, volts, stream, (2e-9, 7e-9), after)
    assert found == pytest.approx(OFFSET + (87 + lag + 0.5) * UI, abs=1e-12)


def test_last_bad_bit_wins_in_either_order():
    stream = prbs7(200, seed=0x5B)
    lag = 3
    after = (80 + lag) * UI + OFFSET
    for first, second in ((83, 90), (90, 83)):
        levels = np.where(stream == 1, 0.4, -0.4)
        levels[first] *= 0.3
        levels[second] *= -1
        time, volts = nrz(levels, lag)
        found = valid_from(time, volts, stream, (2e-9, 7e-9), after)
        assert found == pytest.approx(OFFSET + (max(first, second) + 1 + lag + 0.5) * UI, abs=1e-12)


def test_inverted_data_is_not_aligned():
    stream = prbs7(200, seed=0x5B)
    time, volts = nrz(np.where(stream == 1, -0.4, 0.4), 4)
    with pytest.raises(sim.SimulationError):
        valid_from(time, volts, stream, (2e-9, 7e-9), 10e-9)


def test_no_valid_data_at_the_end():
    stream = prbs7(200, seed=0x5B)
    levels = np.where(stream == 1, 0.4, -0.4)
    levels[-6] *= 0.1
    time, volts = nrz(levels, 2)
    with pytest.raises(sim.SimulationError):
        valid_from(time, volts, stream, (2e-9, 7e-9), 10e-9)


def test_peak_is_the_largest_magnitude():
    time = np.linspace(0.0, 1e-9, 101)
    wave = np.zeros(101)
    wave[30], wave[60] = -0.041, 0.02
    assert peak(time, wave, 0.0, 1e-9) == pytest.approx(0.041)
    assert peak(time, -wave, 0.0, 1e-9) == pytest.approx(0.041)
    assert peak(time, wave, 0.5e-9, 1e-9) == pytest.approx(0.02)
    with pytest.raises(sim.SimulationError):
        peak(time, wave, 2e-9, 3e-9)


def test_moving_mean_of_a_pulse():
    time = np.linspace(0.0, 2e-9, 2001)
    wave = np.where((time >= 1e-9) & (time < 1.05e-9), 0.04, 0.0)
    centres, means = moving_mean(time, wave, UI)
    assert centres[0] == pytest.approx(UI / 2)
    assert centres[-1] == pytest.approx(2e-9 - UI / 2)
    # a 50 ps pulse of 40 mV gives 20 mV over one UI, wherever the window holds all of it
    assert np.max(means) == pytest.approx(0.02, rel=0.02)
    assert means[np.argmin(np.abs(centres - 0.5e-9))] == pytest.approx(0.0)
    with pytest.raises(sim.SimulationError):
        moving_mean(time[:10], wave[:10], UI)
