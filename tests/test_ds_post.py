import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import ds_post  # noqa: E402

from kirb import measure  # noqa: E402
from records import VDD, printed, write_wrdata  # noqa: E402

RAMP = 1e-9
VCMO = 0.8
VOD = 0.02
CM_OFFSET = 3.5e-3

# supply ramp of ds_powerup.sp and en step of ds_enable.sp
SUPPLY_RISE = 5e-6
EN_RISE = 1.0005e-6


# edges

def pulses(t, rise, fall, runt=None):
    """A clock high from rise to fall in every period, crossing VDD / 2 exactly at both instants."""
    times, levels = [t[0]], [0.0]
    for k in range(int(t[-1] / ds_post.PERIOD) + 1):
        start = k * ds_post.PERIOD
        times += [start + rise - RAMP / 2, start + rise + RAMP / 2, start + fall - RAMP / 2, start + fall + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    clock = np.interp(t, times, levels)
    if runt is not None:
        clock[np.abs(t - runt) < 0.5e-9] = 0.0
    return clock


def test_crossings_finds_each_direction_at_the_level():
    t = np.linspace(0, 1e-6, 4001)
    clock = pulses(t, 3e-9, 93e-9)
    rising = ds_post.crossings(t, clock, VDD / 2, True, 0, 1e-6)
    falling = ds_post.crossings(t, clock, VDD / 2, False, 0, 1e-6)
    assert np.allclose(rising, [k * 200e-9 + 3e-9 for k in range(5)], rtol=0, atol=1e-15)
    assert np.allclose(falling, [k * 200e-9 + 93e-9 for k in range(5)], rtol=0, atol=1e-15)


def test_crossings_interpolates_between_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    y = np.array([0.0, 0.2, 1.0, 1.8])
    assert ds_post.crossings(t, y, 0.9, True, 0, 3e-9) == pytest.approx([1.0e-9 + 0.7 / 0.8 * 1e-9], abs=1e-18)
    assert ds_post.crossings(t, y, 0.9, False, 0, 3e-9) == []
    assert ds_post.crossings(t, y[::-1], 0.9, False, 0, 3e-9) == pytest.approx([1.125e-9], abs=1e-18)
    assert ds_post.crossings(t, y[::-1], 0.9, True, 0, 3e-9) == []


def test_crossings_keeps_to_its_window():
    t = np.linspace(0, 1e-6, 4001)
    clock = pulses(t, 3e-9, 93e-9)
    assert ds_post.crossings(t, clock, VDD / 2, True, 100e-9, 400e-9) == pytest.approx([203e-9], abs=1e-15)
    assert ds_post.crossings(t, clock, VDD / 2, False, 100e-9, 290e-9) == []


def test_crossings_without_samples_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="no samples"):
        ds_post.crossings(t, np.zeros_like(t), 0.9, True, 0.41e-6, 0.49e-6)


def test_edge_returns_the_single_crossing():
    t = np.linspace(0, 1e-6, 4001)
    clock = pulses(t, 3e-9, 93e-9)
    assert ds_post.edge(t, clock, VDD / 2, False, 600e-9, 800e-9, "p1") == pytest.approx(693e-9, abs=1e-15)


@pytest.mark.parametrize("rising, start, stop", [(True, 0, 450e-9), (True, 620e-9, 790e-9), (False, 603e-9, 620e-9)])
def test_edge_other_than_once_fails(rising, start, stop):
    t = np.linspace(0, 1e-6, 4001)
    with pytest.raises(measure.MeasureError, match="expected once"):
        ds_post.edge(t, pulses(t, 3e-9, 93e-9), VDD / 2, rising, start, stop, "p1")


# clock phases

def clock_columns(p1_runt=None):
    t = np.linspace(0, 1e-6, 4001)
    return {
        "time": t,
        "v(xdut.p1)": pulses(t, 3e-9, 93e-9, runt=p1_runt),
        "v(xdut.p1e)": pulses(t, 2e-9, 90.5e-9),
        "v(xdut.p2)": pulses(t, 97e-9, 193e-9),
    }


CLOCK_FIGURES = {"p1e_lead_ns": 2.5, "gap_p1_p2_ns": 4.0, "gap_p2_p1_ns": 10.0, "p2_width_ns": 96.0,
                 "p1_width_ns": 90.0}


def test_clocks_reads_gaps_and_widths(run, capsys):
    write_wrdata(run / "clocks.txt", clock_columns())
    ds_post.clocks()
    assert printed(capsys) == pytest.approx(CLOCK_FIGURES, abs=1e-6)


def test_clocks_with_p1_and_p1e_swapped_gives_a_late_p1e(run, capsys):
    columns = clock_columns()
    columns["v(xdut.p1)"], columns["v(xdut.p1e)"] = columns["v(xdut.p1e)"], columns["v(xdut.p1)"]
    write_wrdata(run / "clocks.txt", columns)
    ds_post.clocks()
    figures = printed(capsys)
    assert figures["p1e_lead_ns"] == pytest.approx(-2.5, abs=1e-6)
    assert figures["gap_p1_p2_ns"] == pytest.approx(6.5, abs=1e-6)
    assert figures["p1_width_ns"] == pytest.approx(88.5, abs=1e-6)


@pytest.mark.parametrize("inverted", ["v(xdut.p1)", "v(xdut.p1e)", "v(xdut.p2)"])
def test_clocks_with_an_inverted_phase_fails(run, inverted):
    columns = clock_columns()
    columns[inverted] = VDD - columns[inverted]
    write_wrdata(run / "clocks.txt", columns)
    with pytest.raises(measure.MeasureError, match="expected once"):
        ds_post.clocks()


def test_clocks_with_p1_and_p2_swapped_fails(run):
    columns = clock_columns()
    columns["v(xdut.p1)"], columns["v(xdut.p2)"] = columns["v(xdut.p2)"], columns["v(xdut.p1)"]
    write_wrdata(run / "clocks.txt", columns)
    with pytest.raises(measure.MeasureError, match="expected once"):
        ds_post.clocks()


def test_clocks_with_overlapping_phases_fails(run):
    columns = clock_columns()
    columns["v(xdut.p2)"] = pulses(columns["time"], 92e-9, 193e-9)
    write_wrdata(run / "clocks.txt", columns)
    with pytest.raises(measure.MeasureError, match="p2 crosses"):
        ds_post.clocks()


def test_clocks_with_a_runt_in_p1_fails(run):
    write_wrdata(run / "clocks.txt", clock_columns(p1_runt=650e-9))
    with pytest.raises(measure.MeasureError, match="p1 crosses .* 2 times"):
        ds_post.clocks()


def test_clocks_at_the_wrong_supply_fails(run, monkeypatch):
    write_wrdata(run / "clocks.txt", clock_columns())
    monkeypatch.setenv("SIGNOFF_VDD", str(2 * VDD))
    with pytest.raises(measure.MeasureError, match="0 times"):
        ds_post.clocks()


def test_clocks_without_a_supply_fails(run, monkeypatch):
    write_wrdata(run / "clocks.txt", clock_columns())
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises((KeyError, measure.MeasureError)):
        ds_post.clocks()


# start-up

def outputs(t, origin, differential_error=0.1, differential_tau=200e-9, common_error=0.05, common_tau=100e-9,
            vcmo=None, common_offset=CM_OFFSET):
    """Outputs settling from origin to VOD and to common_offset above vcmo."""
    if vcmo is None:
        vcmo = np.full_like(t, VCMO)
    since = np.maximum(t - origin, 0)
    differential = VOD + differential_error * np.exp(-since / differential_tau)
    common = vcmo + common_offset + common_error * np.exp(-since / common_tau)
    return common + differential / 2, common - differential / 2, vcmo


def spike(t, when, height):
    return height * np.maximum(1 - np.abs(t - when) / 5e-9, 0)


ENABLE_T = np.linspace(0, 8e-6, 8001)


def test_startup_is_read_at_the_first_settled_p2_end():
    # the differential is within 1 mV from 921 ns after origin (1.922 us), so the p2 end at 1.995 us
    delay, common, settled = ds_post.startup_time(ENABLE_T, *outputs(ENABLE_T, EN_RISE), EN_RISE)
    assert delay == pytest.approx(1.995e-6 - EN_RISE, abs=1e-12)
    assert common == pytest.approx(CM_OFFSET, abs=1e-9)
    assert settled == pytest.approx(VOD, abs=1e-9)


@pytest.mark.parametrize("differential_error, common_error", [(0.1, 0.05), (-0.1, -0.05), (0.1, -0.05)])
def test_startup_waits_for_the_slower_of_common_mode_and_differential(differential_error, common_error):
    # the common mode is within 5 mV from 1151 ns after origin (2.152 us), so the p2 end at 2.195 us
    slow_common = outputs(ENABLE_T, EN_RISE, differential_error=differential_error, common_error=common_error,
                          common_tau=500e-9, common_offset=0.0)
    delay, _, _ = ds_post.startup_time(ENABLE_T, *slow_common, EN_RISE)
    assert delay == pytest.approx(2.195e-6 - EN_RISE, abs=1e-12)

    # the differential is within 1 mV from 1289 ns after origin (2.290 us), so the p2 end at 2.395 us
    slow_differential = outputs(ENABLE_T, EN_RISE, differential_error=differential_error, common_error=common_error,
                                differential_tau=280e-9, common_offset=0.0)
    delay, _, _ = ds_post.startup_time(ENABLE_T, *slow_differential, EN_RISE)
    assert delay == pytest.approx(2.395e-6 - EN_RISE, abs=1e-12)


@pytest.mark.parametrize("common_error, expected", [(0.05, 2.795e-6), (-0.05, 1.995e-6)])
def test_startup_holds_the_common_mode_band_about_vcmo(common_error, expected):
    # 3.5 mV above vcmo leaves 1.5 mV of band above and 8.5 mV below, so a tail from above takes longer
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE, common_error=common_error, common_tau=500e-9)
    delay, _, _ = ds_post.startup_time(ENABLE_T, outp, outn, vcmo, EN_RISE)
    assert delay == pytest.approx(expected - EN_RISE, abs=1e-12)


def test_startup_reads_the_ends_of_p2_only():
    # the common mode moves 8 mV and the differential 3 mV during p1, and both are back well before p2 ends
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE)
    phase = np.mod(ENABLE_T, ds_post.PERIOD)
    bump = np.where((phase > 20e-9) & (phase < 150e-9), np.sin(np.pi * (phase - 20e-9) / 130e-9), 0.0)
    outp = outp + 8e-3 * bump + 1.5e-3 * bump
    outn = outn + 8e-3 * bump - 1.5e-3 * bump
    delay, _, _ = ds_post.startup_time(ENABLE_T, outp, outn, vcmo, EN_RISE)
    assert delay == pytest.approx(1.995e-6 - EN_RISE, abs=1e-12)


@pytest.mark.parametrize("differential_at, common_at", [(3.195e-6, 5.195e-6), (5.195e-6, 3.195e-6),
                                                        (5.195e-6, None), (None, 5.195e-6)])
def test_startup_runs_from_after_the_last_miss(differential_at, common_at):
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE)
    if differential_at is not None:
        outp = outp + spike(ENABLE_T, differential_at, 0.75e-3)
        outn = outn - spike(ENABLE_T, differential_at, 0.75e-3)
    if common_at is not None:
        outp = outp + spike(ENABLE_T, common_at, 2e-3)
        outn = outn + spike(ENABLE_T, common_at, 2e-3)
    delay, _, _ = ds_post.startup_time(ENABLE_T, outp, outn, vcmo, EN_RISE)
    assert delay == pytest.approx(5.395e-6 - EN_RISE, abs=1e-12)


def test_startup_ignores_a_miss_between_p2_ends():
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE)
    delay, _, _ = ds_post.startup_time(ENABLE_T, outp + spike(ENABLE_T, 5.1e-6, 0.1), outn, vcmo, EN_RISE)
    assert delay == pytest.approx(1.995e-6 - EN_RISE, abs=1e-12)


def test_startup_holding_for_exactly_the_hold_periods_passes():
    # p2 ends run from 1.195 to 7.995 us, so ten held ends follow a miss at 5.995 us
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE)
    delay, _, _ = ds_post.startup_time(ENABLE_T, outp + spike(ENABLE_T, 5.995e-6, 0.02), outn, vcmo, EN_RISE)
    assert delay == pytest.approx(6.195e-6 - EN_RISE, abs=1e-12)


def test_startup_holding_one_period_short_fails():
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE)
    with pytest.raises(measure.MeasureError, match="has not held"):
        ds_post.startup_time(ENABLE_T, outp + spike(ENABLE_T, 6.195e-6, 0.02), outn, vcmo, EN_RISE)


@pytest.mark.parametrize("offsets", list(itertools.permutations([0.9e-3, -0.4e-3, 0.0])))
def test_startup_settles_to_the_median_of_the_last_three(offsets):
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE)
    for when, offset in zip((7.595e-6, 7.795e-6, 7.995e-6), offsets):
        outp = outp + spike(ENABLE_T, when, offset / 2)
        outn = outn - spike(ENABLE_T, when, offset / 2)
    delay, _, settled = ds_post.startup_time(ENABLE_T, outp, outn, vcmo, EN_RISE)
    assert settled == pytest.approx(VOD, abs=1e-9)
    assert delay == pytest.approx(1.995e-6 - EN_RISE, abs=1e-12)


@pytest.mark.parametrize("bumps, expected", [((1e-3, 0.0), CM_OFFSET), ((0.0, 1e-3), CM_OFFSET + 1e-3)])
def test_startup_reports_the_common_mode_at_the_last_p2_end(bumps, expected):
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE)
    for when, bump in zip((7.795e-6, 7.995e-6), bumps):
        outp = outp + spike(ENABLE_T, when, bump)
        outn = outn + spike(ENABLE_T, when, bump)
    _, common, _ = ds_post.startup_time(ENABLE_T, outp, outn, vcmo, EN_RISE)
    assert common == pytest.approx(expected, abs=1e-9)


def test_startup_compares_the_common_mode_with_vcmo():
    vcmo = VCMO + 0.05 * np.sin(2 * np.pi * ENABLE_T / 3.3e-6)
    delay, common, _ = ds_post.startup_time(ENABLE_T, *outputs(ENABLE_T, EN_RISE, vcmo=vcmo), EN_RISE)
    assert delay == pytest.approx(1.995e-6 - EN_RISE, abs=1e-12)
    assert common == pytest.approx(CM_OFFSET, abs=1e-9)


@pytest.mark.parametrize("offset", [5.5e-3, -5.5e-3])
def test_startup_with_the_common_mode_off_by_more_than_5_mv_fails(offset):
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE)
    with pytest.raises(measure.MeasureError, match="has not held"):
        ds_post.startup_time(ENABLE_T, outp, outn, vcmo + CM_OFFSET - offset, EN_RISE)


def test_startup_that_never_settles_fails():
    with pytest.raises(measure.MeasureError, match="has not held"):
        ds_post.startup_time(ENABLE_T, *outputs(ENABLE_T, EN_RISE, differential_tau=2e-6), EN_RISE)


def test_startup_on_a_short_record_fails():
    t = np.linspace(0, 3.5e-6, 3501)
    with pytest.raises(measure.MeasureError, match="only 12 p2 ends"):
        ds_post.startup_time(t, *outputs(t, EN_RISE), EN_RISE)


def test_startup_with_a_nan_fails():
    outp, outn, vcmo = outputs(ENABLE_T, EN_RISE)
    outn[4000] = np.nan
    with pytest.raises(measure.MeasureError, match="NaN"):
        ds_post.startup_time(ENABLE_T, outp, outn, vcmo, EN_RISE)


# power-up

def powerup_columns(supply=None):
    t = np.linspace(0, 12e-6, 6001)
    if supply is None:
        supply = VDD * np.minimum(t / SUPPLY_RISE, 1)
    outp, outn, vcmo = outputs(t, 0.9 * SUPPLY_RISE, vcmo=0.45 * supply)
    return {"time": t, "v(vdd)": supply, "v(voutp)": outp, "v(voutn)": outn, "v(xdut.vcmo)": vcmo}


def test_powerup_runs_from_the_supply_at_90_percent(run, capsys):
    # from 4.5 us the differential is within 1 mV after 921 ns, and the next p2 end is at 5.595 us
    write_wrdata(run / "powerup.txt", powerup_columns())
    ds_post.powerup()
    expected = {"startup_power_us": 1.095, "power_cm_mv": 1e3 * CM_OFFSET, "power_vod_mv": 1e3 * VOD}
    assert printed(capsys) == pytest.approx(expected, abs=1e-6)


def test_powerup_with_the_outputs_swapped_gives_a_negative_vod(run, capsys):
    columns = powerup_columns()
    columns["v(voutp)"], columns["v(voutn)"] = columns["v(voutn)"], columns["v(voutp)"]
    write_wrdata(run / "powerup.txt", columns)
    ds_post.powerup()
    figures = printed(capsys)
    assert figures["power_vod_mv"] == pytest.approx(-1e3 * VOD, abs=1e-6)
    assert figures["startup_power_us"] == pytest.approx(1.095, abs=1e-6)


@pytest.mark.parametrize("shape", ["falling", "dip", "low"])
def test_powerup_without_a_single_supply_rise_fails(run, shape):
    t = np.linspace(0, 12e-6, 6001)
    supply = VDD * np.minimum(t / SUPPLY_RISE, 1)
    if shape == "falling":
        supply = VDD - supply
    elif shape == "dip":
        supply = supply - 0.3 * ((t > 6e-6) & (t < 6.1e-6))
    else:
        supply = 0.85 * supply
    write_wrdata(run / "powerup.txt", powerup_columns(supply))
    with pytest.raises(measure.MeasureError, match="supply crosses 90 %"):
        ds_post.powerup()


# enable

def enable_columns(en_times=(0, 1e-6, 1.001e-6, 8e-6), en_levels=(0, 0, VDD, VDD)):
    t = ENABLE_T
    en = np.interp(t, en_times, en_levels)
    outp, outn, vcmo = outputs(t, EN_RISE)
    # 50 uA before the window, 2 to 3 uA across it, 300 uA once enabled
    current = -np.interp(t, [0, 150e-9, 200e-9, 1000e-9, 1001e-9, 8e-6], [50e-6, 50e-6, 2e-6, 3e-6, 300e-6, 300e-6])
    return {"time": t, "v(vdd)": np.full_like(t, VDD), "v(en)": en, "v(voutp)": outp, "v(voutn)": outn,
            "v(xdut.vcmo)": vcmo, "i(vdd)": current}


def test_enable_reads_disabled_current_and_startup(run, capsys):
    write_wrdata(run / "enable.txt", enable_columns())
    ds_post.enable()
    expected = {"disabled_ua": 2.5, "startup_enable_us": 0.9945, "enable_cm_mv": 1e3 * CM_OFFSET,
                "enable_vod_mv": 1e3 * VOD}
    assert printed(capsys) == pytest.approx(expected, abs=1e-6)


def test_enable_with_en_rising_inside_the_disabled_window_fails(run):
    write_wrdata(run / "enable.txt", enable_columns((0, 0.8e-6, 0.801e-6, 8e-6), (0, 0, VDD, VDD)))
    with pytest.raises(measure.MeasureError, match="before the disabled window ends"):
        ds_post.enable()


@pytest.mark.parametrize("en_times, en_levels", [((0, 8e-6), (0, 0)), ((0, 8e-6), (VDD, VDD)),
                                                 ((0, 1e-6, 1.001e-6, 1.1e-6, 1.101e-6, 1.2e-6, 1.201e-6, 8e-6),
                                                  (0, 0, VDD, VDD, 0, 0, VDD, VDD))])
def test_enable_without_a_single_en_rise_fails(run, en_times, en_levels):
    write_wrdata(run / "enable.txt", enable_columns(en_times, en_levels))
    with pytest.raises(measure.MeasureError, match="en rises"):
        ds_post.enable()


# missing and garbled files

CASES = {
    "clocks": ("clocks.txt", clock_columns, "v(xdut.p1e)"),
    "powerup": ("powerup.txt", powerup_columns, "v(xdut.vcmo)"),
    "enable": ("enable.txt", enable_columns, "i(vdd)"),
}


@pytest.mark.parametrize("name", CASES)
def test_missing_file_fails(run, name):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        getattr(ds_post, name)()


@pytest.mark.parametrize("name", CASES)
def test_missing_column_fails(run, name):
    file_name, columns_of, dropped = CASES[name]
    columns = columns_of()
    del columns[dropped]
    write_wrdata(run / file_name, columns)
    with pytest.raises(measure.MeasureError, match="missing"):
        getattr(ds_post, name)()


@pytest.mark.parametrize("name", CASES)
@pytest.mark.parametrize("garbled", ["1.0e-9.5", "nan", ""])
def test_garbled_number_fails(run, name, garbled):
    file_name, columns_of, _ = CASES[name]
    path = write_wrdata(run / file_name, columns_of())
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[-1] = garbled
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        getattr(ds_post, name)()


def test_command_line_failure_exits_nonzero(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(BENCHES / "ds_post.py"), "clocks"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "clocks: cannot read" in result.stderr
