from types import SimpleNamespace

import pytest

from benches import input_cap, tx_final

CTX = SimpleNamespace(vcc=2.5, vdd=1.2, header="* header", netlist="* netlist")

DRIVE = """* drive end
xprdpre pre_p pre_n dpre_p dpre_n vcc gnd nbl_tap nbh_clk predrv nx=4 units=12
xprdmain main_p main_n dmain_p dmain_n vcc gnd nbl_dp nbh_clk predrv
xprdpost post_p post_n dpost_p dpost_n vcc gnd nbl_tap nbh_clk predrv nx=6
+ units=18
xcw_prep pre_p gnd cparasitic c=10f
"""


def test_slice_parameters_of_each_segment():
    found = tx_final.slice_parameters(DRIVE)
    assert found == {"pre": "nx=4 units=12", "main": "", "post": "nx=6 units=18"}


def test_a_missing_predriver_fails():
    text = DRIVE.replace("xprdmain", "xprdspare")
    with pytest.raises(ValueError, match="main"):
        tx_final.slice_parameters(text)


def test_a_predriver_of_another_master_fails():
    text = DRIVE.replace("nbh_clk predrv nx=6", "nbh_clk predrv_tap nx=6")
    with pytest.raises(ValueError, match="predrv_tap"):
        tx_final.slice_parameters(text)


def test_bench_predrivers_take_the_slice_sizes():
    lines = input_cap.predriver_lines(CTX, DRIVE)
    instances = {line.split()[0]: line for line in lines if line.startswith("xprd")}
    assert instances["xprdpre"].endswith(" predrv nx=4 units=12")
    assert instances["xprdpost"].endswith(" predrv nx=6 units=18")
    assert instances["xprdmain"].endswith(" predrv")


def test_largest_in_both_orders():
    table = {"pre": {"balanced": 30e-15}, "main": {"balanced": 80e-15}, "post": {"balanced": 32e-15}}
    assert input_cap.largest(table, ("pre", "main", "post"), "balanced") == "main"
    assert input_cap.largest(table, ("pre", "post"), "balanced") == "post"
    table["pre"]["balanced"], table["post"]["balanced"] = 32e-15, 30e-15
    assert input_cap.largest(table, ("post", "pre"), "balanced") == "pre"


def test_largest_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        input_cap.largest({"pre": {"balanced": float("nan")}}, ("pre",), "balanced")
    with pytest.raises(KeyError):
        input_cap.largest({"pre": {}}, ("pre",), "balanced")
