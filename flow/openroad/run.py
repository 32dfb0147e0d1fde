#!/usr/bin/env python3
"""Take sar_ctrl through the stock ihp-sg13g2 OpenROAD flow and print its worst slack and routing violations."""
import fcntl
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "flow" / "openroad"
WORK = ROOT / "build" / "openroad"
RESULTS = WORK / "results" / "ihp-sg13g2" / "sar_ctrl" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sar_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sar_ctrl" / "base"
LOCK = WORK / "run.lock"
FINAL_DRC = WORK / "final_drc.rpt"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
FLOW_SECONDS = 1200
TOOL_SECONDS = 300

# With no path to time, OpenSTA reports a slack of about 1e39 ns.
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def read_slacks(text):
    """Setup and hold slack (ns) that slack.tcl printed for one corner."""
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0].strip()):
            raise FlowError(f"expected one numeric '{name}' line, found {values}")
        value = float(values[0])
        if abs(value) >= UNTIMED_NS:
            raise FlowError(f"{name} is {values[0].strip()}, so no path was timed")
        slacks[name] = value
    return slacks


def count_violations(text):
    """Markers in a DRC report of the detailed router; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"violation type: \S", line):
            count += 1
        elif count and re.match(r"\s+(srcs:|comment:|bbox = )", line):
            continue
        elif line.strip():
            raise FlowError(f"line {number} of a DRC report is not understood: {line!r}")
    return count


def last_router_count(log):
    """The violation count that the detailed router logged after its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log holds no violation count")
    return int(counts[-1])


def route_violations(router_report, router_log, final_report):
    """Markers on the final layout, once the router's own report agrees with its log."""
    routed = count_violations(router_report)
    logged = last_router_count(router_log)
    if routed != logged:
        raise FlowError(f"the detailed router logged {logged} violations, but its report holds {routed}")
    final = count_violations(final_report)
    if final < routed:
        raise FlowError(f"the final check found {final} violations, fewer than the router's {routed}")
    return final


def worst(per_corner):
    """The smallest of each figure over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    names = per_corner[0].keys()
    return {name: min(corner[name] for corner in per_corner) for name in names}


def run(command, log, env, seconds):
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran for more than {seconds} s, see {log}")
        except BaseException:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")
    return Path(log).read_text()


def clear():
    """Empty the run folder, so that no report of an earlier run can be read."""
    for path in WORK.iterdir():
        if path == LOCK:
            continue
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink()


def flow(env):
    make = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=2"]
    openroad = ["openroad", "-no_init", "-no_splash", "-exit"]
    liberty = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"

    clear()
    run(make + ["finish"], WORK / "flow.log", env, FLOW_SECONDS)

    per_corner = []
    for corner, name in CORNERS.items():
        text = run(openroad + [str(HERE / "slack.tcl")], WORK / f"slack_{corner}.log",
                   dict(env, SAFTEMP_LIBERTY=str(liberty / name)), TOOL_SECONDS)
        per_corner.append(read_slacks(text))

    run(openroad + [str(HERE / "drc.tcl")], WORK / "drc.log", dict(env, SAFTEMP_DRC=str(FINAL_DRC)), TOOL_SECONDS)
    violations = route_violations((REPORTS / "5_route_drc.rpt").read_text(), (LOGS / "5_2_route.log").read_text(),
                                  FINAL_DRC.read_text())
    return worst(per_corner), violations


def main():
    env = dict(os.environ, SAFTEMP_ROOT=str(ROOT), SAFTEMP_RESULTS=str(RESULTS),
               SAFTEMP_SDC=str(HERE / "sar_ctrl.sdc"), TMPDIR="/tmp")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        WORK.mkdir(parents=True, exist_ok=True)
        with open(LOCK, "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                raise FlowError(f"another run of the flow holds {LOCK}")
            slacks, violations = flow(env)
    except (OSError, FlowError) as error:
        print(f"flow/openroad/run.py: {error}", file=sys.stderr)
        return 1
    for name, value in slacks.items():
        print(f"{name} = {value:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
