import os
import subprocess
import sys

import numpy as np
import pytest

from intrel import channel, sim

UI = 100e-12
EDGE = 25e-12
START = 100e-12
STEP = 0.5e-12
STOP = {"short": 4e-9, "long": 7e-9}
PULSE_STEP_HZ = 20e6
PULSE_TOP_HZ = 50e9
CURSORS = range(-2, 11)

# tolerances, peak and cursors as fractions of the peak
PEAK_TOLERANCE = 0.02
CURSOR_TOLERANCE = 0.01
PEAK_TIME_TOLERANCE = 3e-12
EXACT_TOLERANCE_DB = 0.15


def transient_deck(name):
    top = 0.5
    rise, fall = START + EDGE, START + UI + EDGE
    pulse = f"pwl(0 0 {START:g} 0 {rise:g} {top} {START + UI:g} {top} {fall:g} 0)"
    pulse_n = pulse.replace(f" {top}", f" {-top}")
    return "\n".join([
        f"channel pulse response {name}",
        f".include {channel.ROOT / 'channel' / f'{name}.spice'}",
        f"vp srcp 0 {pulse}",
        f"vn srcn 0 {pulse_n}",
        "rsp srcp inp 50",
        "rsn srcn inn 50",
        f"x1 inp inn outp outn channel_{name}",
        "rlp outp 0 50",
        "rln outn 0 50",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {STOP[name]:g} 0 {STEP:g}",
        "write tran.raw v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


def source_spectrum(f):
    # trapezoid of 1 V differential, UI wide at half height
    centre = START + (UI + EDGE) / 2
    return UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)


def pulse_from_s21(f, sdd21, t):
    """Far-end differential pulse from an S21 sampled on a uniform grid that starts one step above DC."""
    step = f[1] - f[0]
    assert np.isclose(f[0], step) and np.allclose(np.diff(f), step)
    dt = t[1] - t[0]
    bins = int(round(1 / (step * dt)))
    spectrum = np.zeros(bins // 2 + 1, dtype=complex)
    # the coupling corner (16 kHz) is far below one step and its 10 us time constant far beyond
    # the run, so DC takes the first point's magnitude
    spectrum[0] = np.abs(sdd21[0]) / 2 * source_spectrum(0.0)
    spectrum[1:len(f) + 1] = sdd21 / 2 * source_spectrum(f)
    response = np.fft.irfft(spectrum, n=bins) * bins * step
    return response[: len(t)]


def cursors(t, response, peak_time):
    return np.interp(peak_time + UI * np.array(CURSORS), t, response)


def agreement(t, response, reference):
    """Errors of a pulse response against a reference: peak, peak time, worst cursor (fractions of the peak)."""
    peak = reference.max()
    time_error = t[np.argmax(response)] - t[np.argmax(reference)]
    peak_error = (response.max() - peak) / peak
    anchor = t[np.argmax(reference)]
    cursor_error = np.max(np.abs(cursors(t, response, anchor) - cursors(t, reference, anchor))) / peak
    return peak_error, time_error, cursor_error


def agrees(t, response, reference):
    peak_error, time_error, cursor_error = agreement(t, response, reference)
    return (abs(peak_error) <= PEAK_TOLERANCE and abs(time_error) <= PEAK_TIME_TOLERANCE
            and cursor_error <= CURSOR_TOLERANCE)


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    rundir = tmp_path_factory.mktemp("channel_ac")
    return channel.simulated_s21(tuple(channel.CHANNELS), rundir, PULSE_STEP_HZ, PULSE_TOP_HZ)


@pytest.fixture(scope="module")
def pulses(ac_run, tmp_path_factory):
    f, responses = ac_run
    result = {}
    for name in channel.CHANNELS:
        rundir = tmp_path_factory.mktemp(f"channel_tran_{name}")
        sim.run(transient_deck(name), rundir, name="tran")
        raw = sim.read_raw(rundir / "tran.raw")
        t = np.arange(0, STOP[name], STEP)
        transient = np.interp(t, raw["time"].real, (raw["v(outp)"] - raw["v(outn)"]).real)
        result[name] = (t, transient, pulse_from_s21(f, responses[name], t))
    return result


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_line_parameters(name):
    line = channel.CHANNELS[name]
    f = np.geomspace(1e9, 20e9, 30)
    assert np.allclose(channel.series_impedance(line, f).real, channel.resistance(line, f))
    at_reference = channel.conductance(line, channel.REFERENCE_HZ)
    assert np.isclose(at_reference, 2 * np.pi * channel.REFERENCE_HZ * line.capacitance * line.tan_delta)
    tangent = channel.conductance(line, f) / channel.shunt_admittance(line, f).imag
    assert np.all(np.abs(tangent / line.tan_delta - 1) < 0.15)
    assert 45 <= line.z0 <= 55


def bare_channel(**change):
    values = dict(name="bare", length=0.0, rdc=0.0, rs=0.0, inductance=330e-9, capacitance=132e-12,
                  tan_delta=0.0, sections=1, flight=(100e-12,))
    values.update(change)
    return channel.Channel(**values)


# a matched 100 ps line turns S21 by -36 degrees at 1 GHz and leaves its magnitude alone
FLIGHT_DEGREES = -36.0


def test_series_coupling_capacitor():
    # 1 pF at 1 GHz is -j159.15 ohm, so S21 = 2 / (2 - j3.1831)
    s21 = channel.s21(bare_channel(coupling=1e-12), [1e9])[0]
    assert abs(s21) == pytest.approx(0.53202, abs=1e-4)
    assert np.degrees(np.angle(s21)) - FLIGHT_DEGREES == pytest.approx(57.858, abs=0.01)


def test_flight_line_delays():
    s21 = channel.s21(bare_channel(), [1e9])[0]
    assert abs(s21) == pytest.approx(1.0, abs=1e-4)
    assert np.degrees(np.angle(s21)) == pytest.approx(FLIGHT_DEGREES, abs=0.01)


def test_connector_elements():
    # 8 nH in series is j50.27 ohm, S21 = 2 / (2 + j1.0053)
    series = channel.s21(bare_channel(flight=(50e-12, 50e-12), connector=(8e-9, 0.0)), [1e9])[0]
    assert abs(series) == pytest.approx(0.89348, abs=1e-4)
    assert np.degrees(np.angle(series)) - FLIGHT_DEGREES == pytest.approx(-26.686, abs=0.01)
    # two 1 pF shunts with nothing between them give Y Z0 = j0.6283, S21 = 2 / (2 + j0.6283)
    shunt = channel.s21(bare_channel(flight=(50e-12, 50e-12), connector=(0.0, 1e-12)), [1e9])[0]
    assert abs(shunt) == pytest.approx(0.95402, abs=1e-4)
    assert np.degrees(np.angle(shunt)) - FLIGHT_DEGREES == pytest.approx(-17.440, abs=0.01)


def test_lossy_line_attenuation():
    # 50 ohm of series resistance on a 50 ohm line well above its RL corner costs R l / 2 Z0 = 0.5 Np
    s21 = channel.s21(bare_channel(length=0.1, rdc=500.0), [10e9])[0]
    assert abs(s21) == pytest.approx(np.exp(-0.5), rel=1e-3)


def test_abcd_orientation():
    # rows and columns of a 100 ps line at 1 GHz, the 100 nF coupling adding -j0.0016 ohm to B
    matrix = channel.abcd(bare_channel(), [1e9])[:, :, 0]
    expected = np.array([[0.80902, 29.389j], [0.011756j, 0.80902]])
    assert np.allclose(matrix, expected, rtol=0, atol=[[1e-4, 0.01], [1e-5, 1e-4]])


@pytest.mark.parametrize("frequencies", [[], [np.nan], [0.0], [-1e9]])
def test_garbled_frequencies_fail(frequencies):
    with pytest.raises(ValueError):
        channel.s21(channel.LONG, frequencies)


def test_missing_connector_fails():
    with pytest.raises(ValueError):
        channel.s21(bare_channel(flight=(100e-12, 100e-12)), [1e9])


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_generated_netlist_is_current(name):
    committed = (channel.ROOT / "channel" / f"{name}.spice").read_text()
    assert committed == channel.spice(channel.CHANNELS[name]), "rerun python3 -m intrel.channel"


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_ladder_follows_distributed_line(ac_run, name):
    f, responses = ac_run
    band = (f >= 50e6) & (f <= 10e9)
    ladder = -20 * np.log10(np.abs(responses[name][band]))
    exact = channel.loss_db(channel.CHANNELS[name], f[band])
    assert np.max(np.abs(ladder - exact)) <= EXACT_TOLERANCE_DB


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_transient_pulse_matches_ac(pulses, name):
    t, transient, from_ac = pulses[name]
    peak_error, time_error, cursor_error = agreement(t, transient, from_ac)
    assert abs(peak_error) <= PEAK_TOLERANCE
    assert abs(time_error) <= PEAK_TIME_TOLERANCE
    assert cursor_error <= CURSOR_TOLERANCE


@pytest.mark.parametrize("name", list(channel.CHANNELS))
def test_pulse_matches_distributed_line(pulses, name):
    t, transient, _ = pulses[name]
    f = np.arange(1, int(PULSE_TOP_HZ / PULSE_STEP_HZ) + 1) * PULSE_STEP_HZ
    exact = pulse_from_s21(f, channel.s21(channel.CHANNELS[name], f), t)
    peak_error, time_error, cursor_error = agreement(t, transient, exact)
    assert abs(peak_error) <= 2 * PEAK_TOLERANCE
    assert abs(time_error) <= 2 * PEAK_TIME_TOLERANCE
    assert cursor_error <= 2 * CURSOR_TOLERANCE


def test_agreement_rejects_scale_and_delay(pulses):
    t, transient, from_ac = pulses["long"]
    assert agrees(t, transient, from_ac)
    assert not agrees(t, 2 * transient, from_ac)
    assert not agrees(t, 0.5 * transient, from_ac)
    shift = int(round(20e-12 / STEP))
    assert not agrees(t, np.roll(transient, shift), from_ac)
    assert not agrees(t, np.roll(transient, -shift), from_ac)


def run_bench(rundir, path):
    env = dict(os.environ, SIGNOFF_DIR=str(rundir), PATH=path, PYTHONPATH=str(channel.ROOT))
    return subprocess.run([sys.executable, str(channel.ROOT / "benches" / "channel.py"), "--corner", "tt"],
                          env=env, capture_output=True, text=True)


def test_bench_prints_both_losses(tmp_path):
    result = run_bench(tmp_path, os.environ["PATH"])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name, line in channel.CHANNELS.items():
        exact = channel.loss_db(line, channel.REFERENCE_HZ)[0]
        assert abs(float(figures[f"{name}_loss_db"]) - exact) <= EXACT_TOLERANCE_DB


def test_bench_fails_without_simulator(tmp_path):
    result = run_bench(tmp_path, str(tmp_path))
    assert result.returncode != 0
    assert "loss_db" not in result.stdout


def test_missing_channel_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        channel.simulated_s21(("missing",), tmp_path)
