import numpy as np
import pytest

from benches.tx_final import PORTS, nodeset, worst_hbt
from intrel import netlist
from intrel.sim import ROOT

KIT = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "rppd", "rhigh", "cap_cmim"}


def test_worst_device_in_either_order():
    vbc = {"x1.xm1.xq1": np.array([0.10, 0.31, 0.20]), "x1.xl2.xq3": np.array([0.28, 0.05])}
    vce = {"x1.xm1.xq1": np.array([0.90, 0.42]), "x1.xl2.xq3": np.array([0.61, 0.70])}
    assert worst_hbt(vbc, vce) == (("x1.xm1.xq1", 0.31), ("x1.xm1.xq1", 0.42))
    flipped = {name: vbc[name] for name in reversed(list(vbc))}
    assert worst_hbt(flipped, vce)[0] == ("x1.xm1.xq1", 0.31)
    vce["x1.xl2.xq3"] = np.array([0.21, 0.70])
    assert worst_hbt(vbc, vce)[1] == ("x1.xl2.xq3", 0.21)
    assert worst_hbt(vbc, dict(reversed(list(vce.items()))))[1] == ("x1.xl2.xq3", 0.21)


def test_plain_values_and_signs():
    # a reverse-biased junction is negative and must not win over a smaller forward one
    (high, peak), (low, least) = worst_hbt({"a": -0.6, "b": 0.02}, {"a": 1.1, "b": 0.5})
    assert (high, peak) == ("b", 0.02)
    assert (low, least) == ("b", 0.5)


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        worst_hbt({}, {"a": 1.0})
    with pytest.raises(ValueError):
        worst_hbt({"a": np.array([0.1, np.nan])}, {"a": 1.0})


def test_cell_is_flat_with_the_bench_ports():
    text = (ROOT / "cells" / "tx_final.spice").read_text()
    library = netlist.subcircuits(text)
    assert list(library) == ["tx_final"]
    ports, body = library["tx_final"]
    assert ports == ["gnd" if p == "0" else p for p in PORTS.lower().split()]
    assert "{" not in text
    masters = {netlist.instance_words(line)[2] for line in body if line.lower().startswith("x")}
    # drawn, so its wire loads come from the extraction and the schematic holds only kit devices
    assert masters == KIT


def test_nodeset_takes_the_first_point_of_free_nodes():
    data = {
        "time": np.array([0.0, 1e-12]),
        "v(x1.cascode)": np.array([1.63144, 1.7]),
        "v(xprdpre.cas)": np.array([1.724746, 1.0]),
        "v(vcc)": np.array([2.5, 2.5]),
        "v(nbl_dp)": np.array([0.452, 0.452]),
        "v(@q.x1.xqb1.qnpn13g2[vbc])": np.array([0.0, 0.0]),
        "i(vcc)": np.array([-0.05, -0.05]),
    }
    assert nodeset(data, ("nbl_dp",)) == ".nodeset v(x1.cascode)=1.63144 v(xprdpre.cas)=1.72475"
    assert "v(nbl_dp)=0.45200" in nodeset(data)


def test_nodeset_without_nodes_fails():
    with pytest.raises(ValueError):
        nodeset({"time": np.array([0.0]), "v(vcc)": np.array([2.5])})
