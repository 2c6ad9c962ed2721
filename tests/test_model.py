import dataclasses
import math

import numpy as np
import pytest

from kirb import model

IDEAL = dict(cs=2e-12, cf=0.5e-12, cp=0.6e-12, gain_outputs=(0.0,), gain_db=(math.inf,),
             tau_main=8e-9, tau_doublet=2e-9, doublet_share=0.0, slew_rate=1e12, delay=0.0, gap_share=0.0,
             offset=0.0, pedestal=0.0, ktc_noise=0.0, amplifier_noise=0.0)
SETTLED = 2e-6


def stage(**changes):
    return model.Stage(model.Parameters(**{**IDEAL, **changes}))


def gain_error(stage, vin=0.2):
    return model.NOMINAL_GAIN * vin - stage.settled_output(vin)


# statics

@pytest.mark.parametrize("vin", [0.25, -0.175, 1e-4])
def test_infinite_gain_gives_four_times_the_input(vin):
    assert stage().output(vin, SETTLED) == pytest.approx(4 * vin, rel=1e-12, abs=1e-15)


def test_halving_the_gain_doubles_the_gain_error():
    full = gain_error(stage(gain_db=(100.0,)))
    half = gain_error(stage(gain_db=(100.0 - 20 * math.log10(2),)))
    assert full > 0
    assert half / full == pytest.approx(2.0, rel=1e-3)


def test_gain_error_follows_beta():
    a = 10 ** (80 / 20)
    p = stage(gain_db=(80.0,))
    expected = 4 * 0.2 / (1 + 1 / (a * p.beta))
    assert p.settled_output(0.2) == pytest.approx(expected, rel=1e-9)
    assert p.beta == pytest.approx(0.5 / 3.1)


def test_gain_falling_at_large_output_bends_the_transfer():
    flat = stage(gain_db=(80.0,))
    bent = stage(gain_outputs=(-1.0, 0.0, 1.0), gain_db=(60.0, 80.0, 60.0))
    assert gain_error(bent, 0.001) == pytest.approx(gain_error(flat, 0.001), rel=0.05)
    assert gain_error(bent, 0.25) > 3 * gain_error(flat, 0.25)
    assert gain_error(bent, -0.25) == pytest.approx(-gain_error(bent, 0.25), rel=1e-9)


def test_offset_dac_and_pedestal_add_with_their_signs():
    p = stage(offset=1e-3, pedestal=-2e-3, dac_step=0.8e-3)
    assert p.settled_output(0.0) == pytest.approx(4 * 1e-3 - 2e-3)
    assert p.settled_output(0.0, code=-5) == pytest.approx(4 * (1e-3 - 5 * 0.8e-3) - 2e-3)
    assert p.settled_output(0.1, code=2) - p.settled_output(0.0, code=2) == pytest.approx(0.4)


# dynamics

def test_linear_step_is_one_exponential_after_the_delay():
    p = stage(delay=1e-9)
    assert p.output(0.1, 0.5e-9) == 0.0
    assert p.output(0.1, 1e-9 + 8e-9) == pytest.approx(0.4 * (1 - math.exp(-1)), rel=1e-9)
    assert p.output(-0.1, 1e-9 + 16e-9) == pytest.approx(-0.4 * (1 - math.exp(-2)), rel=1e-9)


def test_large_step_slews_then_settles():
    p = stage(slew_rate=50e6)
    linear = 50e6 * 8e-9
    slewing = (1.0 - linear) / 50e6
    assert p.output(0.25, 2e-9) == pytest.approx(50e6 * 2e-9)
    assert p.output(-0.25, 2e-9) == pytest.approx(-50e6 * 2e-9)
    assert p.output(0.25, slewing) == pytest.approx(1.0 - linear)
    assert p.output(0.25, slewing + 8e-9) == pytest.approx(1.0 - linear * math.exp(-1))


def test_doublet_share_settles_with_its_own_time_constant():
    p = stage(doublet_share=0.1, tau_doublet=30e-9)
    t = 90e-9
    expected = 0.4 - 0.4 * (0.9 * math.exp(-t / 8e-9) + 0.1 * math.exp(-t / 30e-9))
    assert p.output(0.1, t) == pytest.approx(expected, rel=1e-12)
    assert p.error_pct(0.1, t) == pytest.approx(100 * (expected - 0.4) / 1.4)


def test_gap_share_sets_where_the_step_starts():
    p = stage(gap_share=-0.05, delay=1e-9)
    assert p.output(0.25, 0.0) == pytest.approx(-0.05)
    assert p.output(0.25, 1e-9 + 8e-9) == pytest.approx(1.0 - 1.05 * math.exp(-1))


# noise and spectrum

def sine_sndr(ktc, amplifier, seed=5):
    p = stage(ktc_noise=ktc, amplifier_noise=amplifier)
    vin = model.sine_input()
    out = p.convert(vin, SETTLED, rng=np.random.default_rng(seed))
    return model.sndr_db(out, 1031)


def test_noise_only_sndr_follows_its_rms():
    sigma = math.hypot(80e-6, 70e-6)
    amplitude = 10 ** (-1 / 20) * 0.7
    predicted = 20 * math.log10(amplitude / math.sqrt(2) / (4 * sigma))
    assert sine_sndr(80e-6, 70e-6) == pytest.approx(predicted, abs=0.2)


def test_twice_the_noise_gives_six_db_less():
    assert sine_sndr(80e-6, 70e-6) - sine_sndr(160e-6, 140e-6) == pytest.approx(20 * math.log10(2), abs=0.05)


def test_noise_is_seeded():
    assert sine_sndr(80e-6, 70e-6, seed=3) == sine_sndr(80e-6, 70e-6, seed=3)


def test_sine_level_and_spectrum_peak():
    vin = model.sine_input(level_dbfs=-1.0)
    assert 4 * np.max(np.abs(vin)) == pytest.approx(0.7 * 10 ** (-1 / 20), rel=1e-4)
    power = model.spectrum(4 * vin)
    assert np.argmax(power) == 1031
    assert power[1031] == pytest.approx(-1.0, abs=1e-6)


def test_distortion_counts_against_sndr():
    vin = model.sine_input()
    out = 4 * vin
    third = out + 1e-3 * (out / 0.7) ** 3
    assert model.sndr_db(out, 1031) > 200
    x = 10 ** (-1 / 20)
    fundamental = 0.7 * x + 0.75e-3 * x ** 3
    harmonic = 0.25e-3 * x ** 3
    assert model.sndr_db(third, 1031) == pytest.approx(20 * math.log10(fundamental / harmonic), abs=0.01)


def test_incoherent_sine_refused():
    with pytest.raises(model.ModelError):
        model.sine_input(samples=4096, cycles=1024)


# parameters

def text_of(**changes):
    return model.format_parameters(model.Parameters(**{**IDEAL, "gain_db": (110.0,), **changes}))


def test_parameters_round_trip():
    p = model.Parameters(**{**IDEAL, "gain_outputs": (-1.0, 0.0, 1.0), "gain_db": (100.0, 110.0, 100.0)})
    assert model.parse_parameters(model.format_parameters(p)) == p


@pytest.mark.parametrize("name", ["cs", "tau_main", "gain_db", "ktc_noise", "gap_share"])
def test_missing_parameter_fails(name):
    text = "".join(line + "\n" for line in text_of().splitlines() if not line.startswith(name + " "))
    with pytest.raises(model.ModelError, match="missing"):
        model.parse_parameters(text)


@pytest.mark.parametrize("line, message", [
    ("tau_main = 8 ns", "garbled"),
    ("tau_main = nan", "not finite"),
    ("tau_main =", "no value"),
    ("tau_main 8e-9", "name = value"),
    ("tau_main = -8e-9", "positive"),
    ("tau_main = 8e-9 9e-9", "one value"),
    ("tau_mian = 8e-9", "unknown"),
])
def test_garbled_parameter_fails(line, message):
    text = "".join(line + "\n" if row.startswith("tau_main ") else row + "\n" for row in text_of().splitlines())
    with pytest.raises(model.ModelError, match=message):
        model.parse_parameters(text)


def test_repeated_parameter_fails():
    with pytest.raises(model.ModelError, match="repeats"):
        model.parse_parameters(text_of() + "cs = 2e-12\n")


@pytest.mark.parametrize("changes", [
    dict(cf=0.0), dict(cp=-1e-15), dict(doublet_share=1.0), dict(gain_db=(0.0,)),
    dict(gain_outputs=(0.0, 1.0)), dict(gain_outputs=(1.0, 0.0), gain_db=(100.0, 100.0)),
    dict(slew_rate=float("inf")), dict(delay="1n"), dict(offset=True),
])
def test_implausible_parameters_fail(changes):
    with pytest.raises(model.ModelError):
        model.Parameters(**{**IDEAL, **changes})


def test_stage_needs_parameters():
    with pytest.raises(model.ModelError):
        model.Stage(dataclasses.asdict(model.Parameters(**IDEAL)))
