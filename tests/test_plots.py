import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from kirb.measure import phase_margin, read_wrdata, require, tian_loop_gain

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"

_spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

SIZE_LIMIT = 80_000

# spectrum_example.txt is a -1 dBFS sine in bin 23 of a 256-point FFT at 5 MS/s with white noise of 1e-3 FS rms
# from numpy.random.default_rng(7), one-sided bins scaled by 2/N, written by numpy.savetxt
SPECTRUM_BIN = 23
SPECTRUM_RATE = 5e6
SPECTRUM_POINTS = 256


def check_png(path):
    assert path.exists()
    assert path.stat().st_size < SIZE_LIMIT
    height, width = matplotlib.image.imread(path).shape[:2]
    assert (width, height) == (640, 400)


def test_settle_plot(cases, tmp_path):
    output = tmp_path / "settle.png"
    plots.settle_plot([("tt, 85 C", cases / "plots_settle.txt"), ("ss, 85 C", cases / "plots_settle.txt")], output)
    check_png(output)


def test_loop_plot(cases, tmp_path):
    output = tmp_path / "loop.png"
    plots.loop_plot([("tt, 85 C", cases / "plots_loop_dm.txt")], output)
    check_png(output)


def test_loop_phase_at_crossover_gives_the_margin(cases):
    f, gain_db, phase = plots.loop_gain(cases / "plots_loop_dm.txt")
    vx1, ix1, vx2, ix2 = require(read_wrdata(cases / "plots_loop_dm.txt"), "ac1.vx1", "ac1.ix1", "vx2", "ix2")
    margin, crossover = phase_margin(f, tian_loop_gain(vx1, ix1, vx2, ix2))
    assert 180 + np.interp(np.log(crossover), np.log(f), phase) == pytest.approx(margin, abs=0.5)
    assert np.interp(np.log(crossover), np.log(f), gain_db) == pytest.approx(0, abs=0.5)


def test_noise_plot(cases, tmp_path):
    output = tmp_path / "noise.png"
    plots.noise_plot([("tt, 85 C", cases / "rc_noise.txt")], output)
    check_png(output)


def test_offset_plot(cases, tmp_path):
    output = tmp_path / "offset.png"
    plots.offset_plot(cases / "plots_values.csv", output)
    check_png(output)


def test_offset_samples_by_where(cases):
    samples = plots.read_samples(cases / "plots_values.csv", "offset_trimmed")
    assert samples == {"tt sample 1": 0.209216, "tt sample 2": 0.0624241, "ss sample 1": 0.115486, "ff sample 1": 0.3}


def test_dac_plot(cases, tmp_path):
    output = tmp_path / "dac.png"
    plots.dac_plot(cases / "plots_dac.txt", output)
    check_png(output)


def test_spectrum_plot(cases, tmp_path):
    output = tmp_path / "spectrum.png"
    plots.spectrum_plot(cases / "spectrum_example.txt", output)
    check_png(output)


def test_spectrum_example_is_the_described_sine(cases):
    frequency, power = plots.read_table(cases / "spectrum_example.txt", ("frequency_hz", "power_dbfs"))
    assert len(frequency) == SPECTRUM_POINTS // 2 + 1
    peak = int(np.argmax(power))
    assert frequency[peak] == pytest.approx(SPECTRUM_BIN * SPECTRUM_RATE / SPECTRUM_POINTS)
    assert power[peak] == pytest.approx(-1.0, abs=0.05)
    assert np.median(power) < -70


def test_header_without_comment_mark(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("frequency_hz power_dbfs\n0 -90\n1e4 -3\n2e4 -95\n")
    frequency, power = plots.read_table(path, ("frequency_hz", "power_dbfs"))
    assert list(power) == [-90, -3, -95]


@pytest.mark.parametrize("draw", [
    lambda path, output: plots.settle_plot([("tt, 85 C", path)], output),
    lambda path, output: plots.loop_plot([("tt, 85 C", path)], output),
    lambda path, output: plots.noise_plot([("tt, 85 C", path)], output),
    plots.offset_plot,
    plots.dac_plot,
    plots.spectrum_plot,
])
def test_missing_file_names_it(draw, tmp_path):
    path = tmp_path / "absent.txt"
    output = tmp_path / "plot.png"
    with pytest.raises(plots.PlotError, match="absent.txt"):
        draw(path, output)
    assert not output.exists()


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("# frequency power\n0 -90\n1e4 -3\n", "header"),
    ("# frequency_hz power_dbfs\n0 -90\n1e4 x\n", ":3: non-numeric"),
    ("# frequency_hz power_dbfs\n0 -90\n1e4\n", ":3: 1 fields"),
    ("# frequency_hz power_dbfs\n0 -90\n1e4 nan\n", ":3: NaN"),
    ("# frequency_hz power_dbfs\n0 -90\n", "1 data rows"),
    ("# frequency_hz power_dbfs\n1e4 -90\n0 -3\n", "not increasing"),
])
def test_garbled_spectrum_fails(text, message, tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.spectrum_plot(path, tmp_path / "spectrum.png")


def test_garbled_values_fail(cases, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((cases / "plots_values.csv").read_text().replace("0.3,mV", "0.3x,mV"))
    with pytest.raises(plots.PlotError, match=r"values.csv:10: offset_trimmed value '0.3x'"):
        plots.offset_plot(path, tmp_path / "offset.png")


def test_offset_rows_of_different_samples_fail(cases, tmp_path):
    path = tmp_path / "values.csv"
    lines = (cases / "plots_values.csv").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if line != "offset_trimmed,ff sample 1,0.3,mV,schematic") + "\n")
    with pytest.raises(plots.PlotError, match="different samples"):
        plots.offset_plot(path, tmp_path / "offset.png")


def test_dac_codes_must_increase(cases, tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("# code offset_mv\n0 0.1\n0 0.9\n")
    with pytest.raises(plots.PlotError, match="increasing integers"):
        plots.dac_plot(path, tmp_path / "dac.png")


def test_script_fails_on_an_empty_run(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), "--characterize", str(tmp_path / "none"),
                             "--out", str(tmp_path / "plots")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert os.path.join("settle", "tt_temp_85", "settle.txt") in result.stderr
    assert os.path.join("tt", "spec", "dac", "tt", "dac.txt") in result.stderr
    assert os.path.join("spec", "model") in result.stderr
    assert "no plot drawn for settle, loop, noise, offset, dac, spectrum" in result.stderr
    assert not any((tmp_path / "plots").iterdir())
