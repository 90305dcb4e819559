#!/usr/bin/env python3
"""Crossing corners"""

import argparse
import os
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "delmash.toml"
LIMITS = ROOT / "signoff" / "delmash.limits.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"

# Each block's shortest bench, the model bench for the loop and the noise bench
BENCHES = ["bias", "refbuf", "vforce", "pump_amp", "pump", "ring", "divider", "model", "noise"]

# Passives against transistors: each process corner with the other end's resistors and capacitors
# tt stays as it is, since rows held at tt alone name it.
PASSIVES = [
    ("tt", "tt", 1.8, 27, None, None),
    ("ss", "ss", 1.71, 125, "low", "low"),
    ("ff", "ff", 1.89, -40, "high", "high"),
]

RUNS = [
    ("slow_cold", "ss, -40 C, 1.71 V (slow and cold)", None, ["--corner", "ss", "--at", "temp=-40", "--at", "vdd=1.71"]),
    ("fast_hot", "ff, 125 C, 1.71 V (fast and hot at low supply)", None,
     ["--corner", "ff", "--at", "temp=125", "--at", "vdd=1.71"]),
    ("passives", "ss with low and ff with high resistors and capacitors (passives against transistors)", "passives",
     ["--corner", "ss,ff"]),
]


def passives_config(folder):
    """A configuration whose ss and ff corners carry the opposite end's passives, for the same benches."""
    limits = LIMITS.read_text()
    head, _, rest = limits.partition("[[corner]]")
    rows = rest[rest.index("[[spec]]"):]
    corners = "".join(
        f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
        + (f'res = "{res}"\ncap = "{cap}"\n' if res else "") + "\n"
        for name, process, vdd, temp, res, cap in PASSIVES)
    project = "\n".join(line for line in CONFIG.read_text().splitlines() if not line.startswith("include"))
    text = (f"# Written by benches/crossings.py from {CONFIG.relative_to(ROOT)} and {LIMITS.relative_to(ROOT)}\n"
            + head + corners + rows + "\n" + project + "\n")
    path = folder / "delmash_passives.toml"
    path.write_text(text)
    return path


def run(name, config, options, cores):
    """Run the benches once with signoff sim and return the command, its exit code and its output."""
    folder = OUT / name
    argv = ["signoff", "sim", str(config), *BENCHES, *options, "-j", str(cores), "--out", str(folder)]
    print(f"crossings: {' '.join(argv)}", flush=True)
    lines = []
    with subprocess.Popen(argv, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    return argv, process.returncode, lines, folder


def section(title, argv, code, lines, folder):
    """A document section: the command, the rows' table and every bench's figures or failure."""
    shown = " ".join(Path(word).relative_to(ROOT).as_posix() if word.startswith(str(ROOT)) else word for word in argv)
    parts = [f"## {title}", "", f"Command: `{shown}` (exit code {code}).", ""]
    table = folder / "spec" / "table.md"
    if table.is_file():
        parts += ["Rows, worst over the run (signoff's table):", "", table.read_text().rstrip(), ""]
    else:
        parts += ["signoff wrote no table of rows for this run.", ""]
    benches = [line for line in lines if re.match(rf"^({'|'.join(BENCHES)}) ", line)]
    misses = [line for line in lines if line.startswith("row ") and ", met" not in line]
    other = [line for line in lines if line and line not in benches and not line.startswith(("row ", "Not a sign-off"))]
    parts += ["Figures of each bench run, as signoff printed them:", ""]
    parts += [f"- {line}" for line in benches] or ["- none"]
    parts += ["", "Rows not met in this run:", ""]
    parts += [f"- {line}" for line in misses] or ["- none"]
    if other:
        parts += ["", "Other output:", ""] + [f"- {line}" for line in other]
    return parts + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches at the crossing corners and record the results")
    parser.add_argument("-j", dest="cores", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"

    # Run the three crossings, writing the record after each
    sections, failed = [], 0
    for number, (name, title, special, options) in enumerate(RUNS, start=1):
        config = passives_config(OUT) if special == "passives" else CONFIG
        argv, code, lines, folder = run(name, config, options, arguments.cores)
        failed += code != 0
        sections += section(title, argv, code, lines, folder)
        write(commit, sections, RUNS[number:])
    print(f"crossings: wrote {DOC.relative_to(ROOT)}; {failed} of {len(RUNS)} runs had a miss or a failure", flush=True)
    return 0


def write(commit, sections, left):
    """Write the record of the runs so far, naming those not run yet."""
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    head = [
        "# Crossings",
        "",
        "This file is written by `make crossings` (benches/crossings.py); edit the script, not this file.",
        "",
        f"The benches below ran on commit {commit}, and this record was written at {stamp}. They simulate the",
        "schematics with the extracted ring, as `signoff sim` runs them. A row missed or a bench that failed here is a finding at a crossing, listed in",
        "signoff/pending where it is not mended. The passives run uses a configuration that the script writes to",
        "build/crossings/ from signoff/delmash.toml and the locked limits, with the resistor and capacitor corners",
        "swapped against the transistors.",
        "",
    ]
    tail = ["## Not run yet", ""] + [f"- {title}" for _, title, _, _ in left] + [""] if left else []
    DOC.write_text("\n".join(head + sections + tail))


if __name__ == "__main__":
    sys.exit(main())
