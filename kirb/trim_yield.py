import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy import stats

from kirb import measure, model, trim

CORNERS = ("tt", "ss", "ff")
SAMPLES = 30
TRIMMED_LIMIT_MV = 0.6
CORNER_LIMIT_MV = 2.5

SIGNED = ("untrimmed_signed_mv", "trimmed_signed_mv", "corner_signed_mv")
ABSOLUTE = ("untrimmed_mv", "trimmed_mv", "corner_mv")
FIGURES = SIGNED + ABSOLUTE + ("code", "dac_step_mv")

INSTANCES = 10000
CONVERSIONS = 64
PROBE_CODE = 15
SEED = 5

# a drift term is kept only at this significance
DRIFT_LEVEL = 0.01

SAMPLE_FOLDER = re.compile(r"(?P<corner>[a-z]+)_sample_(?P<number>\d+)")
FIGURE_LINE = re.compile(r"\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>.*?)\s*")


class TrimYieldError(RuntimeError):
    pass


# sign-off figures

def read_figures(path):
    """Offset figures of one sample from its command.log; other lines are left alone."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise TrimYieldError(f"cannot read {path}: {error.strerror}") from None

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.fullmatch(line)
        if not match or match["name"] not in FIGURES:
            continue
        name = match["name"]
        if name in figures:
            raise TrimYieldError(f"{path}:{number} repeats {name}")
        try:
            value = int(match["value"]) if name == "code" else float(match["value"])
        except ValueError:
            raise TrimYieldError(f"{path}:{number}: {name} is garbled: {match['value']!r}") from None
        if not math.isfinite(value):
            raise TrimYieldError(f"{path}:{number}: {name} is not finite: {match['value']!r}")
        figures[name] = value
    return figures


def check_figures(figures, path):
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TrimYieldError(f"{path} lacks {', '.join(missing)}")
    if abs(figures["code"]) > trim.CODE_LIMIT:
        raise TrimYieldError(f"{path}: code {figures['code']} is outside +-{trim.CODE_LIMIT}")
    if figures["dac_step_mv"] <= 0:
        raise TrimYieldError(f"{path}: dac_step_mv {figures['dac_step_mv']} is not positive")

    # both forms are printed to 6 digits from the same reading
    for signed, absolute in zip(SIGNED, ABSOLUTE):
        if not math.isclose(abs(figures[signed]), figures[absolute], rel_tol=2e-5, abs_tol=1e-9):
            raise TrimYieldError(f"{path}: {signed} = {figures[signed]} disagrees with "
                                 f"{absolute} = {figures[absolute]}")


@dataclass(frozen=True)
class Samples:
    untrimmed: np.ndarray
    trimmed: np.ndarray
    corner: np.ndarray
    code: np.ndarray
    step: np.ndarray

    @property
    def trim_mv(self):
        return self.code * self.step

    @property
    def drift(self):
        return self.corner - self.trimmed


def read_samples(run):
    """Signed offset figures of every corner's mismatch samples in a sign-off run folder."""
    folder = os.path.join(run, "spec", "offset")
    if not os.path.isdir(folder):
        raise TrimYieldError(f"{run} has no offset samples ({folder} is missing)")

    numbers = {corner: set() for corner in CORNERS}
    for name in os.listdir(folder):
        match = SAMPLE_FOLDER.fullmatch(name)
        if match and match["corner"] in numbers:
            numbers[match["corner"]].add(int(match["number"]))
    for corner, found in numbers.items():
        expected = set(range(1, max(found | {SAMPLES}) + 1))
        if found != expected:
            absent = sorted(expected - found)
            shown = ", ".join(str(number) for number in absent[:10]) + (" ..." if len(absent) > 10 else "")
            raise TrimYieldError(f"{folder} lacks {corner} samples {shown} "
                                 f"(found {len(found)}, at least {SAMPLES} are needed)")

    logs = {corner: [os.path.join(folder, f"{corner}_sample_{number}", "command.log")
                     for number in sorted(numbers[corner])] for corner in CORNERS}
    figures = {corner: [read_figures(path) for path in paths] for corner, paths in logs.items()}

    if not any(name in sample for corner in CORNERS for sample in figures[corner] for name in SIGNED):
        raise TrimYieldError(f"{run} has no signed offset figures ({', '.join(SIGNED)}); its offset samples "
                             "were run before benches/offset.py printed them and must be run again")

    samples = {}
    for corner in CORNERS:
        for sample, path in zip(figures[corner], logs[corner]):
            check_figures(sample, path)
        column = {name: np.array([sample[name] for sample in figures[corner]], dtype=float) for name in FIGURES}
        samples[corner] = Samples(untrimmed=column["untrimmed_signed_mv"], trimmed=column["trimmed_signed_mv"],
                                  corner=column["corner_signed_mv"], code=column["code"],
                                  step=column["dac_step_mv"])
    return samples


def read_parameters(run):
    parameters = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "parameters.txt")
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError as error:
            raise TrimYieldError(f"cannot read the {corner} model parameters {path}: {error.strerror}") from None
        try:
            parameters[corner] = model.parse_parameters(text)
        except model.ModelError as error:
            raise TrimYieldError(f"{path}: {error}") from None
    return parameters


# description of the samples

@dataclass(frozen=True)
class Spread:
    untrimmed_mean: float
    untrimmed_std: float
    step_mean: float
    step_std: float


def describe_spread(samples):
    return Spread(untrimmed_mean=float(np.mean(samples.untrimmed)),
                  untrimmed_std=float(np.std(samples.untrimmed, ddof=1)),
                  step_mean=float(np.mean(samples.step)),
                  step_std=float(np.std(samples.step, ddof=1)))


DRIFT_TERMS = ("constant", "untrimmed", "trim")


@dataclass(frozen=True)
class Drift:
    """Offset at the corner's supply and temperature less the one at 27 C and 1.8 V, same code, in mV."""

    constant: float = 0.0
    per_untrimmed: float = 0.0
    per_trim: float = 0.0
    residual: float = 0.0
    terms: tuple = ()

    def predict(self, untrimmed, trim_mv):
        return self.constant + self.per_untrimmed * untrimmed + self.per_trim * trim_mv


def fit_drift(samples):
    """Least-squares drift with only the terms that the samples resolve.

    A shift common to every sample is the constant, a change of the amplifier's own offset scales with the
    untrimmed offset, and a change of the DAC step scales with the trim applied. Terms leave the full fit
    one at a time, the weakest first, while an F-test gives p of at least DRIFT_LEVEL for the removal. The
    trim cancels the offset, so the last two columns are nearly collinear and a forward search could take
    either one first.
    """
    columns = {"constant": np.ones_like(samples.drift), "untrimmed": samples.untrimmed,
               "trim": samples.trim_mv}
    drift = samples.drift
    count = len(drift)

    def fit(terms):
        if not terms:
            return np.zeros(0), float(np.sum(drift ** 2))
        matrix = np.column_stack([columns[term] for term in terms])
        coefficients, *_ = np.linalg.lstsq(matrix, drift, rcond=None)
        return coefficients, float(np.sum((drift - matrix @ coefficients) ** 2))

    chosen = list(DRIFT_TERMS)
    coefficients, residual_sum = fit(chosen)
    while chosen:
        freedom = count - len(chosen)
        weakest = None
        for term in chosen:
            smaller = [name for name in chosen if name != term]
            fitted, remaining = fit(smaller)
            increase = max(remaining - residual_sum, 0.0)
            if increase == 0:
                p = 1.0
            elif residual_sum == 0:
                p = 0.0
            else:
                p = float(stats.f.sf(increase / (residual_sum / freedom), 1, freedom))
            if weakest is None or p > weakest[0]:
                weakest = (p, smaller, fitted, remaining)
        if weakest[0] < DRIFT_LEVEL:
            break
        _, chosen, coefficients, residual_sum = weakest

    values = dict(zip(chosen, coefficients))
    return Drift(constant=float(values.get("constant", 0.0)), per_untrimmed=float(values.get("untrimmed", 0.0)),
                 per_trim=float(values.get("trim", 0.0)),
                 residual=math.sqrt(residual_sum / (count - len(chosen))), terms=tuple(chosen))


# instances on the tester

def instance(parameters, untrimmed_mv, step_mv):
    """A stage whose code-0 shorted-input output over 4 is untrimmed_mv, with its own DAC step."""
    # the corner's pedestal is kept, so the amplifier offset takes the rest
    offset = untrimmed_mv * 1e-3 - parameters.pedestal / model.NOMINAL_GAIN
    return model.Stage(replace(parameters, offset=offset, dac_step=step_mv * 1e-3))


def tester(stage, rng, conversions=CONVERSIONS):
    """Shorted-input reading at a code: the mean of a number of conversions, as text in volts."""
    shorted = np.zeros(conversions)

    def read_output(code):
        return f"{np.mean(stage.convert(shorted, model.READ_AT, rng, code)):.9e}"

    return read_output


def offset_mv(stage, code):
    """Input-referred offset at the end of p2 with the input shorted, without noise."""
    return measure.input_offset_mv(stage.output(0.0, model.READ_AT, code))


@dataclass(frozen=True)
class Outcome:
    instances: int
    refusals: dict
    trimmed: np.ndarray
    corner: np.ndarray

    @property
    def refused(self):
        return sum(self.refusals.values())

    def passing(self):
        trimmed = np.abs(self.trimmed) <= TRIMMED_LIMIT_MV
        corner = np.abs(self.corner) <= CORNER_LIMIT_MV
        return trimmed, corner, trimmed & corner


def run_corner(parameters, spread, drift, instances=INSTANCES, conversions=CONVERSIONS, seed=SEED):
    """Trim instances drawn from the spread and read them at 27 C and, with the drift, at the corner."""
    draws, noise, residuals = (np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(3))
    untrimmed = draws.normal(spread.untrimmed_mean, spread.untrimmed_std, instances)
    steps = draws.normal(spread.step_mean, spread.step_std, instances)
    scatter = residuals.standard_normal(instances)

    trimmed = []
    corner = []
    refusals = dict.fromkeys(trim.REASONS, 0)
    for index in range(instances):
        stage = instance(parameters, untrimmed[index], steps[index])
        try:
            code = trim.trim(tester(stage, noise, conversions), probe_code=PROBE_CODE)
        except trim.TrimError as refusal:
            refusals[refusal.reason] += 1
            continue
        offset = offset_mv(stage, code)
        trimmed.append(offset)
        corner.append(offset + drift.predict(untrimmed[index], code * steps[index])
                      + drift.residual * scatter[index])
    return Outcome(instances=instances, refusals=refusals, trimmed=np.array(trimmed), corner=np.array(corner))


# report

def worst_and_percentile(values):
    if len(values) == 0:
        return math.nan, math.nan
    magnitude = np.abs(values)
    return float(np.max(magnitude)), float(np.percentile(magnitude, 99.9))


def corner_figures(corner, samples, spread, drift, outcome):
    trimmed_pass, corner_pass, both_pass = outcome.passing()

    # worst and percentile of the trimmed instances, a refused one only lowers the yield
    trimmed_worst, trimmed_percentile = worst_and_percentile(outcome.trimmed)
    corner_worst, corner_percentile = worst_and_percentile(outcome.corner)
    # trim error of the samples that the model's linear DAC leaves out
    nonlinearity = np.max(np.abs(samples.trimmed - samples.untrimmed - samples.trim_mv))
    share = 100.0 / outcome.instances
    return [
        (f"{corner}_samples", len(samples.untrimmed)),
        (f"{corner}_untrimmed_mean_mv", spread.untrimmed_mean),
        (f"{corner}_untrimmed_std_mv", spread.untrimmed_std),
        (f"{corner}_dac_step_mean_mv", spread.step_mean),
        (f"{corner}_dac_step_std_mv", spread.step_std),
        (f"{corner}_dac_nonlinearity_mv", float(nonlinearity)),
        (f"{corner}_drift_terms", len(drift.terms)),
        (f"{corner}_drift_constant_mv", drift.constant),
        (f"{corner}_drift_per_untrimmed", drift.per_untrimmed),
        (f"{corner}_drift_per_trim", drift.per_trim),
        (f"{corner}_drift_residual_mv", drift.residual),
        (f"{corner}_instances", outcome.instances),
        (f"{corner}_refused", outcome.refused),
        *((f"{corner}_refused_{reason}", outcome.refusals[reason]) for reason in trim.REASONS),
        (f"{corner}_trimmed_yield_pct", share * int(np.sum(trimmed_pass))),
        (f"{corner}_corner_yield_pct", share * int(np.sum(corner_pass))),
        (f"{corner}_yield_pct", share * int(np.sum(both_pass))),
        (f"{corner}_trimmed_worst_mv", trimmed_worst),
        (f"{corner}_trimmed_p999_mv", trimmed_percentile),
        (f"{corner}_corner_worst_mv", corner_worst),
        (f"{corner}_corner_p999_mv", corner_percentile),
    ]


def trim_yield(run, instances=INSTANCES, conversions=CONVERSIONS, seed=SEED):
    """Yield figures as (name, value) pairs for a sign-off run folder."""
    if instances < 1 or conversions < 1:
        raise TrimYieldError("instances and conversions must be at least 1")
    samples = read_samples(run)
    parameters = read_parameters(run)

    figures = [("instances_per_corner", instances), ("conversions_per_reading", conversions),
               ("probe_code", PROBE_CODE), ("seed", seed)]
    for index, corner in enumerate(CORNERS):
        spread = describe_spread(samples[corner])
        drift = fit_drift(samples[corner])
        outcome = run_corner(parameters[corner], spread, drift, instances, conversions, seed + index)
        figures += corner_figures(corner, samples[corner], spread, drift, outcome)

    values = dict(figures)
    figures.append(("lowest_yield_pct", min(values[f"{corner}_yield_pct"] for corner in CORNERS)))
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset trim yield of model instances drawn from a sign-off run")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/kirb")
    parser.add_argument("--out", default=os.path.join("build", "trim_yield.txt"))
    parser.add_argument("--instances", type=int, default=INSTANCES, help="instances per corner")
    parser.add_argument("--conversions", type=int, default=CONVERSIONS, help="conversions a reading")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    # a failed run must not leave an earlier result standing
    if os.path.exists(args.out):
        os.remove(args.out)
    try:
        figures = trim_yield(args.run, args.instances, args.conversions, args.seed)
    except TrimYieldError as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1

    lines = [f"# read from {os.path.abspath(args.run)}"] + format_figures(figures)
    print("\n".join(lines))
    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
