#!/usr/bin/env python3
# ------------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extracted cell as one device
# ------------------------------------------------------------------
# Magic extracts every finger of a multi-finger transistor as its own
# instance, so the drawn div23_cml simulates 225 transistors where its
# schematic has 63 (with ng and m). Fingers with the same four nets, model,
# w and l are one device with m fingers: the merged device carries the
# fingers' mean drain and source area and perimeter, so the junction area
# and perimeter summed over the fingers are those extracted. Drain and
# source are swapped where a finger is drawn the other way round, with their
# areas. Resistors, capacitors and every wiring capacitance stay as Magic
# wrote them.
#
# usage: merge_fingers.py EXTRACTED.spice MERGED.spice

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*)$")
GEOMETRY = ("ad", "pd", "as", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"merge_fingers: no number in '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Extracted lines with the parallel fingers of each transistor merged."""
    out, groups = [], {}
    for line in lines:
        match = MOS.match(line.rstrip("\n"))
        if not match:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if "m" in params or "ng" in params and params["ng"] != "1":
            raise ValueError(f"merge_fingers: {name} already carries m or ng")
        area = {key: number(params.pop(key)) for key in GEOMETRY}
        if source < drain:
            drain, source = source, drain
            area = {"ad": area["as"], "pd": area["ps"], "as": area["ad"], "ps": area["pd"]}
        key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": name, "areas": []}
            out.append(key)
        groups[key]["areas"].append(area)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        drain, gate, source, bulk, model, params = item
        group = groups[item]
        fingers = len(group["areas"])
        mean = {key: sum(a[key] for a in group["areas"]) / fingers for key in GEOMETRY}
        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{key}={mean[key]:.6g}" for key in GEOMETRY]
        fields += [f"{key}={value}" for key, value in params]
        fields.append(f"m={fingers}")
        text.append(" ".join(fields))
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    merged = merge(lines)
    transistors = sum(1 for line in lines if MOS.match(line.rstrip("\n")))
    kept = sum(1 for line in merged if MOS.match(line))
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {sys.argv[1]}: "
                     f"{transistors} extracted transistors as {kept}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {sys.argv[2]}: {transistors} transistors as {kept}")


if __name__ == "__main__":
    main()
