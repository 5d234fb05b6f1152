import os
import subprocess
import sys

import numpy as np
import pytest

from benches import power
from intrel import netlist, sim, slicedeck

# the slice's blocks before the tree had cells of shared clock followers and slow latches
BLOCKS = ["div2", "cml2cmos", "ring5", "tx_final", "ser40to8", "cmos2cml", "cml_latch", "cml_mux2",
          "predrv_pre", "predrv_main", "predrv_post", "driver", "term", "pad", "bias", "cal_cmp", "dcc_det"]


# arithmetic

def test_current_to_mw():
    assert power.power_mw(10e-3, 2.5) == pytest.approx(25.0)
    assert power.power_mw(4.8e-3, 1.2) == pytest.approx(5.76)


def test_mw_to_pj_at_10_gbps():
    assert power.energy_pj(25.0) == pytest.approx(2.5)
    assert power.energy_pj(265.9) == pytest.approx(26.59)
    with pytest.raises(ValueError):
        power.energy_pj(25.0, 0.0)


def review_currents():
    """Long-mode currents by block, in mA, that add up to the netlist review's figures."""
    vcc = {"div2": 4.0, "cmos2cml": 3.7, "cml_latch": 19.0, "cml_mux2": 5.8, "tx_final": 30.4,
           "driver": 6.0, "term": 17.9, "pad": 0.0, "predrv_pre": 3.4, "predrv_main": 3.5,
           "predrv_post": 3.4, "bias": 1.86, "cml2cmos": 1.0, "cal_cmp": 0.4, "dcc_det": 0.2}
    vdd = {"bias": 4.8, "ser40to8": 0.5, "ring5": 0.3, "cml2cmos": 0.5}
    currents = {(block, "vcc"): value * 1e-3 for block, value in vcc.items()}
    currents.update({(block, "vdd"): value * 1e-3 for block, value in vdd.items()})
    return currents


def test_review_currents_give_25_9_pj():
    # by hand: 100.56 mA at 2.5 V and 6.1 mA at 1.2 V are 258.72 mW, 25.872 pJ a bit at 10 Gb/s
    powers = power.block_powers(review_currents(), {"vcc": 2.5, "vdd": 1.2})
    assert sum(powers.values()) == pytest.approx(258.72)
    energies = power.energy_split(powers)
    assert energies["clocking"] == pytest.approx(8.946)
    assert energies["serialisation"] == pytest.approx(7.185)
    assert energies["predrivers"] == pytest.approx(2.575)
    assert energies["driver"] == pytest.approx(5.975)
    assert energies["rest"] == pytest.approx(1.191)
    assert sum(energies.values()) == pytest.approx(25.872)


def test_swapped_meter_is_refused():
    currents = review_currents()
    currents[("driver", "vcc")] = -6.0e-3
    with pytest.raises(ValueError, match="wrong sign"):
        power.block_powers(currents, {"vcc": 2.5, "vdd": 1.2})


def test_supply_without_voltage_is_refused():
    with pytest.raises(ValueError, match="vdd"):
        power.block_powers({("ring5", "vdd"): 1e-3}, {"vcc": 2.5})


def test_group_without_meter_fails():
    powers = power.block_powers(review_currents(), {"vcc": 2.5, "vdd": 1.2})
    for block in ("predrv_pre", "predrv_main", "predrv_post"):
        del powers[block]
    with pytest.raises(ValueError, match="predrivers"):
        power.energy_split(powers)


def test_block_in_no_group_fails():
    powers = power.block_powers(review_currents(), {"vcc": 2.5, "vdd": 1.2})
    powers["stray"] = 1.0
    with pytest.raises(ValueError, match="stray"):
        power.energy_split(powers)


def test_variant_of_a_cell_joins_its_group():
    powers = power.block_powers(review_currents(), {"vcc": 2.5, "vdd": 1.2})
    powers["cml_latch_slow"] = 10.0
    energies = power.energy_split(powers)
    assert energies["serialisation"] == pytest.approx(8.185)
    assert energies["clocking"] == pytest.approx(8.946)
    assert power.group_of("predrv_main") == "predrivers"
    with pytest.raises(ValueError, match="cml_latchx"):
        power.group_of("cml_latchx")


def test_rail_must_match_its_meters_either_way():
    currents = {("tx_final", "vcc"): 30e-3, ("driver", "vcc"): 20e-3, ("ring5", "vdd"): 1e-3}
    power.check_balance(currents, {"vcc": 50e-3, "vdd": 1e-3})
    with pytest.raises(ValueError, match="vcc"):
        power.check_balance(currents, {"vcc": 51e-3, "vdd": 1e-3})
    with pytest.raises(ValueError, match="vcc"):
        power.check_balance(currents, {"vcc": 49e-3, "vdd": 1e-3})
    with pytest.raises(ValueError, match="vdd"):
        power.check_balance(currents, {"vcc": 50e-3, "vdd": 0.5e-3})


def test_spice_numbers():
    assert netlist.number("1k") == pytest.approx(1e3)
    assert netlist.number("20400") == pytest.approx(20400)
    assert netlist.number("1meg") == pytest.approx(1e6)
    assert netlist.number("4.99e3") == pytest.approx(4990)
    assert netlist.number("0.76p") == pytest.approx(0.76e-12)
    assert netlist.number("12a") == pytest.approx(12e-18)
    with pytest.raises(ValueError):
        netlist.number("ohm")
    with pytest.raises(ValueError):
        netlist.number("0.7x")


# meters

LEAVES = {"cella": ["a", "vcc", "vdd", "gnd"]}


def test_every_supply_pin_gets_a_meter():
    lines = ["xone n1 vcc vdd gnd cella", "xtwo n2 vcc vdd gnd cella w=1", "rload n1 n2 1k"]
    out, meters = power.meter_lines(lines, LEAVES, "xslice")
    assert "vsupply_xone_vcc vcc vcc_xone 0" in out
    assert "vsupply_xtwo_vdd vdd vdd_xtwo 0" in out
    assert "xtwo n2 vcc_xtwo vdd_xtwo gnd cella w=1" in out
    assert [(m.source, m.supply) for m in meters] == [
        ("v.xslice.vsupply_xone_vcc", "vcc"), ("v.xslice.vsupply_xone_vdd", "vdd"),
        ("v.xslice.vsupply_xtwo_vcc", "vcc"), ("v.xslice.vsupply_xtwo_vdd", "vdd")]


def test_unmetered_supply_path_fails():
    with pytest.raises(ValueError, match="rleak"):
        power.meter_lines(["xone n1 vcc vdd gnd cella", "rleak vcc n1 1k"], LEAVES, "xslice")
    with pytest.raises(ValueError, match="xodd"):
        power.meter_lines(["xodd n1 vcc vdd gnd other"], LEAVES, "xslice")


def test_swapped_supply_pins_fail():
    with pytest.raises(ValueError, match="vcc pin on vdd"):
        power.meter_lines(["xone n1 vdd vcc gnd cella"], LEAVES, "xslice")


def test_short_instance_fails():
    with pytest.raises(ValueError, match="ports"):
        power.meter_lines(["xone n1 vcc cella"], LEAVES, "xslice")


def schematic_cells():
    return "".join((sim.CELLS / f"{cell}.spice").read_text() + "\n" for cell in slicedeck.CELLS)


def test_slice_is_metered_at_every_leaf():
    cells = schematic_cells()
    _, meters = power.metered_slice(cells)
    library = netlist.subcircuits(cells)
    text = slicedeck.slice_text(cells)
    ports = netlist.subcircuits(text)["tx_slice"][0]
    expected = set()
    for item in netlist.flatten(text, "tx_slice", ports, "xslice", leaves=set(slicedeck.CELLS)):
        if item.master in slicedeck.CELLS:
            expected.update((item.path, pin) for pin in library[item.master][0] if pin in power.SUPPLIES)
    assert {(m.instance, m.supply) for m in meters} == expected
    blocks = {m.block for m in meters}
    assert set(BLOCKS) <= blocks
    for block in blocks:
        power.group_of(block)
    assert ("xslice.xtree.xdiv5", "vcc") in expected and ("xslice.xtermn", "vdd") in expected


def test_bench_resistors_by_pin():
    deck = "\n".join([
        ".subckt inner a b", "rinner a b 1k", ".ends", "rckp sckp clk5_p 50", "rbias sbias ibias 20400",
        "rd3 ad3 d3 200", "rt0 st0 t0 1k", "rrref rref 0 4990", "rdone done 0 1meg", ".control", "rlate x d3 1"])
    found = power.bench_resistors(deck, {"clk5_p", "ibias", "d3", "t0", "rref"})
    assert [(r.name, r.group, r.source, r.pin, r.ohms) for r in found] == [
        ("rckp", "clock", "sckp", "clk5_p", 50.0), ("rbias", "bias", "sbias", "ibias", 20400.0),
        ("rd3", "logic", "ad3", "d3", 200.0), ("rt0", "codes", "st0", "t0", 1000.0),
        ("rrref", "reference", "0", "rref", 4990.0)]


# analysis on a made-up record

def record(stop_s=12e-9):
    """Every block at 2 mA of vcc but tx_final, which switches 0 and 20 mA at 1 GHz, and ser40to8 at 1 mA of vdd.

    wclk rises every 2 ns from 1 ns and idle falls at 1.5 ns, so the window runs from 5 ns to 11 ns. By hand, vcc gives
    16 * 2 + 10 = 42 mA (105 mW at 2.5 V) and vdd 1 mA (1.2 mW at 1.2 V), 10.62 pJ a bit.
    """
    time_s = np.linspace(0, stop_s, int(round(stop_s / 1e-12)) + 1)
    raw = {"time": time_s}
    raw["v(wclk)"] = np.where(((time_s - 1e-9) % 2e-9) < 1e-9, 1.2, 0.0)
    raw["v(idle)"] = np.where(time_s < 1.5e-9, 1.2, 0.0)
    meters, vcc = [], np.zeros_like(time_s)
    for k, block in enumerate(BLOCKS):
        meters.append(power.Meter(f"v.m{k}", block, "vcc", f"xslice.x{k}"))
        current = np.where((time_s % 1e-9) < 0.5e-9, 20e-3, 0.0) if block == "tx_final" else np.full_like(time_s, 2e-3)
        raw[f"i(v.m{k})"] = current
        vcc += current
    meters.append(power.Meter("v.mser", "ser40to8", "vdd", "xslice.xser"))
    raw["i(v.mser)"] = np.full_like(time_s, 1e-3)
    raw["i(vvcc)"], raw["i(vvdd)"] = -vcc, np.full_like(time_s, -1e-3)
    # 4 mA out of each clock pin
    raw["v(clk5_p)"], raw["v(sckp)"] = np.full_like(time_s, 2.1), np.full_like(time_s, 1.9)
    raw["v(clk5_n)"], raw["v(sckn)"] = np.full_like(time_s, 2.1), np.full_like(time_s, 1.9)
    resistors = [power.BenchResistor("rckp", "clock", "sckp", "clk5_p", 50.0),
                 power.BenchResistor("rckn", "clock", "sckn", "clk5_n", 50.0)]
    return raw, meters, resistors


def test_known_record():
    raw, meters, resistors = record()
    figures = power.analyse(raw, meters, resistors, 2.5, 1.2)
    assert figures["idle_exit_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["window_start_ns"] == pytest.approx(5.0, abs=0.01)
    assert figures["window_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["block_tx_final_mw"] == pytest.approx(25.0, rel=1e-3)
    assert figures["block_ser40to8_mw"] == pytest.approx(1.2 + 5.0)
    assert figures["block_tx_final_terminations_mw"] == pytest.approx(20.0)
    assert figures["power_total_mw"] == pytest.approx(106.2, rel=1e-3)
    assert figures["energy_total_pj"] == pytest.approx(10.62, rel=1e-3)
    assert figures["energy_rails_pj"] == pytest.approx(10.62, rel=1e-3)
    # div2, cml2cmos and ring5 at 5 mW, tx_final at 25 mW
    assert figures["energy_clocking_pj"] == pytest.approx(4.0, rel=1e-3)
    assert figures["energy_serialisation_pj"] == pytest.approx(2.12, rel=1e-3)
    assert figures["bench_clock_mw"] == pytest.approx(-2 * 2.1 * 4e-3 * 1e3)
    assert figures["settling_vcc_pct"] == pytest.approx(0.0, abs=0.1)


def idle_record():
    """The same blocks held in idle, with dp_en falling at 1.5 ns: the window runs from the first wclk
    rise 6 ns later, 9 ns, to 15 ns, at the same 106.2 mW."""
    raw, meters, resistors = record(20e-9)
    raw["v(dp_en)"] = raw["v(idle)"]
    raw["v(idle)"] = np.full_like(raw["time"], 1.2)
    return raw, meters, resistors


def test_known_idle_record():
    raw, meters, resistors = idle_record()
    figures = power.analyse(raw, meters, resistors, 2.5, 1.2, idle=True)
    assert figures["dp_en_off_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["window_start_ns"] == pytest.approx(9.0, abs=0.01)
    assert figures["window_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["power_total_mw"] == pytest.approx(106.2, rel=1e-3)
    assert not any(name.startswith("energy_") for name in figures)


def test_idle_run_whose_dp_en_stays_up_fails():
    raw, meters, resistors = idle_record()
    raw["v(dp_en)"] = np.full_like(raw["time"], 1.2)
    with pytest.raises(RuntimeError, match="dp_en never fell"):
        power.analyse(raw, meters, resistors, 2.5, 1.2, idle=True)


def test_idle_run_that_leaves_idle_fails():
    raw, meters, resistors = idle_record()
    raw["v(idle)"] = np.where(raw["time"] < 12e-9, 1.2, 0.0)
    with pytest.raises(RuntimeError, match="idle fell"):
        power.analyse(raw, meters, resistors, 2.5, 1.2, idle=True)


def test_missing_meter_vector_fails():
    raw, meters, resistors = record()
    del raw["i(v.m3)"]
    with pytest.raises(ValueError, match="v.m3"):
        power.analyse(raw, meters, resistors, 2.5, 1.2)


def test_rail_past_the_meters_fails():
    raw, meters, resistors = record()
    raw["i(vvcc)"] = raw["i(vvcc)"] - 1e-3
    with pytest.raises(ValueError, match="vcc gives"):
        power.analyse(raw, meters, resistors, 2.5, 1.2)


def test_clock_that_never_ran_fails():
    raw, meters, resistors = record()
    raw["v(wclk)"] = np.zeros_like(raw["time"])
    with pytest.raises(RuntimeError, match="wclk"):
        power.analyse(raw, meters, resistors, 2.5, 1.2)


def test_idle_that_never_fell_fails():
    raw, meters, resistors = record()
    raw["v(idle)"] = np.full_like(raw["time"], 1.2)
    with pytest.raises(RuntimeError, match="idle"):
        power.analyse(raw, meters, resistors, 2.5, 1.2)


def test_run_cut_short_fails():
    raw, meters, resistors = record()
    cut = raw["time"] < 10e-9
    short = {name: values[cut] for name, values in raw.items()}
    with pytest.raises(RuntimeError, match="wclk"):
        power.analyse(short, meters, resistors, 2.5, 1.2)


def test_failed_simulation_fails_the_bench(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: no simulation'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", PYTHONPATH=str(sim.ROOT))
    result = subprocess.run([sys.executable, str(sim.ROOT / "benches" / "power.py"), "--corner", "tt",
                             "--rundir", str(tmp_path / "run")], env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "power failed" in result.stderr
