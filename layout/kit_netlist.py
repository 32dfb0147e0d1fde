#!/usr/bin/env python3
"""The comparator's schematic in the form that the kit's KLayout LVS deck reads: python3 layout/kit_netlist.py IN OUT."""

import re
import sys

# The kit's deck extracts every ptap1 and ntap1 as a device between its metal and the substrate or the well, and
# keeps dummy transistors, so the copy it compares holds them too. Our own LVS takes the taps for wires and drops
# shorted dummies, so the schematic itself holds neither.
TIES = [
    "Rsubstrate VSS sub! ptap1 A=4p P=16u",
    "Rwell VDD well ntap1 A=2p P=8u",
]
DUMMIES = [
    "MDUMMY1 VSS VSS VSS sub! sg13_lv_nmos w=2u l=1u",
    "MDUMMY2 VSS VSS VSS sub! sg13_lv_nmos w=2u l=1u",
]
BULK = {"sg13_lv_nmos": "sub!", "sg13_lv_pmos": "well"}


def convert(text):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and len(words) > 5 and words[5] in BULK:
            lines.append(" ".join(["M" + words[0][1:], *words[1:4], BULK[words[5]], *words[5:]]))
        elif line.startswith("X") and len(words) > 3 and words[3] == "cap_cmim":
            lines.append("C" + line[1:])
        elif re.match(r"\.ends\b", line, re.I):
            lines += TIES + DUMMIES + [line]
        elif line.startswith("X"):
            raise SystemExit(f"kit_netlist: no kit form for {line!r}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: kit_netlist.py SCHEMATIC OUT", file=sys.stderr)
        return 2
    with open(argv[1]) as source:
        text = convert(source.read())
    with open(argv[2], "w") as target:
        target.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
