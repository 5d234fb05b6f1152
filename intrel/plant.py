"""The slice as the logic sees it: comparator decisions against the codes, and a bench run around the RTL."""

import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
SOURCES = ("tb/tb_logic.sv", "tb/slice_model.sv", "rtl/sync2.sv", "rtl/sar.sv", "rtl/sequencer.sv",
           "rtl/line.sv", "rtl/prbs.sv", "rtl/regs.sv", "rtl/word2to1.sv", "rtl/intrel_logic.sv")
TERM_CODES = 32
DCC_CODES = 64
DCC_MID = 32

# term resistance per code at tt from the schematic (benches/driver.py term_codes, operating point
# at the output common mode)
TERM_OHM_TT = (65.25, 63.74, 62.33, 60.95, 59.67, 58.40, 57.22, 56.05, 54.97, 53.89, 52.88, 51.89,
               50.96, 50.03, 49.16, 48.29, 47.50, 46.69, 45.93, 45.17, 44.47, 43.76, 43.09, 42.43,
               41.81, 41.18, 40.59, 40.00, 39.44, 38.88, 38.35, 37.83)


class PlantError(ValueError):
    pass


def linear_duty(duty0_pct=42.0, gain_pct=0.23):
    """duty at the final mux select for every dcc code, from the code 0 duty and the step (tx_final at tt)"""
    return tuple(duty0_pct + gain_pct * code for code in range(DCC_CODES))


@dataclass
class Plant:
    term_ohm: tuple = TERM_OHM_TT
    rref_ohm: float = 500.0
    replica_ratio: float = 10.0
    cal_offset: float = 0.0
    duty_pct: tuple = field(default_factory=linear_duty)
    dcc_offset_pct: float = 0.0
    pre_code: int = 2
    post_code: int = 8
    # comparator answer after a code change, a transport delay unrelated to wclk
    cal_settle_ns: float = 100.3
    dcc_settle_ns: float = 400.7

    def __post_init__(self):
        self.term_ohm = tuple(float(value) for value in self.term_ohm)
        self.duty_pct = tuple(float(value) for value in self.duty_pct)
        if len(self.term_ohm) != TERM_CODES:
            raise PlantError(f"term_ohm needs {TERM_CODES} values, got {len(self.term_ohm)}")
        if len(self.duty_pct) != DCC_CODES:
            raise PlantError(f"duty_pct needs {DCC_CODES} values, got {len(self.duty_pct)}")
        numbers = self.term_ohm + self.duty_pct + (self.rref_ohm, self.replica_ratio,
                                                   self.cal_offset, self.dcc_offset_pct,
                                                   self.cal_settle_ns, self.dcc_settle_ns)
        if not all(math.isfinite(value) for value in numbers):
            raise PlantError("plant figures must be finite")
        if min(self.term_ohm) <= 0 or self.rref_ohm <= 0 or self.replica_ratio <= 0:
            raise PlantError("resistances must be positive")
        if self.cal_settle_ns <= 0 or self.dcc_settle_ns <= 0:
            raise PlantError("comparator settling times must be positive")
        if any(later >= earlier for earlier, later in zip(self.term_ohm, self.term_ohm[1:])):
            raise PlantError("term_ohm must fall as the code rises")
        if any(later <= earlier for earlier, later in zip(self.duty_pct, self.duty_pct[1:])):
            raise PlantError("duty_pct must rise with the code")
        if not (0 <= self.pre_code <= 7 and 0 <= self.post_code <= 15):
            raise PlantError(f"tap codes out of range: pre {self.pre_code}, post {self.post_code}")

    def scaled(self, factor):
        """the same plant with every term resistance scaled, as by the rppd sheet resistance"""
        values = dict(self.__dict__)
        values["term_ohm"] = tuple(value * factor for value in self.term_ohm)
        return Plant(**values)

    def cal_out(self, code):
        """high while the replica leg at this code is above the reference resistor, offset included"""
        return self.term_ohm[code] * self.replica_ratio > self.rref_ohm * (1 + self.cal_offset / 100)

    def dcc_out(self, code):
        """high while the clock duty at this code is above 50 % plus the detector offset"""
        return self.duty_pct[code] > 50.0 + self.dcc_offset_pct

    def expected_term_code(self):
        """highest code still above the reference, or None when no code changes the comparator"""
        above = sum(self.cal_out(code) for code in range(TERM_CODES))
        return above - 1 if 0 < above < TERM_CODES else None

    def expected_dcc_code(self):
        """highest code whose duty is still below the target, or None at either end of the range"""
        below = sum(not self.dcc_out(code) for code in range(DCC_CODES))
        return below - 1 if 0 < below < DCC_CODES else None


def delay_arguments(plant):
    """plusargs that set the slice model's comparator delays, in whole ps"""
    return [f"+cal_delay_ps={round(plant.cal_settle_ns * 1000)}",
            f"+dcc_delay_ps={round(plant.dcc_settle_ns * 1000)}"]


def check_delays(plant, results):
    """the testbench must report the delays that were asked for"""
    for name, settle in (("cal_delay_ps", plant.cal_settle_ns), ("dcc_delay_ps", plant.dcc_settle_ns)):
        if results.get(name) != round(settle * 1000):
            raise RuntimeError(f"the slice model ran with {name} {results.get(name)}, not {round(settle * 1000)}")


def write_table(plant, path):
    """decision table for $readmemh: cal_out for each term code, then dcc_out for each dcc code"""
    lines = []
    for code in range(TERM_CODES):
        lines.append(f"{int(plant.cal_out(code))} // term {code} {plant.term_ohm[code]:.3f} ohm")
    for code in range(DCC_CODES):
        lines.append(f"{int(plant.dcc_out(code))} // dcc {code} {plant.duty_pct[code]:.3f} %")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_bench(rundir):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RuntimeError("iverilog is not on the path")
    image = Path(rundir) / "tb_logic.vvp"
    command = [iverilog, "-g2012", "-o", str(image)] + [str(LOGIC / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()}")
    return image


RESULT = re.compile(r"^result (\w+) (-?\d+)$")
EVENT = re.compile(r"^event (\w+) (\d+) (\d+)$")
WORD = re.compile(r"^word ([0-9a-f]{10})$")
CHECK = re.compile(r"^check (\S+) (pass|fail)")


REQUIRED = ("state", "term_code", "dcc_code", "pre_code", "main_code", "post_code", "mode_long",
            "idle_data_changes", "reset_unknown_outputs", "cal_delay_ps", "dcc_delay_ps")


def parse_output(text, required=REQUIRED):
    """results, events (name, value, time in ps), captured words and register checks of one run"""
    results, events, words, checks = {}, [], [], []
    for line in text.splitlines():
        if line.startswith(("error", "ERROR")) or "error:" in line:
            raise RuntimeError(f"bench reported: {line}")
        if match := RESULT.match(line):
            results[match[1]] = int(match[2])
        elif match := EVENT.match(line):
            events.append((match[1], int(match[2]), int(match[3])))
        elif match := WORD.match(line):
            words.append(int(match[1], 16))
        elif match := CHECK.match(line):
            checks.append(line)
        elif line.startswith(("event", "word", "result")):
            raise RuntimeError(f"unparsed bench line: {line}")
    for name in required:
        if name not in results:
            raise RuntimeError(f"bench printed no {name}")
    return results, events, words, checks


def gate_netlist(rundir):
    """the logic synthesised by Yosys to generic gates, as Verilog"""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise RuntimeError("yosys is not on the path")
    netlist = Path(rundir).resolve() / "intrel_logic_gates.v"
    command = [yosys, "-q", "-p", f"script synth.ys; write_verilog -noattr {netlist}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=LOGIC)
    if done.returncode != 0 or not netlist.exists():
        raise RuntimeError(f"yosys failed: {done.stderr.strip() or done.stdout.strip()}")
    return netlist


def run_gates(plant, rundir):
    """power-on of the synthesised logic around this plant"""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    netlist = gate_netlist(rundir)
    image = rundir / "tb_reset_gates.vvp"
    sources = [LOGIC / "tb/tb_reset_gates.sv", LOGIC / "tb/slice_model.sv", netlist]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed on the gates: {done.stderr.strip()}")
    table = rundir / "plant.mem"
    write_table(plant, table)
    done = subprocess.run(["vvp", "-n", str(image), f"+table={table}"] + delay_arguments(plant),
                          capture_output=True, text=True, cwd=rundir)
    if done.returncode != 0:
        raise RuntimeError(f"vvp failed on the gates: {done.stderr.strip()}")
    results, _, _, _ = parse_output(done.stdout, ("state", "timed_out", "term_code", "dcc_code",
                                                  "idle_data_changes", "reset_unknown_outputs",
                                                  "cal_delay_ps", "dcc_delay_ps"))
    check_delays(plant, results)
    return results


def run_bench(plant, rundir=None, image=None, **plusargs):
    """one Icarus run around this plant; plusargs go to the testbench as +name=value"""
    with tempfile.TemporaryDirectory() as scratch:
        # absolute, since vvp runs in the folder and reads the image from there
        rundir = Path(rundir or scratch).resolve()
        rundir.mkdir(parents=True, exist_ok=True)
        image = image or compile_bench(rundir)
        table = rundir / "plant.mem"
        write_table(plant, table)
        arguments = [f"+table={table}", f"+pre={plant.pre_code}", f"+post={plant.post_code}"]
        arguments += delay_arguments(plant)
        arguments += [f"+{name}={int(value)}" for name, value in plusargs.items()]
        done = subprocess.run([shutil.which("vvp") or "vvp", "-n", str(image)] + arguments,
                              capture_output=True, text=True, cwd=rundir)
        if done.returncode != 0:
            raise RuntimeError(f"vvp failed: {done.stderr.strip()}")
        output = parse_output(done.stdout)
        check_delays(plant, output[0])
        return output


def train(plant, mode_long=True, rundir=None):
    """codes that the logic drives after bring-up around this plant"""
    results, _, _, _ = run_bench(plant, rundir=rundir, mode_long=int(bool(mode_long)))
    codes = {name: results[name] for name in ("term_code", "dcc_code", "pre_code", "main_code",
                                               "post_code", "mode_long")}
    codes["status"] = {name: results[name] for name in ("state", "active", "fault", "cal_failed",
                                                         "dcc_failed", "timed_out", "timeout_step")}
    return codes
