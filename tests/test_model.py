import os
import subprocess
import sys

import numpy as np
import pytest

from adavir import MeasurementError, model, modelbench
from adavir.reader import Record, read
from conftest import CASES, ROOT
from synthetic import write_wrdata

SWEEP = np.logspace(5, 9, 81)
OMEGA = 2 * np.pi * SWEEP
STEP = np.linspace(-0.3, 0.3, 61)
LOOP_SWEEP = np.logspace(3, 9, 121)

OTA = {"gm": 0.055, "gds": 3.4e-3, "cin": 12e-12, "cgd": 1.4e-12, "cout": 4.5e-12,
       "gxc": 13e-3, "gxc3": 0.5, "kdc": 0.25, "khf": 0.24, "ftap": 10e6, "acm": 20.0,
       "fcm": 0.9e6}
PAIR_CUBIC = 0.8                # A/V^3, the pair alone, which the model does not take
CURRENTS = ("i(vgp)", "i(vgn)", "i(vop)", "i(von)")


# SYNTHETIC OTA RUNS
def tap_ratio(values):
    corner = 1j * SWEEP / values["ftap"]
    ratio = (values["kdc"] + corner * values["khf"]) / (1 + corner)
    if "fzero" in values:
        ratio = ratio * (1 + 1j * SWEEP / values["fzero"])
    return ratio


def ota_records(folder, values, swap_gates=False):
    """Records that the OTA deck would write for a half circuit with these values."""
    input_admittance = 1j * OMEGA * (values["cin"] + values["cgd"])
    transfer = values["gm"] - 1j * OMEGA * values["cgd"]
    ratio = tap_ratio(values)
    output_admittance = (values["gds"] + 1j * OMEGA * (values["cout"] + values["cgd"])
                         - values["gxc"] * ratio)
    feedback = -1j * OMEGA * values["cgd"]
    sign = -1 if swap_gates else 1

    # a source's current flows into its positive node, the circuit side
    gate = [("i(vgp)", -0.5 * sign * input_admittance), ("i(vgn)", 0.5 * sign * input_admittance),
            ("i(vop)", -0.5 * sign * transfer), ("i(von)", 0.5 * sign * transfer)]
    output = [("i(vgp)", -0.5 * feedback), ("i(vgn)", 0.5 * feedback),
              ("i(vop)", -0.5 * output_admittance), ("i(von)", 0.5 * output_admittance),
              ("v(tapp)", 0.5 * ratio), ("v(tapn)", -0.5 * ratio)]
    write_wrdata(folder / "gate.txt", "frequency", SWEEP, gate)
    write_wrdata(folder / "output.txt", "frequency", SWEEP, output)
    currents = {name: "complex" for name in CURRENTS}
    taps = dict(currents, **{"v(tapp)": "complex", "v(tapn)": "complex"})
    return (read(folder / "gate.txt", "frequency", currents),
            read(folder / "output.txt", "frequency", taps))


def pair_current(values, step=STEP):
    return -(values["gxc"] * step - PAIR_CUBIC * step ** 3)


def output_current(values, step=STEP):
    """Half the source-current difference of the output sweep for a model with these values."""
    limit = np.sqrt(values["gxc"] ** 3 / (3 * values["gxc3"]))
    drive = values["kdc"] * step / 2
    # the sources feed gds and take what the pair's negative conductance gives back
    return -(values["gds"] * step / 2 - limit * np.tanh(values["gxc"] * drive / limit))


def common_mode_loop(values):
    return values["acm"] / (1 + 1j * LOOP_SWEEP / values["fcm"])


def fit(folder, values, **options):
    gate, output = ota_records(folder, values, **options)
    return model.fit_ota(gate, output, (STEP, pair_current(values)),
                         (STEP, output_current(values)), LOOP_SWEEP, common_mode_loop(values))


def test_ota_fit_known_answer(tmp_path):
    fitted = fit(tmp_path, OTA)
    for name, value in OTA.items():
        tolerance = 0.01 if name == "fcm" else 2e-3
        assert fitted[name] == pytest.approx(value, rel=tolerance), name


@pytest.mark.parametrize("name", ["gm", "gds", "cin", "cgd", "cout", "gxc", "gxc3", "ftap"])
def test_ota_fit_follows_a_factor_of_two(tmp_path, name):
    fitted = fit(tmp_path, dict(OTA, **{name: 2 * OTA[name]}))
    assert fitted[name] == pytest.approx(2 * OTA[name], rel=0.01)


def test_ota_fit_rejects_swapped_gates(tmp_path):
    with pytest.raises(MeasurementError, match="gm"):
        fit(tmp_path, OTA, swap_gates=True)


def test_pair_fit_rejects_a_regenerative_sign():
    with pytest.raises(MeasurementError, match="gxc"):
        model.fit_pair(STEP, -pair_current(OTA))


def test_compression_known_answer_from_a_cubic():
    # A bare cubic c x^3 has a third harmonic of c A^3 / 4, and a weakly driven tanh pair
    # gxc3 kdc^3 A^3 / 32. The cubic is small so that the tanh's fifth order stays below 1 %.
    cubic = 1e-4
    fitted = model.fit_compression(STEP, -(4e-5 * STEP + cubic * STEP ** 3), OTA["gxc"], OTA["kdc"])
    assert fitted["gxc3"] == pytest.approx(8 * cubic / OTA["kdc"] ** 3, rel=0.01)


def test_compression_takes_the_fifth_order():
    # a fifth-order term of the output side raises gxc3 beyond the cubic alone
    cubic = -(4e-5 * STEP + 1e-3 * STEP ** 3)
    fifth = cubic - 2e-2 * STEP ** 5
    assert (model.fit_compression(STEP, fifth, OTA["gxc"], OTA["kdc"])["gxc3"]
            > 1.1 * model.fit_compression(STEP, cubic, OTA["gxc"], OTA["kdc"])["gxc3"])


def test_compression_rejects_an_expanding_output_side():
    with pytest.raises(MeasurementError, match="expands"):
        model.fit_compression(STEP, output_current(OTA) * -1, OTA["gxc"], OTA["kdc"])


def test_compression_rejects_a_short_sweep():
    short = STEP[np.abs(STEP) <= 0.2 + 1e-9]
    with pytest.raises(MeasurementError, match="spans"):
        model.fit_compression(short, output_current(OTA, short), OTA["gxc"], OTA["kdc"])


def test_compression_rejects_what_the_tanh_cannot_reach():
    huge = -(4e-5 * STEP + 10.0 * STEP ** 3)
    with pytest.raises(MeasurementError, match="beyond"):
        model.fit_compression(STEP, huge, OTA["gxc"], OTA["kdc"])


def test_output_deck_known_answer(tmp_path):
    tokens = dict(bank_tokens(CASES / "model_output.spice"), OUTP=0.66, OUTN=0.66, GP=0.6, GN=0.6)
    modelbench.simulate("output.sp", tmp_path, tokens)
    swing = read(tmp_path / "output_side.txt", "v-sweep", {"idiff": "real"})
    fitted = model.fit_compression(swing.scale, swing["idiff"], OTA["gxc"], OTA["kdc"])
    assert fitted["gxc3"] == pytest.approx(8e-4 / OTA["kdc"] ** 3, rel=0.01)


def test_pair_harmonic_grows_with_the_drive():
    low = model.pair_harmonic(OTA["gxc"], 0.05, OTA["kdc"], 0.25)
    high = model.pair_harmonic(OTA["gxc"], 0.1, OTA["kdc"], 0.25)
    assert 0 < low < high
    assert high / low == pytest.approx(2, rel=0.02)


def test_tap_ratio_fit_in_both_orders():
    for low, high in ((0.25, 0.24), (0.24, 0.25)):
        fitted = model.fit_tap_ratio(SWEEP, tap_ratio(dict(OTA, kdc=low, khf=high)))
        assert fitted["kdc"] == pytest.approx(low, rel=1e-4)
        assert fitted["khf"] == pytest.approx(high, rel=1e-4)
        assert fitted["ftap"] == pytest.approx(OTA["ftap"], rel=1e-3)


def test_tap_fit_ignores_a_zero_above_the_band(tmp_path):
    # kdc and khf 2 % apart, with a zero far above the band that adds 0.1 % of phase at 100 MHz,
    # about what the drawn tap network shows
    values = dict(OTA, kdc=0.249, khf=0.244, fzero=1e11)
    with pytest.raises(MeasurementError, match="tap corner"):
        model.fit_tap_ratio(SWEEP, tap_ratio(values))
    fitted = fit(tmp_path, values)
    assert fitted["kdc"] == pytest.approx(0.249, rel=1e-3)
    assert fitted["khf"] == pytest.approx(0.244, rel=0.01)
    assert fitted["ftap"] == pytest.approx(OTA["ftap"], rel=0.25)


def test_common_mode_loop_must_be_negative_feedback(tmp_path):
    gate, output = ota_records(tmp_path, OTA)
    with pytest.raises(MeasurementError, match="negative feedback"):
        model.fit_ota(gate, output, (STEP, pair_current(OTA)), (STEP, output_current(OTA)),
                      LOOP_SWEEP, -common_mode_loop(OTA))


# DC LEVELS
OP = {"outp_v": 0.66, "outn_v": 0.662, "gp_v": 0.607, "gn_v": 0.609, "iref_v": 0.7,
      "supply_i": 8.0e-3, "iref_i": 50e-6}


def test_levels_known_answer():
    levels = model.fit_levels(OP, 1000.0)
    assert levels["vout"] == pytest.approx(0.661)
    assert levels["isink"] == pytest.approx(53e-6)
    assert levels["idd"] == pytest.approx(8.0e-3 - 106e-6)
    assert levels["riref"] == pytest.approx(14e3)


def test_levels_reject_a_sink_that_sources():
    with pytest.raises(MeasurementError, match="sink"):
        model.fit_levels(dict(OP, gp_v=0.7, gn_v=0.7), 1000.0)


# BANK
def bank_tokens(netlist, wide=1):
    return {"HEADER": CASES / "model_header.spice", "NETLIST": netlist, "ROOT": ROOT,
            "WIDE": wide, "SUM": 0.6, "OUT": 0.65}


def fit_bank_folder(folder):
    pair = {"i(vsum)": "complex", "i(vout)": "complex"}
    return model.fit_bank(read(folder / "bank_sum.txt", "frequency", pair),
                          read(folder / "bank_out.txt", "frequency", pair))


def test_bank_deck_known_answer(tmp_path):
    modelbench.simulate("bank.sp", tmp_path, bank_tokens(CASES / "model_bank.spice"))
    fitted = fit_bank_folder(tmp_path)
    expected = {"rf": 2000, "cf": 3e-12, "rs": 40, "csum": 0.5e-12, "cbank": 0.2e-12}
    for name, value in expected.items():
        assert fitted[name] == pytest.approx(value, rel=0.01), name


def test_bank_fit_with_no_series_resistance():
    # wide range: the capacitor has no switch in series, so the fit lands on the floor
    bridge = 1 / 1100 + 1j * OMEGA * 2e-12
    record = Record("bank_sum.txt", SWEEP, {"i(vsum)": -bridge - 1j * OMEGA * 0.7e-12, "i(vout)": bridge})
    output = Record("bank_out.txt", SWEEP, {"i(vsum)": bridge, "i(vout)": -bridge - 1j * OMEGA * 0.1e-12})
    fitted = model.fit_bank(record, output)
    assert fitted["rf"] == pytest.approx(1100, rel=1e-3)
    assert fitted["cf"] == pytest.approx(2e-12, rel=1e-3)
    assert fitted["rs"] == model.SERIES_FLOOR
    assert fitted["csum"] == pytest.approx(0.7e-12, rel=1e-3)
    assert fitted["cbank"] == pytest.approx(0.1e-12, rel=1e-3)


# FAILURES
def test_deck_with_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice"):
        modelbench.simulate("bank.sp", tmp_path, bank_tokens(tmp_path / "missing.spice"))


def test_deck_with_a_token_left_fails(tmp_path):
    tokens = bank_tokens(CASES / "model_bank.spice")
    del tokens["SUM"]
    with pytest.raises(MeasurementError, match="@SUM@"):
        modelbench.simulate("bank.sp", tmp_path, tokens)


def test_bank_output_missing_fails(tmp_path):
    modelbench.simulate("bank.sp", tmp_path, bank_tokens(CASES / "model_bank.spice"))
    (tmp_path / "bank_out.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        fit_bank_folder(tmp_path)


def test_bank_output_garbled_fails(tmp_path):
    modelbench.simulate("bank.sp", tmp_path, bank_tokens(CASES / "model_bank.spice"))
    lines = (tmp_path / "bank_sum.txt").read_text().splitlines()
    lines[5] = lines[5][: len(lines[5]) // 2]
    (tmp_path / "bank_sum.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="fields"):
        fit_bank_folder(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("outp_v = 0.66\n", "outn_v missing"),
    ("outp_v = 0.66\noutn_v = nan\n", "not finite"),
    ("outp_v = 0.66\noutn_v = 0.6x\n", "not a number"),
    ("outp_v = 0.66\noutn_v\n", "not 'name = value'"),
    ("outp_v = 0.66\noutp_v = 0.67\noutn_v = 0.66\n", "twice"),
])
def test_printed_values_must_be_whole(tmp_path, text, message):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        model.read_values(path, ("outp_v", "outn_v"))


def test_printed_values_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model.read_values(tmp_path / "op.txt", ("outp_v",))


def test_command_fails_without_its_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(CASES / "model_header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    env.pop("SIGNOFF_WIDE", None)
    result = subprocess.run([sys.executable, "-m", "adavir.modelbench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "bw_error_pct" not in result.stdout


# FIGURES
def test_bandwidth_error_in_both_orders():
    assert model.bandwidth_error(42e6, 40e6) == pytest.approx(5.0)
    assert model.bandwidth_error(38e6, 40e6) == pytest.approx(5.0)


def test_bandwidth_error_rejects_a_zero():
    with pytest.raises(MeasurementError):
        model.bandwidth_error(0.0, 40e6)


def test_model_card_holds_both_ranges():
    wide = {"gm": 0.055, "rf": 1133.0, "riref": 14e3}
    narrow = {"gm": 0.056, "rf": 5860.0, "riref": 14e3}
    card = model.model_card("adavir_tia_model", {"wide": wide, "narrow": narrow})
    assert card.startswith(".model adavir_tia_model adavir_tia\n")
    assert "+ gm_wide=5.50000000e-02" in card
    assert "+ rf_narrow=5.86000000e+03" in card
    assert "+ riref=1.40000000e+04" in card
    with pytest.raises(MeasurementError, match="different parameters"):
        model.model_card("adavir_tia_model", {"wide": wide, "narrow": {"gm": 0.05}})


@pytest.mark.parametrize("text, value", [("1", 1), ("0", 0), ("1.0", 1), ("0.0", 0)])
def test_range_setting(text, value):
    assert modelbench.range_setting(text) == value


@pytest.mark.parametrize("text", ["0.5", "wide", "2"])
def test_range_setting_rejects_others(text):
    with pytest.raises(MeasurementError, match="SIGNOFF_WIDE"):
        modelbench.range_setting(text)
