import shutil

import pytest

from adavir import MeasurementError
from adavir.budget import cascode_stack, feedback_resistance, output_budget, rebuilt_ratio
from conftest import CASES, post
from synthetic import write_wrdata

VALUES = {"gm_input": 50e-3, "gds_input": 2000e-6, "gm_cascode": 40e-3, "gmb_cascode": 5.5e-3,
          "gds_cascode": 2500e-6, "gds_fixed_load": 200e-6, "gds_cmfb_load": 300e-6,
          "gm_cross": 12e-3, "gds_cross": 500e-6, "gds_input_tail": 2e-3, "gds_cross_tail": 4e-4,
          "switch_n": 0.0, "switch_p": 0.0, "sense_outer": 15e3, "sense_inner": 5e3,
          "feedback_a": 750.0, "feedback_b": 1e3, "mixer": 250.0, "load": 20e3}


def budget_post(folder):
    return post(None, folder, module="adavir.budget")


def make_budget(folder, values, tap=0.25 + 0.01j, rows=1):
    columns = [("tap", [tap] * rows)] + [(name, [value] * rows) for name, value in values.items()]
    write_wrdata(folder / "budget.txt", "frequency", [1e6 * (index + 1) for index in range(rows)], columns)


# ARITHMETIC
def test_open_switch_leaves_one_resistor():
    assert feedback_resistance(5000.0, 1000.0, 0.0) == pytest.approx(5000.0)


def test_closed_switch_adds_its_resistance():
    # 3000 beside 1000 + 500
    assert feedback_resistance(3000.0, 1000.0, 1 / 500) == pytest.approx(1000.0)


def test_output_budget_known_answer():
    budget = output_budget(VALUES)
    assert budget["g_feedback"] == pytest.approx(1e-3)
    assert budget["g_sense"] == pytest.approx(50e-6)
    assert budget["g_load"] == pytest.approx(50e-6)
    # the tails and the input device's gm are not at the output
    assert budget["g_stack"] == pytest.approx(100e-6)
    assert budget["g_out"] == pytest.approx(2200e-6)


def test_cascode_without_gain_is_two_devices_in_series():
    assert cascode_stack(2e-3, 0.0, 0.0, 2e-3) == pytest.approx(1e-3)


def test_cascode_gain_divides_the_input_conductance():
    assert cascode_stack(2e-3, 96e-3, 0.0, 2e-3) == pytest.approx(40e-6)


def test_rebuilt_ratio_known_answer():
    assert rebuilt_ratio(0.25, 12e-3, 4e-3) == pytest.approx(0.75)


def test_negative_conductance_fails():
    with pytest.raises(MeasurementError, match="gds_cross is negative"):
        output_budget(dict(VALUES, gds_cross=-1e-6))


def test_zero_resistance_fails():
    with pytest.raises(MeasurementError, match="sense_inner is not positive"):
        output_budget(dict(VALUES, sense_inner=0.0))


def test_inverted_tap_fails():
    with pytest.raises(MeasurementError, match="tap ratio"):
        rebuilt_ratio(-0.25, 12e-3, 4e-3)


# POST
def test_post_prints_the_budget(tmp_path):
    make_budget(tmp_path, VALUES)
    code, figures, error = budget_post(tmp_path)
    assert code == 0, error
    assert figures["g_out_us"] == pytest.approx(2200.0)
    assert figures["g_stack_us"] == pytest.approx(100.0)
    assert figures["gm_cross_ms"] == pytest.approx(12.0)
    assert figures["gds_fixed_load_us"] == pytest.approx(200.0)
    assert figures["gds_cmfb_load_us"] == pytest.approx(300.0)
    assert figures["feedback_kohm"] == pytest.approx(0.75)
    assert figures["tap_ratio"] == pytest.approx(0.25)
    assert figures["r_rebuilt"] == pytest.approx(0.25 * 12e-3 / 2200e-6, rel=1e-5)


def test_post_fails_without_record(tmp_path):
    code, figures, error = budget_post(tmp_path)
    assert code != 0 and not figures
    assert "file is missing" in error


def test_post_fails_on_garbled_record(tmp_path):
    shutil.copy(CASES / "budget_garbled.txt", tmp_path / "budget.txt")
    code, figures, error = budget_post(tmp_path)
    assert code != 0 and not figures
    assert "line 2 is not numeric" in error


def test_post_fails_on_a_second_frequency(tmp_path):
    make_budget(tmp_path, VALUES, rows=2)
    code, figures, error = budget_post(tmp_path)
    assert code != 0 and not figures
    assert "2 rows" in error


def test_post_fails_without_a_column(tmp_path):
    make_budget(tmp_path, {name: value for name, value in VALUES.items() if name != "gm_cross"})
    code, figures, error = budget_post(tmp_path)
    assert code != 0 and not figures
    assert "column 'gm_cross' is missing" in error
