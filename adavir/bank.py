import sys
from pathlib import Path

import numpy as np

from adavir import MeasurementError, frequency, run_measurement
from adavir.reader import read

DIFFERENTIAL = 2    # one bank a side, so the differential resistance is twice one leg


def bank(folder):
    record = read(Path(folder) / "bank_ac.txt", "frequency", {"admittance": "complex"})
    admittance = record["admittance"]
    if np.any(admittance == 0):
        raise MeasurementError(f"{record.path}: the bank passes no current at some frequency")

    # The held summing node sinks the current that the driven output sends through the bank.
    # A negative conductance means the probe or the bank is turned round.
    impedance = 1 / admittance
    resistance = impedance[0].real
    if resistance <= 0:
        raise MeasurementError(f"{record.path}: leg resistance is {resistance:g} Ohm, not positive")
    if abs(impedance[0].imag) > 0.05 * resistance:
        raise MeasurementError(f"{record.path}: the sweep starts above the bank's pole")

    return {
        "rdiff_ohm": DIFFERENTIAL * resistance,
        "pole_hz": frequency.bandwidth(record.scale, impedance, 3.0),
    }


def run(arguments=()):
    return run_measurement("adavir.bank", bank, arguments)


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
