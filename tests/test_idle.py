import numpy as np
import pytest

from benches import idle, wake
from benches.wake import UI, bit_phase, moving_mean, valid_from
from intrel import drivedeck, sim
from intrel.drivedeck import peak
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


def test_residual_of_a_planted_offset_and_feedthrough():
    # 18 mV of offset and 3 mV of 5 GHz feedthrough read 21 mV; the 60 mV step before the window is left out
    time = np.linspace(0.0, 2e-9, 4001)
    diff = 0.018 + 0.003 * np.sin(2 * np.pi * 5e9 * time)
    diff[time < 0.5e-9] = 0.06
    assert idle.residual(time, diff, 0.6e-9, 2e-9) == pytest.approx(0.021, abs=1e-5)
    assert idle.residual(time, -diff, 0.6e-9, 2e-9) == pytest.approx(0.021, abs=1e-5)


def test_cm_shift_from_leg_currents():
    # idle 9.000 mA a leg, active 9.100 and 9.060 mA: 0.080 mA more through 50 ohm lowers the pads 4 mV
    assert idle.cm_shift(9.000e-3, [9.100e-3, 9.060e-3], 50.0) == pytest.approx(4.0e-3)
    assert idle.cm_shift(9.100e-3, [9.000e-3, 9.000e-3], 50.0) == pytest.approx(-5.0e-3)


def test_mean_of_a_ramp():
    time = np.linspace(0.0, 1e-9, 101)
    assert drivedeck.mean(time, 2.0 * time / 1e-9, 0.0, 1e-9) == pytest.approx(1.0)
    with pytest.raises(sim.SimulationError):
        drivedeck.mean(time, time, 2e-9, 3e-9)


def test_clock_gate_opens_and_shuts_at_peaks():
    # the cosine peaks at every whole period, where the running clock meets the held level
    for start, stop in idle.clock_windows():
        assert start / idle.PERIOD == pytest.approx(round(start / idle.PERIOD), abs=1e-6)
        assert stop / idle.PERIOD == pytest.approx(round(stop / idle.PERIOD), abs=1e-6)
    for (start, stop), (read_start, read_stop) in zip(idle.clock_windows()[1:3], idle.residual_windows()):
        assert start + idle.PERIOD <= read_start < read_stop <= stop


def test_schedule_order():
    assert 0 < idle.clock_windows()[0][1] < idle.POWER_UP < idle.DP_EN_FALL < idle.LOW_CLOCK < idle.DP_EN_RISE < idle.IDLE_FALL < idle.DATA_FLIP < idle.STOP
    assert idle.DATA_FLIP - idle.IDLE_FALL == pytest.approx(idle.STATE_SETTLE + idle.STATE_READ)
    assert idle.STOP - idle.clock_windows()[-1][1] == pytest.approx(idle.STATE_SETTLE + idle.STATE_READ)
    assert idle.LOW_CLOCK - idle.DP_EN_FALL >= 2 * idle.IDLE_READ


def test_steps_strictly_increasing():
    points = drivedeck.steps(0.0, {0.0: 1.0, 1e-9: 0.0, 2e-9: 1.0}, 20e-12)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert points[-1] == (2e-9 + 20e-12, 1.0)
    assert np.interp(0.5e-9, times, [v for _, v in points]) == 1.0


def test_wake_data_held_while_idle():
    stream = wake.sent_stream(wake.boundary(wake.EXIT_WORD) + wake.AFTER_EXIT)
    even, odd = stream[0::2], stream[1::2]
    entry = int((wake.boundary(wake.ENTRY_WORD) - wake.FIRST_EDGE) / wake.PERIOD) + 1
    exit_ = int((wake.boundary(wake.EXIT_WORD) - wake.FIRST_EDGE) / wake.PERIOD) - 1
    assert np.all(even[entry:exit_] == even[entry])
    assert np.all(odd[entry:exit_] == even[entry])
    assert len(set(even[:entry - 1])) == 2


def test_a_run_that_stops_before_entry_holds_nothing():
    from benches import wake

    # the mode runs stop one word in, before idle entry: the stream is the plain PRBS7
    stream = wake.sent_stream(wake.boundary(wake.POWER_WORD))
    assert len(stream) == 2 * int(wake.boundary(wake.POWER_WORD) / wake.PERIOD) + 4
    assert list(stream) == list(wake.prbs.prbs7(len(stream), seed=wake.SEED))
