import sys

import numpy as np

from adavir import MeasurementError, range_from_environment, run_measurement, waveform
from adavir.post import HD3_TONE, MINIMUM_POINTS_PER_PERIOD, PERIODS, SAMPLES_PER_PERIOD
from adavir.reader import read

DEVICES = {"input_a": "input", "input_b": "input", "cascode_a": "cascode", "cascode_b": "cascode",
           "cross_a": "xc", "cross_b": "xc"}


def settled_minimum(time, signal, frequency, periods, minimum_points):
    """Least value over the last whole periods, the window that the hd3 post reads."""
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasurementError(
            f"record spans {time[-1] - time[0]:g} s, shorter than {periods} periods of {frequency:g} Hz")
    inside = time >= start
    if np.count_nonzero(inside) < periods * minimum_points:
        raise MeasurementError(
            f"only {np.count_nonzero(inside)} time points in the last {periods} periods, "
            f"at least {periods * minimum_points} needed")
    edge = np.interp(start, time, signal)
    return float(min(edge, np.min(signal[inside])))


def swing(folder):
    columns = {name: "real" for name in DEVICES}
    columns["vod"] = "real"
    record = read(folder / "swing.txt", "time", columns)
    tone = HD3_TONE[range_from_environment()]
    settings = (tone, PERIODS, MINIMUM_POINTS_PER_PERIOD)

    figures = {}
    for name in DEVICES:
        figures[f"{name}_mv"] = 1e3 * settled_minimum(record.scale, record[name], *settings)
    for pair in ("input", "cascode", "xc"):
        figures[f"{pair}_margin_mv"] = min(figures[f"{name}_mv"] for name, owner in DEVICES.items()
                                           if owner == pair)
    fundamental = waveform.harmonics(record.scale, record["vod"], tone, PERIODS,
                                     SAMPLES_PER_PERIOD, MINIMUM_POINTS_PER_PERIOD, (1,))[1]
    figures["vod_vppd"] = 2 * abs(fundamental)
    return figures


def run(arguments):
    return run_measurement("adavir.swing", swing, arguments)


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
