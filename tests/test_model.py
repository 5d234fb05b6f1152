import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from intrel import channel, model

ROOT = Path(__file__).resolve().parent.parent
UI = model.UI
STEP = model.STEP


def rectangle(levels, lead=3, tail=6, step=STEP):
    """Pulse that holds each level for one whole UI, with lead and tail UI of zero around it."""
    per_ui = int(round(UI / step))
    values = np.concatenate([np.zeros(lead), np.asarray(levels, dtype=float), np.zeros(tail)])
    return np.repeat(values, per_ui)


def smooth_pulse(start, amplitude, length, tau=15e-12):
    t = np.arange(length) * STEP

    def rise(x):
        return np.where(x > 0, 1 - np.exp(-np.clip(x, 0, None) / tau), 0.0)

    return amplitude * (rise(t - start) - rise(t - start - UI))


# channel fits
@pytest.mark.parametrize("gain, tau", [(0.8, 20e-12), (0.5, 40e-12)])
def test_first_order_lag(gain, tau):
    delay = 500e-12
    f = np.linspace(10e6, 40e9, 400)
    s21 = gain / (1 + 2j * np.pi * f * tau) * np.exp(-2j * np.pi * f * delay)
    fit = model.fit_s21(f, s21, delay, poles_real=1, poles_complex=0)

    t = np.arange(1500) * STEP
    start = 50e-12
    wave = ((t >= start) & (t < start + UI)).astype(float)
    out = fit.apply(wave, STEP)

    # by hand: charging for one UI after the delay, then discharging
    x = t - delay - start
    expected = np.where(x >= 0, gain * (1 - np.exp(-np.clip(x, 0, None) / tau)), 0.0)
    top = gain * (1 - np.exp(-UI / tau))
    expected = np.where(x >= UI, top * np.exp(-np.clip(x - UI, 0, None) / tau), expected)
    assert np.max(np.abs(out - expected)) < 0.01 * gain
    assert fit.delay == delay


def test_pure_delay_and_gain():
    delay, gain = 730e-12, 0.6
    f = np.linspace(10e6, 40e9, 400)
    fit = model.fit_s21(f, gain * np.exp(-2j * np.pi * f * delay), delay, poles_real=1, poles_complex=0)
    t = np.arange(1200) * STEP
    wave = ((t >= 100e-12) & (t < 200e-12)).astype(float)
    out = fit.apply(wave, STEP)
    shifted = ((t >= 100e-12 + delay) & (t < 200e-12 + delay)).astype(float)
    # one sample of slack at each edge for the rounding of the delay onto the grid
    inside = np.abs(np.convolve(np.abs(np.diff(shifted, prepend=0)), np.ones(3), "same")) == 0
    assert np.max(np.abs(out - gain * shifted)[inside]) < 0.01 * gain


def source_spectrum(f, start, edge):
    centre = start + (UI + edge) / 2
    return UI * np.sinc(f * UI) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


@pytest.mark.parametrize("name", ["long", "short"])
def test_fit_pulse_against_fft_of_s21(name):
    start, edge = 100e-12, 25e-12
    length = 8000
    step_hz = 20e6
    f = np.arange(1, 2500 + 1) * step_hz
    s21 = model.far_end_s21(channel.CHANNELS[name], f)
    bins = int(round(1 / (step_hz * STEP)))
    spectrum = np.zeros(bins // 2 + 1, dtype=complex)
    # the coupling corner is far below one bin, so DC takes the first bin's magnitude
    spectrum[0] = np.abs(s21[0]) * source_spectrum(0.0, start, edge)
    spectrum[1:f.size + 1] = s21 * source_spectrum(f, start, edge)
    reference = (np.fft.irfft(spectrum, n=bins) * bins * step_hz)[:length]

    t = np.arange(length) * STEP
    wave = np.interp(t, [0, start, start + edge, start + UI, start + UI + edge, 1], [0, 0, 1, 1, 0, 0])
    # held samples lag the ramp by half a step
    out = model.channel_fit(name).apply(np.interp(t + STEP / 2, t, wave), STEP)

    peak = reference.max()
    anchor = np.argmax(reference)
    assert abs(out.max() - peak) < 0.02 * peak
    assert abs(int(np.argmax(out)) - anchor) * STEP <= 3e-12
    cursors = anchor + np.arange(-2, 15) * 100
    assert np.max(np.abs(out[cursors] - reference[cursors])) < 0.01 * peak


def test_far_end_pad_lowers_the_high_band():
    f = np.array([1e9, 10e9])
    bare = np.abs(model.far_end_s21(channel.SHORT, f, pad=0.0))
    loaded = np.abs(model.far_end_s21(channel.SHORT, f))
    assert loaded[0] == pytest.approx(bare[0], rel=0.01)
    assert loaded[1] < bare[1]


# eyes with known answers
def test_single_cursor_eye():
    pulse = rectangle([0.3])
    eye = model.stat_eye(pulse, rj=0.0, dj=0.0)
    assert eye.height == pytest.approx(0.6, abs=0.5e-3)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)
    height, _ = model.prbs_eye(pulse)
    assert height == pytest.approx(0.6, abs=1e-9)


def test_stream_eye_sees_the_run_before_the_window():
    # main cursor 0.3 V and one post-cursor of 0.1 V: after a one the eye's low side is 0.2 V
    pulse = rectangle([0.3, 0.1])
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    symbols = np.concatenate([np.zeros(4), 2.0 * bits - 1])
    height, _ = model.stream_eye(pulse, symbols, 4, bits.size)
    # the first bit follows idle (no post-cursor), the rest see +-0.1: worst 0.3 - 0.1 on both sides
    assert height == pytest.approx(2 * 0.2, abs=1e-9)

    # a long tail of 0.05 V a UI for four UI: a run of ones before a window [0, 1] lifts the zero
    # to -0.3 + 4 x 0.05 = -0.1 V, while after idle it sits at -0.3 V and the one at 0.3 - 0.05
    tail = rectangle([0.3, 0.05, 0.05, 0.05, 0.05])
    window = [-1.0, 1.0]
    after_run = np.concatenate([np.ones(10), window])
    after_idle = np.concatenate([np.zeros(10), window])
    assert model.stream_eye(tail, after_run, 10, 2)[0] == pytest.approx(2 * 0.1, abs=1e-9)
    assert model.stream_eye(tail, after_idle, 10, 2)[0] == pytest.approx(2 * 0.25, abs=1e-9)


def test_stream_eye_of_a_repeated_pattern_is_the_periodic_eye():
    pulse = rectangle([0.05, 0.3, 0.12, -0.04])
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0])
    stream = np.tile(2.0 * bits - 1, 5)
    periodic, _ = model.prbs_eye(pulse, bits=bits)
    assert model.stream_eye(pulse, stream, 2 * bits.size, bits.size)[0] == pytest.approx(periodic, abs=1e-12)


def test_stream_eye_refuses_idle_inside_the_window():
    with pytest.raises(ValueError):
        model.stream_eye(rectangle([0.3]), np.array([1.0, 0.0, -1.0]), 0, 3)
    with pytest.raises(ValueError):
        model.stream_eye(rectangle([0.3]), np.array([1.0, -1.0]), 1, 3)


def test_jitter_closes_the_width_by_hand():
    sigma, dj = 0.5e-12, 6e-12
    # near an edge, an error needs the jitter to cross it (a quarter of the dual-Dirac mass
    # reaching over with the Gaussian tail) and the neighbouring bit to differ (one half)
    reach = dj / 2 + sigma * norm.isf(model.BER / 0.25)
    expected = 1 - 2 * reach / UI
    eye = model.stat_eye(rectangle([0.3]), rj=sigma, dj=dj)
    assert eye.width_ui == pytest.approx(expected, abs=0.01)
    assert eye.height == pytest.approx(0.6, abs=0.5e-3)


# With random data an edge crossing is an error only when the neighbouring bit differs, so the
# error rate at a distance d inside an edge is Q(d / sigma) / 2 and the eye closes by
# sigma Q^-1(2 BER) at each edge: Q^-1(2e-12) = 6.937 and Q^-1(2e-11) = 6.604 from the normal
# table (the 7.034 of Q^-1(1e-12) would count every bit as a transition). With sigma = 5 ps:
#   1e-12: 1 - 2 * 5 * 6.937 / 100 = 0.3063 UI
#   1e-11: 1 - 2 * 5 * 6.604 / 100 = 0.3396 UI
# A tenfold error in the BER moves the width by 0.033 UI. The tolerance is two 0.25 ps phase steps,
# the quantisation of the jitter offsets and of the counted width.
@pytest.mark.parametrize("ber, expected", [(1e-12, 0.3063), (1e-11, 0.3396)])
def test_random_jitter_width_by_hand(ber, expected):
    eye = model.stat_eye(rectangle([0.3]), grid=(model.FINE[0], 1e-3), rj=5e-12, dj=0.0, ber=ber)
    assert eye.width_ui == pytest.approx(expected, abs=0.005)
    assert eye.height == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("levels", [[0.1, 1.0, 0.2], [0.2, 1.0, 0.1]])
def test_three_cursor_eyes(levels):
    pulse = rectangle(levels)
    eye = model.stat_eye(pulse, rj=0.0, dj=0.0)
    assert eye.height == pytest.approx(2 * (1.0 - 0.3), abs=0.5e-3)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)
    # PRBS7 holds an isolated one, so the noise-free eye sees the same worst pattern
    height, _ = model.prbs_eye(pulse)
    assert height == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("levels, expected", [([0.0, 1.0, 0.25], 1.5), ([0.25, 1.0, 0.0], 1.5), ([0.0, 1.0, -0.25], 1.5)])
def test_prbs_eye_single_neighbour(levels, expected):
    height, _ = model.prbs_eye(rectangle(levels))
    assert height == pytest.approx(expected, abs=1e-9)


def test_stat_eye_at_ber_below_worst_case():
    # forty equal cursors: the worst pattern has a probability of 2**-40, under 1e-12,
    # so the eye at 1e-12 opens beyond the worst case by two cursors
    levels = [0.01] * 20 + [1.0] + [0.01] * 20
    eye = model.stat_eye(rectangle(levels, lead=3, tail=3), rj=0.0, dj=0.0)
    assert eye.height == pytest.approx(2 * (1.0 - 0.40 + 0.02), abs=0.5e-3)


def test_inverted_pulse_closes_the_eye():
    height, _ = model.prbs_eye(rectangle([-0.3]))
    assert height == pytest.approx(-0.6, abs=1e-9)
    assert model.stat_eye(rectangle([-0.3]), rj=0.0, dj=0.0).width_ui == 0.0


def test_jitter_weights():
    offsets, weights = model.jitter_weights(0.25e-12)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sum(offsets * weights) == pytest.approx(0.0, abs=1e-9)
    spread = np.sqrt(np.sum((offsets * 0.25e-12) ** 2 * weights))
    # dual Dirac at +-3 ps with 0.5 ps rms, plus the grid's own quantisation
    assert spread == pytest.approx(np.sqrt(3e-12**2 + 0.5e-12**2), rel=0.02)


# tap search
def synthetic_pulses(post_sign=-1):
    length = 1200
    main = smooth_pulse(300e-12, 8e-3, length)
    pre = -smooth_pulse(200e-12, 8e-3, length)
    post = post_sign * smooth_pulse(400e-12, 8e-3, length)
    return {"step": STEP, "ui": UI, "pre": pre, "main": main, "post": post}


def test_swapped_post_sign_lowers_the_eye():
    good = model.choose_taps(synthetic_pulses(-1), "long")
    swapped = model.choose_taps(synthetic_pulses(+1), "long")
    assert good.codes["post"] > 0
    assert good.codes["main"] == 50 - good.codes["pre"] - good.codes["post"]
    assert swapped.eye_height < good.eye_height - 0.03
    assert swapped.width_ui < good.width_ui


LAG = UI / np.log(4)


def lag_channel():
    """First-order lag whose pulse tail falls to a = exp(-UI / LAG) = 1/4 each UI."""
    return model.Fit(poles=np.array([-1 / LAG + 0j]), residues=np.array([1 / LAG + 0j]), constant=0.0,
                     delay=300e-12)


def rectangular_taps(post_sign, unit=8e-3, length=1200):
    t = np.arange(length) * STEP

    def bit(start):
        return unit * ((t >= start - STEP / 2) & (t < start + UI - STEP / 2))

    return {"step": STEP, "ui": UI, "pre": -bit(200e-12), "main": bit(300e-12), "post": post_sign * bit(400e-12)}


def test_post_code_cancels_a_known_tail():
    # Through the lag a unit bit peaks at c0 = unit (1 - a) = 6 mV and every later cursor is a times
    # the one before, at every phase past the first UI. The post tap (main m, post p) leaves the
    # cursors (m a - p) c0 a^(k-1) from the second on, so p = m a cancels them: p = 50 a / (1 + a) = 10.
    # Any other code leaves a geometric tail, and the worst-case height at the peak is
    # 2 c0 (m - |m a - p| / (1 - a)): 480 mV at post 10, 472 mV at 9, 448 mV at 11.
    a, c0 = 0.25, 8e-3 * 0.75
    far = model.far_end_units(model.check_pulses(rectangular_taps(-1)), lag_channel(), tail=1e-9)
    codes = model.best_codes(far, model.candidates("long"))
    assert codes == {"pre": 0, "main": 40, "post": 10}
    height, _ = model.prbs_eye(model.combine(far, codes))
    assert height == pytest.approx(2 * c0 * 40, abs=1e-3)

    # with the post tap of the tail's own sign the best code is none, 2 c0 (50 - 50 a / (1 - a)) = 400 mV,
    # and the same codes as above add to the tail, 2 c0 (40 - 20 / (1 - a)) = 160 mV
    swapped = model.far_end_units(model.check_pulses(rectangular_taps(+1)), lag_channel(), tail=1e-9)
    swapped_codes = model.best_codes(swapped, model.candidates("long"))
    assert swapped_codes == {"pre": 0, "main": 50, "post": 0}
    swapped_height, _ = model.prbs_eye(model.combine(swapped, swapped_codes))
    assert swapped_height == pytest.approx(2 * c0 * (50 - 50 * a / (1 - a)), abs=1e-3)
    same_codes, _ = model.prbs_eye(model.combine(swapped, codes))
    assert same_codes == pytest.approx(2 * c0 * (40 - 20 / (1 - a)), abs=1e-3)
    assert (model.stat_eye(model.combine(swapped, swapped_codes)).height
            < model.stat_eye(model.combine(far, codes)).height - 0.05)


def test_short_channel_uses_main_only():
    choice = model.choose_taps(synthetic_pulses(), "short")
    assert choice.codes == {"pre": 0, "main": 31, "post": 0}
    assert choice.eye_height > 0


# refused inputs
@pytest.mark.parametrize(
    "change",
    [
        lambda p: p.pop("post"),
        lambda p: p.pop("step"),
        lambda p: p.update(step=0.0),
        lambda p: p.update(step=float("nan")),
        lambda p: p.update(ui=200e-12),
        lambda p: p.update(main=np.full(1200, np.nan)),
        lambda p: p.update(pre=["a"] * 1200),
        lambda p: p.update(post=np.zeros(1200)),
        lambda p: p.update(post=p["post"][:600]),
        lambda p: p.update(main=np.zeros((2, 600))),
    ],
)
def test_garbled_pulses_fail(change):
    pulses = synthetic_pulses()
    change(pulses)
    with pytest.raises(ValueError):
        model.choose_taps(pulses, "long")


def test_unknown_channel_fails():
    with pytest.raises(ValueError):
        model.choose_taps(synthetic_pulses(), "nochannel")


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"not an npz file")
    cut = tmp_path / "cut.npz"
    np.savez(cut, **synthetic_pulses())
    cut.write_bytes(cut.read_bytes()[:300])
    for path in (tmp_path / "missing.npz", garbled, cut):
        result = subprocess.run(
            [sys.executable, "-m", "intrel.model", "--pulses", str(path), "--channel", "short"],
            capture_output=True, text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
        )
        assert result.returncode != 0
        assert "model_eye_height_mv" not in result.stdout


@pytest.mark.parametrize("name", ["long", "short"])
def test_fit_follows_s21_at_5ghz(name):
    f = np.array([1e9, 5e9])
    exact = model.far_end_s21(channel.CHANNELS[name], f)
    assert np.max(np.abs(model.channel_fit(name).response(f) - exact)) < 0.005


def test_command_prints_figures(tmp_path):
    path = tmp_path / "pulses.npz"
    np.savez(path, **synthetic_pulses())
    result = subprocess.run(
        [sys.executable, "-m", "intrel.model", "--pulses", str(path), "--channel", "short"],
        capture_output=True, text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
    )
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["model_short_main_code"] == "31"
    assert float(lines["model_short_rj_ps"]) == 0.5
    assert float(lines["model_short_dj_ps"]) == 6.0


# pulse bench arithmetic
def bench_wave(pulse_of, t0):
    """Output of a linear driver for the bench's stream: the sum of +-pulse(t - t0 - n UI)."""
    from benches import pulse as bench

    bits = bench.stream()
    grid = np.arange(0.0, t0 + (bits.size + 6) * UI, STEP)
    wave = np.zeros(grid.size)
    # the stream's zeros also run on before it starts
    for n in range(-20, bits.size + 6):
        symbol = 2.0 * bits[n] - 1 if 0 <= n < bits.size else -1.0
        wave += symbol * pulse_of(grid - t0 - n * UI)
    return grid, wave


def shaped(t, amplitude=0.3, fast=12e-12, slow=60e-12, share=0.05):
    """One UI of a step through a fast lag with a small slow share, so runs settle to flat levels."""
    def step(x):
        x = np.clip(x, 0, None)
        return np.where(x > 0, 1 - (1 - share) * np.exp(-x / fast) - share * np.exp(-x / slow), 0.0)

    return amplitude * (step(t) - step(t - UI))


def test_step_pulse_recovers_a_known_pulse():
    from benches import pulse as bench

    t0 = 400e-12
    grid, wave = bench_wave(shaped, t0)
    launch = bench.launch_time(grid, wave)
    # the first crossing of the mid level lies where the lag reaches half of the step
    assert launch == pytest.approx(t0 + bench.LEAD_BITS * UI + 12e-12 * np.log(2), abs=1.5e-12)
    recovered = bench.step_pulse(grid, wave, launch)
    start = launch - bench.PRECURSOR_BITS * UI
    expected = shaped(start + np.arange(recovered.size) * STEP - t0 - bench.LEAD_BITS * UI)
    assert np.max(np.abs(recovered - expected)) < 0.002 * 0.3


def test_step_pulse_refuses_an_unsettled_start():
    from benches import pulse as bench
    from intrel import sim

    grid, wave = bench_wave(shaped, 400e-12)
    launch = bench.launch_time(grid, wave)
    drift = wave + 0.05 * (grid < launch - bench.PRECURSOR_BITS * UI) * grid / grid[-1] * 20
    with pytest.raises(sim.SimulationError):
        bench.step_pulse(grid, drift, launch)


def test_flat_output_did_not_launch():
    from benches import pulse as bench
    from intrel import sim

    grid = np.arange(0.0, 3e-9, STEP)
    with pytest.raises(sim.SimulationError):
        bench.launch_time(grid, np.full(grid.size, -0.2))


def test_unit_pulses_solve_the_code_sets():
    from benches import pulse as bench

    t = np.arange(800) * STEP
    units = {"pre": -shaped(t - 100e-12, 0.0084), "main": shaped(t - 200e-12, 0.0088),
             "post": -shaped(t - 300e-12, 0.0086)}
    responses = [model.combine(units, codes) for codes in bench.SOLVE_CODES]
    solved = bench.unit_pulses(responses)
    for tap in model.TAPS:
        assert np.max(np.abs(solved[tap] - units[tap])) < 1e-12
