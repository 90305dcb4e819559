#!/usr/bin/env python3
"""Bench CPU seconds of a signoff run"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^\s*cpu_s\s*=\s*([0-9.eE+-]+)", re.M)


def last_cpu(folder):
    """The last cpu_s that a run printed in its run or command log, or None."""
    found = []
    for name in ("run.log", "command.log"):
        log = folder / name
        if log.is_file():
            found += CPU.findall(log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def runs(spec):
    """(bench, point, folder) of each run under a spec folder."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            if (point / "run.log").is_file() or (point / "command.log").is_file():
                yield bench.name, point.name, point


def main(folders):
    missing, total, faults = [], 0.0, 0.0
    for folder in map(Path, folders):
        spec = folder / "spec"
        if not spec.is_dir():
            print(f"{folder}: no spec folder")
            missing.append(str(folder))
            continue

        # Benches of the configuration
        by_bench = defaultdict(float)
        for bench, point, run in runs(spec):
            seconds = last_cpu(run)
            if seconds is None:
                print(f"{folder.name} {bench} {point}: printed no cpu_s")
                missing.append(f"{bench} {point}")
                continue
            print(f"{folder.name} {bench} {point}: {seconds:.1f} s ({seconds / 60:.1f} min)")
            by_bench[bench] += seconds
        for bench, seconds in by_bench.items():
            print(f"{folder.name} {bench}, every corner: {seconds:.1f} s ({seconds / 60:.1f} min)")
        total += sum(by_bench.values())

        # Benches run under the planted faults
        # A bench that a fault stops may end before it prints its CPU time, so such a run is listed and not counted.
        for fault in sorted((folder / "faults").glob("*/run/spec")):
            name, seconds = fault.parent.parent.name, 0.0
            for bench, point, run in runs(fault):
                value = last_cpu(run)
                if value is None:
                    print(f"{folder.name} fault {name} {bench} {point}: printed no cpu_s, not counted")
                    continue
                seconds += value
            print(f"{folder.name} fault {name}: {seconds:.1f} s ({seconds / 60:.1f} min)")
            faults += seconds

    print(f"benches: {total:.1f} CPU s ({total / 60:.1f} min); under the faults: {faults:.1f} CPU s "
          f"({faults / 60:.1f} min); together {(total + faults) / 60:.1f} CPU min")
    if missing:
        print(f"no CPU figure from {len(missing)} runs: {', '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
