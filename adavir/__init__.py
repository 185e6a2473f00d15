import os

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
