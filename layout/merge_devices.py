"""Merge a drawn cell's extracted finger-by-finger devices for simulation.

Magic writes every finger of a transistor and every segment of a folded
resistor as a device of its own, about 300 transistors and 50 resistor segments
a cell, which makes a calibration transient eight times slower than the
schematic. Fingers that share all their nets become one device with their
widths, fingers and junction areas summed. Resistor segments stay as drawn, and
parasitic capacitors between the same two nets are summed.
"""

import re
import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def parse(lines):
    """Header comments and the devices as (name, nets, model, params)."""
    head, devices = [], []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        words = line.split()
        if not words or line.startswith("*"):
            head.append(line)
        elif words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        elif words[0][0] in "Xx":
            split = next(i for i, word in enumerate(words) if "=" in word) if "=" in line else len(words)
            params = dict(word.split("=", 1) for word in words[split:])
            devices.append((words[0], [net_name(net) for net in words[1:split - 1]], words[split - 1], params))
        elif words[0][0] in "Cc":
            devices.append((words[0], [net_name(net) for net in words[1:3]], "C", {"value": words[3]}))
        else:
            raise NetlistError(f"unexpected line: {line}")
    return head, devices


def net_name(net):
    """Magic names unlabelled nets after a device pin (M8.2/S); keep node names plain."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def merge_transistors(devices):
    groups = {}
    for name, nets, model, params in devices:
        drain, gate, source, bulk = nets
        key = (model, params["l"], gate, bulk, frozenset((drain, source)))
        fingers = int(params.get("ng", "1"))
        areas = {k: number(params[k]) for k in ("ad", "as", "pd", "ps")}
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "other": params}
        group = groups[key]
        if drain != group["drain"]:
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        group["w"] += number(params["w"])
        group["ng"] += fingers
        for k in areas:
            group[k] += areas[k]
    lines = []
    for (model, length, gate, bulk, _), group in groups.items():
        extra = " ".join(f"{k}={v}" for k, v in group["other"].items()
                         if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                     f"w={group['w'] * 1e6:.4g}u l={length} ng={group['ng']} ad={group['ad'] * 1e12:.5g}p "
                     f"as={group['as'] * 1e12:.5g}p pd={group['pd'] * 1e6:.5g}u ps={group['ps'] * 1e6:.5g}u {extra}")
    return lines


def resistor_lines(resistors):
    """Every rppd segment as drawn. Each carries its own two contact heads, which a
    chain merged into one resistor of the summed length would leave out."""
    return [f"{name} {' '.join(nets)} {model} " + " ".join(f"{k}={v}" for k, v in params.items())
            for name, nets, model, params in resistors]


def merge_capacitors(capacitors):
    total = defaultdict(float)
    for _, (a, b), _, params in capacitors:
        if a != b:
            total[tuple(sorted((a, b)))] += number(params["value"])
    return [f"Cm{k} {a} {b} {value:.6g}" for k, ((a, b), value) in enumerate(sorted(total.items()))]


def merge(text, subckt):
    head, devices = parse(text.splitlines())
    ports = subckt.split()[2:]
    transistors = [d for d in devices if d[2] in MOS]
    resistors = [d for d in devices if d[2] == "rppd"]
    capacitors = [d for d in devices if d[2] == "C"]
    mims = [d for d in devices if d[2] == "cap_cmim"]
    if len(transistors) + len(resistors) + len(capacitors) + len(mims) != len(devices):
        raise NetlistError("unexpected device model in " + ", ".join(sorted({d[2] for d in devices})))

    fixed = set()
    for _, nets, _, _ in transistors + mims:
        fixed.update(nets)
    missing = [port for port in ports if port not in fixed and not any(port in d[1][:2] for d in resistors)]
    if missing:
        raise NetlistError(f"ports with no device in the extraction: {missing}")
    fixed.update(ports)
    resistors = resistor_lines(resistors)
    mim_lines = [f"{name} {' '.join(nets)} {model} " + " ".join(f"{k}={v}" for k, v in params.items())
                 for name, nets, model, params in mims]
    capacitor_lines = merge_capacitors(capacitors)

    # Nets that only parasitic capacitors reach get a high resistance to ground
    # so that the operating point is defined.
    reached = set(fixed)
    for line in resistors:
        reached.update(line.split()[1:4])
    islands = sorted({net for line in capacitor_lines for net in line.split()[1:3]} - reached)
    ties = [f"Rfloat{k} {net} 0 1e15" for k, net in enumerate(islands)]

    body = merge_transistors(transistors) + resistors + mim_lines + capacitor_lines + ties
    return "\n".join(["* Generated by layout/merge_devices.py from Magic's extraction; do not edit."]
                      + [line for line in head if line] + [subckt] + body + [".ends", ""])


def schematic_subckt(path, cell):
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(f".subckt {cell} "):
                return line.strip()
    raise NetlistError(f"no .subckt {cell} in {path}")


if __name__ == "__main__":
    source, schematic, cell, target = sys.argv[1:5]
    with open(source) as handle:
        merged = merge(handle.read(), schematic_subckt(schematic, cell))
    with open(target, "w") as handle:
        handle.write(merged)
