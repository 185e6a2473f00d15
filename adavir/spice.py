import re
import subprocess
from pathlib import Path

from adavir import MeasurementError, environment

KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TIMEOUT = 300                   # s, one ngspice run
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


def spiceinit(folder, osdi=()):
    # ngspice reads .spiceinit from its working folder, so each run folder loads the kit's devices
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for path in [kit / name for name in KIT_OSDI] + [Path(path) for path in osdi]:
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, timeout=TIMEOUT):
    """Run deck in batch mode in its own folder and keep the output beside it as DECK.log."""
    deck = Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"{deck}: ngspice did not finish ({error})") from None
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exited with {result.returncode}")
    errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise MeasurementError(f"{deck}: {errors[0].strip()}")
    return deck.parent
