import numpy as np
import pytest

from benches.bias import settle_time
from benches.r1_clock import crossings, delays_after, first_edge_and_period, launch_delays, margins


# crossings

def test_crossings_on_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, wave, 0.25, True), [0.25, 2.25])
    assert np.allclose(crossings(time, wave, 0.25, False), [1.75])


def test_crossings_need_matching_lengths():
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0]), np.array([0.0]), 0.5, True)


# delays

def test_delays_after_pick_the_last_edge():
    edges = [0.0, 10.0, 20.0]
    assert np.allclose(delays_after(edges, [3.0, 17.0, 21.0]), [3.0, 7.0, 1.0])
    assert np.allclose(delays_after(edges, [-1.0, 4.0]), [4.0])


def test_delays_after_with_nothing_to_follow():
    with pytest.raises(ValueError):
        delays_after([5.0], [1.0, 2.0])


def test_launch_delay_longer_than_a_period():
    # clock every 8, phase 5 after the clock, lane 4 after the phase: 9 from its launching edge
    clock = [0.0, 8.0, 16.0, 24.0]
    phase = [5.0, 13.0, 21.0]
    lanes = [9.0, 17.0, 25.0]
    assert np.allclose(launch_delays(clock, phase, lanes), [9.0, 9.0, 9.0])


def test_launch_delay_garbled_input():
    with pytest.raises(ValueError):
        launch_delays([10.0], [11.0], [5.0])


# margins

def test_margins_unequal_both_orders():
    capture = [0.0, 8.0, 16.0, 24.0]
    # moves 3 and 6 after an edge: hold is 3, setup is 8 - 6 = 2
    hold, setup = margins(capture, [3.0, 14.0])
    assert hold == pytest.approx(3.0) and setup == pytest.approx(2.0)
    hold, setup = margins(capture, [14.0, 3.0])
    assert hold == pytest.approx(3.0) and setup == pytest.approx(2.0)
    hold, setup = margins(capture, [9.0, 19.0])
    assert hold == pytest.approx(1.0) and setup == pytest.approx(5.0)


def test_margins_move_just_after_an_edge():
    # a move 0.1 after an edge has almost no hold margin, whatever edge launched it
    hold, setup = margins([0.0, 8.0, 16.0], [8.1, 9.0])
    assert hold == pytest.approx(0.1) and setup == pytest.approx(7.0)


def test_margins_without_moves():
    with pytest.raises(ValueError):
        margins([0.0, 8.0], [9.0])


# wclk start

def test_first_edge_and_period():
    time = np.linspace(0.0, 20.0, 20001)
    wave = np.where((time > 5.0) & (np.mod(time - 5.0, 4.0) < 2.0), 1.0, 0.0)
    first, period = first_edge_and_period(time, wave, 0.5, 1.0)
    assert first == pytest.approx(5.0, abs=2e-3)
    assert period == pytest.approx(4.0, abs=2e-3)
    first, period = first_edge_and_period(time, wave, 0.5, 6.0)
    assert first == pytest.approx(9.0, abs=2e-3)


def test_first_edge_needs_two_edges():
    time = np.linspace(0.0, 10.0, 1001)
    wave = np.where(time > 5.0, 1.0, 0.0)
    with pytest.raises(ValueError):
        first_edge_and_period(time, wave, 0.5, 0.0)


# settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0.0, 50.0, 50001)
    wave = 1.0 - np.exp(-time / 2.0)
    # within 1 % once exp(-t/2) < 0.01, so t = 2 ln 100 = 9.21
    assert settle_time(time, wave, 0.0, 50.0, 1.0, 0.01) == pytest.approx(9.21, abs=0.01)
    assert settle_time(time, wave, 5.0, 50.0, 1.0, 0.01) == pytest.approx(4.21, abs=0.01)


def test_settle_time_never_settles():
    time = np.linspace(0.0, 10.0, 101)
    assert settle_time(time, time, 0.0, 10.0, 1.0, 0.01) == float("inf")
