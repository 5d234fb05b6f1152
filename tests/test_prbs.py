import numpy as np
import pytest

from intrel.prbs import prbs7, words

# x[n] = x[n-7] xor x[n-6] worked by hand from seven ones
SEED_7F_START = "11111110000001000001100001010001111"


def test_first_bits_of_seed_7f():
    expected = np.array([int(c) for c in SEED_7F_START], dtype=np.uint8)
    bits = prbs7(len(expected))
    assert bits.dtype == np.uint8
    assert np.array_equal(bits, expected)


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64


def test_every_nonzero_state_once_a_period():
    bits = prbs7(127 + 6)
    states = {int("".join(str(b) for b in bits[i:i + 7]), 2) for i in range(127)}
    assert len(states) == 127
    assert 0 not in states


def test_seed_is_sent_first_msb_first():
    bits = prbs7(127, seed=0x01)
    assert "".join(str(b) for b in bits[:7]) == "0000001"
    reference = prbs7(254)
    shifts = [s for s in range(127) if np.array_equal(reference[s:s + 127], bits)]
    assert len(shifts) == 1


def test_counts():
    assert prbs7(0).size == 0
    assert prbs7(1000).size == 1000


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5, None, True])
def test_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [-1, 2.0, None, "8"])
def test_bad_count(count):
    with pytest.raises(ValueError):
        prbs7(count)


def test_words_column_is_bit_index():
    bits = np.zeros(120, dtype=np.uint8)
    bits[41] = 1
    packed = words(bits)
    assert packed.shape == (3, 40)
    assert packed[1, 1] == 1
    assert int(packed.sum()) == 1


def test_words_round_trip():
    bits = prbs7(400)
    packed = words(bits, width=8)
    assert packed.shape == (50, 8)
    assert np.array_equal(packed[3], bits[24:32])
    assert np.array_equal(packed.ravel(), bits)


@pytest.mark.parametrize(
    "bits, width",
    [
        (np.zeros(41), 40),
        (np.zeros(0), 40),
        (None, 40),
        (np.zeros((2, 40)), 40),
        (np.full(40, 2), 40),
        (np.full(40, np.nan), 40),
        (np.zeros(40), 0),
        (np.zeros(40), 4.0),
    ],
)
def test_words_bad_input(bits, width):
    with pytest.raises(ValueError):
        words(bits, width=width)
