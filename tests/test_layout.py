import tomllib

import pytest

from intrel import sim
from tools import merge_fingers


def load(name):
    with open(sim.ROOT / "signoff" / name, "rb") as handle:
        return tomllib.load(handle)


def test_drawn_block_runs_at_the_locked_corners():
    assert load("tx_final.toml")["corner"] == load("intrel.limits.toml")["corner"]


def test_drawn_cells_name_their_netlist():
    drawn = sim.drawn_cells()
    assert drawn == {"tx_final": sim.ROOT / "build" / "extracted" / "tx_final.merged.spice"}


NETLIST = """* two fingers of one device, written either way round, and a third on another gate
.subckt cell a b g h gnd
X0 a g b gnd sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1 b g a gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 a h b gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
Xq a g b gnd npn13g2 nx=2
C0 a b 1.5f
.ends cell
"""


def test_fingers_merge_into_one_device():
    merged = merge_fingers.merge(NETLIST)
    devices = [line.split() for line in merged.splitlines() if line.startswith("X")]
    assert [d[0] for d in devices] == ["Xq", "X0", "X2"]
    first = next(d for d in devices if d[0] == "X0")
    params = dict(word.split("=") for word in first[6:])
    assert params["m"] == "2"
    # X1 is written b-first, so its as belongs to X0's drain a: (0.76 + 0.76) / 2 and (1.36 + 0.76) / 2
    assert merge_fingers.number(params["ad"]) == pytest.approx(0.76e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(1.06e-12)
    assert merge_fingers.number(params["ps"]) == pytest.approx(6.53e-6)
    assert "C0 a b 1.5f" in merged


def test_a_device_with_m_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt c a b\nX0 a b a a sg13_lv_nmos w=1u l=1u m=2\n.ends c\n")
