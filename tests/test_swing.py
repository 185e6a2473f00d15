import shutil

import numpy as np
import pytest

from adavir import MeasurementError
from adavir.swing import settled_minimum
from conftest import CASES, post
from synthetic import write_wrdata

RANDOM = np.random.default_rng(5)
TONE = 5e6
STOP = 2e-6
WINDOW_START = STOP - 4 / TONE


def uneven_time(stop, step):
    steps = step * RANDOM.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def dip(time, centre, depth, width=5e-9):
    return -depth * np.exp(-((time - centre) / width) ** 2)


def swing_post(folder, **environment):
    return post(None, folder, module="adavir.swing", **environment)


def make_swing(folder, minima, tone=TONE):
    # each column swings 0.1 V peak about a level set for the wanted minimum, in volts
    time = uneven_time(STOP * TONE / tone, 0.5e-9)
    columns = []
    for index, (name, minimum) in enumerate(minima.items()):
        columns.append((name, minimum + 0.1 + 0.1 * np.cos(2 * np.pi * tone * time + index)))
    columns.append(("vod", 0.25 * np.sin(2 * np.pi * tone * time)))
    write_wrdata(folder / "swing.txt", "time", time, columns)


# MINIMUM OVER THE SETTLED PERIODS
def test_minimum_of_a_tone():
    time = uneven_time(STOP, 0.5e-9)
    signal = 0.12 + 0.07 * np.cos(2 * np.pi * TONE * time + 0.3)
    assert settled_minimum(time, signal, TONE, 4, 20) == pytest.approx(0.05, abs=2e-5)


def test_dip_before_the_window_is_ignored():
    time = uneven_time(STOP, 0.5e-9)
    signal = 0.12 + 0.07 * np.cos(2 * np.pi * TONE * time) + dip(time, WINDOW_START - 50e-9, 0.5)
    assert settled_minimum(time, signal, TONE, 4, 20) == pytest.approx(0.05, abs=2e-5)


def test_dip_inside_the_window_is_found():
    time = uneven_time(STOP, 0.5e-9)
    centre = WINDOW_START + 70e-9
    signal = 0.12 + dip(time, centre, 0.3)
    assert settled_minimum(time, signal, TONE, 4, 20) == pytest.approx(-0.18, abs=2e-3)


def test_short_record_fails():
    time = uneven_time(0.5e-6, 0.5e-9)
    with pytest.raises(MeasurementError, match="shorter than 4 periods"):
        settled_minimum(time, np.zeros_like(time), TONE, 4, 20)


def test_sparse_record_fails():
    time = np.linspace(0.0, STOP, 101)
    with pytest.raises(MeasurementError, match="time points"):
        settled_minimum(time, np.zeros_like(time), TONE, 4, 20)


# POST
@pytest.mark.parametrize("order", [(0.03, 0.05), (0.05, 0.03)])
def test_post_takes_the_lesser_device_of_each_pair(tmp_path, order):
    make_swing(tmp_path, {"input_a": order[0], "input_b": order[1],
                          "cascode_a": 2 * order[1], "cascode_b": 2 * order[0],
                          "cross_a": -order[1] / 3, "cross_b": -order[0] / 3})
    code, figures, error = swing_post(tmp_path)
    assert code == 0, error
    assert figures["input_margin_mv"] == pytest.approx(30.0, abs=0.05)
    assert figures["cascode_margin_mv"] == pytest.approx(60.0, abs=0.05)
    assert figures["xc_margin_mv"] == pytest.approx(-50.0 / 3, abs=0.05)
    assert figures["input_a_mv"] == pytest.approx(1e3 * order[0], abs=0.05)
    assert figures["cross_b_mv"] == pytest.approx(-1e3 * order[0] / 3, abs=0.05)
    assert figures["vod_vppd"] == pytest.approx(0.5, rel=1e-3)


def test_mid_range_reads_its_own_tone(tmp_path):
    make_swing(tmp_path, {"input_a": 0.03, "input_b": 0.04, "cascode_a": 0.05, "cascode_b": 0.06,
                          "cross_a": 0.02, "cross_b": 0.01}, tone=2.5e6)
    code, figures, error = swing_post(tmp_path, SIGNOFF_WIDE="0", SIGNOFF_MID="1")
    assert code == 0, error
    assert figures["input_margin_mv"] == pytest.approx(30.0, abs=0.05)
    assert figures["xc_margin_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["vod_vppd"] == pytest.approx(0.5, rel=1e-3)


def test_post_fails_without_record(tmp_path):
    code, figures, error = swing_post(tmp_path)
    assert code != 0 and not figures
    assert "file is missing" in error


def test_post_fails_on_garbled_record(tmp_path):
    shutil.copy(CASES / "swing_garbled.txt", tmp_path / "swing.txt")
    code, figures, error = swing_post(tmp_path)
    assert code != 0 and not figures
    assert "line 3 is not numeric" in error


def test_post_fails_without_a_device_column(tmp_path):
    make_swing(tmp_path, {"input_a": 0.03, "input_b": 0.03, "cascode_a": 0.04, "cascode_b": 0.04,
                          "cross_a": 0.02, "cross_b": 0.02})
    record = tmp_path / "swing.txt"
    record.write_text(record.read_text().replace("cross_b", "cross_x", 1))
    code, figures, error = swing_post(tmp_path)
    assert code != 0 and not figures
    assert "column 'cross_b' is missing" in error
