import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, least_squares

from adavir import RANGES, MeasurementError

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
NEGCAP_BAND = (3e6, 1e8)        # Hz, from below the narrow pole to past the wide loop's crossover
NEGCAP_TOLERANCE = 0.25         # rms misfit of the negcap admittance against its own size
AUX_FLOOR = 20e-15              # F, least aux node capacitance, about one drain and its wiring
COMMON_BAND = (1e5, 5e7)        # Hz, common-mode loop up to past its crossover
COMMON_TOLERANCE = 0.25         # rms misfit of the closed-loop admittance, relative at each point
NO_NEGCAP = {"cneg": 0.0, "cn": 0.0, "gaux": 0.0, "raux": 1e3, "caux": 0.0}  # aux nodes left idle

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
def same_sweep(sweep, record, what):
    if len(record) != len(sweep) or np.any(np.abs(record.scale / sweep - 1) > 1e-6):
        raise MeasurementError(f"{what} use different frequencies")


def fit_ota(gate, output, common, pair, output_side, negcap=None):
    """Parameters of the OTA half circuit from the gate-driven and output-driven runs.

    gate and output are Records of i(vgp), i(vgn), i(vop), i(von) (and the taps in
    output) with the sides driven at +0.5 V and -0.5 V, common one of i(vop) and i(von)
    with both outputs at +0.5 V and the common-mode loop closed. pair and output_side
    are the DC sweeps (step, current) of the pair's gates and of the outputs. negcap is
    the negcap stage's own differential and common-mode admittance at each output over
    the same sweep. The output runs hold it too, and the model carries it apart, so it is
    taken out before the outputs are fitted.
    """
    sweep = gate.scale
    same_sweep(sweep, output, "gate and output runs")
    same_sweep(sweep, common, "gate and common-mode runs")
    # each side is driven with +-0.5 V, so the half-circuit admittance is minus the current difference
    y21 = -(gate["i(vop)"] - gate["i(von)"])
    y11 = -(gate["i(vgp)"] - gate["i(vgn)"])
    y22 = -(output["i(vop)"] - output["i(von)"])
    y12 = -(output["i(vgp)"] - output["i(vgn)"])
    together = -(common["i(vop)"] + common["i(von)"])
    ratio = output["v(tapp)"] - output["v(tapn)"]

    parameters = fit_pair(*pair)
    # The tap network has more poles and zeros above the wide bandwidth, which would bend a
    # fit over the whole sweep where kdc and khf lie close, so the tap is fitted below 100 MHz.
    tap_band = sweep <= BAND[1]
    parameters.update(fit_tap_ratio(sweep[tap_band], ratio[tap_band]))
    parameters.update(fit_compression(*output_side, parameters["gxc"], parameters["kdc"]))
    cgd = positive("cgd", -capacitance(sweep, y12, BAND, "gate-drain capacitance"))

    # output admittance with the pair's share added back and the negcap stage's taken out
    own = y22 + parameters["gxc"] * ratio
    if negcap is not None:
        if any(len(admittance) != len(sweep) for admittance in negcap):
            raise MeasurementError("negcap and output runs use different frequencies")
        own = own - negcap[0]
        together = together - negcap[1]
    cout = positive("cout", capacitance(sweep, own, BAND, "output capacitance") - cgd)
    parameters.update({
        "gm": positive("gm", conductance(sweep, y21, LOW_BAND, "transconductance")),
        "gds": positive("gds", conductance(sweep, own, LOW_BAND, "output conductance")),
        "cgd": cgd,
        "cin": positive("cin", capacitance(sweep, y11, BAND, "input capacitance") - cgd),
        "cout": cout,
    })
    loop = together - 2j * np.pi * sweep * (cout + cgd)
    parameters.update(fit_common_mode(sweep, loop))
    return parameters


def common_mode_admittance(sweep, values):
    """gcm (1 + acm / (1 + j f / fcm)), what the loads and the closed loop give a common-mode swing."""
    return values["gcm"] * (1 + values["acm"] / (1 + 1j * np.asarray(sweep) / values["fcm"]))


def fit_common_mode(sweep, admittance, band=COMMON_BAND):
    """gcm, acm and fcm of the common-mode loop from the closed-loop admittance at each output.

    The search runs in mS, plain gain and MHz from a start read off the band's ends.
    """
    mask = band_mask(sweep, band, "common-mode loop")
    frequencies, measured = sweep[mask], admittance[mask]
    low, high = float(measured.real[0]), float(measured.real[-1])
    if not 0 < high < low:
        raise MeasurementError(f"common-mode conductance goes from {low * 1e3:.3g} mS to "
                               f"{high * 1e3:.3g} mS over the band, so the loop is not negative feedback")
    half = np.flatnonzero(measured.real < (low + high) / 2)[0]

    def values(point):
        return {"gcm": float(point[0]) * 1e-3, "acm": float(point[1]), "fcm": float(point[2]) * 1e6}

    def residual(point):
        error = (common_mode_admittance(frequencies, values(point)) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    start = (high * 1e3, low / high - 1, frequencies[half] / 1e6)
    result = least_squares(residual, start, bounds=(0, np.inf), x_scale="jac")
    fitted = values(result.x)
    misfit = float(np.sqrt(np.mean(residual(result.x) ** 2) * 2))
    if not result.success or misfit > COMMON_TOLERANCE:
        raise MeasurementError(f"common-mode loop fit misses its admittance by {100 * misfit:.0f} % rms "
                               f"from {band[0]:g} to {band[1]:g} Hz")
    for name, value in fitted.items():
        positive(name, value)
    return fitted


def fit_levels(op, rdc, ixc=0.0):
    """DC point of the OTA deck: output common mode, sink and supply currents, reference."""
    sink = (op["outp_v"] - op["gp_v"] + op["outn_v"] - op["gn_v"]) / (2 * rdc)
    if sink < -1e-9:
        raise MeasurementError(f"summing-node sink is {sink:g} A, it must draw current")
    sink = max(sink, 0.0)
    return {
        "vout": positive("output common mode", (op["outp_v"] + op["outn_v"]) / 2),
        # the sinks' and the tail's current reach them through the outputs, which the model feeds from vdd
        "isink": sink,
        "idd": positive("supply current less the sinks and the tail", op["supply_i"] - 2 * (sink + ixc)),
        "riref": positive("reference input", op["iref_v"] / positive("reference current", op["iref_i"])),
    }


def fit_edge(values):
    """ixc from the currents out of both held outputs with the range's own pins and the narrow range's.

    ixc is what the range's cross-coupled tail legs draw from each output beyond the narrow
    range's, the step that the common-mode loop must take up at a range change.
    """
    return {"ixc": (values["narrow_i"] - values["own_i"]) / 2}


# NEGATIVE MILLER CAPACITANCE
def negcap_admittance(sweep, values):
    """Differential and common-mode admittance that each output sees from the model's negcap stage.

    Each output meets the opposite side's aux output through cn. An aux node has 1/raux and
    caux to ground and is pulled by gaux/raux times the differential half swing, so only the
    differential mode drives it. cgate follows from the net Miller term cneg.
    """
    omega = 2 * np.pi * np.asarray(sweep)
    cn, gaux, raux, caux = values["cn"], values["gaux"], values["raux"], values["caux"]
    cgate = values["cneg"] + (gaux - 1) * cn
    node = 1 / raux + 1j * omega * (caux + cn)
    common = 1j * omega * (cgate + cn * (1 - 1j * omega * cn / node))
    differential = 1j * omega * (cgate + cn * (1 - (gaux / raux + 1j * omega * cn) / node))
    return differential, common


def negcap_records(differential, common):
    """Sweep and the differential and common-mode admittance at each output from the negcap runs.

    differential holds i(vop) and i(von) with the outputs driven at +0.5 V and -0.5 V,
    common with both at +0.5 V.
    """
    sweep = differential.scale
    same_sweep(sweep, common, "negcap runs")
    return (sweep, -(differential["i(vop)"] - differential["i(von)"]),
            -(common["i(vop)"] + common["i(von)"]))


def fit_negcap(sweep, differential, common, band=NEGCAP_BAND):
    """cneg, cn, gaux, raux and caux of the negcap stage from its admittance at each output.

    The search runs in pF and mS on cgate, cn, 1/raux, caux and gaux/raux, each held at or
    above zero, from a start read off the low end of the band. caux is held at AUX_FLOOR or
    more, because a bare aux node stalls the transient at its first step.
    """
    mask = band_mask(sweep, band, "negcap")
    omega = 2 * np.pi * sweep[mask]
    measured = np.concatenate([differential[mask], common[mask]])
    low_differential = float(differential.imag[mask][0] / omega[0])
    low_common = float(common.imag[mask][0] / omega[0])
    positive("negcap common-mode capacitance", low_common)
    if low_common - low_differential <= 0:
        raise MeasurementError(f"negcap gives {low_differential * 1e12:.3g} pF differential against "
                               f"{low_common * 1e12:.3g} pF common mode, so its aux stage does not invert")

    def values(point):
        cgate, cn, conductance, caux, transconductance = point
        return {"cneg": float(cgate + cn - transconductance / conductance * cn) * 1e-12,
                "cn": float(cn) * 1e-12, "gaux": float(transconductance / conductance),
                "raux": float(1e3 / conductance), "caux": float(caux) * 1e-12}

    def residual(point):
        error = np.concatenate(negcap_admittance(sweep[mask], values(point))) - measured
        error = error / (np.concatenate([omega, omega]) * 1e-12)
        return np.concatenate([error.real, error.imag])

    cn = 0.8 * low_common * 1e12
    conductance = 2 * np.pi * band[1] * cn * 1e-9      # aux pole at the top of the band
    gain = (low_common - low_differential) * 1e12 / cn
    start = (0.2 * low_common * 1e12, cn, conductance, max(0.1 * cn, 2 * AUX_FLOOR * 1e12),
             gain * conductance)
    result = least_squares(residual, start, bounds=([0, 1e-3, 1e-6, AUX_FLOOR * 1e12, 0], np.inf),
                           x_scale="jac")
    fitted = values(result.x)
    error = np.concatenate(negcap_admittance(sweep[mask], fitted)) - measured
    misfit = float(np.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(measured) ** 2)))
    if not result.success or misfit > NEGCAP_TOLERANCE:
        raise MeasurementError(f"negcap fit misses its admittance by {100 * misfit:.0f} % rms "
                               f"from {band[0]:g} to {band[1]:g} Hz")
    return fitted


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
# Neither the reference nor the negcap stage has a range input, so the card takes them from
# the wide range's run alone and the model holds them constant across a range change.
SHARED = ("riref", "cneg", "cn", "gaux", "raux", "caux")


def model_card(name, ranges):
    """ngspice .model card from a dict of parameters for each range, keyed by range name."""
    if set(ranges) != set(RANGES):
        raise MeasurementError(f"the model needs parameters for the {', '.join(RANGES)} ranges")
    if any(set(ranges[label]) != set(ranges["wide"]) for label in RANGES):
        raise MeasurementError("the ranges hold different parameters")
    missing = [key for key in SHARED if key not in ranges["wide"]]
    if missing:
        raise MeasurementError(f"the model card lacks {', '.join(missing)}")
    lines = [f".model {name} adavir_tia"]
    for key in sorted(ranges["wide"]):
        if key in SHARED:
            continue
        for label in RANGES:
            value = ranges[label][key]
            if not math.isfinite(value):
                raise MeasurementError(f"{key}_{label} is not finite")
            lines.append(f"+ {key}_{label}={value:.8e}")
    for key in SHARED:
        value = ranges["wide"][key]
        if not math.isfinite(value):
            raise MeasurementError(f"{key} is not finite")
        lines.append(f"+ {key}={value:.8e}")
    return "\n".join(lines) + "\n"


def bandwidth_error(model, transistors):
    """Magnitude of the relative bandwidth difference, in percent."""
    positive("transistor bandwidth", transistors)
    positive("model bandwidth", model)
    return 100 * abs(model - transistors) / transistors
