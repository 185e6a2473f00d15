import pytest

from adavir import biascell as biascell_module
from conftest import post
from synthetic import write_wrdata

LEVELS = {"vcm_level": 0.6494, "sinkp_current": 132.1e-6, "sinkn_current": 131.9e-6, "supply_current": 251.2e-6}


def write_op(folder, **changes):
    values = dict(LEVELS, **changes)
    write_wrdata(folder / "biascell_op.txt", "point", [0.0], [(name, [value]) for name, value in values.items()])
    return folder


def run_inline(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = biascell_module.run()
    output = capsys.readouterr()
    return code, output.out, output.err


def refused(folder, monkeypatch, capsys):
    code, out, error = run_inline(folder, monkeypatch, capsys)
    assert code != 0 and not out
    return error


# KNOWN ANSWERS
def test_known_answer(tmp_path):
    write_op(tmp_path)
    code, figures, error = post(None, tmp_path, module="adavir.biascell")
    assert code == 0, error
    assert list(figures) == ["vcm_mv", "sinkp_ua", "sinkn_ua", "supply_ua"]
    assert figures["vcm_mv"] == pytest.approx(649.4, rel=1e-6)
    assert figures["sinkp_ua"] == pytest.approx(132.1, rel=1e-6)
    assert figures["sinkn_ua"] == pytest.approx(131.9, rel=1e-6)
    assert figures["supply_ua"] == pytest.approx(251.2, rel=1e-6)


def test_sides_kept_apart(tmp_path, monkeypatch, capsys):
    write_op(tmp_path, sinkp_current=66.05e-6)
    code, out, error = run_inline(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert "sinkp_ua = 66.05" in out and "sinkn_ua = 131.9" in out


# SIGN
@pytest.mark.parametrize("name", sorted(LEVELS))
def test_reversed_sign_refused(tmp_path, monkeypatch, capsys, name):
    write_op(tmp_path, **{name: -LEVELS[name]})
    assert name in refused(tmp_path, monkeypatch, capsys)


def test_zero_sink_refused(tmp_path, monkeypatch, capsys):
    write_op(tmp_path, sinkp_current=0.0)
    assert "sinkp_current" in refused(tmp_path, monkeypatch, capsys)


# BAD INPUT
def test_missing_file(tmp_path, monkeypatch, capsys):
    assert "missing" in refused(tmp_path, monkeypatch, capsys)


def test_missing_column(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "biascell_op.txt", "point", [0.0],
                 [(name, [value]) for name, value in LEVELS.items() if name != "supply_current"])
    assert "supply_current" in refused(tmp_path, monkeypatch, capsys)


def test_garbled_value(tmp_path, monkeypatch, capsys):
    write_op(tmp_path)
    path = tmp_path / "biascell_op.txt"
    path.write_text(path.read_text().replace("6.49400000e-01", "6.49400000e-0x"))
    assert "not numeric" in refused(tmp_path, monkeypatch, capsys)


def test_two_points_refused(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "biascell_op.txt", "point", [0.0, 1.0],
                 [(name, [value, value]) for name, value in LEVELS.items()])
    assert "expected one" in refused(tmp_path, monkeypatch, capsys)


def test_no_folder(tmp_path):
    code, figures, error = post(None, tmp_path / "absent", module="adavir.biascell")
    assert code != 0 and not figures


def test_argument_refused(tmp_path):
    write_op(tmp_path)
    code, figures, error = post("biascell", tmp_path, module="adavir.biascell")
    assert code != 0 and not figures
