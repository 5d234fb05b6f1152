import fcntl
import os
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


def test_side_by_side_runs_the_jobs_at_once():
    # three jobs that each wait for all three to have started finish only if they run together
    barrier = threading.Barrier(3, timeout=5)
    assert sim.side_by_side([barrier.wait] * 3) is not None


@pytest.fixture
def slots(monkeypatch, tmp_path):
    """Three cores in a folder of the test's own, with this process as their one member."""
    monkeypatch.setattr(sim, "SLOT_DIR", tmp_path / "slots")
    monkeypatch.setattr(sim, "SLOTS", 3)
    monkeypatch.setattr(sim, "SLOT_POLL_S", 0.01)
    monkeypatch.setattr(sim, "_own", {"member": None, "busy": False})
    sim.join_members()
    yield tmp_path / "slots"
    sim._own["member"].close()


def most_at_once(count, hold_s=0.05):
    """Largest number of core_slot holders at one time among COUNT threads."""
    running, most, lock = [0], [0], threading.Lock()

    def job():
        with sim.core_slot():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(hold_s)
            with lock:
                running[0] -= 1

    sim.side_by_side([job] * count)
    return most[0]


def other_member(folder, pid):
    """A member file locked as another bench process would hold it; the caller closes the handle."""
    handle = open(folder / f"member-{pid}", "a")
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    return handle


def test_runs_side_by_side_take_the_cores_that_no_member_keeps(slots):
    # three cores and one member: its own core and two spares, so five runs go three at a time
    assert sim.members() == 1
    assert most_at_once(5) == 3


def test_the_own_core_runs_one_at_a_time_when_members_keep_every_core(slots):
    others = [other_member(slots, pid) for pid in (101, 102)]
    try:
        assert sim.members() == 3
        assert most_at_once(4, hold_s=0.02) == 1
    finally:
        for handle in others:
            handle.close()


def test_a_background_run_waits_for_a_spare_core(slots):
    others = [other_member(slots, pid) for pid in (101, 102)]
    started = threading.Event()

    def background():
        with sim.background_runs(until=threading.Event()), sim.core_slot():
            started.set()

    thread = threading.Thread(target=background)
    thread.start()
    try:
        # the own core is free, but a background run leaves it to the main runs
        assert not started.wait(0.2)
        # a member that ends leaves its core spare
        others.pop().close()
        assert started.wait(5)
    finally:
        thread.join(5)
        for handle in others:
            handle.close()


def test_a_background_run_takes_the_own_core_once_the_main_runs_are_over(slots):
    others = [other_member(slots, pid) for pid in (101, 102)]
    main_over = threading.Event()
    started = threading.Event()

    def background():
        with sim.background_runs(until=main_over), sim.core_slot():
            started.set()

    thread = threading.Thread(target=background)
    thread.start()
    try:
        # no spare core, and the own core idle but kept for the main runs
        assert not started.wait(0.2)
        main_over.set()
        assert started.wait(5)
    finally:
        thread.join(5)
        for handle in others:
            handle.close()


def test_the_file_of_an_ended_member_is_removed(slots):
    (slots / "member-103").touch()
    assert sim.members() == 1
    assert not (slots / "member-103").exists()
    assert (slots / f"member-{os.getpid()}").exists()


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
