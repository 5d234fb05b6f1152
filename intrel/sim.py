"""ngspice runs for the benches: corner headers, one run folder a run, raw output."""

import copy
import os
import shutil
import subprocess
import tomllib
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


# CPU seconds of every ngspice run of this process, by deck path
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


def corner_header(name):
    """Model sections, temperature and supplies of a locked corner, for work outside signoff."""
    corner = corners()[name]
    keys = {
        "process": corner["process"],
        "res": corner.get("res", "typ"),
        "cap": corner.get("cap", "typ"),
        "hbt": corner.get("hbt", "typ"),
    }
    models = pdk_models()
    lines = [f"* {name}"]
    for lib, section in LIB_SECTIONS:
        lines.append(f".lib {models / lib} {section.format(**keys)}")
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines.append(f".include {models / 'sg13g2_esd.lib'}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n", corner


def cell_netlist(names):
    return "".join((CELLS / f"{name}.spice").read_text() + "\n" for name in names)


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

    Each job makes its own ngspice runs on one thread, in a folder of its own. By hand the jobs run
    at once. Under signoff, which already runs one bench a core, they run one after another
    (doc/notes/lane-cost.md compares the two in clean-clone runs).
    """
    workers = 1 if os.environ.get("SIGNOFF_DIR") else len(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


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
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=rundir, env=env,
                                   stdout=handle, stderr=subprocess.STDOUT)
        # waited for here, so that this run's own CPU time is known when runs overlap
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU[str(deck)] = usage.ru_utime + usage.ru_stime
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
