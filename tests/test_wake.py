import re

import numpy as np
import pytest

from benches import wake
from benches.wake import UI, common_mode_step
from intrel import sim

STEP = 2e-12
LEVEL = 2.1


def pulses(*shapes, stop=8e-9):
    """LEVEL plus rectangular pulses (height, start, width) with sharp edges."""
    time = np.arange(0.0, stop, STEP)
    common = np.full(time.size, LEVEL)
    for height, start, width in shapes:
        common[(time >= start) & (time < start + width)] += height
    return time, common


SPAN = (1e-9, 6e-9)
SETTLED = (6e-9, 8e-9)


def test_rectangular_pulse():
    # one UI of averaging turns each sharp edge into a ramp of one UI, so a 40 mV pulse is over
    # 10 mV from a quarter UI before its rise to a quarter UI after its fall
    time, common = pulses((0.040, 2e-9, 0.7e-9))
    height, duration = common_mode_step(time, common, SPAN, SETTLED)
    assert height == pytest.approx(0.040, abs=1e-4)
    assert duration == pytest.approx(0.7e-9 + UI / 2, abs=3e-12)


def test_sign_does_not_matter():
    time, common = pulses((-0.040, 2e-9, 0.7e-9))
    height, duration = common_mode_step(time, common, SPAN, SETTLED)
    assert height == pytest.approx(0.040, abs=1e-4)
    assert duration == pytest.approx(0.75e-9, abs=3e-12)


def test_distance_from_the_settled_level():
    # 40 mV over the level before, settling 5 mV over it: 35 mV from the settled level, and over
    # 10 mV from 37.5 % of the averaged rise to 5/7 of the averaged fall
    time, common = pulses((0.035, 2e-9, 0.7e-9), (0.005, 2e-9, 6e-9))
    height, duration = common_mode_step(time, common, SPAN, SETTLED)
    assert height == pytest.approx(0.035, abs=1e-4)
    assert duration == pytest.approx(0.7e-9 + (5 / 7 - 0.375) * UI, abs=3e-12)


def test_largest_excursion_is_timed_in_either_order():
    for first, second in (((0.040, 0.5e-9), (0.025, 1.2e-9)), ((0.025, 1.2e-9), (0.040, 0.5e-9))):
        time, common = pulses((first[0], 2e-9, first[1]), (second[0], 4e-9, second[1]))
        height, duration = common_mode_step(time, common, SPAN, SETTLED)
        assert height == pytest.approx(0.040, abs=1e-4)
        assert duration == pytest.approx(0.5e-9 + UI / 2, abs=3e-12)


def test_small_step_has_no_duration():
    time, common = pulses((0.005, 2e-9, 0.7e-9))
    height, duration = common_mode_step(time, common, SPAN, SETTLED)
    assert height == pytest.approx(0.005, abs=1e-4)
    assert duration == 0.0


def test_step_into_the_window_edge_fails():
    time, common = pulses((0.040, 5.5e-9, 1e-9))
    with pytest.raises(sim.SimulationError):
        common_mode_step(time, common, SPAN, (7e-9, 8e-9))
    time, common = pulses((0.040, 0.5e-9, 1e-9))
    with pytest.raises(sim.SimulationError):
        common_mode_step(time, common, SPAN, SETTLED)


def test_missing_or_garbled_input_fails():
    time, common = pulses((0.040, 2e-9, 0.7e-9))
    with pytest.raises(sim.SimulationError):
        common_mode_step(time[:20], common[:20], SPAN, SETTLED)
    with pytest.raises(sim.SimulationError):
        common_mode_step(time, common, (9e-9, 10e-9), SETTLED)
    common[1500] = np.nan
    with pytest.raises(sim.SimulationError):
        common_mode_step(time, common, SPAN, SETTLED)


def test_sequence_follows_the_line_logic():
    rtl = (sim.ROOT / "logic" / "rtl" / "line.sv").read_text()
    wake_words = int(re.search(r"parameter int WAKE_WORDS = (\d+)", rtl).group(1))
    assert wake.LEAD_WORDS == wake_words + 1
    assert wake.DP_OFF_WORD == wake.ENTRY_WORD + 1
    assert wake.EXIT_WORD - wake.WAKE_WORD == wake.LEAD_WORDS
    assert wake.ACTIVE_WORD < wake.ENTRY_WORD < wake.DP_OFF_WORD < wake.WAKE_WORD < wake.EXIT_WORD


def test_control_edges_at_the_word_boundaries():
    source = wake.control_source("dpen", "dp_en", 1, {wake.DP_OFF_WORD: 0, wake.WAKE_WORD: 1}, 1.2)
    points = re.findall(r"([0-9.]+)p ([0-9.e-]+)", source)
    times = [float(t) * 1e-12 for t, _ in points]
    levels = [float(v) for _, v in points]
    fall = times[levels.index(0.0)]
    rise = times[len(levels) - 1]
    assert fall == pytest.approx(wake.boundary(wake.DP_OFF_WORD) + wake.CONTROL_EDGE, abs=1e-15)
    assert rise == pytest.approx(wake.boundary(wake.EXIT_WORD) - 7 * wake.WORD + wake.CONTROL_EDGE, abs=1e-15)


def test_zero_word_while_idle():
    stop = wake.boundary(wake.EXIT_WORD) + wake.AFTER_EXIT
    stream = wake.sent_stream(stop)
    first = int(round((wake.boundary(wake.ENTRY_WORD) - wake.FIRST_EDGE) / UI))
    last = int(round((wake.boundary(wake.EXIT_WORD) - wake.FIRST_EDGE) / UI))
    assert not np.any(stream[first + 1:last])
    assert np.any(stream[last:last + 20]) and np.any(stream[first - 20:first])


def approach(level, start=2e-9, tau=1e-9, stop=20e-9, ripple=0.0):
    time = np.arange(0.0, stop, STEP)
    wave = np.where(time > start, level * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, wave + ripple * np.sin(2 * np.pi * time / wake.PERIOD)


def test_settling_of_an_exponential():
    # within 1 % after ln(100) time constants, the averaging over a period adding under 2 ps
    for level in (-0.25, 0.25):
        time, wave = approach(level)
        ready = wake.settled_from(time, wave, 1e-9, (15e-9, 19e-9))
        assert ready == pytest.approx(2e-9 + np.log(100) * 1e-9, abs=5e-12)


def test_clock_ripple_is_averaged_out():
    time, wave = approach(-0.25, ripple=0.02)
    ready = wake.settled_from(time, wave, 1e-9, (15e-9, 19e-9))
    assert ready == pytest.approx(2e-9 + np.log(100) * 1e-9, abs=5e-12)


def test_late_excursion_sets_the_settling():
    time, wave = approach(-0.25)
    # a 10 mV notch ending at 9.5 ns is 2.5 mV, 1 % of the level, when a quarter of it is left in
    # the averaging window
    wave[(time >= 9e-9) & (time < 9.5e-9)] -= 0.01
    ready = wake.settled_from(time, wave, 1e-9, (15e-9, 19e-9))
    assert ready == pytest.approx(9.5e-9 + wake.PERIOD / 2 - wake.PERIOD / 4, abs=5e-12)


def test_settling_that_cannot_be_judged_fails():
    time, wave = approach(-0.25, tau=5e-9)
    with pytest.raises(sim.SimulationError):
        wake.settled_from(time, wave, 1e-9, (15e-9, 19e-9))
    time, wave = approach(0.0005)
    with pytest.raises(sim.SimulationError):
        wake.settled_from(time, wave, 1e-9, (15e-9, 19e-9))
    time, wave = approach(-0.25)
    with pytest.raises(sim.SimulationError):
        wake.settled_from(time, wave, 12e-9, (15e-9, 19e-9))
