import math
from functools import partial

import numpy as np
import pytest

from adavir import bank as bank_module
from conftest import post, run_module, refused_by
from synthetic import write_wrdata

SWEEP = np.logspace(4, 9, 101)
LEG_OHM = 1075.0
CAPACITANCE = 3.55e-12
POLE_HZ = 1 / (2 * math.pi * LEG_OHM * CAPACITANCE)


def admittance(frequency, resistance=LEG_OHM, capacitance=CAPACITANCE):
    return 1 / resistance + 2j * math.pi * frequency * capacitance


def make_folder(folder, values=None, sweep=SWEEP):
    values = admittance(sweep) if values is None else values
    write_wrdata(folder / "bank_ac.txt", "frequency", sweep, [("admittance", values)])
    return folder


run_inline = partial(run_module, bank_module)
refused = partial(refused_by, bank_module)


# KNOWN ANSWERS
def test_known_answer(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert list(figures) == ["rdiff_ohm", "pole_hz"]
    assert figures["rdiff_ohm"] == pytest.approx(2 * LEG_OHM, rel=1e-4)
    assert figures["pole_hz"] == pytest.approx(POLE_HZ, rel=5e-3)


def test_narrow_leg(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, admittance(SWEEP, 4750.0, 6.2e-12))
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["rdiff_ohm"] == pytest.approx(9500.0, rel=1e-4)
    assert figures["pole_hz"] == pytest.approx(1 / (2 * math.pi * 4750.0 * 6.2e-12), rel=5e-3)


def test_switched_capacitor(tmp_path, monkeypatch, capsys):
    # Cb through a 100 Ohm switch adds a zero far above the pole
    values = admittance(SWEEP) + 1 / (100.0 + 1 / (2j * math.pi * SWEEP * 2.65e-12))
    make_folder(tmp_path, values)
    code, figures, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["rdiff_ohm"] == pytest.approx(2 * LEG_OHM, rel=1e-3)
    assert figures["pole_hz"] == pytest.approx(1 / (2 * math.pi * LEG_OHM * 6.2e-12), rel=2e-2)


def test_module_as_signoff_runs_it(tmp_path):
    make_folder(tmp_path)
    code, figures, error = post(None, tmp_path, module="adavir.bank")
    assert code == 0, error
    assert figures["rdiff_ohm"] == pytest.approx(2 * LEG_OHM, rel=1e-4)


# REFUSED INPUT
def test_swapped_sign(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, -admittance(SWEEP))
    assert "not positive" in refused(tmp_path, monkeypatch, capsys)


def test_sweep_above_pole(tmp_path, monkeypatch, capsys):
    sweep = np.logspace(7.5, 9, 31)
    make_folder(tmp_path, admittance(sweep), sweep)
    assert "above the bank's pole" in refused(tmp_path, monkeypatch, capsys)


def test_no_pole_in_sweep(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, np.full(SWEEP.size, 1 / LEG_OHM, dtype=complex))
    assert "never falls" in refused(tmp_path, monkeypatch, capsys)


def test_missing_file(tmp_path, monkeypatch, capsys):
    assert "missing" in refused(tmp_path, monkeypatch, capsys)


def test_garbled_file(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    path = tmp_path / "bank_ac.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not numeric" in refused(tmp_path, monkeypatch, capsys)


def test_real_column(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "bank_ac.txt", "frequency", SWEEP, [("admittance", admittance(SWEEP).real)])
    assert "expected complex" in refused(tmp_path, monkeypatch, capsys)


def test_arguments_refused(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_module.run(["extra"]) != 0
