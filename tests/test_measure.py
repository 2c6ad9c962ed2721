import math

import numpy as np
import pytest
from scipy.integrate import trapezoid
from scipy.optimize import brentq

from kirb.measure import (
    BelowFloorError,
    DoubletFit,
    MeasureError,
    check_p2_input,
    check_p2_operating_point,
    fit_exponential,
    fit_main_and_doublet,
    fit_two_exponentials,
    input_noise_uv,
    input_offset_mv,
    mean_current,
    phase_margin,
    read_values,
    read_wrdata,
    require,
    settle_error_pct,
    tian_loop_gain,
    transfer_error,
    value_at,
    worst,
)

BOLTZMANN = 1.380649e-23

# element values of tests/cases/rc_step.cir
RC_TAU = 1e3 * 2e-12
RC_DELAY = 1e-9
RC_RISE = 0.1e-9

# element values of tests/cases/tian_loops.cir
LOOP_GM = 1e-3
LOOP_GX = 0.25e-3
LOOP_BETA = 0.2
LOOP_RP = 0.5e6
LOOP_CO = 10e-12
LOOP_TAU2 = 1e3 * 31.83e-12


def rc_ramp_response(t):
    """RC output for a unit ramp of RC_RISE starting at RC_DELAY, valid after the ramp."""
    return 1 - RC_TAU / RC_RISE * (np.exp(-(t - RC_DELAY - RC_RISE) / RC_TAU) - np.exp(-(t - RC_DELAY) / RC_TAU))


def loop_gain(gm, f):
    return gm * LOOP_BETA * LOOP_RP / ((1 + 2j * np.pi * f * LOOP_RP * LOOP_CO) * (1 + 2j * np.pi * f * LOOP_TAU2))


def exact_margin(transfer, low, high):
    ugf = brentq(lambda f: abs(transfer(f)) - 1, low, high, xtol=1e-6)
    return 180 + math.degrees(np.angle(transfer(ugf))), ugf


def write(path, text):
    path.write_text(text)
    return path


TRAN_TEXT = (
    " time            v(in)           v(out)         \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-09  1.00000000e+00  3.00000000e-01 \n"
    " 2.00000000e-09  1.00000000e+00  5.00000000e-01 \n"
)


# reader on real ngspice output

def test_read_transient(cases):
    data = read_wrdata(cases / "rc_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    t, vout = require(data, "time", "v(out)")
    assert vout.dtype == float
    assert len(t) == 52
    late = t > 5e-9
    assert np.allclose(vout[late], rc_ramp_response(t[late]), atol=2e-3)


def test_read_ac_complex(cases):
    data = read_wrdata(cases / "rc_ac.txt")
    f, vout = require(data, "frequency", "v(out)")
    assert f.dtype == float and vout.dtype == complex
    expected = 1 / (1 + 2j * np.pi * f * RC_TAU)
    assert np.allclose(vout, expected, rtol=1e-6)


def test_read_noise_is_real(cases):
    data = read_wrdata(cases / "rc_noise.txt")
    assert list(data) == ["frequency", "onoise_spectrum"]
    assert data["onoise_spectrum"].dtype == float
    assert data["onoise_spectrum"][0] == pytest.approx(math.sqrt(4 * BOLTZMANN * (85 + 273.15) * 1e3), rel=1e-6)


def test_read_plot_prefixed_names(cases):
    data = read_wrdata(cases / "tian_loops.txt")
    assert len(data) == 17
    assert data["ac1.vxa1"].dtype == complex
    assert "vcm2" in data


def test_require_names_missing_vector(tmp_path):
    data = read_wrdata(write(tmp_path / "tran.txt", TRAN_TEXT))
    with pytest.raises(MeasureError, match=r"v\(outp\)"):
        require(data, "time", "v(outp)")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" 0.0 1.0\n 1.0 2.0\n", "no header"),
    (TRAN_TEXT + " 3.00000000e-09  1.0\n", "fields"),
    (TRAN_TEXT + " 3.00000000e-09  1.0  0.7  0.1\n", "fields"),
    (TRAN_TEXT.replace("3.00000000e-01", "3.0000000Oe-01"), "non-numeric"),
    (TRAN_TEXT.replace("3.00000000e-01", "nan"), "NaN or inf"),
    (TRAN_TEXT.replace("5.00000000e-01", "-inf"), "NaN or inf"),
    (TRAN_TEXT.splitlines()[0] + "\n" + TRAN_TEXT.splitlines()[1] + "\n", "at least 2"),
    (TRAN_TEXT.splitlines()[0] + "\n", "at least 2"),
    (TRAN_TEXT.replace("v(out)", "v(in) "), "more than once"),
    (" time v(in) v(in) v(out)\n 0 1 2 3\n 1 1 2 3\n", "more than once"),
    (" frequency frequency v(a)\n 1 1 2\n 2 2 2\n", "more than once"),
    (" frequency v(a) v(a) v(a)\n 1 1 2 3\n 2 1 2 3\n", "more than once"),
    (" frequency v(a) v(a) frequency v(b) v(b)\n 1 1 2 1 3 4\n 2 1 2 2 3 4\n", "wr_singlescale"),
    (TRAN_TEXT.replace(" 1.00000000e-09", "\n 1.00000000e-09"), "blank line"),
    (" time            v(a) - v(b)     \n 0 1\n 1 2\n", "fields"),
])
def test_read_rejects_bad_files(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path / "bad.txt", text))


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


# interpolation and settling

def test_value_at_interpolates():
    t = np.array([0.0, 1.0, 3.0])
    y = np.array([0.0, 2.0, -2.0])
    assert value_at(t, y, 0.5) == pytest.approx(1.0)
    assert value_at(t, y, 2.0) == pytest.approx(0.0)
    assert value_at(t, y, 3.0) == pytest.approx(-2.0)


@pytest.mark.parametrize("t, y, when", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 2.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], -0.1),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 0.5),
])
def test_value_at_rejects(t, y, when):
    with pytest.raises(MeasureError):
        value_at(t, y, when)


def test_settle_error_on_rc_step(cases):
    t, vout = require(read_wrdata(cases / "rc_tran.txt"), "time", "v(out)")
    expected = (1 - rc_ramp_response(RC_DELAY + 8e-9)) * 100
    assert settle_error_pct(t, vout, RC_DELAY, 8e-9, 1.0) == pytest.approx(expected, rel=0.03)
    later = settle_error_pct(t, vout, RC_DELAY, 12e-9, 1.0)
    assert later == pytest.approx(expected * math.exp(-4e-9 / RC_TAU), rel=0.05)


def test_settle_error_negative_step():
    t = np.linspace(0, 100e-9, 1001)
    v = -0.5 * (1 - np.exp(-t / 10e-9))
    assert settle_error_pct(t, v, 0.0, 50e-9, -0.5) == pytest.approx(100 * math.exp(-5), rel=1e-3)


def test_settle_error_rejects():
    t = np.linspace(0, 100e-9, 11)
    v = np.ones(11)
    with pytest.raises(MeasureError, match="below 1 mV"):
        settle_error_pct(t, v, 0.0, 50e-9, 0.5e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        settle_error_pct(t, v, 20e-9, 90e-9, 1.0)


# transfer error

def test_transfer_error_known_answer():
    vin = np.linspace(-0.175, 0.175, 8)
    bump = np.zeros(8)
    bump[5] = 0.7e-3
    vout = 4 * vin + 0.01 + bump
    error_pct, offset = transfer_error(vin, vout)
    assert offset == pytest.approx(0.01 + 0.7e-3 / 8, abs=1e-12)
    assert error_pct == pytest.approx((0.7e-3 - 0.7e-3 / 8) / 1.4 * 100, rel=1e-9)


def test_transfer_error_inverted_or_wrong_gain():
    vin = np.linspace(-0.175, 0.175, 8)
    inverted, _ = transfer_error(vin, -4 * vin)
    assert inverted == pytest.approx(100)
    half, _ = transfer_error(vin, 2 * vin)
    assert half == pytest.approx(25)


def test_transfer_error_rejects():
    with pytest.raises(MeasureError, match="at least 3"):
        transfer_error([0.0, 0.1], [0.0, 0.4])
    with pytest.raises(MeasureError, match="lengths"):
        transfer_error([0.0, 0.1, 0.2], [0.0, 0.4])


# two-exponential fit

def tail(t, tau_main, tau_doublet, a_main, a_doublet):
    return a_main * np.exp(-t / tau_main) + a_doublet * np.exp(-t / tau_doublet)


@pytest.mark.parametrize("tau_main, tau_doublet, a_main, a_doublet", [
    (5e-9, 20e-9, 0.4, 0.004),
    (5e-9, 1e-9, 0.4, -0.1),
    (6e-9, 12e-9, -0.3, 0.02),
])
def test_fit_known_tails(tau_main, tau_doublet, a_main, a_doublet):
    t = np.linspace(0, 80e-9, 400)
    fit = fit_two_exponentials(t + 7e-9, tail(t, tau_main, tau_doublet, a_main, a_doublet))
    assert fit.tau_main == pytest.approx(tau_main, rel=1e-3)
    assert fit.tau_doublet == pytest.approx(tau_doublet, rel=1e-3)
    assert fit.a_main == pytest.approx(a_main, rel=1e-3)
    assert fit.a_doublet == pytest.approx(a_doublet, rel=1e-3)
    assert fit.doublet_ratio == pytest.approx(tau_doublet / tau_main, rel=2e-3)


@pytest.mark.parametrize("tau_doublet, a_doublet", [(30e-9, 0.003), (1.5e-9, 0.2)])
def test_fit_noisy_uneven_tail(tau_doublet, a_doublet):
    rng = np.random.default_rng(11)
    t = np.unique(np.concatenate([np.geomspace(1e-12, 300e-9, 600), rng.uniform(0, 300e-9, 300)]))
    t = np.concatenate([[0.0], t])
    err = tail(t, 6e-9, tau_doublet, 0.5, a_doublet) + rng.normal(0, 2e-6, t.size)
    tau_main, fitted_doublet, a_main, fitted_amplitude = fit_two_exponentials(t, err)
    assert tau_main == pytest.approx(6e-9, rel=0.01)
    assert fitted_doublet == pytest.approx(tau_doublet, rel=0.03)
    assert a_main == pytest.approx(0.5, rel=0.01)
    assert fitted_amplitude == pytest.approx(a_doublet, rel=0.03)


@pytest.mark.parametrize("err, message", [
    (0.5 * np.exp(np.linspace(0, 300e-9, 300) / 100e-9), "not decaying"),
    (0.5 * np.ones(300), "not decaying"),
    (np.zeros(300), "zero"),
    (0.5 * np.exp(-np.linspace(0, 300e-9, 300) / 6e-9), "single exponential"),
])
def test_fit_rejects(err, message):
    with pytest.raises(MeasureError, match=message):
        fit_two_exponentials(np.linspace(0, 300e-9, 300), err)


def test_fit_rejects_short_tail():
    t = np.linspace(0, 10e-9, 7)
    with pytest.raises(MeasureError, match="at least 8"):
        fit_two_exponentials(t, tail(t, 2e-9, 5e-9, 0.5, 0.05))


@pytest.mark.parametrize("tau, amplitude", [(6e-9, 0.5), (9e-9, -0.02)])
def test_single_exponential_known_tail(tau, amplitude):
    t = np.linspace(20e-9, 200e-9, 500)
    assert fit_exponential(t, amplitude * np.exp(-t / tau)) == pytest.approx(tau, rel=1e-6)


@pytest.mark.parametrize("err, message", [
    (tail(np.linspace(0, 100e-9, 300), 5e-9, 20e-9, 0.5, 0.05), "leaves a single exponential"),
    (tail(np.linspace(0, 100e-9, 300), 5e-9, 20e-9, 0.5, -0.05), "changes sign"),
    (0.5 * np.exp(np.linspace(0, 100e-9, 300) / 50e-9), "not decaying"),
    (np.zeros(300), "zero"),
])
def test_single_exponential_rejects(err, message):
    with pytest.raises(MeasureError, match=message):
        fit_exponential(np.linspace(0, 100e-9, 300), err)


def test_single_exponential_rejects_garbled():
    with pytest.raises(MeasureError):
        fit_exponential(np.linspace(0, 100e-9, 300), np.full(300, np.nan))


# main term and doublet, as fitted on the folding nodes

DOUBLET_T = np.linspace(0, 150e-9, 1500)


@pytest.mark.parametrize("slow", [False, True])
@pytest.mark.parametrize("tau_doublet, relative", [
    (1.6e-9, 1e-3),
    (1.6e-9, 0.3),
    (16e-9, 1e-3),
    (16e-9, 0.3),
])
def test_doublet_recovered(tau_doublet, relative, slow):
    err = tail(DOUBLET_T, 8e-9, tau_doublet, -2e-3, -2e-3 * relative)
    fit = fit_main_and_doublet(DOUBLET_T + 3e-9, err, 8.3e-9, slow=slow)
    assert fit.tau_main == pytest.approx(8e-9, rel=0.05)
    assert fit.tau_doublet == pytest.approx(tau_doublet, rel=0.05)
    assert fit.doublet_ratio == pytest.approx(tau_doublet / 8e-9, rel=0.05)
    assert fit.a_doublet == pytest.approx(-2e-3 * relative, rel=0.05)
    assert fit.ring_hz == 0


def test_doublet_larger_than_main_term():
    err = tail(DOUBLET_T, 8e-9, 1.6e-9, -2e-3, 1e-2)
    fit = fit_main_and_doublet(DOUBLET_T, err, 7.6e-9)
    assert fit.tau_main == pytest.approx(8e-9, rel=1e-3)
    assert fit.tau_doublet == pytest.approx(1.6e-9, rel=1e-3)
    assert fit.a_main == pytest.approx(-2e-3, rel=1e-3)


def test_ringing_doublet():
    ring = 105e6
    err = -2e-3 * np.exp(-DOUBLET_T / 8e-9) + 1e-2 * np.exp(-DOUBLET_T / 1.6e-9) * np.cos(2 * np.pi * ring * DOUBLET_T)
    fit = fit_main_and_doublet(DOUBLET_T, err, 8.3e-9)
    assert fit.tau_main == pytest.approx(8e-9, rel=1e-3)
    assert fit.tau_doublet == pytest.approx(1.6e-9, rel=1e-3)
    assert fit.ring_hz == pytest.approx(ring, rel=1e-3)


@pytest.mark.parametrize("slow", [False, True])
@pytest.mark.parametrize("tau_doublet", [1.6e-9, 12.8e-9, 16e-9])
def test_doublet_below_floor_refused(tau_doublet, slow):
    err = tail(DOUBLET_T, 8e-9, tau_doublet, -2e-3, -2e-8)
    with pytest.raises(BelowFloorError, match="fit floor"):
        fit_main_and_doublet(DOUBLET_T, err, 8e-9, slow=slow)


def test_doublet_main_term_must_match_output():
    err = tail(DOUBLET_T, 8e-9, 1.6e-9, -2e-3, 1e-2)
    with pytest.raises(MeasureError, match="output's"):
        fit_main_and_doublet(DOUBLET_T, err, 12e-9)


@pytest.mark.parametrize("err, message", [
    (np.zeros(1500), "zero"),
    (0.5 * np.ones(1500), "not decaying"),
])
def test_doublet_fit_rejects(err, message):
    with pytest.raises(MeasureError, match=message):
        fit_main_and_doublet(DOUBLET_T, err, 8e-9)


# slow common-mode trace on a difference signal

TRACE_TAU = 40e-9


def trace(t, amplitude):
    return amplitude * np.exp(-t / TRACE_TAU)


@pytest.mark.parametrize("tau_doublet, relative", [(1.6e-9, 1e-3), (1.6e-9, 0.3), (16e-9, 1e-3), (16e-9, 0.3)])
@pytest.mark.parametrize("share", [2e-4, 8e-4])
def test_doublet_recovered_beside_a_trace(tau_doublet, relative, share):
    err = tail(DOUBLET_T, 8e-9, tau_doublet, -2e-3, -2e-3 * relative) + trace(DOUBLET_T, -2e-3 * share)
    fit = fit_main_and_doublet(DOUBLET_T + 3e-9, err, 8.3e-9, slow=True)
    assert fit.tau_main == pytest.approx(8e-9, rel=0.05)
    assert fit.tau_doublet == pytest.approx(tau_doublet, rel=0.05)
    assert fit.a_doublet == pytest.approx(-2e-3 * relative, rel=0.05)
    assert fit.tau_slow == pytest.approx(TRACE_TAU, rel=0.05)
    assert fit.a_slow == pytest.approx(-2e-3 * share, rel=0.05)


def test_trace_is_taken_for_a_slow_doublet_without_slow():
    err = tail(DOUBLET_T, 8e-9, 1.6e-9, -2e-3, -2e-3 * 1e-3) + trace(DOUBLET_T, -2e-3 * 8e-4)
    assert fit_main_and_doublet(DOUBLET_T, err, 8.3e-9).tau_doublet == pytest.approx(TRACE_TAU, rel=0.05)


def test_doublet_below_floor_refused_beside_a_trace():
    err = tail(DOUBLET_T, 8e-9, 1.6e-9, -2e-3, -2e-8) + trace(DOUBLET_T, -2e-3 * 2e-4)
    with pytest.raises(BelowFloorError, match="fit floor"):
        fit_main_and_doublet(DOUBLET_T, err, 8e-9, slow=True)


@pytest.mark.parametrize("tau_slow, amplitude", [(40e-9, -1e-4), (32e-9, -6e-4), (32e-9, -6e-6)])
def test_slow_term_beyond_a_trace_refused(tau_slow, amplitude):
    err = tail(DOUBLET_T, 8e-9, 1.6e-9, -2e-3, -6e-4) + amplitude * np.exp(-DOUBLET_T / tau_slow)
    with pytest.raises(MeasureError, match="more than a trace") as refusal:
        fit_main_and_doublet(DOUBLET_T, err, 8.3e-9, slow=True)
    assert not isinstance(refusal.value, BelowFloorError)


def test_slow_doublet_alone_is_refused_not_floored():
    err = tail(DOUBLET_T, 8e-9, 32e-9, -2e-3, -6e-4)
    with pytest.raises(MeasureError, match="more than a trace") as refusal:
        fit_main_and_doublet(DOUBLET_T, err, 8.3e-9, slow=True)
    assert not isinstance(refusal.value, BelowFloorError)


def test_constant_above_floor_refused():
    err = tail(DOUBLET_T, 8e-9, 1.6e-9, -2e-3, -6e-4) - 1e-6
    with pytest.raises(MeasureError, match="without a time constant"):
        fit_main_and_doublet(DOUBLET_T, err, 8.3e-9, slow=True)


def test_slow_term_needs_a_long_tail():
    t = DOUBLET_T[:150]
    with pytest.raises(MeasureError, match="too short"):
        fit_main_and_doublet(t, tail(t, 8e-9, 1.6e-9, -2e-3, -6e-4), 8.3e-9, slow=True)


# the other boost loop's doublet on the same nets

def ringing(t, tau, ring_hz, amplitude, phase=0.7):
    return amplitude * np.exp(-t / tau) * np.cos(2 * np.pi * ring_hz * t + phase)


@pytest.mark.parametrize("slow", [False, True])
@pytest.mark.parametrize("tau_doublet, relative, tau_other, ring_other, other_relative", [
    (1.7e-9, 0.3, 1.8e-9, 119e6, 0.1),
    (1.7e-9, 0.3, 1.8e-9, 119e6, 0.5),
    (1.7e-9, 1e-3, 1.8e-9, 119e6, 0.1),
    (2.2e-9, 0.3, 2.1e-9, 90e6, 0.1),
    (16e-9, 1e-3, 1.8e-9, 119e6, 0.1),
])
def test_doublet_recovered_beside_the_other_loops(tau_doublet, relative, tau_other, ring_other, other_relative, slow):
    other = ringing(DOUBLET_T, tau_other, ring_other, -2e-3 * other_relative)
    err = tail(DOUBLET_T, 8e-9, tau_doublet, -2e-3, -2e-3 * relative) + other
    if slow:
        err = err + trace(DOUBLET_T, -2e-3 * 2e-4)
    fit = fit_main_and_doublet(DOUBLET_T, err, 8.3e-9, slow=slow, other=DoubletFit(8e-9, tau_other, 0, 0, ring_other))
    assert fit.tau_main == pytest.approx(8e-9, rel=0.05)
    assert fit.tau_doublet == pytest.approx(tau_doublet, rel=0.05)
    assert fit.a_doublet == pytest.approx(-2e-3 * relative, rel=0.05)
    assert fit.ring_hz == pytest.approx(0, abs=0.01 / tau_doublet)
    assert abs(fit.a_other) == pytest.approx(np.max(np.abs(other)), rel=0.05)


def test_other_loops_doublet_is_taken_for_this_ones_without_it():
    err = tail(DOUBLET_T, 8e-9, 1.7e-9, -2e-3, -6e-4) + ringing(DOUBLET_T, 1.8e-9, 119e6, -2e-4)
    fit = fit_main_and_doublet(DOUBLET_T, err, 8.3e-9)
    assert fit.tau_doublet != pytest.approx(1.7e-9, rel=0.05)


def test_other_loops_doublet_with_this_one_below_floor():
    err = tail(DOUBLET_T, 8e-9, 1.7e-9, -2e-3, -2e-8) + ringing(DOUBLET_T, 1.8e-9, 119e6, -6e-4)
    with pytest.raises(BelowFloorError, match="fit floor"):
        fit_main_and_doublet(DOUBLET_T, err, 8e-9, other=DoubletFit(8e-9, 1.8e-9, 0, 0, 119e6))


def test_doublet_at_the_other_loops_pole_refused():
    err = -2e-3 * np.exp(-DOUBLET_T / 8e-9) + ringing(DOUBLET_T, 1.85e-9, 117e6, -6e-4)
    with pytest.raises(MeasureError, match="other loop's"):
        fit_main_and_doublet(DOUBLET_T, err, 8.3e-9, other=DoubletFit(8e-9, 1.8e-9, 0, 0, 119e6))


@pytest.mark.parametrize("tau_other, ring_other, message", [
    (-1.8e-9, 119e6, "not a decaying mode"),
    (1.8e-9, -119e6, "not a decaying mode"),
    (0.0, 119e6, "not a decaying mode"),
    (1.8e-9, float("nan"), "not finite"),
])
def test_other_doublet_rejects(tau_other, ring_other, message):
    err = tail(DOUBLET_T, 8e-9, 1.7e-9, -2e-3, -6e-4)
    with pytest.raises(MeasureError, match=message):
        fit_main_and_doublet(DOUBLET_T, err, 8.3e-9, other=DoubletFit(8e-9, tau_other, 0, 0, ring_other))


# loop gain and phase margin

def loop_runs(cases, mode):
    data = read_wrdata(cases / "tian_loops.txt")
    names = {
        "a": ("ac1.vxa1", "ac1.ixa1", "ac2.vxa2", "ac2.ixa2"),
        "b": ("ac1.vxb1", "ac1.ixb1", "ac2.vxb2", "ac2.ixb2"),
        "dm": ("ac1.vdm1", "ac1.idm1", "ac2.vdm2", "ac2.idm2"),
        "cm": ("ac3.vcm1", "ac3.icm1", "vcm2", "icm2"),
    }[mode]
    return data["frequency"], require(data, *names)


@pytest.mark.parametrize("mode, gm", [
    ("a", LOOP_GM),
    ("b", LOOP_GM),
    ("dm", LOOP_GM - LOOP_GX),
    ("cm", LOOP_GM + LOOP_GX),
])
def test_tian_against_ideal_loops(cases, mode, gm):
    f, runs = loop_runs(cases, mode)
    T = tian_loop_gain(*runs)
    expected = loop_gain(gm, f)
    significant = np.abs(expected) > 1e-2
    assert np.allclose(T[significant], expected[significant], rtol=1e-5)

    pm_deg, ugf_hz = phase_margin(f, T)
    exact_pm, exact_ugf = exact_margin(lambda x: loop_gain(gm, x), 1e5, 1e9)
    assert pm_deg == pytest.approx(exact_pm, abs=0.5)
    assert ugf_hz == pytest.approx(exact_ugf, rel=0.02)


def test_tian_modes_differ(cases):
    f, dm_runs = loop_runs(cases, "dm")
    _, cm_runs = loop_runs(cases, "cm")
    pm_dm, _ = phase_margin(f, tian_loop_gain(*dm_runs))
    pm_cm, _ = phase_margin(f, tian_loop_gain(*cm_runs))
    assert pm_dm - pm_cm > 8


def test_tian_swapped_runs_are_wrong(cases):
    f, (vx1, ix1, vx2, ix2) = loop_runs(cases, "a")
    swapped = tian_loop_gain(vx2, ix2, vx1, ix1)
    assert np.max(np.abs(swapped / loop_gain(LOOP_GM, f) - 1)) > 0.5


def test_tian_passive_network_has_no_loop_gain():
    # shunt impedances on both sides of the probe, worked out by hand
    z1 = np.array([1e3 + 0j, 1e3 - 2e3j])
    z2 = np.array([4e3 + 0j, 500 + 700j])
    vx1 = z1 / (z1 + z2)
    ix1 = -1 / (z1 + z2)
    vx2 = z1 * z2 / (z1 + z2)
    ix2 = z1 / (z1 + z2)
    assert np.allclose(tian_loop_gain(vx1, ix1, vx2, ix2), 0, atol=1e-12)


def test_tian_rejects_ragged_runs():
    with pytest.raises(MeasureError, match="lengths"):
        tian_loop_gain([1.0, 2.0], [1.0, 2.0], [1.0], [1.0, 2.0])


def test_phase_margin_single_pole():
    f = np.geomspace(1, 1e9, 1801)
    T = 1e4 / (1 + 1j * f / 1e3)
    pm_deg, ugf_hz = phase_margin(f, T)
    assert ugf_hz == pytest.approx(1e3 * math.sqrt(1e8 - 1), rel=1e-4)
    assert pm_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1e8 - 1))), abs=0.01)


def test_phase_margin_two_pole():
    f = np.geomspace(1, 1e10, 2001)

    def transfer(x):
        return 3e3 / ((1 + 1j * x / 1e4) * (1 + 1j * x / 40e6))

    exact_pm, exact_ugf = exact_margin(transfer, 1e5, 1e9)
    pm_deg, ugf_hz = phase_margin(f, transfer(f))
    assert 55 < exact_pm < 65
    assert pm_deg == pytest.approx(exact_pm, abs=0.02)
    assert ugf_hz == pytest.approx(exact_ugf, rel=1e-3)

    doubled_pm, doubled_ugf = phase_margin(f, 2 * transfer(f))
    assert doubled_pm < exact_pm - 5 and doubled_ugf > 1.3 * exact_ugf


def test_phase_margin_takes_the_worst_crossing():
    f = np.geomspace(1e3, 1e10, 2001)
    T = 20 / (1 + 1j * f / 1e5) * (1 + 0.8 * np.exp(-((np.log10(f) - 7) / 0.1) ** 2) * 30)
    pm_deg, ugf_hz = phase_margin(f, T)
    single_pm, _ = phase_margin(f, 20 / (1 + 1j * f / 1e5))
    assert ugf_hz > 1e7
    assert pm_deg < single_pm


def test_phase_margin_with_a_slow_right_half_plane_pole():
    f = np.geomspace(1, 1e10, 2001)

    def stable(x):
        return 3e3 / ((1 + 1j * x / 1e4) * (1 + 1j * x / 40e6))

    # the low-frequency phase turns by a full +360 degrees before the usual roll-off
    turned = stable(f) * ((1 + 1j * f / 5) / (1 - 1j * f / 5)) ** 2
    expected, expected_ugf = phase_margin(f, stable(f))
    pm_deg, ugf_hz = phase_margin(f, turned)
    assert pm_deg == pytest.approx(expected, abs=0.05)
    assert ugf_hz == pytest.approx(expected_ugf, rel=1e-3)

    flipped = stable(f) * (1 + 1j * f / 5) / (1 - 1j * f / 5)
    assert phase_margin(f, flipped)[0] < 0

    lagging = stable(f) * np.exp(-2j * np.pi * f * 10e-9)
    lag_pm, _ = phase_margin(f, lagging)
    assert lag_pm < expected - 20


def test_phase_margin_rejects():
    f = np.geomspace(1, 1e9, 901)
    T = 1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 40e6))
    with pytest.raises(MeasureError, match="not positive real"):
        phase_margin(f, -T)
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(f, 0.5 / (1 + 1j * f / 1e3))
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(f[:400], T[:400])
    with pytest.raises(MeasureError, match="not increasing"):
        phase_margin(f[::-1], T[::-1])


# noise

def test_ktc_term():
    _, amplifier, ktc = input_noise_uv([1e3, 1e9], [0.0, 0.0], 4.0, 85, 2e-12, 0.5e-12, 0.45e-12)
    assert amplifier == 0
    assert ktc == pytest.approx(85.4, abs=0.1)
    assert ktc == pytest.approx(1e6 * math.sqrt(2 * BOLTZMANN * 358.15 * 2.95e-12) / 2e-12, rel=1e-9)


def test_white_density_any_grid():
    density = 40e-9
    for f in (np.linspace(1e3, 1e9, 11), np.geomspace(1e3, 1e9, 61)):
        total, amplifier, ktc = input_noise_uv(f, np.full(f.size, density), 4.0, 27, 2e-12, 0.5e-12, 0.45e-12)
        assert amplifier == pytest.approx(1e6 * density * math.sqrt(1e9 - 1e3) / 4, rel=1e-9)
        assert total == pytest.approx(math.hypot(amplifier, ktc), rel=1e-12)


def test_rc_noise_integrates_to_kt_over_c(cases):
    f, onoise = require(read_wrdata(cases / "rc_noise.txt"), "frequency", "onoise_spectrum")
    _, amplifier, _ = input_noise_uv(f, onoise, 1.0, 85, 2e-12, 0.5e-12, 0.45e-12)
    assert amplifier == pytest.approx(1e6 * math.sqrt(BOLTZMANN * 358.15 / 2e-12), rel=0.01)


@pytest.mark.parametrize("arguments, message", [
    (([1e3, 1e9], [1e-8, -1e-8], 4.0, 85, 2e-12, 0.5e-12, 0.45e-12), "negative"),
    (([1e9, 1e3], [1e-8, 1e-8], 4.0, 85, 2e-12, 0.5e-12, 0.45e-12), "not increasing"),
    (([1e3, 1e9], [1e-8, np.nan], 4.0, 85, 2e-12, 0.5e-12, 0.45e-12), "NaN"),
    (([1e3, 1e9], [1e-8, 1e-8], 0.0, 85, 2e-12, 0.5e-12, 0.45e-12), "gain"),
    (([1e3, 1e9], [1e-8, 1e-8], 4.0, -300, 2e-12, 0.5e-12, 0.45e-12), "absolute zero"),
    (([1e3, 1e9], [1e-8, 1e-8], 4.0, 85, 0.0, 0.5e-12, 0.45e-12), "positive"),
    (([1e3], [1e-8], 4.0, 85, 2e-12, 0.5e-12, 0.45e-12), "at least 2"),
])
def test_noise_rejects(arguments, message):
    with pytest.raises(MeasureError, match=message):
        input_noise_uv(*arguments)


# the grid of the noise testbench, 20 points a decade from 1 kHz to 1 GHz
NOISE_GRID = np.geomspace(1e3, 1e9, 121)


def amplifier_density(f):
    return 60e-9 / np.sqrt(1 + (f / 150e6) ** 2)


@pytest.mark.parametrize("f", [NOISE_GRID[NOISE_GRID <= 1.0001e8], NOISE_GRID[NOISE_GRID >= 0.9999e4],
                               NOISE_GRID[1:-1]])
def test_noise_record_cut_short_is_refused(f):
    with pytest.raises(MeasureError, match="must cover"):
        input_noise_uv(f, amplifier_density(f), 4.0, 85, 2e-12, 0.5e-12, 0.45e-12)


def test_noise_record_over_the_whole_span_integrates():
    _, amplifier, _ = input_noise_uv(NOISE_GRID, amplifier_density(NOISE_GRID), 4.0, 85, 2e-12, 0.5e-12, 0.45e-12)
    # the integral of 1 / (1 + (f / fc)^2) from f1 to f2 is fc (atan(f2 / fc) - atan(f1 / fc))
    exact = 60e-9 * math.sqrt(150e6 * (math.atan(1e9 / 150e6) - math.atan(1e3 / 150e6))) / 4
    assert amplifier == pytest.approx(1e6 * exact, rel=2e-3)
    cut = NOISE_GRID[NOISE_GRID <= 1.0001e8]
    assert math.sqrt(trapezoid(amplifier_density(cut) ** 2, cut)) / 4 < 0.8 * exact


def test_noise_span_allows_rounding_of_the_end_points():
    f = NOISE_GRID.copy()
    f[0], f[-1] = 1.0000000001e3, 0.9999999999e9
    input_noise_uv(f, amplifier_density(f), 4.0, 85, 2e-12, 0.5e-12, 0.45e-12)


# operating point, offset, worst case

def test_operating_point_returns_cm_error():
    assert check_p2_operating_point(0.905, 0.915, 0.9, 1.8) == pytest.approx(0.010)
    assert check_p2_operating_point(0.80, 0.78, 0.8, 1.6) == pytest.approx(-0.010)


@pytest.mark.parametrize("vop, von, message", [
    (1.79, 0.01, "rail"),
    (0.05, 0.95, "rail"),
    (0.93, 0.93, "common mode"),
    (0.87, 0.87, "common mode"),
    (float("nan"), 0.9, "finite"),
    (0.9, float("inf"), "finite"),
])
def test_operating_point_rejects(vop, von, message):
    with pytest.raises(MeasureError, match=message):
        check_p2_operating_point(vop, von, 0.9, 1.8)


def test_input_offset():
    assert input_offset_mv(4e-3) == pytest.approx(1.0)
    assert input_offset_mv(-2e-3) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        input_offset_mv(float("nan"))


def test_worst_in_both_orders():
    assert worst([0.1, -0.3]) == -0.3
    assert worst([-0.3, 0.1]) == -0.3
    assert worst([0.25, 0.2, -0.1]) == 0.25
    assert worst([-0.1, 0.2, 0.25]) == 0.25
    assert worst([0.1, -0.4, 0.2]) == -0.4
    assert worst([0.1, -0.3], key=lambda value: value) == 0.1
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, float("nan")])


# echoed figures

def test_read_values_takes_named_lines_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nop_voutp = 0.91\nnoise = 3\nop_voutn = 8.9e-01\nop_voutp = 0.92\n")
    assert read_values(log, "op_voutn", "op_voutp") == (0.89, 0.92)


@pytest.mark.parametrize("text", ["op_voutp = 0.9\n", "op_voutp = 0.9\nop_voutn = nan\n",
                                  "op_voutp = 0.9\nop_voutn = garbled\n", ""])
def test_read_values_fails_on_missing_or_garbled(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        read_values(log, "op_voutp", "op_voutn")


def test_read_values_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "absent.log", "op_voutp")


# held-p2 input common mode

def test_check_p2_input_returns_signed_error():
    assert check_p2_input(0.26, 0.24, 0.245) == pytest.approx(0.005)
    assert check_p2_input(0.23, 0.25, 0.245) == pytest.approx(-0.005)


@pytest.mark.parametrize("vip, vin", [(0.9, 0.9), (0.0, 0.0), (float("nan"), 0.25)])
def test_check_p2_input_fails_at_output_level_or_garbled(vip, vin):
    # 0.9 V is where a path across cf alone would pull the inputs
    with pytest.raises(MeasureError):
        check_p2_input(vip, vin, 0.245)


# mean supply current

def test_mean_current_of_a_delivering_supply_is_positive():
    t = np.linspace(0, 1e-6, 101)
    current = np.where(t < 0.5e-6, -2e-6, -4e-6)
    assert mean_current(t, current, 0, 0.4e-6) == pytest.approx(2e-6)
    assert mean_current(t, current, 0.6e-6, 1e-6) == pytest.approx(4e-6)


def test_mean_current_refuses_an_empty_window():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="no samples"):
        mean_current(t, -np.ones_like(t), 2e-6, 3e-6)
