"""Operating point of every switchable cell with its switched lines off (review finding R7)."""

import argparse
import sys
from pathlib import Path

from intrel import netlist, sim

LV_MASTERS = ("sg13_lv_nmos", "sg13_lv_pmos")
CML_HIGH = "{vcc}"

# each case is a cell with its switched lines off, its ports read from the cell itself
CASES = ("cml_latch", "cml_mux2", "cmos2cml", "predrv", "tx_final", "tx_final_short", "driver", "bias",
         "bias_unpowered")

# cases that are one cell in another state
MASTER = {"bias_unpowered": "bias", "tx_final_short": "tx_final"}

# short mode: the tap line off with the data path running
CASE_HOLD = {"tx_final_short": {"nbl_dp": "nbl_on"}}

# how each port is held while the cell is off
HOLD = {
    "vcc": "vcc", "vdd": "vdd", "gnd": "0",
    "nbl": "0", "nbl_dp": "0", "nbl_tap": "0", "nbh_tap": "0",
    "nbh": "nbh_on", "nbh_clk": "nbh_on", "nbh_idle": "nbh_on", "nbl_clk": "nbl_on", "nbl_drv": "nbl_on",
    "dp_en": "0", "mode_long": "0", "idle": "vdd", "ibias": "ibias_in",
}

EXTRA = {"name": "ff_hot_high", "base": "ff_cold", "temp": 105, "vcc": 2.625}


def header_for(name):
    if name != EXTRA["name"]:
        return sim.corner_header(name)[0]
    text, _ = sim.corner_header(EXTRA["base"])
    lines = []
    for line in text.splitlines():
        if line.startswith(".temp"):
            line = f".temp {EXTRA['temp']}"
        elif line.startswith(".param vcc"):
            line = f".param vcc={EXTRA['vcc']}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def port_tie(port, cell=None):
    if port in CASE_HOLD.get(cell, {}):
        return CASE_HOLD[cell][port]
    if port in HOLD:
        return HOLD[port]
    if port.endswith(("_p", "_n")) or port in ("txp", "txn"):
        return "vcc"
    return "0"


def cell_ports(cell, cells_text):
    master = MASTER.get(cell, cell)
    library = netlist.subcircuits(cells_text)
    if master not in library:
        raise KeyError(f"no subcircuit {master}")
    return library[master][0]


def deck(cell, header, cells_text, options=""):
    ports = cell_ports(cell, cells_text)
    nets = [port_tie(p, cell) for p in ports]
    # ibias is present for the bias cell's own off state and absent when unpowered
    feed = "iin 0 ibias_feed 100u\nrin ibias_feed ibias_in 50" if cell == "bias" else ""
    return f"""* {cell} switched off
{header}
{cells_text}
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
* always-on lines from bench unit devices at 100 uA
ibl 0 bl 100u
rbl bl nbl_on 50
xbl nbl_on nbl_on 0 0 sg13_lv_nmos w=8u l=0.5u
ibh 0 bh 100u
rbh bh nbh_on 50
xbh nbh_on nbh_on 0 0 sg13_hv_nmos w=4u l=0.5u
{feed}
xdut {" ".join(nets)} {MASTER.get(cell, cell)}
.options {options}
.control
set num_threads=1
op
write off.raw
.endc
.end
"""


def worst_lv_voltage(cell, cells_text, raw):
    ports = cell_ports(cell, cells_text)
    nets = [port_tie(p, cell) for p in ports]
    devices = netlist.flatten(cells_text, MASTER.get(cell, cell), nets, "xdut", leaves=())

    def volts(net):
        if net == "0":
            return 0.0
        key = f"v({net})"
        if key not in raw:
            raise KeyError(f"no voltage for {net}")
        return float(raw[key][0])

    worst, where = 0.0, ""
    for device in devices:
        if device.master not in LV_MASTERS:
            continue
        terminal = [volts(n) for n in device.nets[:4]]
        for i in range(4):
            for j in range(i + 1, 4):
                span = abs(terminal[i] - terminal[j])
                if span > worst:
                    worst, where = span, device.path
    return worst, where


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="*", default=list(CASES))
    parser.add_argument("--rundir")
    args = parser.parse_args()
    header = header_for(args.corner)
    cells_text = sim.cell_netlist(sorted({MASTER.get(c, c) for c in args.cells}))
    rundir = Path(args.rundir) if args.rundir else sim.ROOT / "build" / "run" / "offstate" / args.corner
    overall = 0.0
    for cell in args.cells:
        # a node with only junction leakage to hold it can stall the operating point, so a
        # failed one is tried again with 1 gohm shunts on every node
        try:
            sim.run(deck(cell, header, cells_text), rundir / cell, "off")
        except sim.SimulationError:
            sim.run(deck(cell, header, cells_text, "rshunt=1e9"), rundir / cell, "off")
        raw = sim.read_raw(rundir / cell / "off.raw")
        worst, where = worst_lv_voltage(cell, cells_text, raw)
        overall = max(overall, worst)
        print(f"off_lv_max_{cell}_v = {worst:.4g}")
        print(f"# {cell}: worst LV device {where}, {worst:.3f} V", file=sys.stderr)
    print(f"off_lv_max_v = {overall:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, KeyError, ValueError) as error:
        print(f"offstate failed: {error}", file=sys.stderr)
        sys.exit(1)
