import math

import numpy as np
import pytest

from benches import driver

FREQUENCY = 5e9
OMEGA = 2 * math.pi * FREQUENCY


def pads(conductance_p, cap_p, conductance_n, cap_n, cap_between=0.0):
    """impedance matrix of two pads, each with a conductance and capacitor to ground and one capacitor between them"""
    y = np.array([
        [conductance_p + 1j * OMEGA * (cap_p + cap_between), -1j * OMEGA * cap_between],
        [-1j * OMEGA * cap_between, conductance_n + 1j * OMEGA * (cap_n + cap_between)],
    ])
    return np.linalg.inv(y)


def test_terminated_pads_with_550_ff():
    # 50 ohm and 550 fF a side: Zdd = 100 / (1 + jx) with x = w 50 ohm 550 fF = 0.8639,
    # so |Sdd11| = x / sqrt(4 + x^2) = 0.39655 and the return loss is 8.034 dB
    cap_p, cap_n, loss = driver.pad_port(pads(0.02, 550e-15, 0.02, 550e-15), FREQUENCY)
    assert cap_p == pytest.approx(550e-15, rel=1e-9)
    assert cap_n == pytest.approx(550e-15, rel=1e-9)
    assert loss == pytest.approx(8.034, abs=1e-3)


def test_capacitor_between_the_pads_counts_twice():
    # 500 fF to ground and 50 fF across: a differential signal sees 500 + 2 x 50 = 600 fF a side
    cap_p, cap_n, _ = driver.pad_port(pads(0.02, 500e-15, 0.02, 500e-15, 50e-15), FREQUENCY)
    assert cap_p == pytest.approx(600e-15, rel=1e-9)
    assert cap_n == pytest.approx(600e-15, rel=1e-9)


def test_sides_stay_in_their_order():
    cap_p, cap_n, _ = driver.pad_port(pads(0.02, 400e-15, 0.02, 700e-15), FREQUENCY)
    assert (cap_p, cap_n) == (pytest.approx(400e-15, rel=1e-9), pytest.approx(700e-15, rel=1e-9))
    cap_p, cap_n, _ = driver.pad_port(pads(0.02, 700e-15, 0.02, 400e-15), FREQUENCY)
    assert (cap_p, cap_n) == (pytest.approx(700e-15, rel=1e-9), pytest.approx(400e-15, rel=1e-9))


def test_matched_resistive_pads_reflect_nothing():
    cap_p, _, loss = driver.pad_port(pads(0.02, 0.0, 0.02, 0.0), FREQUENCY)
    assert cap_p == pytest.approx(0.0, abs=1e-20)
    assert loss == math.inf


def test_worst_pad_in_both_orders():
    first, second = (400e-15, 450e-15, 9.0), (560e-15, 420e-15, 7.5)
    assert driver.worst_pad([first, second]) == (560e-15, 7.5)
    assert driver.worst_pad([second, first]) == (560e-15, 7.5)


@pytest.mark.parametrize("z", [np.eye(3), [[50.0, np.nan], [0.0, 50.0]], [50.0, 50.0]])
def test_garbled_matrix_fails(z):
    with pytest.raises(ValueError):
        driver.pad_port(z, FREQUENCY)


def test_bad_frequency_and_no_states_fail():
    with pytest.raises(ValueError):
        driver.pad_port(np.eye(2) * 50, 0.0)
    with pytest.raises(ValueError):
        driver.worst_pad([])
