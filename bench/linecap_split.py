"""Print the ramp line's wiring capacitance per column from the extracted comparator.

The INP net's coupling capacitors in the extracted netlist are summed by the net on their other side and
grouped as colload's parameters take them: the PMOS and NMOS pairs' sources, the supply side (na, nb and VDD)
and the rest, which is tied to VSS in colload. Usage: python3 bench/linecap_split.py EXTRACTED_NETLIST
"""
import re
import sys

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
GROUPS = {"sp": "line_to_sp", "sn": "line_to_sn", "na": "line_to_vdd", "nb": "line_to_vdd", "VDD": "line_to_vdd"}


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)F?", text)
    if not match:
        raise SystemExit(f"linecap_split: cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1e15)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sums = {"line_to_sp": 0.0, "line_to_sn": 0.0, "line_to_vdd": 0.0, "line_to_vss": 0.0}
    found = 0
    with open(sys.argv[1]) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].upper().startswith("C") or "INP" not in fields[1:3]:
                continue
            other = fields[2] if fields[1] == "INP" else fields[1]
            sums[GROUPS.get(other, "line_to_vss")] += farads(fields[3])
            found += 1
    if not found:
        raise SystemExit("linecap_split: no capacitor on INP in the extracted netlist")
    print(f"extracted INP wiring, {found} capacitors, {sum(sums.values()):.2f} fF a column:")
    for name, value in sums.items():
        print(f".param {name:<13} = {value:.2f}f")


if __name__ == "__main__":
    main()
