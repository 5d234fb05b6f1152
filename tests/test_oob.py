import types

import numpy as np
import pytest

from benches import oob
from benches.oob import (bursts_seen, common_mode_deviation, edge_steps, gap_windows, largest, lengths,
                         schedule, sent_stream, smallest_swing)
from benches.wake import UI, boundary
from intrel import prbs, sim

STEP = 5e-12


def envelope(spans, stop, level=0.3, rest=0.002):
    """REST with bursts of alternating sign, one UI a bit, at LEVEL over each (start, end) span."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    diff = np.full(time.size, rest)
    for start, end in spans:
        inside = (time >= start) & (time < end)
        signs = np.where(((time[inside] - start) // UI) % 2 == 0, 1.0, -1.0)
        diff[inside] = level * signs
    return time, diff


def test_bursts_are_counted_and_timed():
    spans = [(10e-9, 118e-9), (226e-9, 334e-9), (442e-9, 550e-9)]
    time, diff = envelope(spans, 600e-9)
    seen = bursts_seen(time, diff)
    assert len(seen) == 3
    # each edge is one sample long, so the 50 mV crossing lies within a sample of it
    for (start, end), (first, last) in zip(spans, seen):
        assert first == pytest.approx(start, abs=STEP)
        assert last == pytest.approx(end, abs=STEP)
    bursts, gaps = lengths(seen)
    assert bursts == pytest.approx([108e-9] * 3, abs=2 * STEP)
    assert gaps == pytest.approx([108e-9] * 2, abs=2 * STEP)


def test_a_short_dip_stays_in_its_burst_and_a_long_one_splits_it():
    time, diff = envelope([(10e-9, 60e-9)], 100e-9)
    dip = (time >= 30e-9) & (time < 31.5e-9)
    diff[dip] = 0.0
    assert len(bursts_seen(time, diff)) == 1
    diff[(time >= 30e-9) & (time < 33e-9)] = 0.0
    seen = bursts_seen(time, diff)
    assert len(seen) == 2
    assert seen[0][1] == pytest.approx(30e-9, abs=STEP)
    assert seen[1][0] == pytest.approx(33e-9, abs=STEP)


def test_a_residual_under_the_threshold_is_no_burst():
    time, diff = envelope([], 50e-9, rest=0.045)
    assert bursts_seen(time, diff) == []


def test_interpolated_crossing():
    # a ramp from 0 to 100 mV over 10 ns crosses 50 mV at 5 ns, and falls back the same way
    time = np.linspace(0.0, 40e-9, 41)
    diff = np.interp(time, [0, 10e-9, 30e-9, 40e-9], [0.0, 0.1, 0.1, 0.0])
    (first, last), = bursts_seen(time, diff)
    assert first == pytest.approx(5e-9)
    assert last == pytest.approx(35e-9)


def test_a_burst_at_the_edge_of_the_run_fails():
    time, diff = envelope([(0.0, 20e-9)], 50e-9)
    with pytest.raises(sim.SimulationError):
        bursts_seen(time, diff)
    time, diff = envelope([(30e-9, 60e-9)], 50e-9)
    with pytest.raises(sim.SimulationError):
        bursts_seen(time, diff)


def test_a_garbled_differential_fails():
    time, diff = envelope([(10e-9, 20e-9)], 50e-9)
    broken = diff.copy()
    broken[500] = np.nan
    with pytest.raises(sim.SimulationError):
        bursts_seen(time, broken)
    with pytest.raises(sim.SimulationError):
        bursts_seen(time, diff[:-1])
    with pytest.raises(sim.SimulationError):
        bursts_seen(time[::-1], diff)
    with pytest.raises(sim.SimulationError):
        bursts_seen([], [])


def test_gap_windows_settle_after_each_burst_and_run_to_the_end():
    spans = [(10e-9, 118e-9), (226e-9, 334e-9)]
    windows = gap_windows(spans, 400e-9, settle=4e-9, guard=0.5e-9)
    assert np.ravel(windows) == pytest.approx([122e-9, 225.5e-9, 338e-9, 400e-9])
    with pytest.raises(sim.SimulationError):
        gap_windows([(10e-9, 20e-9), (22e-9, 30e-9)], 40e-9, settle=4e-9, guard=0.5e-9)


def test_largest_and_smallest_in_either_order():
    time = np.arange(0.0, 100e-9, STEP)
    for a, b in ((0.010, -0.020), (-0.020, 0.010)):
        wave = np.zeros(time.size)
        wave[(time > 10e-9) & (time < 11e-9)] = a
        wave[(time > 60e-9) & (time < 61e-9)] = b
        assert largest(time, wave, [(5e-9, 40e-9), (50e-9, 90e-9)]) == pytest.approx(0.020)
    for low, high in ((0.2, 0.3), (0.3, 0.2)):
        wave = np.zeros(time.size)
        first = (time > 10e-9) & (time < 40e-9)
        second = (time > 50e-9) & (time < 90e-9)
        wave[first] = np.where(np.arange(np.count_nonzero(first)) % 40 < 20, low, -low)
        wave[second] = np.where(np.arange(np.count_nonzero(second)) % 40 < 20, high, -high)
        assert smallest_swing(time, wave, [(10e-9, 40e-9), (50e-9, 90e-9)]) == pytest.approx(0.4)
    with pytest.raises(sim.SimulationError):
        largest(time, wave, [])
    with pytest.raises(sim.SimulationError):
        smallest_swing(time, wave, [])


def test_common_mode_deviation_from_the_level_before():
    time = np.arange(0.0, 60e-9, STEP)
    for height in (0.012, -0.012):
        common = np.full(time.size, 1.25)
        common[(time >= 30e-9) & (time < 40e-9)] += height
        assert common_mode_deviation(time, common, (5e-9, 10e-9), (10e-9, 55e-9)) == pytest.approx(0.012)
    common[100] = np.inf
    with pytest.raises(sim.SimulationError):
        common_mode_deviation(time, common, (5e-9, 10e-9), (10e-9, 55e-9))


def test_edge_steps_find_the_step_at_a_burst_end():
    edges = [(2, 4), (6, 8)]
    stop = boundary(10)
    time = np.arange(0.0, stop, STEP)
    common = np.full(time.size, 2.04)
    # 40 mV for 0.7 ns after the second burst ends: over 10 mV for 0.7 ns and half a UI
    end = boundary(8)
    common[(time >= end + 0.5e-9) & (time < end + 1.2e-9)] += 0.040
    starts, ends = edge_steps(time, common, edges)
    assert starts == (0.0, 0.0)
    assert ends[0] == pytest.approx(0.040, abs=1e-4)
    assert ends[1] == pytest.approx(0.7e-9 + UI / 2, abs=2 * STEP)


def test_schedule_follows_the_line_sequencer():
    edges, dp_off = schedule(oob.SHORT_GAP_WORDS)
    assert len(edges) == 6
    assert edges[0] == (2, 29)
    assert edges[1] == (56, 83)
    assert edges[-1] == (272, 299)
    assert dp_off == 327
    edges, dp_off = schedule(oob.LONG_GAP_WORDS)
    assert edges[1][0] - edges[0][1] == 80
    assert dp_off == 2 + 6 * 107 + 1
    assert boundary(edges[0][1]) - boundary(edges[0][0]) == pytest.approx(108e-9)


def test_sent_stream_is_prbs7_in_bursts_and_zero_between():
    edges, _ = schedule(oob.SHORT_GAP_WORDS, 2)
    stop = oob.stop_time(oob.SHORT_GAP_WORDS, 2)
    stream = sent_stream(edges, stop)
    full = prbs.prbs7(stream.size, seed=oob.SEED)
    first = int(round((boundary(2) - oob.FIRST_EDGE) / UI))
    assert first == 90
    assert np.all(stream[:first] == 0)
    assert np.array_equal(stream[first:first + 1080], full[first:first + 1080])
    assert np.all(stream[first + 1080:first + 2160] == 0)
    assert np.count_nonzero(stream) == np.count_nonzero(full[first:first + 1080]) + np.count_nonzero(
        full[first + 2160:first + 3240])


def test_deck_switches_idle_at_every_burst_edge():
    ctx = types.SimpleNamespace(vcc=2.5, vdd=1.2, header="* header", netlist="* cells", corner="tt")
    text = oob.deck(ctx, 13, oob.SHORT_GAP_WORDS, 2)
    idle = next(line for line in text.splitlines() if line.startswith("vidle"))
    for word in (2, 29, 56, 83):
        assert f"{boundary(word) * 1e12:.3f}p" in idle
    assert f"tran 2p {oob.stop_time(oob.SHORT_GAP_WORDS, 2) * 1e9:.4f}n 0 4p" in text
    assert "save v(txp) v(txn) v(rxp) v(rxn)" in text


def fake_raw(bursts, far_bursts):
    """Pads that carry the sent bursts at 0.9 Vppd, and the far end 2 ns later at 0.36 Vppd."""
    edges, _ = schedule(oob.SHORT_GAP_WORDS, bursts)
    stop = oob.stop_time(oob.SHORT_GAP_WORDS, bursts)
    time = np.arange(0.0, stop + 1e-12, 4e-12)
    near = np.full(time.size, 0.001)
    far = np.zeros(time.size)
    for k, (start, end) in enumerate(edges):
        inside = (time >= boundary(start)) & (time < boundary(end))
        near[inside] = np.where((time[inside] // UI) % 2 == 0, 0.45, -0.45)
        if k < far_bursts:
            later = (time >= boundary(start) + 2e-9) & (time < boundary(end) + 2e-9)
            far[later] = np.where((time[later] // UI) % 2 == 0, 0.18, -0.18)
    return {"time": time, "v(txp)": 2.04 + near / 2, "v(txn)": 2.04 - near / 2,
            "v(rxp)": 1.25 + far / 2, "v(rxn)": 1.25 - far / 2}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    def start(raw, bursts):
        # the made-up run needs no extraction, so the drawn cell is read as its schematic
        monkeypatch.setattr(oob.sim, "drawn_cells", lambda: {})
        monkeypatch.setattr(oob, "term_codes", lambda ctx, targets: ([13], np.full(32, 50.0)))
        monkeypatch.setattr(oob.drivedeck, "run", lambda ctx, name, make: 1)
        monkeypatch.setattr(oob.sim, "read_raw", lambda path: raw)
        monkeypatch.setattr(oob.sys, "argv", ["oob", "--sequence", "comwake", "--bursts", str(bursts),
                                              "--rundir", str(tmp_path)])
        oob.main()
    return start


def test_bench_reads_the_bursts_of_a_known_run(bench, capsys):
    bench(fake_raw(2, 2), 2)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["near_bursts"] == "2"
    assert figures["far_bursts"] == "2"
    assert [float(v) for v in figures["far_burst_ns"].split()] == pytest.approx([108.0, 108.0], abs=0.011)
    assert float(figures["far_gap_ns"]) == pytest.approx(108.0, abs=0.011)
    assert float(figures["far_burst_ppd_min_mv"]) == pytest.approx(360.0)
    assert float(figures["near_gap_peak_mv"]) == pytest.approx(1.0)
    assert float(figures["far_cm_deviation_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert figures["bits"] == str(int(round(oob.stop_time(oob.SHORT_GAP_WORDS, 2) / UI)))


def test_bench_fails_on_a_lost_burst_or_a_missing_node(bench):
    with pytest.raises(sim.SimulationError):
        bench(fake_raw(2, 1), 2)
    raw = fake_raw(2, 2)
    del raw["v(rxp)"]
    with pytest.raises(KeyError):
        bench(raw, 2)
