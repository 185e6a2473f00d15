import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from adavir import frequency, tian  # noqa: E402
from adavir.reader import read  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import DatasheetError, Run  # noqa: E402

RANGES = {"1": "wide", "0": "narrow"}
NOISE_CORNERS = ("typical", "slow_hot", "fast_hot")
SIZE = (6, 3.6)
DPI = 100


def folder(run, bench, name):
    path = run / "spec" / bench / name
    if not path.is_dir():
        raise SystemExit(f"plots: {path} is missing; run make datasheet first")
    return path


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# TRANSIMPEDANCE
def transimpedance(run, out):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for wide, label in RANGES.items():
        record = read(folder(run, "ac", f"typical_wide_{wide}") / "ac.txt", "frequency", {"zt": "complex"})
        bandwidth = frequency.bandwidth(record.scale, record["zt"], 3.01) / 1e6
        axis.semilogx(record.scale, frequency.decibels(record["zt"]),
                      label=f"{label}, -3 dB at {bandwidth:.1f} MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|vod / iin| (dB Ohm)")
    axis.set_title("Differential transimpedance, typical, extracted core, bench ac", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    finish(figure, out / "transimpedance.png")


# LOOP GAIN
def loop_gain(run, out):
    figure, axes = plt.subplots(2, 2, figsize=(9, 4.8), dpi=DPI, sharex=True)
    for column, (wide, label) in enumerate(RANGES.items()):
        path = folder(run, "stability", f"typical_wide_{wide}")
        magnitude, phase = axes[0][column], axes[1][column]
        for name, mode, loop in (("diff", "dm", "differential"), ("single", "single", "common mode")):
            sweep, values = tian.load(path, name, mode)
            margin = frequency.phase_margin(sweep, values)
            spot = 20 * np.log10(frequency.magnitude_at(sweep, values, 1e6))
            magnitude.semilogx(sweep, frequency.decibels(values),
                               label=f"{loop}, {spot:.1f} dB at 1 MHz, PM {margin:.0f} deg")
            phase.semilogx(sweep, np.degrees(np.unwrap(np.angle(values))), label=loop)
        magnitude.set_title(f"{label}, typical", fontsize=10)
        phase.set_xlabel("frequency (Hz)")
        for axis in (magnitude, phase):
            axis.grid(True, which="both", alpha=0.3)
        magnitude.legend(fontsize=8)
    axes[0][0].set_ylabel("|T| (dB)")
    axes[1][0].set_ylabel("phase of T (deg)")
    figure.suptitle("Loop gain by Tian's method, extracted core, bench stability", fontsize=10)
    finish(figure, out / "loop_gain.png")


# NOISE
def noise(run, out):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in NOISE_CORNERS:
        record = read(folder(run, "noise", f"{corner}_temp_85_wide_0") / "noise.txt", "frequency",
                      {"inoise_spectrum": "real"})
        spot = frequency.magnitude_at(record.scale, record["inoise_spectrum"], 1e6) * 1e12
        axis.semilogx(record.scale, record["inoise_spectrum"] * 1e12, label=f"{corner}, {spot:.1f} at 1 MHz")
    axis.axhline(14, color="grey", linestyle="--", linewidth=1, label="limit at 1 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/√Hz)")
    axis.set_title("Input-referred noise, narrow, 85 C, extracted core, bench noise", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, out / "noise.png")


# HD3 AGAINST AMPLITUDE
def sweep_points(sweep):
    """The (vod_vppd, hd3_dbc) points of each corner of a sweep run of bench hd3."""
    corners = {}
    for entry in sweep.values:
        if entry["row"] == "hd3_wide":
            figures = sweep.printed("hd3", entry["where"].replace("=", "_").replace(" ", "_"))
            corners.setdefault(entry["corner"], []).append((figures["vod_vppd"], entry["value"]))
    if not corners:
        raise SystemExit(f"plots: {sweep.folder} holds no hd3_wide value")
    return {corner: sorted(points) for corner, points in corners.items()}


def hd3_amplitude(sweep, out):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    try:
        run = Run(sweep)
    except DatasheetError as error:
        raise SystemExit(f"plots: {error}")
    for corner, points in sweep_points(run).items():
        amplitude, hd3 = zip(*points)
        axis.plot(amplitude, hd3, marker="o", label=corner)
    axis.axhline(-42, color="grey", linestyle="--", linewidth=1, label="limit at 0.5 Vppd")
    axis.axhline(-50, color="grey", linestyle=":", linewidth=1, label="stretch")
    axis.axvline(0.5, color="grey", linewidth=0.5)
    axis.set_xlabel("output amplitude (Vppd)")
    axis.set_ylabel("HD3 (dBc)")
    axis.set_title("HD3 of a 5 MHz tone, wide, extracted core, bench hd3", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, out / "hd3_amplitude.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/datasheet_run"))
    parser.add_argument("--hd3", type=Path, default=Path("build/datasheet_hd3"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    transimpedance(args.run, args.out)
    loop_gain(args.run, args.out)
    noise(args.run, args.out)
    hd3_amplitude(args.hd3, args.out)


if __name__ == "__main__":
    main()
