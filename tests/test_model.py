import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from adavir import RANGES, MeasurementError, model, modelbench, range_name, spice
from adavir.reader import Record, read
from conftest import CASES, ROOT
from synthetic import write_wrdata

SWEEP = np.logspace(5, 9, 81)
OMEGA = 2 * np.pi * SWEEP
STEP = np.linspace(-0.3, 0.3, 61)

OTA = {"gm": 0.055, "gds": 3.4e-3, "cin": 12e-12, "cgd": 1.4e-12, "cout": 4.5e-12,
       "gxc": 13e-3, "gxc3": 0.5, "kdc": 0.25, "khf": 0.24, "ftap": 10e6, "gcm": 2e-3,
       "acm": 7.0, "fcm": 5e6}
NEGCAP = {"cneg": -0.8e-12, "cn": 0.5e-12, "gaux": 3.0, "raux": 1e3, "caux": 0.1e-12}
PAIR_CUBIC = 0.8                # A/V^3, the pair alone, which the model does not take
CURRENTS = ("i(vgp)", "i(vgn)", "i(vop)", "i(von)")


# SYNTHETIC OTA RUNS
def tap_ratio(values):
    corner = 1j * SWEEP / values["ftap"]
    ratio = (values["kdc"] + corner * values["khf"]) / (1 + corner)
    if "fzero" in values:
        ratio = ratio * (1 + 1j * SWEEP / values["fzero"])
    return ratio


def ota_records(folder, values, swap_gates=False, negcap=None):
    """Records that the OTA deck would write for a half circuit with these values.

    negcap adds a negcap stage with those values at the outputs.
    """
    input_admittance = 1j * OMEGA * (values["cin"] + values["cgd"])
    transfer = values["gm"] - 1j * OMEGA * values["cgd"]
    ratio = tap_ratio(values)
    output_admittance = (values["gds"] + 1j * OMEGA * (values["cout"] + values["cgd"])
                         - values["gxc"] * ratio)
    common_admittance = (model.common_mode_admittance(SWEEP, values)
                         + 1j * OMEGA * (values["cout"] + values["cgd"]))
    if negcap is not None:
        differential, common = model.negcap_admittance(SWEEP, negcap)
        output_admittance = output_admittance + differential
        common_admittance = common_admittance + common
    feedback = -1j * OMEGA * values["cgd"]
    sign = -1 if swap_gates else 1

    # a source's current flows into its positive node, the circuit side
    gate = [("i(vgp)", -0.5 * sign * input_admittance), ("i(vgn)", 0.5 * sign * input_admittance),
            ("i(vop)", -0.5 * sign * transfer), ("i(von)", 0.5 * sign * transfer)]
    output = [("i(vgp)", -0.5 * feedback), ("i(vgn)", 0.5 * feedback),
              ("i(vop)", -0.5 * output_admittance), ("i(von)", 0.5 * output_admittance),
              ("v(tapp)", 0.5 * ratio), ("v(tapn)", -0.5 * ratio)]
    common = [("i(vop)", -0.5 * common_admittance), ("i(von)", -0.5 * common_admittance)]
    write_wrdata(folder / "gate.txt", "frequency", SWEEP, gate)
    write_wrdata(folder / "output.txt", "frequency", SWEEP, output)
    write_wrdata(folder / "common.txt", "frequency", SWEEP, common)
    currents = {name: "complex" for name in CURRENTS}
    taps = dict(currents, **{"v(tapp)": "complex", "v(tapn)": "complex"})
    return (read(folder / "gate.txt", "frequency", currents),
            read(folder / "output.txt", "frequency", taps),
            read(folder / "common.txt", "frequency", {"i(vop)": "complex", "i(von)": "complex"}))


def pair_current(values, step=STEP):
    return -(values["gxc"] * step - PAIR_CUBIC * step ** 3)


def output_current(values, step=STEP):
    """Half the source-current difference of the output sweep for a model with these values."""
    limit = np.sqrt(values["gxc"] ** 3 / (3 * values["gxc3"]))
    drive = values["kdc"] * step / 2
    # the sources feed gds and take what the pair's negative conductance gives back
    return -(values["gds"] * step / 2 - limit * np.tanh(values["gxc"] * drive / limit))


def fit(folder, values, negcap=None, **options):
    gate, output, common = ota_records(folder, values, negcap=negcap, **options)
    stage = None if negcap is None else model.negcap_admittance(SWEEP, negcap)
    return model.fit_ota(gate, output, common, (STEP, pair_current(values)),
                         (STEP, output_current(values)), stage)


def test_ota_fit_known_answer(tmp_path):
    fitted = fit(tmp_path, OTA)
    for name, value in OTA.items():
        assert fitted[name] == pytest.approx(value, rel=2e-3), name


def test_ota_fit_takes_out_the_negcap_stage(tmp_path):
    # the stage's own admittance is in the output runs and is given apart, so nothing moves
    fitted = fit(tmp_path, OTA, negcap=NEGCAP)
    for name, value in OTA.items():
        assert fitted[name] == pytest.approx(value, rel=2e-3), name


def test_ota_fit_without_the_stage_given_keeps_it_in_cout(tmp_path):
    gate, output, common = ota_records(tmp_path, OTA, negcap=NEGCAP)
    fitted = model.fit_ota(gate, output, common, (STEP, pair_current(OTA)), (STEP, output_current(OTA)))
    assert fitted["cout"] < OTA["cout"] - 0.5e-12


@pytest.mark.parametrize("name", ["gm", "gds", "cin", "cgd", "cout", "gxc", "gxc3", "ftap",
                                  "gcm", "acm", "fcm"])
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
    # a loop that cancels the loads' conductance at low frequency instead of adding to it
    with pytest.raises(MeasurementError, match="negative feedback"):
        fit(tmp_path, dict(OTA, acm=-0.5))


def test_common_mode_fit_rejects_a_shape_it_cannot_follow():
    # a resonance inside the band is no single-pole loop
    admittance = model.common_mode_admittance(SWEEP, OTA) * (1 + 2 / (1 + 1j * (SWEEP / 3e6 - 3e6 / SWEEP)))
    with pytest.raises(MeasurementError, match="misses"):
        model.fit_common_mode(SWEEP, admittance)


# DC LEVELS
OP = {"outp_v": 0.66, "outn_v": 0.662, "gp_v": 0.607, "gn_v": 0.609, "iref_v": 0.7,
      "supply_i": 8.0e-3, "iref_i": 50e-6}


def test_levels_known_answer():
    levels = model.fit_levels(OP, 1000.0)
    assert levels["vout"] == pytest.approx(0.661)
    assert levels["isink"] == pytest.approx(53e-6)
    assert levels["idd"] == pytest.approx(8.0e-3 - 106e-6)
    assert levels["riref"] == pytest.approx(14e3)


def test_levels_take_the_tail_out_of_the_supply():
    levels = model.fit_levels(OP, 1000.0, ixc=100e-6)
    assert levels["idd"] == pytest.approx(8.0e-3 - 106e-6 - 200e-6)


def test_levels_reject_a_sink_that_sources():
    with pytest.raises(MeasurementError, match="sink"):
        model.fit_levels(dict(OP, gp_v=0.7, gn_v=0.7), 1000.0)


# RANGE EDGE
def edge_tokens(wide, mid, netlist=CASES / "model_edge.spice"):
    return {"HEADER": CASES / "model_header.spice", "NETLIST": netlist, "ROOT": ROOT,
            "WIDE": wide, "MID": mid, "OUTP": 0.66, "OUTN": 0.66, "GP": 0.6, "GN": 0.6, "CMC": 0.7}


@pytest.mark.parametrize("label, current", [("wide", 50e-6), ("mid", 20e-6), ("narrow", 0.0)])
def test_edge_deck_known_answer(tmp_path, label, current):
    modelbench.simulate("edge.sp", tmp_path, edge_tokens(*modelbench.PINS[label]))
    values = model.read_values(tmp_path / "edge.txt", modelbench.EDGE_VALUES)
    assert model.fit_edge(values)["ixc"] == pytest.approx(current, rel=1e-3, abs=1e-9)


def test_edge_keeps_its_sign():
    # the narrow range's pins give more current out, so the range's own tail is positive
    assert model.fit_edge({"own_i": 1e-4, "narrow_i": 3e-4})["ixc"] == pytest.approx(1e-4)
    assert model.fit_edge({"own_i": 3e-4, "narrow_i": 1e-4})["ixc"] == pytest.approx(-1e-4)


def test_edge_output_garbled_fails(tmp_path):
    modelbench.simulate("edge.sp", tmp_path, edge_tokens(1, 0))
    path = tmp_path / "edge.txt"
    path.write_text(path.read_text().replace("narrow_i", "narrow"))
    with pytest.raises(MeasurementError, match="narrow_i missing"):
        model.read_values(path, modelbench.EDGE_VALUES)


# NEGATIVE MILLER CAPACITANCE
def negcap_run(folder, netlist=CASES / "model_negcap.spice"):
    common = {"HEADER": CASES / "model_header.spice", "NETLIST": netlist, "ROOT": ROOT}
    op = {"nb_v": 0.3, "pb_v": 0.7, "outp_v": 0.66, "outn_v": 0.66}
    return modelbench.negcap_parameters(folder, common, op, modelbench.negcap_source(netlist))


def band_error(fitted, differential, common):
    """rms misfit of the fitted stage against the given admittances over the fit band, relative."""
    band = (SWEEP >= model.NEGCAP_BAND[0]) & (SWEEP <= model.NEGCAP_BAND[1])
    measured = np.concatenate([differential[band], common[band]])
    error = np.concatenate(model.negcap_admittance(SWEEP[band], fitted)) - measured
    return float(np.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(measured) ** 2)))


def test_negcap_deck_known_answer(tmp_path):
    fitted, (differential, common) = negcap_run(tmp_path)
    # below the aux pole each output sees 0.2 - 2 x 0.5 pF apart and 0.2 + 0.5 pF together
    spot = np.argmin(np.abs(SWEEP - 1e6))
    assert differential[spot].imag / OMEGA[spot] == pytest.approx(-0.8e-12, rel=0.01)
    assert common[spot].imag / OMEGA[spot] == pytest.approx(0.7e-12, rel=0.01)
    # the aux pole lies above the band, so only the net term and the admittance are pinned down
    assert fitted["cneg"] == pytest.approx(NEGCAP["cneg"], rel=0.01)
    assert band_error(fitted, differential, common) < 0.01


def test_negcap_deck_catches_a_stage_on_its_own_side(tmp_path):
    # Cn to the aux output of the same side adds (G + 1) Cn instead of cancelling
    netlist = tmp_path / "negcap.spice"
    text = (CASES / "model_negcap.spice").read_text()
    netlist.write_text(text.replace("cnp outn yp", "cnp outp yp").replace("cnn outp yn", "cnn outn yn"))
    with pytest.raises(MeasurementError, match="does not invert"):
        negcap_run(tmp_path / "run", netlist)


# Twice the cancellation would leave a negative gate capacitance, so cneg is halved instead.
@pytest.mark.parametrize("name, factor", [("cneg", 0.5), ("cn", 2), ("gaux", 2), ("raux", 2)])
def test_negcap_fit_follows_a_factor_of_two(name, factor):
    values = dict(NEGCAP, **{name: factor * NEGCAP[name]})
    differential, common = model.negcap_admittance(SWEEP, values)
    fitted = model.fit_negcap(SWEEP, differential, common)
    assert fitted["cneg"] == pytest.approx(values["cneg"], rel=0.01)
    assert band_error(fitted, differential, common) < 0.01
    assert band_error(fitted, *model.negcap_admittance(SWEEP, NEGCAP)) > 0.05


def test_negcap_fit_holds_the_aux_node_floor():
    values = dict(NEGCAP, caux=0.0)
    fitted = model.fit_negcap(SWEEP, *model.negcap_admittance(SWEEP, values))
    assert fitted["caux"] >= model.AUX_FLOOR * (1 - 1e-9)
    assert fitted["cneg"] == pytest.approx(NEGCAP["cneg"], rel=0.01)


def test_negcap_fit_rejects_what_one_stage_cannot_give():
    differential, common = model.negcap_admittance(SWEEP, NEGCAP)
    resonance = 1 + 3 / (1 + 1j * (SWEEP / 2e7 - 2e7 / SWEEP))
    with pytest.raises(MeasurementError, match="misses"):
        model.fit_negcap(SWEEP, differential * resonance, common)


def test_negcap_runs_with_different_sweeps_fail():
    currents = {"i(vop)": SWEEP * 1e-9 + 0j, "i(von)": -SWEEP * 1e-9 + 0j}
    short = {name: values[:-1] for name, values in currents.items()}
    with pytest.raises(MeasurementError, match="different frequencies"):
        model.negcap_records(Record("a", SWEEP, currents), Record("b", SWEEP[:-1], short))


def test_negcap_output_missing_fails(tmp_path):
    negcap_run(tmp_path)
    (tmp_path / "negcap_common.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        read(tmp_path / "negcap_common.txt", "frequency", {"i(vop)": "complex", "i(von)": "complex"})


# NEGCAP NETLIST
def test_negcap_source_from_the_run_netlist():
    include, ports = modelbench.negcap_source(CASES / "model_negcap.spice")
    assert include == ""
    assert ports == "vdd 0 outp outn nb pb"


def place_negcap(folder, monkeypatch, placed=True, schematic=True):
    """An ota_core schematic that places negcap or not, and negcap's own netlist or none."""
    cell = folder / "ota_core.sch"
    cell.write_text("C {negcap.sym} 500 -200 0 0 {name=x4}\n" if placed else "C {xcpair.sym} 0 0 0 0 {name=x2}\n")
    netlist = folder / "negcap.spice"
    if schematic:
        netlist.write_text((CASES / "model_negcap.spice").read_text())
    monkeypatch.setattr(modelbench, "OTA_CORE_CELL", cell)
    monkeypatch.setattr(modelbench, "NEGCAP_NETLIST", netlist)
    return netlist


def test_negcap_source_falls_back_to_the_schematic(tmp_path, monkeypatch):
    netlist = place_negcap(tmp_path, monkeypatch)
    include, _ = modelbench.negcap_source(CASES / "model_output.spice")
    assert include == f".include {netlist}"


def test_negcap_source_of_a_core_without_the_stage(tmp_path, monkeypatch):
    place_negcap(tmp_path, monkeypatch, placed=False)
    assert modelbench.negcap_source(CASES / "model_output.spice") is None


def test_negcap_source_with_the_stage_but_no_netlist_fails(tmp_path, monkeypatch):
    place_negcap(tmp_path, monkeypatch, schematic=False)
    with pytest.raises(MeasurementError, match="make netlist"):
        modelbench.negcap_source(CASES / "model_output.spice")


def test_negcap_source_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        modelbench.negcap_source(tmp_path / "cells.spice")


def test_negcap_source_rejects_an_unknown_port(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_negcap.spice").read_text().replace("nb pb", "nb bias"))
    with pytest.raises(MeasurementError, match="bias"):
        modelbench.negcap_source(netlist)


# BANK
def bank_tokens(netlist, wide=1, mid=0):
    return {"HEADER": CASES / "model_header.spice", "NETLIST": netlist, "ROOT": ROOT,
            "WIDE": wide, "MID": mid, "SUM": 0.6, "OUT": 0.65}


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


def test_model_card_holds_every_range():
    ranges = {label: dict(NEGCAP, gm=0.055 + index * 1e-3, rf=1000.0 * 2 ** index, riref=14e3 + index,
                          cn=1e-12 + index * 1e-15)
              for index, label in enumerate(RANGES)}
    card = model.model_card("adavir_tia_model", ranges)
    assert card.startswith(".model adavir_tia_model adavir_tia\n")
    assert "+ gm_wide=5.50000000e-02" in card
    assert "+ rf_mid=2.00000000e+03" in card
    assert "+ rf_narrow=4.00000000e+03" in card
    # the reference and the negcap stage come from the wide range alone
    assert "+ riref=1.40000000e+04" in card
    assert "+ cn=1.00000000e-12" in card
    assert "riref_" not in card and "cn_" not in card


def test_model_card_refuses_a_missing_or_uneven_range():
    wide = dict(NEGCAP, gm=0.055, riref=14e3)
    with pytest.raises(MeasurementError, match="wide, mid, narrow"):
        model.model_card("adavir_tia_model", {"wide": wide, "narrow": wide})
    with pytest.raises(MeasurementError, match="different parameters"):
        model.model_card("adavir_tia_model", {"wide": wide, "mid": wide, "narrow": {"gm": 0.05}})
    lacking = {key: value for key, value in wide.items() if key != "raux"}
    with pytest.raises(MeasurementError, match="raux"):
        model.model_card("adavir_tia_model", {label: lacking for label in RANGES})


@pytest.mark.parametrize("label", RANGES)
def test_pins_select_their_range(label):
    assert range_name(*(str(level) for level in modelbench.PINS[label])) == label


# VERILOG-A MODEL
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    osdi = tmp_path_factory.mktemp("osdi") / "adavir_tia.osdi"
    result = subprocess.run(["openvaf", str(modelbench.SOURCE), "-o", str(osdi)],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not osdi.is_file():
        pytest.fail(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    return osdi


def card_values():
    """One range's parameters, with rf telling the ranges apart."""
    values = dict(OTA, gm=0.5, cgd=0.1e-12, cin=10e-12, isink=50e-6, idd=7e-3, vout=0.66, ixc=0.0,
                  cf=2e-12, rs=1.0, csum=0.5e-12, cbank=0.1e-12, riref=14e3, **model.NO_NEGCAP)
    return values


def run_model(folder, osdi, card, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder, [osdi])
    (folder / "card.spice").write_text(card)
    deck = folder / "deck.sp"
    deck.write_text(f"* model check\n.include {folder / 'card.spice'}\n{netlist}")
    spice.run(deck)
    return deck.with_suffix(".log").read_text()


@pytest.mark.parametrize("wide, mid, label", [(1, 0, "wide"), (1, 1, "wide"), (0, 1, "mid"), (0, 0, "narrow")])
def test_model_pins_pick_the_range(tmp_path, compiled, wide, mid, label):
    rf = {"wide": 1000.0, "mid": 2000.0, "narrow": 4000.0}
    card = model.model_card("dut", {name: dict(card_values(), rf=value) for name, value in rf.items()})
    netlist = f"""vdd vdd 0 1.2
vwide wide 0 {1.2 * wide}
vmid mid 0 {1.2 * mid}
iref vdd iref 50u
isig inn inp dc 0 ac 1
ndut vdd 0 iref wide mid inp inn outp outn dut
.control
op
ac lin 1 10k 10k
let zt = mag(v(outp) - v(outn))
print zt
.endc
.end
"""
    log = run_model(tmp_path, compiled, card, netlist)
    zt = float(re.search(r"^zt\s*=\s*(\S+)", log, re.MULTILINE).group(1))
    # 1 A differential gives 2 rf across the outputs at the OTA's loop gain of about 200
    assert zt == pytest.approx(2 * rf[label], rel=0.01)


@pytest.mark.parametrize("mode, sign", [("differential", -1), ("common", 1)])
def test_model_negcap_matches_its_fit(tmp_path, compiled, mode, sign):
    # With the outputs held, the stage's current adds to the rest, so the difference of two runs
    # with and without it is the stage alone, which must be what the fit assumes.
    netlist = f"""vdd vdd 0 1.2
vwide wide 0 1.2
vmid mid 0 0
iref vdd iref 50u
vinp inp 0 0.6
vinn inn 0 0.6
vop outp 0 dc 0.66 ac 0.5
von outn 0 dc 0.66 ac {0.5 * sign}
ndut vdd 0 iref wide mid inp inn outp outn dut
.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 1g
wrdata currents.txt i(vop) i(von)
.endc
.end
"""
    currents = {"i(vop)": "complex", "i(von)": "complex"}
    admittance = {}
    for name, stage in (("with", NEGCAP), ("without", model.NO_NEGCAP)):
        values = dict(card_values(), **stage)
        run_model(tmp_path / name, compiled, model.model_card("dut", {label: values for label in RANGES}),
                  netlist)
        record = read(tmp_path / name / "currents.txt", "frequency", currents)
        admittance[name] = -(record["i(vop)"] + sign * record["i(von)"])
        sweep = record.scale
    expected = model.negcap_admittance(sweep, NEGCAP)[0 if mode == "differential" else 1]
    difference = admittance["with"] - admittance["without"]
    assert np.allclose(difference, expected, rtol=1e-3, atol=1e-9)
