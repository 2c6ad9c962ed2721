import math
import os
import re
import statistics
import sys

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise as noise_bench
import post
from kirb import deck, measure, model

# the settle testbench's stimulus: its +-1.0 V steps are the ones compared, the others give parameters
COMPARED = {"+1.0": (post.STEP_EDGES["+1.0"], 0.25), "-1.0": (post.STEP_EDGES["-1.0"], -0.25)}
SLEW_STEPS = ("+0.7", "-0.7")
SMALL_STEP_V = 0.05
SETTLED_AT = 90e-9

# shorted input: the last three of the nine plain periods
ZERO_PERIODS = (6, 7, 8)

# the main term is fitted on the small step's output from 30 % of the step down
MAIN_FROM = 0.3
SLEW_WINDOW = 30e-9
KICK_WINDOW = 3e-9
DELAY_LIMIT = 5e-9

SINE_CYCLES = 1031
SINE_SAMPLES = 4096
SEED = 1

CAPS_CONTROL = f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @itopp[acmag] = 1
alter @itopn[acmag] = 1
alter @itopn[acphase] = 180
ac dec 5 {noise_bench.CAP_FREQUENCY} {10 * noise_bench.CAP_FREQUENCY}
let vtop1 = v(topp) - v(topn)
alter @itopp[acmag] = 0
alter @itopn[acmag] = 0
alter @ioutp[acmag] = 1
alter @ioutn[acmag] = 1
alter @ioutn[acphase] = 180
ac dec 5 {noise_bench.CAP_FREQUENCY} {10 * noise_bench.CAP_FREQUENCY}
let vtop3 = v(topp) - v(topn)
let vout3 = v(voutp) - v(voutn)
alter @ioutp[acmag] = 0
alter @ioutn[acmag] = 0
alter @vsrcp[acmag] = 1
alter @vsrcn[acmag] = 1
alter @vsrcn[acphase] = 180
ac dec 5 {noise_bench.CAP_FREQUENCY} {10 * noise_bench.CAP_FREQUENCY}
let vtop2 = v(topp) - v(topn)
let vbottom2 = v(vinp) - v(vinn)
wrdata network.txt ac1.vtop1 ac2.vtop3 ac2.vout3 vtop2 vbottom2
.endc
"""

STEPS_CONTROL = """
.control
set num_threads=1
option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13
save v(voutp) v(voutn) v(xdut.foldp) v(xdut.foldn) v(xdut.topp) v(xdut.topn)
tran 0.05n 5.43u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(voutp) v(voutn) v(xdut.foldp) v(xdut.foldn) v(xdut.topp) v(xdut.topn)
.endc
"""

GAIN_POINT = re.compile(r"^point (\S+): gain (\S+) dB")
GAIN_OUTPUTS = (-1.0, -0.7, 0.0, 0.7, 1.0)


class BenchError(RuntimeError):
    pass


def source(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


def circuit_of(text):
    """A deck's circuit: no title, includes, control section or .end."""
    lines, control = [], False
    for line in text.splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and not word.startswith(".include") and word != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, name, title, body, control="", sparse=False):
    """Run one block deck and return its log."""
    with open(deck.run(folder, name, title, body, control, sparse)) as log:
        return log.read()


# amplifier alone

def amplifier_gain(folder):
    gain = source("gain.sp")
    return gain_points(simulate(folder, "gain", "kirb model, main amplifier dc gain", circuit_of(gain),
                                control_of(gain)))


def gain_points(log):
    """Output levels and gains in dB from the gain testbench's 'point' lines, in rising output."""
    points = {}
    for line in log.splitlines():
        match = GAIN_POINT.match(line.strip())
        if match:
            try:
                points[float(match.group(1))] = float(match.group(2).rstrip(","))
            except ValueError:
                raise BenchError(f"garbled gain point: {line.strip()!r}") from None
    if "servo missed" in log or len(points) != len(GAIN_OUTPUTS) or set(points) != set(GAIN_OUTPUTS):
        raise BenchError(f"the gain run gave the points {sorted(points)} of {GAIN_OUTPUTS} or missed its servo")
    outputs = tuple(sorted(points))
    return outputs, tuple(points[vout] for vout in outputs)


def control_of(text):
    start = text.lower().index(".control")
    end = text.lower().index(".endc") + len(".endc")
    return text[start:end] + "\n"


# capacitances and noise in the amplifying phase

def capacitances(folder):
    """cs and cf from the sampling network alone, the rest of the top plate from the stage in the same state."""
    simulate(folder, "network", "kirb model, sampling network", source("model_caps.cir"), CAPS_CONTROL)
    cs, cf = network_capacitances(measure.read_wrdata(os.path.join(folder, "network.txt")))
    simulate(folder, "captop", "kirb model, top-plate capacitance", source("captop.cir"), noise_bench.CAP_CONTROL)
    ctop, _ = noise_bench.top_plate_capacitance(folder)
    return cs, cf, ctop - cs - cf


def network_capacitances(data):
    """A differential +-1 A on the top plates gives 2 / (j omega C) across them. The bottom plates' and the
    outputs' swings reach the top plates through cs and cf in proportion to their share of C."""
    f, vtop1, vtop3, vout3, vtop2, vbottom2 = measure.require(
        data, "frequency", "ac1.vtop1", "ac2.vtop3", "ac2.vout3", "vtop2", "vbottom2")
    omega = 2 * math.pi * f[0]
    if not vtop1[0].imag < 0:
        raise BenchError(f"the top plates do not load the current source as a capacitance ({vtop1[0]:.4g} V)")
    total = -2 / (omega * vtop1[0].imag)
    return total * abs(vtop2[0] / vbottom2[0]), total * abs(vtop3[0] / vout3[0])


def noise(folder, temp, cs, cf, cp):
    simulate(folder, "noise", "kirb model, p2 held", source("p2hold.cir"), noise_bench.NOISE_CONTROL, sparse=True)
    data = measure.read_wrdata(os.path.join(folder, "noise.txt"))
    f, onoise = measure.require(data, "frequency", "onoise_spectrum")
    _, amplifier, ktc = measure.input_noise_uv(f, onoise, model.NOMINAL_GAIN, temp, cs, cf, cp)
    return ktc * 1e-6, amplifier * 1e-6


# the stage's steps

def gap_share(t, vout):
    """Output at the p2 edge over the settled output, the mean of the +-0.7 V steps."""
    shares = []
    for name in SLEW_STEPS:
        edge = post.STEP_EDGES[name]
        shares.append(measure.value_at(t, vout, edge) / measure.value_at(t, vout, edge + post.FINAL_AT))
    return statistics.mean(shares)


def small_step(t, vout, fold, gap):
    """Main and doublet time constants, the doublet's share of the output and the delay, from the +-12.5 mV steps.

    Both terms come from the settle testbench's two-exponential fit of the output. The delay and the
    doublet's share are those that put a whole step, less the gap's share, at the delay in the two terms:
    a e^(d / tau) = (1 - k) step and b e^(d / tau_doublet) = k step.
    """
    try:
        fit, fit_from, final = post.small_step(t, vout, fold)
    except measure.BelowFloorError as refusal:
        print(f"no doublet on the output: {refusal}", file=sys.stderr)
        fit, fit_from, final = None, None, None
    if fit is None:
        t, out = post.odd_part(t, vout)
        final = measure.value_at(t, out, post.SMALL_EDGE + post.FINAL_AT)
    if abs(final / SMALL_STEP_V - 1) > 0.05:
        raise BenchError(f"the small step moved the output {1e3 * final:.2f} mV, not {1e3 * SMALL_STEP_V:.0f} mV")
    step = final * (1 - gap)

    if fit is None:
        # one exponential from 30 % of the step down, and no doublet
        tail = (t >= post.SMALL_EDGE) & (t <= post.SMALL_EDGE + post.FIT_TO)
        error = final - out[tail]
        begin = np.argmax(np.abs(error) < MAIN_FROM * abs(step))
        since = t[tail][begin:] - post.SMALL_EDGE
        tau_main = measure.fit_exponential(since, error[begin:], post.MAIN_FLOOR)
        used = np.abs(error[begin:]) >= post.MAIN_FLOOR * abs(error[begin])
        _, intercept = np.polyfit(since[used], np.log(np.abs(error[begin:][used])), 1)
        return tau_main, tau_main, 0.0, tau_main * (intercept - math.log(abs(step)))

    start = fit_from - post.SMALL_EDGE
    main = fit.a_main * math.exp(start / fit.tau_main)
    doublet = fit.a_doublet * math.exp(start / fit.tau_doublet)

    def whole(d):
        return (main * math.exp(-d / fit.tau_main) + doublet * math.exp(-d / fit.tau_doublet)) / step - 1

    # a doublet of the other sign can give a second root, far from the edge
    grid = np.linspace(-DELAY_LIMIT, DELAY_LIMIT, 1001)
    values = np.array([whole(d) for d in grid])
    changes = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if len(changes) == 0:
        raise BenchError(f"no delay within +-{1e9 * DELAY_LIMIT:g} ns fits the small step's two terms "
                         f"({main:.4g} V, {doublet:.4g} V at the edge)")
    roots = [brentq(whole, grid[i], grid[i + 1], xtol=1e-15) for i in changes]
    delay = min(roots, key=abs)
    share = doublet * math.exp(-delay / fit.tau_doublet) / step
    return fit.tau_main, fit.tau_doublet, share, delay


def slew_rate(t, vout):
    """Steepest output slope of the +-0.7 V steps, the mean of both.

    The slope is taken once the output is back from its first kick the wrong way, which is charge fed
    through the capacitors as p2 closes and not the amplifier's current.
    """
    rates = []
    for name in SLEW_STEPS:
        edge = post.STEP_EDGES[name]
        sign = 1.0 if name.startswith("+") else -1.0
        if sign * measure.value_at(t, vout, edge + post.FINAL_AT) <= 0:
            raise BenchError(f"the {name} V step ends on the wrong side of zero")
        kick = (t >= edge) & (t <= edge + KICK_WINDOW)
        lowest = t[kick][np.argmin(sign * vout[kick])]
        level = measure.value_at(t, vout, edge)
        back = (t >= lowest) & (sign * (vout - level) >= 0)
        if not np.any(back):
            raise BenchError(f"the {name} V step never comes back from its first kick")
        window = (t >= t[back][0]) & (t <= edge + SLEW_WINDOW)
        rates.append(float(np.max(sign * np.gradient(vout[window], t[window]))))
    return statistics.mean(rates), rates


def shorted_input(t, vout, top, beta):
    """Output with the input shorted, split into the amplifier's offset and the charge-injection pedestal."""
    when = [k * post.PERIOD + post.P2_END for k in ZERO_PERIODS]
    zero = statistics.median(measure.value_at(t, vout, w) for w in when)
    summing = statistics.median(measure.value_at(t, top, w) for w in when)
    offset_output = summing / beta
    return offset_output / model.NOMINAL_GAIN, zero - offset_output


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])

    outputs, gains = amplifier_gain(folder)
    cs, cf, cp = capacitances(folder)
    ktc, amplifier_noise = noise(folder, temp, cs, cf, cp)
    beta = cf / (cs + cf + cp)

    simulate(folder, "steps", "kirb model, the settle testbench's steps", circuit_of(source("settle.sp")),
             STEPS_CONTROL)
    data = measure.read_wrdata(os.path.join(folder, "steps.txt"))
    t, outp, outn, foldp, foldn, topp, topn = measure.require(
        data, "time", "v(voutp)", "v(voutn)", "v(xdut.foldp)", "v(xdut.foldn)", "v(xdut.topp)", "v(xdut.topn)")
    vout = outp - outn
    gap = gap_share(t, vout)
    tau_main, tau_doublet, share, delay = small_step(t, vout, foldp - foldn, gap)
    slew, _ = slew_rate(t, vout)
    offset, pedestal = shorted_input(t, vout, topp - topn, beta)

    parameters = model.Parameters(
        cs=cs, cf=cf, cp=cp, gain_outputs=outputs, gain_db=gains,
        tau_main=tau_main, tau_doublet=tau_doublet, doublet_share=share, slew_rate=slew, delay=delay, gap_share=gap,
        offset=offset, pedestal=pedestal, ktc_noise=ktc, amplifier_noise=amplifier_noise)
    with open(os.path.join(folder, "parameters.txt"), "w") as out:
        out.write(model.format_parameters(parameters))
    stage = model.Stage(parameters)

    # the compared steps
    differences, transistor_errors, model_errors, settle_errors = [], [], [], []
    for name, (edge, vin) in COMPARED.items():
        transistor = measure.value_at(t, vout, edge + SETTLED_AT)
        predicted = stage.output(vin, SETTLED_AT)
        differences.append(predicted - transistor)
        transistor_errors.append(100 * (transistor - model.NOMINAL_GAIN * vin) / model.FULL_SCALE)
        model_errors.append(stage.error_pct(vin, SETTLED_AT))
        final = stage.settled_output(vin)
        settle_errors.append(100 * (predicted - final) / abs(final))
        print(f"step {name}: transistors {transistor:.7f} V, model {predicted:.7f} V", file=sys.stderr)

    # a -1 dBFS sine, each sample one conversion read at the end of p2
    vin = model.sine_input(SINE_SAMPLES, SINE_CYCLES)
    out = stage.convert(vin, model.READ_AT, rng=np.random.default_rng(SEED))
    spectrum = model.spectrum(out)
    frequencies = np.arange(len(spectrum)) / (model.PERIOD * SINE_SAMPLES)
    np.savetxt(os.path.join(folder, "spectrum.txt"), np.column_stack([frequencies, spectrum]),
               header="frequency_hz power_dbfs", comments="", fmt="%.6g")
    sndr = model.sndr_db(out, SINE_CYCLES)

    print(f"cs_pf = {1e12 * cs:.6g}")
    print(f"cf_pf = {1e12 * cf:.6g}")
    print(f"cp_pf = {1e12 * cp:.6g}")
    print(f"beta = {beta:.6g}")
    print(f"gain_db = {min(gains):.6g}")
    print(f"tau_main_ns = {1e9 * tau_main:.6g}")
    print(f"tau_doublet_ns = {1e9 * tau_doublet:.6g}")
    print(f"doublet_share = {share:.6g}")
    print(f"delay_ns = {1e9 * delay:.6g}")
    print(f"gap_share = {gap:.6g}")
    print(f"slew_v_per_us = {1e-6 * slew:.6g}")
    print(f"offset_uv = {1e6 * offset:.6g}")
    print(f"pedestal_uv = {1e6 * pedestal:.6g}")
    print(f"ktc_uv = {1e6 * ktc:.6g}")
    print(f"amplifier_noise_uv = {1e6 * amplifier_noise:.6g}")
    print(f"transistor_error_pct = {measure.worst(transistor_errors):.6g}")
    print(f"error_pct = {measure.worst(model_errors):.6g}")
    print(f"settle_pct = {max(abs(e) for e in settle_errors):.6g}")
    print(f"agreement_pct = {100 * max(abs(d) for d in differences) / model.FULL_SCALE:.6g}")
    print(f"sndr_db = {sndr:.6g}")


if __name__ == "__main__":
    main()
