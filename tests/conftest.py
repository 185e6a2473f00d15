import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def simulate(deck, folder, subfolders=()):
    """Run a deck from tests/cases with ngspice in folder, as signoff runs a bench."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for name in subfolders:
        (folder / name).mkdir(exist_ok=True)
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return folder


def post(bench, folder, module="adavir.post", **environment):
    """Run a post script as signoff does and return (exit code, figures, stderr).

    bench is the post's argument, or None for a module that takes none."""
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1",
           "SIGNOFF_DIR": str(folder), "SIGNOFF_WIDE": "1", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "typical"}
    env.update(environment)
    env = {key: value for key, value in env.items() if value is not None}
    command = [sys.executable, "-m", module] + ([bench] if bench is not None else [])
    result = subprocess.run(command, cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, printed_figures(result.stdout), result.stderr


def run_module(module, folder, monkeypatch, capsys):
    """Run a post module's run() in this process on folder: (exit code, figures, stderr)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = module.run()
    output = capsys.readouterr()
    return code, printed_figures(output.out), output.err


def refused_by(module, folder, monkeypatch, capsys):
    """The error of a post module that must refuse folder and print no figure."""
    code, figures, error = run_module(module, folder, monkeypatch, capsys)
    assert code != 0 and not figures
    return error


def printed_figures(text):
    """The figures of a post's output, 'name = value' a line."""
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


@pytest.fixture(scope="session")
def one_pole(tmp_path_factory):
    return simulate("one_pole.sp", tmp_path_factory.mktemp("one_pole"))


@pytest.fixture(scope="session")
def loaded_break(tmp_path_factory):
    return simulate("loaded_break.sp", tmp_path_factory.mktemp("loaded_break"))


@pytest.fixture(scope="session")
def differential(tmp_path_factory):
    return simulate("differential.sp", tmp_path_factory.mktemp("differential"), ["common"])


@pytest.fixture(scope="session")
def regenerative(tmp_path_factory):
    gains = ["0.5", "1.2", "-0.5", "-1.2"]
    return simulate("regenerative.sp", tmp_path_factory.mktemp("regenerative"),
                    [f"gain{gain}" for gain in gains])


@pytest.fixture(scope="session")
def ac_rc(tmp_path_factory):
    return simulate("ac_rc.sp", tmp_path_factory.mktemp("ac_rc"))


@pytest.fixture(scope="session")
def transient(tmp_path_factory):
    return simulate("transient.sp", tmp_path_factory.mktemp("transient"))
