import math
import shutil
import subprocess
from functools import partial

import numpy as np
import pytest

from adavir import supply as supply_module
from conftest import CASES, ROOT, post, run_module, refused_by
from synthetic import write_wrdata

SWEEP = np.logspace(2, 8, 121)
OUTPUT_CM = 0.655
INPUT_CM = 0.48


def common_mode(frequency):
    return 0.02 + 0.3j * frequency / 1e6


def differential(frequency):
    return -4e-4 * (1 + 1j * frequency / 2e5)


def write_op(folder, output_cm=OUTPUT_CM, input_cm=INPUT_CM):
    write_wrdata(folder / "supply_op.txt", "point", [0.0], [("output_cm", [output_cm]), ("input_cm", [input_cm])])


def make_folder(folder, sweep=SWEEP):
    write_op(folder)
    write_wrdata(folder / "supply_ac.txt", "frequency", sweep,
                 [("cm_gain", common_mode(sweep)), ("dm_gain", differential(sweep))])
    return folder


run_inline = partial(run_module, supply_module)
refused = partial(refused_by, supply_module)


# KNOWN ANSWERS
def test_known_answer(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert list(figures) == ["output_cm_v", "input_cm_v", "cm_gain_1k", "cm_gain_1m", "dm_gain_1k", "dm_gain_1m"]
    assert figures["output_cm_v"] == pytest.approx(0.655, rel=1e-6)
    assert figures["input_cm_v"] == pytest.approx(0.48, rel=1e-6)
    assert figures["cm_gain_1k"] == pytest.approx(math.hypot(0.02, 3e-4), rel=1e-5)
    assert figures["cm_gain_1m"] == pytest.approx(math.hypot(0.02, 0.3), rel=1e-5)
    assert figures["dm_gain_1k"] == pytest.approx(4e-4 * math.hypot(1, 5e-3), rel=1e-5)
    assert figures["dm_gain_1m"] == pytest.approx(4e-4 * math.hypot(1, 5), rel=1e-5)


def test_spot_between_points(tmp_path, monkeypatch, capsys):
    # a coarse sweep puts 1 kHz and 1 MHz between points
    sweep = np.logspace(2.1, 7.9, 30)
    make_folder(tmp_path, sweep)
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["cm_gain_1k"] == pytest.approx(abs(common_mode(1e3)), rel=1e-3)
    assert figures["dm_gain_1k"] == pytest.approx(abs(differential(1e3)), rel=1e-3)


def test_exact_symmetry_reads_zero(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    write_wrdata(tmp_path / "supply_ac.txt", "frequency", SWEEP,
                 [("cm_gain", common_mode(SWEEP)), ("dm_gain", np.zeros(SWEEP.size, dtype=complex))])
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["dm_gain_1k"] == 0 and figures["dm_gain_1m"] == 0


def bench_on_stand_in(folder):
    """Bench supply as it is, with a linear stand-in for the product top beside it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "include").mkdir()
    for name in ("fixture.sp", "fixture_instances.sp"):
        shutil.copy(ROOT / "benches" / "include" / name, folder / "include" / name)
    shutil.copy(CASES / "supply_tia.sp", folder / "include" / "adavir_tia.sp")
    shutil.copy(ROOT / "benches" / "supply.sp", folder / "supply.sp")
    result = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on bench supply:\n{result.stdout}\n{result.stderr}")
    return folder


def test_bench_deck(tmp_path):
    folder = bench_on_stand_in(tmp_path)
    code, figures, error = post(None, folder, module="adavir.supply")
    assert code == 0, error
    pole = 1 / (2 * math.pi * 1e3 * 1.6e-9)

    def response(slope, frequency):
        return slope / math.hypot(1, frequency / pole)

    assert figures["output_cm_v"] == pytest.approx(0.55 * 1.2, rel=1e-6)
    assert figures["input_cm_v"] == pytest.approx(0.225 * 1.2 + 0.2, rel=1e-6)
    assert figures["cm_gain_1k"] == pytest.approx(response(0.55, 1e3), rel=1e-4)
    assert figures["cm_gain_1m"] == pytest.approx(response(0.55, 1e6), rel=1e-4)
    assert figures["dm_gain_1k"] == pytest.approx(response(0.1, 1e3), rel=1e-4)
    assert figures["dm_gain_1m"] == pytest.approx(response(0.1, 1e6), rel=1e-4)


# DAMAGED INPUTS
@pytest.mark.parametrize("name", ["supply_op.txt", "supply_ac.txt"])
def test_missing_file_fails(name, tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    (tmp_path / name).unlink()
    assert name in refused(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["supply_op.txt", "supply_ac.txt"])
def test_garbled_file_fails(name, tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    shutil.copy(CASES / name.replace(".txt", "_garbled.txt"), tmp_path / name)
    assert name in refused(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("output_cm, match", [(float("nan"), "non-finite"), (float("inf"), "non-finite")])
def test_non_finite_operating_point_fails(output_cm, match, tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    write_op(tmp_path, output_cm=output_cm)
    assert match in refused(tmp_path, monkeypatch, capsys)


def test_two_operating_points_fail(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    write_wrdata(tmp_path / "supply_op.txt", "point", [0.0, 1.0],
                 [("output_cm", [0.655, 0.66]), ("input_cm", [0.48, 0.48])])
    assert "expected one" in refused(tmp_path, monkeypatch, capsys)


def test_empty_operating_point_fails(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    (tmp_path / "supply_op.txt").write_text(" point           output_cm       input_cm       \n")
    assert "0 data rows" in refused(tmp_path, monkeypatch, capsys)


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    write_wrdata(tmp_path / "supply_ac.txt", "frequency", SWEEP, [("cm_gain", common_mode(SWEEP))])
    assert "'dm_gain' is missing" in refused(tmp_path, monkeypatch, capsys)


def test_real_column_fails(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    write_wrdata(tmp_path / "supply_ac.txt", "frequency", SWEEP,
                 [("cm_gain", np.abs(common_mode(SWEEP))), ("dm_gain", differential(SWEEP))])
    assert "expected complex" in refused(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("sweep", [np.logspace(3.5, 8, 91), np.logspace(2, 5.5, 71)])
def test_sweep_short_of_spot_frequency_fails(sweep, tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, sweep)
    assert "outside the sweep" in refused(tmp_path, monkeypatch, capsys)


def test_folder_not_set(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert supply_module.run() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_arguments_refused(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply_module.run(["wide"]) != 0
    assert "usage" in capsys.readouterr().err
