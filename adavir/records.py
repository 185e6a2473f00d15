import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from adavir import CORNERS, RANGES, MeasurementError, modelbench, modes, post, range_name, spice
from adavir.reader import read

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/adavir.toml"
OUTPUT = ROOT / "build" / "records"
SIGNOFF_TIMEOUT = 1800          # s, one signoff command
WIDE_POINT = {"wide": 1.0, "mid": 0.0}
POINT_NAME = re.compile(r"_([a-z][a-z0-9_]*?)_(-?[0-9][0-9.e+-]*)(?=_[a-z]|$)")

# TWO-TONE TEST
TONES = (4.9e6, 5.1e6)          # Hz
TONE_PEAK = 0.125               # V, differential, half the 0.25 V peak of bench hd3
SETTLE = 2e-6                   # s, before the measured window
WINDOW = 10e-6                  # s, whole periods of both tones and both products
RATE = 1e9                      # Hz, resampling of the window
LOAD = 40e3                     # Ohm, differential load of the fixture (20 kOhm a side)
FLOOR_DB = -140                 # dBc, products below this are resampling noise

# RANGE SWITCHING
SWITCH_DECK = ROOT / "benches" / "modeswitch.sp"
SWITCH_MODEL = "behavioural"    # .param of bench modeswitch, 1 places the model
SWITCH_FIGURES = ("gain_step_db", "cm_excursion_mv", "cm_settle_us")
EDGES = tuple((start, end) for start in RANGES for end in RANGES if start != end)
WORKERS = 2                     # ngspice runs at once

# MEASUREMENTS
def bins(frequencies, window):
    """DFT bin of each frequency over window, which must hold a whole number of its periods."""
    indices = []
    for frequency in frequencies:
        cycles = frequency * window
        if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"{window:g} s does not hold whole periods of {frequency:g} Hz")
        indices.append(int(round(cycles)))
    return indices


def spectrum_at(time, signal, frequencies, window=WINDOW, rate=RATE):
    """Complex peak amplitude at each frequency over the last window of the record."""
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise MeasurementError(f"record spans {stop - time[0]:g} s, shorter than the {window:g} s window")
    indices = bins(frequencies, window)
    points = int(round(window * rate))
    if max(indices) >= points // 2:
        raise MeasurementError(f"{rate:g} Hz resampling is too slow for {max(frequencies):g} Hz")
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    grid = start + np.arange(points) / rate
    uniform = CubicSpline(time[first:], signal[first:])(grid)
    spectrum = np.fft.rfft(uniform) * 2 / points
    return [complex(spectrum[index]) for index in indices]


def two_tone(time, signal, low=TONES[0], high=TONES[1], load=LOAD, window=WINDOW):
    """IM3 of each product against its neighbouring tone and the output intercept.

    The tone and product levels are the rms differential output. OIP3 takes the larger
    product, so it is the lower of the two intercepts.
    """
    if not 0 < low < high:
        raise MeasurementError(f"tones {low:g} and {high:g} Hz are not in order")
    lower, upper = 2 * low - high, 2 * high - low
    amplitudes = [abs(value) for value in spectrum_at(time, signal, (low, high, lower, upper), window)]
    tone_low, tone_high, product_low, product_high = amplitudes
    if min(tone_low, tone_high) == 0:
        raise MeasurementError("a tone is missing from the record")
    floor = 10 ** (FLOOR_DB / 20) * min(tone_low, tone_high)
    if min(product_low, product_high) < floor:
        raise MeasurementError(f"a third-order product is below the {FLOOR_DB} dBc floor")
    im3_low = 20 * math.log10(product_low / tone_low)
    im3_high = 20 * math.log10(product_high / tone_high)
    tone_dbv = 20 * math.log10(math.sqrt(tone_low * tone_high) / math.sqrt(2))
    oip3_dbv = tone_dbv - max(im3_low, im3_high) / 2
    return {
        "im3_low_dbc": im3_low,
        "im3_high_dbc": im3_high,
        "tone_vpk": math.sqrt(tone_low * tone_high),
        "oip3_dbv": oip3_dbv,
        "oip3_dbm": oip3_dbv + 10 * math.log10(1e3 / load),
    }


def two_tone_file(path):
    record = read(path, "time", {"vod": "real"})
    return two_tone(record.scale, record["vod"])


def switch_figures(folder):
    """Gain step, CM excursion and CM settling of one range edge, by bench modeswitch's own post."""
    figures = modes.modeswitch(Path(folder))
    return {name: figures[name] for name in SWITCH_FIGURES}


def hd3_figure(folder):
    """HD3 of a wide-range hd3.txt in folder, by bench hd3's own post."""
    # post.hd3 takes its tone from the range that signoff names in the environment
    os.environ.update({"SIGNOFF_WIDE": "1", "SIGNOFF_MID": "0"})
    return post.hd3(Path(folder))["hd3_dbc"]


# RUNS
def signoff(benches, corners, out, log, schematic=False):
    """signoff sim of benches at corners, nominal only, at the wide range's pin levels."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(WORKERS), "--out", str(Path(out).relative_to(ROOT))]
    for name, value in WIDE_POINT.items():
        command += ["--at", f"{name}={value:g}"]
    if schematic:
        command.append("--schematic")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=SIGNOFF_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"{' '.join(command)} did not finish ({error})") from None
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    # A missed row is reported, not raised, so the run is judged by its waveform files.
    failed = [line for line in result.stdout.splitlines() if "exited with" in line]
    if failed:
        raise MeasurementError(failed[0])
    return " ".join(command)


def point_folder(out, bench, corner, levels=None):
    """The run folder of bench at corner whose point sets exactly these parameter levels.

    signoff names a folder by its corner and then _name_value for each parameter that the
    point sets, so the name is split into those pairs and compared as numbers.
    """
    levels = WIDE_POINT if levels is None else levels
    base = Path(out) / "spec" / bench
    found = []
    for folder in sorted(base.glob(f"{corner}*")):
        rest = folder.name[len(corner):]
        pairs = POINT_NAME.findall(rest)
        if "".join(f"_{name}_{value}" for name, value in pairs) != rest:
            continue
        if {name: float(value) for name, value in pairs} == levels:
            found.append(folder)
    if len(found) != 1:
        wanted = ", ".join(f"{name}={value:g}" for name, value in levels.items())
        raise MeasurementError(f"{len(found)} run folders of {bench} at {corner} with {wanted} "
                               f"in {base}, expected one")
    return found[0]


def ngspice(deck_text, folder, name, osdi=()):
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder, osdi)
    deck = folder / name
    deck.write_text(deck_text)
    return spice.run(deck, timeout=spice.TIMEOUT * 4)


def two_tone_deck(model_folder, on_model):
    if on_model:
        includes = f".include {model_folder / 'adavir_tia_parameters.spice'}"
        dut, subcircuit = "ndut", modelbench.MODEL_NAME
        load = f"pre_osdi {modelbench.osdi_file()}"
    else:
        includes = "\n".join([f".include {model_folder / 'cells.spice'}",
                              f".include {ROOT / 'spice' / 'tia_core.spice'}",
                              f".include {ROOT / 'spice' / 'adavir_tia.spice'}"])
        dut, subcircuit, load = "xdut", "adavir_tia", ""
    tokens = {"HEADER": model_folder / "header.spice", "INCLUDES": includes, "ROOT": ROOT,
              "WIDE": 1, "MID": 0, "DUT": dut, "SUBCIRCUIT": subcircuit, "LOAD": load,
              "LOW": f"{TONES[0]:g}", "HIGH": f"{TONES[1]:g}", "PEAK": TONE_PEAK,
              "STOP": f"{SETTLE + WINDOW:g}"}
    text = (modelbench.DECKS / "twotone.sp").read_text()
    for name, value in tokens.items():
        text = text.replace(f"@{name}@", str(value))
    left = modelbench.TOKEN.findall(text)
    if left:
        raise MeasurementError(f"twotone.sp: {', '.join(sorted(set(left)))} not filled in")
    return text


def edge_pins(start, end):
    """Pin levels of bench modeswitch for a change from range start to range end.

    Exactly one pin moves. The wide range ignores mid, so it takes the mid level of the
    range at the other end of the edge.
    """
    levels = {label: list(modelbench.PINS[label]) for label in (start, end)}
    for this, other in ((start, end), (end, start)):
        if this == "wide":
            levels[this][1] = levels[other][1]
    (wide, mid), (wide_to, mid_to) = levels[start], levels[end]
    if range_name(str(wide), str(mid)) != start or range_name(str(wide_to), str(mid_to)) != end:
        raise MeasurementError(f"pins {wide}, {mid} to {wide_to}, {mid_to} do not change {start} to {end}")
    return {"wide": wide, "mid": mid, "wide_to": wide_to, "mid_to": mid_to}


def switch_deck(model_folder, pins, on_model):
    """Bench modeswitch at the corner of model_folder's run, with its pins and DUT set."""
    text = SWITCH_DECK.read_text()
    default = re.compile(rf"^\.param\s+{SWITCH_MODEL}\s*=\s*0\s*$", re.MULTILINE)
    choice = re.compile(rf"^\.if\s*\(\s*{SWITCH_MODEL}\b", re.MULTILINE)
    if not default.search(text) or not choice.search(text):
        raise MeasurementError(f"{SWITCH_DECK.name} has no .param {SWITCH_MODEL}=0 "
                               f"with an .if on it that places the model")
    # ngspice expands the subcircuits of both branches before .if drops one, so both runs
    # include the cells and the model card. The start levels come before the deck, where its
    # defaults read them, and every pin level after it, where the last definition holds.
    levels = " ".join(f"{name}={value}" for name, value in pins.items())
    lines = ["* Adavir modeswitch, " + ("Verilog-A model" if on_model else "transistors"),
             f".include {model_folder / 'header.spice'}",
             f".param wide={pins['wide']} mid={pins['mid']}",
             f".include {model_folder / 'cells.spice'}",
             f".include {model_folder / 'adavir_tia_parameters.spice'}",
             f".include {SWITCH_DECK}",
             f".param {levels}",
             f".param {SWITCH_MODEL}={int(on_model)}",
             ".end"]
    return "\n".join(lines) + "\n"


def bandwidth_error(model_folder):
    compare = model_folder / "compare"
    transistors = modelbench.transimpedance_bandwidth(compare / "tia.txt")
    behavioural = modelbench.transimpedance_bandwidth(compare / "model.txt")
    return modelbench.model.bandwidth_error(behavioural, transistors)


# REPORT
def number(value, digits=1):
    if isinstance(value, MeasurementError):
        return "not settled"
    return f"{value:.{digits}f}"


def edge_name(edge):
    return f"{edge[0]} to {edge[1]}"


def report(corner, runs, hd3, two_tones, switches, seconds, schematic=False):
    source = ("the schematics" if schematic else "the extractions") + " of `ota_core`, `bias` and `fbbank`"
    lines = [f"# Records at {corner}", ""]
    lines += ["These records put the Verilog-A model beside the transistors where no row of the "
              "specification does: its distortion at every corner, a two-tone test at the wide "
              "range, and range changes between every pair of ranges under a tone. The model's "
              "parameters are fitted by bench `model` at each corner from block runs, so the model "
              "figures follow the transistors' corners without any hand tuning.", "",
              f"Every transistor figure is from {source}. This file "
              "is generated by `python3 -m adavir.records` (`make records`, "
              f"`CORNER={corner}`), which writes its runs and waveforms to `{OUTPUT.relative_to(ROOT)}/`.", ""]

    lines += ["## Third harmonic, single tone", "",
              "5 MHz at 0.5 Vppd differential output, wide range.", "",
              "| Corner | Model (dBc) | Transistors (dBc) | Model less transistors (dB) | Model bw_error_pct |",
              "|---|---|---|---|---|"]
    for name in CORNERS:
        model_hd3, transistor_hd3, error = hd3[name]
        lines.append(f"| {name} | {model_hd3:.1f} | {transistor_hd3:.1f} | "
                     f"{model_hd3 - transistor_hd3:+.1f} | {error:.2f} |")
    lines += ["", f"Model: `{runs['model']}`, figure `hd3_model_dbc`. "
              f"Transistors: `{runs['hd3']}`.", ""]

    lines += ["## Two tones", "",
              f"{TONES[0] / 1e6:g} MHz and {TONES[1] / 1e6:g} MHz, each at {TONE_PEAK:g} V peak differential "
              f"output (0.5 Vppd together), wide range, at {corner}. IM3 is each product against its "
              f"neighbouring tone. OIP3 is the rms differential output in dBV, and in dBm into the "
              f"fixture's {LOAD / 1e3:g} kOhm differential load, from the larger product.", "",
              "| DUT | Tone (V peak) | IM3 at 2f1-f2 (dBc) | IM3 at 2f2-f1 (dBc) | OIP3 (dBV) | OIP3 (dBm) |",
              "|---|---|---|---|---|---|"]
    for label, figures in two_tones.items():
        lines.append(f"| {label} | {figures['tone_vpk']:.4f} | {figures['im3_low_dbc']:.1f} | "
                     f"{figures['im3_high_dbc']:.1f} | {figures['oip3_dbv']:.1f} | {figures['oip3_dbm']:.1f} |")
    lines += ["", f"Deck `benches/model/twotone.sp` with the parameters and header of `{runs['model']}` "
              f"at {corner}; the transistor run includes that run's netlist.", ""]

    lines += ["## Range switching", "",
              f"Bench `modeswitch` at {corner}: a 2 MHz tone, one range pin changed once at a tone peak. "
              "Between the wide and the mid range the wide pin moves with mid held high, and every other "
              "edge moves the one pin that differs. The CM excursion is the largest distance of the output "
              "common mode from its value after the edge, and the settling time runs from the edge until "
              "it stays within 10 mV of that value.", "",
              "| Edge | DUT | Gain step (dB) | CM excursion (mV) | CM settling (us) |",
              "|---|---|---|---|---|"]
    for (label, edge), figures in switches.items():
        lines.append(f"| {edge_name(edge)} | {label} | {figures['gain_step_db']:+.2f} | "
                     f"{number(figures['cm_excursion_mv'])} | {number(figures['cm_settle_us'], 3)} |")
    lines += ["", "Both DUTs run the deck of bench `modeswitch` with the header and netlist of "
              f"`{runs['model']}` at {corner}, the model with its parameters from that run.", ""]
    lines += [f"The whole set took {seconds / 60:.1f} min.", ""]
    return "\n".join(lines)


def keep(source, destination):
    destination.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, destination)


def switch_run(model_folder, edge, on_model):
    label = "model" if on_model else "transistors"
    folder = ngspice(switch_deck(model_folder, edge_pins(*edge), on_model),
                     OUTPUT / "runs" / f"modeswitch_{label}_{edge[0]}_{edge[1]}", "modeswitch.sp",
                     [modelbench.osdi_file()])
    return switch_figures(folder), folder / "modeswitch.txt"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m adavir.records")
    parser.add_argument("--corner", default="typical", choices=CORNERS)
    parser.add_argument("--doc", help="also write the report here")
    parser.add_argument("--no-transistor-two-tone", action="store_true")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic of a drawn block, as signoff sim --schematic does")
    options = parser.parse_args(arguments)
    corner = options.corner
    began = time.monotonic()

    if OUTPUT.exists():
        shutil.rmtree(OUTPUT)
    logs, waves = OUTPUT / "logs", OUTPUT / "waveforms"
    logs.mkdir(parents=True)

    # SIGNOFF RUNS
    runs = {}
    for bench in ("model", "hd3"):
        runs[bench] = signoff([bench], CORNERS, OUTPUT / "runs" / bench, logs / f"{bench}.log",
                              options.schematic)

    hd3 = {}
    for name in CORNERS:
        model_folder = point_folder(OUTPUT / "runs" / "model", "model", name)
        transistor_folder = point_folder(OUTPUT / "runs" / "hd3", "hd3", name)
        hd3[name] = (hd3_figure(model_folder / "compare"), hd3_figure(transistor_folder),
                     bandwidth_error(model_folder))
    model_folder = point_folder(OUTPUT / "runs" / "model", "model", corner)

    # TWO TONES
    two_tones = {}
    duts = [("model", True)] + ([] if options.no_transistor_two_tone else [("transistors", False)])
    for label, on_model in duts:
        folder = ngspice(two_tone_deck(model_folder, on_model), OUTPUT / "runs" / f"twotone_{label}",
                         "twotone.sp")
        two_tones[label] = two_tone_file(folder / "twotone.txt")
        keep(folder / "twotone.txt", waves / f"twotone_{label}.txt")

    # RANGE SWITCHING
    jobs = [(edge, on_model) for edge in EDGES for on_model in (False, True)]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: switch_run(model_folder, *job), jobs))
    switches = {}
    for (edge, on_model), (figures, record) in zip(jobs, results):
        label = "model" if on_model else "transistors"
        switches[(label, edge)] = figures
        keep(record, waves / f"modeswitch_{label}_{edge[0]}_{edge[1]}.txt")

    text = report(corner, runs, hd3, two_tones, switches, time.monotonic() - began, options.schematic)
    (OUTPUT / "records.md").write_text(text)
    if options.doc:
        Path(options.doc).write_text(text)
    print(text)


def run(arguments):
    try:
        main(arguments)
    except MeasurementError as error:
        print(f"adavir.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
