import math

import numpy as np
import pytest

from benches import drvbias
from intrel import sim

STEP = 1e-12


def test_rising_exponential_settles_at_tau_ln_100():
    # 1 - exp(-t / 2 ns) is within 1 % of 1 from 2 ns * ln(100) = 9.2103 ns
    time = np.arange(0.0, 60e-9, STEP)
    wave = 1.8 * (1 - np.exp(-time / 2e-9))
    settled, final = drvbias.settling_time(time, wave, 0.0, 60e-9)
    assert final == pytest.approx(1.8, rel=1e-9)
    assert settled == pytest.approx(2e-9 * math.log(100), abs=2e-12)


def test_kick_after_an_event_counts_from_the_event():
    # 2 V kicked down 0.2 V at 10 ns, recovering with 3 ns: the 20 mV band is reached
    # 3 ns * ln(10) = 6.9078 ns after the event
    time = np.arange(0.0, 80e-9, STEP)
    wave = np.where(time < 10e-9, 2.0, 2.0 - 0.2 * np.exp(-(time - 10e-9) / 3e-9))
    settled, final = drvbias.settling_time(time, wave, 10e-9, 80e-9)
    assert final == pytest.approx(2.0, rel=1e-9)
    assert settled == pytest.approx(3e-9 * math.log(10), abs=2e-12)


def test_wave_inside_its_band_settles_at_once():
    time = np.arange(0.0, 20e-9, STEP)
    wave = 1.0 + 0.005 * np.sin(2 * np.pi * time / 1e-9)
    settled, _ = drvbias.settling_time(time, wave, 0.0, 20e-9)
    assert settled == 0.0


def test_wave_outside_its_band_at_the_end_fails():
    # a ramp never stays within 1 % of its mean over the last 2 ns
    time = np.arange(0.0, 20e-9, STEP)
    wave = time / 1e-9
    with pytest.raises(sim.SimulationError):
        drvbias.settling_time(time, wave, 0.0, 20e-9)


def test_headroom_is_unit_vds_less_vdsat():
    # drain 0.50 V, unit drain 0.46 V: the code switch drops 40 mV, the unit needs 300 mV,
    # so 0.50 - 0.04 - 0.30 = 0.16 V is left
    assert drvbias.headroom(0.50, 0.46, 0.30) == pytest.approx(0.16, abs=1e-12)
    # a unit in triode gives a negative margin
    assert drvbias.headroom(0.30, 0.25, 0.30) == pytest.approx(-0.05, abs=1e-12)
