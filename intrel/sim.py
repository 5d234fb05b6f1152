"""ngspice runs for the benches: corner headers, one run folder a run, raw output."""

import copy
import fcntl
import os
import shutil
import subprocess
import tempfile
import threading
import time
import tomllib
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "intrel.limits.toml"
CELLS = ROOT / "cells"
TOP = ROOT / "top"

LIB_SECTIONS = (
    ("cornerMOSlv.lib", "mos_{process}"),
    ("cornerMOShv.lib", "mos_{process}"),
    ("cornerRES.lib", "res_{res}"),
    ("cornerCAP.lib", "cap_{cap}"),
    ("cornerHBT.lib", "hbt_{hbt}"),
    ("cornerDIO.lib", "dio_{process}"),
)

RES_NAMES = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


# CPU seconds of the ngspice runs of this process, by deck path, a rerun of a deck added to its first
RUN_CPU = {}


class SimulationError(RuntimeError):
    pass


def pdk_models():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def figure_corners(figure):
    """Corners at which the locked rows read a figure; a row that names none reads every corner."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    names = set()
    for row in limits.get("spec", []):
        if row["figure"] == figure:
            names.update(row.get("corners", [c["name"] for c in limits["corner"]]))
    return names


def header_text(corner):
    """Model sections, temperature and supplies of CORNER, a corner table of the locked form."""
    keys = {
        "process": corner["process"],
        "res": corner.get("res", "typ"),
        "cap": corner.get("cap", "typ"),
        "hbt": corner.get("hbt", "typ"),
    }
    models = pdk_models()
    lines = [f"* {corner['name']}"]
    for lib, section in LIB_SECTIONS:
        lines.append(f".lib {models / lib} {section.format(**keys)}")
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines.append(f".include {models / 'sg13g2_esd.lib'}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def corner_header(name):
    """Model sections, temperature and supplies of a locked corner, for work outside signoff."""
    corner = corners()[name]
    return header_text(corner), corner


def drawn_cells():
    """Cells that signoff/intrel.toml gives a layout, with the extracted netlist that signoff simulates."""
    with open(ROOT / "signoff" / "intrel.toml", "rb") as handle:
        config = tomllib.load(handle)
    return {cell["name"]: ROOT / cell.get("extracted", f"build/extracted/{cell['name']}.spice")
            for cell in config.get("cell", []) if cell.get("layout")}


def cell_netlist(names):
    """The cells as signoff simulates them: drawn cells from their extraction, the rest as schematics."""
    drawn = drawn_cells()
    texts = []
    for name in names:
        path = drawn.get(name, CELLS / f"{name}.spice")
        if not path.exists():
            raise SimulationError(f"{path} is missing: make extract")
        texts.append(path.read_text() + "\n")
    return "".join(texts)


class Context:
    """Where a bench runs: under signoff (its header and netlist) or by hand at a corner."""

    def __init__(self, corner=None, rundir=None, cells=()):
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.rundir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vcc = float(os.environ["SIGNOFF_VCC"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            self.corner = corner or "tt"
            self.header, spec = corner_header(self.corner)
            self.netlist = cell_netlist(cells)
            self.rundir = Path(rundir or ROOT / "build" / "run" / self.corner)
            self.vdd = float(spec["vdd"])
            self.vcc = float(spec["params"]["vcc"])
            self.temp = float(spec["temp"])
        self.rundir.mkdir(parents=True, exist_ok=True)


def subcontext(ctx, name):
    """The same corner in a folder of its own, so that runs made side by side keep their files apart."""
    sub = copy.copy(ctx)
    sub.rundir = ctx.rundir / name
    sub.rundir.mkdir(parents=True, exist_ok=True)
    return sub


def side_by_side(jobs):
    """Call every job and return their results in order, raising a failure once every job has ended.

    Each job makes its own ngspice runs on one thread, in a folder of its own. Every job starts at
    once, and core_slot decides how many of their runs go at the same time.
    """
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


# Cores shared by every bench process of this user on the machine, as lock files. Signoff runs one
# bench a core, so each process that imports this module is a member that keeps a core of its own
# until it exits, and makes its main runs there one after another. A further run at the same time
# takes one of the cores that no member keeps, or waits for one, so side runs fill idle cores and
# never take a kept one. Members are not held back, so two signoff runs side by side can start more
# members than there are cores. Membership starts at import, before any run, so that benches
# started together count each other before their first runs.
SLOTS = len(os.sched_getaffinity(0))
SLOT_DIR = Path(tempfile.gettempdir()) / f"intrel-core-slots-{os.getuid()}"
SLOT_POLL_S = 0.2
_slot_lock = threading.Lock()
_own = {"member": None, "busy": False}
_kept = []
_thread = threading.local()


def join_members():
    """Count this process as a member until it exits, when the kernel drops its lock."""
    if _own["member"] is not None:
        return
    SLOT_DIR.mkdir(exist_ok=True)
    # locked before it takes its name, so that no one takes it for the file of an ended process
    joining = SLOT_DIR / f".joining-{os.getpid()}-{threading.get_ident()}"
    handle = open(joining, "a")
    fcntl.flock(handle, fcntl.LOCK_EX)
    os.replace(joining, SLOT_DIR / f"member-{os.getpid()}")
    _own["member"] = handle


def keep_cores(count):
    """Keep COUNT cores more than the own one until exit, for a tool that runs threads of its own."""
    join_members()
    for index in range(count):
        joining = SLOT_DIR / f".joining-{os.getpid()}-{index}"
        handle = open(joining, "a")
        fcntl.flock(handle, fcntl.LOCK_EX)
        os.replace(joining, SLOT_DIR / f"member-{os.getpid()}-{index}")
        _kept.append(handle)


def members():
    """Live members; the files of ended ones are removed."""
    count = 0
    for path in SLOT_DIR.glob("member-*"):
        try:
            handle = open(path, "a")
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            count += 1
        else:
            path.unlink(missing_ok=True)
        finally:
            handle.close()
    return count


def _take_spare_core():
    """A locked file of one of the cores that no member keeps, or None."""
    for index in range(SLOTS - members()):
        handle = open(SLOT_DIR / f"spare{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextmanager
def background_runs(until):
    """Runs of this thread wait for a spare core, leaving the own core to the main runs, until the
    event UNTIL is set, when the main runs are over and the own core is theirs too."""
    _thread.background = until
    try:
        yield
    finally:
        _thread.background = None


@contextmanager
def core_slot():
    """Hold a core for one run: the process's own core when no run of it holds that, else a spare."""
    join_members()
    spare = None
    own = False
    background = getattr(_thread, "background", None)
    while True:
        with _slot_lock:
            if not _own["busy"] and (background is None or background.is_set()):
                _own["busy"] = own = True
                break
            spare = _take_spare_core()
            if spare is not None:
                break
        time.sleep(SLOT_POLL_S)
    try:
        yield
    finally:
        if own:
            with _slot_lock:
                _own["busy"] = False
        if spare is not None:
            spare.close()


join_members()


def write_spiceinit(rundir):
    kit_init = pdk_models().parent / ".spiceinit"
    shutil.copy(kit_init, Path(rundir) / ".spiceinit")


def run(deck_text, rundir, name="run", timeout_steps=None):
    """Write DECK_TEXT as NAME.sp in RUNDIR, run ngspice in batch mode on one thread, return the log."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(rundir)
    deck = rundir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    # the log is written as ngspice runs, so a long run can be followed with tail
    log_path = rundir / f"{name}.log"
    with core_slot(), open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=rundir, env=env,
                                   stdout=handle, stderr=subprocess.STDOUT)
        # waited for here, so that this run's own CPU time is known when runs overlap
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU[str(deck)] = RUN_CPU.get(str(deck), 0.0) + usage.ru_utime + usage.ru_stime
    result = process
    log = log_path.read_text(errors="replace")
    fatal = [
        line
        for line in log.splitlines()
        if line.lower().startswith(("error", "fatal"))
        or "simulation(s) aborted" in line.lower()
        or "timestep too small" in line.lower()
    ]
    if result.returncode != 0 or fatal:
        detail = "; ".join(fatal[:3]) or f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {deck}: {detail}")
    return log


def read_raw(path):
    """Read an ngspice binary or ASCII raw file into a dict of numpy arrays keyed by lower-case name."""
    data = Path(path).read_bytes()
    names, npoints, nvars, offset, binary, is_complex = [], None, None, 0, True, False
    while True:
        end = data.index(b"\n", offset)
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "flags":
            is_complex = "complex" in line.lower()
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if nvars is None or npoints is None or not names:
        raise ValueError(f"{path}: not an ngspice raw file")
    width = 2 if is_complex else 1
    if binary:
        values = np.frombuffer(data, dtype="<f8", count=npoints * nvars * width, offset=offset)
    else:
        tokens = data[offset:].decode("latin-1").split()
        flat = []
        for index, token in enumerate(tokens):
            if index % (nvars + 1) == 0:
                continue
            if is_complex:
                flat.extend(float(x) for x in token.split(","))
            else:
                flat.append(float(token))
        values = np.array(flat)
    if values.size != npoints * nvars * width:
        raise ValueError(f"{path}: raw file is cut short")
    values = values.reshape(npoints, nvars * width)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return {name: values[:, index] for index, name in enumerate(names)}
