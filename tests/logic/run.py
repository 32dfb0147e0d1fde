#!/usr/bin/env python3
"""Build and run the Icarus benches of sar_ctrl and print their figures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = (("sar_ctrl_tb", "failures"), ("sar_ctrl_reset_tb", "unknown_outputs"))
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The one count that a bench printed as `name = N`."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="run on this Yosys netlist of kit cells instead of the RTL")
    args = parser.parse_args(argv)
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    out.mkdir(parents=True, exist_ok=True)

    # The RTL instantiates the kit's clock gate, so its cell models are compiled in either way. They carry specify
    # blocks that Icarus can't parse, and the benches need no delays.
    cells = ["-gno-specify", str(CELL_MODELS / "sg13g2_udp.v"), str(CELL_MODELS / "sg13g2_stdcell.v")]
    design = [*cells, args.netlist or "rtl/sar_ctrl.sv"]

    try:
        for bench, figure in BENCHES:
            image = out / f"{bench}.vvp"
            run(["iverilog", "-g2012", "-o", str(image), *design, f"tests/logic/{bench}.sv"],
                out / f"{bench}.build.log")
            text = run(["vvp", "-n", str(image)], out / f"{bench}.log")
            print(f"{figure} = {read_figure(text, figure)}", flush=True)
    except (OSError, BenchError) as error:
        print(f"tests/logic/run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
