import math
from dataclasses import replace

import numpy as np
import pytest

from kirb import model, trim, trim_yield
from kirb.trim_yield import TrimYieldError

# close to the tt model of the extracted stage
PARAMETERS = model.Parameters(
    cs=2.0e-12, cf=0.5e-12, cp=0.58e-12, gain_outputs=(-1.0, 0.0, 1.0), gain_db=(111.0, 122.0, 111.0),
    tau_main=7.85e-9, tau_doublet=1.89e-9, doublet_share=0.033, slew_rate=7.3e7, delay=1.05e-9,
    gap_share=-0.05, offset=1e-9, pedestal=4e-9, ktc_noise=80e-6, amplifier_noise=68e-6)
NOISELESS = replace(PARAMETERS, ktc_noise=0.0, amplifier_noise=0.0)


def offset_samples(seed=3, step_mean=0.8, step_std=0.03):
    rng = np.random.default_rng(seed)
    untrimmed = rng.normal(0.15, 2.0, trim_yield.SAMPLES)
    deviation = rng.standard_normal(trim_yield.SAMPLES)
    deviation -= np.mean(deviation)
    steps = step_mean + step_std * deviation / np.std(deviation, ddof=1)
    return untrimmed, steps


def write_run(root, untrimmed, steps, drift=lambda untrimmed, trim_mv: 0.0):
    """A run folder as the offset and model testbenches leave it, with a linear DAC."""
    for corner in trim_yield.CORNERS:
        for number, (offset, step) in enumerate(zip(untrimmed, steps), 1):
            code = trim.pick_code(4e-3 * offset, 4e-3 * (offset + 15 * step))
            trimmed = offset + code * step
            shifted = trimmed if corner == "tt" else trimmed + drift(offset, code * step)
            folder = root / "spec" / "offset" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(
                f"untrimmed_mv = {abs(offset):.6g}\ntrimmed_mv = {abs(trimmed):.6g}\n"
                f"corner_mv = {abs(shifted):.6g}\nuntrimmed_signed_mv = {offset:.6g}\n"
                f"trimmed_signed_mv = {trimmed:.6g}\ncorner_signed_mv = {shifted:.6g}\ncode = {code}\n"
                f"dac_step_mv = {step:.6g}\ndac_span_mv = {15 * step:.6g}\nsettle_check_uv = 0.1\n")
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "parameters.txt").write_text(model.format_parameters(PARAMETERS))
    return root


@pytest.fixture
def run(tmp_path):
    return write_run(tmp_path / "run", *offset_samples(), drift=lambda untrimmed, trim_mv: 0.05 + 0.1 * untrimmed)


def set_figure(run, sample, name, value):
    """Replace a figure's value text in one sample's log, or remove its line for None."""
    path = run / "spec" / "offset" / sample / "command.log"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{name} = "))
    if value is None:
        del lines[index]
    else:
        lines[index] = f"{name} = {value}"
    path.write_text("\n".join(lines) + "\n")


# tester and trim

@pytest.mark.parametrize("offset_mv, step_mv, expected", [(1.3, 0.8, -2), (-1.3, 0.8, 2), (5.0, 0.8, -6),
                                                          (-5.0, 0.8, 6), (0.1, 0.8, 0), (-0.5, 0.8, 1),
                                                          (-11.0, 0.8, 14), (3.3, 0.65, -5), (-3.3, 0.95, 3)])
def test_known_offsets_land_on_their_code(offset_mv, step_mv, expected):
    stage = trim_yield.instance(PARAMETERS, offset_mv, step_mv)
    assert trim_yield.offset_mv(stage, 0) == pytest.approx(offset_mv, rel=1e-4)
    code = trim.trim(trim_yield.tester(stage, np.random.default_rng(11)), probe_code=trim_yield.PROBE_CODE)
    assert code == expected


def test_tester_reading_is_the_mean_of_noisy_conversions():
    stage = trim_yield.instance(PARAMETERS, 1.0, 0.8)
    reading = trim_yield.tester(stage, np.random.default_rng(2), conversions=64)
    values = np.array([float(reading(0)) for _ in range(200)])
    expected_sigma = model.NOMINAL_GAIN * stage.noise() / 8
    assert np.mean(values) == pytest.approx(4e-3, abs=4 * expected_sigma / math.sqrt(200))
    assert np.std(values) == pytest.approx(expected_sigma, rel=0.15)


@pytest.mark.parametrize("step_mv", [0.6, 0.8, 1.0])
@pytest.mark.parametrize("offset_mv", [-9.0, -4.1, -0.39, 0.0, 0.41, 2.2, 7.7])
def test_noiseless_linear_dac_leaves_half_a_step(offset_mv, step_mv):
    stage = trim_yield.instance(NOISELESS, offset_mv, step_mv)
    code = trim.trim(trim_yield.tester(stage, np.random.default_rng(1), conversions=4))
    assert abs(trim_yield.offset_mv(stage, code)) <= step_mv / 2 + 1e-6


# description of the samples

def test_spread_of_the_samples(run):
    samples = trim_yield.read_samples(run)
    untrimmed, steps = offset_samples()
    spread = trim_yield.describe_spread(samples["ss"])
    assert spread.untrimmed_mean == pytest.approx(np.mean(untrimmed), abs=1e-5)
    assert spread.untrimmed_std == pytest.approx(np.std(untrimmed, ddof=1), abs=1e-5)
    assert spread.step_mean == pytest.approx(0.8, abs=1e-6)
    assert spread.step_std == pytest.approx(0.03, abs=1e-6)


def test_drift_fit_finds_the_known_terms(tmp_path):
    scatter = iter(np.random.default_rng(8).normal(0, 0.02, trim_yield.SAMPLES * 2))
    folder = write_run(tmp_path / "run", *offset_samples(),
                       drift=lambda untrimmed, trim_mv: 0.1 + 0.15 * untrimmed + next(scatter))
    samples = trim_yield.read_samples(folder)

    drift = trim_yield.fit_drift(samples["ss"])
    assert set(drift.terms) == {"constant", "untrimmed"}
    assert drift.constant == pytest.approx(0.1, abs=0.02)
    assert drift.per_untrimmed == pytest.approx(0.15, abs=0.01)
    assert drift.per_trim == 0.0
    assert drift.residual == pytest.approx(0.02, abs=0.008)

    assert trim_yield.fit_drift(samples["tt"]) == trim_yield.Drift()


def test_drift_without_structure_keeps_no_term(tmp_path):
    scatter = iter(np.random.default_rng(4).normal(0, 0.05, trim_yield.SAMPLES * 2))
    folder = write_run(tmp_path / "run", *offset_samples(), drift=lambda untrimmed, trim_mv: next(scatter))
    drift = trim_yield.fit_drift(trim_yield.read_samples(folder)["ss"])
    assert drift.terms == ()
    assert drift.residual == pytest.approx(0.05, abs=0.02)


# yield

def tt_outcome(folder, instances=300):
    samples = trim_yield.read_samples(folder)["tt"]
    return trim_yield.run_corner(PARAMETERS, trim_yield.describe_spread(samples), trim_yield.Drift(),
                                 instances=instances, conversions=16)


def yield_share(outcome):
    return np.sum(outcome.passing()[0]) / outcome.instances


# steps near the top of the window, where the wider spread draws steps that the routine refuses
def test_twice_the_step_spread_lowers_the_yield(tmp_path):
    untrimmed, steps = offset_samples(step_mean=0.9, step_std=0.03)
    narrow = tt_outcome(write_run(tmp_path / "narrow", untrimmed, steps))
    untrimmed, steps = offset_samples(step_mean=0.9, step_std=0.06)
    wide = tt_outcome(write_run(tmp_path / "wide", untrimmed, steps))
    assert yield_share(narrow) > 0.98
    assert yield_share(wide) < yield_share(narrow) - 0.02
    assert wide.refused == wide.refusals[trim.STEP] > narrow.refused
    assert len(wide.trimmed) + wide.refused == wide.instances
    assert np.all(np.abs(wide.trimmed) <= trim_yield.TRIMMED_LIMIT_MV)


def test_nominal_samples_yield_fully(run, tmp_path):
    out = tmp_path / "yield.txt"
    assert trim_yield.main([str(run), "--out", str(out), "--instances", "40", "--conversions", "8"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f"# read from {run}"
    figures = dict(line.split(" = ") for line in lines[1:])
    assert all(math.isfinite(float(value)) for value in figures.values())
    for corner in trim_yield.CORNERS:
        assert figures[f"{corner}_instances"] == "40"
        assert figures[f"{corner}_refused"] == "0"
        assert all(figures[f"{corner}_refused_{reason}"] == "0" for reason in trim.REASONS)
        assert float(figures[f"{corner}_yield_pct"]) == 100
        assert float(figures[f"{corner}_trimmed_worst_mv"]) <= 0.5
    assert float(figures["ss_drift_per_untrimmed"]) == pytest.approx(0.1, abs=1e-3)
    assert float(figures["tt_drift_residual_mv"]) == 0


def test_refusal_is_a_failure(run):
    samples = trim_yield.read_samples(run)["tt"]
    # steps near the top of the window of 1.0 mV a code
    spread = trim_yield.Spread(untrimmed_mean=0.1, untrimmed_std=2.0, step_mean=0.95, step_std=0.05)
    outcome = trim_yield.run_corner(PARAMETERS, spread, trim_yield.Drift(), instances=100, conversions=8)
    assert 0 < outcome.refused < 100
    assert len(outcome.trimmed) == 100 - outcome.refused
    figures = dict(trim_yield.corner_figures("tt", samples, spread, trim_yield.Drift(), outcome))
    assert figures["tt_refused"] == outcome.refused
    assert figures["tt_refused_step"] == outcome.refused
    assert figures["tt_refused_range"] == figures["tt_refused_reading"] == figures["tt_refused_argument"] == 0
    assert figures["tt_yield_pct"] <= 100 - outcome.refused


# a 5 mV sigma draws offsets past code 15, and a 60 mV mean puts the output past the 0.2 V reading limit
@pytest.mark.parametrize("untrimmed_mean, step_mean, reason", [(0.0, 0.8, trim.RANGE), (12.0, 0.8, trim.RANGE),
                                                                (60.0, 0.8, trim.READING),
                                                                (-60.0, 0.8, trim.READING),
                                                                (0.0, 0.5, trim.STEP), (0.0, 1.1, trim.STEP)])
def test_refusals_are_counted_by_reason(untrimmed_mean, step_mean, reason):
    spread = trim_yield.Spread(untrimmed_mean=untrimmed_mean, untrimmed_std=5.0, step_mean=step_mean,
                               step_std=0.01)
    outcome = trim_yield.run_corner(PARAMETERS, spread, trim_yield.Drift(), instances=200, conversions=8)
    assert outcome.refusals[reason] > 0
    assert sum(outcome.refusals.values()) == outcome.refused == 200 - len(outcome.trimmed)
    assert set(outcome.refusals) == set(trim.REASONS)
    assert outcome.refusals[trim.ARGUMENT] == 0
    if abs(untrimmed_mean) < 50:
        assert outcome.refusals[trim.READING] == 0


def test_refusals_by_reason_are_printed(tmp_path, capsys):
    # sample offsets inside the range, whose spread draws instances beyond it
    untrimmed = np.linspace(-11.5, 11.5, trim_yield.SAMPLES)
    steps = offset_samples()[1]
    run = write_run(tmp_path / "run", untrimmed, steps)
    out = tmp_path / "yield.txt"
    assert trim_yield.main([str(run), "--out", str(out), "--instances", "200", "--conversions", "8"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == out.read_text().splitlines()
    figures = dict(line.split(" = ") for line in printed[1:])
    for corner in trim_yield.CORNERS:
        counts = {reason: int(figures[f"{corner}_refused_{reason}"]) for reason in trim.REASONS}
        assert counts[trim.RANGE] > 0
        assert counts[trim.STEP] == counts[trim.READING] == counts[trim.ARGUMENT] == 0
        assert int(figures[f"{corner}_refused"]) == sum(counts.values())
        assert float(figures[f"{corner}_yield_pct"]) <= 100 - 100 * counts[trim.RANGE] / 200


# run folders that cannot be read

def test_missing_sample_fails(run):
    log = run / "spec" / "offset" / "ss_sample_17" / "command.log"
    log.unlink()
    log.parent.rmdir()
    with pytest.raises(TrimYieldError, match="lacks ss samples 17"):
        trim_yield.read_samples(run)


def test_fewer_than_thirty_samples_fail(tmp_path):
    untrimmed, steps = offset_samples()
    folder = write_run(tmp_path / "run", untrimmed[:29], steps[:29])
    with pytest.raises(TrimYieldError, match="at least 30"):
        trim_yield.read_samples(folder)


def test_missing_log_fails(run):
    (run / "spec" / "offset" / "ff_sample_3" / "command.log").unlink()
    with pytest.raises(TrimYieldError, match="ff_sample_3"):
        trim_yield.read_samples(run)


@pytest.mark.parametrize("name, value, message", [
    ("code", "x", "garbled"),
    ("code", "-2.0", "garbled"),
    ("trimmed_signed_mv", "0.1.2", "garbled"),
    ("trimmed_signed_mv", "0.12 mV", "garbled"),
    ("corner_signed_mv", "", "garbled"),
    ("corner_signed_mv", "nan", "finite"),
    ("code", "16", "outside"),
    ("dac_step_mv", "-0.8", "positive"),
    ("untrimmed_signed_mv", "9e-3", "disagrees"),
    ("corner_signed_mv", None, "lacks corner_signed_mv"),
    ("dac_step_mv", None, "lacks dac_step_mv"),
])
def test_garbled_or_missing_figure_fails(run, name, value, message):
    set_figure(run, "tt_sample_5", name, value)
    with pytest.raises(TrimYieldError, match=message):
        trim_yield.read_samples(run)


def test_repeated_figure_fails(run):
    path = run / "spec" / "offset" / "ss_sample_9" / "command.log"
    path.write_text(path.read_text() + "code = 3\n")
    with pytest.raises(TrimYieldError, match="repeats code"):
        trim_yield.read_samples(run)


def test_run_without_signed_figures_fails(run):
    for log in (run / "spec" / "offset").glob("*/command.log"):
        log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "_signed_" not in line))
    with pytest.raises(TrimYieldError, match="no signed offset figures"):
        trim_yield.read_samples(run)


def test_missing_parameters_fail(run):
    (run / "spec" / "model" / "ff" / "parameters.txt").unlink()
    with pytest.raises(TrimYieldError, match="ff model parameters"):
        trim_yield.read_parameters(run)


def test_garbled_parameters_fail(run):
    path = run / "spec" / "model" / "ss" / "parameters.txt"
    path.write_text(path.read_text().replace("gap_share = ", "gap_share = x"))
    with pytest.raises(TrimYieldError, match="gap_share"):
        trim_yield.read_parameters(run)


def test_failed_run_leaves_no_result(run, tmp_path, capsys):
    out = tmp_path / "yield.txt"
    out.write_text("tt_yield_pct = 100\n")
    (run / "spec" / "model" / "tt" / "parameters.txt").unlink()
    assert trim_yield.main([str(run), "--out", str(out), "--instances", "10"]) == 1
    assert not out.exists()
    assert "tt model parameters" in capsys.readouterr().err
