#!/usr/bin/env python3
"""Starting point of a bench that holds the front end: its own operating point at the corner, as .ic lines."""

import math
import os
import re
import subprocess
from pathlib import Path

BOLTZMANN_OVER_Q = 8.617333e-5

# operating point of the front end at 27 degC, the start of the temperature sweep
TYPICAL = {"gp": 0.63, "vq1": 0.686, "vr1": 0.686, "bias": 0.357, "xcore.vq2": 0.63, "vptat": 0.516, "vbe": 0.704}

FIGURE = re.compile(r"(?m)^(\w+) = (\S*)\s*$")
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"transient op started|unknown subckt|could not find", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def setting(name):
    try:
        return os.environ[f"SIGNOFF_{name}"]
    except KeyError:
        raise BenchError(f"SIGNOFF_{name} is not set") from None


def number(name):
    text = setting(name)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} is not a number: {text!r}") from None


def deck(title, body, includes, folder, name):
    """A deck from a title, the corner's header and cells, and a body; written into the run folder."""
    lines = [title, *(f'.include "{path}"' for path in includes), body.rstrip(), ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def figures(text, names, deck_name):
    """The named figures that a deck printed, each exactly once and a finite number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise BenchError(f"{deck_name} printed {name} twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"{deck_name} printed {name} = {value!r}, not a number") from None
            if not math.isfinite(found[name]):
                raise BenchError(f"{deck_name} printed {name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck_name} printed no {', '.join(missing)}")
    return found


def split(path):
    """Title line and body of a bench deck, less its .end."""
    text = path.read_text()
    title, _, body = text.partition("\n")
    return title, re.sub(r"(?im)^\.end\s*$", "", body)


def simulate(path, folder):
    """Run ngspice on one deck in the run folder; any error, or a run that stops early, fails the bench."""
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {path.name}, see {log}")
    if found := ERRORS.search(text):
        raise BenchError(f"ngspice on {path.name}: {found.group(0).strip()}, see {log}")
    return text


def operating_point(includes, folder, temperature):
    """The front end alone, swept in temperature from 27 degC to the corner, so each point starts from the last."""
    # a sweep of one point leaves scalars, so 27 degC starts from 26
    start, step = (27, -1) if temperature < 27 else (26 if temperature == 27 else 27, 1)
    nodeset = " ".join(f"v({node})={value}" for node, value in TYPICAL.items())
    nodes = list(TYPICAL)
    body = "\n".join([
        ".options method=gear reltol=1e-4",
        "Vsupply vdd 0 {vdd}",
        "Xcore gp vq1 vr1 bias vdd 0 ptat_core",
        "Xamp vq1 vr1 bias gp vdd 0 ptat_amp",
        "Xstart gp vr1 bias vdd 0 startup",
        "Xout vdd 0 gp vptat vbe ptat_out",
        f".nodeset {nodeset}",
        ".control",
        f"dc temp {start} {temperature:g} {step}",
        "let last = length(v(vptat)) - 1",
        *(f"print v({node})[last]" for node in nodes),
        ".endc",
    ])
    text = simulate(deck("saftemp front end, operating point at the corner", body, includes, folder,
                         "frontend"), folder)
    found = {}
    for node in nodes:
        match = re.search(rf"(?im)^v\({re.escape(node)}\)\[last\]\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"the front-end operating point printed no v({node})")
        found[node] = float(match.group(1))

    running_core(found["vr1"] - found["xcore.vq2"], temperature)
    return found


def running_core(drop, temperature):
    """The running core carries about UT ln 8 across R1; the zero-current state does not."""
    expected = BOLTZMANN_OVER_Q * (temperature + 273.15) * math.log(8)
    if not 0.75 < drop / expected < 1.25:
        raise BenchError(f"the front end settled with {1e3 * drop:.1f} mV across R1, not the running core")


def initial_conditions(nodes, prefix):
    """.ic lines that start the front end under the instance path prefix (x1. and so on) at its operating point."""
    return ".ic " + " ".join(f"v({prefix}{node})={value:.6g}" for node, value in nodes.items()) + "\n"
