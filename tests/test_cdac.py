import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "circuits"))
import cdac  # noqa: E402


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "circuits" / "cdac.spice").read_text() == cdac.netlist()


def test_binary_units_and_dummy():
    units = Counter()
    for line in cdac.netlist().splitlines():
        match = re.match(r"XC(\w+)_\d+ TOP bottom_(\w+) cap_cmim w=1\.15u l=1\.15u$", line)
        if match:
            assert match.group(1) == match.group(2)
            units[match.group(1)] += 1
    assert units["dummy"] == 1
    assert all(units[str(bit)] == 2 ** bit for bit in range(10))
    assert sum(units.values()) == 1024


def test_every_plate_has_its_switches():
    text = cdac.netlist()
    for name in ["dummy"] + [str(bit) for bit in range(10)]:
        assert f"XMtn_{name} VIN track_{name} bottom_{name} " in text
        assert f"XMgnd_{name} bottom_{name} gnd_{name} plate_ground " in text
        assert (f"XMref_{name} plate_reference ref_gate_bar_{name} bottom_{name} " in text) == (name != "dummy")


def test_no_finger_is_wider_than_the_model_serves():
    for line in cdac.netlist().splitlines():
        match = re.search(r" w=([\d.]+)u l=0\.13u(?: ng=(\d+))?", line)
        if match:
            assert float(match.group(1)) / int(match.group(2) or 1) <= cdac.FINGER + 1e-9, line


def test_finger_split_keeps_the_width():
    line = cdac.mos("XM", "d", "g", "s", "b", "pmos", 51.2)
    assert "w=51.2u l=0.13u ng=13 " in line
    assert "ad=9.374p as=9.374p" in line
    assert cdac.mos("XM", "d", "g", "s", "b", "nmos", 4.0).count("ng=") == 0
    assert "w=8u l=0.13u ng=2 ad=1.36p as=2.72p" in cdac.mos("XM", "d", "g", "s", "b", "nmos", 8.0)
