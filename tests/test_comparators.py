from types import SimpleNamespace

import numpy as np
import pytest

from benches import comparators as bench

CTX = SimpleNamespace(vcc=2.5)


def trapezoid(text, time):
    """pulse(v1 v2 td tr tf pw per) evaluated at time"""
    v1, v2, delay, rise, fall, width, period = (float(x) for x in text[6:-1].split())
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise - width) / fall, 0, 1)
    return v1 + (v2 - v1) * (up - down)


def pwl(text, time):
    values = np.array([float(x) for x in text[4:-1].split()])
    return np.interp(time, values[0::2], values[1::2])


def high_fraction(time, volts, level):
    return np.mean(volts > level)


def test_crossing_interpolates_both_ways():
    assert bench.crossing([0, 1, 2], [0.0, 1.0, 3.0], 2.0) == pytest.approx(1.5)
    assert bench.crossing([0, 1, 2], [3.0, 1.0, 0.0], 2.0) == pytest.approx(0.5)
    assert bench.crossing([10, 20], [1.2, 0.0], 0.3) == pytest.approx(17.5)


def test_crossing_fails_without_one():
    with pytest.raises(ValueError):
        bench.crossing([0, 1, 2], [0.0, 0.1, 0.2], 1.0)
    with pytest.raises(ValueError):
        bench.crossing([0, 1], [0.0, np.nan], 0.5)
    with pytest.raises(ValueError):
        bench.crossing([0], [0.0], 0.5)


def test_sar_finds_the_last_code_above():
    for edge in (0, 1, 13, 22, 31):
        assert bench.sar(lambda code: code <= edge) == edge
    assert bench.sar(lambda code: code <= 6, bits=3) == 6


def test_bisect_finds_the_edge_and_checks_the_range():
    assert bench.bisect(lambda x: x > 0.37, -3, 3, 0.01) == pytest.approx(0.37, abs=0.01)
    assert bench.bisect(lambda x: x > -1.2, -3, 3, 0.01) == pytest.approx(-1.2, abs=0.01)
    with pytest.raises(ValueError):
        bench.bisect(lambda x: x > 5, -3, 3, 0.01)
    with pytest.raises(ValueError):
        bench.bisect(lambda x: x < 0, -3, 3, 0.01)


def test_resistance_error_sign_and_size():
    assert bench.resistance_error_pct(5000, 500) == pytest.approx(0.0)
    assert bench.resistance_error_pct(4990, 510) == pytest.approx(2.2044, abs=1e-3)
    assert bench.resistance_error_pct(5100, 490) == pytest.approx(-3.9216, abs=1e-3)
    with pytest.raises(ValueError):
        bench.resistance_error_pct(0, 500)


def test_pulse_pair_duty_at_mid_level():
    time = np.arange(0, 40 * bench.PERIOD, 0.05e-12)
    mid = CTX.vcc - bench.CLOCK_SWING / 2
    for duty in (0.47, 0.5, 0.53):
        p_text, n_text = bench.pulse_pair(CTX, duty)
        p, n = trapezoid(p_text, time), trapezoid(n_text, time)
        assert high_fraction(time, p, mid) == pytest.approx(duty, abs=2e-4)
        assert high_fraction(time, n, mid) == pytest.approx(1 - duty, abs=2e-4)
        assert np.allclose(p + n, 2 * mid)


def test_duty_pwl_steps_once():
    stop = 20e-9
    p_text, n_text = bench.duty_pwl(CTX, (0.49, 0.52), stop)
    mid = CTX.vcc - bench.CLOCK_SWING / 2
    before = np.arange(0, bench.DCC_STEP_AT, 0.05e-12)
    after = np.arange(bench.DCC_STEP_AT, bench.DCC_STEP_AT + 40 * bench.PERIOD, 0.05e-12)
    assert high_fraction(before, pwl(p_text, before), mid) == pytest.approx(0.49, abs=3e-4)
    assert high_fraction(after, pwl(p_text, after), mid) == pytest.approx(0.52, abs=3e-4)
    assert high_fraction(after, pwl(n_text, after), mid) == pytest.approx(0.48, abs=3e-4)
