"""Merge the parallel fingers of an extracted netlist into one instance each, with m.

Magic writes every finger of a multi-finger device as its own transistor, which triples the
transistor count of a ring run and with it the CPU time. Fingers with the same model, size,
gate, bulk and pair of diffusion nets become one instance whose m is their count and whose
junction areas and perimeters are their mean, so the total diffusion capacitance is kept.
The kit scales mismatch as 1/sqrt(m W L), as for the schematic's m.

    python3 tools/merge_fingers.py IN.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict

JUNCTION = ("ad", "pd", "as", "ps")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def joined(lines):
    """Lines with their '+' continuations folded in."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def merge(lines):
    groups, order, rest = OrderedDict(), [], []
    for line in joined(lines):
        match = DEVICE.match(line)
        if not match:
            rest.append(line)
            continue
        name, drain, gate, source, bulk, model, tail = match.groups()
        values = dict(word.split("=", 1) for word in tail.split())
        if "m" in values and number(values["m"]) != 1:
            raise ValueError(f"{name} already has m={values['m']}")
        values.pop("m", None)
        sizes = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTION))
        key = (model, gate, bulk, frozenset((drain, source)), sizes)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "fingers": []}
            order.append(("device", key))
        group = groups[key]
        # Junctions follow the first finger's drain and source
        if drain != group["nets"][0]:
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        group["fingers"].append(values)

    devices = []
    for _, key in order:
        group, model, sizes = groups[key], key[0], key[4]
        count = len(group["fingers"])
        mean = {field: sum(number(one.get(field, "0")) for one in group["fingers"]) / count for field in JUNCTION}
        words = [group["name"], *group["nets"], model]
        words += [f"{field}={mean[field]:.6g}" for field in JUNCTION]
        words += [f"{field}={value}" for field, value in sizes]
        words.append(f"m={count}")
        devices.append(" ".join(words))

    head = [line for line in rest if not line.lower().startswith(".ends")]
    tail = [line for line in rest if line.lower().startswith(".ends")]
    return head[:2] + devices + head[2:] + tail, sum(len(g["fingers"]) for g in groups.values()), len(devices)


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    merged, fingers, devices = merge(lines)
    if not merged[0].startswith("*") or not merged[1].lower().startswith(".subckt"):
        raise SystemExit(f"{source} does not start with a title and one .subckt")
    merged[0] += f"; parallel fingers merged by tools/merge_fingers.py ({fingers} fingers as {devices} instances)"
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"{target}: {fingers} transistors as {devices} instances")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
