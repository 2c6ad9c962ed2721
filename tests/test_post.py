import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402

VDD = 1.8
FULL_SCALE = 1.4
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# the decks' own sources

def deck_lines(name):
    """Lines of a deck with continuations joined and comments dropped."""
    lines = []
    for line in (ROOT / "benches" / name).read_text().splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def deck_parameters(lines):
    parameters = {"vdd": VDD}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                parameters[name] = spice_number(value, parameters)
    return parameters


def spice_number(token, parameters):
    if token.startswith("{"):
        return float(eval(token[1:-1], {"__builtins__": {}}, parameters))
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", token.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {token}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def source(name, deck):
    """Kind and numbers of a PWL or PULSE source in a deck."""
    lines = deck_lines(deck)
    parameters = deck_parameters(lines)
    for line in lines:
        fields = line.split(None, 3)
        if fields and fields[0].lower() == name:
            match = re.fullmatch(r"(pwl|pulse)\((.*)\)", fields[3].strip().lower())
            return match.group(1), [spice_number(token, parameters) for token in match.group(2).split()]
    raise KeyError(f"{name} not in {deck}")


def pwl(name, deck):
    kind, numbers = source(name, deck)
    assert kind == "pwl"
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def pulse_edges(name, deck, periods):
    """Rise start, rise end, fall start and fall end of each period of a PULSE source."""
    kind, (low, high, delay, rise, fall, width, period) = source(name, deck)
    assert kind == "pulse" and low == 0 and high == VDD
    starts = delay + period * np.arange(periods)
    return [(s, s + rise, s + rise + width, s + rise + width + fall) for s in starts]


def pwl_edges(times, values):
    """Rising and falling edges of a clock PWL, each as its start and end."""
    rising, falling = [], []
    for k in range(len(times) - 1):
        if values[k] == 0 and values[k + 1] == VDD:
            rising.append((times[k], times[k + 1]))
        elif values[k] == VDD and values[k + 1] == 0:
            falling.append((times[k], times[k + 1]))
    return rising, falling


# An ideal stage on the decks' clocks. The output settles from the moment the amplifying phase opens (midway up
# the clk2 edge) towards 4 (1 + gain error) times the input that p1 sampled, and is reset once clk2 has fallen.

def settling_error(since, tau, share=0.0, tau_doublet=1.0):
    return (1 - share) * np.exp(-since / tau) + share * np.exp(-since / tau_doublet)


def stage_output(t, openings, closings, targets, responses):
    out = np.zeros_like(t)
    for opened, closed, target, response in zip(openings, closings, targets, responses):
        inside = (t >= opened) & (t <= closed)
        out[inside] = target * (1 - settling_error(t[inside] - opened, *response))
    return out


def write_record(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


# settle testbench

SETTLE_T = np.arange(0, 5.43e-6, 0.2e-9)
SETTLE_STEPS = ("+1.0", "-1.0", "+0.7", "-0.7", "small", "small_negative")
MAIN_TAU = 8e-9


def settle_clocks():
    rising, falling = pwl_edges(*pwl("vclk2", "settle.sp"))
    openings = np.array([(start + end) / 2 for start, end in rising])
    closings = np.array([end for _, end in falling])
    _, clk1_falls = pwl_edges(*pwl("vclk1", "settle.sp"))
    samples = np.array([start for start, _ in clk1_falls])
    return openings, closings, samples


def settle_inputs(samples):
    times, plus = pwl("vsrcp", "settle.sp")
    _, minus = pwl("vsrcn", "settle.sp")
    return np.interp(samples, times, plus - minus)


def settle_record(folder, responses=None, offset=0.0, damage=None, fold_doublets=(2.2e-9, 3.0e-9),
                  output_doublet=(0.05, 2e-9)):
    """The settle testbench's record for an ideal stage, each stretched step settling as responses gives.

    responses maps a step of SETTLE_STEPS to (tau, share, tau_doublet); the plain periods settle at MAIN_TAU.
    Returns the openings of the stretched steps, in the order of SETTLE_STEPS.
    """
    openings, closings, samples = settle_clocks()
    targets = 4 * settle_inputs(samples) + offset
    stretched = np.flatnonzero(closings - openings > 300e-9)
    assert len(stretched) == len(SETTLE_STEPS)

    plain = (MAIN_TAU, *output_doublet)
    steps = dict.fromkeys(SETTLE_STEPS, plain)
    steps.update(responses or {})
    chosen = [plain] * len(openings)
    for index, step in zip(stretched, SETTLE_STEPS):
        chosen[index] = steps[step]
    out = stage_output(SETTLE_T, openings, closings, targets, chosen)
    if damage:
        out = damage(SETTLE_T, out)

    # the folding nodes carry the main term and boostn's doublet, the upper folding nodes boostp's
    fold, upper = np.zeros_like(SETTLE_T), np.zeros_like(SETTLE_T)
    for index in stretched[-2:]:
        inside = (SETTLE_T >= openings[index]) & (SETTLE_T <= closings[index])
        since = np.maximum(SETTLE_T[inside] - openings[index] - 0.7e-9, 0)
        level = targets[index] / 0.05
        tau = steps[SETTLE_STEPS[list(stretched).index(index)]][0]
        fold[inside] = level * (1e-3 * (1 - np.exp(-since / tau)) + 2.5e-3 * np.exp(-since / fold_doublets[0])) * (since > 0)
        upper[inside] = level * (0.5e-3 * (1 - np.exp(-since / tau)) - 1.2e-3 * np.exp(-since / fold_doublets[1])) * (since > 0)

    write_record(folder / "settle.txt", {
        "time": SETTLE_T, "v(voutp)": 0.9 + out / 2, "v(voutn)": 0.9 - out / 2,
        "v(xdut.foldp)": 0.3 + fold / 2, "v(xdut.foldn)": 0.3 - fold / 2,
        "v(xdut.xota.upp)": 1.5 + upper / 2, "v(xdut.xota.upn)": 1.5 - upper / 2})
    return openings[stretched]


def run_settle(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.settle()
    captured = capsys.readouterr()
    return figures(captured.out), captured.err


@pytest.mark.parametrize("positive, negative", [
    ((15e-9, 0.0, 1.0), (10e-9, 0.0, 1.0)),
    ((10e-9, 0.0, 1.0), (15e-9, 0.0, 1.0)),
    ((12e-9, 0.04, 2e-9), (9e-9, 0.1, 25e-9)),
])
def test_settle_errors_known_answer(tmp_path, monkeypatch, capsys, positive, negative):
    settle_record(tmp_path, {"+1.0": positive, "-1.0": negative})
    found, _ = run_settle(tmp_path, monkeypatch, capsys)

    # the readings 90 ns and 70 ns after the amplifying phase opens, against the value at the end of p2
    expected = {}
    for name, delay in (("error_pct", 90e-9), ("error70_pct", 70e-9)):
        expected[name] = max(100 * settling_error(delay, *response) / (1 - settling_error(495e-9, *response))
                             for response in (positive, negative))
    assert found["error_pct"] == pytest.approx(expected["error_pct"], rel=2e-3)
    assert found["error70_pct"] == pytest.approx(expected["error70_pct"], rel=2e-3)
    assert found["final_v"] == pytest.approx(1.0, abs=1e-6)
    assert found["final_neg_v"] == pytest.approx(-1.0, abs=1e-6)


def test_settle_edges_are_the_decks(tmp_path):
    openings = settle_record(tmp_path)
    for step, opening in zip(("+1.0", "-1.0", "+0.7", "-0.7"), openings):
        assert post.STEP_EDGES[step] == pytest.approx(opening, abs=1e-12)
    assert post.SMALL_EDGE == pytest.approx(openings[4], abs=1e-12)
    assert post.SMALL_NEGATIVE_EDGE == pytest.approx(openings[5], abs=1e-12)


# a step that never arrives

def flat_from(start, stop, level=None):
    def damage(t, out):
        held = (t >= start) & (t < stop)
        out = out.copy()
        out[held] = out[np.flatnonzero(held)[0] - 1] if level is None else level
        return out
    return damage


@pytest.mark.parametrize("step, level", [("-1.0", None), ("-1.0", 0.0), ("+1.0", 0.985), ("+0.7", -0.7),
                                         ("-0.7", -0.69)])
def test_settle_refuses_a_step_off_its_level(tmp_path, monkeypatch, capsys, step, level):
    edges = settle_record(tmp_path)
    index = SETTLE_STEPS.index(step)
    # the outputs hold the step before, or sit at a wrong level, through the whole stretched p2
    start = edges[index - 1] + 450e-9 if level is None else edges[index] - 1e-9
    damage = flat_from(start, edges[index] + 500e-9, level)
    settle_record(tmp_path, damage=damage)
    with pytest.raises(SystemExit, match=f"the {re.escape(step)} V step ends at"):
        run_settle(tmp_path, monkeypatch, capsys)


def test_settle_takes_a_mismatch_offset_out_of_the_levels(tmp_path, monkeypatch, capsys):
    settle_record(tmp_path, offset=-19e-3)
    found, _ = run_settle(tmp_path, monkeypatch, capsys)
    assert found["final_fs_v"] == pytest.approx(0.681, abs=1e-6)


def test_settle_refusal_exits_nonzero(tmp_path):
    edges = settle_record(tmp_path)
    settle_record(tmp_path, damage=flat_from(edges[0] + 450e-9, edges[1] + 500e-9))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "settle"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "settle refused: the -1.0 V step ends at 1 V" in run.stderr
    assert "error_pct" not in run.stdout


# the doublet on the output's small steps

def small_responses(share, tau_doublet, tau=MAIN_TAU):
    return {"small": (tau, share, tau_doublet), "small_negative": (tau, share, tau_doublet)}


@pytest.mark.parametrize("share, tau_doublet", [(0.05, 2e-9), (0.09, 2.4e-9), (-0.04, 1.2e-9), (0.2, 1.6e-9),
                                                (0.03, 12e-9)])
def test_doublet_ratio_of_a_clean_record(tmp_path, monkeypatch, capsys, share, tau_doublet):
    settle_record(tmp_path, small_responses(share, tau_doublet))
    found, _ = run_settle(tmp_path, monkeypatch, capsys)
    assert found["doublet_ratio"] == pytest.approx(tau_doublet / MAIN_TAU, rel=0.03)
    assert found["tau_main_ns"] == pytest.approx(1e9 * MAIN_TAU, rel=0.03)
    assert found["doublet_from_loops"] == 0


@pytest.mark.parametrize("share, tau_doublet", [(0.55, 12e-9), (0.55, 16e-9), (0.7, 16e-9), (0.6, 24e-9),
                                                (0.3, 12e-9)])
def test_slow_doublet_with_a_large_share_fails_the_row(tmp_path, monkeypatch, capsys, share, tau_doublet):
    settle_record(tmp_path, small_responses(share, tau_doublet))
    found, _ = run_settle(tmp_path, monkeypatch, capsys)
    limit = 1.0
    assert "doublet_ratio" not in found or found["doublet_ratio"] > limit
    if "doublet_ratio" in found:
        assert found["doublet_ratio"] == pytest.approx(tau_doublet / MAIN_TAU, rel=0.03)


# no doublet above the output's floor

def test_doublet_read_on_the_boost_loops_under_the_floor(tmp_path, monkeypatch, capsys):
    settle_record(tmp_path, small_responses(0.0, 1.0))
    found, err = run_settle(tmp_path, monkeypatch, capsys)
    assert "no doublet on the output" in err
    assert found["doublet_from_loops"] == 1
    assert found["tau_main_ns"] == pytest.approx(1e9 * MAIN_TAU, rel=0.01)
    assert found["doublet_ratio"] == pytest.approx(3.0e-9 / MAIN_TAU, rel=0.05)


def test_slow_boost_loop_under_the_output_floor_fails_the_row(tmp_path, monkeypatch, capsys):
    settle_record(tmp_path, small_responses(0.0, 1.0), fold_doublets=(2.2e-9, 16e-9))
    found, _ = run_settle(tmp_path, monkeypatch, capsys)
    assert "doublet_ratio" not in found or found["doublet_ratio"] > 1.0


def test_no_doublet_anywhere_gives_no_figure(tmp_path, monkeypatch, capsys):
    settle_record(tmp_path, small_responses(0.0, 1.0), fold_doublets=(1e-15, 1e-15))
    found, err = run_settle(tmp_path, monkeypatch, capsys)
    assert "doublet_ratio" not in found
    assert "doublet refused" in err
    assert "error_pct" in found


# stage testbench

STAGE_T = np.arange(0, 3.4e-6 + 0.05e-9, 0.1e-9)
STAGE_PERIODS = 17
COLUMN_TAU = 8e-9


def stage_record(folder, gain_error, offset, tau, idle_current, clocked_current):
    """The stage testbench's record for an ideal stage whose input column settles in p1."""
    clk1 = pulse_edges("vclk1", "stage.sp", STAGE_PERIODS)
    clk2 = pulse_edges("vclk2", "stage.sp", STAGE_PERIODS)
    samples = np.array([fall for _, _, fall, _ in clk1])
    openings = np.array([(start + end) / 2 for start, end, _, _ in clk2])
    closings = np.array([end for _, _, _, end in clk2])
    reads = np.array([fall for _, _, fall, _ in clk2])

    # each change of the source reaches the stage through the column with COLUMN_TAU
    times, plus = pwl("vsrcp", "stage.sp")
    _, minus = pwl("vsrcn", "stage.sp")
    source_level = np.interp(STAGE_T, times, plus - minus)
    vin = source_level.copy()
    for k in range(1, len(times)):
        if plus[k] - minus[k] != plus[k - 1] - minus[k - 1]:
            middle = (times[k - 1] + times[k]) / 2
            late = STAGE_T > times[k]
            vin[late] -= (plus[k] - minus[k] - plus[k - 1] + minus[k - 1]) * np.exp(-(STAGE_T[late] - middle) / COLUMN_TAU)

    sampled = np.interp(samples, STAGE_T, vin)
    targets = 4 * (1 + gain_error) * sampled + offset
    out = stage_output(STAGE_T, openings, closings, targets, [(tau,)] * STAGE_PERIODS)

    _, (low, high, delay, rise, fall, width, period) = source("vclk2", "stage.sp")
    phase = np.mod(STAGE_T - delay, period)
    clk2 = np.interp(phase, [0, rise, rise + width, rise + width + fall, period], [0, 1, 1, 0, 0])
    supply = -(idle_current + clocked_current * clk2)

    incm = deck_parameters(deck_lines("stage.sp"))["incm"]
    write_record(folder / "stage.txt", {
        "time": STAGE_T, "v(sp)": incm + vin / 2, "v(sn)": incm - vin / 2,
        "v(voutp)": 0.9 + out / 2, "v(voutn)": 0.9 - out / 2, "i(vdd)": supply})

    # the answer at the decks' own instants, periods 8 to 16
    measured = range(8, 17)
    vin_k = sampled[list(measured)]
    vout_k = np.array([targets[k] * (1 - math.exp(-(reads[k] - openings[k]) / tau)) for k in measured])
    residual = vout_k - 4 * vin_k
    mean_current = idle_current + clocked_current * (rise / 2 + width + fall / 2) / period
    return {"error_pct": 100 * np.max(np.abs(residual - residual.mean())) / FULL_SCALE,
            "offset_mv": 1e3 * residual.mean(), "power_mw": 1e3 * mean_current * VDD}


@pytest.mark.parametrize("gain_error, offset, tau", [(-2e-3, 3e-3, 8e-9), (1e-3, -12e-3, 12e-9), (0.0, 0.0, 6e-9)])
def test_stage_known_answer(tmp_path, monkeypatch, capsys, gain_error, offset, tau):
    expected = stage_record(tmp_path, gain_error, offset, tau, 0.35e-3, 0.2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.stage()
    found = figures(capsys.readouterr().out)
    assert found["error_pct"] == pytest.approx(expected["error_pct"], abs=2e-3)
    assert found["offset_mv"] == pytest.approx(expected["offset_mv"], abs=2e-3)
    assert found["power_mw"] == pytest.approx(expected["power_mw"], rel=1e-4)


# common-mode step

def cmstep_record(path, shift, trace, tau=10e-9):
    """The deck's input source; each p2 opens onto a decaying trace and, after the first step, ends at shift."""
    _, points = source("vsrc", "cmstep.sp")
    t = np.arange(0, 3.4e-6, 0.1e-9)
    level = np.interp(t, points[0::2], points[1::2])
    stepped = t >= points[4]
    vout = np.where(stepped, shift, 0.0)
    for k in range(17):
        edge = k * post.PERIOD + post.CLK2_EDGE
        inside = (t >= edge) & (t <= k * post.PERIOD + post.P2_END)
        vout = vout + np.where(inside, trace * np.exp(-(t - edge) / tau), 0.0)
    from records import write_wrdata
    write_wrdata(path / "cmstep.txt", {"time": t, "v(sp)": level, "v(voutp)": 0.9 + vout / 2, "v(voutn)": 0.9 - vout / 2})


@pytest.mark.parametrize("shift,trace", [(3e-6, 40e-6), (-3e-6, 40e-6), (1e-6, -80e-6)])
def test_cmstep_known_answer(run, capsys, shift, trace):
    cmstep_record(run, shift, trace)
    post.cmstep()
    found = figures(capsys.readouterr().out)
    assert found["cm_step_uv"] == pytest.approx(1e6 * abs(shift), abs=0.02)
    # the trace is read from 40 ns after the clk2 edge to the end of p2
    end = post.P2_END - post.CLK2_EDGE
    expected = abs(trace) * (math.exp(-post.TRACE_FROM / 10e-9) - math.exp(-end / 10e-9))
    assert found["cm_trace_uv"] == pytest.approx(1e6 * expected, rel=0.02)


def test_cmstep_refuses_a_flat_input(run, capsys):
    cmstep_record(run, 3e-6, 40e-6)
    from records import write_wrdata
    data = np.loadtxt(run / "cmstep.txt", skiprows=1)
    write_wrdata(run / "cmstep.txt", {"time": data[:, 0], "v(sp)": np.full(len(data), 0.9),
                                      "v(voutp)": data[:, 2], "v(voutn)": data[:, 3]})
    with pytest.raises(SystemExit, match="does not step"):
        post.cmstep()


def test_cmstep_refuses_a_missing_output(run):
    from records import write_wrdata
    write_wrdata(run / "cmstep.txt", {"time": np.arange(0, 3.4e-6, 1e-9), "v(sp)": np.full(3400, 0.9)})
    with pytest.raises(Exception):
        post.cmstep()


# settlegap testbench: the settle row's 1.0 V steps with longer clock phases

GAP_T = np.arange(0, 3.01e-6, 0.2e-9)


def clock_wave(t, edges):
    """A clock with 1 ns edges from (rise start, fall start) pairs."""
    wave = np.zeros_like(t)
    for rise, fall in edges:
        wave = np.maximum(wave, np.clip(np.minimum(t - rise, fall + 1e-9 - t) / 1e-9, 0, 1))
    return VDD * wave


def settlegap_record(folder, width, delay, responses, levels=(1.0, -1.0), p2=True, drop=None):
    """The settlegap testbench's record for an ideal stage: p2 opens delay after clk2 crosses vdd/2."""
    plain = [(200e-9 * k + 100e-9, 200e-9 * k + 100e-9 + width) for k in range(9)]
    stretched = [(1900e-9, 2400e-9), (2600e-9 - width, 3100e-9 - width)]
    clk2 = clock_wave(GAP_T, plain + stretched)
    # every edge crosses vdd/2 half way up, so p2 crosses it delay after clk2 does
    phase = clock_wave(GAP_T, [(rise + delay, fall) for rise, fall in plain + stretched])
    out = np.zeros_like(GAP_T)
    for (rise, fall), level, response in zip(stretched, levels, responses):
        opened = rise + 0.5e-9 + delay
        inside = (GAP_T >= opened) & (GAP_T <= fall)
        out[inside] = level * (1 - settling_error(GAP_T[inside] - opened, *response))
    columns = {"time": GAP_T, "v(clk2)": clk2, "v(xdut.p2)": phase if p2 else np.zeros_like(GAP_T),
               "v(voutp)": 0.9 + out / 2, "v(voutn)": 0.9 - out / 2}
    if drop:
        del columns[drop]
    write_record(folder / "settlegap.txt", columns)


def run_settlegap(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.settlegap()
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("width, delay, positive, negative", [
    (100e-9, 4.2e-9, (12e-9,), (10e-9,)),
    (100e-9, 4.2e-9, (10e-9,), (12e-9,)),
    (97.5e-9, 1.6e-9, (11e-9, 0.05, 2e-9), (9e-9,)),
    (95e-9, 0.7e-9, (9e-9,), (11e-9, 0.05, 2e-9)),
])
def test_settlegap_known_answer(tmp_path, monkeypatch, capsys, width, delay, positive, negative):
    settlegap_record(tmp_path, width, delay, (positive, negative))
    found = run_settlegap(tmp_path, monkeypatch, capsys)

    # read 90 ns after clk2 crosses vdd/2, so p2's delay counts against the step
    errors = [100 * settling_error(90e-9 - delay, *response) / (1 - settling_error(495e-9 - delay, *response))
              for response in (positive, negative)]
    assert found["error_pos_pct"] == pytest.approx(errors[0], rel=2e-3)
    assert found["error_neg_pct"] == pytest.approx(errors[1], rel=2e-3)
    assert found["error_pct"] == pytest.approx(max(errors), rel=2e-3)
    assert found["p2_delay_ns"] == pytest.approx(1e9 * delay, abs=0.02)


def test_settlegap_delay_moves_the_error(tmp_path, monkeypatch, capsys):
    settlegap_record(tmp_path, 100e-9, 1e-9, ((12e-9,), (12e-9,)))
    early = run_settlegap(tmp_path, monkeypatch, capsys)["error_pct"]
    settlegap_record(tmp_path, 100e-9, 5e-9, ((12e-9,), (12e-9,)))
    late = run_settlegap(tmp_path, monkeypatch, capsys)["error_pct"]
    assert late / early == pytest.approx(math.exp(4e-9 / 12e-9), rel=2e-3)


@pytest.mark.parametrize("damage, message", [
    ({"levels": (1.0, 0.0)}, "the -1.0 V step ends at"),
    ({"levels": (0.97, -1.0)}, r"the \+1.0 V step ends at"),
    ({"p2": False}, "p2 does not rise"),
    ({"drop": "v(xdut.p2)"}, "p2"),
    ({"drop": "v(clk2)"}, "clk2"),
])
def test_settlegap_refuses_a_damaged_record(tmp_path, monkeypatch, capsys, damage, message):
    settlegap_record(tmp_path, 100e-9, 4e-9, ((12e-9,), (12e-9,)), **damage)
    with pytest.raises((SystemExit, Exception), match=message):
        run_settlegap(tmp_path, monkeypatch, capsys)


def test_settlegap_refuses_a_record_without_two_stretched_phases(tmp_path, monkeypatch, capsys):
    settlegap_record(tmp_path, 100e-9, 4e-9, ((12e-9,), (12e-9,)))
    record = (tmp_path / "settlegap.txt").read_text().splitlines()
    kept = [record[0]] + [line for line in record[1:] if float(line.split()[0]) < 2.55e-6]
    (tmp_path / "settlegap.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(SystemExit, match="1 stretched clk2 phases"):
        run_settlegap(tmp_path, monkeypatch, capsys)
