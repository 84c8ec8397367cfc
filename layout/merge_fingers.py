"""Merges the parallel MOS fingers of an extracted netlist into one device each.

Magic extracts every gate stripe as its own transistor, so a drawn core holds three times the
devices of its schematic and simulates four times slower. Fingers that share drain, gate, source,
bulk, model, width and length become one device with m set to their count and the mean junction
areas and perimeters of its fingers, so the sums are kept. The fingers of a varactor or of a MOS
capacitor, with drain and source on one net, share that net's junctions equally between the two.
Magic gives a net's whole junction to one of its devices, so a MOS capacitor on vss can carry that
of every vss source, which its shorted junction leaves harmless. The kit scales mismatch by m times
the area, so such a device draws its mismatch as one device of the whole area. ng is not used,
because the device models take given junction areas as they are and would read them per finger.
Devices with all four terminals on one net are dummies and are dropped. Every capacitor and resistor
is kept as extracted.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
JUNCTIONS = (("ad", "as"), ("pd", "ps"))
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    values = OrderedDict()
    for item in text.split():
        name, _, value = item.partition("=")
        if not value:
            raise ValueError(f"cannot read the parameter {item!r}")
        values[name.lower()] = value
    return values


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if drain == gate == source == bulk:
            continue
        for field in ("m", "ng"):
            if field in values and number(values[field]) != 1:
                raise ValueError(f"{name}: {field} other than 1 is not merged")
        # Drain and source swap from finger to finger
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model.lower(), values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "values": values, "count": 0,
                           "junction": {field: dict.fromkeys(ends, 0.0) for pair in JUNCTIONS for field in pair}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        # Junctions follow their net, whichever end of the finger it is
        for drain_field, source_field in JUNCTIONS:
            group["junction"][drain_field][drain] += number(values[drain_field])
            group["junction"][source_field][source] += number(values[source_field])

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        values = OrderedDict(group["values"])
        drain, _, source, _ = group["nodes"]
        count = group["count"]
        # A varactor has drain and source on one net, whose junctions are then split between them
        shares = 2 if drain == source else 1
        for drain_field, source_field in JUNCTIONS:
            both = {net: group["junction"][drain_field][net] + group["junction"][source_field][net] for net in (drain, source)}
            values[drain_field] = f"{both[drain] / count / shares:.6g}"
            values[source_field] = f"{both[source] / count / shares:.6g}"
        values["m"] = str(count)
        fields = " ".join(f"{name}={value}" for name, value in values.items())
        text.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']} {fields}\n")
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{argv[1]} holds no subcircuit")
        merged = merge(lines)
    except (OSError, ValueError, KeyError) as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
