#!/usr/bin/env python3
"""Wall time of each simulator run that signoff left under a build folder."""
import sys
from pathlib import Path


def run_times(folder):
    """(run folder, seconds) for every run of a deck or a command: from its command file to the last write of its log."""
    times = []
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise FileNotFoundError(f"{command.parent}: the run left no log")
        times.append((command.parent, log.stat().st_mtime - command.stat().st_mtime))
    if not times:
        raise FileNotFoundError(f"no run under {folder}")
    return times


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path("build/signoff")
    try:
        times = run_times(folder)
    except FileNotFoundError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    for path, seconds in times:
        print(f"{seconds:8.0f} s  {path.relative_to(folder)}")
    planted = [seconds for path, seconds in times if "faults" in path.relative_to(folder).parts]
    print(f"{sum(planted):8.0f} s  in the fault batch ({len(planted)} runs)")
    print(f"{sum(seconds for _, seconds in times):8.0f} s  in all ({len(times)} runs)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
