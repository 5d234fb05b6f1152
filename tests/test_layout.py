import tomllib

import pytest

from intrel import sim
from tools import merge_fingers, net_caps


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


# two pairs by hand: a is 11 and 13 fF with its coupling on both sides, b is 5 and 4.5 fF
PAIRS = """* two pairs and a net without a partner
.subckt cell a_p a_n b_p b_n lone_p gnd
C0 a_p gnd 10f
C1 a_n gnd 12f
C2 a_p a_n 1f
C3 b_p gnd 5f
C4 b_n gnd 4.5f
C5 lone_p gnd 3f
.ends cell
"""


def test_pair_sides_and_imbalance():
    total, _ = net_caps.capacitances(PAIRS)
    found = {base: (p, n) for base, p, n in net_caps.pairs(total)}
    assert set(found) == {"a", "b"}
    assert found["a"] == (pytest.approx(11e-15), pytest.approx(13e-15))
    difference, percent = net_caps.imbalance(*found["a"])
    assert difference == pytest.approx(-2e-15)
    assert percent == pytest.approx(2 / 11 * 100)
    difference, percent = net_caps.imbalance(*found["b"])
    assert difference == pytest.approx(0.5e-15)
    assert percent == pytest.approx(0.5 / 4.5 * 100)


@pytest.mark.parametrize("text, worst", [
    (PAIRS, "largest imbalance: a, 2.00 fF, 18.2 %"),
    (PAIRS.replace("a_", "z_"), "largest imbalance: z, 2.00 fF, 18.2 %"),
    (PAIRS.replace("4.5f", "2f"), "largest imbalance: b, 3.00 fF, 150.0 %"),
])
def test_the_largest_imbalance_is_named(text, worst):
    total, _ = net_caps.capacitances(text)
    assert worst in net_caps.pair_table(total)


@pytest.mark.parametrize("text", [
    PAIRS.replace("12f", "twelve"),
    PAIRS.replace("C1 a_n gnd 12f", "C1 a_n gnd"),
    ".subckt cell a gnd\nC0 a gnd 1f\n.ends cell\n",
    PAIRS.replace("C4 b_n gnd 4.5f", "C4 b_n gnd 0f"),
])
def test_a_garbled_netlist_is_refused(text):
    with pytest.raises(ValueError):
        total, _ = net_caps.capacitances(text)
        net_caps.pair_table(total)


def test_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["net_caps.py", str(tmp_path / "none.spice")])
    with pytest.raises(SystemExit) as stop:
        net_caps.main()
    assert stop.value.code not in (0, None)
