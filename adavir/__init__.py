import math
import os
import sys
from pathlib import Path

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


class MeasurementError(Exception):
    """A record that cannot be measured: missing, garbled, non-finite or undecidable."""


def environment(name, default=None):
    """A variable that signoff or make sets, stripped; unset or blank is an error unless defaulted."""
    value = os.environ.get(name, default)
    if value is None or not str(value).strip():
        raise MeasurementError(f"{name} is not set")
    return str(value).strip()


def range_setting(text):
    """The range from SIGNOFF_WIDE: a row's at gives "1", signoff sim's --at gives "1.0"."""
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise MeasurementError(f"SIGNOFF_WIDE is '{text}', expected 1 or 0")
    return int(value)


RANGES = ("wide", "mid", "narrow")
NOMINAL_ZT = {"wide": 2000.0, "mid": 4000.0, "narrow": 8000.0}  # Ohm, differential


def range_name(wide_text, mid_text="0"):
    """The range that the pins select: wide has priority, then mid, else narrow.

    wide_text and mid_text are SIGNOFF_WIDE and SIGNOFF_MID as signoff sets them; a row
    that leaves mid out ties it low, so the caller passes "0" for an unset SIGNOFF_MID.
    """
    wide = range_setting(wide_text)
    try:
        mid = range_setting(mid_text)
    except MeasurementError:
        raise MeasurementError(f"SIGNOFF_MID is '{mid_text}', expected 1 or 0") from None
    if wide:
        return "wide"
    return "mid" if mid else "narrow"


def range_from_environment(default_wide=None):
    """The range of this run from SIGNOFF_WIDE and SIGNOFF_MID (mid unset means tied low)."""
    return range_name(environment("SIGNOFF_WIDE", default_wide), environment("SIGNOFF_MID", "0"))


def print_figures(figures):
    """Print each figure as signoff reads it; a figure that is not finite fails them all."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_measurement(program, measure, arguments=()):
    """Measure the run folder that signoff names and print the figures; the exit status."""
    try:
        if arguments:
            raise MeasurementError(f"usage: python3 -m {program}")
        folder = Path(environment("SIGNOFF_DIR"))
        if not folder.is_dir():
            raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
        print_figures(measure(folder))
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0
