#!/usr/bin/env python3
"""Held codes 511 and 512 with the references behind 10, 100 and 300 Ohm, outside CI.

Run from the project root: python3 tools/reference_sweep.py. Each impedance runs the hold_reference
bench in its own folder under build/reference_sweep, at the ff_hot process and passives with its
row's crossing (-40 C, both rails at maximum), and doc/reference_sweep.md records every run, a
failed one with its reason. With --from-runs it runs nothing and writes the record again from the
folders of the last sweep.
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "reference_sweep"
DOC = ROOT / "doc" / "reference_sweep.md"
IMPEDANCES = [10, 100, 300]
CORNER = "ff_hot"
LIMIT = 0.5
FROM_RUNS = "--from-runs" in sys.argv[1:]
FIGURES = ["deviation_lsb", "code_0511_deviation_lsb", "code_0512_deviation_lsb", "handover_lsb",
           "code_0511_vrefl_lsb", "code_0511_vrefh_lsb"]


def figures(folder):
    """The bench's figures from its run's post.log, or None when there is none."""
    logs = sorted(Path(folder).glob("spec/hold_reference/*/post.log"))
    if len(logs) != 1:
        return None
    found = {}
    for line in logs[0].read_text().splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(ohms):
    folder = OUT / f"r{ohms}"
    command = ["signoff", "sim", "signoff/bacorda.toml", "hold_reference", "--corner", CORNER,
               "--at", f"rref={ohms}", "--out", str(folder)]
    log = OUT / f"r{ohms}.log"
    if FROM_RUNS:
        if not log.exists():
            return ohms, None, "no run of the last sweep"
        text, returncode = log.read_text(), 0
    else:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text, returncode = done.stdout + done.stderr, done.returncode
        log.write_text(" ".join(command) + "\n" + text)
    found = figures(folder)
    if returncode != 0 or not found or any(name not in found for name in FIGURES):
        tail = " ".join(text.strip().splitlines()[-2:])[:300]
        return ohms, None, f"run failed (exit {returncode}): {tail}"
    return ohms, found, ""


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    with ThreadPoolExecutor(max_workers=len(IMPEDANCES)) as pool:
        results = list(pool.map(run, IMPEDANCES))
    lines = ["# Reference impedance sweep", "",
             f"Codes 511 and 512 held for ten periods at {CORNER}'s process and passives, -40 C, VDD 1.32 V and "
             "VDDH 3.6 V (hold_reference bench and its row's crossing, extracted cdac_pair), with each reference "
             "behind the impedance below. Written by tools/reference_sweep.py "
             f"(`make reference-sweep`) on {datetime.now(timezone.utc):%Y-%m-%d} from commit {commit}"
             + (" with uncommitted changes" if changed else "") + f". The hold limit is {LIMIT} LSB.", "",
             "| impedance (Ohm) | worst (LSB) | 511 (LSB) | 512 (LSB) | handover part (LSB) | VREFL (LSB) | VREFH (LSB) | result |",
             "|---|---|---|---|---|---|---|---|"]
    failed = False
    for ohms, found, reason in results:
        if found is None:
            failed = True
            lines.append(f"| {ohms} | | | | | | | {reason} |")
            continue
        verdict = "met" if found["deviation_lsb"] <= LIMIT else "missed"
        lines.append(f"| {ohms} | " + " | ".join(f"{found[name]:.3f}" for name in FIGURES) + f" | {verdict} |")
    DOC.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
