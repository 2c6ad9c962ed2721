import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as bench  # noqa: E402
import post  # noqa: E402

from kirb import measure  # noqa: E402

T = np.arange(0, 5.43e-6, 0.05e-9)
TAU = 8e-9
TAU_DOUBLET = 2e-9
DELAY = 0.7e-9


def step_response(t, final, start=0.0, delay=DELAY, tau=TAU, share=0.0, tau_doublet=TAU_DOUBLET, slew=None):
    """A step from start to final at t = 0, slewing at slew first if given."""
    since = np.maximum(t - delay, 0.0)
    step = final - start
    main = (1 - share) * abs(step)
    if slew is None or main <= slew * tau:
        main_error = main * np.exp(-since / tau)
    else:
        slewing = (main - slew * tau) / slew
        main_error = np.where(since < slewing, main - slew * since, slew * tau * np.exp(-(since - slewing) / tau))
    error = main_error + share * abs(step) * np.exp(-since / tau_doublet)
    response = final - math.copysign(1.0, step) * error
    return np.where(t < 0, start, response)


def record(steps, t=T):
    """A differential output holding 0 V except for the response after each listed edge."""
    out = np.zeros_like(t)
    for edge, response in steps:
        window = (t >= edge) & (t < edge + 600e-9)
        out[window] = response(t[window] - edge)
    return out


def small_steps(sign=1.0, share=0.05, amplitude=0.05, tau_doublet=TAU_DOUBLET):
    def output(s, level):
        return step_response(s, level, share=share, tau_doublet=tau_doublet)

    out = record([(post.SMALL_EDGE, lambda s: output(s, sign * amplitude)),
                  (post.SMALL_NEGATIVE_EDGE, lambda s: output(s, -sign * amplitude))])

    # the folding nodes carry the main term and a doublet, the upper folding nodes a doublet of their own
    def fold_of(s, level):
        since = np.maximum(s - DELAY, 0)
        return level * (1e-3 * (1 - np.exp(-since / TAU)) + 2.5e-3 * np.exp(-since / TAU_DOUBLET)) * (s > DELAY)

    def upper_of(s, level):
        since = np.maximum(s - DELAY, 0)
        return level * (0.5e-3 * (1 - np.exp(-since / TAU)) - 1.2e-3 * np.exp(-since / 1.5e-9)) * (s > DELAY)

    fold = record([(post.SMALL_EDGE, lambda s: fold_of(s, sign)), (post.SMALL_NEGATIVE_EDGE, lambda s: fold_of(s, -sign))])
    upper = record([(post.SMALL_EDGE, lambda s: upper_of(s, sign)),
                    (post.SMALL_NEGATIVE_EDGE, lambda s: upper_of(s, -sign))])
    return out, fold, upper


# small steps

@pytest.mark.parametrize("tau_doublet, share", [(TAU_DOUBLET, 0.05), (20e-9, 0.03), (1.2e-9, -0.04)])
def test_small_step_recovers_its_time_constants(tau_doublet, share):
    out, fold, _ = small_steps(share=share, tau_doublet=tau_doublet)
    tau_main, found_doublet, found_share, delay = bench.small_step(T, out, fold, 0.0)
    assert tau_main == pytest.approx(TAU, rel=0.01)
    assert found_doublet == pytest.approx(tau_doublet, rel=0.05)
    assert found_share == pytest.approx(share, abs=0.005)
    assert delay == pytest.approx(DELAY, abs=0.05e-9)


def test_small_step_from_below_the_reset_level():
    def output(s, level):
        return step_response(s, level, start=-0.05 * level, share=0.05)

    out = record([(post.SMALL_EDGE, lambda s: output(s, 0.05)), (post.SMALL_NEGATIVE_EDGE, lambda s: output(s, -0.05))])
    _, fold, _ = small_steps()
    tau_main, _, share, delay = bench.small_step(T, out, fold, -0.05)
    assert tau_main == pytest.approx(TAU, rel=0.01)
    assert share == pytest.approx(0.05, abs=0.005)
    assert delay == pytest.approx(DELAY, abs=0.05e-9)


def test_small_step_without_a_doublet_on_the_output():
    out, fold, _ = small_steps(share=0.0)
    tau_main, tau_doublet, share, delay = bench.small_step(T, out, fold, 0.0)
    assert share == 0.0
    assert tau_main == pytest.approx(TAU, rel=0.01)
    assert delay == pytest.approx(DELAY, abs=0.1e-9)


@pytest.mark.parametrize("sign, amplitude", [(-1.0, 0.05), (1.0, 0.1), (1.0, 0.025)])
def test_small_step_of_the_wrong_size_or_sign_fails(sign, amplitude):
    out, fold, _ = small_steps(sign, amplitude=amplitude)
    with pytest.raises(bench.BenchError, match="small step"):
        bench.small_step(T, out, fold, 0.0)


def test_small_step_on_a_short_record_fails():
    out, fold, _ = small_steps()
    short = T < post.SMALL_NEGATIVE_EDGE + 100e-9
    with pytest.raises(measure.MeasureError):
        bench.small_step(T[short], out[short], fold[short], 0.0)


# large steps

def large_steps(slew=80e6, start_share=-0.05, kick=-0.03):
    steps = []
    for name, level in (("+0.7", 0.7), ("-0.7", -0.7)):
        def response(s, level=level):
            settled = step_response(s, level, start=start_share * level, slew=slew)
            # charge fed through as p2 closes, gone before the amplifier moves
            return settled + kick * level * np.exp(-0.5 * ((s - 0.3e-9) / 0.08e-9) ** 2)
        steps.append((post.STEP_EDGES[name], response))
    return record(steps)


@pytest.mark.parametrize("slew", [50e6, 60e6, 80e6])
def test_slew_rate_is_the_steepest_slope_after_the_kick(slew):
    rate, rates = bench.slew_rate(T, large_steps(slew=slew))
    assert rate == pytest.approx(slew, rel=0.01)
    assert rates[0] == pytest.approx(rates[1], rel=1e-3)


def test_slew_rate_refuses_swapped_steps():
    with pytest.raises(bench.BenchError, match="wrong side"):
        bench.slew_rate(T, -large_steps())


@pytest.mark.parametrize("share", [-0.05, 0.02])
def test_gap_share_is_the_output_at_the_edge(share):
    assert bench.gap_share(T, large_steps(start_share=share)) == pytest.approx(share, abs=1e-3)


# shorted input

def test_shorted_input_splits_offset_and_pedestal():
    when = np.array([k * post.PERIOD + post.P2_END for k in bench.ZERO_PERIODS])
    beta = 0.2
    top = np.full_like(T, 10e-6)
    vout = np.full_like(T, 80e-6)
    offset, pedestal = bench.shorted_input(T, vout, top, beta)
    assert offset == pytest.approx(10e-6 / beta / 4)
    assert pedestal == pytest.approx(80e-6 - 50e-6)
    offset, pedestal = bench.shorted_input(T, -vout, -top, beta)
    assert offset == pytest.approx(-12.5e-6)
    assert pedestal == pytest.approx(-30e-6)
    assert when[-1] < 1.8e-6


# parsers

GAIN_LOG = """
point -0.7: gain 119.629 dB, output -0.7 V, common-mode error 2.0e-05 V
point 0: gain 121.857 dB, output 0 V, common-mode error 2.0e-05 V
point 0.7: gain 119.629 dB, output 0.7 V, common-mode error 2.0e-05 V
point -1.0: gain 111.1 dB, output -0.999999 V, common-mode error 1.9e-05 V
point 1.0: gain 110.9 dB, output 0.999999 V, common-mode error 1.9e-05 V
"""


def test_gain_points_in_rising_output():
    outputs, gains = bench.gain_points(GAIN_LOG)
    assert outputs == (-1.0, -0.7, 0.0, 0.7, 1.0)
    assert gains == (111.1, 119.629, 121.857, 119.629, 110.9)


@pytest.mark.parametrize("log", [
    GAIN_LOG.replace("point 0.7", "pt 0.7"),
    GAIN_LOG + "servo missed the common mode\n",
    GAIN_LOG.replace("gain 121.857", "gain x121"),
    GAIN_LOG.replace("point 1.0:", "point 1.1:"),
    "",
])
def test_gain_points_refuse_a_missing_or_garbled_log(log):
    with pytest.raises(bench.BenchError):
        bench.gain_points(log)


def ac_data(cs=2e-12, cf=0.5e-12, cp=0.6e-12, f=1e5):
    omega = 2 * math.pi * f
    total = cs + cf + cp
    return {
        "frequency": np.array([f]),
        "ac1.vtop1": np.array([complex(1e3, -2 / (omega * total))]),
        "ac2.vtop3": np.array([complex(250 * cf / total, 0.1)]),
        "ac2.vout3": np.array([complex(250, -0.2)]),
        "vtop2": np.array([complex(2 * cs / total, 1e-3)]),
        "vbottom2": np.array([complex(2, 0)]),
    }


@pytest.mark.parametrize("cs, cf", [(2e-12, 0.5e-12), (0.5e-12, 2e-12)])
def test_network_capacitances_known_answer(cs, cf):
    found_cs, found_cf = bench.network_capacitances(ac_data(cs, cf))
    assert found_cs == pytest.approx(cs, rel=1e-3)
    assert found_cf == pytest.approx(cf, rel=1e-3)


def test_network_capacitances_refuse():
    data = ac_data()
    data["ac1.vtop1"] = np.conj(data["ac1.vtop1"])
    with pytest.raises(bench.BenchError):
        bench.network_capacitances(data)
    del data["ac2.vout3"]
    with pytest.raises(measure.MeasureError):
        bench.network_capacitances(data)


def test_circuit_of_keeps_the_circuit_alone():
    deck = "title\n.include spice/kirb.spice\nr1 a b 1k\n.control\ntran 1n 1u\n.endc\nc1 b 0 1p\n.end\n"
    assert bench.circuit_of(deck) == "r1 a b 1k\nc1 b 0 1p\n"
    assert bench.control_of(deck) == ".control\ntran 1n 1u\n.endc\n"


# the settle testbench's doublet fit on the same steps

@pytest.mark.parametrize("tau_doublet, share", [(TAU_DOUBLET, 0.05), (16e-9, 0.025)])
def test_settle_doublet_ratio_from_the_output(tau_doublet, share):
    out, fold, _ = small_steps(share=share, tau_doublet=tau_doublet)
    fit, fit_from, final = post.small_step(T, out, fold)
    assert fit.doublet_ratio == pytest.approx(tau_doublet / TAU, rel=0.05)
    assert final == pytest.approx(0.05, rel=1e-6)
    assert post.SMALL_EDGE < fit_from < post.SMALL_EDGE + 2e-9


def test_settle_doublet_below_the_floor_is_refused_as_such():
    out, fold, _ = small_steps(share=0.0)
    with pytest.raises(measure.BelowFloorError):
        post.small_step(T, out, fold)


def write_settle_record(folder, small_amplitude):
    steps = [(post.STEP_EDGES[name], lambda s, level=level: step_response(s, level, slew=80e6))
             for name, level in (("+1.0", 1.0), ("-1.0", -1.0), ("+0.7", 0.7), ("-0.7", -0.7))]
    steps += [(post.SMALL_EDGE, lambda s: step_response(s, small_amplitude, share=0.05)),
              (post.SMALL_NEGATIVE_EDGE, lambda s: step_response(s, -small_amplitude, share=0.05))]
    t = T[::4]
    out = record(steps, t)
    _, fold, upper = small_steps()
    fold, upper = fold[::4], upper[::4]
    columns = [t, 0.9 + out / 2, 0.9 - out / 2, 0.3 + fold / 2, 0.3 - fold / 2, 1.5 + upper / 2, 1.5 - upper / 2]
    names = ["time", "v(voutp)", "v(voutn)", "v(xdut.foldp)", "v(xdut.foldn)", "v(xdut.xota.upp)", "v(xdut.xota.upn)"]
    with open(folder / "settle.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")


def settle_figures(capsys):
    post.settle()
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in lines)}


def test_settle_prints_the_doublet_beside_the_settling_figures(tmp_path, monkeypatch, capsys):
    write_settle_record(tmp_path, 0.05)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = settle_figures(capsys)
    assert figures["final_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["doublet_ratio"] == pytest.approx(TAU_DOUBLET / TAU, rel=0.05)


def test_settle_keeps_its_settling_figures_when_the_doublet_is_refused(tmp_path, monkeypatch, capsys):
    write_settle_record(tmp_path, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = settle_figures(capsys)
    assert figures["final_v"] == pytest.approx(1.0, abs=1e-6)
    assert "error_pct" in figures and "error70_pct" in figures
    assert "doublet_ratio" not in figures
