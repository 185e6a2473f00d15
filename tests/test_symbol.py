import os
import re
import shutil
import subprocess

import pytest

from adavir import MeasurementError, spice
from conftest import CASES, ROOT

XSCHEMRC = "ihp-sg13g2/libs.tech/xschem/xschemrc"
PRINTED = re.compile(r"^vm\(outp,outn\)\s*=\s*(\S+)", re.MULTILINE)


def printed_zt(log):
    match = PRINTED.search(log)
    if match is None:
        raise MeasurementError("ngspice printed no vm(outp,outn)")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasurementError(f"'{match.group(1)}' is no number") from None


def netlist(schematic, folder):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(ROOT / "cells"))
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), XSCHEMRC)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile,
                             "--tcl", "set undo_type memory", "-o", str(folder), str(schematic)],
                            env=env, capture_output=True, text=True, timeout=120)
    path = folder / (schematic.stem + ".spice")
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"xschem did not netlist {schematic.name}:\n{result.stdout}\n{result.stderr}")
    return path.read_text()


# PARSER
def test_printed_zt_reads_the_value():
    assert printed_zt("Index  freq\nvm(outp,outn) = 2.124419e+03\n") == pytest.approx(2124.419)


@pytest.mark.parametrize("log", ["", "vm(outp) = 1.0\n", "vm(outp,outn) = nan-ish\n"])
def test_printed_zt_fails_on_a_missing_or_garbled_line(log):
    with pytest.raises(MeasurementError):
        printed_zt(log)


# SYMBOL IN A USER'S SCHEMATIC
def test_symbol_follows_the_spice_top(tmp_path):
    text = netlist(CASES / "adavir_user.sch", tmp_path)
    subckt = re.search(r"^\.subckt adavir_tia (.+)$", (ROOT / "spice/adavir_tia.spice").read_text(), re.MULTILINE)
    ports = subckt.group(1).split()
    instance = re.search(r"^xtia (.+) adavir_tia$", text, re.MULTILINE).group(1).split()
    nets = {"vdd": "vdd", "vss": "0", "iref": "iref", "wide": "vdd", "mid": "0",
            "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn"}
    assert instance == [nets[port] for port in ports]
    assert f".include {ROOT / 'spice/adavir_tia.spice'}" in text


def test_user_schematic_gives_the_wide_transimpedance(tmp_path):
    for level in ("ota_core", "bias", "fbbank"):
        if not (ROOT / "build/xschem" / f"{level}.spice").is_file():
            pytest.fail(f"build/xschem/{level}.spice is missing; run make netlist first")
    netlist(CASES / "adavir_user.sch", tmp_path)
    spice.spiceinit(tmp_path)
    spice.run(tmp_path / "adavir_user.spice")
    zt = printed_zt((tmp_path / "adavir_user.log").read_text())
    # Ra || (Rb + switch) on the schematic, wide range, typical, 1 MHz
    assert zt == pytest.approx(2.12e3, rel=0.05)
