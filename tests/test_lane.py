import numpy as np
import pytest

from benches import lane


def test_far_end_leaves_idle_at_a_quarter_of_its_level():
    time_s = np.arange(0, 10e-9, 1e-12)
    # idle until 4 ns, then a ramp to -0.2 V over 1 ns and a +-0.2 V square wave from 6 ns
    far = np.where(time_s < 4e-9, 0.0, -0.2 * np.clip((time_s - 4e-9) / 1e-9, 0, 1))
    far = np.where(time_s >= 6e-9, 0.2 * np.sign(np.sin(2 * np.pi * 5e9 * time_s + 0.1)), far)
    instants = 6.05e-9 + np.arange(30) * 100e-12
    # a quarter of 0.2 V is first passed 0.25 ns into the ramp
    assert lane.far_leaving_idle(time_s, far, 3e-9, instants) == pytest.approx(4.25e-9, abs=2e-12)


def test_far_end_that_never_moves_is_refused():
    time_s = np.linspace(0, 5e-9, 100)
    with pytest.raises(RuntimeError):
        lane.far_leaving_idle(time_s, np.zeros(100), 1e-9, np.array([2e-9, 3e-9]))


def test_bits_before_the_line_leaves_idle_are_not_sent():
    sent = np.array([0, 0, 1, 0, 1, 1])
    instants = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-9
    assert list(lane.line_symbols(sent, instants, 2.5e-9)) == [0, 0, 1, -1, 1, 1]
