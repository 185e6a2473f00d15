import io
import math
import os
import shutil
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

import numpy as np
import pytest

from adavir import MeasurementError, modes
from adavir.modes import settling_time
from conftest import CASES, ROOT
from synthetic import write_wrdata

RANDOM = np.random.default_rng(23)
TONE = 2e6


def uneven_time(stop, step, marks=()):
    steps = step * RANDOM.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((time[time < stop], [stop], marks)))


def after(time, instant):
    # zero up to the instant, so exp(-after/tau) is 1 before it
    return np.maximum(time - instant, 0.0)


def parse(output):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


def measure(bench, folder):
    """Run the post in this process and return (exit code, figures, stderr)."""
    output, errors = io.StringIO(), io.StringIO()
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder)}), \
            redirect_stdout(output), redirect_stderr(errors):
        code = modes.run([bench])
    return code, parse(output.getvalue()), errors.getvalue()


def figures_of(bench, folder):
    code, figures, errors = measure(bench, folder)
    assert code == 0, errors
    return figures


def refused(bench, folder):
    code, figures, errors = measure(bench, folder)
    assert code == 1
    assert figures == {}
    return errors


def left_out(bench, folder, name):
    """The figure that never settled is missing and named; the others are still printed."""
    code, figures, errors = measure(bench, folder)
    assert code == 0, errors
    assert name not in figures
    assert f"{name} left out" in errors and "not settled" in errors
    return figures


# SETTLING TIME
def test_exponential_settles_at_known_time():
    time = uneven_time(3e-6, 4e-9)
    signal = 0.7 + 0.05 * np.exp(-after(time, 0.5e-6) / 100e-9)
    # 50 mV decays to 10 mV after tau ln 5
    assert settling_time(time, signal, 0.5e-6, 0.7) == pytest.approx(100e-9 * math.log(5), abs=1e-9)


def test_falling_exponential_settles_at_known_time():
    time = uneven_time(3e-6, 4e-9)
    signal = 0.7 - 0.08 * np.exp(-after(time, 0.5e-6) / 200e-9)
    assert settling_time(time, signal, 0.5e-6, 0.7) == pytest.approx(200e-9 * math.log(8), abs=1e-9)


def test_signal_inside_the_band_settles_at_once():
    time = uneven_time(2e-6, 4e-9)
    assert settling_time(time, 0.7 + 0.004 * np.sin(1e7 * time), 0.2e-6, 0.7) == 0.0


def test_slow_exponential_never_settles():
    time = uneven_time(3e-6, 4e-9)
    signal = 0.7 + 0.05 * np.exp(-after(time, 0.5e-6) / 2e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(time, signal, 0.5e-6, 0.7)


def test_late_excursion_never_settles():
    time = uneven_time(3e-6, 4e-9)
    signal = np.where((time > 2.7e-6) & (time < 2.8e-6), 0.72, 0.7)
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(time, signal, 0.5e-6, 0.7)


# RANGE SWITCHING
EDGE = 2.125e-6
SWITCH_STOP = 4.7e-6


def switch_time():
    return uneven_time(SWITCH_STOP, 4e-9, (EDGE, EDGE + 1e-9))


def step(time, start, stop):
    return np.interp(time, [0, EDGE, EDGE + 1e-9, SWITCH_STOP], [start, start, stop, stop])


def make_modeswitch(folder, wide_first=True, gain_after=8800.0, offset=-7e-3, tau=100e-9,
                    ringing=0.0, time=None, pin=None, mid_pin=None, gain_before=None):
    if time is None:
        time = switch_time()
    iin = 15.625e-6 * np.sin(2 * np.pi * TONE * time)
    if gain_before is None:
        gain_before = 2000.0 if wide_first else 8000.0
    switched = time >= EDGE
    vod = -np.where(switched, gain_after, gain_before) * iin + np.where(switched, offset, 0.0)
    vcm = np.where(switched, 0.67 + 0.04 * np.exp(-after(time, EDGE) / tau)
                   + ringing * np.sin(2 * np.pi * 1.3e6 * time), 0.66)
    if pin is None:
        start, stop = (1.2, 0.0) if wide_first else (0.0, 1.2)
        pin = step(time, start, stop)
    if mid_pin is None:
        mid_pin = np.zeros(time.size)
    write_wrdata(folder / "modeswitch.txt", "time", time,
                 [("vod", vod), ("vcm", vcm), ("iin", iin), ("wide_pin", pin), ("mid_pin", mid_pin)])


def test_wide_to_narrow(tmp_path):
    make_modeswitch(tmp_path)
    figures = figures_of("modeswitch", tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["gain_step_db"] == pytest.approx(20 * math.log10(8800 / 2000), abs=0.01)
    assert figures["offset_mv"] == pytest.approx(7.0, abs=0.05)
    # 40 mV to 10 mV takes tau ln 4, counted from the pin's mid-supply point
    assert figures["cm_settle_us"] == pytest.approx(0.1 * math.log(4) - 0.0005, abs=0.002)
    assert figures["cm_excursion_mv"] == pytest.approx(40.0, abs=0.5)


def test_narrow_to_wide(tmp_path):
    make_modeswitch(tmp_path, wide_first=False, gain_after=1900.0, offset=3e-3, tau=150e-9)
    figures = figures_of("modeswitch", tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(-5.0, abs=0.1)
    assert figures["gain_step_db"] == pytest.approx(20 * math.log10(1900 / 8000), abs=0.01)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["cm_settle_us"] == pytest.approx(0.15 * math.log(4) - 0.0005, abs=0.002)


@pytest.mark.parametrize("wide, mid, gain_after, error", [
    ((1.2, 0.0), (1.2, 1.2), 4400.0, 10.0),      # wide to mid: mid held high, wide falls
    ((0.0, 1.2), (1.2, 1.2), 2200.0, 10.0),      # mid to wide
    ((0.0, 0.0), (1.2, 0.0), 7200.0, -10.0),     # mid to narrow: mid falls
    ((0.0, 0.0), (0.0, 1.2), 3600.0, -10.0),     # narrow to mid
])
def test_edges_of_the_mid_range(tmp_path, wide, mid, gain_after, error):
    time = switch_time()
    make_modeswitch(tmp_path, time=time, pin=step(time, *wide), mid_pin=step(time, *mid),
                    gain_after=gain_after, gain_before=5000.0)
    figures = figures_of("modeswitch", tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(error, abs=0.1)
    assert figures["gain_step_db"] == pytest.approx(20 * math.log10(gain_after / 5000.0), abs=0.01)
    assert figures["cm_settle_us"] == pytest.approx(0.1 * math.log(4) - 0.0005, abs=0.002)


def test_both_pins_moving_is_refused(tmp_path):
    time = switch_time()
    make_modeswitch(tmp_path, time=time, pin=step(time, 1.2, 0.0), mid_pin=step(time, 0.0, 1.2))
    assert "both range pins move" in refused("modeswitch", tmp_path)


def test_record_without_the_mid_pin_is_refused(tmp_path):
    time = switch_time()
    iin = 15.625e-6 * np.sin(2 * np.pi * TONE * time)
    write_wrdata(tmp_path / "modeswitch.txt", "time", time,
                 [("vod", 2000 * iin), ("vcm", np.full(time.size, 0.66)), ("iin", iin),
                  ("wide_pin", step(time, 1.2, 0.0))])
    assert refused("modeswitch", tmp_path)


def test_common_mode_that_never_settles_is_left_out(tmp_path):
    make_modeswitch(tmp_path, ringing=0.03)
    figures = left_out("modeswitch", tmp_path, "cm_settle_us")
    assert figures["gain_error_pct"] == pytest.approx(10.0, abs=0.1)


def test_pin_that_never_moves_is_refused(tmp_path):
    time = switch_time()
    make_modeswitch(tmp_path, time=time, pin=np.full(time.size, 1.2))
    assert "no range edge" in refused("modeswitch", tmp_path)


def test_pin_that_moves_twice_is_refused(tmp_path):
    time = switch_time()
    pin = np.where((time > EDGE) & (time < 3e-6), 0.0, 1.2)
    make_modeswitch(tmp_path, time=time, pin=pin)
    assert "2 times" in refused("modeswitch", tmp_path)


# OVERDRIVE
PULSE_EDGES = (1e-6, 1.005e-6, 2e-6, 2.005e-6)
PULSE_END = 2.0025e-6


def make_overdrive(folder, tau_p=50e-9, tau_n=150e-9, current=500e-6, residual=0.0):
    time = uneven_time(4.6e-6, 4e-9, PULSE_EDGES)
    iin = np.interp(time, (0,) + PULSE_EDGES + (4.6e-6,), (0, 0, current, current, 0, 0))
    during = (time > 1.0025e-6) & (time < PULSE_END)
    ended = time >= PULSE_END
    outp = np.where(during, 0.3, 0.66) + np.where(
        ended, 0.1 * np.exp(-after(time, PULSE_END) / tau_p) + residual, 0.0)
    outn = np.where(during, 1.0, 0.65) - np.where(ended, 0.1 * np.exp(-after(time, PULSE_END) / tau_n), 0.0)
    write_wrdata(folder / "overdrive.txt", "time", time, [("outp", outp), ("outn", outn), ("iin", iin)])


@pytest.mark.parametrize("taus", [(50e-9, 150e-9), (150e-9, 50e-9)])
def test_overdrive_takes_the_slower_output(tmp_path, taus):
    make_overdrive(tmp_path, *taus)
    figures = figures_of("overdrive", tmp_path)
    # 100 mV to 10 mV takes tau ln 10
    assert figures["recovery_us"] == pytest.approx(0.15 * math.log(10), abs=0.002)
    assert figures["swing_mv"] == pytest.approx(710.0, abs=0.5)
    assert figures["residual_mv"] == pytest.approx(0.0, abs=0.01)


def test_overdrive_of_either_sign(tmp_path):
    make_overdrive(tmp_path, current=-125e-6, residual=4e-3)
    figures = figures_of("overdrive", tmp_path)
    assert figures["recovery_us"] == pytest.approx(0.15 * math.log(10), abs=0.002)
    assert figures["residual_mv"] == pytest.approx(4.0, abs=0.05)


def test_latched_output_has_no_recovery(tmp_path):
    make_overdrive(tmp_path, residual=0.2)
    figures = left_out("overdrive", tmp_path, "recovery_us")
    assert figures["residual_mv"] == pytest.approx(200.0, abs=0.5)


def test_pulse_must_be_single(tmp_path):
    time = uneven_time(4.6e-6, 4e-9)
    iin = np.where((time > 1e-6) & (time < 1.5e-6) | (time > 2e-6) & (time < 2.5e-6), 1e-4, 0.0)
    write_wrdata(tmp_path / "overdrive.txt", "time", time,
                 [("outp", np.full(time.size, 0.66)), ("outn", np.full(time.size, 0.66)), ("iin", iin)])
    assert "4 times" in refused("overdrive", tmp_path)


# MISSING REFERENCE
RAMP = (2e-6, 2.5e-6)
RESTORED = 2.495e-6  # 99 % of the final reference current
WAKE = 2.1e-6        # the circuit answers from a fifth of the reference current


def make_noref(folder, tau_vod=400e-9, ripple=(2e-3, 4e-3), returns=True):
    time = uneven_time(5.5e-6, 4e-9, RAMP)
    final = 50.5e-6 if returns else 0.0
    reference = np.interp(time, (0,) + RAMP + (5.5e-6,), (0, 0, final, final))
    started = time >= WAKE
    supply = np.where(started, 8e-3 * (1 - np.exp(-after(time, WAKE) / 100e-9)), 1e-6)
    vcm = np.where(started, 0.66 * (1 - np.exp(-after(time, WAKE) / 200e-9)), 0.005)
    vod = np.where(time >= RAMP[1], 0.04 * np.exp(-after(time, RAMP[1]) / tau_vod), 0.0)
    wobble = np.where(started, 0.0, np.sin(2 * np.pi * 3e6 * time) / 2)
    outp = vcm + vod / 2 + ripple[0] * wobble
    outn = vcm - vod / 2 + ripple[1] * wobble
    write_wrdata(folder / "noref.txt", "time", time,
                 [("outp", outp), ("outn", outn), ("supply", supply), ("reference", reference)])


def test_missing_reference(tmp_path):
    make_noref(tmp_path)
    figures = figures_of("noref", tmp_path)
    assert figures["supply_open_pct"] == pytest.approx(100 * 1e-6 / 8e-3, rel=1e-3)
    assert figures["open_swing_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["open_level_mv"] == pytest.approx(5.0, abs=0.2)
    # vod falls from 40 mV to 10 mV tau ln 4 after the ramp, later than the common mode
    expected = RAMP[1] + 0.4e-6 * math.log(4) - RESTORED
    assert figures["restart_us"] * 1e-6 == pytest.approx(expected, abs=2e-9)


def test_restart_takes_the_later_condition(tmp_path):
    make_noref(tmp_path, tau_vod=100e-9, ripple=(4e-3, 2e-3))
    figures = figures_of("noref", tmp_path)
    assert figures["open_swing_mv"] == pytest.approx(4.0, abs=0.05)
    # the common mode reaches 10 mV of 0.66 V 200 ns ln 66 after it wakes
    expected = WAKE + 0.2e-6 * math.log(66) - RESTORED
    assert figures["restart_us"] * 1e-6 == pytest.approx(expected, abs=2e-9)


def test_latched_restart_is_left_out(tmp_path):
    make_noref(tmp_path, tau_vod=1.0)
    figures = left_out("noref", tmp_path, "restart_us")
    assert figures["supply_open_pct"] == pytest.approx(100 * 1e-6 / 8e-3, rel=1e-3)


def test_reference_that_never_returns_is_refused(tmp_path):
    make_noref(tmp_path, returns=False)
    assert "reference current ends" in refused("noref", tmp_path)


# MISSING AND GARBLED RECORDS
@pytest.mark.parametrize("bench", ["modeswitch", "overdrive", "noref"])
def test_missing_record_is_refused(tmp_path, bench):
    assert "missing" in refused(bench, tmp_path)


@pytest.mark.parametrize("bench", ["modeswitch", "overdrive", "noref"])
def test_garbled_record_is_refused(tmp_path, bench):
    shutil.copy(CASES / "modes_garbled.txt", tmp_path / f"{bench}.txt")
    assert "line 4 is not numeric" in refused(bench, tmp_path)


def test_record_without_a_column_is_refused(tmp_path):
    make_overdrive(tmp_path)
    record = tmp_path / "overdrive.txt"
    record.write_text(record.read_text().replace("outn", "outx", 1))
    assert "column 'outn' is missing" in refused("overdrive", tmp_path)


def test_unknown_bench_is_refused(tmp_path):
    assert "usage" in refused("tran", tmp_path)


def test_entry_point_prints_figures(tmp_path):
    make_overdrive(tmp_path)
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "adavir.modes", "overdrive"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["recovery_us"] == pytest.approx(0.15 * math.log(10), abs=0.002)


def test_entry_point_fails_without_a_folder():
    result = subprocess.run([sys.executable, "-m", "adavir.modes", "noref"], cwd=ROOT,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
