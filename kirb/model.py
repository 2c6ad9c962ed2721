import math
import numbers
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq

FULL_SCALE = 1.4
NOMINAL_GAIN = 4.0
PERIOD = 200e-9

# the end of p2, where the ADC samples, after the clk2 edge (195 ns less 100.5 ns)
READ_AT = 94.5e-9


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters. Offsets are referred to the stage input (output over 4), as the offset rows are."""

    cs: float               # sampling capacitance per side, F
    cf: float               # feedback capacitance per side, F
    cp: float               # rest of the top plate per side, F
    gain_outputs: tuple     # differential outputs of the gain points, V
    gain_db: tuple          # amplifier dc gain at those outputs, dB
    tau_main: float         # main loop, s
    tau_doublet: float      # boost doublet, s
    doublet_share: float    # share of the step that settles with the doublet
    slew_rate: float        # differential output, V/s
    delay: float            # clock edge to the start of charge transfer, s
    gap_share: float        # output reached in the non-overlap gap, as a share of the coming output
    offset: float           # amplifier offset, V at the stage input
    pedestal: float         # charge injection, V at the output
    ktc_noise: float        # V rms at the stage input
    amplifier_noise: float  # V rms at the stage input
    dac_step: float = 0.0   # V per trim code at the stage input

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name.startswith("gain_"):
                if not isinstance(value, tuple) or len(value) < 1:
                    raise ModelError(f"{field.name} must be a non-empty tuple, got {value!r}")
                for item in value:
                    _number(item, field.name, allow_inf=field.name == "gain_db")
            else:
                _number(value, field.name)
        if len(self.gain_outputs) != len(self.gain_db):
            raise ModelError(f"{len(self.gain_outputs)} gain outputs for {len(self.gain_db)} gains")
        if any(b <= a for a, b in zip(self.gain_outputs, self.gain_outputs[1:])):
            raise ModelError(f"gain outputs must rise: {self.gain_outputs}")
        for name in ("cs", "cf", "tau_main", "tau_doublet", "slew_rate"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("cp", "delay", "ktc_noise", "amplifier_noise"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name)}")
        if min(self.gain_db) <= 0:
            raise ModelError(f"the amplifier must have gain, got {min(self.gain_db)} dB")
        for name in ("doublet_share", "gap_share"):
            if not -1 < getattr(self, name) < 1:
                raise ModelError(f"{name} must be within (-1, 1), got {getattr(self, name)}")


def _number(value, name, allow_inf=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a number, got {value!r}")
    if math.isnan(value) or (math.isinf(value) and not (allow_inf and value > 0)):
        raise ModelError(f"{name} is not finite: {value}")
    return float(value)


def parse_parameters(text):
    """Parameters from 'name = value' lines; a missing, repeated or garbled line fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ModelError(f"line {number} is not 'name = value': {line!r}")
        if name in values:
            raise ModelError(f"line {number} repeats {name}")
        try:
            numbers_ = [float(item) for item in value.replace(",", " ").split()]
        except ValueError:
            raise ModelError(f"line {number}: {name} is garbled: {value.strip()!r}") from None
        if not numbers_:
            raise ModelError(f"line {number}: {name} has no value")
        values[name] = numbers_

    known = {field.name for field in fields(Parameters)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    missing = sorted(field.name for field in fields(Parameters)
                     if field.name not in values and field.name != "dac_step")
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    arguments = {}
    for name, items in values.items():
        if name.startswith("gain_"):
            arguments[name] = tuple(items)
        elif len(items) != 1:
            raise ModelError(f"{name} takes one value, got {len(items)}")
        else:
            arguments[name] = items[0]
    return Parameters(**arguments)


def format_parameters(parameters):
    lines = []
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if isinstance(value, tuple):
            lines.append(f"{field.name} = {' '.join(f'{item:.9g}' for item in value)}")
        else:
            lines.append(f"{field.name} = {value:.9g}")
    return "\n".join(lines) + "\n"


class Stage:
    """One conversion: charge transfer onto cf, finite gain, slewing, the main loop and the doublet."""

    def __init__(self, parameters):
        if not isinstance(parameters, Parameters):
            raise ModelError(f"a Stage needs Parameters, got {type(parameters).__name__}")
        p = self.parameters = parameters
        self.ideal_gain = p.cs / p.cf
        self.beta = p.cf / (p.cs + p.cf + p.cp)
        self._outputs = np.array(p.gain_outputs, dtype=float)
        self._inverse_gain = 10.0 ** (-np.array(p.gain_db, dtype=float) / 20)
        self._settled = {}

    # statics

    def amplifier_input(self, vout):
        """Differential input that holds the amplifier at vout: the integral of 1/A from 0 to vout."""
        if not np.any(self._inverse_gain):
            return 0.0
        outputs, inverse = self._outputs, self._inverse_gain
        if len(outputs) == 1:
            return vout * inverse[0]
        # 1/A follows the gain points and is held beyond the outer ones
        grid = np.union1d(outputs, [0.0, vout])
        grid = grid[(grid >= min(0.0, vout)) & (grid <= max(0.0, vout))]
        integral = np.trapezoid(np.interp(grid, outputs, inverse), grid)
        return integral if vout >= 0 else -integral

    def settled_output(self, vin, code=0):
        """Charge on the top plates after p2: cs vin = cf vout + (cs + cf + cp) vx, vx the amplifier's input."""
        key = (float(vin), int(code))
        if key not in self._settled:
            self._settled[key] = self._balance(*key)
        return self._settled[key]

    def _balance(self, vin, code):
        p = self.parameters
        ideal = self.ideal_gain * vin

        def balance(vout):
            return vout + self.amplifier_input(vout) / self.beta - ideal

        span = abs(ideal) + 1.0
        linear = brentq(balance, -span, span, xtol=1e-15, rtol=1e-15, maxiter=200)
        return linear + NOMINAL_GAIN * (p.offset + code * p.dac_step) + p.pedestal

    # dynamics

    def output(self, vin, time, code=0):
        """Differential output at time after the p2 clock edge.

        The outputs leave reset at 0 V, and the amplifier, open while both phases are low, moves them by
        gap_share of the coming output before p2 closes.
        """
        p = self.parameters
        target = self.settled_output(vin, code)
        start = p.gap_share * target
        elapsed = time - p.delay
        if elapsed <= 0:
            return start
        step = target - start
        sign = math.copysign(1.0, step)

        # the doublet's share settles on its own, the rest slews until the loop is linear
        main = (1 - p.doublet_share) * abs(step)
        linear = p.slew_rate * p.tau_main
        if main > linear:
            slewing = (main - linear) / p.slew_rate
            if elapsed < slewing:
                main_error = main - p.slew_rate * elapsed
            else:
                main_error = linear * math.exp(-(elapsed - slewing) / p.tau_main)
        else:
            main_error = main * math.exp(-elapsed / p.tau_main)
        doublet_error = p.doublet_share * abs(step) * math.exp(-elapsed / p.tau_doublet)
        return target - sign * (main_error + doublet_error)

    def noise(self):
        """Input-referred rms of one conversion: kT/C and the amplifier's .noise estimate, white across samples."""
        return math.hypot(self.parameters.ktc_noise, self.parameters.amplifier_noise)

    def convert(self, vin, time, rng=None, code=0):
        """Sampled outputs of a sequence of inputs, each conversion from reset, with noise if rng is given."""
        vin = np.asarray(vin, dtype=float)
        out = np.array([self.output(v, time, code) for v in vin.ravel()]).reshape(vin.shape)
        if rng is not None:
            out = out + NOMINAL_GAIN * self.noise() * rng.standard_normal(vin.shape)
        return out

    def error_pct(self, vin, time):
        """Settled error at time against the ideal 4 x vin, in % of full scale, no noise."""
        return 100 * (self.output(vin, time) - NOMINAL_GAIN * vin) / FULL_SCALE


# spectrum

def sine_input(samples=4096, cycles=1031, level_dbfs=-1.0, phase=0.3):
    """A coherent sine at the stage input whose ideal output is level_dbfs of full scale."""
    if math.gcd(samples, cycles) != 1 or not 0 < cycles < samples // 2:
        raise ModelError(f"{cycles} cycles in {samples} samples is not coherent with one sample a point")
    amplitude = 10 ** (level_dbfs / 20) * FULL_SCALE / 2 / NOMINAL_GAIN
    k = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * k / samples + phase)


def spectrum(out):
    """One-sided power of each bin in dB relative to a full-scale sine, rectangular window."""
    out = np.asarray(out, dtype=float)
    if out.ndim != 1 or len(out) < 16 or not np.all(np.isfinite(out)):
        raise ModelError("a spectrum needs a finite record of at least 16 samples")
    n = len(out)
    bins = np.abs(np.fft.rfft(out)) ** 2 / n ** 2
    bins[1:] *= 2
    full_scale_power = (FULL_SCALE / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(bins / full_scale_power, 1e-30))


def sndr_db(out, cycles):
    """Signal over everything else but dc, from a coherent record."""
    out = np.asarray(out, dtype=float)
    power = np.abs(np.fft.rfft(out - np.mean(out))) ** 2
    if not 0 < cycles < len(power) - 1:
        raise ModelError(f"bin {cycles} is outside the spectrum")
    # every bin but dc and, for an even record, the last stands for two
    if len(out) % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)
