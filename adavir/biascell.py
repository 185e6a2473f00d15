import sys
from pathlib import Path

from adavir import MeasurementError, run_measurement
from adavir.reader import read

VECTORS = ("vcm_level", "sinkp_current", "sinkn_current", "supply_current")


def biascell(folder):
    record = read(Path(folder) / "biascell_op.txt", "point", {name: "real" for name in VECTORS},
                  minimum_rows=1)
    if len(record) != 1:
        raise MeasurementError(f"{record.path}: {len(record)} operating points, expected one")
    values = {name: float(record[name][0]) for name in VECTORS}

    # The bench writes every level and current as positive at any working point, so a value at
    # or below zero is a reversed probe or a dead cell, and no figure is printed for it.
    for name, value in values.items():
        if value <= 0:
            raise MeasurementError(f"{record.path}: {name} is {value:g}, expected a positive value")
    return {
        "vcm_mv": 1e3 * values["vcm_level"],
        "sinkp_ua": 1e6 * values["sinkp_current"],
        "sinkn_ua": 1e6 * values["sinkn_current"],
        "supply_ua": 1e6 * values["supply_current"],
    }


def run(arguments=()):
    return run_measurement("adavir.biascell", biascell, arguments)


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
