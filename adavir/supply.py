import sys
from pathlib import Path

from adavir import MeasurementError, frequency, run_measurement
from adavir.reader import read

SPOT_FREQUENCIES = {"1k": 1e3, "1m": 1e6}     # Hz


def operating_point(folder):
    record = read(Path(folder) / "supply_op.txt", "point", {"output_cm": "real", "input_cm": "real"},
                  minimum_rows=1)
    if len(record) != 1:
        raise MeasurementError(f"{record.path}: {len(record)} operating points, expected one")
    return float(record["output_cm"][0]), float(record["input_cm"][0])


def gain_at(record, name, spot):
    """|name| at spot, per volt on the supply; a symmetric circuit may give exactly zero."""
    return abs(frequency.complex_at(record.scale, record[name], spot))


def supply(folder):
    output_cm, input_cm = operating_point(folder)
    figures = {"output_cm_v": output_cm, "input_cm_v": input_cm}

    record = read(Path(folder) / "supply_ac.txt", "frequency", {"cm_gain": "complex", "dm_gain": "complex"})
    for kind in ("cm", "dm"):
        for label, spot in SPOT_FREQUENCIES.items():
            figures[f"{kind}_gain_{label}"] = gain_at(record, f"{kind}_gain", spot)
    return figures


def run(arguments=()):
    return run_measurement("adavir.supply", supply, arguments)


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
