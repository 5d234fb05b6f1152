import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from intrel import sim

FLOW = sim.ROOT / "logic" / "flow"
SDC = FLOW / "intrel_logic.sdc"
DESIGN = "intrel_logic"
PLATFORM = "ihp-sg13g2"
SCENES = ("slow", "fast")
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_CORES = 2


class FlowError(Exception):
    pass


def derate_pct(sdc_text):
    """the smallest of the early and late derates on cell and net delays, in percent"""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split("#", 1)[0].strip().rstrip(";").split()
        if not words or words[0] != "set_timing_derate":
            continue
        kinds = [word for word in words[1:] if word in ("-cell_delay", "-net_delay")]
        sides = [word for word in words[1:] if word in ("-early", "-late")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(kinds) != 1 or len(sides) != 1 or len(values) != 1:
            raise FlowError(f"unparsed derate: {line.strip()}")
        factor = float(values[0])
        found[(kinds[0], sides[0])] = (1 - factor if sides[0] == "-early" else factor - 1) * 100
    wanted = [(kind, side) for kind in ("-cell_delay", "-net_delay") for side in ("-early", "-late")]
    if missing := [f"{side} {kind}" for kind, side in wanted if (kind, side) not in found]:
        raise FlowError(f"the SDC sets no derate for {', '.join(missing)}")
    return min(found.values())


def worst_slack_ns(report_text):
    """worst slack of a report_checks -format json report, in ns"""
    try:
        checks = json.loads(report_text)["checks"]
        slacks = [float(check["slack"]) for check in checks]
    except (ValueError, KeyError, TypeError) as failure:
        raise FlowError(f"unreadable timing report: {failure}") from None
    if not slacks:
        raise FlowError("the timing report holds no path")
    return min(slacks) * 1e9


def route_violations(report_text):
    """violations in a detailed-routing DRC report, which is empty when there are none"""
    return sum(1 for line in report_text.splitlines() if line.strip().startswith("violation type:"))


def run(argv, log, cwd, env=None):
    started = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(argv, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{argv[0]} exited {done.returncode}; see {log}")
    return time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description="the logic through the kit's stock OpenROAD flow, timed at slow and fast")
    parser.add_argument("--corner", help="accepted and ignored, the flow times its own library corners")
    parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("error: FLOW_HOME does not hold the OpenROAD flow")
    platform = Path(flow_home) / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    objects = work / "objects" / PLATFORM / DESIGN / "base"
    sim.keep_cores(FLOW_CORES - 1)

    try:
        minutes = run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                       f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}", "finish"], work / "flow.log", work) / 60

        # the flow's own make lvs compares nothing on this platform: it writes "LVS not supported on
        # this platform" and exits 0, so the kit's KLayout deck compares the flow's GDS and CDL here
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}", "lvs"], work / "flow-lvs.log", work)
        lvs = work / "lvs"
        lvs.mkdir(exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "python3")
        deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
        run([python, str(deck), f"--layout={results / '6_final.gds'}", f"--netlist={objects / '6_final_concat.cdl'}",
             f"--topcell={DESIGN}", "--run_mode=deep", f"--run_dir={lvs}"], lvs / "run.log", work)
        if not re.search(r"netlists match", (lvs / "run.log").read_text()):
            raise FlowError(f"the kit's LVS finds the routed logic unlike its netlist; see {lvs / 'run.log'}")

        timing = work / "timing"
        timing.mkdir(exist_ok=True)
        environment = os.environ | {
            "SLOW_LIB": str(platform / "lib" / LIBRARIES["slow"]), "FAST_LIB": str(platform / "lib" / LIBRARIES["fast"]),
            "ODB": str(results / "6_final.odb"), "SDC": str(SDC), "SPEF": str(results / "6_final.spef"), "OUT": str(timing)}
        run(["openroad", "-no_splash", "-no_init", "-exit", str(FLOW / "timing.tcl")], timing / "sta.log", work, environment)

        figures = {}
        for scene in SCENES:
            for check, name in (("setup", "setup"), ("hold", "hold"), ("d_setup", "d_setup"), ("d_hold", "d_hold")):
                figures[f"{name}_slack_{scene}_ns"] = worst_slack_ns((timing / f"{check}_{scene}.json").read_text())
        figures["derate_pct"] = derate_pct(SDC.read_text())
        figures["route_violations"] = route_violations((reports / "5_route_drc.rpt").read_text())
        metrics = json.loads((work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json").read_text())
        if metrics.get("detailedroute__route__drc_errors") != figures["route_violations"]:
            raise FlowError("the router's metric and its DRC report disagree on the violations")
        report = json.loads((work / "logs" / PLATFORM / DESIGN / "base" / "6_report.json").read_text())
        figures["instances"] = int(report["finish__design__instance__count__stdcell"])
        figures["die_area_um2"] = float(report["finish__design__die__area"])
        figures["flow_minutes"] = minutes
    except (FlowError, OSError, ValueError, KeyError) as failure:
        sys.exit(f"error: {failure}")

    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
