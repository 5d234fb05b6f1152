#!/usr/bin/env python3
"""Run benches at the crossed corners of signoff/crossed.corners.toml and record every run."""

import argparse
import importlib
import os
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from intrel import sim  # noqa: E402

CORNERS = ROOT / "signoff" / "crossed.corners.toml"
RESULTS = ROOT / "results" / "crossed"
RUNS = ROOT / "build" / "crossed"
MAX_JOBS = 3

# cells each bench puts in its own netlist when run by hand
BENCHES = {
    "bias": ["bias"],
    "clockpath": ["bias", "cml2cmos", "ring5"],
    "r1_clock": None,
    "tree": ["div2", "cmos2cml", "cml_latch", "cml_latch_slow", "cml_mux2"],
    "ser40to8": ["ser40to8"],
    "tx_final": ["tx_final", "predrv"],
    "driver_op": ["predrv", "driver", "term", "pad"],
    "driver": ["predrv", "driver", "term", "pad"],
    "drvbias": ["bias", "predrv", "driver", "term", "pad"],
    "comparators": ["term", "cal_cmp", "dcc_det"],
    "offstate": [],
    "idle": ["tx_final", "predrv", "driver", "term", "pad", "bias"],
}

DEFAULT_BENCHES = ["bias", "clockpath", "tree", "ser40to8", "tx_final", "driver_op", "driver",
                   "drvbias", "comparators", "offstate", "idle"]


def load_corners(path=CORNERS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for corner in table.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise ValueError(f"{path}: a corner has no {key}")
        if "vcc" not in corner.get("params", {}):
            raise ValueError(f"{path}: corner {corner['name']} has no vcc")
        corners[corner["name"]] = corner
    if not corners:
        raise ValueError(f"{path}: no [[corner]] tables")
    return corners


def cells_for(bench):
    """The bench's own CELLS where it has one, else the list above."""
    if bench not in BENCHES:
        raise KeyError(f"no cell list for bench {bench}")
    module = importlib.import_module(f"benches.{bench}")
    cells = getattr(module, "CELLS", None) or BENCHES[bench]
    if cells is None:
        from intrel import slicedeck
        cells = slicedeck.CELLS
    return list(cells)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    # the records that this script writes itself don't count as changes to what it runs
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                             ":(exclude)results/crossed"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    return head, bool(status)


def command_for(bench, corner):
    # offstate builds its own header from the locked corners, so it is run through
    # this script, which hands it the crossed header in place of its header_for
    if bench == "offstate":
        return [sys.executable, "tools/crossed.py", "--offstate-at", corner["name"]]
    return [sys.executable, f"benches/{bench}.py"]


def run_one(bench, corner, head, dirty):
    rundir = RUNS / f"{bench}-{corner['name']}"
    rundir.mkdir(parents=True, exist_ok=True)
    header_path = rundir / "header.spice"
    netlist_path = rundir / "netlist.spice"
    header_path.write_text(sim.header_text(corner))
    netlist_path.write_text(sim.cell_netlist(cells_for(bench)))

    env = dict(os.environ)
    env.update({
        "PYTHONPATH": str(ROOT),
        "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
        "PDK": "ihp-sg13g2",
        "OMP_NUM_THREADS": "1",
        "SIGNOFF_HEADER": str(header_path),
        "SIGNOFF_NETLIST": str(netlist_path),
        "SIGNOFF_DIR": str(rundir),
        "SIGNOFF_CORNER": corner["name"],
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_VCC": str(corner["params"]["vcc"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
    })
    command = command_for(bench, corner)

    # wait4 gives the CPU time of this bench and the ngspice runs it waited for, apart
    # from the other runs in parallel
    start = time.monotonic()
    with open(rundir / "stdout.txt", "w") as out, open(rundir / "stderr.txt", "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=out, stderr=err)
        _, wait_status, usage = os.wait4(process.pid, 0)
    process.returncode = status = os.waitstatus_to_exitcode(wait_status)
    cpu = usage.ru_utime + usage.ru_stime
    elapsed = time.monotonic() - start
    stdout = (rundir / "stdout.txt").read_text(errors="replace")
    stderr = (rundir / "stderr.txt").read_text(errors="replace")

    # a run with no figure, or with an error line, has measured nothing
    figures = [line for line in stdout.splitlines() if " = " in line and not line.startswith("#")]
    voided = [line for line in stdout.splitlines() if line.startswith(("Error", "error:"))]
    if status == 0 and (voided or not figures):
        status = 1
        stderr += "\ncrossed: the bench exited 0 but printed " + ("an error line" if voided else "no figure") + "\n"

    shown = " ".join(shlex.quote(str(part)) for part in command)
    shown = shown.replace(sys.executable, "python3")
    lines = [
        f"bench = {bench}",
        f"corner = {corner['name']}",
        f"commit = {head}{' with uncommitted changes' if dirty else ''}",
        f"command = {shown}, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR in {rundir.relative_to(ROOT)}",
        f"rerun = python3 tools/crossed.py --corner {corner['name']} {bench}",
        f"pdk_root = {env['PDK_ROOT']}",
        f"models = mos {corner['process']}, res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}, "
        f"hbt {corner.get('hbt', 'typ')}",
        f"temp = {corner['temp']}",
        f"vdd = {corner['vdd']}",
        f"vcc = {corner['params']['vcc']}",
        f"exit_status = {status}",
        f"cpu_s = {cpu:.1f}",
        f"wall_s = {elapsed:.1f}",
        "",
        "stdout:",
        stdout.rstrip(),
        "",
        "stderr:",
        stderr.rstrip(),
        "",
    ]
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{bench}-{corner['name']}.txt").write_text("\n".join(lines))
    return bench, corner["name"], status, cpu


def offstate_at(name):
    from benches import offstate

    corner = load_corners()[name]
    text = sim.header_text(corner)
    offstate.header_for = lambda _name: text
    sys.argv = ["offstate", "--corner", name, "--rundir", os.environ.get("SIGNOFF_DIR", str(RUNS / f"offstate-{name}"))]
    try:
        offstate.main()
    except (sim.SimulationError, KeyError, ValueError) as error:
        print(f"offstate failed: {error}", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=DEFAULT_BENCHES)
    parser.add_argument("--corner", action="append", help="one crossed corner (default every one)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--offstate-at", help=argparse.SUPPRESS)
    args = parser.parse_args()

    if args.offstate_at:
        return offstate_at(args.offstate_at)

    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    corners = load_corners()
    names = args.corner or list(corners)
    for name in names:
        if name not in corners:
            parser.error(f"no crossed corner {name}")
    for bench in args.benches:
        if bench not in BENCHES or not (ROOT / "benches" / f"{bench}.py").exists():
            parser.error(f"no bench {bench}")

    head, dirty = commit()
    plan = [(bench, corners[name]) for bench in args.benches for name in names]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, bench, corner, head, dirty) for bench, corner in plan]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except Exception as error:  # noqa: BLE001
                print(f"crossed: a run could not start: {error}", file=sys.stderr)
                outcomes.append(("?", "?", 1, 0.0))

    failed = 0
    for bench, name, status, cpu in outcomes:
        print(f"{bench:12s} {name:16s} {'ok' if status == 0 else 'FAILED':6s} exit {status}  cpu {cpu:.0f} s")
        failed += status != 0
    print(f"crossed_runs = {len(outcomes)}")
    print(f"crossed_failed = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
