"""The lane deck's step pacer: the held clock at a coarse step, about 3 ps from just before the clock starts."""

import subprocess

import numpy as np
import pytest

from intrel import slicedeck


def test_no_pacer_without_a_hold_step():
    setup = slicedeck.Setup(power_up=True, clock_start_ns=1.0, hold_step_ps=None)
    assert slicedeck.pacer(setup) == ""
    assert "tran 4.0p 64.0n 0 3.0p uic" in slicedeck.analysis_lines(setup, ["v(a)"], "tran")


def test_pacer_takes_the_hold_step_as_limit():
    setup = slicedeck.Setup(power_up=True, clock_start_ns=1.0)
    assert "tran 4.0p 64.0n 0 20.0p uic" in slicedeck.analysis_lines(setup, ["v(a)"], "tran")


@pytest.mark.parametrize("change", [{"max_step_ps": 4.0}, {"trtol": 1.0}, {"method": "gear"}])
def test_pacer_refuses_settings_it_was_not_set_for(change):
    setup = slicedeck.Setup(power_up=True, clock_start_ns=1.0, **change)
    with pytest.raises(ValueError):
        slicedeck.pacer(setup)


def test_pacer_steps(tmp_path):
    """Alone under the lane's options, the pacer allows 20 ps steps before it starts and about 3 ps after."""
    setup = slicedeck.Setup(power_up=True, clock_start_ns=1.5)
    options = slicedeck.option_lines(setup).replace(" interp", "")
    deck = (f"pacer alone\n{slicedeck.pacer(setup)}\n{options}\n.control\n"
            f"tran 1p 3n 0 {setup.hold_step_ps}p uic\nwrdata steps.txt v(paces)\n.endc\n.end\n")
    (tmp_path / "pacer.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "pacer.sp"], cwd=tmp_path, check=True, capture_output=True)
    time = np.loadtxt(tmp_path / "steps.txt")[:, 0]
    steps = np.diff(time)
    held = steps[(time[:-1] > 0.2e-9) & (time[:-1] < 0.9e-9)]
    paced = steps[(time[:-1] > 1.1e-9) & (time[:-1] < 3.0e-9)]
    assert held.max() == pytest.approx(20e-12, rel=1e-3)
    assert 2.5e-12 < np.median(paced) < 3.0e-12
    assert paced.max() < 3.2e-12
