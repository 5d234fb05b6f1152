import numpy as np

from intrel import slicedeck


# idle exit from the wake lead
def test_exit_word_from_the_hold():
    # hold 18 ns: the first wclk rise at 20.5 ns or later is already 20 ns past dp_en,
    # but reset is released at word 1, so idle falls at word 2
    assert slicedeck.idle_exit_word(18.0) == 2
    # hold 12 ns: words start at 14.5, 18.5 and 22.5 ns at the earliest, so word 3
    assert slicedeck.idle_exit_word(12.0) == 3
    # hold 5 ns: 7.5 + 4 (k - 1) >= 20 first at k = 5 (23.5 ns)
    assert slicedeck.idle_exit_word(5.0) == 5
    # exactly on the bound: 13.5 + 2.5 + 4 = 20 ns at word 2
    assert slicedeck.idle_exit_word(13.5) == 2


def test_word_file_holds_zero_until_the_exit(tmp_path):
    setup = slicedeck.Setup(stop_ns=40.0, idle_exit_word=3, done_word=8)
    slicedeck.write_word_files(tmp_path, setup)
    rows = [line.split() for line in (tmp_path / "words.state").read_text().splitlines()]
    bits = [[int(token[0]) for token in row[1:45]] for row in rows]
    for state, row in enumerate(bits):
        word, (reset_n, idle, dp_en, done) = row[:40], row[40:44]
        assert idle == (state < 3)
        assert reset_n == (state >= 1)
        assert dp_en == 1
        assert done == (state >= 8)
        if idle:
            assert not any(word)
    # the first word after the exit is the PRBS7 stream's third word
    assert any(bits[3][:40])


# nodes not yet settled
def test_slow_nodes_by_hand():
    time_s = np.linspace(0.0, 40e-9, 401)
    nodes = {
        # settles with a 2 ns time constant: 0.5 % off at 10.6 ns
        "fast": 1.5 * (1 - np.exp(-time_s / 2e-9)),
        # 5 ns: at 20 ns still 1.5 exp(-4) = 27 mV off, 1.8 %
        "slow": 1.5 * (1 - np.exp(-time_s / 5e-9)),
        # a small node judged against 1 mV: 2 mV off at 20 ns
        "small": np.where(time_s < 30e-9, 0.012, 0.010),
        "xslice.xdrv.xq1.t": np.where(time_s < 30e-9, 1.0, 5.0),
        "xslice.xcal.c": np.where(time_s < 30e-9, 2.0, 0.0),
    }
    late = slicedeck.slow_nodes(time_s, nodes, 20e-9)
    assert [net for net, _, _ in late] == ["slow", "small"]
    net, value, final = late[0]
    assert abs(value - 1.5 * (1 - np.exp(-4))) < 1e-4
    assert abs(final - 1.5 * (1 - np.exp(-8))) < 1e-9


def test_warm_state_holds_thermal_nodes_and_pads_only():
    nodes = {
        "txp": np.array([0.0, 1.9]),
        "txn": np.array([0.0, 1.95]),
        "xslice.xdrv.gm": np.array([0.0, 1.6]),
        "xslice.xdrv.xqcp1.t": np.array([0.0, 7.5]),
        "xslice.xtermp.xr1.dt": np.array([0.0, 0.4]),
    }
    warm = slicedeck.warm_state(nodes, "long")
    assert warm["txp"] == 1.9 and warm["txn"] == 1.95
    assert warm["xslice.xdrv.xqcp1.t"] == 7.5 and warm["xslice.xtermp.xr1.dt"] == 0.4
    assert "xslice.xdrv.gm" not in warm
    assert warm["rxp"] == slicedeck.RECEIVER_BIAS
