"""SPICE node names ignore case, so an inner net spelled like a port is that port."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def collisions(text):
    """(subcircuit, net, port) for every inner net that differs from a port only in case."""
    found = []
    subcircuit, ports = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit, ports = words[1], words[2:]
        elif keyword.startswith(".ends"):
            subcircuit = None
        elif subcircuit and not keyword.startswith("."):
            for net in (word for word in words[1:] if "=" not in word):
                found += [(subcircuit, net, port) for port in ports if net != port and net.lower() == port.lower()]
    return found


def test_no_inner_net_aliases_a_port():
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        assert collisions(path.read_text()) == [], path.name


def test_catches_a_buffer_on_its_own_input():
    text = ".subckt mux SEL VDD VSS\nXbuf sel sel_bar VDD VSS sg13g2_inv_1\n.ends mux\n"
    assert collisions(text) == [("mux", "sel", "SEL")]


def test_same_spelling_and_other_names_pass():
    text = ".subckt mux SEL VDD VSS\nXbuf sel_bar SEL VDD VSS sg13g2_inv_1\n* sel in a comment\n.ends mux\n"
    assert collisions(text) == []
