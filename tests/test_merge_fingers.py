import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import NetlistError, merge, value  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XM"):
            parameters = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:6])] = {name: float(number) for name, number in parameters.items()}
    return found


@pytest.fixture
def merged():
    return merge(CASE.read_text().splitlines(keepends=True))


def test_fingers_join_in_either_orientation(merged):
    found = devices(merged)
    pair = found[("out", "in", "tail", "vss", "sg13_lv_nmos")]
    assert pair["m"] == 3
    assert pair["w"] == pytest.approx(10e-6)
    # X1 runs tail to out, so its drain area belongs to the source side here
    assert pair["ad"] == pytest.approx((1.9 + 0 + 1.9) / 3 * 1e-12)
    assert pair["as"] == pytest.approx((1.9 + 3.8 + 5.7) / 3 * 1e-12)
    assert pair["ps"] == pytest.approx((10.38 + 20.76 + 31.14) / 3 * 1e-6)


def test_other_devices_stay_apart(merged):
    found = devices(merged)
    assert len(found) == 4
    assert found[("tail", "tail", "tail", "vss", "sg13_lv_nmos")]["m"] == 1
    assert found[("tail", "bias", "vss", "vss", "sg13_lv_nmos")]["l"] == pytest.approx(2e-6)
    assert found[("out", "bias", "vdd", "vdd", "sg13_lv_pmos")]["m"] == 1


def test_extracted_devices_drop_the_kit_estimate(merged):
    assert all(device["pre_layout"] == 0 for device in devices(merged).values())


def test_ports_resistors_and_wiring(merged):
    assert merged[1].split() == [".subckt", "core", "vdd", "vss", "in", "out", "bias"]
    assert "X6 out mid vss rppd l=57.8u w=1u" in merged
    assert "X7 mid tail vss rhigh l=8.77u w=2u" in merged
    wiring = [line.split() for line in merged if line.startswith("CW")]
    # the floating note is read, the resistor body and the empty capacitor are dropped
    assert [(words[1], words[2], float(words[3])) for words in wiring] == [
        ("in", "out", pytest.approx(97.1e-15)), ("out", "vss", pytest.approx(1.13e-12))]
    assert merged[-1] == ".ends"


def test_capacitor_order_does_not_reach_the_output():
    lines = CASE.read_text().splitlines(keepends=True)
    capacitors = [index for index, line in enumerate(lines) if line[:1] in "Cc"]
    assert len(capacitors) > 1
    shuffled = list(lines)
    for index, line in zip(capacitors, reversed([lines[index] for index in capacitors])):
        shuffled[index] = line
    assert shuffled != lines
    assert merge(shuffled) == merge(lines)


def test_numbers_with_suffixes():
    assert value("1.9p") == pytest.approx(1.9e-12)
    assert value("0.12267m") == pytest.approx(1.2267e-4)
    assert value("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        value("1.9q")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends\n", ""), "no complete .subckt"),
    (lambda text: text.replace("w=8u l=2u", "w=8u"), "has no l"),
    (lambda text: text.replace("ad=1.9p pd=10.38u as=1.9p", "ad=1.9x pd=10.38u as=1.9p"), "is no number"),
    (lambda text: text.replace("C0 out vss 1.13p", "C0 out vss"), "capacitor statement"),
    (lambda text: "\n".join(line for line in text.splitlines() if "sg13_lv" not in line) + "\n",
     "no MOS device"),
])
def test_garbled_extraction_fails(change, message):
    with pytest.raises(NetlistError, match=message):
        merge(change(CASE.read_text()).splitlines(keepends=True))


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()
