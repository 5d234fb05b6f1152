import threading
import time

import pytest

from intrel import sim


def test_figure_corners_reads_the_locked_rows():
    # energy_short and its stretch row name tt alone; eye_height names no corners, so it reads all four
    assert sim.figure_corners("lane.energy_short_pj") == {"tt"}
    assert sim.figure_corners("lane.eye_height_mv") == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    assert sim.figure_corners("lane.no_such_figure") == set()


def test_side_by_side_keeps_the_order_of_the_jobs():
    def job(value, delay):
        return lambda: (time.sleep(delay), value)[1]

    assert sim.side_by_side([job("a", 0.05), job("b", 0.0), job("c", 0.02)]) == ["a", "b", "c"]


def test_side_by_side_runs_the_jobs_at_once(monkeypatch):
    # three jobs that each wait for all three to have started finish only if they run together
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    barrier = threading.Barrier(3, timeout=5)
    assert sim.side_by_side([barrier.wait] * 3) is not None


def test_side_by_side_runs_one_job_at_a_time_under_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    running, most = [], []

    def job():
        running.append(1)
        most.append(len(running))
        time.sleep(0.02)
        running.pop()

    sim.side_by_side([job] * 4)
    assert max(most) == 1


def test_side_by_side_raises_after_every_job_has_ended():
    ended = []

    def failing():
        raise sim.SimulationError("planted failure")

    def slow():
        time.sleep(0.1)
        ended.append("slow")

    with pytest.raises(sim.SimulationError, match="planted failure"):
        sim.side_by_side([failing, slow])
    assert ended == ["slow"]


def test_subcontext_is_a_folder_of_its_own(tmp_path):
    ctx = sim.Context("tt", tmp_path / "run")
    sub = sim.subcontext(ctx, "duty0")
    assert sub.rundir == tmp_path / "run" / "duty0" and sub.rundir.is_dir()
    assert ctx.rundir == tmp_path / "run"
    assert (sub.corner, sub.vcc, sub.vdd) == (ctx.corner, ctx.vcc, ctx.vdd)
