"""Fold the parallel fingers of a flat Magic extraction into one multi-finger device each.

Magic writes every finger as a device of its own (ng = 1). The kit's MOS
subcircuit gives a finger simulated alone about 0.4 fF/um more gate
capacitance than the same finger inside an ng > 1 device, so the folded
device carries the total width, the finger count as ng and the summed
junction areas, as the kit's model expects from an extractor.
"""

import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py FLAT.spice MERGED.spice")
    source, target = sys.argv[1], sys.argv[2]

    header, others, groups, order = [], [], {}, []
    fingers = 0
    for line in logical_lines(source):
        words = line.split()
        is_mos = words and words[0][0] in "xX" and len(words) >= 6 and words[5].startswith("sg13_")
        if not is_mos or "=" in words[5]:
            (header if not groups and not others and not line.startswith(("X", "C", "x", "c")) else others).append(line)
            continue
        drain, gate, source_net, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if "ng" in params:
            sys.exit(f"{words[0]} already has ng")
        sizes = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTION + ("w",) and key.lower() != "m"))
        width = number(params["w"])
        if int(number(params.get("m", params.get("M", "1")))) != 1:
            sys.exit(f"{words[0]} already has a multiplier")
        swap = source_net < drain
        if swap:
            drain, source_net = source_net, drain
        key = (model, drain, gate, source_net, bulk, width, sizes)
        if key not in groups:
            groups[key] = {name: 0.0 for name in JUNCTION}
            groups[key]["count"] = 0
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for name in JUNCTION:
            stored = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swap else name
            group[name] += number(params.get(stored, "0"))
        fingers += 1

    if not groups:
        sys.exit(f"no MOS devices found in {source}")

    with open(target, "w") as out:
        out.write(f"* {source} with {fingers} fingers folded into {len(groups)} devices\n")
        body = [line for line in header if not line.startswith("*")]
        ends = [line for line in others if line.strip().lower() == ".ends"]
        rest = [line for line in others if line.strip().lower() not in (".ends", ".end")]
        for line in body:
            out.write(line + "\n")
        for index, key in enumerate(order):
            model, drain, gate, source_net, bulk, width, sizes = key
            group = groups[key]
            count = group["count"]
            junction = " ".join(f"{name}={group[name]:.6g}" for name in JUNCTION)
            size_text = " ".join(f"{name}={value}" for name, value in sizes)
            out.write(f"XM{index} {drain} {gate} {source_net} {bulk} {model} w={width * count:.6g} {size_text} ng={count} {junction}\n")
        for line in rest:
            out.write(line + "\n")
        for line in ends:
            out.write(line + "\n")
    print(f"folded {fingers} fingers into {len(groups)} devices")


if __name__ == "__main__":
    main()
