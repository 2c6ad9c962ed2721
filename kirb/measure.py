import math
from typing import NamedTuple

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    pass


class BelowFloorError(MeasureError):
    pass


def _finite_array(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def _finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    return number


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"lengths differ: {lengths}")


def _increasing(t, name):
    if len(t) < 2:
        raise MeasureError(f"{name} needs at least 2 points, got {len(t)}")
    if not np.all(np.diff(t) > 0):
        index = int(np.argmax(np.diff(t) <= 0))
        raise MeasureError(f"{name} is not increasing at index {index + 1} ({t[index]} then {t[index + 1]})")


# wrdata files

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two adjacent columns under the same name (real,
    then imaginary). Only a file whose scale is frequency can hold complex
    vectors. Returns a dict of name to array, scale first.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path} has no header line (set wr_vecnames before wrdata)")

    sweep = header[0] == "frequency"
    groups = []
    for column, name in enumerate(header):
        if sweep and column > 1 and groups[-1][0] == name and len(groups[-1][1]) == 1:
            groups[-1][1].append(column)
        else:
            groups.append((name, [column]))
    names = [name for name, _ in groups]
    for name in names:
        if names.count(name) > 1:
            hint = " (set wr_singlescale)" if name == header[0] else ""
            raise MeasureError(f"{path}: column {name!r} appears more than once{hint}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line inside the data (more than one sweep?)")
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)} names "
                "(a vector name with spaces splits the header, name it with let)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows)
    data = {}
    for name, columns in groups:
        values = table[:, columns[0]]
        if len(columns) == 2:
            values = values + 1j * table[:, columns[1]]
        if not np.all(np.isfinite(values)):
            row = int(np.argmax(~np.isfinite(values))) + 2
            raise MeasureError(f"{path}:{row}: {name} is NaN or inf")
        data[name] = values
    return data


def require(data, *names):
    """Return the named vectors of a read_wrdata result, in order."""
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"vector {missing[0]!r} missing, the file has {list(data)}")
    return tuple(data[name] for name in names)


def read_values(path, *names):
    """Return the named figures echoed into a log as 'name = number' lines, in order.

    A name echoed more than once keeps its last value, as a deck that repeats a run would leave it.
    """
    try:
        with open(path) as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            found[name.strip()] = value.strip()
    values = []
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: no line '{name} = number'")
        values.append(_finite_number(found[name], f"{path}: {name}"))
    return tuple(values)


# waveforms

def value_at(t, y, when):
    t = _finite_array(t, "t")
    y = _finite_array(y, "y")
    when = _finite_number(when, "when")
    _same_length(t=t, y=y)
    _increasing(t, "t")
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"instant {when:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(when, t, y))


def transfer_error(vin, vout, gain=4.0, full_scale=1.4):
    """Largest deviation of vout from gain * vin after removing the mean offset.

    vin and vout are differential, one sample a period. Returns the error in
    percent of full_scale (differential output span in volts) and the offset
    in volts.
    """
    vin = _finite_array(vin, "vin")
    vout = _finite_array(vout, "vout")
    _same_length(vin=vin, vout=vout)
    if len(vin) < 3:
        raise MeasureError(f"transfer error needs at least 3 points, got {len(vin)}")
    gain = _finite_number(gain, "gain")
    full_scale = _finite_number(full_scale, "full_scale")
    if full_scale <= 0:
        raise MeasureError(f"full_scale must be positive, got {full_scale}")

    residual = vout - gain * vin
    offset = float(np.mean(residual))
    error_pct = float(np.max(np.abs(residual - offset))) / full_scale * 100
    return error_pct, offset


def settle_error_pct(t, v, t_edge, delay, final):
    final = _finite_number(final, "final")
    if abs(final) < 1e-3:
        raise MeasureError(f"final value {final:g} V is below 1 mV, the relative error means nothing")
    when = _finite_number(t_edge, "t_edge") + _finite_number(delay, "delay")
    value = value_at(t, v, when)
    return abs(value - final) / abs(final) * 100


# settling tail

def _decaying_tail(t, err):
    """Time from the first sample, the samples, the span and the peak of a tail that must decay."""
    t = _finite_array(t, "t")
    err = _finite_array(err, "err")
    _same_length(t=t, err=err)
    if len(t) < 8:
        raise MeasureError(f"the tail has {len(t)} points, at least 8 are needed")
    _increasing(t, "t")

    t = t - t[0]
    peak = float(np.max(np.abs(err)))
    if peak == 0:
        raise MeasureError("the tail is identically zero")
    tenth = max(2, len(t) // 10)
    if np.mean(np.abs(err[-tenth:])) > 0.5 * np.mean(np.abs(err[:tenth])):
        raise MeasureError("the tail is not decaying (last tenth is not below half the first)")
    return t, err, t[-1], peak


class TwoExponentialFit(NamedTuple):
    tau_main: float
    tau_doublet: float
    a_main: float
    a_doublet: float

    @property
    def doublet_ratio(self):
        return self.tau_doublet / self.tau_main


def _amplitudes(t, err, weight, taus):
    basis = np.exp(-t[:, None] / np.asarray(taus)[None, :])
    amplitudes, *_ = np.linalg.lstsq(basis * weight[:, None], err * weight, rcond=None)
    return amplitudes, basis @ amplitudes


def fit_two_exponentials(t, err, floor_fraction=1e-4):
    """Fit err(t) = a1 exp(-t/tau1) + a2 exp(-t/tau2) to a settling tail.

    err is final - v from the end of slewing to the end of the record. Time is
    taken from the first sample, so a1 + a2 is close to err[0]. The main term
    is the one with the larger |amplitude|.
    """
    t, err, span, peak = _decaying_tail(t, err)

    # relative weight, so every decade of the tail counts
    weight = 1.0 / (np.abs(err) + floor_fraction * peak)

    def residual(log_taus):
        _, model = _amplitudes(t, err, weight, np.exp(log_taus))
        return (model - err) * weight

    # coarse grid for starting points, then a local refinement of the best few
    lower, upper = math.log(span / 5000), math.log(10 * span)
    grid = np.linspace(math.log(span / 2000), math.log(3 * span), 60)
    pairs = [(grid[i], grid[j]) for i in range(len(grid)) for j in range(i + 1, len(grid))]
    costs = [float(np.sum(residual(np.array(pair)) ** 2)) for pair in pairs]
    result = None
    for index in np.argsort(costs)[:5]:
        trial = least_squares(residual, np.array(pairs[index]), bounds=([lower, lower], [upper, upper]),
                              xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=500)
        if trial.success and (result is None or trial.cost < result.cost):
            result = trial
    if result is None:
        raise MeasureError("two-exponential fit did not converge from any starting point")
    taus = np.exp(result.x)
    amplitudes, model = _amplitudes(t, err, weight, taus)

    if np.any(result.x < lower + 1e-6) or np.any(result.x > upper - 1e-6):
        raise MeasureError(f"a time constant ran to the edge of the search range: {taus}")
    if not np.all(np.isfinite(amplitudes)) or np.max(np.abs(amplitudes)) > 10 * peak:
        raise MeasureError(f"the two terms cancel (amplitudes {amplitudes}), the fit is ill-conditioned")
    if abs(taus[0] / taus[1] - 1) < 0.02:
        raise MeasureError(f"the two time constants coincide ({taus}), the terms cannot be separated")
    misfit = float(np.sqrt(np.mean(((model - err) * weight) ** 2)))
    if misfit > 0.05:
        raise MeasureError(f"two exponentials do not describe the tail (rms relative misfit {misfit:.3f})")

    main, doublet = (0, 1) if abs(amplitudes[0]) >= abs(amplitudes[1]) else (1, 0)
    if abs(amplitudes[doublet]) < 3 * floor_fraction * peak:
        raise MeasureError(f"the second term ({amplitudes[doublet]:.3g}) stays below the fit floor, "
                           "the tail is a single exponential")
    return TwoExponentialFit(float(taus[main]), float(taus[doublet]),
                             float(amplitudes[main]), float(amplitudes[doublet]))



class DoubletFit(NamedTuple):
    tau_main: float
    tau_doublet: float
    a_main: float
    a_doublet: float
    ring_hz: float
    tau_slow: float = math.inf
    a_slow: float = 0.0
    a_other: float = 0.0

    @property
    def doublet_ratio(self):
        return self.tau_doublet / self.tau_main


def _mode_columns(t, tau, ring_hz):
    envelope = np.exp(-t / tau)
    if ring_hz == 0:
        return [envelope]
    omega = 2 * math.pi * ring_hz
    return [envelope * np.cos(omega * t), envelope * np.sin(omega * t)]


def _doublet_basis(t, tau_main, tau_doublet, turns, slow_rate=None, other=None):
    # sin(wt)/w keeps the basis well conditioned down to w = 0
    envelope = np.exp(-t / tau_doublet)
    x = t / tau_doublet
    ringing = x * np.sinc(turns * x / np.pi)
    columns = [np.exp(-t / tau_main), envelope * np.cos(turns * x), envelope * ringing]
    if slow_rate is not None:
        columns.append(np.exp(-t * slow_rate))
    if other is not None:
        columns += _mode_columns(t, *other)
    return np.stack(columns, axis=1)


SLOW_FROM = 3.0
SLOW_SHARE = 1e-3
OTHER_APART = 0.1


def fit_main_and_doublet(t, err, tau_hint, floor_fraction=1e-4, hint_tolerance=0.1, slow=False, other=None):
    """Fit err(t) = a exp(-t/tau_main) + exp(-t/tau_doublet) (b cos wt + c sin(wt) / w).

    With w = 0 and c = 0 this is the sum of two exponentials. A boost loop with
    less than about 76 degrees of margin has complex closed-loop poles, and w
    lets its doublet ring; tau_doublet is the envelope's time constant either
    way. tau_hint is the main loop's time constant from the output, which tells
    the main term from the doublet whatever their amplitudes. Time is taken
    from the first sample.

    With slow set, a third term d exp(-t/tau_slow) with tau_slow at least
    SLOW_FROM times tau_hint is fitted as well, for a difference signal that
    carries a trace of a slower common-mode loop. Above the fit floor it must
    stay below SLOW_SHARE of the main term, or it could be a slow doublet.

    other is the DoubletFit of another loop whose doublet also reaches these
    nets. Its mode is fitted with its time constant and ringing held and with
    free amplitude and phase, and this loop's doublet must keep its own pole,
    at least OTHER_APART of the other's pole magnitude away from it.
    """
    tau_hint = _finite_number(tau_hint, "tau_hint")
    if tau_hint <= 0:
        raise MeasureError(f"tau_hint must be positive, got {tau_hint}")
    if other is not None:
        tau_other = _finite_number(other.tau_doublet, "the other doublet's time constant")
        ring_other = _finite_number(other.ring_hz, "the other doublet's ringing")
        if tau_other <= 0 or ring_other < 0:
            raise MeasureError(f"the other doublet ({tau_other:.3g} s, {ring_other:.3g} Hz) is not a decaying mode")
        other = (tau_other, ring_other)

    t, err, span, peak = _decaying_tail(t, err)
    if slow and SLOW_FROM * tau_hint >= span:
        raise MeasureError(f"the tail ({span:.3g} s) is too short for a term slower than {SLOW_FROM * tau_hint:.3g} s")

    # weight by the envelope still to come, so a ringing tail's zero crossings do not dominate
    envelope = np.maximum.accumulate(np.abs(err)[::-1])[::-1]
    weight = 1.0 / (envelope + floor_fraction * peak)

    # The ringing is fitted by its square and the slow term by its rate. The model is even in the ringing and
    # flat in log tau_slow far out, and both would leave the solver creeping towards 0 without converging.
    def solve(x):
        slow_rate = x[3] / tau_hint if slow else None
        basis = _doublet_basis(t, math.exp(x[0]), math.exp(x[1]), math.sqrt(x[2]), slow_rate, other)
        amplitudes, *_ = np.linalg.lstsq(basis * weight[:, None], err * weight, rcond=None)
        return amplitudes, basis

    def residual(x):
        amplitudes, basis = solve(x)
        return (basis @ amplitudes - err) * weight

    # the main term is held near the output's time constant, so it cannot stand in for the doublet
    spread = math.log(1 + 2 * hint_tolerance)
    lower = [math.log(tau_hint) - spread, math.log(span / 5000), 0.0]
    upper = [math.log(tau_hint) + spread, math.log(10 * span), 20.0 ** 2]
    mains = np.linspace(lower[0], upper[0], 5)[1:-1]
    doublets = np.linspace(math.log(span / 2000), math.log(3 * span), 40)
    slows = [None]
    if slow:
        lower.append(0.0)
        upper.append(1 / SLOW_FROM)
        slows = tau_hint / np.geomspace(SLOW_FROM * tau_hint, span, 4)[1:]
    starts = [np.array([main, doublet, ringing] + ([] if rate is None else [rate]))
              for main in mains for doublet in doublets for ringing in (0.0, 0.25, 2.25, 16.0) for rate in slows]
    costs = [float(np.sum(residual(x) ** 2)) for x in starts]
    result, held = None, False
    for index in np.argsort(costs)[:6]:
        trial = least_squares(residual, starts[index], bounds=(lower, upper),
                              xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=500)
        trial_held = False
        if slow and not trial.success:
            # A slow term that the tail has no use for leaves its rate undetermined, and the solver wanders
            # along it. The rate is held where the solver left it and the other three are fitted again.
            rate = trial.x[3]
            trial = least_squares(lambda y: residual(np.append(y, rate)), trial.x[:3], bounds=(lower[:3], upper[:3]),
                                  xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=500)
            trial.x = np.append(trial.x, rate)
            trial_held = True
        if trial.success and (result is None or trial.cost < result.cost):
            result, held = trial, trial_held
    if result is None:
        raise MeasureError("main-and-doublet fit did not converge from any starting point")
    x = result.x
    amplitudes, basis = solve(x)
    model = basis @ amplitudes
    a_main, b, c = amplitudes[:3]
    tau_main, tau_doublet, turns = math.exp(x[0]), math.exp(x[1]), math.sqrt(x[2])
    tau_slow = tau_hint / x[3] if slow and x[3] > 0 else math.inf
    slow_part = basis[:, 3] * amplitudes[3] if slow else np.zeros_like(t)
    other_part = basis[:, 3 + slow:] @ amplitudes[3 + slow:]
    a_slow = float(amplitudes[3]) if slow else 0.0
    a_other = float(other_part[np.argmax(np.abs(other_part))]) if other is not None else 0.0

    if x[0] < lower[0] + 1e-6 or x[0] > upper[0] - 1e-6:
        raise MeasureError(f"the main term's time constant ran to the edge of its range around the output's "
                           f"{tau_hint:.3g} s")
    if x[1] < lower[1] + 1e-6 or x[1] > upper[1] - 1e-6:
        raise MeasureError(f"the doublet's time constant ran to the edge of the search range: {tau_doublet:.3g} s")
    if x[2] > upper[2] - 1e-6:
        raise MeasureError(f"the doublet rings faster than its envelope allows ({turns:.3g} rad per time constant)")
    if np.max(np.abs(amplitudes)) > 10 * peak:
        raise MeasureError(f"the terms cancel (amplitudes {', '.join(f'{a:.3g}' for a in amplitudes)}), "
                           "the fit is ill-conditioned")
    misfit = float(np.sqrt(np.mean(((model - err) * weight) ** 2)))
    if misfit > 0.05:
        raise MeasureError(f"a main term and a doublet do not describe the tail (rms relative misfit {misfit:.3f})")

    # two real terms are interchangeable, and the one nearer the output's time constant is the main loop
    a_doublet = float(np.max(np.abs(model - a_main * basis[:, 0] - slow_part - other_part)))
    a_doublet = math.copysign(a_doublet, b)
    if turns < 1e-3 and abs(c) < 1e-3 * abs(b):
        turns, a_doublet = 0.0, b
        if abs(math.log(tau_doublet / tau_hint)) < abs(math.log(tau_main / tau_hint)):
            tau_main, tau_doublet, a_main, a_doublet = tau_doublet, tau_main, a_doublet, a_main
        if abs(tau_doublet / tau_main - 1) < 0.02:
            raise MeasureError(f"the two time constants coincide ({tau_main:.3g}, {tau_doublet:.3g}), "
                               "the terms cannot be separated")
    if abs(math.log(tau_main / tau_hint)) > math.log(1 + hint_tolerance):
        raise MeasureError(f"the main term's time constant {tau_main:.3g} s is not the output's {tau_hint:.3g} s")

    # A slow term under the floor is left unjudged, whatever time constant it took. One above it is judged
    # before the doublet's floor, because a loop whose only second term is slow would otherwise pass as clean.
    if slow and abs(a_slow) >= 3 * floor_fraction * peak:
        if held or x[3] < lower[3] + 1e-6 or x[3] > upper[3] - 1e-6:
            raise MeasureError(f"the slow term ({a_slow:.3g}) rises above the fit floor without a time constant "
                               f"inside its range ({tau_slow:.3g} s)")
        if abs(a_slow) > SLOW_SHARE * abs(a_main):
            raise MeasureError(f"the slow term ({a_slow:.3g}, {tau_slow:.3g} s) is more than a trace of the main "
                               f"term ({a_main:.3g}), it could be a slow doublet")
    for name, amplitude in (("main term", a_main), ("doublet", a_doublet)):
        if abs(amplitude) < 3 * floor_fraction * peak:
            raise BelowFloorError(f"the {name} ({amplitude:.3g}) stays below the fit floor of "
                               f"{3 * floor_fraction * peak:.3g}")

    # a free doublet on top of the held one only splits it in two
    if other is not None:
        pole = complex(-1, turns) / tau_doublet
        pole_other = complex(-1 / other[0], 2 * math.pi * other[1])
        if abs(pole - pole_other) < OTHER_APART * abs(pole_other):
            raise MeasureError(f"the doublet ({tau_doublet:.3g} s, {turns / (2 * math.pi * tau_doublet):.3g} Hz) "
                               f"is the other loop's ({other[0]:.3g} s, {other[1]:.3g} Hz)")
    return DoubletFit(tau_main, tau_doublet, float(a_main), float(a_doublet),
                      turns / (2 * math.pi * tau_doublet), tau_slow, a_slow, a_other)


def fit_exponential(t, err, floor_fraction=1e-4):
    """Time constant of a tail that is one exponential, from a straight line through log |err|.

    Samples below floor_fraction of the peak are left out. The tail must keep one sign and
    stay within 5 % of the line, or it is not one exponential.
    """
    t = _finite_array(t, "t")
    err = _finite_array(err, "err")
    _same_length(t=t, err=err)
    _increasing(t, "t")
    peak = float(np.max(np.abs(err))) if len(err) else 0.0
    if peak == 0:
        raise MeasureError("the tail is identically zero")
    used = np.abs(err) >= floor_fraction * peak
    if np.count_nonzero(used) < 8:
        raise MeasureError(f"the tail has {np.count_nonzero(used)} points above the floor, at least 8 are needed")
    sign = np.sign(err[used])
    if not np.all(sign == sign[0]):
        raise MeasureError("the tail changes sign above the floor, it is not one exponential")
    slope, intercept = np.polyfit(t[used], np.log(np.abs(err[used])), 1)
    if slope >= 0:
        raise MeasureError("the tail is not decaying")
    misfit = float(np.max(np.abs(np.log(np.abs(err[used])) - (slope * t[used] + intercept))))
    if misfit > math.log(1.05):
        raise MeasureError(f"the tail leaves a single exponential by {100 * (math.exp(misfit) - 1):.1f} %")
    return -1.0 / slope


# loop gain

def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Return ratio T from the two AC runs of a Tian probe.

    Run 1 drives the series probe source (ac 1) and run 2 the shunt current
    source (ac 1). vx is v(x) and ix is i(vprobe) in each run. Node x can sit
    on either side of the break, the result is the same.
    """
    # probe: vprobe x y (positive side on x), iprobe 0 x (current into x)
    vx1 = _finite_array(vx1, "vx1", complex)
    ix1 = _finite_array(ix1, "ix1", complex)
    vx2 = _finite_array(vx2, "vx2", complex)
    ix2 = _finite_array(ix2, "ix2", complex)
    _same_length(vx1=vx1, ix1=ix1, vx2=vx2, ix2=ix2)

    d = 2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
    if np.any(d == 1):
        raise MeasureError("probe quantities give an infinite loop gain")
    return d / (1 - d)


def phase_margin(f, T):
    """Phase margin in degrees and unity-gain frequency in Hz.

    T is the return ratio of a negative-feedback loop, real and positive at
    low frequency. Where |T| crosses 1 more than once, the smallest margin is
    returned.
    """
    f = _finite_array(f, "f")
    T = _finite_array(T, "T", complex)
    _same_length(f=f, T=T)
    _increasing(f, "f")
    if f[0] <= 0:
        raise MeasureError(f"frequencies must be positive, got {f[0]}")
    if np.any(T == 0):
        raise MeasureError("T is zero at some frequency")
    if T[0].real <= 0:
        raise MeasureError(f"T at {f[0]:g} Hz is {T[0]:.4g}, not positive real "
                           "(sign convention or runs swapped?)")

    log_f = np.log(f)
    log_magnitude = np.log(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))

    # a pole or zero in the right half plane a few hertz up turns the phase by 180 degrees long before
    # the crossover, so the phase is referred to the last point with |T| of 10 or more, in (-360, 0]
    reference = np.nonzero(log_magnitude >= math.log(10))[0]
    if len(reference):
        phase = phase - 360.0 * math.ceil(phase[reference[-1]] / 360.0)

    crossings = np.nonzero(np.sign(log_magnitude[:-1]) != np.sign(log_magnitude[1:]))[0]
    if len(crossings) == 0:
        raise MeasureError(f"|T| never crosses 1 from {f[0]:g} to {f[-1]:g} Hz "
                           f"(from {abs(T[0]):.3g} to {abs(T[-1]):.3g})")

    margins = []
    for k in crossings:
        fraction = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
        ugf = math.exp(log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
        phase_at_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append((180.0 + phase_at_ugf, ugf))
    pm_deg, ugf_hz = min(margins)
    return float(pm_deg), float(ugf_hz)


# supply current

def mean_current(t, current, start, stop):
    """Mean of a source's current between start and stop, with the sign of a current that it delivers.

    ngspice gives a voltage source's current flowing into its positive node, so a supply that delivers
    current reads negative; the mean is returned positive for it.
    """
    t = _finite_array(t, "t")
    current = _finite_array(current, "current")
    _same_length(t=t, current=current)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples between {1e6 * start:.3f} and {1e6 * stop:.3f} us")
    return -trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])


# noise

NOISE_SPAN = (1e3, 1e9)


def input_noise_uv(f, onoise, gain, temp_c, cs, cf, cin):
    """Input-referred noise in uV rms: (total, amplifier, kT/C).

    onoise is the amplifying-phase output density in V/sqrt(Hz) from .noise,
    over a record that spans at least NOISE_SPAN. cs, cf and cin are per side
    in farads.
    """
    f = _finite_array(f, "f")
    onoise = _finite_array(onoise, "onoise")
    _same_length(f=f, onoise=onoise)
    _increasing(f, "f")
    # a record cut short reads low, so it is refused rather than integrated
    low, high = NOISE_SPAN
    if f[0] > low * (1 + 1e-6) or f[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the noise record spans {f[0]:.4g} to {f[-1]:.4g} Hz, "
                           f"it must cover {low:.4g} to {high:.4g} Hz")
    if np.any(onoise < 0):
        raise MeasureError("onoise holds negative densities")
    gain = _finite_number(gain, "gain")
    if gain <= 0:
        raise MeasureError(f"gain must be positive, got {gain}")
    kelvin = _finite_number(temp_c, "temp_c") + 273.15
    if kelvin <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    cs, cf, cin = (_finite_number(value, name) for value, name in ((cs, "cs"), (cf, "cf"), (cin, "cin")))
    if cs <= 0 or cf <= 0 or cin < 0:
        raise MeasureError(f"capacitances must be positive: cs={cs}, cf={cf}, cin={cin}")

    amplifier = math.sqrt(trapezoid(onoise ** 2, f)) / gain
    ktc = math.sqrt(2 * BOLTZMANN * kelvin * (cs + cf + cin) / cs ** 2)
    total = math.hypot(amplifier, ktc)
    return total * 1e6, amplifier * 1e6, ktc * 1e6


# operating point and offset

def check_p2_operating_point(vop, von, vcmo, vdd, tol=0.020):
    """Check the held-p2 operating point, return the output common-mode error in volts."""
    vop, von, vcmo, vdd, tol = (_finite_number(value, name) for value, name in
                                ((vop, "vop"), (von, "von"), (vcmo, "vcmo"), (vdd, "vdd"), (tol, "tol")))
    for name, value in (("voutp", vop), ("voutn", von)):
        if value < 0.1 or value > vdd - 0.1:
            raise MeasureError(f"{name} = {value:.4f} V is within 0.1 V of a rail (vdd = {vdd} V)")
    error = (vop + von) / 2 - vcmo
    if abs(error) > tol:
        raise MeasureError(f"output common mode is {error * 1e3:+.1f} mV from vcmo = {vcmo:.4f} V "
                           f"(limit {tol * 1e3:.0f} mV)")
    return error


def check_p2_input(vip, vin, vcmi, tol=0.020):
    """Check that the held-p2 amplifier inputs sit at vcmi, return the common-mode error in volts."""
    vip, vin, vcmi, tol = (_finite_number(value, name) for value, name in
                           ((vip, "vip"), (vin, "vin"), (vcmi, "vcmi"), (tol, "tol")))
    error = (vip + vin) / 2 - vcmi
    if abs(error) > tol:
        raise MeasureError(f"input common mode is {error * 1e3:+.1f} mV from vcmi = {vcmi:.4f} V "
                           f"(limit {tol * 1e3:.0f} mV)")
    return error


def input_offset_mv(vod, gain=4.0):
    vod = _finite_number(vod, "vod")
    gain = _finite_number(gain, "gain")
    if gain <= 0:
        raise MeasureError(f"gain must be positive, got {gain}")
    return vod / gain * 1e3


def worst(values, key=abs):
    """The reading with the largest key, returned as read."""
    values = list(values)
    if not values:
        raise MeasureError("no readings to pick the worst from")
    for value in values:
        _finite_number(value, "reading")
    return max(values, key=key)
