import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from adavir import NOMINAL_ZT, MeasurementError, environment, range_name, waveform
from adavir.reader import read

# CONSTANTS
BAND = 10e-3                     # V, settled band of every output figure
HOLD = 0.5e-6                    # s, time in band before the record ends
SWITCH_TONE = 2e6                # Hz
SWITCH_PERIODS = 3               # whole tone periods on each side of the edge
SWITCH_ALLOWANCE = 1e-6          # s, edge to the start of the settled window
SAMPLES_PER_PERIOD = 256
MINIMUM_POINTS_PER_PERIOD = 20
IDLE_WINDOW = 0.5e-6             # s, before the overdrive pulse
ONSET = 0.01                     # share of the pulse height where it leaves zero
END_WINDOW = 0.5e-6              # s, at the end of a record
OPEN_SETTLE = 0.5e-6             # s, start of the open interval to its first measured point
REFERENCE_OFF = 0.01             # share of the final reference current
REFERENCE_ON = 0.99


# MEASUREMENTS
def crossings(time, signal, level):
    """Instants where signal crosses level, interpolated between samples."""
    above = signal > level
    indices = np.flatnonzero(above[1:] != above[:-1])
    instants = []
    for index in indices:
        before, after = signal[index], signal[index + 1]
        share = (level - before) / (after - before)
        instants.append(float(time[index] + share * (time[index + 1] - time[index])))
    return instants


def window_lockin(time, signal, frequency, start, periods):
    """Complex peak amplitude of the tone at frequency over whole periods from start."""
    stop = start + periods / frequency
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"record spans {time[0]:g} to {time[-1]:g} s and misses {start:g} to {stop:g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < periods * MINIMUM_POINTS_PER_PERIOD:
        raise MeasurementError(
            f"only {inside} time points from {start:g} to {stop:g} s, "
            f"at least {periods * MINIMUM_POINTS_PER_PERIOD} needed")
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = min(int(np.searchsorted(time, stop)) + 3, time.size)
    spline = CubicSpline(time[first:last], signal[first:last])
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * frequency)
    phase = 2 * np.pi * np.arange(grid.size) / SAMPLES_PER_PERIOD
    return complex(2 * np.mean(spline(grid) * np.exp(-1j * phase)))


def settling_time(time, signal, start, final, band=BAND, hold=HOLD):
    """Time from start until signal stays within band of final for the rest of the record.

    A signal still outside the band less than hold before the record ends has not settled,
    which raises rather than returning the record length.
    """
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"record spans {time[0]:g} to {time[-1]:g} s and misses {start:g} s")
    after = time >= start
    instants = np.concatenate(([start], time[after]))
    excess = np.abs(np.concatenate(([np.interp(start, time, signal)], signal[after])) - final) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == instants.size - 1 or instants[-1] - instants[last] < hold:
        raise MeasurementError(
            f"still {excess[last] * 1e3 + band * 1e3:.3g} mV from {final:.4g} V at {instants[last]:g} s, "
            f"less than {hold:g} s before the record ends: not settled")
    share = excess[last] / (excess[last] - excess[last + 1])
    crossing = instants[last] + share * (instants[last + 1] - instants[last])
    return float(crossing - start)


def settling_us(time, start, targets):
    """Latest settling time in us over (signal, final) pairs.

    A pair that never settles gives its MeasurementError in place of the figure, so that the
    bench's other figures are still printed and the row of this one fails as not measured.
    """
    try:
        return max(settling_time(time, signal, start, final) for signal, final in targets) * 1e6
    except MeasurementError as error:
        return error


def peak_to_peak(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(np.ptp(signal[inside]))


def range_edge(time, wide_pin, mid_pin):
    """Instant of the one pin edge in the record, and the range that the pins hold after it.

    The supply is the larger pin swing, so a pin that stays within a quarter of it is static.
    """
    swings = {name: float(np.ptp(pin)) for name, pin in (("wide", wide_pin), ("mid", mid_pin))}
    supply = max(swings.values())
    if supply < 0.5:
        raise MeasurementError(f"modeswitch.txt: the range pins move {supply:.3g} V at most, no range edge")
    moving = [name for name, swing in swings.items() if swing > supply / 4]
    if len(moving) != 1:
        raise MeasurementError("modeswitch.txt: both range pins move, expected one edge")
    pin = wide_pin if moving[0] == "wide" else mid_pin
    edges = crossings(time, pin, (float(np.max(pin)) + float(np.min(pin))) / 2)
    if len(edges) != 1:
        raise MeasurementError(
            f"modeswitch.txt: {moving[0]} pin crosses mid-supply {len(edges)} times, expected once")
    levels = ["1" if final > supply / 2 else "0" for final in (wide_pin[-1], mid_pin[-1])]
    return edges[0], range_name(*levels)


# BENCHES
def modeswitch(folder):
    record = read(folder / "modeswitch.txt", "time",
                  {"vod": "real", "vcm": "real", "iin": "real", "wide_pin": "real", "mid_pin": "real"})
    time = record.scale
    edge, range_after = range_edge(time, record["wide_pin"], record["mid_pin"])

    # Tone gain on each side. The window before the edge stops a period short of it, so the
    # spline never reaches the step.
    period = 1 / SWITCH_TONE
    before = edge - (SWITCH_PERIODS + 1) * period
    settled = edge + SWITCH_ALLOWANCE
    gains = []
    for start in (before, settled):
        current = abs(window_lockin(time, record["iin"], SWITCH_TONE, start, SWITCH_PERIODS))
        if current == 0:
            raise MeasurementError("modeswitch.txt: input current has no 2 MHz component")
        gains.append(abs(window_lockin(time, record["vod"], SWITCH_TONE, start, SWITCH_PERIODS)) / current)
    gain_before, gain_after = gains
    if gain_before == 0 or gain_after == 0:
        raise MeasurementError("modeswitch.txt: output has no 2 MHz component")

    # output common mode after the edge
    stop = settled + SWITCH_PERIODS * period
    vcm = record["vcm"]
    final = waveform.mean_over(time, vcm, settled, stop)
    after = time >= edge
    excursion = float(np.max(np.abs(vcm[after] - final)))

    return {
        "offset_mv": abs(waveform.mean_over(time, record["vod"], settled, stop)) * 1e3,
        "gain_error_pct": 100 * (gain_after / NOMINAL_ZT[range_after] - 1),
        "cm_settle_us": settling_us(time, edge, [(vcm, final)]),
        "gain_step_db": 20 * math.log10(gain_after / gain_before),
        "cm_excursion_mv": excursion * 1e3,
    }


def overdrive(folder):
    record = read(folder / "overdrive.txt", "time", {"outp": "real", "outn": "real", "iin": "real"})
    time, current = record.scale, record["iin"]

    # pulse edges at half height
    peak = float(np.max(np.abs(current)))
    if peak == 0:
        raise MeasurementError("overdrive.txt: no input pulse")
    edges = crossings(time, np.abs(current), peak / 2)
    if len(edges) != 2:
        raise MeasurementError(f"overdrive.txt: input crosses half height {len(edges)} times, expected twice")
    start, end = edges

    # idle levels before the pulse leaves zero
    onset = crossings(time, np.abs(current), ONSET * peak)[0]
    if onset - IDLE_WINDOW < time[0]:
        raise MeasurementError(f"overdrive.txt: pulse at {onset:g} s leaves no idle window before it")
    idle = {name: waveform.mean_over(time, record[name], onset - IDLE_WINDOW, onset)
            for name in ("outp", "outn")}

    vod = record["outp"] - record["outn"]
    residual = (waveform.mean_over(time, vod, time[-1] - END_WINDOW, time[-1])
                - (idle["outp"] - idle["outn"]))
    during = (time > start) & (time < end)
    swing = float(np.max(np.abs(vod[during] - (idle["outp"] - idle["outn"]))))
    return {
        "recovery_us": settling_us(time, end, [(record[name], idle[name]) for name in idle]),
        "residual_mv": abs(residual) * 1e3,
        "swing_mv": swing * 1e3,
    }


def noref(folder):
    record = read(folder / "noref.txt", "time",
                  {"outp": "real", "outn": "real", "supply": "real", "reference": "real"})
    time, reference = record.scale, record["reference"]

    # open interval and return of the reference
    final = waveform.mean_over(time, reference, time[-1] - END_WINDOW, time[-1])
    if final <= 0:
        raise MeasurementError(f"noref.txt: reference current ends at {final:g} A")
    rises = crossings(time, reference, REFERENCE_OFF * final)
    returns = crossings(time, reference, REFERENCE_ON * final)
    if len(rises) != 1 or len(returns) != 1:
        raise MeasurementError("noref.txt: reference current does not rise exactly once")
    opened, restored = time[0] + OPEN_SETTLE, returns[0]
    if rises[0] - opened < 2 * OPEN_SETTLE:
        raise MeasurementError(f"noref.txt: reference is open only until {rises[0]:g} s")

    # open
    supply = record["supply"]
    normal = waveform.mean_over(time, supply, time[-1] - END_WINDOW, time[-1])
    if normal <= 0:
        raise MeasurementError(f"noref.txt: supply current {normal:g} A after the restart")
    open_supply = waveform.mean_over(time, supply, opened, rises[0])
    swing = max(peak_to_peak(time, record[name], opened, rises[0]) for name in ("outp", "outn"))
    vcm = (record["outp"] + record["outn"]) / 2

    # restart
    vod = record["outp"] - record["outn"]
    normal_cm = waveform.mean_over(time, vcm, time[-1] - END_WINDOW, time[-1])
    return {
        "supply_open_pct": 100 * open_supply / normal,
        "open_swing_mv": swing * 1e3,
        "open_level_mv": waveform.mean_over(time, vcm, opened, rises[0]) * 1e3,
        "restart_us": settling_us(time, restored, [(vcm, normal_cm), (vod, 0.0)]),
    }


BENCHES = {function.__name__: function for function in (modeswitch, overdrive, noref)}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise MeasurementError(f"usage: python3 -m adavir.modes BENCH, BENCH one of {', '.join(BENCHES)}")
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    figures = BENCHES[arguments[0]](folder)
    left_out = {name: value for name, value in figures.items() if isinstance(value, MeasurementError)}
    figures = {name: value for name, value in figures.items() if name not in left_out}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, error in left_out.items():
        print(f"adavir.modes: {name} left out: {error}", file=sys.stderr)


def run(arguments):
    try:
        main(arguments)
    except MeasurementError as error:
        print(f"adavir.modes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
