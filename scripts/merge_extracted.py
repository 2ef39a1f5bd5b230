#!/usr/bin/env python3
# Merge parallel devices of an extracted netlist
import argparse
import re
import sys

JUNCTIONS = (("ad", "as"), ("pd", "ps"))
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
MOSFET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
NAME = re.compile(r"^[A-Za-z0-9_.:/#\[\]<>$-]+$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALES[match.group(2) and match.group(2).lower()]


def instance(words, where):
    """Name, nets, model and parameters of an X line."""
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise NetlistError(f"{where}: no model name")
    name, *nets, model = words[:split]
    parameters = {}
    for word in words[split:]:
        key, equals, text = word.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: '{word}' is not key=value")
        parameters[key.lower()] = value(text, where)
    for word in nets + [model]:
        if not NAME.match(word):
            raise NetlistError(f"{where}: '{word}' is not a net or model name")
    return name, nets, model, parameters


def read(path):
    """Every line of the netlist, as text or as a parsed MOSFET."""
    with open(path) as handle:
        raw = handle.read().splitlines()

    # Join continuation lines
    lines = []
    for number, line in enumerate(raw, 1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith(("*", ".")) or not lines[-1][1].strip():
                raise NetlistError(f"{path}:{number}: continuation of nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    items = []
    subcircuits = 0
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        first = words[0].lower() if words else ""

        if not words or first.startswith("*"):
            items.append(line)
        elif first == ".subckt":
            subcircuits += 1
            items.append(line)
        elif first in (".ends", ".end"):
            items.append(line)
        elif first[0] in "cr" and len(words) == 4:
            value(words[3], where)
            items.append(line)
        elif first[0] == "x":
            name, nets, model, parameters = instance(words, where)
            if not MOSFET_MODEL.match(model):
                items.append(line)
                continue
            if len(nets) != 4:
                raise NetlistError(f"{where}: {model} needs 4 nets, has {len(nets)}")
            if "m" in parameters or "mult" in parameters:
                raise NetlistError(f"{where}: {name} already has m or mult")
            items.append((name, nets, model, parameters))
        else:
            raise NetlistError(f"{where}: cannot read '{line.strip()}'")

    if subcircuits != 1:
        raise NetlistError(f"{path}: expected one .subckt, found {subcircuits}")
    return items


def oriented(nets, parameters):
    """Drain and source in name order, with their junctions swapped to match.

    The kit's MOSFETs are symmetric, so a finger drawn the other way round is the
    same device once ad/pd go with the net that is now first.
    """
    drain, gate, source, bulk = nets
    if drain <= source:
        return nets, parameters
    swapped = dict(parameters)
    for drain_key, source_key in JUNCTIONS:
        swapped[drain_key] = parameters.get(source_key, 0.0)
        swapped[source_key] = parameters.get(drain_key, 0.0)
    return [source, gate, drain, bulk], swapped


def merge(items):
    """Output lines, with the MOSFETs kept, the instances they became and the dummies dropped."""
    sets = {}
    merged = []
    dropped = 0
    for item in items:
        if isinstance(item, str):
            merged.append(item)
            continue
        name, nets, model, parameters = item

        # Drop shorted dummies
        if len(set(nets)) == 1:
            dropped += 1
            continue

        nets, parameters = oriented(nets, parameters)
        size = tuple(sorted((k, v) for k, v in parameters.items() if k not in JUNCTION_KEYS))
        key = (model, tuple(nets), size)
        if key not in sets:
            sets[key] = [name, nets, model, parameters, []]
            merged.append(sets[key])
        sets[key][4].append(parameters)

    lines = []
    for item in merged:
        if isinstance(item, str):
            lines.append(item)
            continue
        name, nets, model, parameters, members = item
        count = len(members)
        words = [name, *nets, model]
        for key, number in parameters.items():
            if key in JUNCTION_KEYS:
                number = sum(member.get(key, 0.0) for member in members) / count
            words.append(f"{key}={number:.9g}")

        # Set both mult and m to the count. The kit's MOSFET subcircuits use mult only in
        # the mismatch term, AGAUSS(0,1.0,1)/sqrt(l*w*mult) in delvto or swx_vth
        # (libs.tech/combined/continuous/models_fet.spice, lines 3426, 10041, 27249 and
        # 31462 for nfet_01v8_lvt, nfet_01v8, pfet_01v8_lvt and pfet_01v8), and never
        # pass it to the inner M line. So m multiplies the device and mult divides its
        # one draw by sqrt(N), as for N independent fingers in parallel.
        if count > 1:
            words += [f"mult={count}", f"m={count}"]
        lines.append(" ".join(words))

    devices = sum(len(item[4]) for item in merged if not isinstance(item, str))
    instances = sum(1 for item in merged if not isinstance(item, str))
    return lines, devices, instances, dropped


def main():
    parser = argparse.ArgumentParser(description="Merge parallel MOSFETs of an extracted netlist")
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("output", help="merged netlist to write")
    arguments = parser.parse_args()

    try:
        items = read(arguments.netlist)
    except (OSError, NetlistError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1

    lines, devices, instances, dropped = merge(items)
    capacitors = sum(1 for line in lines if line[:1].lower() == "c")
    with open(arguments.output, "w") as handle:
        handle.write("* Parallel MOSFETs merged and shorted dummies dropped\n")
        handle.write("\n".join(lines) + "\n")

    print(f"merge_extracted: {devices} MOSFETs merged into {instances} instances, "
          f"{dropped} shorted dummies dropped, {capacitors} capacitors kept, "
          f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
