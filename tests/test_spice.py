import pytest

from adavir import CORNERS, MeasurementError, environment, spice

GOOD_DECK = """* divider
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
.endc
.end
"""


# ENVIRONMENT
def test_environment_strips_the_value(monkeypatch):
    monkeypatch.setenv("ADAVIR_TEST_VALUE", "  1.08 ")
    assert environment("ADAVIR_TEST_VALUE") == "1.08"


@pytest.mark.parametrize("value", [None, "", "   "])
def test_missing_or_blank_variable_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("ADAVIR_TEST_VALUE", raising=False)
    else:
        monkeypatch.setenv("ADAVIR_TEST_VALUE", value)
    with pytest.raises(MeasurementError, match="ADAVIR_TEST_VALUE is not set"):
        environment("ADAVIR_TEST_VALUE")


def test_default_stands_in_for_a_missing_variable_only(monkeypatch):
    monkeypatch.delenv("ADAVIR_TEST_VALUE", raising=False)
    assert environment("ADAVIR_TEST_VALUE", "1") == "1"
    monkeypatch.setenv("ADAVIR_TEST_VALUE", "0")
    assert environment("ADAVIR_TEST_VALUE", "1") == "0"


def test_corners_are_the_five_locked_ones():
    assert CORNERS == ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


# RUNNER
def test_run_keeps_the_log(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(GOOD_DECK)
    assert spice.run(deck) == tmp_path
    assert "v(out) = 7.500000e-01" in (tmp_path / "divider.log").read_text()


def test_failed_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(GOOD_DECK.replace("r2 out 0 3k", "x2 out 0 nosuchcell"))
    with pytest.raises(MeasurementError, match="broken.sp"):
        spice.run(deck)


def test_error_line_fails_a_run_that_exits_0(tmp_path):
    deck = tmp_path / "echo.sp"
    deck.write_text(GOOD_DECK.replace("op\n", "op\necho Error: planted\n"))
    with pytest.raises(MeasurementError, match="Error: planted"):
        spice.run(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice"):
        spice.run(tmp_path / "absent.sp")


def test_spiceinit_lists_the_kit_and_extra_devices(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    for name in spice.KIT_OSDI:
        (kit / name).write_text("")
    extra = tmp_path / "model.osdi"
    extra.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    spice.spiceinit(tmp_path, [extra])
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert lines[-1] == f"osdi {extra}"
    assert len(lines) == len(spice.KIT_OSDI) + 2


def test_spiceinit_fails_on_a_missing_device(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasurementError, match="psp103.osdi is missing"):
        spice.spiceinit(tmp_path)
