import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kirb import measure
from ds_post import crossings

PERIOD = 200e-9
P1_END = 94e-9
P2_END = 195e-9
CLK2_EDGE = 100.5e-9


def run_file(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def stage():
    data = measure.read_wrdata(run_file("stage.txt"))
    t, sp, sn, outp, outn, supply = measure.require(data, "time", "v(sp)", "v(sn)", "v(voutp)", "v(voutn)", "i(vdd)")
    vin, vout = sp - sn, outp - outn

    periods = range(8, 17)
    sampled_in = [measure.value_at(t, vin, k * PERIOD + P1_END) for k in periods]
    sampled_out = [measure.value_at(t, vout, k * PERIOD + P2_END) for k in periods]
    error_pct, offset = measure.transfer_error(np.array(sampled_in), np.array(sampled_out))

    current = measure.mean_current(t, supply, 8 * PERIOD, 17 * PERIOD)
    print(f"error_pct = {error_pct:.6g}")
    print(f"offset_mv = {1e3 * offset:.6g}")
    print(f"power_mw = {1e3 * current * vdd():.6g}")


CM_STEP_PERIODS = range(9, 17)
CM_REFERENCE_PERIOD = 8
TRACE_FROM = 40e-9


def cmstep():
    """Differential output that an input common-mode step leaves at each p2 end, and the slow part within p2."""
    data = measure.read_wrdata(run_file("cmstep.txt"))
    t, source, outp, outn = measure.require(data, "time", "v(sp)", "v(voutp)", "v(voutn)")
    vout = outp - outn
    levels = [measure.value_at(t, source, k * PERIOD + P1_END) for k in (CM_REFERENCE_PERIOD,) + tuple(CM_STEP_PERIODS)]
    if max(levels) - min(levels) < 0.1:
        raise SystemExit("cmstep refused: the input common mode does not step")

    reference = measure.value_at(t, vout, CM_REFERENCE_PERIOD * PERIOD + P2_END)
    steps = [measure.value_at(t, vout, k * PERIOD + P2_END) - reference for k in CM_STEP_PERIODS]
    traces = []
    for k in CM_STEP_PERIODS:
        window = (t >= k * PERIOD + CLK2_EDGE + TRACE_FROM) & (t <= k * PERIOD + P2_END)
        traces.append(np.max(np.abs(vout[window] - measure.value_at(t, vout, k * PERIOD + P2_END))))
    print(f"cm_step_uv = {1e6 * measure.worst(np.abs(steps)):.6g}")
    print(f"cm_trace_uv = {1e6 * measure.worst(traces):.6g}")


STEP_EDGES = {"+1.0": 1900.5e-9, "-1.0": 2505.5e-9, "+0.7": 3110.5e-9, "-0.7": 3715.5e-9}
SMALL_EDGE = 4320.5e-9
SMALL_NEGATIVE_EDGE = 4925.5e-9
FINAL_AT = 495e-9
FIT_FROM = 0.02
FIT_TO = 300e-9
# The drawn core leaves a trace of the common-mode loops of up to a few 1e-4 of the step on the
# output difference, so the main term is fitted only down to 1e-3 of it.
MAIN_FLOOR = 1e-3
DOUBLET_FIT_TO = 150e-9
DOUBLET_DELAYS = (1e-9, 2e-9)
DOUBLET_AGREEMENT = 0.25
# A doublet carries a small share of the step. Above this share the output alone cannot tell which term is the
# main loop, so the slower term is taken for the doublet, the worse of the two readings.
AMBIGUOUS_SHARE = 0.25

# nominal output of each step, and the plain period whose p2 end gives the output with no input
STEP_LEVELS = {"+1.0": 1.0, "-1.0": -1.0, "+0.7": 0.7, "-0.7": -0.7}
ZERO_PERIOD = 8
LEVEL_TOLERANCE = 0.01


def output_tau(t, vout, edge, final):
    """Main loop time constant from a step's tail once the error is below FIT_FROM of the step."""
    tail = (t >= edge) & (t <= edge + FIT_TO)
    error = final - vout[tail]
    start = np.argmax(np.abs(error) < FIT_FROM * abs(final))
    return measure.fit_exponential(t[tail][start:] - edge, error[start:], MAIN_FLOOR)


def odd_part(t, *signals):
    """Half the difference of each signal's responses to the +12.5 mV and -12.5 mV steps, on the first one's times.

    The drawn core turns the common-mode disturbance of every phase change into a slow trace on the
    difference signals, which is the same for both steps and cancels here.
    """
    window = (t >= SMALL_EDGE) & (t <= SMALL_EDGE + FINAL_AT + 2e-9)
    shifted = t[window] - SMALL_EDGE + SMALL_NEGATIVE_EDGE
    if shifted[-1] > t[-1]:
        raise measure.MeasureError("the run ends before the -12.5 mV step has settled")
    return (t[window],) + tuple(0.5 * (signal[window] - np.interp(shifted, t, signal)) for signal in signals)


def small_step_tail(t, vout, fold):
    """Time since the end of the charge transfer, the output's error, that instant and the output's final value.

    The charge transfer has ended where the folding-node difference peaks.
    """
    t, out, fold = odd_part(t, vout, fold)
    head = (t >= SMALL_EDGE) & (t <= SMALL_EDGE + 10e-9)
    fold_final = measure.value_at(t, fold, SMALL_EDGE + FINAL_AT)
    fit_from = t[head][np.argmax(np.abs(fold[head] - fold_final))]
    final = measure.value_at(t, out, SMALL_EDGE + FINAL_AT)
    used = (t >= fit_from) & (t <= SMALL_EDGE + FIT_TO)
    return t[used] - fit_from, final - out[used], fit_from, final


def small_step(t, vout, fold):
    """Two-exponential fit of the output's small step, from the end of the charge transfer.

    Returns the fit, its first instant and the output's final value; a second term under the fit floor
    raises BelowFloorError.
    """
    since, error, fit_from, final = small_step_tail(t, vout, fold)
    try:
        fit = measure.fit_two_exponentials(since, error)
    except measure.MeasureError as refusal:
        if "below the fit floor" in str(refusal):
            raise measure.BelowFloorError(str(refusal)) from None
        raise
    return fit, fit_from, final


def labelled(fit):
    """The fit with the slower term as the doublet when the smaller term carries more than AMBIGUOUS_SHARE.

    Returns the fit and whether it was relabelled. Below that share the larger term is the main loop.
    """
    share = abs(fit.a_doublet) / (abs(fit.a_main) + abs(fit.a_doublet))
    if share <= AMBIGUOUS_SHARE or fit.tau_doublet >= fit.tau_main:
        return fit, False
    return measure.TwoExponentialFit(fit.tau_doublet, fit.tau_main, fit.a_doublet, fit.a_main), True


def check_levels(finals, zero):
    """Refuse a record in which a step's final value, less the output with no input, is off its nominal level."""
    for step in finals:
        level = STEP_LEVELS[step]
        if abs(finals[step] - zero - level) > LEVEL_TOLERANCE * abs(level):
            raise measure.MeasureError(
                f"the {step} V step ends at {finals[step]:.6g} V with {zero:.6g} V at no input, "
                f"more than {100 * LEVEL_TOLERANCE:g} % from {level:+g} V")


def doublet_fit(t, signal, fit_from, tau_hint, other=None):
    """One boost loop's doublet fit on the small step. Two starts must agree, and the first one's fit is returned."""
    final = measure.value_at(t, signal, SMALL_EDGE + FINAL_AT)
    fits = []
    for delay in DOUBLET_DELAYS:
        used = (t >= fit_from + delay) & (t <= SMALL_EDGE + DOUBLET_FIT_TO)
        fits.append(measure.fit_main_and_doublet(t[used] - SMALL_EDGE, signal[used] - final, tau_hint,
                                                 slow=True, other=other))
    taus = [fit.tau_doublet for fit in fits]
    if abs(taus[1] / taus[0] - 1) > DOUBLET_AGREEMENT:
        raise measure.MeasureError(f"the doublet moves with the window ({1e9 * taus[0]:.3g} ns, {1e9 * taus[1]:.3g} ns)")
    return fits[0]


def settle():
    data = measure.read_wrdata(run_file("settle.txt"))
    t, outp, outn, foldp, foldn, upp, upn = measure.require(
        data, "time", "v(voutp)", "v(voutn)", "v(xdut.foldp)", "v(xdut.foldn)", "v(xdut.xota.upp)", "v(xdut.xota.upn)")
    vout = outp - outn

    finals = {step: measure.value_at(t, vout, edge + FINAL_AT) for step, edge in STEP_EDGES.items()}
    # a step that is missing or cut short would read as settled
    try:
        check_levels(finals, measure.value_at(t, vout, ZERO_PERIOD * PERIOD + P2_END))
    except measure.MeasureError as refusal:
        raise SystemExit(f"settle refused: {refusal}")
    errors90 = [measure.settle_error_pct(t, vout, STEP_EDGES[s], 90e-9, finals[s]) for s in ("+1.0", "-1.0")]
    errors70 = [measure.settle_error_pct(t, vout, STEP_EDGES[s], 70e-9, finals[s]) for s in ("+1.0", "-1.0")]

    print(f"error_pct = {measure.worst(errors90):.6g}")
    print(f"error70_pct = {measure.worst(errors70):.6g}")
    print(f"final_v = {finals['+1.0']:.6g}")
    print(f"final_neg_v = {finals['-1.0']:.6g}")
    print(f"final_fs_v = {finals['+0.7']:.6g}")
    common = (outp + outn) / 2
    print(f"cm_end_v = {measure.value_at(t, common, STEP_EDGES['+1.0'] + 90e-9):.6g}")

    # The doublet is taken from the output's response to the small steps, which never slew, as a main
    # term and a doublet. A doublet faster than the main loop carries a few % of the step there.
    # a refused fit leaves the doublet without a figure, never the settling rows
    try:
        fit, fit_from, _ = small_step(t, vout, foldp - foldn)
    except measure.BelowFloorError as refusal:
        print(f"no doublet on the output: {refusal}", file=sys.stderr)
        fit = None
    except measure.MeasureError as refusal:
        print(f"doublet refused: {refusal}", file=sys.stderr)
        return
    if fit is None:
        try:
            since, error, fit_from, _ = small_step_tail(t, vout, foldp - foldn)
            tau_main = measure.fit_exponential(since, error, MAIN_FLOOR)
        except measure.MeasureError as refusal:
            print(f"doublet refused, the output is no single exponential: {refusal}", file=sys.stderr)
            return
    else:
        fit, relabelled = labelled(fit)
        if relabelled:
            print(f"the smaller term carries more than {AMBIGUOUS_SHARE:g} of the small step, so the slower "
                  "term is taken for the doublet", file=sys.stderr)
        tau_main = fit.tau_main
        print(f"tau_main_ns = {1e9 * fit.tau_main:.6g}")
        print(f"tau_doublet_ns = {1e9 * fit.tau_doublet:.6g}")
        print(f"doublet_share = {fit.a_doublet / (fit.a_main + fit.a_doublet):.6g}")
        print(f"doublet_ratio = {fit.doublet_ratio:.6g}")
        print("doublet_from_loops = 0")

    # The main loop at full swing, from the tail of the full-scale step.
    try:
        print(f"tau_fs_ns = {1e9 * output_tau(t, vout, STEP_EDGES['+0.7'], finals['+0.7']):.6g}")
    except measure.MeasureError as refusal:
        print(f"full-scale time constant refused: {refusal}", file=sys.stderr)

    # Each boost loop's own doublet is fitted on the nets it holds: boostn on the folding nodes, boostp on
    # the upper folding nodes. What remains of the common-mode loops' trace after the two steps are combined
    # is fitted as a slow term. boostn's ringing doublet reaches the upper folding nodes through the outputs,
    # at nearly the time constant of boostp's own, so the boostp fit holds it at boostn's time constant and
    # ringing. These fits locate each loop's doublet and are printed when they resolve it.
    t, fold, upper = odd_part(t, foldp - foldn, upp - upn)
    boostn = None
    loops = {}
    for name, signal in (("boostn", fold), ("boostp", upper)):
        try:
            loop = doublet_fit(t, signal, fit_from, tau_main, boostn)
        except measure.MeasureError as refusal:
            print(f"{name} doublet refused: {refusal}", file=sys.stderr)
            continue
        if name == "boostn":
            boostn = loop
        loops[name] = loop.tau_doublet
        print(f"{name}_doublet_ns = {1e9 * loop.tau_doublet:.6g}")

    # With no second term above the output's floor, the doublets are read on the nets that the boost loops hold,
    # which share the output's poles. The slower of the two stands in for the output's doublet, a reading and
    # not a proven bound, because a multi-exponential fit places a pole only roughly.
    if fit is None:
        if len(loops) < 2:
            print("doublet refused: no second term on the output and not both boost loops' doublets to read",
                  file=sys.stderr)
            return
        print(f"tau_main_ns = {1e9 * tau_main:.6g}")
        print(f"doublet_ratio = {max(loops.values()) / tau_main:.6g}")
        print("doublet_from_loops = 1")


# a stretched p2 keeps clk2 high for 500 ns, a plain one for at most 100 ns
STRETCHED = 300e-9


def settlegap():
    """The settle row's +1.0 V and -1.0 V steps with longer clock phases, each read 90 ns after clk2 rises.

    Time zero is clk2 crossing vdd/2 at the macro's pin, found in the record, so the same reading serves
    every phase width. p2_delay_ns is the later of the two steps' delays from clk2 to p2 rising at vdd/2.
    """
    data = measure.read_wrdata(run_file("settlegap.txt"))
    t, clk2, p2, outp, outn = measure.require(data, "time", "v(clk2)", "v(xdut.p2)", "v(voutp)", "v(voutn)")
    vout = outp - outn
    half = vdd() / 2

    rises = crossings(t, clk2, half, True, t[0], t[-1])
    falls = crossings(t, clk2, half, False, t[0], t[-1])
    stretched = [rise for rise in rises if not any(rise < fall < rise + STRETCHED for fall in falls)
                 and rise + FINAL_AT <= t[-1]]
    if len(stretched) != 2:
        raise SystemExit(f"settlegap refused: {len(stretched)} stretched clk2 phases in the record, expected 2")
    before = [fall for fall in falls if fall < stretched[0]]
    if not before:
        raise SystemExit("settlegap refused: no plain p2 before the first step")

    steps = dict(zip(("+1.0", "-1.0"), stretched))
    finals = {step: measure.value_at(t, vout, edge + FINAL_AT) for step, edge in steps.items()}
    try:
        check_levels(finals, measure.value_at(t, vout, before[-1] - 0.5e-9))
        delays = [crossings(t, p2, half, True, edge, edge + 50e-9) for edge in steps.values()]
    except measure.MeasureError as refusal:
        raise SystemExit(f"settlegap refused: {refusal}")
    if any(len(found) != 1 for found in delays):
        raise SystemExit("settlegap refused: p2 does not rise once within 50 ns of each stretched clk2")
    errors = {step: measure.settle_error_pct(t, vout, edge, 90e-9, finals[step]) for step, edge in steps.items()}

    print(f"error_pct = {measure.worst(list(errors.values())):.6g}")
    print(f"error_pos_pct = {errors['+1.0']:.6g}")
    print(f"error_neg_pct = {errors['-1.0']:.6g}")
    print(f"p2_delay_ns = {1e9 * max(found[0] - edge for found, edge in zip(delays, steps.values())):.6g}")


def loop_margin(name, first_plot):
    data = measure.read_wrdata(run_file(name))
    f, vx1, ix1, vx2, ix2 = measure.require(
        data, "frequency", f"{first_plot}.vx1", f"{first_plot}.ix1", "vx2", "ix2")
    try:
        return measure.phase_margin(f, measure.tian_loop_gain(vx1, ix1, vx2, ix2))
    except measure.MeasureError as error:
        raise SystemExit(f"{name}: {error}")


def held_operating_point():
    vop, von, vcmo, vip, vin, vcmi = measure.read_values(
        run_file("run.log"), "op_voutp", "op_voutn", "op_vcmo", "op_topp", "op_topn", "op_vcmi")
    output_error = measure.check_p2_operating_point(vop, von, vcmo, vdd())
    input_error = measure.check_p2_input(vip, vin, vcmi)
    print(f"op_cm_mv = {1e3 * output_error:.6g}")
    print(f"op_incm_mv = {1e3 * input_error:.6g}")


def loops():
    held_operating_point()
    pm, ugf = loop_margin("loop_dm.txt", "ac1")
    cm_pm, cm_ugf = loop_margin("loop_cm.txt", "ac3")
    boostn_pm, boostn_ugf = loop_margin("loop_bn.txt", "ac5")
    boostp_pm, boostp_ugf = loop_margin("loop_bp.txt", "ac7")
    print(f"pm_deg = {pm:.6g}")
    print(f"ugf_mhz = {ugf / 1e6:.6g}")
    print(f"cm_pm_deg = {cm_pm:.6g}")
    print(f"cm_ugf_mhz = {cm_ugf / 1e6:.6g}")
    print(f"boost_pm_deg = {min(boostn_pm, boostp_pm):.6g}")
    print(f"boostn_pm_deg = {boostn_pm:.6g}")
    print(f"boostp_pm_deg = {boostp_pm:.6g}")
    print(f"boostn_ugf_mhz = {boostn_ugf / 1e6:.6g}")
    print(f"boostp_ugf_mhz = {boostp_ugf / 1e6:.6g}")


# design currents of the reference and of the testbench's copies of the vbn and vbp diodes, read outside the drawn
# bias; the output branches are left out because their current follows the output common mode, which no loop holds
# while the clocks stand in the sampling state
BRANCHES = {
    "i(vsenseref)": 10e-6,
    "i(vsensen)": 30e-6,
    "i(vsensep)": 10e-6,
}

# Inside kirb_ota only its ports survive extraction, so the core is judged by levels at its ports, each against
# the bias net that sets it and counted from its own rail. A boost amplifier's common-mode loop brings its
# outputs to the cascode bias only once its tail and loop currents flow.
BOOST_LEVELS = {
    ("v(xdut.bnp)", "v(xdut.bnn)"): ("v(xdut.vcn)", "vss"),
    ("v(xdut.bpp)", "v(xdut.bpn)"): ("v(xdut.vcp)", "vdd"),
}

# with the clocks running the common-mode loop is closed, and cmc meets cmref and the folding nodes meet their
# replica only while the tail, sinks, sources and cascodes carry their design currents
LOOP_LEVELS = {
    ("v(xdut.foldp)", "v(xdut.foldn)"): ("v(xdut.xbias.bnx)", "vss"),
    ("v(xdut.cmc)",): ("v(xdut.cmref)", "vss"),
}


def level_errors(data, levels, times):
    t, supply = measure.require(data, "time", "v(vdd)")
    errors = []
    for nets, (reference, rail) in levels.items():
        level = sum(measure.require(data, *nets)) / len(nets)
        target = measure.require(data, reference)[0]
        for when in times:
            base = measure.value_at(t, supply, when) if rail == "vdd" else 0.0
            ratio = (measure.value_at(t, level, when) - base) / (measure.value_at(t, target, when) - base)
            errors.append(100 * (ratio - 1))
    return errors


def bias_error_pct(data, times, levels):
    t = measure.require(data, "time")[0]
    currents = measure.require(data, *BRANCHES)
    errors = []
    for current, design in zip(currents, BRANCHES.values()):
        errors += [100 * (abs(measure.value_at(t, current, when)) / design - 1) for when in times]
    return measure.worst(errors + level_errors(data, levels, times))


# end of the amplifying phase, after the supply ramp and after enable returns
STARTUP_READ = (6.995e-6, 9.995e-6)
BIASRAMP_READ = (59e-6, 71e-6)


def startup():
    data = measure.read_wrdata(run_file("startup.txt"))
    t, outp, outn, vcmo = measure.require(data, "time", "v(voutp)", "v(voutn)", "v(xdut.vcmo)")
    errors = [measure.value_at(t, (outp + outn) / 2 - vcmo, when) for when in STARTUP_READ]
    print(f"cm_error_mv = {1e3 * abs(measure.worst(errors)):.6g}")
    print(f"bias_error_pct = {abs(bias_error_pct(data, STARTUP_READ, BOOST_LEVELS | LOOP_LEVELS)):.6g}")


def biasramp():
    data = measure.read_wrdata(run_file("biasramp.txt"))
    print(f"bias_error_pct = {abs(bias_error_pct(data, BIASRAMP_READ, BOOST_LEVELS)):.6g}")


# Standby readings start this long after en falls, once the phase under way has ended. The supply current is
# averaged over whole periods, the last window and the one before it, so a current that still falls shows.
STANDBY_GRACE = 100e-9
STANDBY_WINDOW = 3 * PERIOD


def standby():
    data = measure.read_wrdata(run_file("standby.txt"))
    t, enable_level, p1, p1e, p2, supply, inp, inn = measure.require(
        data, "time", "v(en)", "v(xdut.p1)", "v(xdut.p1e)", "v(xdut.p2)", "i(vdd)", "i(vsrcp)", "i(vsrcn)")

    high = enable_level > 0.5 * vdd()
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if not high[0] or len(changes) != 1:
        raise measure.MeasureError(f"en must start high and fall once, it changes {len(changes)} times")
    fall = t[changes[0] + 1]
    start = fall + STANDBY_GRACE
    if t[-1] - start < 2 * STANDBY_WINDOW:
        raise measure.MeasureError(f"en is low for {1e6 * (t[-1] - fall):.3f} us, too short for two windows")

    last = measure.mean_current(t, supply, t[-1] - STANDBY_WINDOW, t[-1])
    before = measure.mean_current(t, supply, t[-1] - 2 * STANDBY_WINDOW, t[-1] - STANDBY_WINDOW)
    low = t >= start
    print(f"standby_ua = {1e6 * last:.6g}")
    print(f"standby_drift_ua = {1e6 * (before - last):.6g}")
    print(f"phase_max_v = {max(p1[low].max(), p1e[low].max(), p2[low].max()):.6g}")
    print(f"input_ua = {1e6 * max(np.abs(inp[low]).max(), np.abs(inn[low]).max()):.6g}")


if __name__ == "__main__":
    {"stage": stage, "settle": settle, "loops": loops, "startup": startup, "biasramp": biasramp,
     "standby": standby, "cmstep": cmstep, "settlegap": settlegap}[sys.argv[1]]()
