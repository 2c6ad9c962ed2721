import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import post  # noqa: E402

from kirb import measure  # noqa: E402
from records import VDD, printed, write_wrdata  # noqa: E402

FALL = 1.55e-6
END = 10e-6
STEP = 1e-9


def record(end=END, fall=FALL):
    """A run that settles to 1 uA with en low, its window before at 3 uA, phases and inputs quiet."""
    t = np.round(np.arange(0, end + STEP / 2, STEP), 12)
    enable = np.where(t < fall, VDD, 0.0)
    enable[(t >= fall) & (t < fall + STEP)] = VDD / 2
    last = t >= end - post.STANDBY_WINDOW - STEP / 2
    supply = np.where(t < fall, -1e-3, np.where(last, -1e-6, -3e-6))
    clock = np.where((t % post.PERIOD) < 95e-9, VDD, 0.0)
    low = t >= fall
    return {
        "time": t,
        "v(en)": enable,
        "v(xdut.p1)": np.where(low, 0.0, clock),
        "v(xdut.p1e)": np.where(low, 0.0, clock),
        "v(xdut.p2)": np.where(low, 0.0, VDD - clock),
        "i(vdd)": supply,
        "i(vsrcp)": np.where(low, 0.0, 2e-6 * np.sin(2 * np.pi * 1.25e6 * t)),
        "i(vsrcn)": np.where(low, 0.0, -2e-6 * np.sin(2 * np.pi * 1.25e6 * t)),
    }


def standby(run, columns, capsys):
    write_wrdata(run / "standby.txt", columns)
    post.standby()
    return printed(capsys)


# known answers

def test_current_is_the_last_window(run, capsys):
    figures = standby(run, record(), capsys)
    assert figures["standby_ua"] == pytest.approx(1.0, rel=0.01)
    assert figures["standby_drift_ua"] == pytest.approx(2.0, rel=0.01)


def test_quiet_stage_reads_low(run, capsys):
    figures = standby(run, record(), capsys)
    assert figures["phase_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["input_ua"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("high, low", [("v(xdut.p1)", "v(xdut.p2)"), ("v(xdut.p2)", "v(xdut.p1e)"),
                                       ("v(xdut.p1e)", "v(xdut.p1)")])
def test_highest_phase_wins(run, capsys, high, low):
    columns = record()
    t = columns["time"]
    columns[high] = np.where((t > 5e-6) & (t < 5.1e-6), 0.08, columns[high])
    columns[low] = np.where((t > 6e-6) & (t < 6.1e-6), 0.05, columns[low])
    assert standby(run, columns, capsys)["phase_max_v"] == pytest.approx(0.08)


def test_phase_held_after_en_falls_is_caught(run, capsys):
    columns = record()
    t = columns["time"]
    columns["v(xdut.p1)"] = np.where(t >= FALL + post.STANDBY_GRACE, VDD, columns["v(xdut.p1)"])
    assert standby(run, columns, capsys)["phase_max_v"] == pytest.approx(VDD)


def test_phase_ending_inside_the_grace_is_left_out(run, capsys):
    columns = record()
    t = columns["time"]
    columns["v(xdut.p2)"] = np.where(t < FALL + 5e-9, VDD, 0.0)
    assert standby(run, columns, capsys)["phase_max_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("larger, smaller", [("i(vsrcp)", "i(vsrcn)"), ("i(vsrcn)", "i(vsrcp)")])
def test_larger_input_current_wins(run, capsys, larger, smaller):
    columns = record()
    t = columns["time"]
    low = t >= FALL
    columns[larger] = np.where(low, -30e-9 * np.sin(2 * np.pi * 1.25e6 * t), columns[larger])
    columns[smaller] = np.where(low, 20e-9 * np.sin(2 * np.pi * 1.25e6 * t), columns[smaller])
    assert standby(run, columns, capsys)["input_ua"] == pytest.approx(0.03, rel=0.01)


def test_current_with_en_high_is_left_out(run, capsys):
    figures = standby(run, record(), capsys)
    assert figures["standby_ua"] < 1.1
    assert figures["input_ua"] < 1e-3


# refusals

def test_missing_file_fails(run):
    with pytest.raises(measure.MeasureError):
        post.standby()


def test_missing_column_fails(run):
    columns = record()
    del columns["v(xdut.p1e)"]
    write_wrdata(run / "standby.txt", columns)
    with pytest.raises(measure.MeasureError, match="p1e"):
        post.standby()


def test_garbled_file_fails(run):
    (run / "standby.txt").write_text("time v(en)\n0 1.8\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        post.standby()


def test_en_that_never_falls_fails(run):
    columns = record()
    columns["v(en)"] = np.full_like(columns["time"], VDD)
    write_wrdata(run / "standby.txt", columns)
    with pytest.raises(measure.MeasureError, match="fall once"):
        post.standby()


def test_en_that_rises_again_fails(run):
    columns = record()
    t = columns["time"]
    columns["v(en)"] = np.where(t > 8e-6, VDD, columns["v(en)"])
    write_wrdata(run / "standby.txt", columns)
    with pytest.raises(measure.MeasureError, match="fall once"):
        post.standby()


def test_en_low_from_the_start_fails(run):
    columns = record()
    columns["v(en)"] = np.where(columns["time"] < FALL, 0.0, VDD)
    write_wrdata(run / "standby.txt", columns)
    with pytest.raises(measure.MeasureError):
        post.standby()


def test_short_run_fails(run):
    write_wrdata(run / "standby.txt", record(end=2.5e-6))
    with pytest.raises(measure.MeasureError, match="too short"):
        post.standby()
