import math
import re
from pathlib import Path

import numpy as np
import pytest

from adavir import MeasurementError, range_name, records, spice
from synthetic import write_wrdata

CASES = Path(__file__).resolve().parent / "cases"

LOW, HIGH = records.TONES
TONE = 0.125
TIME = np.arange(0, records.SETTLE + records.WINDOW + 0.1e-9, 0.5e-9)


def two_tone_signal(lower, upper, tone_low=TONE, tone_high=TONE, time=TIME):
    """Two tones and their third-order products, each a peak amplitude in V."""
    parts = ((tone_low, LOW), (tone_high, HIGH), (lower, 2 * LOW - HIGH), (upper, 2 * HIGH - LOW))
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3 * index)
               for index, (amplitude, frequency) in enumerate(parts))


# TWO TONES
def test_two_tone_known_answer():
    figures = records.two_tone(TIME, two_tone_signal(TONE * 1e-3, TONE * 1e-2))
    assert figures["im3_low_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["tone_vpk"] == pytest.approx(TONE, rel=1e-4)
    # the larger product sets the intercept: 20 log(0.125 / sqrt 2) + 40 / 2
    tone_dbv = 20 * math.log10(TONE / math.sqrt(2))
    assert figures["oip3_dbv"] == pytest.approx(tone_dbv + 20.0, abs=0.01)
    assert figures["oip3_dbm"] == pytest.approx(figures["oip3_dbv"] + 10 * math.log10(1e3 / 40e3))


def test_two_tone_follows_a_factor_of_two():
    single = records.two_tone(TIME, two_tone_signal(TONE * 1e-3, TONE * 1e-3))
    double = records.two_tone(TIME, two_tone_signal(2 * TONE * 1e-3, TONE * 1e-3))
    assert double["im3_low_dbc"] - single["im3_low_dbc"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert double["im3_high_dbc"] == pytest.approx(single["im3_high_dbc"], abs=0.01)


def test_two_tone_keeps_each_product_with_its_tone():
    # the upper tone is half the lower one, so a product read against the wrong tone is 6 dB off
    figures = records.two_tone(TIME, two_tone_signal(1e-4, 1e-4, tone_high=TONE / 2))
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(1e-4 / TONE), abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(2e-4 / TONE), abs=0.01)


def test_two_tone_rejects_a_missing_product():
    with pytest.raises(MeasurementError, match="floor"):
        records.two_tone(TIME, two_tone_signal(0.0, 1e-4))


def test_two_tone_rejects_a_short_record():
    short = TIME[TIME <= 5e-6]
    with pytest.raises(MeasurementError, match="shorter"):
        records.two_tone(short, two_tone_signal(1e-4, 1e-4, time=short))


def test_two_tone_rejects_tones_off_the_bins():
    with pytest.raises(MeasurementError, match="whole periods"):
        records.two_tone(TIME, two_tone_signal(1e-4, 1e-4), low=4.95e6)


def test_two_tone_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        records.two_tone_file(tmp_path / "twotone.txt")
    write_wrdata(tmp_path / "twotone.txt", "time", TIME, [("vod", two_tone_signal(1e-4, 1e-4))])
    lines = (tmp_path / "twotone.txt").read_text().splitlines()
    lines[100] = lines[100].split()[0]
    (tmp_path / "twotone.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="fields"):
        records.two_tone_file(tmp_path / "twotone.txt")


def test_two_tone_file_known_answer(tmp_path):
    write_wrdata(tmp_path / "twotone.txt", "time", TIME, [("vod", two_tone_signal(1e-4, 2e-4))])
    figures = records.two_tone_file(tmp_path / "twotone.txt")
    assert figures["im3_high_dbc"] - figures["im3_low_dbc"] == pytest.approx(20 * math.log10(2), abs=0.01)


# RANGE SWITCHING
EDGE = 2.125e-6
SWITCH_STEP = 5e-9
SWITCH_TIME = np.arange(941) * SWITCH_STEP


def switch_record(folder, excursion=0.03, constant=0.1e-6, step=0.0):
    """modeswitch.txt of a wide-to-narrow edge whose CM jumps by excursion and decays."""
    current = 0.125 / 8000 * np.sin(2 * np.pi * 2e6 * SWITCH_TIME)
    after = SWITCH_TIME >= EDGE
    gain = np.where(after, 8000.0, 2000.0)
    vcm = 0.66 + step * after + np.where(after, excursion * np.exp(-(SWITCH_TIME - EDGE) / constant), 0)
    # the pin passes mid-supply exactly at the edge sample
    pin = 1.2 * np.clip(0.5 - (SWITCH_TIME - EDGE) / SWITCH_STEP, 0, 1)
    write_wrdata(folder / "modeswitch.txt", "time", SWITCH_TIME,
                 [("vod", gain * current), ("vcm", vcm), ("iin", current), ("wide_pin", pin),
                  ("mid_pin", np.zeros_like(pin))])
    return folder


def test_switch_known_common_mode_recovery(tmp_path):
    figures = records.switch_figures(switch_record(tmp_path))
    assert figures["gain_step_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["cm_excursion_mv"] == pytest.approx(30.0, rel=0.01)
    # 30 mV decays to the 10 mV band after tau ln 3
    assert figures["cm_settle_us"] == pytest.approx(0.1 * math.log(3), rel=0.02)


def test_switch_recovery_follows_a_factor_of_two(tmp_path):
    figures = records.switch_figures(switch_record(tmp_path, constant=0.2e-6))
    assert figures["cm_settle_us"] == pytest.approx(0.2 * math.log(3), rel=0.02)


def test_switch_record_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        records.switch_figures(tmp_path)
    switch_record(tmp_path)
    text = (tmp_path / "modeswitch.txt").read_text().replace("wide_pin", "pin")
    (tmp_path / "modeswitch.txt").write_text(text)
    with pytest.raises(MeasurementError, match="wide_pin"):
        records.switch_figures(tmp_path)


# EDGES
def test_every_edge_once():
    assert len(records.EDGES) == 6
    assert len(set(records.EDGES)) == 6
    assert all(start != end for start, end in records.EDGES)


@pytest.mark.parametrize("edge", records.EDGES)
def test_edge_moves_one_pin_between_its_ranges(edge):
    pins = records.edge_pins(*edge)
    assert range_name(str(pins["wide"]), str(pins["mid"])) == edge[0]
    assert range_name(str(pins["wide_to"]), str(pins["mid_to"])) == edge[1]
    moved = [pins["wide"] != pins["wide_to"], pins["mid"] != pins["mid_to"]]
    assert moved.count(True) == 1


@pytest.mark.parametrize("start, end", [("wide", "mid"), ("mid", "wide")])
def test_wide_and_mid_edge_holds_mid_high(start, end):
    pins = records.edge_pins(start, end)
    assert pins["mid"] == pins["mid_to"] == 1


# RUN FOLDERS
def make_folders(base, names):
    for name in names:
        (base / "spec" / "model" / name).mkdir(parents=True)
    return base


def test_point_folder_reads_the_levels_as_numbers(tmp_path):
    make_folders(tmp_path, ["typical_mid_0.0_wide_1.0", "typical_mid_0.0_vdd_1.08_wide_1.0",
                            "typical_mid_1.0_wide_0.0", "slow_cold_mid_0.0_wide_1.0"])
    found = records.point_folder(tmp_path, "model", "typical")
    assert found.name == "typical_mid_0.0_wide_1.0"
    found = records.point_folder(tmp_path, "model", "typical", {"wide": 0, "mid": 1})
    assert found.name == "typical_mid_1.0_wide_0.0"


def test_point_folder_keeps_corners_apart(tmp_path):
    make_folders(tmp_path, ["fast_cold_mid_0_wide_1", "fast_hot_mid_0_wide_1"])
    assert records.point_folder(tmp_path, "model", "fast_hot").name == "fast_hot_mid_0_wide_1"


def test_point_folder_missing_or_twice(tmp_path):
    make_folders(tmp_path, ["typical_mid_0.0_vdd_1.08_wide_1.0"])
    with pytest.raises(MeasurementError, match="0 run folders"):
        records.point_folder(tmp_path, "model", "typical")
    make_folders(tmp_path, ["typical_mid_0_wide_1", "typical_mid_0.0_wide_1.0"])
    with pytest.raises(MeasurementError, match="2 run folders"):
        records.point_folder(tmp_path, "model", "typical")


# DECKS
def test_switch_deck_sets_the_model_parameter(tmp_path):
    text = records.switch_deck(tmp_path, records.edge_pins("narrow", "wide"), True)
    deck = f".include {records.SWITCH_DECK}"
    assert deck in text
    assert text.index(".param wide=0 mid=0\n") < text.index(deck)
    assert text.index(deck) < text.index(".param wide=0 mid=0 wide_to=1 mid_to=0")
    assert text.index(deck) < text.index(".param behavioural=1")
    assert f".include {tmp_path / 'adavir_tia_parameters.spice'}" in text


def test_bench_modeswitch_takes_the_model_parameter():
    text = records.SWITCH_DECK.read_text()
    assert ".param behavioural=0" in text
    assert "adavir_tia_model" in text


@pytest.mark.parametrize("edit", [(".param behavioural=0", ".param model=0"),
                                  (".if (behavioural == 1)", ".if (1 == 1)")])
def test_switch_deck_refuses_a_deck_without_the_parameter(tmp_path, monkeypatch, edit):
    deck = tmp_path / "modeswitch.sp"
    text = records.SWITCH_DECK.read_text()
    assert edit[0] in text
    deck.write_text(text.replace(*edit))
    monkeypatch.setattr(records, "SWITCH_DECK", deck)
    with pytest.raises(MeasurementError, match="behavioural"):
        records.switch_deck(tmp_path, records.edge_pins("wide", "narrow"), True)


def run_switch_levels(folder, monkeypatch, edge, on_model):
    for name in ("header.spice", "cells.spice", "adavir_tia_parameters.spice"):
        (folder / name).write_text("* empty\n")
    monkeypatch.setattr(records, "SWITCH_DECK", CASES / "model_switch_levels.sp")
    deck = folder / "run" / "switch.sp"
    deck.parent.mkdir(exist_ok=True)
    deck.write_text(records.switch_deck(folder, records.edge_pins(*edge), on_model))
    spice.run(deck)
    return float(re.search(r"^v\(out\) = (\S+)$", deck.with_suffix(".log").read_text(), re.MULTILINE).group(1))


# wide + 2 mid + 4 wide_to + 8 mid_to, and 16 more on the model
@pytest.mark.parametrize("edge, level", [(("wide", "mid"), 11), (("mid", "wide"), 14), (("narrow", "mid"), 8),
                                         (("mid", "narrow"), 2), (("wide", "narrow"), 1), (("narrow", "wide"), 4)])
def test_switch_deck_levels_override_the_deck_defaults(tmp_path, monkeypatch, edge, level):
    assert run_switch_levels(tmp_path, monkeypatch, edge, False) == level
    assert run_switch_levels(tmp_path, monkeypatch, edge, True) == level + 16


def test_transistor_branch_is_the_default(tmp_path):
    deck = tmp_path / "switch.sp"
    deck.write_text((CASES / "behavioural_switch.sp").read_text())
    spice.run(deck)
    assert re.search(r"^v\(out\) = 1\.0+e\+00$", deck.with_suffix(".log").read_text(), re.MULTILINE)


@pytest.mark.parametrize("on_model", [True, False])
def test_two_tone_deck_is_filled(tmp_path, on_model):
    text = records.two_tone_deck(tmp_path, on_model)
    assert "@" not in text.replace("$&", "")
    assert ("adavir_tia_model" in text) == on_model
    assert f"sin(0 {{low}} {LOW:g})" in text
    assert ".param wide=1 mid=0" in text
