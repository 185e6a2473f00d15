import re
import sys
from pathlib import Path

from adavir import MeasurementError, environment, frequency, model, post, range_setting, spice, tian
from adavir.reader import read

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "adavir_tia.va"
OSDI = ROOT / "build" / "model" / "adavir_tia.osdi"
MODEL_NAME = "adavir_tia_model"
RANGES = {"wide": 1, "narrow": 0}
BANDWIDTH_DROP_DB = 3.01

# The first operating point only places the bank's DC levels, so the sinks' drop
# at the gates uses a round resistance there and the bank's own Rf afterwards.
FIRST_RDC = 1e3                 # Ohm

OP_VALUES = ("outp_v", "outn_v", "gp_v", "gn_v", "tapp_v", "tapn_v", "vcm_v", "iref_v",
             "supply_i", "iref_i")
TOKEN = re.compile(r"@[A-Z_]+@")


# DECKS
def render(template, folder, tokens):
    text = (DECKS / template).read_text()
    for name, value in tokens.items():
        text = text.replace(f"@{name}@", str(value))
    left = TOKEN.findall(text)
    if left:
        raise MeasurementError(f"{template}: {', '.join(sorted(set(left)))} not filled in")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / template
    deck.write_text(text)
    return deck


def simulate(template, folder, tokens):
    deck = render(template, folder, tokens)
    spice.spiceinit(folder)
    return spice.run(deck)


# BLOCKS
def block_parameters(folder, label, wide, common):
    tokens = dict(common, WIDE=wide)
    ota_folder = folder / label / "ota"

    first = simulate("ota.sp", folder / label / "op", dict(tokens, RDC=FIRST_RDC, DC_ONLY=1))
    levels = model.read_values(first / "op.txt", OP_VALUES)

    bank = simulate("bank.sp", folder / label / "bank", dict(
        tokens, SUM=f"{(levels['gp_v'] + levels['gn_v']) / 2:.6f}",
        OUT=f"{(levels['outp_v'] + levels['outn_v']) / 2:.6f}"))
    complex_pair = {"i(vsum)": "complex", "i(vout)": "complex"}
    parameters = model.fit_bank(read(bank / "bank_sum.txt", "frequency", complex_pair),
                                read(bank / "bank_out.txt", "frequency", complex_pair))

    rdc = parameters["rf"]
    simulate("ota.sp", ota_folder, dict(tokens, RDC=f"{rdc:.6e}", DC_ONLY=0))
    op = model.read_values(ota_folder / "op.txt", OP_VALUES)
    parameters.update(model.fit_levels(op, rdc))

    pair = simulate("pair.sp", folder / label / "pair", dict(
        tokens, OUTP=f"{op['outp_v']:.9f}", OUTN=f"{op['outn_v']:.9f}",
        GP=f"{op['gp_v']:.9f}", GN=f"{op['gn_v']:.9f}"))
    step = read(pair / "pair.txt", "v-sweep", {"idiff": "real"})
    side = simulate("output.sp", folder / label / "output", dict(
        tokens, OUTP=f"{op['outp_v']:.9f}", OUTN=f"{op['outn_v']:.9f}",
        GP=f"{op['gp_v']:.9f}", GN=f"{op['gn_v']:.9f}"))
    swing = read(side / "output_side.txt", "v-sweep", {"idiff": "real"})

    currents = {name: "complex" for name in ("i(vgp)", "i(vgn)", "i(vop)", "i(von)")}
    gate = read(ota_folder / "gate.txt", "frequency", currents)
    output = read(ota_folder / "output.txt", "frequency",
                  dict(currents, **{"v(tapp)": "complex", "v(tapn)": "complex"}))
    loop_sweep, loop = tian.load(ota_folder, "single", "single")
    parameters.update(model.fit_ota(gate, output, (step.scale, step["idiff"]),
                                    (swing.scale, swing["idiff"]), loop_sweep, loop))
    return parameters


# COMPARISON
def transimpedance_bandwidth(path):
    record = read(path, "frequency", {"zt": "complex"})
    return frequency.bandwidth(record.scale, record["zt"], BANDWIDTH_DROP_DB)


def osdi_file():
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing, run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasurementError(f"{OSDI} is older than {SOURCE.name}, run make model")
    return OSDI


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    wide = range_setting(environment("SIGNOFF_WIDE", "1"))
    common = {"HEADER": environment("SIGNOFF_HEADER"), "NETLIST": environment("SIGNOFF_NETLIST"),
              "ROOT": ROOT}
    osdi = osdi_file()

    ranges = {label: block_parameters(folder, label, value, common)
              for label, value in RANGES.items()}
    card = folder / "adavir_tia_parameters.spice"
    card.write_text(model.model_card(MODEL_NAME, ranges))

    compare = folder / "compare"
    simulate("tia.sp", compare, dict(common, WIDE=wide))
    simulate("model.sp", compare, dict(common, WIDE=wide, PARAMETERS=card, OSDI=osdi))
    transistors = transimpedance_bandwidth(compare / "tia.txt")
    behavioural = transimpedance_bandwidth(compare / "model.txt")
    distortion = post.hd3(compare)

    figures = {
        "bw_error_pct": model.bandwidth_error(behavioural, transistors),
        "bw_model_mhz": behavioural / 1e6,
        "bw_transistors_mhz": transistors / 1e6,
        "hd3_model_dbc": distortion["hd3_dbc"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run():
    try:
        main()
    except MeasurementError as error:
        print(f"adavir.modelbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
