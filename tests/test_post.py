import numpy as np
import pytest

from adavir import post as post_module
from conftest import post, printed_figures
from synthetic import write_tian, write_wrdata

RANDOM = np.random.default_rng(11)
SWEEP = np.logspace(3, 10, 351)


def uneven_time(stop, step):
    steps = step * RANDOM.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def sine(time, frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


# SYNTHETIC BENCH FOLDERS
def make_ac(folder):
    zt = 2000 / (1 + 1j * SWEEP / 40e6)
    write_wrdata(folder / "ac.txt", "frequency", SWEEP, [("zt", zt)])


def make_loop(folder):
    write_tian(folder, "diff", "dm", SWEEP, 100 / (1 + 1j * SWEEP / 1e6))


def crossing_loop(phases):
    # |T| falls through 1 at 10 MHz, rises at 40 MHz and falls again at 100 MHz
    knots = np.array([3.0, 7.0, 7.3, 7.6, 7.8, 8.0, 10.0])
    level = np.array([40.0, 0.0, -6.0, 0.0, 3.0, 0.0, -60.0])
    first, second, third = phases
    phase = np.array([0.0, first, (first + second) / 2, second, (second + third) / 2, third, -180.0])
    logs = np.log10(SWEEP)
    return 10 ** (np.interp(logs, knots, level) / 20) * np.exp(1j * np.radians(np.interp(logs, knots, phase)))


def make_stability(folder, phases=(-125, -140, -150)):
    write_tian(folder, "diff", "dm", SWEEP, crossing_loop(phases))
    write_tian(folder, "single", "single", SWEEP, 1000 / (1 + 1j * SWEEP / 1e5))


def make_xc(folder, gain=-0.6):
    write_tian(folder, "diff", "dm", SWEEP, gain / (1 + 1j * SWEEP / 100e6))


def make_hd3(folder, tone=5e6):
    stop = 15 / tone
    time = uneven_time(stop, 1e-9 * 5e6 / tone)
    early = time < stop * 2 / 3
    vod = (np.where(early, 0.5, 0.3) * np.sin(2 * np.pi * tone * time)
           + sine(time, 2 * tone, 3e-3) + sine(time, 3 * tone, 3e-4, 1.1) + 0.02)
    write_wrdata(folder / "hd3.txt", "time", time, [("vod", vod)])


def make_tran(folder):
    time = uneven_time(8e-6, 4e-9)
    early = time < 3.5e-6
    iin = sine(time, 1e6, 10e-6)
    vod = np.where(early, 3000, 2200) * sine(time, 1e6, 10e-6, 0.3) + 0.01
    write_wrdata(folder / "tran.txt", "time", time, [("vod", vod), ("iin", iin)])


def make_outcap(folder):
    # each side: 0.6 mS falling to -1 mS at 200 MHz, 9 pF falling toward 7 pF
    capacitance = 9e-12 - 2e-12 * SWEEP / (SWEEP + 30e6)
    conductance = 0.6e-3 - 0.4e-3 * (SWEEP / 1e8) ** 2
    zod = 2 / (conductance + 2j * np.pi * SWEEP * capacitance)
    write_wrdata(folder / "outcap.txt", "frequency", SWEEP, [("zod", zod)])


def make_noise(folder):
    frequency = np.logspace(np.log10(1.3e3), 9, 40)
    density = 3e-12 * np.sqrt(1 + (frequency / 10e6) ** 2) * np.sqrt(1 + 1e6 / frequency)
    write_wrdata(folder / "noise.txt", "frequency", frequency, [("inoise_spectrum", density)])


def make_startup(folder, outp_first=True):
    time = uneven_time(5e-6, 20e-9)
    drift = (time - 4e-6) / 1e-6
    high, low = 0.65 + 0.01 * drift, 0.55 - 0.02 * drift
    outp, outn = (high, low) if outp_first else (low, high)
    vcm = 0.59 + 0.005 * drift
    write_wrdata(folder / "startup.txt", "time", time,
                 [("outp", outp), ("outn", outn), ("vcm", vcm)])


def make_power(folder):
    time = uneven_time(7e-6, 30e-9)
    supply = np.minimum(time / 1e-6, 1) * 1.2
    # a current ramp, 2 mA at the middle of the window and 1.5 mA at the middle of the record
    current = -(2e-3 + 1e-3 * (time - 4e-6) / 1e-6)
    write_wrdata(folder / "power.txt", "time", time, [("v(vdd)", supply), ("i(vdd)", current)])


MAKERS = {"ac": make_ac, "loop": make_loop, "stability": make_stability, "xc": make_xc,
          "hd3": make_hd3, "tran": make_tran, "outcap": make_outcap, "noise": make_noise, "startup": make_startup,
          "power": make_power}

EXPECTED = {
    "ac": {"bw_mhz": 40 * np.sqrt(10 ** 0.301 - 1), "zt_kohm": 2 / np.sqrt(1 + (1 / 40) ** 2)},
    "loop": {"gain_db": 20 * np.log10(100 / np.sqrt(2)), "gain_15m_db": 20 * np.log10(100 / np.sqrt(226))},
    "stability": {"pm_dm_deg": 30.0, "pm_cm_deg": 180 - np.degrees(np.arctan(np.sqrt(1000 ** 2 - 1)))},
    "xc": {"ratio": 0.6 / (1 + 0.01 ** 2)},
    "hd3": {"hd3_dbc": -60.0, "vod_vppd": 0.6},
    "tran": {"gain_error_pct": 10.0, "zt_kohm": 2.2},
    # the sweep's last point in the band sits at 10^8.3 Hz, just under 200 MHz
    "outcap": {"c_15m_pf": 9 - 2 * 15 / 45, "c_min_pf": 9 - 2 * 10 ** 8.3 / (10 ** 8.3 + 30e6),
               "g_min_ms": 0.6 - 0.4 * (10 ** 0.3) ** 2},
    "noise": {"in_pa": 3e-12 * np.sqrt(1.01) * np.sqrt(2) * 1e12},
    "startup": {"vod_mv": 100.0, "cm_error_mv": 10.0},
    "power": {"power_mw": 1.2 * 2.0},
}

TOLERANCE = {"bw_mhz": 2e-3, "hd3_dbc": 1e-3, "pm_dm_deg": 2e-3, "pm_cm_deg": 2e-3, "in_pa": 2e-3}

FILES = {"ac": ["ac.txt"], "loop": ["tian_diff_v.txt", "tian_diff_i.txt"],
         "stability": ["tian_diff_v.txt", "tian_diff_i.txt", "tian_single_v.txt", "tian_single_i.txt"],
         "xc": ["tian_diff_v.txt", "tian_diff_i.txt"], "hd3": ["hd3.txt"], "tran": ["tran.txt"],
         "outcap": ["outcap.txt"],
         "noise": ["noise.txt"], "startup": ["startup.txt"], "power": ["power.txt"]}


def run_inline(bench, folder, monkeypatch, capsys, wide="1", mid=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_WIDE", wide)
    if mid is None:
        monkeypatch.delenv("SIGNOFF_MID", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_MID", mid)
    code = post_module.run([bench])
    output = capsys.readouterr()
    return code, printed_figures(output.out), output.err


@pytest.mark.parametrize("bench", MAKERS)
def test_known_answer(bench, tmp_path, monkeypatch, capsys):
    MAKERS[bench](tmp_path)
    code, figures, error = run_inline(bench, tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert set(figures) == set(EXPECTED[bench])
    for name, value in EXPECTED[bench].items():
        assert figures[name] == pytest.approx(value, rel=TOLERANCE.get(name, 1e-4)), name


def test_bench_names_match_the_makers():
    assert set(post_module.BENCHES) == set(MAKERS) == set(FILES)


@pytest.mark.parametrize("phases", [(-125, -140, -150), (-150, -140, -125), (-140, -150, -125)])
def test_stability_reports_worst_crossing(phases, tmp_path, monkeypatch, capsys):
    make_stability(tmp_path, phases)
    code, figures, error = run_inline("stability", tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["pm_dm_deg"] == pytest.approx(30.0, abs=0.05)


@pytest.mark.parametrize("gain", [-0.6, 0.6, -1.2, 1.2])
def test_xc_ratio_keeps_sign(gain, tmp_path, monkeypatch, capsys):
    make_xc(tmp_path, gain)
    code, figures, error = run_inline("xc", tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["ratio"] == pytest.approx(-gain / (1 + 0.01 ** 2), rel=1e-4)


def test_startup_with_outputs_swapped(tmp_path, monkeypatch, capsys):
    make_startup(tmp_path, outp_first=False)
    code, figures, error = run_inline("startup", tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures["vod_mv"] == pytest.approx(100.0, rel=1e-4)
    assert figures["cm_error_mv"] == pytest.approx(10.0, rel=1e-4)


def test_tran_narrow_channel(tmp_path, monkeypatch, capsys):
    make_tran(tmp_path)
    code, figures, error = run_inline("tran", tmp_path, monkeypatch, capsys, wide="0")
    assert code == 0, error
    assert figures["gain_error_pct"] == pytest.approx(100 * (2200 / 8000 - 1), rel=1e-4)


def test_tran_wide_as_float(tmp_path, monkeypatch, capsys):
    make_tran(tmp_path)
    code, figures, error = run_inline("tran", tmp_path, monkeypatch, capsys, wide="0.0")
    assert code == 0, error
    assert figures["gain_error_pct"] == pytest.approx(100 * (2200 / 8000 - 1), rel=1e-4)


@pytest.mark.parametrize("wide, mid, nominal", [("0", "1", 4000), ("0.0", "1.0", 4000), ("1", "1", 2000),
                                               ("0", "0", 8000)])
def test_tran_in_each_range(wide, mid, nominal, tmp_path, monkeypatch, capsys):
    make_tran(tmp_path)
    code, figures, error = run_inline("tran", tmp_path, monkeypatch, capsys, wide=wide, mid=mid)
    assert code == 0, error
    assert figures["gain_error_pct"] == pytest.approx(100 * (2200 / nominal - 1), rel=1e-4)


@pytest.mark.parametrize("mid", ["", "2", "0.5"])
def test_tran_bad_mid_fails(mid, tmp_path, monkeypatch, capsys):
    make_tran(tmp_path)
    code, figures, error = run_inline("tran", tmp_path, monkeypatch, capsys, wide="0", mid=mid)
    assert code != 0 and not figures
    assert "SIGNOFF_MID" in error


def test_hd3_of_the_mid_range_reads_its_own_tone(tmp_path, monkeypatch, capsys):
    make_hd3(tmp_path, tone=2.5e6)
    code, figures, error = run_inline("hd3", tmp_path, monkeypatch, capsys, wide="0", mid="1")
    assert code == 0, error
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["vod_vppd"] == pytest.approx(0.6, rel=1e-4)


def test_hd3_of_the_wide_range_read_as_mid_is_not_its_figure(tmp_path, monkeypatch, capsys):
    make_hd3(tmp_path)
    code, figures, error = run_inline("hd3", tmp_path, monkeypatch, capsys, wide="0", mid="1")
    assert code != 0 or abs(figures["hd3_dbc"] + 60.0) > 3


@pytest.mark.parametrize("wide", ["", "2", "yes", "0.5", "nan"])
def test_tran_bad_wide_fails(wide, tmp_path, monkeypatch, capsys):
    make_tran(tmp_path)
    code, figures, error = run_inline("tran", tmp_path, monkeypatch, capsys, wide=wide)
    assert code != 0 and not figures
    assert "SIGNOFF_WIDE" in error


def test_power_with_reversed_current_fails(tmp_path, monkeypatch, capsys):
    make_power(tmp_path)
    path = tmp_path / "power.txt"
    lines = path.read_text().splitlines()
    flipped = [lines[0]] + [line.replace(" -", " +") for line in lines[1:]]
    path.write_text("\n".join(flipped) + "\n")
    code, figures, error = run_inline("power", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "sign of i(vdd)" in error


# DAMAGED INPUTS
def drop_last_vector(lines):
    header = lines[0].split()
    count = 2 if header[-1] == header[-2] else 1
    return [" ".join(line.split()[:-count]) for line in lines]


def garble(lines):
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[1] = fields[1].replace("e", "x")
    return lines[:middle] + [" ".join(fields)] + lines[middle + 1:]


def not_a_number(lines):
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[-1] = "nan"
    return lines[:middle] + [" ".join(fields)] + lines[middle + 1:]


def truncate(lines):
    return lines[:4]


DAMAGE = {"missing column": drop_last_vector, "garbled line": garble, "nan": not_a_number,
          "short record": truncate}


@pytest.mark.parametrize("damage", DAMAGE)
@pytest.mark.parametrize("bench,file", [(bench, file) for bench, files in FILES.items() for file in files])
def test_damaged_file_fails(bench, file, damage, tmp_path, monkeypatch, capsys):
    MAKERS[bench](tmp_path)
    path = tmp_path / file
    path.write_text("\n".join(DAMAGE[damage](path.read_text().splitlines())) + "\n")
    code, figures, error = run_inline(bench, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert not figures
    assert error.startswith("adavir.post: ")


@pytest.mark.parametrize("bench,file", [(bench, file) for bench, files in FILES.items() for file in files])
def test_missing_file_fails(bench, file, tmp_path, monkeypatch, capsys):
    MAKERS[bench](tmp_path)
    (tmp_path / file).unlink()
    code, figures, error = run_inline(bench, tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "file is missing" in error


@pytest.mark.parametrize("bench", ["tran", "hd3"])
def test_record_shorter_than_four_periods_fails(bench, tmp_path, monkeypatch, capsys):
    MAKERS[bench](tmp_path)
    path = tmp_path / f"{bench}.txt"
    lines = path.read_text().splitlines()
    tone = 1e6 if bench == "tran" else 5e6
    kept = [line for line in lines[1:] if float(line.split()[0]) < 3.9 / tone]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    code, figures, error = run_inline(bench, tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "shorter than 4 periods" in error


def test_startup_ending_before_read_time_fails(tmp_path, monkeypatch, capsys):
    make_startup(tmp_path)
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 3.9e-6]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    code, figures, error = run_inline("startup", tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "misses 4e-06 s" in error


# COMMAND LINE
def test_exit_code_and_stderr(tmp_path):
    make_ac(tmp_path)
    code, figures, error = post("ac", tmp_path)
    assert code == 0 and error == ""
    assert figures["bw_mhz"] == pytest.approx(EXPECTED["ac"]["bw_mhz"], rel=2e-3)

    (tmp_path / "ac.txt").unlink()
    code, figures, error = post("ac", tmp_path)
    assert code != 0 and not figures
    assert "ac.txt: file is missing" in error


def test_unknown_bench_fails(tmp_path):
    code, figures, error = post("nobench", tmp_path)
    assert code != 0 and "usage" in error


def test_unset_folder_fails():
    code, figures, error = post("ac", "unused", SIGNOFF_DIR=None)
    assert code != 0 and "SIGNOFF_DIR is not set" in error


def test_absent_folder_fails(tmp_path):
    code, figures, error = post("ac", tmp_path / "absent")
    assert code != 0 and "not a folder" in error


# NGSPICE DECKS
def test_ac_deck(ac_rc):
    code, figures, error = post("ac", ac_rc)
    assert code == 0, error
    assert figures["bw_mhz"] == pytest.approx(50 * np.sqrt(10 ** 0.301 - 1), rel=2e-3)
    assert figures["zt_kohm"] == pytest.approx(2 / np.sqrt(1 + (1 / 50) ** 2), rel=1e-4)


def test_transient_decks(transient):
    boltzmann = 1.380649e-23
    expected = {
        "tran": {"gain_error_pct": 5.0, "zt_kohm": 2.1},
        "hd3": {"hd3_dbc": 20 * np.log10(0.1 * 0.4 ** 3 / 4 / (0.4 + 0.075 * 0.4 ** 3)),
                "vod_vppd": 2 * (0.4 + 0.075 * 0.4 ** 3)},
        "noise": {"in_pa": np.sqrt(2 * boltzmann * 300.15 / 1e3) * 1e12},
        "startup": {"vod_mv": 120.0, "cm_error_mv": 24.0},
        "power": {"power_mw": 1.2 ** 2 / 5e3 * 1e3},
    }
    for bench, figures_wanted in expected.items():
        code, figures, error = post(bench, transient)
        assert code == 0, error
        for name, value in figures_wanted.items():
            tolerance = 2e-4 if name == "hd3_dbc" else 1e-3
            assert figures[name] == pytest.approx(value, rel=tolerance), name
