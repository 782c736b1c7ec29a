#!/usr/bin/env python3
"""Merge the parallel unit capacitors of an extracted netlist into one instance per array.

Magic extracts every 1 um MIM unit of the residue core's arrays as its own instance, a few
thousand in all. Units that share both plates and their size become one instance with
m and mult equal to their count, which the kit's model treats as the same total capacitance
with the same mismatch spread, and which simulates about a quarter faster. Every other line,
the parasitic capacitors among them, is kept as it is.

Usage: merge_mim_units.py EXTRACTED.spice MERGED.spice"""
import sys

MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(Exception):
    pass


def merge(lines):
    groups = {}
    merged = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and MIM in words:
            if words.index(MIM) != 3 or len(words) != 6:
                raise NetlistError(f"unexpected capacitor line: {line}")
            if any(word.startswith(("m=", "mult=")) for word in words):
                raise NetlistError(f"capacitor already has a multiplier: {line}")
            key = (words[1], words[2], words[4], words[5])
            if key not in groups:
                groups[key] = [words[0], 0]
                merged.append(key)
            groups[key][1] += 1
        else:
            merged.append(line)
    if not groups:
        raise NetlistError("no MIM capacitor in the netlist")
    result = []
    for item in merged:
        if isinstance(item, tuple):
            name, count = groups[item]
            top, bottom, first, second = item
            result.append(f"{name} {top} {bottom} {MIM} {first} {second} m={count} mult={count}")
        else:
            result.append(item)
    return result


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        result = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_mim_units: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
