import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from adavir import MeasurementError, frequency

# FIT BANDS
LOW_BAND = (1e5, 1e6)           # Hz, conductances and transconductances
BAND = (1e7, 1e8)               # Hz, capacitances, around the wide bandwidth
BANK_BAND = (1e6, 3e7)          # Hz, feedback capacitor and its series resistance
PAIR_SPAN = 0.1                 # V, half the gate swing of the cross-coupled fit
OUTPUT_AMPLITUDE = 0.25         # V, peak differential output of the compression fit
HARMONIC_POINTS = 256
TANH_DRIVE = 2.0                # peak argument of the pair's tanh in the compression fit
SERIES_FLOOR = 0.1              # Ohm, least series resistance passed to the model
SERIES_TOLERANCE = 10.0         # Ohm, a fit further below zero is a failure

# ngspice prints a vector as "name = value"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path, names):
    """Values printed by ngspice's print command into path, one "name = value" a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}: line {number} is not 'name = value'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is not finite")
        if name in values:
            raise MeasurementError(f"{path}: {name} appears twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} missing")
    return values


def band_mask(sweep, band, what):
    mask = (sweep >= band[0] * (1 - 1e-9)) & (sweep <= band[1] * (1 + 1e-9))
    if np.count_nonzero(mask) < 2:
        raise MeasurementError(f"{what}: fewer than two points from {band[0]:g} to {band[1]:g} Hz")
    return mask


def conductance(sweep, admittance, band, what):
    return float(np.mean(admittance.real[band_mask(sweep, band, what)]))


def capacitance(sweep, admittance, band, what):
    """Least-squares C of the imaginary part, Im(Y) = 2 pi f C, over band."""
    mask = band_mask(sweep, band, what)
    omega = 2 * np.pi * sweep[mask]
    return float(np.sum(omega * admittance.imag[mask]) / np.sum(omega * omega))


def positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} is {value:g}, not positive")
    return value


# TAP RATIO
def fit_tap_ratio(sweep, ratio):
    """kdc, khf and the corner (Hz) of k(f) = (kdc + j f/fc khf) / (1 + j f/fc).

    Multiplied out, k = kdc + j w (tau khf) - j w tau k is linear in kdc, tau khf and tau,
    and solved by least squares on its real and imaginary parts.
    """
    omega = 2 * np.pi * sweep
    columns = np.column_stack([np.ones_like(omega), 1j * omega, -1j * omega * ratio])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([ratio.real, ratio.imag])
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise MeasurementError("tap ratio does not vary with frequency, no corner to fit")
    solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    kdc, product, tau = (float(value) for value in solution)
    positive("tap corner time constant", tau)
    return {"kdc": positive("kdc", kdc), "khf": positive("khf", product / tau),
            "ftap": 1 / (2 * np.pi * tau)}


# CROSS-COUPLED PAIR
def odd_fit(step, current, span):
    """Linear and cubic coefficients of current against step within +-span."""
    mask = np.abs(step) <= span * (1 + 1e-9)
    if np.count_nonzero(mask) < 7:
        raise MeasurementError(f"fewer than seven sweep points within +-{span:g} V")
    x = step[mask]
    basis = np.column_stack([x, x ** 3, x ** 5])
    linear, cubic, _ = np.linalg.lstsq(basis, current[mask], rcond=None)[0]
    return float(linear), float(cubic)


def fit_pair(step, current, span=PAIR_SPAN):
    """gxc of the pair from a DC sweep of its half gate drive.

    current is half the difference of the currents into the held outputs, which is
    -(gxc x - c x^3) for a compressive pair, so a sign error shows as a negative gxc.
    """
    linear, _ = odd_fit(step, current, span)
    return {"gxc": positive("gxc", -linear)}


def third_harmonic(function, amplitude, points=HARMONIC_POINTS):
    """Peak third harmonic of function(x) driven by x = amplitude cos(theta)."""
    theta = 2 * np.pi * np.arange(points) / points
    return float(2 * np.mean(function(amplitude * np.cos(theta)) * np.cos(3 * theta)))


def pair_harmonic(gxc, gxc3, kdc, amplitude):
    """Third harmonic of the model's output-side current at a differential output amplitude."""
    limit = np.sqrt(gxc ** 3 / (3 * gxc3))
    return third_harmonic(lambda x: -limit * np.tanh(gxc * kdc * x / 2 / limit), amplitude)


def fit_compression(step, current, gxc, kdc, amplitude=OUTPUT_AMPLITUDE):
    """gxc3 from a DC sweep of the differential output with the gates held.

    current is half the difference of the source currents at the outputs, so the output
    side draws -current. gxc3 is set so that the model's pair gives the same third
    harmonic as the whole output side at amplitude, which also carries the loads, the
    input drains and the pair's own drain swing. The fit uses the harmonic and not the
    cubic coefficient, because at fast_hot the pair's headroom adds a fifth-order term
    of the same size.
    """
    if amplitude > min(-step[0], step[-1]) * (1 + 1e-9):
        raise MeasurementError(f"output sweep spans {step[0]:g} to {step[-1]:g} V, "
                               f"not +-{amplitude:g} V")
    spline = CubicSpline(step, -current)
    target = third_harmonic(spline, amplitude)
    if target <= 0:
        raise MeasurementError(f"output side expands at {amplitude:g} V, its third harmonic "
                               f"is {target:g} A, and a tanh pair cannot follow it")

    # The harmonic rises with gxc3 only while the tanh's argument stays below about 2.5,
    # so the search ends where the argument reaches TANH_DRIVE.
    scale = 4 * gxc / (3 * (kdc * amplitude) ** 2)
    small, large = 1e-6 * scale, TANH_DRIVE ** 2 * scale
    if pair_harmonic(gxc, large, kdc, amplitude) < target:
        raise MeasurementError(f"third harmonic of the output side, {target:g} A, is beyond "
                               "what the pair's tanh can give")
    gxc3 = brentq(lambda value: pair_harmonic(gxc, value, kdc, amplitude) - target,
                  small, large, xtol=1e-12, rtol=1e-9)
    return {"gxc3": positive("gxc3", float(gxc3))}


# OTA CORE
def fit_ota(gate, output, pair, output_side, loop_sweep, loop):
    """Parameters of the OTA half circuit from the gate-driven and output-driven runs.

    gate and output are Records of i(vgp), i(vgn), i(vop), i(von) (and the taps in
    output) with the sides driven at +0.5 V and -0.5 V. pair and output_side are the
    DC sweeps (step, current) of the pair's gates and of the outputs. loop is the
    common-mode return ratio against loop_sweep.
    """
    sweep = gate.scale
    if len(output) != len(sweep) or np.any(np.abs(output.scale / sweep - 1) > 1e-6):
        raise MeasurementError("gate and output runs use different frequencies")
    # each side is driven with +-0.5 V, so the half-circuit admittance is minus the current difference
    y21 = -(gate["i(vop)"] - gate["i(von)"])
    y11 = -(gate["i(vgp)"] - gate["i(vgn)"])
    y22 = -(output["i(vop)"] - output["i(von)"])
    y12 = -(output["i(vgp)"] - output["i(vgn)"])
    ratio = output["v(tapp)"] - output["v(tapn)"]

    parameters = fit_pair(*pair)
    # The tap network has more poles and zeros above the wide bandwidth, which would bend a
    # fit over the whole sweep where kdc and khf lie close, so the tap is fitted below 100 MHz.
    tap_band = sweep <= BAND[1]
    parameters.update(fit_tap_ratio(sweep[tap_band], ratio[tap_band]))
    parameters.update(fit_compression(*output_side, parameters["gxc"], parameters["kdc"]))
    cgd = positive("cgd", -capacitance(sweep, y12, BAND, "gate-drain capacitance"))

    # output admittance with the pair's share added back
    own = y22 + parameters["gxc"] * ratio
    parameters.update({
        "gm": positive("gm", conductance(sweep, y21, LOW_BAND, "transconductance")),
        "gds": positive("gds", conductance(sweep, own, LOW_BAND, "output conductance")),
        "cgd": cgd,
        "cin": positive("cin", capacitance(sweep, y11, BAND, "input capacitance") - cgd),
        "cout": positive("cout", capacitance(sweep, own, BAND, "output capacitance") - cgd),
    })

    # common-mode loop
    if abs(np.angle(loop[0], deg=True)) >= 45:
        raise MeasurementError("common-mode loop is not negative feedback at its lowest frequency")
    parameters["acm"] = positive("acm", float(np.abs(loop[0])))
    parameters["fcm"] = frequency.bandwidth(loop_sweep, loop, 3.01)
    return parameters


def fit_levels(op, rdc):
    """DC point of the OTA deck: output common mode, sink and supply currents, reference."""
    sink = (op["outp_v"] - op["gp_v"] + op["outn_v"] - op["gn_v"]) / (2 * rdc)
    if sink < -1e-9:
        raise MeasurementError(f"summing-node sink is {sink:g} A, it must draw current")
    sink = max(sink, 0.0)
    return {
        "vout": positive("output common mode", (op["outp_v"] + op["outn_v"]) / 2),
        # the sinks' current reaches them through the outputs, which the model feeds from vdd
        "isink": sink,
        "idd": positive("supply current less the sinks", op["supply_i"] - 2 * sink),
        "riref": positive("reference input", op["iref_v"] / positive("reference current", op["iref_i"])),
    }


# FEEDBACK BANK
def fit_bank(summing, output):
    """Rf, Cf, series resistance and shunt capacitances of one range of the bank.

    summing and output are Records of the runs with 1 V on the summing node and on
    the output, each holding i(vsum) and i(vout).
    """
    sweep = summing.scale
    if len(output) != len(sweep) or np.any(np.abs(output.scale / sweep - 1) > 1e-6):
        raise MeasurementError("bank runs use different frequencies")
    bridge = summing["i(vout)"]
    summing_shunt = -summing["i(vsum)"] - bridge
    output_shunt = -output["i(vout)"] - output["i(vsum)"]

    # Re(Y) = G + Rs (w Cf)^2 for Cf in series with Rs, fitted from the low band up
    cf = positive("cf", capacitance(sweep, bridge, BANK_BAND, "bank capacitor"))
    mask = band_mask(sweep, (LOW_BAND[0], BANK_BAND[1]), "bank")
    square = (2 * np.pi * sweep[mask] * cf) ** 2
    basis = np.column_stack([np.ones_like(square), square / np.max(square)])
    solution = np.linalg.lstsq(basis, bridge.real[mask], rcond=None)[0]
    rf = 1 / positive("bank conductance", float(solution[0]))
    series = float(solution[1] / np.max(square))
    if series < -SERIES_TOLERANCE:
        raise MeasurementError(f"series resistance of the bank capacitor fits to {series:g} Ohm")
    return {
        "rf": rf,
        "cf": cf,
        "rs": max(series, SERIES_FLOOR),
        "csum": positive("csum", capacitance(sweep, summing_shunt, BANK_BAND, "bank, summing side")),
        "cbank": positive("cbank", capacitance(sweep, output_shunt, BANK_BAND, "bank, output side")),
    }


# MODEL CARD
SHARED = ("riref",)


def model_card(name, ranges):
    """ngspice .model card from a dict of parameters for each range, keys "wide" and "narrow"."""
    if set(ranges) != {"wide", "narrow"}:
        raise MeasurementError("the model needs parameters for the wide and the narrow range")
    if set(ranges["wide"]) != set(ranges["narrow"]):
        raise MeasurementError("the two ranges hold different parameters")
    lines = [f".model {name} adavir_tia"]
    for key in sorted(ranges["wide"]):
        if key in SHARED:
            continue
        for label in ("wide", "narrow"):
            value = ranges[label][key]
            if not math.isfinite(value):
                raise MeasurementError(f"{key}_{label} is not finite")
            lines.append(f"+ {key}_{label}={value:.8e}")
    for key in SHARED:
        lines.append(f"+ {key}={ranges['wide'][key]:.8e}")
    return "\n".join(lines) + "\n"


def bandwidth_error(model, transistors):
    """Magnitude of the relative bandwidth difference, in percent."""
    positive("transistor bandwidth", transistors)
    positive("model bandwidth", model)
    return 100 * abs(model - transistors) / transistors
