import math
import numbers

CODE_LIMIT = 15
SIGN_BIT = 0b10000

# plausible tester readings, differential output in volts
READING_LIMIT_V = 0.2
# 0.3 to 2.0 mV per code at the input, times the stage gain of 4
STEP_MIN_V = 1.2e-3
STEP_MAX_V = 8.0e-3


class TrimError(ValueError):
    pass


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TrimError(f"{name} must be an integer, got {value!r}")
    return int(value)


def encode(code):
    """Trim word trim[4:0] for a code from -15 to +15, sign-magnitude."""
    code = _integer(code, "code")
    if abs(code) > CODE_LIMIT:
        raise TrimError(f"code {code} is outside -{CODE_LIMIT}..+{CODE_LIMIT}")
    return (SIGN_BIT | -code) if code < 0 else code


def decode(word):
    word = _integer(word, "trim word")
    if not 0 <= word <= 0b11111:
        raise TrimError(f"trim word {word} is outside 0..31")
    if word == SIGN_BIT:
        raise TrimError("trim word 10000 (negative zero) is never written, 00000 is off")
    magnitude = word & CODE_LIMIT
    return -magnitude if word & SIGN_BIT else magnitude


def parse_reading(text):
    """One tester reading, the differential output in volts as plain text."""
    if not isinstance(text, str):
        raise TrimError(f"reading must be text, got {type(text).__name__}")
    stripped = text.strip()
    if not stripped:
        raise TrimError("empty reading")
    try:
        value = float(stripped)
    except ValueError:
        raise TrimError(f"garbled reading {text!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"reading {text!r} is not finite")
    return value


def _plausible(reading, name):
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
        raise TrimError(f"{name} must be a number in volts, got {reading!r}")
    reading = float(reading)
    if not math.isfinite(reading):
        raise TrimError(f"{name} is not finite: {reading}")
    if abs(reading) > READING_LIMIT_V:
        raise TrimError(f"{name} = {reading:+.4f} V is beyond the plausible "
                        f"{READING_LIMIT_V} V (open input or stuck output?)")
    return reading


def dac_step(reading_off, reading_probe, probe_code=15):
    """Output change per code in volts, from the shorted-input output at code 0 and at probe_code."""
    reading_off = _plausible(reading_off, "reading at code 0")
    reading_probe = _plausible(reading_probe, f"reading at code {probe_code}")
    probe_code = _integer(probe_code, "probe code")
    if probe_code == 0 or abs(probe_code) > CODE_LIMIT:
        raise TrimError(f"probe code {probe_code} must be nonzero and within +-{CODE_LIMIT}")

    step = (reading_probe - reading_off) / probe_code
    if step <= 0:
        raise TrimError(f"the output moves {step * 1e3:+.3f} mV per code, a positive code must raise it "
                        "(sign bit reversed or DAC dead?)")
    if not STEP_MIN_V <= step <= STEP_MAX_V:
        raise TrimError(f"step {step * 1e3:.3f} mV per code at the output is outside "
                        f"{STEP_MIN_V * 1e3:.1f} to {STEP_MAX_V * 1e3:.1f} mV")
    return step


def pick_code(reading_off, reading_probe, probe_code=15):
    """Best trim code from the shorted-input output at code 0 and at probe_code."""
    step = dac_step(reading_off, reading_probe, probe_code)
    code = math.floor(-reading_off / step + 0.5)
    return max(-CODE_LIMIT, min(CODE_LIMIT, code))


def trim(read_output, probe_code=15):
    """Production trim: read at code 0 and at probe_code, return the chosen code.

    read_output(code) applies the code with the input shorted and returns the
    tester's text reading of the differential output in volts.
    """
    reading_off = parse_reading(read_output(0))
    reading_probe = parse_reading(read_output(probe_code))
    return pick_code(reading_off, reading_probe, probe_code)
