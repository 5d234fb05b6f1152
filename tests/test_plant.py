import math
import subprocess

import numpy as np
import pytest

from benches.logic import burst_timing, hold_misses, prbs31, stream_errors, traced_words, wake_leads, word_bits
from intrel import plant
from intrel.prbs import prbs7

# 80 ohm falling by 1 ohm a code, against 600 ohm through a replica of ten times: 60 ohm is the target
HAND_TERM = tuple(80.0 - code for code in range(32))
# 40 % rising by 0.5 % a code
HAND_DUTY = tuple(40.0 + 0.5 * code for code in range(64))


def hand_plant(**changes):
    values = dict(term_ohm=HAND_TERM, rref_ohm=600.0, replica_ratio=10.0, duty_pct=HAND_DUTY)
    values.update(changes)
    return plant.Plant(**values)


def test_comparator_sense():
    model = hand_plant()
    assert model.cal_out(19) and not model.cal_out(20)
    assert not model.dcc_out(20) and model.dcc_out(21)


def test_expected_codes_by_hand():
    assert hand_plant().expected_term_code() == 19
    assert hand_plant().expected_dcc_code() == 20


def test_offsets_move_the_codes_their_own_way():
    # +5 % on the reference asks for 63 ohm, so code 16 (64 ohm) is the last above
    assert hand_plant(cal_offset=5.0).expected_term_code() == 16
    assert hand_plant(cal_offset=-5.0).expected_term_code() == 22
    # a detector that trips at 51 % lets the code rise to 22 (51.0 % is not above)
    assert hand_plant(dcc_offset_pct=1.0).expected_dcc_code() == 22
    assert hand_plant(dcc_offset_pct=-1.0).expected_dcc_code() == 18


def test_unreachable_reference():
    assert hand_plant(rref_ohm=5000.0).expected_term_code() is None
    assert hand_plant(rref_ohm=100.0).expected_term_code() is None


def test_sheet_scaling():
    scaled = hand_plant().scaled(285 / 260)
    assert math.isclose(scaled.term_ohm[0], 80.0 * 285 / 260)
    assert scaled.expected_term_code() > hand_plant().expected_term_code()


def test_linear_duty():
    duty = plant.linear_duty(42.0, 0.23)
    assert len(duty) == 64
    assert math.isclose(duty[0], 42.0) and math.isclose(duty[63], 42.0 + 63 * 0.23)


@pytest.mark.parametrize("changes", [
    dict(term_ohm=HAND_TERM[:31]),
    dict(term_ohm=HAND_TERM[::-1]),
    dict(term_ohm=(float("nan"),) + HAND_TERM[1:]),
    dict(duty_pct=HAND_DUTY[::-1]),
    dict(duty_pct=HAND_DUTY + (80.0,)),
    dict(rref_ohm=0.0),
    dict(rref_ohm=float("inf")),
    dict(post_code=16),
])
def test_bad_plant(changes):
    with pytest.raises(plant.PlantError):
        hand_plant(**changes)


def test_table_file(tmp_path):
    path = tmp_path / "plant.mem"
    plant.write_table(hand_plant(), path)
    entries = [line.split("//")[0].strip() for line in path.read_text().splitlines()]
    assert len(entries) == 96
    assert entries[19] == "1" and entries[20] == "0"
    assert entries[32 + 20] == "0" and entries[32 + 21] == "1"


def test_train_lands_on_the_hand_codes():
    codes = plant.train(hand_plant(pre_code=3, post_code=12))
    assert codes["term_code"] == 19
    assert codes["dcc_code"] == 20
    assert (codes["pre_code"], codes["main_code"], codes["post_code"]) == (3, 35, 12)
    assert codes["mode_long"] == 1
    assert codes["status"]["fault"] == 0 and codes["status"]["timed_out"] == 0


def test_train_short_mode():
    codes = plant.train(hand_plant(), mode_long=False)
    assert (codes["mode_long"], codes["pre_code"], codes["main_code"], codes["post_code"]) == (0, 0, 31, 0)


def test_train_reports_an_unreachable_reference():
    codes = plant.train(hand_plant(rref_ohm=5000.0))
    assert codes["status"]["fault"] == 1 and codes["status"]["cal_failed"] == 1
    assert codes["term_code"] == 16


def test_garbled_table_fails(tmp_path):
    image = plant.compile_bench(tmp_path)
    table = tmp_path / "bad.mem"
    table.write_text("1\n" * 20 + "7\n" * 76)
    done = subprocess.run(["vvp", "-n", str(image), f"+table={table}"], capture_output=True, text=True)
    with pytest.raises(RuntimeError):
        plant.parse_output(done.stdout)


def test_missing_table_fails(tmp_path):
    image = plant.compile_bench(tmp_path)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    with pytest.raises(RuntimeError):
        plant.parse_output(done.stdout)


@pytest.mark.parametrize("text", [
    "result state 7\n",
    "result state 7\nresult term_code x\n",
    "event idle one 1000\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(RuntimeError):
        plant.parse_output(text)


def test_prbs31_start_by_hand():
    # from 31 ones, x[n] = x[n-31] ^ x[n-28] gives 28 zeros, 3 ones, 25 zeros, then 6 ones
    expected = [1] * 31 + [0] * 28 + [1] * 3 + [0] * 25 + [1] * 6
    assert np.array_equal(prbs31(len(expected)), expected)


def test_prbs31_recurrence():
    bits = prbs31(2000, seed=0x12345)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])


@pytest.mark.parametrize("count, seed", [(-1, 1), (2.0, 1), (10, 0), (10, 1 << 31), (10, True)])
def test_prbs31_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs31(count, seed=seed)


def test_word_bits_order():
    assert list(word_bits([0b110], width=4)) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        word_bits([])


def test_stream_errors():
    reference = np.tile(prbs7(127), 4)
    stream = reference[50:250].copy()
    assert stream_errors(stream, reference) == 0
    stream[100] ^= 1
    assert stream_errors(stream, reference) == 1
    assert stream_errors(np.zeros(100, dtype=np.uint8), reference) is None
    with pytest.raises(ValueError):
        stream_errors(stream[:10], reference)


def test_wake_leads():
    events = [("dp_en", 1, 10_000), ("idle", 0, 34_000), ("idle", 1, 50_000),
              ("dp_en", 0, 54_000), ("idle", 0, 70_000)]
    assert wake_leads(events) == [24.0, None]
    # the later rise counts, whichever order the events come in
    events = [("dp_en", 1, 100_000), ("dp_en", 0, 40_000), ("dp_en", 1, 10_000), ("idle", 0, 112_000)]
    assert wake_leads(events) == [12.0]


def test_burst_timing():
    events = [("idle", 0, 1_000), ("idle", 1, 109_000), ("idle", 0, 429_000), ("idle", 1, 533_000)]
    assert burst_timing(events, 0, 600_000) == ([108.0, 104.0], [320.0])
    with pytest.raises(ValueError):
        burst_timing(events[:1], 0, 600_000)
    with pytest.raises(ValueError):
        burst_timing([], 0, 600_000)


def prbs_words(start, count):
    """40-bit words of the PRBS7 stream from bit start, bit 0 of each word first"""
    stream = np.tile(prbs7(127), 2 + 40 * count // 127)
    return [int("".join(str(bit) for bit in stream[start + 40 * k:start + 40 * k + 40][::-1]), 2)
            for k in range(count)]


def test_hold_misses_by_hand():
    words = prbs_words(5, 6)
    # two data words, two idle words held at zero, then the stream where it would have been
    samples = [(0, 0, words[0]), (1, 0, words[1]), (2, 1, 0), (3, 1, 0), (4, 0, words[4]), (5, 0, words[5])]
    assert hold_misses(samples, prbs7(127)) == ([], 4, 1)


@pytest.mark.parametrize("change, miss", [
    ((2, 1, 12345), "not zero while idle"),
    ((4, 0, 0), "out of the PRBS"),
    ((4, 0, None), "out of the PRBS"),
])
def test_hold_misses_catch_a_held_stale_or_skipped_word(change, miss):
    words = prbs_words(5, 6)
    samples = [(0, 0, words[0]), (1, 0, words[1]), (2, 1, 0), (3, 1, 0), (4, 0, words[4]), (5, 0, words[5])]
    cycle, idle, word = change
    # None puts the word of the cycle before, as a stale exit would
    samples[cycle] = (cycle, idle, words[cycle - 1] if word is None else word)
    misses, _, _ = hold_misses(samples, prbs7(127))
    assert any(miss in text for text in misses)


def test_hold_misses_without_data():
    misses, words, exits = hold_misses([(0, 1, 0), (1, 1, 0)], prbs7(127))
    assert misses == ["no word with idle low"] and words == 0 and exits == 0


def test_traced_words():
    events = [("trace_idle", 1, 10_000), ("trace_d", 0, 10_000), ("trace_idle", 0, 14_000),
              ("trace_d", 7, 14_000), ("idle", 0, 12_000)]
    assert traced_words(events) == [(0, 1, 0), (1, 0, 7)]
    with pytest.raises(ValueError):
        traced_words(events[:3])
    with pytest.raises(ValueError):
        traced_words([("trace_idle", 1, 10_000), ("trace_d", 0, 10_000),
                      ("trace_idle", 0, 18_000), ("trace_d", 7, 18_000)])


def test_comparator_delays():
    model = hand_plant(cal_settle_ns=210.0, dcc_settle_ns=34.67)
    assert plant.delay_arguments(model) == ["+cal_delay_ps=210000", "+dcc_delay_ps=34670"]
    plant.check_delays(model, {"cal_delay_ps": 210_000, "dcc_delay_ps": 34_670})
    with pytest.raises(RuntimeError):
        plant.check_delays(model, {"cal_delay_ps": 100_300, "dcc_delay_ps": 34_670})
    for changes in (dict(cal_settle_ns=0.0), dict(dcc_settle_ns=-1.0), dict(cal_settle_ns=float("nan"))):
        with pytest.raises(plant.PlantError):
            hand_plant(**changes)
