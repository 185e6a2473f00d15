import os
import re
import sys
from pathlib import Path

from adavir import (RANGES, MeasurementError, environment, frequency, model, post, print_figures,
                    range_from_environment, spice)
from adavir.reader import read

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "adavir_tia.va"
OSDI = ROOT / "build" / "model" / "adavir_tia.osdi"
MODEL_NAME = "adavir_tia_model"
PINS = {"wide": (1, 0), "mid": (0, 1), "narrow": (0, 0)}   # wide and mid pin levels
OTA_CORE_CELL = ROOT / "cells" / "ota_core.sch"
NEGCAP_NETLIST = ROOT / "build" / "xschem" / "negcap.spice"
BANDWIDTH_DROP_DB = 3.01
HD3_PERIODS = 10                # of the tone, as bench hd3 runs

# The first operating point only places the bank's DC levels, so the sinks' drop
# at the gates uses a round resistance there and the bank's own Rf afterwards.
FIRST_RDC = 1e3                 # Ohm

OP_VALUES = ("outp_v", "outn_v", "gp_v", "gn_v", "tapp_v", "tapn_v", "vcm_v", "cmc_v", "iref_v",
             "nb_v", "pb_v", "supply_i", "iref_i")
EDGE_VALUES = ("own_i", "narrow_i")
TOKEN = re.compile(r"@[A-Z_]+@")
NEGCAP_SUBCIRCUIT = re.compile(r"^[ \t]*\.subckt[ \t]+negcap[ \t]+([^\n]*)$", re.IGNORECASE | re.MULTILINE)
NEGCAP_SYMBOL = re.compile(r"^C \{negcap\.sym\}", re.MULTILINE)
NEGCAP_NODES = {"vdd": "vdd", "vss": "0", "outp": "outp", "outn": "outn", "nb": "nb", "pb": "pb"}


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
def negcap_source(netlist):
    """The include line and the port list of negcap, or None for a core without the stage.

    An extracted ota_core is flat, so its netlist no longer holds negcap. Where the ota_core
    schematic places the stage, its own run then takes the netlist that make netlist writes.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} is missing")
    match = NEGCAP_SUBCIRCUIT.search(netlist.read_text())
    include = ""
    if match is None:
        if not OTA_CORE_CELL.is_file() or not NEGCAP_SYMBOL.search(OTA_CORE_CELL.read_text()):
            return None
        if NEGCAP_NETLIST.is_file():
            match = NEGCAP_SUBCIRCUIT.search(NEGCAP_NETLIST.read_text())
        if match is None:
            raise MeasurementError(f"{netlist} holds no negcap and {NEGCAP_NETLIST} is missing or "
                                   "holds none, run make netlist")
        print(f"adavir.modelbench: negcap from {NEGCAP_NETLIST}, its schematic", file=sys.stderr)
        include = f".include {NEGCAP_NETLIST}"
    ports = match.group(1).split()
    unknown = [port for port in ports if port not in NEGCAP_NODES]
    if unknown:
        raise MeasurementError(f"negcap has ports {', '.join(unknown)} that its deck does not drive")
    return include, " ".join(NEGCAP_NODES[port] for port in ports)


def negcap_parameters(folder, common, op, source):
    """The stage's model parameters and its differential and common-mode admittance, or None."""
    if source is None:
        return dict(model.NO_NEGCAP), None
    include, ports = source
    simulate("negcap.sp", folder, dict(
        common, NEGCAP=include, PORTS=ports, NB=f"{op['nb_v']:.9f}", PB=f"{op['pb_v']:.9f}",
        OUTP=f"{op['outp_v']:.9f}", OUTN=f"{op['outn_v']:.9f}"))
    currents = {"i(vop)": "complex", "i(von)": "complex"}
    sweep, differential, common_mode = model.negcap_records(
        read(folder / "negcap_differential.txt", "frequency", currents),
        read(folder / "negcap_common.txt", "frequency", currents))
    return model.fit_negcap(sweep, differential, common_mode), (differential, common_mode)


def block_parameters(folder, label, common, negcap):
    wide, mid = PINS[label]
    tokens = dict(common, WIDE=wide, MID=mid)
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

    held = dict(tokens, OUTP=f"{op['outp_v']:.9f}", OUTN=f"{op['outn_v']:.9f}",
                GP=f"{op['gp_v']:.9f}", GN=f"{op['gn_v']:.9f}", CMC=f"{op['cmc_v']:.9f}")
    pair = simulate("pair.sp", folder / label / "pair", held)
    step = read(pair / "pair.txt", "v-sweep", {"idiff": "real"})
    side = simulate("output.sp", folder / label / "output", held)
    swing = read(side / "output_side.txt", "v-sweep", {"idiff": "real"})
    edge = simulate("edge.sp", folder / label / "edge", held)
    parameters.update(model.fit_edge(model.read_values(edge / "edge.txt", EDGE_VALUES)))
    parameters.update(model.fit_levels(op, rdc, parameters["ixc"]))

    currents = {name: "complex" for name in ("i(vgp)", "i(vgn)", "i(vop)", "i(von)")}
    gate = read(ota_folder / "gate.txt", "frequency", currents)
    output = read(ota_folder / "output.txt", "frequency",
                  dict(currents, **{"v(tapp)": "complex", "v(tapn)": "complex"}))
    together = read(ota_folder / "common.txt", "frequency", {"i(vop)": "complex", "i(von)": "complex"})
    stage, negcap_admittance = negcap_parameters(folder / label / "negcap", common, op, negcap)
    parameters.update(stage)
    parameters.update(model.fit_ota(gate, output, together, (step.scale, step["idiff"]),
                                    (swing.scale, swing["idiff"]), negcap_admittance))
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
    # Plain rows of this bench leave wide unset, which means the wide range here and in post.hd3.
    os.environ.setdefault("SIGNOFF_WIDE", "1")
    selected = range_from_environment()
    common = {"HEADER": environment("SIGNOFF_HEADER"), "NETLIST": environment("SIGNOFF_NETLIST"),
              "ROOT": ROOT}
    osdi = osdi_file()
    negcap = negcap_source(common["NETLIST"])

    ranges = {label: block_parameters(folder, label, common, negcap) for label in RANGES}
    card = folder / "adavir_tia_parameters.spice"
    card.write_text(model.model_card(MODEL_NAME, ranges))

    wide, mid = PINS[selected]
    compare = folder / "compare"
    simulate("tia.sp", compare, dict(common, WIDE=wide, MID=mid))
    tone = post.HD3_TONE[selected]
    simulate("model.sp", compare, dict(common, WIDE=wide, MID=mid, PARAMETERS=card, OSDI=osdi,
                                       TONE=f"{tone:g}", STOP=f"{HD3_PERIODS / tone:g}"))
    transistors = transimpedance_bandwidth(compare / "tia.txt")
    behavioural = transimpedance_bandwidth(compare / "model.txt")
    distortion = post.hd3(compare)

    print_figures({
        "bw_error_pct": model.bandwidth_error(behavioural, transistors),
        "bw_model_mhz": behavioural / 1e6,
        "bw_transistors_mhz": transistors / 1e6,
        "hd3_model_dbc": distortion["hd3_dbc"],
    })


def run():
    try:
        main()
    except MeasurementError as error:
        print(f"adavir.modelbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
