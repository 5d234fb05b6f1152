import pytest

from tools import merge_fingers

FINGERS = """X0 a g b gnd sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u
X1 b g a gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u
X2 a h b gnd sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u
"""


def test_a_netlist_without_ends_keeps_its_devices():
    merged = merge_fingers.merge(".subckt cell a b g h gnd\n" + FINGERS)
    devices = [line.split()[0] for line in merged.splitlines() if line.startswith("X")]
    assert devices == ["X0", "X2"]
    assert "m=2" in merged


def test_totals_by_hand():
    found = merge_fingers.totals(FINGERS)
    # net a: X0's drain, X1's source and X2's drain
    assert found[("a", "a")] == pytest.approx((0.76 + 0.76 + 0.5) * 1e-12)
    assert found[("b", "a")] == pytest.approx((1.36 + 0.76 + 0.5) * 1e-12)
    assert found[("a", "p")] == pytest.approx((4.38 + 4.38 + 3) * 1e-6)
    assert found[("sg13_lv_nmos", "g", "w")] == pytest.approx(8e-6)
    assert found[("sg13_lv_nmos", "h", "w")] == pytest.approx(2e-6)


def test_merge_keeps_every_total():
    text = ".subckt cell a b g h gnd\n" + FINGERS + ".ends cell\n"
    before, after = merge_fingers.totals(text), merge_fingers.totals(merge_fingers.merge(text))
    assert before.keys() == after.keys()
    assert all(after[key] == pytest.approx(before[key], rel=1e-6) for key in before)


def test_m_counts_in_the_totals():
    assert merge_fingers.totals("X0 a g b gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=3\n")[("a", "a")] == pytest.approx(3e-12)


def test_a_garbled_junction_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt c a g b\nX0 a g b b sg13_lv_nmos ad=0.7x pd=1u as=1p ps=1u w=1u l=1u\n.ends c\n")
