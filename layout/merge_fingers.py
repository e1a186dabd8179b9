#!/usr/bin/env python3
# Merge parallel fingers of an extracted netlist

import re
import sys
from pathlib import Path

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_mosfet(line):
    """Name, terminals, model and parameters of one extracted MOSFET line, or None for other lines."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOSFETS:
        return None
    parameters = {}
    for word in words[6:]:
        found = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", word)
        if not found:
            raise MergeError(f"cannot read '{word}' in: {line}")
        parameters[found.group(1).lower()] = float(found.group(2))
    missing = {"w", "l", *JUNCTIONS} - set(parameters)
    if missing:
        raise MergeError(f"{', '.join(sorted(missing))} missing in: {line}")
    if parameters.get("nf", 1) != 1 or "m" in parameters or "mult" in parameters:
        raise MergeError(f"a finger must be a single device: {line}")
    drain, gate, source, body = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": words[5], "parameters": parameters}


def merge(lines):
    """Lines with equal fingers in parallel merged into multi-finger devices and shorted dummies dropped."""
    groups = {}
    order = []
    kept = []
    for line in lines:
        device = parse_mosfet(line)
        if device is None:
            kept.append(line)
            continue

        # Drop a dummy whose terminals all sit on one net, since it carries no current
        if len({device["drain"], device["gate"], device["source"], device["body"]}) == 1:
            continue

        # Orient each finger by its diffusion nets, so that fingers mirrored in the layout join
        parameters = dict(device["parameters"])
        drain, source = device["drain"], device["source"]
        if source < drain:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        key = (device["model"], drain, device["gate"], source, device["body"], parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": device["name"], "count": 0, **{name: 0.0 for name in JUNCTIONS}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for name in JUNCTIONS:
            group[name] += parameters[name]

    # Write each group as one device of its fingers
    merged = []
    for key in order:
        model, drain, gate, source, body, width, length = key
        group = groups[key]
        junctions = " ".join(f"{name}={group[name]:.6g}" for name in JUNCTIONS)
        merged.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={width * group['count']:.6g} "
                      f"l={length:.6g} nf={group['count']} {junctions}")
    return kept, merged


def rewrite(text):
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not any(line.lower().startswith(".subckt") for line in lines) or len(ends) != 1:
        raise MergeError("expected one .subckt and one .ends")
    kept, merged = merge(lines[:ends[0]])
    header = ["* parallel fingers merged by layout/merge_fingers.py"]
    return "\n".join(header + kept + merged + lines[ends[0]:]) + "\n"


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: merge_fingers.py OUTPUT_FOLDER EXTRACTED.spice [EXTRACTED.spice ...]")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for path in map(Path, sys.argv[2:]):
        if not path.exists():
            sys.exit(f"merge_fingers.py: {path} is missing")
        try:
            text = rewrite(path.read_text())
        except MergeError as error:
            sys.exit(f"merge_fingers.py: {path}: {error}")
        before = sum(parse_mosfet(line) is not None for line in path.read_text().splitlines())
        after = sum(" nf=" in line for line in text.splitlines())
        (folder / path.name).write_text(text)
        print(f"{path.name}: {before} MOSFET fingers merged into {after} devices")


if __name__ == "__main__":
    main()
