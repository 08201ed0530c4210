#!/usr/bin/env python3
# Merges the fingers of each extracted MOS back into one device (same gate, bulk, model and length,
# the same two diffusion nets in either order), with ng the finger count and w, ad, as, pd and ps
# summed. Magic writes a multi-finger device as one instance a finger, which costs each whole-macro
# time point about 44% more for the same circuit. Everything else is copied as it is.
# Usage: merge_fingers.py EXTRACTED MERGED

import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"merge_fingers: can't read the number {text!r}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def merge(lines):
    groups, kept = {}, []
    for line in lines:
        words = line.split()
        if not (len(words) > 5 and words[0][0] in "Xx" and words[5].startswith(("sg13_hv_", "sg13_lv_"))):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if "ng" in values or values.get("m", "1") != "1":
            raise SystemExit(f"merge_fingers: {words[0]} already has ng or m")
        key = (frozenset((drain, source)), gate, bulk, model, values["l"])
        if key not in groups:
            groups[key] = {"number": len(groups), "drain": drain, "source": source, "fingers": []}
            kept.append(key)
        if drain != groups[key]["drain"]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        groups[key]["fingers"].append(values)
    return [line if isinstance(line, str) else _device(groups[line], line) for line in kept]


def _device(group, key):
    _, gate, bulk, model, length = key
    total = {name: sum(number(finger[name]) for finger in group["fingers"]) for name in ("w", "ad", "as", "pd", "ps")}
    return (f"XM{group['number']} {group['drain']} {gate} {group['source']} {bulk} {model} w={total['w']:.6g} "
            f"l={length} ng={len(group['fingers'])} ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} "
            f"ps={total['ps']:.6g} pre_layout=0")


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    out = merge(lines)
    target.write_text("* written by scripts/merge_fingers.py from " + source.name + "\n" + "\n".join(out) + "\n")
    before = sum(1 for line in lines if " sg13_" in line)
    after = sum(1 for line in out if " sg13_" in line)
    print(f"{target}: {before} fingers merged into {after} devices")


if __name__ == "__main__":
    main()
