#!/usr/bin/env python3
"""Parallel fingers of a flat extracted netlist as one device with a multiplier.

Magic extracts every finger of the drawn TIA as a device of its own, 478 in all. Fingers that share
every net, model, length and width are the same device m times over, and the lane simulates
them so, with their diffusion areas and perimeters averaged. Resistors and capacitors are kept
as they are.
"""

import argparse
import pathlib
import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
AVERAGED = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """Nets, model and parameters of an X line of the kit's MOS, or None for anything else."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5 or not MOS.match(positional[4]):
        return None
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    drain, gate, source, bulk, model = positional
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "parameters": parameters}


def merge(text):
    """Text with every set of parallel fingers as one device, and the counts before and after."""
    lines = joined_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            continue
        parameters = device["parameters"]

        # one orientation for each pair of channel nets
        if device["drain"] > device["source"]:
            device["drain"], device["source"] = device["source"], device["drain"]
            for one, other in (("ad", "as"), ("pd", "ps")):
                parameters[one], parameters[other] = parameters.get(other, "0"), parameters.get(one, "0")

        extra = tuple(sorted((key, value) for key, value in parameters.items()
                             if key not in AVERAGED + ("m", "w", "l", "ng")))
        key = (device["model"].lower(), device["gate"], device["bulk"], device["drain"], device["source"],
               number(parameters["l"]), number(parameters["w"]), number(parameters.get("ng", "1")), extra)
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append(device)

    written = {}
    for index, key in order:
        devices = groups[key]
        first = devices[0]
        parameters = dict(first["parameters"])

        # The kit's PSP gives ng fingers about a quarter less gate and drain capacitance
        # than as many separate devices, so the fingers stay fingers and m counts them.
        count = sum(number(device["parameters"].get("m", "1")) for device in devices)
        for name in AVERAGED:
            total = sum(number(device["parameters"].get(name, "0")) * number(device["parameters"].get("m", "1"))
                        for device in devices)
            parameters[name] = f"{total / count:.6g}"
        parameters["m"] = f"{count:g}"
        fields = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"]]
        fields += [f"{name}={value}" for name, value in parameters.items()]
        written[index] = " ".join(fields)

    kept = []
    for index, line in enumerate(lines):
        if index in written:
            kept.append(written[index])
        elif parse_device(line) is None:
            kept.append(line)
    before = sum(len(devices) for devices in groups.values())
    return "\n".join(kept) + "\n", before, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    arguments = parser.parse_args()
    text = arguments.source.read_text()
    if not re.search(r"^\.subckt\b", text, re.M | re.I):
        sys.exit(f"{arguments.source}: no .subckt")
    merged, before, after = merge(text)
    if before == 0:
        sys.exit(f"{arguments.source}: no MOS device of the kit")
    merged = re.sub(r"^\*\s*(\w+), extracted by Magic", r"* \1, extracted by Magic, parallel fingers merged with m",
                    merged, count=1, flags=re.M)
    arguments.target.write_text(merged)
    print(f"{arguments.source}: {before} MOS devices, {after} after merging fingers")


if __name__ == "__main__":
    main()
