import numpy as np
import pytest

from intrel.compare import read_figures, worst_difference


def test_offset_and_sign():
    time = np.linspace(0, 1e-9, 101)
    assert worst_difference(time, time * 0 + 0.003, time, time * 0, 0, 1e-9) == pytest.approx(0.003)
    assert worst_difference(time, time * 0, time, time * 0 - 0.002, 0, 1e-9) == pytest.approx(0.002)


def test_peak_between_the_other_records_points():
    # b has a 5 mV spike at 0.5 ns that a's coarse grid straddles
    coarse = np.array([0.0, 1e-9])
    fine = np.array([0.0, 0.49e-9, 0.5e-9, 0.51e-9, 1e-9])
    spike = np.array([0.0, 0.0, 0.005, 0.0, 0.0])
    assert worst_difference(coarse, np.zeros(2), fine, spike, 0, 1e-9) == pytest.approx(0.005)
    assert worst_difference(fine, spike, coarse, np.zeros(2), 0, 1e-9) == pytest.approx(0.005)


def test_only_the_window_counts():
    time = np.linspace(0, 2e-9, 201)
    step = np.where(time > 1.5e-9, 0.01, 0.0)
    assert worst_difference(time, step, time, np.zeros_like(time), 0, 1e-9) == pytest.approx(0.0)
    assert worst_difference(time, step, time, np.zeros_like(time), 0, 2e-9) == pytest.approx(0.01)


def test_uncovered_window_or_garbled_input_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        worst_difference(time, time, time, time, 0, 2e-9)
    with pytest.raises(ValueError):
        worst_difference(time, time[:-1], time, time, 0, 1e-9)
    with pytest.raises(ValueError):
        worst_difference(time, np.full(11, np.nan), time, time, 0, 1e-9)
    with pytest.raises(ValueError):
        worst_difference(time[::-1], time, time, time, 0, 1e-9)


def test_figures(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("bit_errors = 0\neye_height_mv = 100.5\n")
    assert read_figures(path) == {"bit_errors": 0.0, "eye_height_mv": 100.5}
    path.write_text("bit_errors = 0\nlane failed\n")
    with pytest.raises(ValueError):
        read_figures(path)
