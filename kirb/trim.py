import math
import numbers
import re

CODE_LIMIT = 15
SIGN_BIT = 0b10000

STAGE_GAIN = 4

# plausible tester readings, differential output in volts
READING_LIMIT_V = 0.2

# specified step a code at the input
STEP_MIN_INPUT_V = 0.6e-3
STEP_MAX_INPUT_V = 1.0e-3

# the step is judged to 0.1 uV a code at the input, so a step read on a bound is not refused for
# the last digit of a reading
STEP_RESOLUTION_V = 1e-7

# float() also takes underscores, Unicode digits and words such as nan, so readings are matched first
DECIMAL = re.compile(r"[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
BLANKS = " \t\r\n"

# refusal reasons
READING = "reading"
STEP = "step"
RANGE = "range"
ARGUMENT = "argument"
REASONS = (READING, STEP, RANGE, ARGUMENT)


class TrimError(ValueError):
    """A part or reading that the routine refuses, with its reason (READING, STEP, RANGE or ARGUMENT)."""

    def __init__(self, message, reason=ARGUMENT):
        super().__init__(message)
        self.reason = reason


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
    """One tester reading, the differential output in volts as an ASCII decimal number such as -1.25e-3.

    Spaces, tabs and line ends around the number are dropped. A unit, an underscore, a non-ASCII digit
    or a non-breaking space refuses the reading.
    """
    if not isinstance(text, str):
        raise TrimError(f"reading must be text, got {type(text).__name__}", READING)
    stripped = text.strip(BLANKS)
    if not stripped:
        raise TrimError("empty reading", READING)
    if not DECIMAL.fullmatch(stripped):
        raise TrimError(f"garbled reading {text!r}", READING)
    value = float(stripped)
    if not math.isfinite(value):
        raise TrimError(f"reading {text!r} is not finite", READING)
    return value


def _plausible(reading, name):
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
        raise TrimError(f"{name} must be a number in volts, got {reading!r}", READING)
    reading = float(reading)
    if not math.isfinite(reading):
        raise TrimError(f"{name} is not finite: {reading}", READING)
    if abs(reading) > READING_LIMIT_V:
        raise TrimError(f"{name} = {reading:+.4f} V is beyond the plausible "
                        f"{READING_LIMIT_V} V (open input or stuck output?)", READING)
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
                        "(sign bit reversed or DAC dead?)", STEP)
    if not _resolved(STEP_MIN_INPUT_V) <= _resolved(step / STAGE_GAIN) <= _resolved(STEP_MAX_INPUT_V):
        raise TrimError(f"step {step / STAGE_GAIN * 1e3:.4f} mV per code at the input is outside "
                        f"{STEP_MIN_INPUT_V * 1e3:.1f} to {STEP_MAX_INPUT_V * 1e3:.1f} mV "
                        f"({step * 1e3:.4f} mV at the output)", STEP)
    return step


def _resolved(step):
    return round(step / STEP_RESOLUTION_V)


def pick_code(reading_off, reading_probe, probe_code=15):
    """Best trim code from the shorted-input output at code 0 and at probe_code.

    A part whose nearest code lies beyond +-CODE_LIMIT is refused, because the end code would leave
    more than half a step.
    """
    step = dac_step(reading_off, reading_probe, probe_code)
    code = math.floor(-reading_off / step + 0.5)
    if abs(code) > CODE_LIMIT:
        raise TrimError(f"offset of {reading_off / STAGE_GAIN * 1e3:+.2f} mV at the input needs code {code:+d}, "
                        f"beyond +-{CODE_LIMIT}", RANGE)
    return code


def trim(read_output, probe_code=15):
    """Production trim: read at code 0 and at probe_code, return the chosen code.

    read_output(code) applies the code with the input shorted and returns the
    tester's text reading of the differential output in volts.
    """
    reading_off = parse_reading(read_output(0))
    reading_probe = parse_reading(read_output(probe_code))
    return pick_code(reading_off, reading_probe, probe_code)
