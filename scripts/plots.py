import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from adavir import frequency, tian  # noqa: E402
from adavir.reader import read  # noqa: E402

RUNS = Path("build/signoff")
OUT = Path("doc/plots")
RANGES = {"1": "wide", "0": "narrow"}


def run_folder(bench, wide):
    folder = RUNS / "typical.adavir" / "spec" / bench / f"typical_wide_{wide}"
    if not folder.is_dir():
        raise SystemExit(f"plots: {folder} is missing; run make first")
    return folder


# TRANSIMPEDANCE
figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
for wide, label in RANGES.items():
    record = read(run_folder("ac", wide) / "ac.txt", "frequency", {"zt": "complex"})
    bandwidth = frequency.bandwidth(record.scale, record["zt"], 3.01) / 1e6
    axis.semilogx(record.scale, frequency.decibels(record["zt"]), label=f"{label}, -3 dB at {bandwidth:.1f} MHz")
axis.set_xlabel("frequency (Hz)")
axis.set_ylabel("|vod / iin| (dB Ohm)")
axis.set_title("Differential transimpedance, typical, extracted core, bench ac", fontsize=10)
axis.grid(True, which="both", alpha=0.3)
axis.legend()
figure.tight_layout()
figure.savefig(OUT / "transimpedance.png")

# LOOP GAIN
figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.8), dpi=100, sharex=True)
sweep, differential = tian.load(run_folder("stability", "1"), "diff", "dm")
common_sweep, common = tian.load(run_folder("stability", "1"), "single", "single")
for values, scale, label in ((differential, sweep, "differential"), (common, common_sweep, "common mode")):
    magnitude.semilogx(scale, frequency.decibels(values), label=label)
    phase.semilogx(scale, np.degrees(np.unwrap(np.angle(values))), label=label)
magnitude.set_ylabel("|T| (dB)")
magnitude.set_title("Loop gain (Tian), wide, typical, extracted core, bench stability", fontsize=10)
phase.set_ylabel("phase of T (deg)")
phase.set_xlabel("frequency (Hz)")
for axis in (magnitude, phase):
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
figure.tight_layout()
figure.savefig(OUT / "loop_gain.png")
