import numpy as np
import pytest

from kirb import trim as routine
from kirb.trim import TrimError, dac_step, decode, encode, parse_reading, pick_code, trim

NOMINAL_STEP_V = 3.2e-3
BIT_WEIGHTS = np.array([1, 2, 4, 8])


def linear_dac(step):
    return lambda code: step * code


def binary_dac(step, errors):
    weights = BIT_WEIGHTS * (1 + np.asarray(errors))

    def output(code):
        bits = [(abs(code) >> bit) & 1 for bit in range(4)]
        return float(np.sign(code) * step * np.dot(bits, weights))

    return output


def chip(offset, dac):
    """Shorted-input differential output in volts for each trim code."""
    return lambda code: offset + dac(code)


# trim word

@pytest.mark.parametrize("code, word", [(0, 0b00000), (1, 0b00001), (15, 0b01111),
                                        (-1, 0b10001), (-6, 0b10110), (-15, 0b11111)])
def test_encode_decode_table(code, word):
    assert encode(code) == word
    assert decode(word) == code


def test_every_code_round_trips():
    words = [encode(code) for code in range(-15, 16)]
    assert len(set(words)) == 31
    assert all(decode(word) == code for word, code in zip(words, range(-15, 16)))
    assert encode(np.int64(-3)) == 0b10011


@pytest.mark.parametrize("code", [16, -16, 100, 1.0, 2.5, "3", True, None])
def test_encode_rejects(code):
    with pytest.raises(TrimError):
        encode(code)


@pytest.mark.parametrize("word", [-1, 32, 0b10000, 3.0, "5", False])
def test_decode_rejects(word):
    with pytest.raises(TrimError):
        decode(word)


# tester readings

@pytest.mark.parametrize("text, value", [("1.234e-3", 1.234e-3), (" -0.5e-3\n", -0.5e-3), ("0", 0.0),
                                         ("+2.5E-02", 2.5e-2)])
def test_parse_reading(text, value):
    assert parse_reading(text) == value


@pytest.mark.parametrize("text", ["", "   ", "1.2.3", "1.2mV", "1,2e-3", "--1e-3", "0x1f", "nan",
                                  "inf", "-Infinity", "1e400", None, 1.2e-3, b"1e-3"])
def test_parse_reading_rejects(text):
    with pytest.raises(TrimError):
        parse_reading(text)


# float() reads every one of these as a number
@pytest.mark.parametrize("text", ["1_2e-3", "\u0661\u0662e-4", "\u06f1\u06f2e-4", "\uff11\uff12e-4",
                                  "\u00a01.2e-3", "1.2e-3\u00a0", "\u20031.2e-3", "1.2e-3\x0c"])
def test_parse_reading_refuses_what_float_takes(text):
    assert float(text) != 0
    with pytest.raises(TrimError, match="garbled") as refusal:
        parse_reading(text)
    assert refusal.value.reason == routine.READING


@pytest.mark.parametrize("text", ["", " \t\r\n", "nan", "NaN", "-nan", "inf", "+inf", "Infinity", "1e-3V",
                                  "1.2 mV", "0x1p-10", "1e", "e-3", ".", "+", "1e-3e2", "1 2e-3"])
def test_parse_reading_refuses_garbled_text(text):
    with pytest.raises(TrimError) as refusal:
        parse_reading(text)
    assert refusal.value.reason == routine.READING


@pytest.mark.parametrize("text, value", [("-1.25e-3", -1.25e-3), ("1.", 1.0), (".5e-2", 5e-3), ("-0", 0.0),
                                         ("\t+3.0E+0\r\n", 3.0), ("007e-3", 7e-3)])
def test_parse_reading_takes_plain_decimals(text, value):
    assert parse_reading(text) == value


# step per code

@pytest.mark.parametrize("offset", [0.0, 5.2e-3, -5.2e-3])
@pytest.mark.parametrize("probe_code", [15, -15, 7])
def test_dac_step_from_two_readings(offset, probe_code):
    output = chip(offset, linear_dac(NOMINAL_STEP_V))
    assert dac_step(output(0), output(probe_code), probe_code) == pytest.approx(NOMINAL_STEP_V)


@pytest.mark.parametrize("step_mv", [0.6, 0.8, 1.0])
def test_window_takes_the_specified_step(step_mv):
    step = step_mv * 1e-3 * 4
    output = chip(1.3e-3 * 4, linear_dac(step))
    assert dac_step(output(0), output(15)) == pytest.approx(step)


@pytest.mark.parametrize("offset", [1.3e-3 * 4, -1.3e-3 * 4])
@pytest.mark.parametrize("step_mv", [0.6, 0.6001, 0.601, 0.999, 0.9999, 1.0])
def test_step_just_inside_the_window_is_taken(offset, step_mv):
    output = chip(offset, linear_dac(step_mv * 1e-3 * 4))
    assert dac_step(output(0), output(15)) == pytest.approx(step_mv * 1e-3 * 4)


@pytest.mark.parametrize("offset", [1.3e-3 * 4, -1.3e-3 * 4])
@pytest.mark.parametrize("step_mv", [0.5999, 0.599, 0.59, 1.0001, 1.001, 1.01])
def test_step_just_outside_the_window_is_refused(offset, step_mv):
    output = chip(offset, linear_dac(step_mv * 1e-3 * 4))
    with pytest.raises(TrimError, match="outside 0.6 to 1.0 mV") as refusal:
        dac_step(output(0), output(15))
    assert refusal.value.reason == routine.STEP


# a dead bit 3 reads 7/15 of the step, 0.373 mV a code, and the old window trimmed such a part to
# code -8 with +3.0 mV left
@pytest.mark.parametrize("offset_mv", [3.0, -3.0, 0.2])
def test_dead_bit_three_is_refused(offset_mv):
    dac = binary_dac(NOMINAL_STEP_V, [0, 0, 0, -1])
    output = chip(offset_mv * 1e-3 * 4, dac)
    assert (output(15) - output(0)) / 15 / 4 == pytest.approx(0.373e-3, abs=1e-6)
    with pytest.raises(TrimError, match="0.3733 mV per code at the input is outside") as refusal:
        trim(lambda code: f"{output(code):.6e}")
    assert refusal.value.reason == routine.STEP


def test_dead_bit_two_is_refused():
    output = chip(3.0e-3 * 4, binary_dac(NOMINAL_STEP_V, [0, 0, -1, 0]))
    with pytest.raises(TrimError, match="outside") as refusal:
        trim(lambda code: f"{output(code):.6e}")
    assert refusal.value.reason == routine.STEP


@pytest.mark.parametrize("reading_off, reading_probe, probe_code, message", [
    (5e-3, 5e-3 - 15 * NOMINAL_STEP_V, 15, "positive code"),
    (5e-3, 5e-3 + 15 * NOMINAL_STEP_V, -15, "positive code"),
    (5e-3, 5e-3 + 15 * 1e-3, 15, "outside"),
    (5e-3, 5e-3 + 15 * 8.5e-3, 15, "outside"),
    (0.21, 0.05, 15, "plausible"),
    (5e-3, float("nan"), 15, "finite"),
    (True, 0.05, 15, "number"),
    (5e-3, "0.05", 15, "number"),
    (5e-3, 0.05, 0, "nonzero"),
    (5e-3, 0.05, 15.0, "integer"),
])
def test_dac_step_refuses(reading_off, reading_probe, probe_code, message):
    with pytest.raises(TrimError, match=message):
        dac_step(reading_off, reading_probe, probe_code)


# code choice

@pytest.mark.parametrize("offset_mv, expected", [(1.3, -2), (-1.3, 2), (0.39, 0), (-0.41, 1), (0.41, -1),
                                                 (11.9, -15), (-11.9, 15), (6.2, -8), (-6.2, 8)])
def test_known_offsets_land_on_their_code(offset_mv, expected):
    output = chip(offset_mv * 1e-3 * 4, linear_dac(NOMINAL_STEP_V))
    assert pick_code(output(0), output(15)) == expected


OFFSETS_IN_RANGE = [5e-3 * 4, -5e-3 * 4, 0.0, 0.3e-3 * 4, -0.4e-3 * 4, 11e-3 * 4, -10.5e-3 * 4, 7.7e-3]


@pytest.mark.parametrize("step", [NOMINAL_STEP_V, 0.9 * NOMINAL_STEP_V, 1.1 * NOMINAL_STEP_V])
@pytest.mark.parametrize("offset", OFFSETS_IN_RANGE)
def test_linear_dac_leaves_half_a_step(offset, step):
    output = chip(offset, linear_dac(step))
    code = pick_code(output(0), output(15))
    assert abs(output(code)) <= step / 2 + 1e-12
    if abs(offset) > step / 2:
        assert np.sign(code) == -np.sign(offset)


@pytest.mark.parametrize("offset", OFFSETS_IN_RANGE)
def test_mismatched_bits_leave_half_a_step_plus_nonlinearity(offset):
    rng = np.random.default_rng(5)
    for errors in rng.uniform(-0.1, 0.1, size=(20, 4)):
        dac = binary_dac(NOMINAL_STEP_V, errors)
        step = (dac(15) - dac(0)) / 15
        nonlinearity = max(abs(dac(code) - step * code) for code in range(-15, 16))
        output = chip(offset, dac)
        code = pick_code(output(0), output(15))
        assert abs(output(code)) <= step / 2 + nonlinearity + 1e-12


@pytest.mark.parametrize("offset", [70e-3, -70e-3, 0.15, -0.19])
def test_refuses_beyond_range(offset):
    output = chip(offset, linear_dac(NOMINAL_STEP_V))
    with pytest.raises(TrimError, match="beyond") as refusal:
        pick_code(output(0), output(15))
    assert refusal.value.reason == routine.RANGE


@pytest.mark.parametrize("offset_mv", [30.0, -30.0])
def test_thirty_millivolts_is_refused_not_clamped(offset_mv):
    output = chip(offset_mv * 1e-3 * 4, linear_dac(NOMINAL_STEP_V))
    with pytest.raises(TrimError, match="beyond") as refusal:
        trim(lambda code: f"{output(code):.6e}")
    assert refusal.value.reason == routine.RANGE


# half a step past code 15 either way
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("steps, expected", [(15.4, 15), (15.49, 15), (15.51, None), (16.0, None)])
def test_range_ends_half_a_step_past_the_last_code(sign, steps, expected):
    output = chip(-sign * steps * NOMINAL_STEP_V, linear_dac(NOMINAL_STEP_V))
    if expected is None:
        with pytest.raises(TrimError) as refusal:
            pick_code(output(0), output(15))
        assert refusal.value.reason == routine.RANGE
    else:
        assert pick_code(output(0), output(15)) == sign * expected


def test_probe_at_negative_code():
    output = chip(-9e-3, linear_dac(NOMINAL_STEP_V))
    assert pick_code(output(0), output(-15), probe_code=-15) == 3


def test_rounds_to_nearest():
    output = chip(-4.7e-3, linear_dac(1e-3 * 3))
    assert pick_code(output(0), output(15)) == 2
    output = chip(-4.4e-3, linear_dac(1e-3 * 3))
    assert pick_code(output(0), output(15)) == 1


# production routine

def test_trim_reads_text_from_tester():
    output = chip(-6.1e-3 * 4, linear_dac(NOMINAL_STEP_V))
    readings = []

    def tester(code):
        readings.append(code)
        return f"{output(code):.6e}\n"

    code = trim(tester)
    assert readings == [0, 15]
    assert code == 8
    assert abs(output(code)) <= NOMINAL_STEP_V / 2


@pytest.mark.parametrize("offset_mv, expected", [(4.9, -6), (-4.9, 6), (0.3, 0), (-0.5, 1), (11.7, -15),
                                                 (-11.7, 15)])
def test_trim_both_signs_of_offset(offset_mv, expected):
    output = chip(offset_mv * 1e-3 * 4, linear_dac(NOMINAL_STEP_V))
    code = trim(lambda code: f"{output(code):.9e}\r\n")
    assert code == expected
    assert abs(output(code)) <= NOMINAL_STEP_V / 2


@pytest.mark.parametrize("text", ["", "1.2e-3 V", "ERR", "nan", "1.0e-3\x00", "1_2e-3", "\u0661.\u0662e-3",
                                  "\uff11.\uff12e-3", "inf", "1e-3V", "1.2e-3\u00a0"])
@pytest.mark.parametrize("garbled_code", [0, 15])
def test_trim_rejects_garbled_reading(text, garbled_code):
    with pytest.raises(TrimError) as refusal:
        trim(lambda code: text if code == garbled_code else f"{1.0e-3 + code * NOMINAL_STEP_V:.6e}")
    assert refusal.value.reason == routine.READING


@pytest.mark.parametrize("reading_off, reading_probe, message", [
    (0.25, 0.3, "plausible"),
    (0.01, -0.21, "plausible"),
    (float("nan"), 0.05, "finite"),
    (0.01, float("inf"), "finite"),
    (0.01, 0.01 - 15 * NOMINAL_STEP_V, "positive code"),
    (0.01, 0.01, "positive code"),
    (0.01, 0.01 + 15 * 0.4e-3, "outside"),
    (0.01, 0.01 + 15 * 9e-3, "outside"),
    ("0.01", 0.05, "number"),
])
def test_rejects_implausible_readings(reading_off, reading_probe, message):
    with pytest.raises(TrimError, match=message):
        pick_code(reading_off, reading_probe)


@pytest.mark.parametrize("probe_code", [0, 16, -16, 7.5])
def test_rejects_bad_probe_code(probe_code):
    with pytest.raises(TrimError) as refusal:
        pick_code(0.01, 0.05, probe_code)
    assert refusal.value.reason == routine.ARGUMENT
