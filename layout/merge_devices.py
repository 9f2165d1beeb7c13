"""Merge a drawn cell's extracted finger-by-finger devices for simulation.

Magic writes every finger of a transistor and every segment of a folded
resistor as a device of its own, about 300 transistors and 50 resistor segments
a cell, which makes a calibration transient eight times slower than the
schematic. Fingers that share all their nets become one device with their
widths, fingers and junction areas summed, and a chain of resistor segments
joined only to each other becomes one resistor of their summed length. Every
parasitic capacitor is kept; one on a node inside a merged chain moves to the
two ends in proportion to its place along the chain.

Chains are merged only on request (the integrator), because a merged chain
keeps two contact heads where the drawn one has two a segment, about 2 % of a
resistor of 12 um segments. That is left out of the integrator's common-mode
sense resistors, whose segments as drawn made the OTA bench's operating points
fall back to transient. Every other cell keeps its segments, so Rref keeps its
heads.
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


def merge_resistors(resistors, fixed):
    """Chains of rppd segments through nodes that nothing else touches, as single resistors.

    fixed holds the ports and every net that a device other than a resistor
    segment or a parasitic capacitor reaches. Returns the resistor lines and a
    map from each inner node to its two chain ends and the weight of the first.
    """
    ends = defaultdict(list)
    for index, (_, nets, _, _) in enumerate(resistors):
        for net in nets[:2]:
            ends[net].append(index)
    inner = {net for net, touching in ends.items() if len(touching) == 2 and net not in fixed}

    lines, moved, seen = [], {}, set()
    for start, (name, nets, model, params) in enumerate(resistors):
        if start in seen or (nets[0] in inner and nets[1] in inner):
            continue
        # Walk from an outer end through inner nodes.
        first = nets[1] if nets[0] in inner else nets[0]
        chain, nodes, node, index = [], [], first, start
        while True:
            seen.add(index)
            segment = resistors[index]
            chain.append(segment)
            a, b = segment[1][:2]
            node = b if a == node else a
            if node not in inner:
                break
            nodes.append(node)
            index = next(i for i in ends[node] if i not in seen)
        bodies = {segment[1][2] for segment in chain}
        widths = {segment[3]["w"] for segment in chain}
        if len(bodies) != 1 or len(widths) != 1:
            raise NetlistError(f"chain from {name} mixes bodies or widths")
        lengths = [number(segment[3]["l"]) for segment in chain]
        total = sum(lengths)
        last, along = node, 0.0
        for inner_node, length in zip(nodes, lengths):
            along += length
            moved[inner_node] = (first, last, 1 - along / total)
        extra = " ".join(f"{k}={v}" for k, v in params.items() if k not in ("l", "w"))
        lines.append(f"{name} {first} {last} {bodies.pop()} {model} l={total * 1e6:.5g}u w={widths.pop()} {extra}".rstrip())
    if len(seen) != len(resistors):
        raise NetlistError("a resistor chain closes on itself")
    return lines, moved


def merge_capacitors(capacitors, moved):
    total = defaultdict(float)
    for _, (a, b), _, params in capacitors:
        value = number(params["value"])
        for net_a, share_a in spread(a, moved):
            for net_b, share_b in spread(b, moved):
                if net_a != net_b:
                    total[tuple(sorted((net_a, net_b)))] += value * share_a * share_b
    return [f"Cm{k} {a} {b} {value:.6g}" for k, ((a, b), value) in enumerate(sorted(total.items()))]


def spread(net, moved):
    if net not in moved:
        return [(net, 1.0)]
    first, last, weight = moved[net]
    return [(first, weight), (last, 1.0 - weight)]


def device_lines(devices):
    """Devices as extracted, one line each."""
    return [f"{name} {' '.join(nets)} {model} " + " ".join(f"{k}={v}" for k, v in params.items())
            for name, nets, model, params in devices]


def merge(text, subckt, merge_chains):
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
    if merge_chains:
        resistor_lines, moved = merge_resistors(resistors, fixed)
    else:
        resistor_lines, moved = device_lines(resistors), {}
    mim_lines = device_lines(mims)
    capacitor_lines = merge_capacitors(capacitors, moved)

    # Nets that only parasitic capacitors reach get a high resistance to ground
    # so that the operating point is defined.
    reached = set(fixed)
    for line in resistor_lines:
        reached.update(line.split()[1:4])
    islands = sorted({net for line in capacitor_lines for net in line.split()[1:3]} - reached)
    ties = [f"Rfloat{k} {net} 0 1e15" for k, net in enumerate(islands)]

    body = merge_transistors(transistors) + resistor_lines + mim_lines + capacitor_lines + ties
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
        merged = merge(handle.read(), schematic_subckt(schematic, cell), "--merge-chains" in sys.argv[5:])
    with open(target, "w") as handle:
        handle.write(merged)
