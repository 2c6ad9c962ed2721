import argparse
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from kirb import measure
from post import FINAL_AT, STEP_EDGES

CORNERS = ("tt", "ss", "ff")
HOT = 85
SIZE = (6.4, 4.0)
DPI = 100
SETTLE_SPAN = 150e-9
SETTLE_LIMIT_PCT = 0.05
SETTLE_AT = 90e-9

# a noiseless model leaves empty bins at its -300 dB floor, which would flatten the plot
SPECTRUM_FLOOR_DB = -180


class PlotError(RuntimeError):
    pass


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def located(path, error):
    return PlotError(str(error) if str(path) in str(error) else f"{path}: {error}")


def read_wrdata(path, *names):
    try:
        return measure.require(measure.read_wrdata(path), *names)
    except measure.MeasureError as error:
        raise located(path, error) from None


def read_table(path, names):
    """Columns of a numpy.savetxt file whose first line names them, with or without the comment mark."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")

    header = lines[0].lstrip("#").split()
    if header != list(names):
        raise PlotError(f"{path}: header {lines[0].strip()!r}, expected the columns {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if len(row) != len(names):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: NaN or inf in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    return np.array(rows).T


def read_samples(path, row):
    """One row's values by mismatch sample from a values.csv, keyed by where it was read."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not records or records[0][:3] != ["row", "where", "value"]:
        raise PlotError(f"{path}: the first line is not the header row,where,value,...")

    values = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) < 3:
            raise PlotError(f"{path}:{number}: {len(record)} fields, expected at least 3")
        if record[0] != row:
            continue
        if "sample" not in record[1]:
            raise PlotError(f"{path}:{number}: {row} read at {record[1]!r}, which is no mismatch sample")
        try:
            value = float(record[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {row} value {record[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {row} value is {record[2]}")
        values[record[1]] = value
    if not values:
        raise PlotError(f"{path}: no {row} rows")
    return values


def corner_label(corner, temp):
    return f"{corner}, {temp} C"


# plots

def settle_error(path):
    """Time after the +1.0 V step and |error| in % against its value FINAL_AT after the edge."""
    edge = STEP_EDGES["+1.0"]
    t, outp, outn = read_wrdata(path, "time", "v(voutp)", "v(voutn)")
    vout = outp - outn
    try:
        final = measure.value_at(t, vout, edge + FINAL_AT)
    except measure.MeasureError as error:
        raise located(path, error) from None
    window = (t >= edge) & (t <= edge + SETTLE_SPAN)
    if np.count_nonzero(window) < 10:
        raise PlotError(f"{path}: fewer than 10 points in the {1e9 * SETTLE_SPAN:.0f} ns after the step")
    return t[window] - edge, np.abs(vout[window] - final) / abs(final) * 100


def settle_plot(runs, output):
    curves = [(label, settle_error(path)) for label, path in runs]
    figure, (axis,) = new_figure()
    for label, (t, error_pct) in curves:
        axis.semilogy(1e9 * t, np.maximum(error_pct, 1e-5), label=label)
    axis.axhline(SETTLE_LIMIT_PCT, color="black", linestyle="--", linewidth=0.8)
    axis.axvline(1e9 * SETTLE_AT, color="black", linestyle=":", linewidth=0.8)
    axis.set_xlim(0, 1e9 * SETTLE_SPAN)
    axis.set_ylim(1e-4, 200)
    axis.set_xlabel("time after clk2 rises (ns)")
    axis.set_ylabel("|error| (%)")
    axis.set_title("Settling of a 1.0 V differential output step")
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend()
    save(figure, output)


def loop_gain(path):
    """Frequency, gain in dB and phase in degrees of a Tian-probe loop file, the phase referred as in phase_margin."""
    f, vx1, ix1, vx2, ix2 = read_wrdata(path, "frequency", "ac1.vx1", "ac1.ix1", "vx2", "ix2")
    try:
        gain = measure.tian_loop_gain(vx1, ix1, vx2, ix2)
    except measure.MeasureError as error:
        raise located(path, error) from None
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise PlotError(f"{path}: the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    reference = np.nonzero(magnitude >= 10)[0]
    if len(reference):
        phase = phase - 360.0 * math.ceil(phase[reference[-1]] / 360.0)
    return f, 20 * np.log10(magnitude), phase


def loop_plot(runs, output):
    curves = [(label, loop_gain(path)) for label, path in runs]
    figure, (top, bottom) = new_figure(2)
    for label, (f, gain_db, phase) in curves:
        top.semilogx(f, gain_db, label=label)
        bottom.semilogx(f, phase, label=label)
    top.axhline(0, color="black", linewidth=0.6)
    bottom.axhline(-180, color="black", linewidth=0.6)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Loop gain of the differential loop, p2 held")
    for axis in (top, bottom):
        axis.grid(True, which="major", linewidth=0.4)
    top.legend(fontsize="small")
    save(figure, output)


def noise_plot(runs, output):
    curves = [(label, read_wrdata(path, "frequency", "onoise_spectrum")) for label, path in runs]
    figure, (axis,) = new_figure()
    for label, (f, density) in curves:
        axis.loglog(f, 1e9 * density, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/√Hz)")
    axis.set_title("Differential output noise density, p2 held")
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend()
    save(figure, output)


def offset_plot(path, output):
    untrimmed = read_samples(path, "offset_untrimmed")
    trimmed = read_samples(path, "offset_trimmed")
    if set(untrimmed) != set(trimmed):
        raise PlotError(f"{path}: the untrimmed and trimmed rows hold different samples")

    count = len(untrimmed)
    found = {where.split()[0] for where in untrimmed}
    order = {corner: index for index, corner in enumerate(CORNERS)}
    corners = ", ".join(sorted(found, key=lambda corner: (order.get(corner, len(order)), corner)))
    rank = np.arange(1, count + 1)

    figure, (axis,) = new_figure()
    axis.semilogy(rank, np.sort(list(untrimmed.values())), "o", markersize=3,
                  label=f"untrimmed, {count} samples at {corners}")
    axis.semilogy(rank, np.sort(list(trimmed.values())), "s", markersize=3,
                  label=f"trimmed, {count} samples at {corners}")
    axis.set_xlabel("sample, in order of offset")
    axis.set_ylabel("|input offset| (mV)")
    axis.set_title("Input offset before and after trim")
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend()
    save(figure, output)


def dac_plot(path, output, label="tt, 27 C"):
    codes, offsets = read_table(path, ("code", "offset_mv"))
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0):
        raise PlotError(f"{path}: the codes are not increasing integers")
    figure, (axis,) = new_figure()
    axis.plot(codes, offsets, "o-", markersize=3, label=label)
    axis.set_xlabel("trim code")
    axis.set_ylabel("input offset (mV)")
    axis.set_title("Trim DAC transfer, input shorted")
    axis.set_xticks(np.arange(codes[0], codes[-1] + 1, 5))
    axis.grid(True, linewidth=0.4)
    axis.legend()
    save(figure, output)


def spectrum_plot(path, output):
    frequency, power = read_table(path, ("frequency_hz", "power_dbfs"))
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise PlotError(f"{path}: the frequencies are not increasing from zero or above")
    figure, (axis,) = new_figure()
    axis.plot(frequency / 1e6, power, linewidth=0.8)
    axis.set_xlim(frequency[0] / 1e6, frequency[-1] / 1e6)
    axis.set_ylim(bottom=max(power.min() - 5, SPECTRUM_FLOOR_DB))
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title("Output spectrum of the model")
    axis.grid(True, linewidth=0.4)
    save(figure, output)


# inputs of a sign-off run and of the characterisation

def spectrum_file(run):
    folder = os.path.join(run, "spec", "model")
    try:
        names = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    except OSError as error:
        raise PlotError(f"cannot list {folder}: {error.strerror}") from None
    if "tt" in names:
        names = ["tt"]
    if len(names) != 1:
        raise PlotError(f"{folder}: expected the folder tt or exactly one run folder, found {names}")
    return os.path.join(folder, names[0], "spectrum.txt")


def hot_runs(run, bench, name):
    return [(corner_label(corner, HOT), os.path.join(run, "spec", bench, f"{corner}_temp_{HOT}", name))
            for corner in CORNERS]


PLOTS = {
    "settle": lambda run, characterized, output: settle_plot(hot_runs(run, "settle", "settle.txt"), output),
    "loop": lambda run, characterized, output: loop_plot(hot_runs(run, "loops", "loop_dm.txt"), output),
    "noise": lambda run, characterized, output: noise_plot(hot_runs(run, "noise", "noise.txt"), output),
    "offset": lambda run, characterized, output: offset_plot(os.path.join(run, "spec", "values.csv"), output),
    "dac": lambda run, characterized, output: dac_plot(
        os.path.join(characterized, "tt", "spec", "dac", "tt", "dac.txt"), output),
    "spectrum": lambda run, characterized, output: spectrum_plot(spectrum_file(run), output),
}


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("run", nargs="?", default="build/signoff/kirb", help="folder of a whole sign-off run")
    parser.add_argument("--characterize", default="build/characterize", help="folder of make characterize")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", help="plots to draw, with commas between them: " + ", ".join(PLOTS))
    arguments = parser.parse_args()

    names = arguments.only.split(",") if arguments.only else list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plots {unknown}, known are {list(PLOTS)}")
    os.makedirs(arguments.out, exist_ok=True)

    # every plot is tried, so one run names all the inputs that are missing
    failed = []
    for name in names:
        output = os.path.join(arguments.out, f"{name}.png")
        try:
            PLOTS[name](arguments.run, arguments.characterize, output)
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
        else:
            print(f"{output}: {os.path.getsize(output)} bytes")
    if failed:
        raise SystemExit(f"plots: no plot drawn for {', '.join(failed)}")


if __name__ == "__main__":
    main()
