import sys

from adavir import MeasurementError, run_measurement
from adavir.reader import read

CONDUCTANCES = ("gm_input", "gds_input", "gm_cascode", "gmb_cascode", "gds_cascode", "gds_fixed_load",
                "gds_cmfb_load", "gm_cross", "gds_cross", "gds_input_tail", "gds_cross_tail", "switch_n",
                "switch_p")
RESISTANCES = ("sense_outer", "sense_inner", "feedback_a", "feedback_b", "mixer", "load")


def feedback_resistance(resistor_a, resistor_b, switch):
    """Bank resistance: resistor_a beside resistor_b in series with a switch of conductance switch."""
    # written so that an open switch (conductance 0) leaves resistor_a alone
    branch_b = switch / (1 + resistor_b * switch)
    return 1 / (1 / resistor_a + branch_b)


def cascode_stack(gds_input, gm_cascode, gmb_cascode, gds_cascode):
    """Conductance into the cascode's drain with the input device's gate held."""
    return gds_cascode * gds_input / (gm_cascode + gmb_cascode + gds_cascode + gds_input)


def output_budget(values):
    """Conductances at one output, S, in differential mode with the main loop open.

    The input device's gate is held, so the NMOS side loads the output with the cascoded
    stack's conductance. The feedback leg runs
    through the bank and the mixer's half to the mixer's floating common point, and the sense
    string's half runs to its mid point, both virtual grounds in differential mode.
    """
    for name in CONDUCTANCES:
        if values[name] < 0:
            raise MeasurementError(f"{name} is negative ({values[name]:g} S)")
    for name in RESISTANCES:
        if values[name] <= 0:
            raise MeasurementError(f"{name} is not positive ({values[name]:g} Ohm)")

    feedback = feedback_resistance(values["feedback_a"], values["feedback_b"],
                                   values["switch_n"] + values["switch_p"])
    budget = {
        "g_feedback": 1 / (feedback + values["mixer"]),
        "g_sense": 1 / (values["sense_outer"] + values["sense_inner"]),
        "g_load": 1 / values["load"],
    }
    budget["g_stack"] = cascode_stack(values["gds_input"], values["gm_cascode"], values["gmb_cascode"],
                                      values["gds_cascode"])
    budget["g_out"] = (budget["g_stack"] + values["gds_fixed_load"] + values["gds_cmfb_load"]
                       + values["gds_cross"] + budget["g_feedback"] + budget["g_sense"]
                       + budget["g_load"])
    budget["feedback"] = feedback
    return budget


def rebuilt_ratio(tap_ratio, gm_cross, g_out):
    if tap_ratio <= 0:
        raise MeasurementError(f"tap ratio is {tap_ratio:g}, expected a positive fraction")
    return tap_ratio * gm_cross / g_out


def budget(folder):
    columns = {"tap": "complex"}
    columns.update({name: "real" for name in CONDUCTANCES + RESISTANCES})
    record = read(folder / "budget.txt", "frequency", columns, minimum_rows=1)
    if len(record) != 1:
        raise MeasurementError(f"budget.txt: {len(record)} rows, expected the single 1 MHz point")
    values = {name: float(record[name][0]) for name in CONDUCTANCES + RESISTANCES}
    tap_ratio = float(record["tap"][0].real)

    output = output_budget(values)
    micro = {name: values[name] * 1e6 for name in
             ("gds_input", "gds_cascode", "gds_fixed_load", "gds_cmfb_load", "gds_cross",
              "gds_input_tail", "gds_cross_tail")}
    return {
        "gm_input_ms": values["gm_input"] * 1e3,
        "gds_input_us": micro["gds_input"],
        "gm_cascode_ms": values["gm_cascode"] * 1e3,
        "gds_cascode_us": micro["gds_cascode"],
        "g_stack_us": output["g_stack"] * 1e6,
        "gds_fixed_load_us": micro["gds_fixed_load"],
        "gds_cmfb_load_us": micro["gds_cmfb_load"],
        "gm_cross_ms": values["gm_cross"] * 1e3,
        "gds_cross_us": micro["gds_cross"],
        "gds_input_tail_us": micro["gds_input_tail"],
        "gds_cross_tail_us": micro["gds_cross_tail"],
        "feedback_kohm": output["feedback"] / 1e3,
        "g_feedback_us": output["g_feedback"] * 1e6,
        "g_sense_us": output["g_sense"] * 1e6,
        "g_load_us": output["g_load"] * 1e6,
        "g_out_us": output["g_out"] * 1e6,
        "tap_ratio": tap_ratio,
        "r_rebuilt": rebuilt_ratio(tap_ratio, values["gm_cross"], output["g_out"]),
    }


def run(arguments):
    return run_measurement("adavir.budget", budget, arguments)


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
