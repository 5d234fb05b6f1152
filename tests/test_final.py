from types import SimpleNamespace

import numpy as np
import pytest

from benches import final, input_cap
from benches.tx_final import duty, edge_times

PERIOD = 200e-12
UI = 100e-12


def clock(high_fraction, delay=0.0, edge=20e-12, periods=10, step=0.25e-12):
    """Trapezoid clock of +-1 V whose rising zero crossing is at DELAY in every period."""
    corners_t, corners_v = [], []
    for k in range(periods):
        rise = k * PERIOD + delay
        fall = rise + high_fraction * PERIOD
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [-1.0, 1.0, 1.0, -1.0]
    # the grid is offset so that no sample falls exactly on a crossing, which crossings() would skip
    time = np.arange(0.1e-12, periods * PERIOD, step)
    return time, np.interp(time, corners_t, corners_v)


def nrz(bits, edge, step=0.25e-12):
    """Bit k holds +-0.2 V from k UI, with linear edges of full length EDGE centred on the boundary."""
    time = np.arange(0.0, len(bits) * UI, step)
    levels = np.where(np.asarray(bits) == 1, 0.2, -0.2)
    volts = np.full(time.size, levels[0])
    for k in range(1, len(bits)):
        volts += (levels[k] - levels[k - 1]) * np.clip((time - k * UI) / edge + 0.5, 0.0, 1.0)
    return time, volts


@pytest.mark.parametrize("fraction", [0.5, 0.43, 0.566])
def test_duty_of_a_trapezoid(fraction):
    time, wave = clock(fraction, delay=37e-12)
    assert duty(time, wave, 100e-12) == pytest.approx(100 * fraction, abs=1e-6)


def test_duty_of_a_clock_that_stops_fails():
    time, wave = clock(0.5)
    with pytest.raises(ValueError):
        duty(time, np.where(time > 300e-12, -1.0, wave), 100e-12)


@pytest.mark.parametrize("edge", [20e-12, 30e-12, 40e-12])
def test_edge_of_linear_transitions(edge):
    # 20 to 80 % of a linear edge is 0.6 of its length, found on a 0.1 ps grid
    bits = np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0])
    time, wave = nrz(bits, edge)
    centres = (np.arange(len(bits)) + 0.5) * UI
    edges = edge_times(time, wave, bits, centres)
    # transitions after two equal bits: at 2, 4, 6, 9, 12 and 16 UI
    assert len(edges) == 6
    assert np.allclose(edges, 0.6 * edge, atol=0.11e-12)


def test_align_finds_latency_and_one_miss():
    rng = np.random.default_rng(3)
    stream = rng.integers(0, 2, 80)
    first, count, lag = 6, 60, 5
    index = np.arange(first, first + count) - lag
    sampled = {
        "pre": stream[index + 1].copy(),
        "main": stream[index].copy(),
        "post": stream[index - 1].copy(),
    }
    sampled["post"][10] ^= 1
    assert final.align(sampled, stream, first) == (1, lag, 3 * count)


def test_skew_of_shifted_clocks():
    time, main = clock(0.5, delay=40e-12)
    clocks = {"pre": clock(0.5, delay=42e-12)[1], "main": main, "post": clock(0.5, delay=39e-12)[1]}
    assert final.skew(time, clocks, 100e-12) == pytest.approx(3e-12, abs=1e-16)


def test_phase_wraps_around_the_period():
    time, wave = clock(0.5, delay=195e-12)
    assert final.ck5o_phase(time, wave, 0.0) == pytest.approx(195e-12, abs=1e-16)
    time, wave = clock(0.5, delay=30e-12)
    assert final.ck5o_phase(time, wave, 0.0) == pytest.approx(30e-12, abs=1e-16)


def test_capacitance_of_plain_capacitors():
    # 40 fF on p and 60 fF on n under +0.5 V and -0.5 V at 5 GHz
    omega = 2 * np.pi * 5e9
    into_p = 1j * omega * 40e-15 * 0.5
    into_n = 1j * omega * 60e-15 * -0.5
    differential, side = input_cap.side_capacitances(into_p, into_n, omega)
    assert differential == pytest.approx(20e-15)
    assert side == pytest.approx(50e-15)


def test_simpson_is_exact_on_a_cubic():
    x = np.linspace(0.0, 0.3, 7)
    assert input_cap.simpson(x**3 + 2 * x, x[1] - x[0]) == pytest.approx(0.3**4 / 4 + 0.3**2)
    with pytest.raises(ValueError):
        input_cap.simpson([1.0, 2.0], 0.1)


CTX = SimpleNamespace(vcc=2.5, vdd=1.2, header="* header", netlist="* netlist")


def test_bench_deck_swaps_the_stand_ins_for_capacitors():
    text = final.deck(CTX, 32, 4e-9, save=final.SIGNALS)
    assert "xprd" not in text and "xlq_" not in text and "cparasitic" not in text
    assert "\nx1 clk5_p clk5_n ck5o_p ck5o_n " in text
    loads = [line.split() for line in text.splitlines() if line.startswith("cload_")]
    assert len(loads) == 8
    for name, node, ground, value in loads:
        wire = final.WIRES["ck5o" if node.startswith("ck5o") else node[:-2]]
        expected = (final.CK5O_LOAD_CIN if node.startswith("ck5o") else final.PREDRV_CIN[node[:-2]]) + wire
        assert ground == "0" and float(value) == pytest.approx(expected, rel=1e-3)
    assert text.count(".control") == 1 and "tran 0.5p 4.0000n" in text


def test_predrivers_keep_their_load_less_the_input_wires():
    lines = input_cap.predriver_lines(CTX)
    assert sum(line.startswith("xprd") for line in lines) == 3
    assert not any(line.split()[1:2] == ["main_p"] and "cparasitic" in line for line in lines)
    assert any(line.startswith("xcl_dmainp dmain_p 0 cparasitic c=15f") for line in lines)
