#!/usr/bin/env python3
"""Sampling-path bench: the front end's operating point and channel codes at the corner, then the sampling deck."""

import math
import os
import re
import sys
from pathlib import Path

from frontend_start import BenchError, deck, initial_conditions, number, operating_point, setting, simulate, split

ROOT = Path(__file__).resolve().parents[1]
# the controller's stand-ins (tie cells, buffers) are kit cells that no block of ours uses
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
# the deck leaves out a figure whose measures failed, and its row then fails for want of it
REQUIRED = ["sampled_error_lsb", "hold_drift_mv", "plate_error_lsb"]


def codes(nodes, reference):
    """Codes of the unloaded sources, to which each channel's conversion is preset."""
    lsb = reference / 1024
    return math.floor(nodes["vptat"] / lsb + 0.5), math.floor(nodes["vbe"] / lsb + 0.5)


def main():
    folder = Path(setting("DIR"))
    reference, temperature = number("VREF"), number("TEMP")
    includes = [setting("HEADER"), setting("NETLIST")]

    start = operating_point(includes, folder, temperature)
    ptat, vbe = codes(start, reference)
    (folder / "start.spice").write_text(initial_conditions(start, "") + f".param code_ptat={ptat} code_vbe={vbe}\n")

    title, body = split(ROOT / "benches/sampling.sp")
    text = simulate(deck(title, body, [*includes, KIT_CELLS, folder / "start.spice"], folder, "sampling"), folder)
    figures = FIGURE.findall(text)
    if not figures:
        raise BenchError("the sampling deck printed no figure")
    printed = {name for name, _ in figures}
    for name in REQUIRED:
        if name not in printed:
            print(f"sampling: a measure behind {name} failed, so it is not printed", file=sys.stderr)
    print(f"code_ptat = {ptat}")
    print(f"code_vbe = {vbe}")
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        sys.exit(1)
