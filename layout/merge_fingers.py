import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if match is None:
        raise NetlistError(f"'{text}' is no number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mos(words, number):
    if len(words) < 6:
        raise NetlistError(f"line {number}: MOS statement too short")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"line {number}: '{word}' is no parameter")
        parameters[key.lower()] = value(text)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {number}: {name} has no {key}")
    count = parameters.pop("m", 1.0)
    if count != int(count) or count < 1:
        raise NetlistError(f"line {number}: {name} has m = {count}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "parameters": parameters, "count": int(count)}


# MERGE
def merge(lines):
    statements = join_continuations(lines)
    header, body, footer = [], [], []
    state = "header"
    for number, line in enumerate(statements, start=1):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if state != "header":
                raise NetlistError(f"line {number}: second .subckt")
            header.append(line)
            state = "body"
        elif lowered.startswith(".ends"):
            if state != "body":
                raise NetlistError(f"line {number}: .ends without .subckt")
            footer.append(line)
            state = "footer"
        elif state == "body":
            body.append((number, line))
        elif line.strip():
            (header if state == "header" else footer).append(line)
    if state != "footer":
        raise NetlistError("no complete .subckt in the extraction")

    groups = defaultdict(list)
    kept, capacitors = [], []
    connected = set(header[-1].split()[2:]) if header else set()
    for number, line in body:
        words = line.split("$")[0].split()        # Magic notes floating nets after a '$'
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"line {number}: capacitor statement not understood")
            capacitors.append((words[1], words[2], value(words[3])))
        elif words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            device = parse_mos(words, number)
            # the source and drain of a finger are interchangeable, so the key sorts them
            ends = tuple(sorted((device["drain"], device["source"])))
            key = (device["model"], device["gate"], device["bulk"], ends,
                   device["parameters"]["w"], device["parameters"]["l"])
            groups[key].append(device)
            connected.update((device["drain"], device["gate"], device["source"], device["bulk"]))
        else:
            kept.append(line)
            connected.update(word for word in words[1:] if "=" not in word)
    if not groups:
        raise NetlistError("the extraction holds no MOS device")

    merged = []
    for index, (key, devices) in enumerate(groups.items()):
        first = devices[0]
        total = sum(device["count"] for device in devices)
        sums = dict.fromkeys(JUNCTION, 0.0)
        for device in devices:
            parameters = device["parameters"]
            swapped = device["drain"] != first["drain"]
            for key_name in JUNCTION:
                source_key = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key_name] if swapped else key_name
                sums[key_name] += parameters.get(source_key, 0.0) * device["count"]
        words = [f"XM{index}", first["drain"], first["gate"], first["source"], first["bulk"],
                 first["model"]]
        others = {name: number for name, number in first["parameters"].items() if name not in JUNCTION}
        # The extraction carries the fringe and overlap wiring, so the kit's own estimate is off.
        others.setdefault("pre_layout", 0.0)
        words += [f"{name}={number:.6g}" for name, number in others.items()]
        words += [f"{name}={sums[name] / total:.6g}" for name in JUNCTION]
        words.append(f"m={total}")
        merged.append(" ".join(words))
    # A resistor body that touches no terminal is a node with capacitors alone, which leaves
    # the operating point singular, so its few attofarads are dropped.
    # Magic writes the capacitors in a different order on every run, and the order moves the
    # last digits of a transient, so they are sorted by their nets.
    kept_capacitors = sorted((*sorted((first, second)), farads) for first, second, farads in capacitors
                             if farads > 0 and first in connected and second in connected)
    wiring = [f"CW{index} {first} {second} {farads:.6g}"
              for index, (first, second, farads) in enumerate(kept_capacitors)]
    return header + merged + kept + wiring + footer


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extraction")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.extraction) as handle:
            lines = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"error: {args.extraction}: {error}")
    with open(args.output, "w") as handle:
        cell = Path(args.output).stem
        handle.write(f"* {cell} extracted by Magic, parallel fingers merged by layout/merge_fingers.py\n")
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
