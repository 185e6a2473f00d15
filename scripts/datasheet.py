import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from adavir import CORNERS  # noqa: E402
RANGES = {"1": "wide", "0": "narrow"}
COLUMNS = ("row", "where", "value", "unit", "netlist")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ASSIGNED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
LOGS = ("run.log", "post.log", "command.log")
BEGIN = re.compile(r"<!-- BEGIN GENERATED (\w+) by scripts/datasheet\.py -->")
END = "<!-- END GENERATED {} -->"

AREA = "ota_core.area_um2"

# Benches with a section of their own, and the printed figures that no row judges
MODE_BENCHES = ("modeswitch", "overdrive", "noref")
OWN_SECTIONS = ("model",) + MODE_BENCHES
SWITCH_NAMES = {"1": "wide to narrow", "0": "narrow to wide"}
MODEL_NETLISTS = {"model.bw_error_pct": "model against transistors"}
MODE_RECORDS = (
    ("modeswitch", "gain_step_db", "tone gain after the edge against before (dB)"),
    ("modeswitch", "cm_excursion_mv", "largest common-mode excursion after the edge (mV)"),
    ("overdrive", "swing_mv", "peak differential swing during the pulse (mV)"),
    ("noref", "open_level_mv", "output common mode while open (mV)"),
)


class DatasheetError(Exception):
    pass


# RUN FOLDERS
class Run:
    """One `signoff sim ... --out FOLDER`: its command, configuration rows and values."""

    def __init__(self, folder):
        self.folder = Path(folder)
        command_file = self.folder / "command.txt"
        if not command_file.is_file():
            raise DatasheetError(f"{command_file} is missing; the run was not made by make datasheet")
        self.command = command_file.read_text().strip()
        configs = [token for token in self.command.split() if token.endswith(".toml")]
        if len(configs) != 1:
            raise DatasheetError(f"{command_file} names no single configuration")
        self.config = Path(configs[0])
        self.rows = spec_rows(self.config)
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.netlist = describe_netlist(self.config)

    def printed(self, bench, where):
        """Every 'name = number' that a run's deck, post script or command bench printed."""
        path = self.folder / "spec" / bench / where
        figures = {}
        for log in LOGS:
            if (path / log).is_file():
                for line in (path / log).read_text().splitlines():
                    match = PRINTED.match(line)
                    if match:
                        figures[match.group(1)] = float(match.group(2))
        if not figures:
            raise DatasheetError(f"{path} holds no printed figure")
        return figures

    def record(self, bench, where, name):
        """One printed figure, or None when the bench left no folder, log or line for it."""
        path = self.folder / "spec" / bench / where
        found = None
        for log in LOGS:
            if not (path / log).is_file():
                continue
            for line in (path / log).read_text().splitlines():
                match = ASSIGNED.match(line)
                if not match or match.group(1) != name:
                    continue
                try:
                    found = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path / log}: {name} is '{match.group(2)}', "
                                         "not a number") from None
                if not math.isfinite(found):
                    raise DatasheetError(f"{path / log}: {name} is not finite")
        return found


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error


def spec_rows(config):
    data = load_toml(config)
    rows = []
    if "include" in data:
        rows += load_toml(data["include"]).get("spec", [])
    rows += data.get("spec", [])
    if not rows:
        raise DatasheetError(f"{config} has no [[spec]] row")
    return rows


def describe_netlist(config):
    data = load_toml(config)
    cells = data.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("extracted")]
    schematic = [name for name in cells if name not in drawn]
    parts = []
    if drawn:
        parts.append(" and ".join(f"`{name}`" for name in drawn) + " from the C-only extraction")
    if schematic:
        parts.append(" and ".join(f"`{name}`" for name in schematic) + " from the schematic")
    return ", ".join(parts)


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise DatasheetError(f"{path}: header is {reader.fieldnames}, expected {list(COLUMNS)}")
            records = list(reader)
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    values = []
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: value '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value is not finite")
        corner, settings, sample = parse_where(record["where"], f"{path}:{number}")
        values.append({"row": record["row"], "where": record["where"], "corner": corner, "settings": settings,
                       "sample": sample, "value": value, "unit": record["unit"]})
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def parse_where(where, origin):
    tokens = (where or "").split()
    if not tokens or tokens[0] not in CORNERS:
        raise DatasheetError(f"{origin}: '{where}' does not start with a corner")
    settings, sample = {}, None
    index = 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            sample = int(tokens[index + 1])
            index += 2
            continue
        name, equals, setting = token.partition("=")
        if not equals or not name or not setting:
            raise DatasheetError(f"{origin}: cannot read '{token}' in '{where}'")
        settings[name] = setting
        index += 1
    return tokens[0], settings, sample


# LIMITS AND MARGINS
def margin(row, value):
    """Distance from value to the row's limit, negative when the row is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise DatasheetError(f"row {row['name']} has neither min nor max")
    return min(distances)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within ±{high:g}"
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def number(value):
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return "below 0.001"
    text = f"{value:#.3g}"
    if "e" in text:
        text = f"{value:.0f}"
    return text.rstrip(".")


def range_key(settings):
    wide = settings.get("wide")
    if wide is None:
        return ""
    key = str(int(float(wide)))
    if key not in RANGES:
        raise DatasheetError(f"wide={wide} is neither 1 nor 0")
    return key


def range_label(settings, names=None):
    key = range_key(settings)
    names = names or RANGES
    words = [names[key]] if names.get(key) else []
    for name, setting in settings.items():
        if name == "temp":
            words.append(f"{setting} C")
        elif name != "wide":
            words.append(f"{name}={setting}")
    return ", ".join(words)


def worst(row, values):
    """The value nearest its limit, or furthest past it."""
    return min(values, key=lambda value: margin(row, value))


def row_lines(row, values, names=None):
    """Table lines of one row: one a range, each corner's worst value and the row's margin."""
    ranges = {}
    for entry in values:
        if entry["row"] == row["name"]:
            label = range_label(entry["settings"], names)
            ranges.setdefault((range_key(entry["settings"]) != "0", label), {}) \
                .setdefault(entry["corner"], []).append(entry["value"])
    notes = [row["unit"]] if row.get("unit") else []
    if row.get("samples"):
        notes.append(f"worst of {row['samples']} samples")
    name = row["name"] + (f" ({', '.join(notes)})" if notes else "")
    expected = row.get("corners", CORNERS)
    lines = []
    for (_, label), corners in sorted(ranges.items(), key=lambda item: not item[0][0]):
        cells = []
        for corner in CORNERS:
            if corner in corners:
                cells.append(number(worst(row, corners[corner])))
            else:
                cells.append("**no figure**" if corner in expected else "")
        least = min(margin(row, worst(row, found)) for found in corners.values())
        verdict = margin_text(least)
        if any(corner not in corners for corner in expected):
            verdict = "**incomplete**"
        lines.append(f"| {name} | {label} | " + " | ".join(cells) + f" | {limit_text(row)} | {verdict} |")
    return lines


def margin_text(value):
    text = number(abs(value)) if value != 0 else "0"
    return f"**{'-' + text} (missed)**" if value < 0 else text


HEADER = ("| Row | Range | " + " | ".join(CORNERS) + " | Limit | Margin |\n"
          "|---|---|" + "---|" * len(CORNERS) + "---|---|")


def bench_of(row):
    return row.get("figure", "").partition(".")[0]


def select(run, stretch=False, benches=None):
    """The run's rows of the given benches, or of every bench without a section of its own."""
    chosen = []
    for row in run.rows:
        if bool(row.get("stretch")) != stretch:
            continue
        if benches is None and bench_of(row) in OWN_SECTIONS:
            continue
        if benches is not None and bench_of(row) not in benches:
            continue
        chosen.append(row)
    return chosen


def corner_table(run, rows):
    lines = [HEADER]
    for row in rows:
        lines += row_lines(row, run.values)
    if len(lines) == 1:
        raise DatasheetError(f"{run.folder}: no row of {run.config} has a value")
    return "\n".join(lines) + missing_note(run, rows)


# SECTIONS
def source(run):
    return f"From `{run.command}`, {run.netlist}."


def section_corners(runs):
    run = runs["run"]
    return source(run) + "\n\n" + corner_table(run, select(run))


def section_stretch(runs):
    run = runs["run"]
    return source(run) + "\n\n" + corner_table(run, select(run, stretch=True))


def record_cells(run, bench, where, name):
    cells = []
    for corner in CORNERS:
        value = run.record(bench, corner + where, name)
        cells.append("**no figure**" if value is None else number(value))
    return cells


def missing_note(run, rows):
    missing = [row["name"] for row in rows if not any(entry["row"] == row["name"] for entry in run.values)]
    if not missing:
        return ""
    return "\n\nNo value in this run: " + ", ".join(f"`{name}`" for name in missing) + "."


def section_model(runs):
    run = runs["model"]
    rows = select(run, benches=("model",))
    if not rows:
        raise DatasheetError(f"{run.config} has no row of bench model")
    lines = ["| Figure | Netlist | " + " | ".join(CORNERS) + " | Limit | Margin |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|",
             "| wide bandwidth (MHz) | transistors | "
             + " | ".join(record_cells(run, "model", "", "bw_transistors_mhz")) + " |  |  |"]
    for row in rows:
        netlist = MODEL_NETLISTS.get(row["figure"], "Verilog-A model")
        lines += row_lines(row, run.values, {"": netlist})
    return source(run) + "\n\n" + "\n".join(lines) + missing_note(run, rows)


def section_modes(runs):
    run = runs["modes"]
    rows = select(run, benches=MODE_BENCHES)
    if not rows:
        raise DatasheetError(f"{run.config} has no row of benches {', '.join(MODE_BENCHES)}")
    lines = [HEADER]
    for row in rows:
        lines += row_lines(row, run.values, SWITCH_NAMES if bench_of(row) == "modeswitch" else None)

    records = ["| Record | Bench | Range | " + " | ".join(CORNERS) + " |",
               "|---|---|---|" + "---|" * len(CORNERS)]
    for bench, name, text in MODE_RECORDS:
        names = SWITCH_NAMES if bench == "modeswitch" else RANGES
        for key in RANGES:
            records.append(f"| {text} | {bench} | {names[key]} | "
                           + " | ".join(record_cells(run, bench, f"_wide_{key}", name)) + " |")
    return (source(run) + "\n\n" + "\n".join(lines) + missing_note(run, rows) + "\n\n"
            + "\n".join(records))


def section_power(runs):
    run = runs["run"]
    row = next((row for row in run.rows if row["name"] == "power"), None)
    if row is None:
        raise DatasheetError(f"{run.config} has no power row")
    lines = [source(run), "", "| Range | Power (mW) | Limit (mW) | Margin (mW) |", "|---|---|---|---|"]
    entries = [entry for entry in run.values if entry["row"] == "power" and entry["corner"] == "typical"]
    if not entries:
        raise DatasheetError(f"{run.folder}: no power value at typical")
    for key in RANGES:
        for entry in entries:
            if range_key(entry["settings"]) == key:
                lines.append(f"| {RANGES[key]} | {number(entry['value'])} | {limit_text(row)} | "
                             f"{margin_text(margin(row, entry['value']))} |")
    return "\n".join(lines)


def section_headroom(runs):
    run = runs["headroom"]
    lines = [source(run), "", "| Output common mode (mV) | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for key, label in RANGES.items():
        cells = []
        for corner in CORNERS:
            figures = run.printed("op", f"{corner}_wide_{key}")
            if "output_cm_mv" not in figures:
                raise DatasheetError(f"{run.folder}: bench op printed no output_cm_mv at {corner}")
            cells.append(number(figures["output_cm_mv"]))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n\n" + corner_table(run, select(run))


def section_hd3(runs):
    run, sweep = runs["run"], runs["hd3"]
    row = next((row for row in run.rows if row["name"] == "hd3_wide"), None)
    if row is None:
        raise DatasheetError(f"{run.config} has no hd3_wide row")
    judged = [entry for entry in run.values if entry["row"] == "hd3_wide"]
    if not judged:
        raise DatasheetError(f"{run.folder}: no hd3_wide value")
    worst_corner = min(judged, key=lambda entry: margin(row, entry["value"]))["corner"]

    table = {}
    for entry in sweep.values:
        if entry["row"] != "hd3_wide":
            continue
        if "output_peak" not in entry["settings"]:
            raise DatasheetError(f"{sweep.folder}: run {entry['where']} has no output_peak")
        figures = sweep.printed("hd3", entry["where"].replace("=", "_").replace(" ", "_"))
        if "vod_vppd" not in figures:
            raise DatasheetError(f"{sweep.folder}: run {entry['where']} printed no vod_vppd")
        peak = float(entry["settings"]["output_peak"])
        table.setdefault(peak, {})[entry["corner"]] = (figures["vod_vppd"], entry["value"])
    corners = [corner for corner in CORNERS if any(corner in found for found in table.values())]
    if worst_corner not in corners or "typical" not in corners:
        raise DatasheetError(f"{sweep.folder} lacks typical or {worst_corner}, the worst hd3_wide corner")

    lines = [f"From `{sweep.command}`, {sweep.netlist}. The worst `hd3_wide` corner of the run above "
             f"is {worst_corner}.", "",
             "| Output set (Vppd) | " + " | ".join(f"{corner} (dBc)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for peak in sorted(table):
        cells = [number(table[peak][corner][1]) if corner in table[peak] else "" for corner in corners]
        lines.append(f"| {2 * peak:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def section_area(report):
    if report is None:
        return "No report of `signoff run signoff/ota_core.toml` was given to this build."
    try:
        data = json.loads(report.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{report}: {error}") from error
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict) or AREA not in figures:
        raise DatasheetError(f"{report} has no figure {AREA}")
    area = figures[AREA]
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise DatasheetError(f"{report}: {AREA} is {area!r}, not an area")
    return (f"From the LVS check of `signoff run signoff/ota_core.toml` (`{report}`), drawn layout.\n\n"
            "| Block | Area (µm²) |\n|---|---|\n"
            f"| ota_core | {area:.0f} |")


def section_pending(pending):
    try:
        text = Path(pending).read_text()
    except OSError as error:
        raise DatasheetError(f"{pending}: {error}") from error
    lines = ["| Item | Reason |", "|---|---|"]
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        lines.append(f"| `{key}` | {reason.strip()} |")
    if len(lines) == 2:
        return "No item is open."
    return "\n".join(lines)


# WRITING
def fill(text, sections, origin):
    output, position = [], 0
    for match in BEGIN.finditer(text):
        name = match.group(1)
        end = text.find(END.format(name), match.end())
        if end < 0:
            raise DatasheetError(f"{origin}: section {name} has no end marker")
        if name not in sections:
            raise DatasheetError(f"{origin}: unknown section {name}")
        output += [text[position:match.end()], "\n", sections[name](), "\n"]
        position = end
    output.append(text[position:])
    return "".join(output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the result tables of the datasheet from signoff runs")
    parser.add_argument("--run", type=Path, default=Path("build/datasheet_run"))
    parser.add_argument("--headroom", type=Path, default=Path("build/datasheet_headroom"))
    parser.add_argument("--hd3", type=Path, default=Path("build/datasheet_hd3"))
    parser.add_argument("--model-run", type=Path, default=None, help="run of bench model, if not in --run")
    parser.add_argument("--modes-run", type=Path, default=None,
                        help="run of the mode-change benches, if not in --run")
    parser.add_argument("--report", type=Path, default=None, help="report.json of signoff run on ota_core")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("files", nargs="+", type=Path)
    args = parser.parse_args(arguments)

    folders = {"run": args.run, "headroom": args.headroom, "hd3": args.hd3,
               "model": args.model_run or args.run, "modes": args.modes_run or args.run}
    runs = {}

    def use(*names):
        for name in names:
            if name not in runs:
                shared = next((key for key in runs if folders[key] == folders[name]), None)
                runs[name] = runs[shared] if shared else Run(folders[name])
        return runs

    sections = {
        "corners": lambda: section_corners(use("run")),
        "stretch": lambda: section_stretch(use("run")),
        "power": lambda: section_power(use("run")),
        "headroom": lambda: section_headroom(use("headroom")),
        "hd3": lambda: section_hd3(use("run", "hd3")),
        "model": lambda: section_model(use("model")),
        "modes": lambda: section_modes(use("modes")),
        "area": lambda: section_area(args.report),
        "pending": lambda: section_pending(args.pending),
    }
    try:
        written = {}
        for path in args.files:
            text = path.read_text()
            if not BEGIN.search(text):
                raise DatasheetError(f"{path} has no generated section")
            written[path] = fill(text, sections, path)
        for path, text in written.items():
            path.write_text(text)
            print(f"wrote {path}")
    except (DatasheetError, OSError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
