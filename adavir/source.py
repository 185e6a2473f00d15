import math
import sys
from pathlib import Path

from adavir import MeasurementError, frequency, run_measurement, tian
from adavir.reader import read

SPOT_FREQUENCY = 1e6           # Hz
NOMINAL_OHM = 250              # mixer resistance a side that the other runs are compared with
OTHER_OHMS = (200, 300)


def transimpedance(folder, ohm):
    record = read(Path(folder) / f"zt_{ohm}.txt", "frequency", {"zt": "complex"})
    return frequency.magnitude_at(record.scale, record["zt"], SPOT_FREQUENCY)


def change_pct(value, reference):
    if reference <= 0:
        raise MeasurementError(f"|Zt| at {NOMINAL_OHM} Ohm is {reference:g}, not positive")
    return 100 * (value / reference - 1)


def worst_change(changes):
    """The signed change with the larger magnitude."""
    return max(changes, key=abs)


def source(folder):
    nominal = transimpedance(folder, NOMINAL_OHM)
    changes = {ohm: change_pct(transimpedance(folder, ohm), nominal) for ohm in OTHER_OHMS}
    sweep, gain = tian.load(folder, "diff", "dm")
    figures = {f"zt_{ohm}_pct": change for ohm, change in changes.items()}
    figures["zt_worst_pct"] = worst_change(changes.values())
    figures["zt_kohm"] = nominal / 1e3
    figures["loop_gain_db"] = 20 * math.log10(frequency.magnitude_at(sweep, gain, SPOT_FREQUENCY))
    return figures


def run(arguments=()):
    return run_measurement("adavir.source", source, arguments)


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
