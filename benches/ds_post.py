import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kirb import measure

PERIOD = 200e-9
P2_END = 195e-9

# the clock edges are read in this period, and p1's next rise in the one after
CLOCK_PERIOD = 3

# Start-up ends at the first p2 end from which every later one holds these. Both levels are read at the
# ends of p2, where the ADC samples, because the common mode sits some 5 mV further from vcmo at the end of p1.
CM_TOLERANCE = 5e-3
DIFFERENTIAL_TOLERANCE = 1e-3
SETTLED_PERIODS = 3
HOLD_PERIODS = 10

# supply current with en low, read over these periods before en rises
DISABLED_PERIODS = (1, 5)


def run_file(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def crossings(t, y, level, rising, start, stop):
    """Times where y crosses level in one direction between start and stop, interpolated."""
    window = np.nonzero((t >= start) & (t <= stop))[0]
    if len(window) < 2:
        raise measure.MeasureError(f"no samples between {start:g} and {stop:g} s")
    above = y[window] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for k in changes:
        if above[k + 1] != rising:
            continue
        i, j = window[k], window[k + 1]
        times.append(t[i] + (level - y[i]) * (t[j] - t[i]) / (y[j] - y[i]))
    return times


def edge(t, y, level, rising, start, stop, name):
    found = crossings(t, y, level, rising, start, stop)
    if len(found) != 1:
        direction = "rising" if rising else "falling"
        raise measure.MeasureError(f"{name} crosses {level:.3g} V {direction} {len(found)} times "
                                   f"between {1e9 * start:.1f} and {1e9 * stop:.1f} ns, expected once")
    return found[0]


def clocks():
    data = measure.read_wrdata(run_file("clocks.txt"))
    t, p1, p1e, p2 = measure.require(data, "time", "v(xdut.p1)", "v(xdut.p1e)", "v(xdut.p2)")
    half = vdd() / 2
    start = CLOCK_PERIOD * PERIOD
    end = start + PERIOD

    p1_rise = edge(t, p1, half, True, start - 10e-9, start + 50e-9, "p1")
    p1e_fall = edge(t, p1e, half, False, p1_rise, end, "p1e")
    p1_fall = edge(t, p1, half, False, p1_rise, end, "p1")
    p2_rise = edge(t, p2, half, True, p1_fall, p1_fall + 50e-9, "p2")
    p2_fall = edge(t, p2, half, False, p2_rise, p2_rise + 150e-9, "p2")
    p1_next = edge(t, p1, half, True, p2_fall, p2_fall + 50e-9, "p1")

    print(f"p1e_lead_ns = {1e9 * (p1_fall - p1e_fall):.6g}")
    print(f"gap_p1_p2_ns = {1e9 * (p2_rise - p1_fall):.6g}")
    print(f"gap_p2_p1_ns = {1e9 * (p1_next - p2_fall):.6g}")
    print(f"p2_width_ns = {1e9 * (p2_fall - p2_rise):.6g}")
    print(f"p1_width_ns = {1e9 * (p1_fall - p1_rise):.6g}")


def startup_time(t, outp, outn, vcmo, origin):
    """Time from origin to the first p2 end after which the output stays settled to the end of the run."""
    first = int(np.ceil((origin - P2_END) / PERIOD))
    last = int(np.floor((t[-1] - P2_END) / PERIOD))
    ends = np.array([k * PERIOD + P2_END for k in range(max(first, 0), last + 1)])
    if len(ends) < HOLD_PERIODS + SETTLED_PERIODS:
        raise measure.MeasureError(f"only {len(ends)} p2 ends after {1e6 * origin:.3f} us")

    common = np.array([measure.value_at(t, (outp + outn) / 2 - vcmo, when) for when in ends])
    differential = np.array([measure.value_at(t, outp - outn, when) for when in ends])
    settled = float(np.median(differential[-SETTLED_PERIODS:]))
    held = (np.abs(common) <= CM_TOLERANCE) & (np.abs(differential - settled) <= DIFFERENTIAL_TOLERANCE)

    # the last p2 end that missed; the output must hold at HOLD_PERIODS p2 ends, from the one that follows it on
    missed = np.nonzero(~held)[0]
    index = missed[-1] + 1 if len(missed) else 0
    if index > len(ends) - HOLD_PERIODS:
        raise measure.MeasureError(
            f"the output has not held at {HOLD_PERIODS} p2 ends by the end of the run "
            f"(common mode {1e3 * common[-1]:+.2f} mV, differential {1e3 * differential[-1]:+.3f} mV "
            f"at the last p2 end)")
    return ends[index] - origin, common[-1], settled


def powerup():
    data = measure.read_wrdata(run_file("powerup.txt"))
    t, supply, outp, outn, vcmo = measure.require(data, "time", "v(vdd)", "v(voutp)", "v(voutn)", "v(xdut.vcmo)")
    origin = crossings(t, supply, 0.9 * vdd(), True, t[0], t[-1])
    if len(origin) != 1:
        raise measure.MeasureError(f"the supply crosses 90 % {len(origin)} times, expected once")
    delay, common, settled = startup_time(t, outp, outn, vcmo, origin[0])
    print(f"startup_power_us = {1e6 * delay:.6g}")
    print(f"power_cm_mv = {1e3 * common:.6g}")
    print(f"power_vod_mv = {1e3 * settled:.6g}")


def enable():
    data = measure.read_wrdata(run_file("enable.txt"))
    t, enable_level, outp, outn, vcmo, supply = measure.require(
        data, "time", "v(en)", "v(voutp)", "v(voutn)", "v(xdut.vcmo)", "i(vdd)")
    origin = crossings(t, enable_level, 0.5 * vdd(), True, t[0], t[-1])
    if len(origin) != 1:
        raise measure.MeasureError(f"en rises {len(origin)} times, expected once")

    first, last = (k * PERIOD for k in DISABLED_PERIODS)
    if last > origin[0]:
        raise measure.MeasureError(f"en rises at {1e6 * origin[0]:.3f} us, before the disabled window ends")
    current = measure.mean_current(t, supply, first, last)

    delay, common, settled = startup_time(t, outp, outn, vcmo, origin[0])
    print(f"disabled_ua = {1e6 * current:.6g}")
    print(f"startup_enable_us = {1e6 * delay:.6g}")
    print(f"enable_cm_mv = {1e3 * common:.6g}")
    print(f"enable_vod_mv = {1e3 * settled:.6g}")


if __name__ == "__main__":
    try:
        {"clocks": clocks, "powerup": powerup, "enable": enable}[sys.argv[1]]()
    except measure.MeasureError as error:
        raise SystemExit(f"{sys.argv[1]}: {error}")
