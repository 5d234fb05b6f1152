import numpy as np
import pytest

from benches.tree import extremes, swing


def square(high, low, period=400e-12, edge=30e-12, periods=6):
    """Trapezoid between HIGH and LOW with a dense grid on the edges and a sparse one between them."""
    corners_t, corners_v = [], []
    for k in range(periods):
        start = k * period
        corners_t += [start, start + edge, start + period / 2, start + period / 2 + edge]
        corners_v += [low, high, high, low]
    dense = np.concatenate([np.linspace(t, t + edge, 60) for t in corners_t[::2]])
    sparse = np.arange(0.0, periods * period, 25e-12)
    time = np.unique(np.concatenate([dense, sparse]))
    return time, np.interp(time, corners_t, corners_v)


def test_swing_of_a_trapezoid():
    time, wave = square(2.5, 2.25)
    assert swing(time, wave, 0.0, time[-1]) == pytest.approx(0.25, abs=1e-3)


def test_swing_ignores_a_short_overshoot():
    time, wave = square(2.5, 2.26)
    spike = (time > 1.0e-9) & (time < 1.01e-9)
    wave = np.where(spike, 2.6, wave)
    assert swing(time, wave, 0.0, time[-1]) == pytest.approx(0.24, abs=1e-3)


def test_swing_of_a_held_node_is_zero():
    time = np.linspace(0.0, 1e-9, 50)
    assert swing(time, np.full(50, 2.5), 0.0, 1e-9) == pytest.approx(0.0, abs=1e-12)


def test_swing_garbled_input():
    time, wave = square(2.5, 2.25)
    with pytest.raises(ValueError):
        swing(time[::-1], wave, 0.0, time[-1])
    with pytest.raises(ValueError):
        swing(time, wave[:-1], 0.0, time[-1])
    with pytest.raises(ValueError):
        swing(time, wave, 0.0, 2 * time[-1])
    with pytest.raises(ValueError):
        swing(np.array([]), np.array([]), 0.0, 1e-9)


@pytest.mark.parametrize("order", [("a_p", "b_p"), ("b_p", "a_p")])
def test_extremes_in_both_orders(order):
    values = {"a_p": 0.24, "b_p": 0.27}
    (low_name, low), (high_name, high) = extremes({name: values[name] for name in order})
    assert (low_name, low) == ("a_p", 0.24)
    assert (high_name, high) == ("b_p", 0.27)


def test_extremes_of_nothing():
    with pytest.raises(ValueError):
        extremes({})
