import math
import re
from pathlib import Path

import numpy as np
import pytest

from adavir import MeasurementError, records, spice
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
                 [("vod", gain * current), ("vcm", vcm), ("iin", current), ("wide_pin", pin)])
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


# DECKS
def test_switch_deck_sets_the_model_parameter(tmp_path):
    text = records.switch_deck(tmp_path, 0)
    assert f".include {records.SWITCH_DECK}" in text
    assert ".param wide=0" in text
    assert text.index(f".include {records.SWITCH_DECK}") < text.index(".param behavioural=1")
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
        records.switch_deck(tmp_path, 1)


@pytest.mark.parametrize("wide", [1, 0])
def test_switch_deck_runs_the_model_branch(tmp_path, monkeypatch, wide):
    for name in ("header.spice", "cells.spice", "adavir_tia_parameters.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(records, "SWITCH_DECK", CASES / "behavioural_switch.sp")
    deck = tmp_path / "run" / "switch.sp"
    deck.parent.mkdir()
    deck.write_text(records.switch_deck(tmp_path, wide))
    spice.run(deck)
    assert re.search(r"^v\(out\) = 2\.0+e\+00$", deck.with_suffix(".log").read_text(), re.MULTILINE)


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
