import math
import shutil
from functools import partial

import numpy as np
import pytest

from adavir import MeasurementError
from adavir import source as source_module
from conftest import CASES, simulate, run_module
from synthetic import write_tian, write_wrdata

SWEEP = np.logspace(5, 7, 41)
GAIN = 60
FEEDBACK = 4000.0
MIXER_CAPACITANCE = 20e-12


def make_folder(folder, changes=(-5.7, 4.2), nominal=8000.0, loop_gain=3.0):
    pole = 1 / (1 + 1j * SWEEP / 5e6)
    for ohm, change in ((250, 0.0), (200, changes[0]), (300, changes[1])):
        zt = -nominal * (1 + change / 100) * pole
        write_wrdata(folder / f"zt_{ohm}.txt", "frequency", SWEEP, [("zt", zt)])
    write_tian(folder, "diff", "dm", SWEEP, loop_gain / (1 + 1j * SWEEP / 1e9))


run_inline = partial(run_module, source_module)


# KNOWN ANSWERS
@pytest.mark.parametrize("changes, worst", [((-5.7, 4.2), -5.7), ((-3.0, 6.0), 6.0),
                                            ((4.0, -2.0), 4.0), ((2.0, -7.5), -7.5)])
def test_changes_and_worst(changes, worst, tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, changes)
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["zt_200_pct"] == pytest.approx(changes[0], abs=1e-4)
    assert figures["zt_300_pct"] == pytest.approx(changes[1], abs=1e-4)
    assert figures["zt_worst_pct"] == pytest.approx(worst, abs=1e-4)
    assert figures["zt_kohm"] == pytest.approx(8 / math.sqrt(1 + 0.2 ** 2), rel=1e-4)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(3 / math.sqrt(1 + 1e-6)), abs=1e-4)


def test_worst_change_keeps_sign():
    assert source_module.worst_change([-5.7, 4.2]) == -5.7
    assert source_module.worst_change([4.2, -5.7]) == -5.7
    assert source_module.worst_change([5.7, -4.2]) == 5.7
    assert source_module.worst_change([-4.2, 5.7]) == 5.7


def side_admittance(ohm, frequency):
    return 1 / ohm + 2j * np.pi * frequency * MIXER_CAPACITANCE + (1 + GAIN) / FEEDBACK


def test_amplifier_deck(tmp_path, monkeypatch, capsys):
    folder = simulate("source_amplifier.sp", tmp_path)
    code, figures, error = run_inline(folder, monkeypatch, capsys)
    assert code == 0, error
    zt = {ohm: 2 * GAIN / abs(side_admittance(ohm, 1e6)) for ohm in (200, 250, 300)}
    mixer = 1 / (1 / 250 + 2j * np.pi * 1e6 * MIXER_CAPACITANCE)
    loop = GAIN * mixer / (mixer + FEEDBACK)
    assert figures["zt_kohm"] == pytest.approx(zt[250] / 1e3, rel=1e-4)
    assert figures["zt_200_pct"] == pytest.approx(100 * (zt[200] / zt[250] - 1), abs=1e-3)
    assert figures["zt_300_pct"] == pytest.approx(100 * (zt[300] / zt[250] - 1), abs=1e-3)
    assert figures["zt_worst_pct"] == figures["zt_200_pct"]
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(abs(loop)), abs=1e-3)


# DAMAGED INPUTS
@pytest.mark.parametrize("name", ["zt_250.txt", "zt_200.txt", "zt_300.txt", "tian_diff_i.txt"])
def test_missing_file_fails(name, tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert name in error


@pytest.mark.parametrize("name", ["zt_250.txt", "zt_300.txt"])
def test_garbled_file_fails(name, tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    shutil.copy(CASES / "source_garbled.txt", tmp_path / name)
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert name in error


def test_real_column_fails(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    write_wrdata(tmp_path / "zt_200.txt", "frequency", SWEEP, [("zt", np.full(SWEEP.size, 7600.0))])
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "expected complex" in error


def test_sweep_short_of_spot_frequency_fails(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    low = SWEEP[SWEEP < 9e5]
    write_wrdata(tmp_path / "zt_300.txt", "frequency", low, [("zt", np.full(low.size, 8400.0 + 0j))])
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "outside the sweep" in error


def test_zero_nominal_fails():
    with pytest.raises(MeasurementError):
        source_module.change_pct(8000.0, 0.0)


def test_folder_not_set(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert source_module.run() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
