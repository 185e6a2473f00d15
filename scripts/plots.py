import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from adavir import frequency, records, tian  # noqa: E402
from adavir.reader import read  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import RANGES, DatasheetError, Run, bench_of, range_key, run_folder  # noqa: E402

NOISE_CORNERS = ("typical", "slow_hot", "fast_hot")
SIZE = (6, 3.6)
DPI = 100


def folder(run, bench, name):
    path = run / "spec" / bench / name
    if not path.is_dir():
        raise SystemExit(f"plots: {path} is missing; run make datasheet first")
    return path


def open_run(path):
    try:
        return Run(path)
    except DatasheetError as error:
        raise SystemExit(f"plots: {error}")


def range_point(run, bench, label, corner="typical"):
    """Folder of a bench's nominal run in one range at a corner, and its supply where it is not the corner's.

    The mid rows run at both supplies and not at the corner's own, so their curves take the lower one.
    """
    names = {row["name"] for row in run.rows if bench_of(row) == bench}
    points = [entry for entry in run.values
              if entry["row"] in names and entry["corner"] == corner and entry["sample"] is None
              and set(entry["settings"]) <= {"wide", "mid", "vdd"} and range_key(entry["settings"]) == label]
    if not points:
        raise SystemExit(f"plots: {run.folder} has no value of bench {bench} in the {label} range at {corner}")
    chosen = min(points, key=lambda entry: ("vdd" in entry["settings"], float(entry["settings"].get("vdd", 0))))
    supply = chosen["settings"].get("vdd")
    return folder(run.folder, bench, run_folder(chosen["where"])), f", {float(supply):g} V" if supply else ""


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# TRANSIMPEDANCE
def transimpedance(run, out):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for label in RANGES:
        path, supply = range_point(run, "ac", label)
        record = read(path / "ac.txt", "frequency", {"zt": "complex"})
        bandwidth = frequency.bandwidth(record.scale, record["zt"], 3.01) / 1e6
        axis.semilogx(record.scale, frequency.decibels(record["zt"]),
                      label=f"{label}{supply}, -3 dB at {bandwidth:.1f} MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|vod / iin| (dB Ohm)")
    axis.set_title("Differential transimpedance, typical, extracted core, bench ac", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    finish(figure, out / "transimpedance.png")


# LOOP GAIN
def loop_gain(run, out):
    figure, axes = plt.subplots(2, len(RANGES), figsize=(12, 4.8), dpi=DPI, sharex=True)
    for column, label in enumerate(RANGES):
        path, supply = range_point(run, "stability", label)
        magnitude, phase = axes[0][column], axes[1][column]
        for name, mode, loop in (("diff", "dm", "differential"), ("single", "single", "common mode")):
            sweep, values = tian.load(path, name, mode)
            margin = frequency.phase_margin(sweep, values)
            spot = 20 * np.log10(frequency.magnitude_at(sweep, values, 1e6))
            magnitude.semilogx(sweep, frequency.decibels(values),
                               label=f"{loop}, {spot:.1f} dB at 1 MHz, PM {margin:.0f} deg")
            phase.semilogx(sweep, np.degrees(np.unwrap(np.angle(values))), label=loop)
        magnitude.set_title(f"{label}, typical{supply}", fontsize=10)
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
    for corner, points in sweep_points(open_run(sweep)).items():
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


# MODE CHANGES
def mode_changes(run, out, corner):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), dpi=DPI, sharey=True)

    record = read(folder(run, "modeswitch", f"{corner}_wide_0") / "modeswitch.txt", "time",
                  {"vod": "real", "vcm": "real", "wide_pin": "real"})
    axes[0].plot(record.scale * 1e6, record["vcm"], label="common mode")
    axes[0].plot(record.scale * 1e6, record["vod"], label="differential", linewidth=0.8)
    axes[0].set_title("range change, narrow to wide", fontsize=10)

    record = read(folder(run, "overdrive", f"{corner}_wide_0") / "overdrive.txt", "time",
                  {"outp": "real", "outn": "real"})
    axes[1].plot(record.scale * 1e6, record["outp"], label="outp")
    axes[1].plot(record.scale * 1e6, record["outn"], label="outn")
    axes[1].set_title("1 us overdrive, four times full scale, narrow", fontsize=10)

    record = read(folder(run, "noref", f"{corner}_wide_0") / "noref.txt", "time",
                  {"outp": "real", "outn": "real"})
    axes[2].plot(record.scale * 1e6, (record["outp"] + record["outn"]) / 2, label="common mode")
    axes[2].plot(record.scale * 1e6, record["outp"] - record["outn"], label="differential", linewidth=0.8)
    axes[2].set_title("reference open, then restored, narrow", fontsize=10)

    axes[0].set_ylabel("output (V)")
    for axis in axes:
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"Mode changes at {corner}, extracted core, benches modeswitch, overdrive and noref",
                    fontsize=10)
    finish(figure, out / "mode_changes.png")


# RECORDS
def record_file(waveforms, name):
    path = waveforms / name
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run make records first")
    return path


def two_tone_spectrum(waveforms, out):
    # The window holds whole periods of both tones and both products, so no taper is needed.
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for offset, name, label, marker in ((-0.012, "transistors", "extracted transistors", "o"),
                                        (0.012, "model", "Verilog-A model", "s")):
        record = read(record_file(waveforms, f"twotone_{name}.txt"), "time", {"vod": "real"})
        time, vod = record.scale, record["vod"]
        points = int(round(records.WINDOW * records.RATE))
        grid = time[-1] - records.WINDOW + np.arange(points) / records.RATE
        spectrum = np.abs(np.fft.rfft(np.interp(grid, time, vod)))
        bins = np.fft.rfftfreq(points, 1 / records.RATE)
        shown = (bins > 4.05e6) & (bins < 5.95e6)
        level = np.maximum(20 * np.log10(np.maximum(spectrum[shown], 1e-30) / spectrum.max()), -120)
        line, = axis.plot(bins[shown] / 1e6 + offset, level, marker, markersize=3, linestyle="none",
                          label=label)
        axis.vlines(bins[shown] / 1e6 + offset, -120, level, linewidth=1.2, color=line.get_color())
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output (dB against a tone)")
    axis.set_title("Two tones at 4.9 and 5.1 MHz, 0.5 Vppd, wide, typical, make records", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, out / "two_tone.png")


def range_switching(waveforms, out):
    figure, axes = plt.subplots(2, len(records.EDGES), figsize=(3 * len(records.EDGES), 4.8), dpi=DPI,
                                sharex=True)
    for column, (start, end) in enumerate(records.EDGES):
        edge = f"{start} to {end}"
        for name, label in (("transistors", "extracted transistors"), ("model", "Verilog-A model")):
            record = read(record_file(waveforms, f"modeswitch_{name}_{start}_{end}.txt"), "time",
                          {"vod": "real", "vcm": "real"})
            axes[0][column].plot(record.scale * 1e6, record["vod"], label=label, linewidth=0.8)
            axes[1][column].plot(record.scale * 1e6, record["vcm"] * 1e3, label=label, linewidth=0.8)
        axes[0][column].set_title(f"{edge}, 2 MHz tone", fontsize=10)
        axes[1][column].set_xlabel("time (us)")
    axes[0][0].set_ylabel("differential (V)")
    axes[1][0].set_ylabel("common mode (mV)")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Range change under a tone, typical, make records", fontsize=10)
    finish(figure, out / "range_switching.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/datasheet_run"))
    parser.add_argument("--hd3", type=Path, default=Path("build/datasheet_hd3"))
    parser.add_argument("--modes-run", type=Path, default=None,
                        help="run of the mode-change benches, if not in --run")
    parser.add_argument("--modes-corner", default="slow_hot")
    parser.add_argument("--records", type=Path, default=Path("build/records/waveforms"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    run = open_run(args.run)
    transimpedance(run, args.out)
    loop_gain(run, args.out)
    noise(args.run, args.out)
    hd3_amplitude(args.hd3, args.out)
    mode_changes(args.modes_run or args.run, args.out, args.modes_corner)
    two_tone_spectrum(args.records, args.out)
    range_switching(args.records, args.out)


if __name__ == "__main__":
    main()
