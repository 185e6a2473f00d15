import math
import sys
from pathlib import Path

import numpy as np

from adavir import (NOMINAL_ZT, MeasurementError, environment, frequency, print_figures, range_from_environment,
                    tian, waveform)
from adavir.reader import read

# CONSTANTS
SPOT_FREQUENCY = 1e6            # Hz, zt, loop gain, xc ratio and noise
BANDWIDTH_DROP_DB = 3.01
HD3_TONE = {"wide": 5e6, "mid": 2.5e6, "narrow": 1.25e6}  # Hz, an eighth of each range's pole
UPPER_SPOT = 15e6               # Hz, third harmonic of the wide range's tone
TRAN_TONE = 1e6                 # Hz
PERIODS = 4                     # whole periods at the end of a transient record
SAMPLES_PER_PERIOD = 256        # uniform resampling
MINIMUM_POINTS_PER_PERIOD = 20  # simulator points needed in the window
STARTUP_READ_TIME = 4e-6        # s, 3 us after the supply ramp ends
POWER_START = 3e-6              # s
POWER_STOP = 5e-6               # s
OUTCAP_BAND = (1e6, 200e6)      # Hz, up to about twice the wide loop's crossover


# BENCHES
def ac(folder):
    record = read(folder / "ac.txt", "frequency", {"zt": "complex"})
    zt = record["zt"]
    return {
        "bw_mhz": frequency.bandwidth(record.scale, zt, BANDWIDTH_DROP_DB) / 1e6,
        "zt_kohm": frequency.magnitude_at(record.scale, zt, SPOT_FREQUENCY) / 1e3,
    }


def loop(folder):
    sweep, gain = tian.load(folder, "diff", "dm")
    return {"gain_db": 20 * math.log10(frequency.magnitude_at(sweep, gain, SPOT_FREQUENCY)),
            "gain_15m_db": 20 * math.log10(frequency.magnitude_at(sweep, gain, UPPER_SPOT))}


def stability(folder):
    sweep, differential = tian.load(folder, "diff", "dm")
    common_sweep, common = tian.load(folder, "single", "single")
    return {
        "pm_dm_deg": frequency.phase_margin(sweep, differential),
        "pm_cm_deg": frequency.phase_margin(common_sweep, common),
    }


def xc(folder):
    sweep, gain = tian.load(folder, "diff", "dm")
    # regenerative pair, so T is negative and the ratio keeps its sign
    return {"ratio": -frequency.complex_at(sweep, gain, SPOT_FREQUENCY).real}


def hd3(folder):
    record = read(folder / "hd3.txt", "time", {"vod": "real"})
    tone = HD3_TONE[range_from_environment()]
    tones = waveform.harmonics(record.scale, record["vod"], tone, PERIODS,
                               SAMPLES_PER_PERIOD, MINIMUM_POINTS_PER_PERIOD, (1, 3))
    fundamental, third = abs(tones[1]), abs(tones[3])
    if fundamental == 0 or third == 0:
        raise MeasurementError("hd3.txt: fundamental or third harmonic is exactly zero")
    return {"hd3_dbc": 20 * math.log10(third / fundamental), "vod_vppd": 2 * fundamental}


def tran(folder):
    nominal = NOMINAL_ZT[range_from_environment()]
    record = read(folder / "tran.txt", "time", {"vod": "real", "iin": "real"})
    settings = (TRAN_TONE, PERIODS, SAMPLES_PER_PERIOD, MINIMUM_POINTS_PER_PERIOD)
    output = abs(waveform.lockin(record.scale, record["vod"], *settings))
    current = abs(waveform.lockin(record.scale, record["iin"], *settings))
    if current == 0:
        raise MeasurementError("tran.txt: input current has no 1 MHz component")
    impedance = output / current
    return {"gain_error_pct": 100 * (impedance / nominal - 1), "zt_kohm": impedance / 1e3}


def outcap(folder):
    # 1 A differential into the outputs, so each side's admittance is 2 / zod
    record = read(folder / "outcap.txt", "frequency", {"zod": "complex"})
    sweep, admittance = record.scale, 2 / record["zod"]
    capacitance = admittance.imag / (2 * math.pi * sweep)
    band = (sweep >= OUTCAP_BAND[0]) & (sweep <= OUTCAP_BAND[1])
    if np.count_nonzero(band) < 10:
        raise MeasurementError(f"outcap.txt: fewer than 10 points from {OUTCAP_BAND[0]:g} to {OUTCAP_BAND[1]:g} Hz")
    return {
        "c_15m_pf": frequency.complex_at(sweep, capacitance, UPPER_SPOT).real * 1e12,
        "c_min_pf": float(np.min(capacitance[band])) * 1e12,
        "g_min_ms": float(np.min(admittance.real[band])) * 1e3,
    }


def noise(folder):
    record = read(folder / "noise.txt", "frequency", {"inoise_spectrum": "real"})
    density = frequency.magnitude_at(record.scale, record["inoise_spectrum"], SPOT_FREQUENCY)
    return {"in_pa": density * 1e12}


def startup(folder):
    record = read(folder / "startup.txt", "time", {"outp": "real", "outn": "real", "vcm": "real"})
    outp, outn, vcm = (waveform.value_at(record.scale, record[name], STARTUP_READ_TIME)
                       for name in ("outp", "outn", "vcm"))
    return {"vod_mv": abs(outp - outn) * 1e3, "cm_error_mv": abs((outp + outn) / 2 - vcm) * 1e3}


def power(folder):
    record = read(folder / "power.txt", "time", {"v(vdd)": "real", "i(vdd)": "real"})
    # the source current is negative while it delivers
    delivered = -waveform.mean_over(record.scale, record["v(vdd)"] * record["i(vdd)"],
                                    POWER_START, POWER_STOP)
    if delivered <= 0:
        raise MeasurementError(f"power.txt: supply delivers {delivered:g} W, check the sign of i(vdd)")
    return {"power_mw": delivered * 1e3}


BENCHES = {function.__name__: function
           for function in (ac, loop, stability, xc, hd3, tran, outcap, noise, startup, power)}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise MeasurementError(f"usage: python3 -m adavir.post BENCH, BENCH one of {', '.join(BENCHES)}")
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    print_figures(BENCHES[arguments[0]](folder))


def run(arguments):
    try:
        main(arguments)
    except MeasurementError as error:
        print(f"adavir.post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
