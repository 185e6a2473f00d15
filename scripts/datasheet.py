import argparse
import csv
import itertools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

RANGES = ("wide", "mid", "narrow")
SWITCH_NAMES = tuple(f"{start} to {end}" for start in RANGES for end in RANGES if start != end)
RANGE_ORDER = {key: index for index, key in enumerate(("",) + RANGES + SWITCH_NAMES)}
RANGE_PINS = ("wide", "mid", "wide_to", "mid_to")
COLUMNS = ("row", "where", "value", "unit", "netlist")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ASSIGNED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
LOGS = ("run.log", "post.log", "command.log")
BEGIN = re.compile(r"<!-- BEGIN GENERATED (\w+) by scripts/datasheet\.py -->")
END = "<!-- END GENERATED {} -->"

AREA_SUFFIX = ".area_um2"
OUTPUT_CM = "output_cm_mv"

# Benches with a section of their own, and the printed figures that no row judges
MODE_BENCHES = ("modeswitch", "overdrive", "noref")
OWN_SECTIONS = ("model", "source") + MODE_BENCHES
MODEL_NETLISTS = {"model.bw_error_pct": "model against transistors"}
MODE_RECORDS = (
    ("modeswitch", "gain_step_db", "tone gain after the edge against before (dB)"),
    ("modeswitch", "cm_excursion_mv", "largest common-mode excursion after the edge (mV)"),
    ("overdrive", "swing_mv", "peak differential swing during the pulse (mV)"),
    ("noref", "open_level_mv", "output common mode while open (mV)"),
)

# Sections that make datasheet leaves as they are, because make crossings and make negcap write them
OWN_TARGETS = ("crossings", "negcap")

# Figures that make negcap compares
NEGCAP_FIGURES = (
    ("loop.gain_db", "wide loop gain at 1 MHz (dB)"),
    ("loop.gain_15m_db", "wide loop gain at 15 MHz (dB)"),
    ("hd3.hd3_dbc", "HD3 of the 5 MHz tone at 0.5 Vppd (dBc)"),
    ("outcap.c_15m_pf", "net output capacitance at 15 MHz (pF)"),
)


class DatasheetError(Exception):
    pass


# RUN FOLDERS
class Run:
    """One `signoff sim ... --out FOLDER`: its command, commit, configuration and values."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.command = self.stamp("command.txt")
        self.commit = self.stamp("commit.txt")
        configs = [token for token in self.command.split() if token.endswith(".toml")]
        if len(configs) != 1:
            raise DatasheetError(f"{self.folder / 'command.txt'} names no single configuration")
        self.config = Path(configs[0])
        self.rows, self.corners = read_config(self.config)
        self.values = read_values(self.folder / "spec" / "values.csv", self.corners)
        self.netlist = describe_netlist(self.config, "--schematic" in self.command.split())

    def stamp(self, name):
        path = self.folder / name
        if not path.is_file():
            raise DatasheetError(f"{path} is missing; the run was not made by make")
        text = path.read_text().strip()
        if not text:
            raise DatasheetError(f"{path} is empty")
        return text

    def printed(self, bench, where):
        """Every 'name = number' that a run's deck, post script or command bench printed, in order."""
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

    def post_figures(self, bench, where):
        """Every figure a post script printed, in order; a line it could not have meant fails."""
        path = self.folder / "spec" / bench / where / "post.log"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        figures = {}
        for line in path.read_text().splitlines():
            match = ASSIGNED.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} is '{match.group(2)}', not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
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


def read_config(config):
    """Rows and corners of a configuration and the file it includes."""
    data = load_toml(config)
    parts = [load_toml(data["include"])] if "include" in data else []
    parts.append(data)
    rows = [row for part in parts for row in part.get("spec", [])]
    corners = {}
    for part in parts:
        for corner in part.get("corner", []):
            if "name" not in corner or "vdd" not in corner or "temp" not in corner:
                raise DatasheetError(f"{config}: a corner lacks its name, vdd or temp")
            corners[corner["name"]] = corner
    if not rows:
        raise DatasheetError(f"{config} has no [[spec]] row")
    if not corners:
        raise DatasheetError(f"{config} has no [[corner]]")
    return rows, corners


def describe_netlist(config, schematic_only=False):
    data = load_toml(config)
    library = data.get("library", {})
    cells = library.get("cells", [])
    own = {cell.get("name"): cell for cell in data.get("cell", [])}
    # a cell's own entry overrides the library default, and "" takes the default away
    drawn = [] if schematic_only else [name for name in cells
                                       if own.get(name, {}).get("extracted", library.get("extracted", ""))]
    schematic = [name for name in cells if name not in drawn]
    parts = []
    if drawn:
        parts.append(" and ".join(f"`{name}`" for name in drawn) + " from the C-only extraction")
    if schematic:
        parts.append(" and ".join(f"`{name}`" for name in schematic) + " from the schematic")
    return ", ".join(parts)


def read_values(path, corners):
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
        corner, settings, sample = parse_where(record["where"], f"{path}:{number}", corners)
        try:
            range_key(settings)
            for name in RANGE_PINS:
                pin_level(settings, name)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        values.append({"row": record["row"], "where": record["where"], "corner": corner, "settings": settings,
                       "sample": sample, "value": value, "unit": record["unit"]})
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def parse_where(where, origin, corners):
    tokens = (where or "").split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"{origin}: '{where}' does not start with a corner of the configuration")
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
        try:
            float(setting)
        except ValueError:
            raise DatasheetError(f"{origin}: {name} is '{setting}', not a number") from None
        settings[name] = setting
        index += 1
    return tokens[0], settings, sample


def run_folder(where):
    """The folder that signoff sim gives the run at where."""
    return where.replace("=", "_").replace(" ", "_")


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


def pin_level(settings, name, default=None):
    text = settings.get(name)
    if text is None:
        return default
    try:
        level = float(text)
    except ValueError:
        level = None
    if level not in (0.0, 1.0):
        raise DatasheetError(f"{name}={text} is neither 1 nor 0")
    return int(level)


def range_of(wide, mid):
    """wide has priority, then mid, else narrow."""
    if wide:
        return "wide"
    return "mid" if mid else "narrow"


def range_key(settings):
    """The range that a point's pins select, or "" where it sets none; a point without mid ties it low."""
    wide = pin_level(settings, "wide")
    mid = pin_level(settings, "mid", 0)
    if wide is None:
        if "mid" in settings:
            raise DatasheetError(f"mid={settings['mid']} is set without wide")
        return ""
    return range_of(wide, mid)


def edge_key(settings):
    """The range change of a bench modeswitch point; after the edge wide defaults to 1-wide and mid to mid."""
    start = range_key(settings)
    if not start:
        raise DatasheetError("a range change sets no wide level")
    wide, mid = pin_level(settings, "wide"), pin_level(settings, "mid", 0)
    end = range_of(pin_level(settings, "wide_to", 1 - wide), pin_level(settings, "mid_to", mid))
    if end == start:
        raise DatasheetError(f"a range change from {start} stays in the {start} range")
    return f"{start} to {end}"


def setting_text(name, setting):
    if name == "vdd":
        return f"{float(setting):g} V"
    if name == "temp":
        return f"{float(setting):g} C"
    return f"{name}={setting}"


def ordered(settings):
    """Supply, temperature, then any other setting but the range pins."""
    first = [(name, settings[name]) for name in ("vdd", "temp") if name in settings]
    return first + [(name, setting) for name, setting in settings.items()
                    if name not in ("vdd", "temp") + RANGE_PINS]


def point_text(run, entry):
    """Corner, supply and temperature of a value, with any other setting and its sample."""
    corner = run.corners[entry["corner"]]
    settings = entry["settings"]
    words = [entry["corner"], setting_text("vdd", settings.get("vdd", corner["vdd"])),
             setting_text("temp", settings.get("temp", corner["temp"]))]
    words += [setting_text(name, setting) for name, setting in ordered(settings) if name not in ("vdd", "temp")]
    if entry["sample"] is not None:
        words.append(f"sample {entry['sample']}")
    return ", ".join(words)


def worst(row, values):
    """The value nearest its limit, or furthest past it."""
    return min(values, key=lambda value: margin(row, value))


def worst_entry(row, entries):
    return min(entries, key=lambda entry: margin(row, entry["value"]))


def expected_points(row):
    """Points a row asks for at each corner and range: every combination of its at lists."""
    count = 1
    for name, setting in row.get("at", {}).items():
        if name not in RANGE_PINS and isinstance(setting, list):
            count *= len(setting)
    return count


def point_key(entry):
    return tuple(sorted((name, float(setting)) for name, setting in entry["settings"].items()))


def row_lines(run, row, names=None, key=range_key):
    """Table lines of one row, one a range: each corner's worst value, the worst point and its margin.

    Settings that are the same at every point of a range go into its label, and the others are
    named beside each corner's worst value. key groups the points (a range, or a range change).
    """
    ranges = {}
    for entry in run.values:
        if entry["row"] == row["name"]:
            ranges.setdefault(key(entry["settings"]), []).append(entry)
    if not ranges:
        return []
    asked = {}
    for point in asked_points(run, row):
        asked.setdefault(key(point["settings"]), []).append(point)
    notes = [row["unit"]] if row.get("unit") else []
    if row.get("samples"):
        notes.append(f"worst of {row['samples']} samples")
    name = row["name"] + (f" ({', '.join(notes)})" if notes else "")
    expected = row.get("corners", list(run.corners))
    points = expected_points(row)
    lines = []
    for group in sorted(set(ranges) | set(asked), key=RANGE_ORDER.__getitem__):
        entries = ranges.get(group, [])
        fixed = {}
        settings = [entry["settings"] for entry in entries or asked[group]]
        for setting in sorted({setting for found in settings for setting in found} - set(RANGE_PINS)):
            found = {each.get(setting) for each in settings}
            if len(found) == 1 and None not in found:
                fixed[setting] = found.pop()
        label = point_label(fixed, group, names)

        complete = True
        cells = []
        for corner in run.corners:
            here = [entry for entry in entries if entry["corner"] == corner]
            if not here:
                cells.append("**no figure**" if corner in expected else "")
                complete = complete and corner not in expected
                continue
            chosen = worst_entry(row, here)
            cell = number(chosen["value"])
            seen = {point_key(entry) for entry in here}
            varying = [setting_text(setting, value) for setting, value in ordered(chosen["settings"])
                       if setting not in fixed]
            if varying:
                cell += f" ({', '.join(varying)})"
            if len(seen) < points:
                cell += f" **{len(seen)} of {points} points**"
                complete = False
            cells.append(cell)
        if not entries:
            lines.append(f"| {name} | {label} | " + " | ".join(cells) + f" | {limit_text(row)} |  | **incomplete** |")
            continue
        chosen = worst_entry(row, entries)
        verdict = margin_text(margin(row, chosen["value"])) if complete else "**incomplete**"
        lines.append(f"| {name} | {label} | " + " | ".join(cells)
                     + f" | {limit_text(row)} | {point_text(run, chosen)} | {verdict} |")
    return lines


def margin_text(value):
    text = number(abs(value)) if value != 0 else "0"
    return f"**{'-' + text} (missed)**" if value < 0 else text


def header(run, first="Row", second="Range"):
    return (f"| {first} | {second} | " + " | ".join(run.corners) + " | Limit | Worst point | Margin |\n"
            "|---|---|" + "---|" * len(run.corners) + "---|---|---|")


def bench_of(row):
    return row.get("figure", "").partition(".")[0]


def over_supply(row):
    return "vdd" in row.get("at", {})


def select(run, stretch=False, benches=None, supply=None):
    """The run's rows of the given benches, or of every bench without a section of its own.

    supply picks the rows whose at sets vdd (True), the others (False), or both (None).
    """
    chosen = []
    for row in run.rows:
        if bool(row.get("stretch")) != stretch:
            continue
        if benches is None and bench_of(row) in OWN_SECTIONS:
            continue
        if benches is not None and bench_of(row) not in benches:
            continue
        if supply is not None and over_supply(row) != supply:
            continue
        chosen.append(row)
    return chosen


def corner_table(run, rows):
    lines = [header(run)]
    for row in rows:
        lines += row_lines(run, row)
    if len(lines) == 1:
        raise DatasheetError(f"{run.folder}: no row of {run.config} has a value")
    return "\n".join(lines) + missing_note(run, rows)


def missing_note(run, rows):
    missing = [row["name"] for row in rows if not any(entry["row"] == row["name"] for entry in run.values)]
    if not missing:
        return ""
    return "\n\nNo value in this run: " + ", ".join(f"`{name}`" for name in missing) + "."


def supply_order(run, entry):
    """Corner, then supply, then temperature."""
    corner = run.corners[entry["corner"]]
    settings = entry["settings"]
    return (list(run.corners).index(entry["corner"]), float(settings.get("vdd", corner["vdd"])),
            float(settings.get("temp", corner["temp"])))


def bench_points(run, bench):
    """Nominal points at which a run simulated a bench, in corner order, with their where."""
    points = {}
    for entry in run.values:
        row = next((row for row in run.rows if row["name"] == entry["row"]), None)
        if row is not None and bench_of(row) == bench and entry["sample"] is None:
            points.setdefault(entry["where"], entry)
    return sorted(points.values(), key=lambda entry: (RANGE_ORDER[range_key(entry["settings"])],)
                  + supply_order(run, entry))


# SECTIONS
def run_text(run):
    commit = run.commit
    if commit.endswith("-dirty"):
        commit = commit.removesuffix("-dirty") + " with uncommitted changes"
    return f"`{run.command}` at commit {commit}, {run.netlist}"


def source(run):
    return f"From {run_text(run)}."


def section_corners(runs):
    run = runs["run"]
    return source(run) + "\n\n" + corner_table(run, select(run, supply=False))


def section_range(runs):
    run = runs["run"]
    rows = select(run, supply=True)
    if not rows:
        raise DatasheetError(f"{run.config} has no row whose at sets vdd")
    return source(run) + "\n\n" + corner_table(run, rows)


def section_stretch(runs):
    run = runs["run"]
    return source(run) + "\n\n" + corner_table(run, select(run, stretch=True))


def record_folders(run, bench, key=range_key):
    """Run folders of a bench's nominal points by range (or range change) and corner.

    A record table gives one figure a corner, so a bench that runs several supplies or
    temperatures in one range at a corner fails here.
    """
    rows = [row for row in run.rows if bench_of(row) == bench and not row.get("samples")]
    names = {row["name"] for row in rows}
    points = [point for row in rows for point in asked_points(run, row)]
    points += [entry for entry in run.values if entry["row"] in names and entry["sample"] is None]
    folders, places = {}, {}
    for point in points:
        group, corner = key(point["settings"]), point["corner"]
        where = point.get("where") or " ".join([corner] + [f"{name}={setting}" for name, setting
                                                           in sorted(point["settings"].items())])
        found = folders.setdefault(group, {}).setdefault(corner, [])
        if run_folder(where) not in found:
            found.append(run_folder(where))
        places.setdefault((group, corner), set()).add(place_key(point))
    for (group, corner), seen in places.items():
        if len(seen) > 1:
            raise DatasheetError(f"{run.config}: bench {bench} runs {len(seen)} points "
                                 f"{f'in {group} ' if group else ''}at {corner}, and its records take one")
    return dict(sorted(folders.items(), key=lambda item: RANGE_ORDER[item[0]]))


def record_cells(run, bench, folders, name):
    """One printed figure a corner: blank where no row runs the bench, missing where no log gives it."""
    cells = []
    for corner in run.corners:
        if corner not in folders:
            cells.append("")
            continue
        found = [value for value in (run.record(bench, folder, name) for folder in folders[corner])
                 if value is not None]
        cells.append(number(found[0]) if found else "**no figure**")
    return cells


def model_range(settings):
    # Bench model runs the wide range when a row sets no pin.
    return range_key(settings) or "wide"


def section_model(runs):
    run = runs["model"]
    rows = select(run, benches=("model",))
    if not rows:
        raise DatasheetError(f"{run.config} has no row of bench model")
    lines = [header(run, "Figure", "Netlist")]
    for key, folders in record_folders(run, "model", model_range).items():
        lines.append(f"| {key} bandwidth (MHz) | transistors | "
                     + " | ".join(record_cells(run, "model", folders, "bw_transistors_mhz")) + " |  |  |  |")
    for row in rows:
        netlist = MODEL_NETLISTS.get(row["figure"], "Verilog-A model")
        lines += row_lines(run, row, {key: f"{netlist}, {key}" for key in RANGES}, model_range)
    return source(run) + "\n\n" + "\n".join(lines) + missing_note(run, rows)


def section_modes(runs):
    run = runs["modes"]
    rows = select(run, benches=MODE_BENCHES)
    if not rows:
        raise DatasheetError(f"{run.config} has no row of benches {', '.join(MODE_BENCHES)}")
    lines = [header(run)]
    for row in rows:
        lines += row_lines(run, row, key=edge_key if bench_of(row) == "modeswitch" else range_key)

    # PRINTED FIGURES
    # A bench without a row in this run still gets its lines, every cell missing.
    records = ["| Record | Bench | Range | " + " | ".join(run.corners) + " |",
               "|---|---|---|" + "---|" * len(run.corners)]
    for bench, name, text in MODE_RECORDS:
        key = edge_key if bench == "modeswitch" else range_key
        groups = record_folders(run, bench, key)
        if not groups:
            groups = {group: {corner: [] for corner in run.corners}
                      for group in (SWITCH_NAMES if bench == "modeswitch" else RANGES)}
        for group, folders in groups.items():
            records.append(f"| {text} | {bench} | {group} | "
                           + " | ".join(record_cells(run, bench, folders, name)) + " |")
    return (source(run) + "\n\n" + "\n".join(lines) + missing_note(run, rows) + "\n\n"
            + "\n".join(records))


def section_power(runs):
    run = runs["run"]
    rows = [row for row in run.rows if row.get("figure") == "power.power_mw" and not row.get("stretch")]
    if not rows:
        raise DatasheetError(f"{run.config} has no power row")
    names = {row["name"] for row in rows}
    entries = [entry for entry in run.values if entry["row"] in names and entry["corner"] == "typical"]
    if not entries:
        raise DatasheetError(f"{run.folder}: no power value at typical")

    # every point asked at typical
    points = [(row, point) for row in rows for point in asked_points(run, row) if point["corner"] == "typical"]
    points.sort(key=lambda item: (RANGE_ORDER[range_key(item[1]["settings"])],) + supply_order(run, item[1]))
    lines = [source(run), "", "| Range | Power (mW) | Limit (mW) | Margin (mW) |", "|---|---|---|---|"]
    for row, point in points:
        label = point_label(point["settings"], range_key(point["settings"]))
        found = [entry for entry in entries if entry["row"] == row["name"] and point_key(entry) == point_key(point)]
        if not found:
            lines.append(f"| {label} | **no figure** | {limit_text(row)} | **incomplete** |")
            continue
        value = worst_entry(row, found)["value"]
        lines.append(f"| {label} | {number(value)} | {limit_text(row)} | {margin_text(margin(row, value))} |")
    return "\n".join(lines)


def point_label(settings, key, names=None):
    """Range, then any supply, temperature or other setting of a point."""
    name = (names or {}).get(key, key)
    words = [name] if name else []
    return ", ".join(words + [setting_text(setting, value) for setting, value in ordered(settings)])


def section_headroom(runs):
    run = runs["headroom"]
    points = bench_points(run, "op")
    if not points:
        raise DatasheetError(f"{run.folder}: no value of bench op")
    table = {}
    for entry in points:
        figures = run.printed("op", run_folder(entry["where"]))
        if OUTPUT_CM not in figures:
            raise DatasheetError(f"{run.folder}: bench op printed no {OUTPUT_CM} at {entry['where']}")
        label = point_label(entry["settings"], range_key(entry["settings"]))
        table.setdefault(label, {})[entry["corner"]] = figures[OUTPUT_CM]
    lines = [source(run), "", "| Output common mode (mV) | " + " | ".join(run.corners) + " |",
             "|---|" + "---|" * len(run.corners)]
    for label, corners in table.items():
        lines.append(f"| {label} | "
                     + " | ".join(number(corners[corner]) if corner in corners else "" for corner in run.corners)
                     + " |")
    return "\n".join(lines) + "\n\n" + corner_table(run, select(run))


def point_tables(run, bench):
    """Every figure that a bench's post script printed, a table a range and a line a point."""
    points = bench_points(run, bench)
    if not points:
        raise DatasheetError(f"{run.folder}: no value of bench {bench}")
    printed = [(entry, run.post_figures(bench, run_folder(entry["where"]))) for entry in points]
    names = []
    for _, figures in printed:
        names += [name for name in figures if name not in names]

    tables = []
    for key in ("",) + RANGES:
        here = [(entry, figures) for entry, figures in printed if range_key(entry["settings"]) == key]
        if not here:
            continue
        title = f"Corner, {key} range" if key else "Corner"
        lines = [f"| {title} | Supply | Temperature | " + " | ".join(names) + " |",
                 "|---|---|---|" + "---|" * len(names)]
        for entry, figures in here:
            corner, supply, temperature = point_text(run, entry).split(", ")[:3]
            cells = [number(figures[name]) if name in figures else "**no figure**" for name in names]
            lines.append(f"| {corner} | {supply} | {temperature} | " + " | ".join(cells) + " |")
        tables.append("\n".join(lines))
    return "\n\n".join(tables)


def section_budget(runs):
    run = runs["headroom"]
    return source(run) + "\n\n" + point_tables(run, "budget")


def section_source(runs):
    run = runs["run"]
    rows = select(run, stretch=True, benches=("source",)) + select(run, benches=("source",))
    if not rows:
        raise DatasheetError(f"{run.config} has no row of bench source")
    return source(run) + "\n\n" + corner_table(run, rows) + "\n\n" + point_tables(run, "source")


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
        figures = sweep.printed("hd3", run_folder(entry["where"]))
        if "vod_vppd" not in figures:
            raise DatasheetError(f"{sweep.folder}: run {entry['where']} printed no vod_vppd")
        peak = float(entry["settings"]["output_peak"])
        table.setdefault(peak, {})[entry["corner"]] = (figures["vod_vppd"], entry["value"])
    corners = [corner for corner in sweep.corners if any(corner in found for found in table.values())]
    if worst_corner not in corners or "typical" not in corners:
        raise DatasheetError(f"{sweep.folder} lacks typical or {worst_corner}, the worst hd3_wide corner")

    lines = [source(sweep) + f" The worst `hd3_wide` corner of the run above is {worst_corner}.", "",
             "| Output set (Vppd) | " + " | ".join(f"{corner} (dBc)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for peak in sorted(table):
        cells = [number(table[peak][corner][1]) if corner in table[peak] else "" for corner in corners]
        lines.append(f"| {2 * peak:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def asked_points(run, row):
    """Every point a row asks for, without a value: each of its corners at each combination of its at."""
    at = row.get("at", {})
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    points = []
    for corner in row.get("corners", list(run.corners)):
        if corner not in run.corners:
            raise DatasheetError(f"{run.config}: row {row['name']} names corner {corner}, which it does not define")
        for combination in itertools.product(*choices):
            points.append({"row": row["name"], "corner": corner, "sample": None, "value": None,
                           "settings": {name: str(value) for name, value in zip(names, combination)}})
    return points


def place_key(entry):
    """Corner, supply, temperature and any other setting but the range pins."""
    settings = {name: setting for name, setting in entry["settings"].items() if name not in RANGE_PINS}
    return entry["corner"], point_key({"settings": settings})


def figure_label(row):
    return row["figure"] + (f" ({row['unit']})" if row.get("unit") else "")


def bound_cells(rows, entries, missing):
    """The worst entry of some rows with its limit and margin; blanks when no row is given."""
    if not rows:
        return None, ["", ""]
    names = {row["name"]: row for row in rows}
    here = [entry for entry in entries if entry["row"] in names]
    if not here:
        return None, [limit_text(rows[0]), "**no figure**"]
    chosen = min(here, key=lambda entry: margin(names[entry["row"]], entry["value"]))
    row = names[chosen["row"]]
    if any(point["row"] in names for point in missing):
        return chosen, [limit_text(row), "**incomplete**"]
    return chosen, [limit_text(row), margin_text(margin(row, chosen["value"]))]


def section_crossings(runs):
    run = runs["crossings"]
    rows = {row["name"]: row for row in run.rows}
    values = [entry for entry in run.values if entry["row"] in rows]
    if not values:
        raise DatasheetError(f"{run.folder}: no row of {run.config} has a value")

    # POINTS WITHOUT A FIGURE
    found = {(entry["row"], entry["corner"], point_key(entry)) for entry in values}
    absent = [point for row in rows.values() for point in asked_points(run, row)
              if (row["name"], point["corner"], point_key(point)) not in found]

    # WORST POINT PER FIGURE
    # A figure's plain rows are its limits and its stretch rows its targets.
    groups = {}
    for row in rows.values():
        keys = {range_key(entry["settings"]) for entry in asked_points(run, row) + values
                if entry["row"] == row["name"]}
        for key in sorted(keys, key=RANGE_ORDER.get):
            groups.setdefault((row["figure"], key), []).append(row)
    worst_lines = ["| Figure | Range | Worst | Corner | Supply | Temperature | Limit | Margin | Target "
                   "| Margin to target |", "|---|---|---|---|---|---|---|---|---|---|"]
    for (figure, key), members in groups.items():
        names = {row["name"] for row in members}
        entries = [entry for entry in values if entry["row"] in names and range_key(entry["settings"]) == key]
        missing = [point for point in absent if point["row"] in names and range_key(point["settings"]) == key]
        limit, limit_cells = bound_cells([row for row in members if not row.get("stretch")], entries, missing)
        target, target_cells = bound_cells([row for row in members if row.get("stretch")], entries, missing)
        chosen = limit or target
        if chosen is None:
            where = ["**no figure**", "", "", ""]
        else:
            where = [number(chosen["value"])] + point_text(run, chosen).split(", ")[:3]
        worst_lines.append(f"| {figure_label(members[0])} | {key} | " + " | ".join(where)
                           + " | " + " | ".join(limit_cells + target_cells) + " |")

    # EVERY MISS
    order = list(rows)
    misses = [entry for entry in values if margin(rows[entry["row"]], entry["value"]) < 0] + absent
    misses.sort(key=lambda entry: supply_order(run, entry)
                + (order.index(entry["row"]), RANGE_ORDER[range_key(entry["settings"])]))
    miss_lines = ["| Row | Range | Corner | Supply | Temperature | Value | Bound | Margin |",
                  "|---|---|---|---|---|---|---|---|"]
    for entry in misses:
        row = rows[entry["row"]]
        corner, supply, temperature = point_text(run, entry).split(", ")[:3]
        bound = ("target " if row.get("stretch") else "limit ") + limit_text(row)
        if entry["value"] is None:
            cells = ["**no figure**", bound, ""]
        else:
            cells = [number(entry["value"]), bound, margin_text(margin(row, entry["value"]))]
        miss_lines.append(f"| {row['name']} | {range_key(entry['settings'])} | {corner} "
                          f"| {supply} | {temperature} | " + " | ".join(cells) + " |")

    # SUMMARY
    points = {place_key(entry) for entry in values + absent}
    limit_points = {place_key(entry) for entry in misses
                    if entry["value"] is not None and not rows[entry["row"]].get("stretch")}
    target_points = {place_key(entry) for entry in misses
                     if entry["value"] is not None and rows[entry["row"]].get("stretch")}
    empty = {place_key(entry) for entry in absent}
    parts = [f"{len(limit_points)} of {len(points)} points miss a limit",
             f"{len(target_points)} {'misses' if len(target_points) == 1 else 'miss'} a target"]
    if empty:
        parts.append(f"{len(empty)} {'lacks' if len(empty) == 1 else 'lack'} a figure")
    summary = ", ".join(parts[:-1]) + " and " + parts[-1] + "."
    text = source(run) + "\n\n" + "\n".join(worst_lines) + "\n\n" + summary
    if misses:
        text += "\n\n" + "\n".join(miss_lines)
    return text


def figure_values(run, figure):
    """Nominal wide-range values of one figure by place, and the places its rows ask for."""
    rows = [row for row in run.rows if row.get("figure") == figure and not row.get("samples")]
    if not rows:
        raise DatasheetError(f"{run.config} has no row of figure {figure}")
    names = {row["name"] for row in rows}
    asked = {place_key(point): point for row in rows for point in asked_points(run, row)
             if range_key(point["settings"]) == "wide"}
    values = {}
    for entry in run.values:
        if entry["row"] not in names or entry["sample"] is not None or range_key(entry["settings"]) != "wide":
            continue
        place = place_key(entry)
        if place in values and values[place]["value"] != entry["value"]:
            raise DatasheetError(f"{run.folder}: {figure} has two values at {entry['where']}")
        values[place] = entry
    return values, asked


def section_negcap(runs):
    present, removed = runs["negcap_with"], runs["negcap_without"]
    if present.config.resolve() != removed.config.resolve():
        raise DatasheetError(f"the runs with and without Cn use {present.config} and {removed.config}, "
                             "not one configuration")

    lines = ["| Figure | Corner | Supply | Temperature | With Cn | Without Cn | Difference |",
             "|---|---|---|---|---|---|---|"]
    for figure, text in NEGCAP_FIGURES:
        with_values, asked = figure_values(present, figure)
        without_values, asked_too = figure_values(removed, figure)
        places = {**asked, **asked_too, **without_values, **with_values}
        for place in sorted(places, key=lambda place: supply_order(present, places[place])):
            corner, supply, temperature, *others = point_text(present, places[place]).split(", ")
            cells = [number(side[place]["value"]) if place in side else "**no figure**"
                     for side in (with_values, without_values)]
            difference = ""
            if place in with_values and place in without_values:
                change = with_values[place]["value"] - without_values[place]["value"]
                difference = ("+" if change >= 1e-3 else "") + number(change)
            lines.append(f"| {text} | {', '.join([corner] + others)} | {supply} | {temperature} | "
                         + " | ".join(cells + [difference]) + " |")
    return (f"With Cn, from {run_text(present)}. Without Cn, from {run_text(removed)}, with CNA and CNB "
            "taken out of the netlist of `ota_core`. The difference is the figure with Cn less the figure "
            "without.\n\n" + "\n".join(lines))


def section_area(reports):
    if not reports:
        return "No report of a `signoff run` on a drawn block was given to this build."
    rows, sources = [], []
    for report in reports:
        try:
            data = json.loads(report.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise DatasheetError(f"{report}: {error}") from error
        figures = data.get("figures") if isinstance(data, dict) else None
        keys = sorted(key for key in figures if key.endswith(AREA_SUFFIX)) if isinstance(figures, dict) else []
        if not keys:
            raise DatasheetError(f"{report} has no figure *{AREA_SUFFIX}")
        for key in keys:
            area = figures[key]
            if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
                raise DatasheetError(f"{report}: {key} is {area!r}, not an area")
            rows.append(f"| {key[:-len(AREA_SUFFIX)]} | {area:.0f} |")
        sources.append(f"`{report}`")
    return (f"From the LVS checks of `signoff run` ({', '.join(sources)}), drawn layout.\n\n"
            "| Block | Area (µm²) |\n|---|---|\n" + "\n".join(rows))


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
def fill(text, sections, chosen, origin):
    output, position = [], 0
    for match in BEGIN.finditer(text):
        name = match.group(1)
        end = text.find(END.format(name), match.end())
        if end < 0:
            raise DatasheetError(f"{origin}: section {name} has no end marker")
        if name not in sections:
            raise DatasheetError(f"{origin}: unknown section {name}")
        if name not in chosen:
            continue
        output += [text[position:match.end()], "\n", sections[name](), "\n"]
        position = end
    output.append(text[position:])
    return "".join(output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the result tables of the datasheet from signoff runs")
    parser.add_argument("--run", type=Path, default=Path("build/datasheet_run"))
    parser.add_argument("--headroom", type=Path, default=Path("build/datasheet_headroom"))
    parser.add_argument("--hd3", type=Path, default=Path("build/datasheet_hd3"))
    parser.add_argument("--crossings", type=Path, default=Path("build/crossings"))
    parser.add_argument("--negcap", type=Path, default=Path("build/negcap"),
                        help="folder holding the runs with and without the negative Miller capacitors")
    parser.add_argument("--model-run", type=Path, default=None, help="run of bench model, if not in --run")
    parser.add_argument("--modes-run", type=Path, default=None,
                        help="run of the mode-change benches, if not in --run")
    parser.add_argument("--report", type=Path, action="append", default=[],
                        help="report.json of a signoff run on a drawn block (repeatable)")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--only", action="append", default=None,
                        help="write this section alone (repeatable); without it every section but "
                             + ", ".join(OWN_TARGETS))
    parser.add_argument("files", nargs="+", type=Path)
    args = parser.parse_args(arguments)

    folders = {"run": args.run, "headroom": args.headroom, "hd3": args.hd3, "crossings": args.crossings,
               "model": args.model_run or args.run, "modes": args.modes_run or args.run,
               "negcap_with": args.negcap / "with", "negcap_without": args.negcap / "without"}
    runs = {}

    def use(*names):
        for name in names:
            if name not in runs:
                shared = next((key for key in runs if folders[key] == folders[name]), None)
                runs[name] = runs[shared] if shared else Run(folders[name])
        return runs

    sections = {
        "corners": lambda: section_corners(use("run")),
        "range": lambda: section_range(use("run")),
        "stretch": lambda: section_stretch(use("run")),
        "power": lambda: section_power(use("run")),
        "headroom": lambda: section_headroom(use("headroom")),
        "budget": lambda: section_budget(use("headroom")),
        "source": lambda: section_source(use("run")),
        "hd3": lambda: section_hd3(use("run", "hd3")),
        "crossings": lambda: section_crossings(use("crossings")),
        "negcap": lambda: section_negcap(use("negcap_with", "negcap_without")),
        "model": lambda: section_model(use("model")),
        "modes": lambda: section_modes(use("modes")),
        "area": lambda: section_area(args.report),
        "pending": lambda: section_pending(args.pending),
    }
    try:
        unknown = sorted(set(args.only or ()) - set(sections))
        if unknown:
            raise DatasheetError(f"no section named {', '.join(unknown)}")
        chosen = set(args.only) if args.only else set(sections) - set(OWN_TARGETS)
        written = {}
        for path in args.files:
            text = path.read_text()
            found = {match.group(1) for match in BEGIN.finditer(text)}
            if not found & chosen:
                raise DatasheetError(f"{path} has no generated section among {', '.join(sorted(chosen))}")
            if args.only and set(args.only) - found:
                raise DatasheetError(f"{path} has no section {', '.join(sorted(set(args.only) - found))}")
            written[path] = fill(text, sections, chosen, path)
        for path, text in written.items():
            path.write_text(text)
            print(f"wrote {path}")
    except (DatasheetError, OSError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
