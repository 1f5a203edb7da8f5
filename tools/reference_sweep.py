#!/usr/bin/env python3
"""Held codes 511 and 512 at ff_hot with the references behind 10, 100 and 300 Ohm, outside CI.

Run from the project root: python3 tools/reference_sweep.py. Each impedance runs the hold_reference
bench in its own folder under build/reference_sweep, and doc/reference_sweep.md records every run,
a failed one with its reason.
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
FIGURES = ["deviation_lsb", "code_0511_deviation_lsb", "code_0512_deviation_lsb", "handover_lsb",
           "code_0511_vrefl_lsb", "code_0511_vrefh_lsb"]


def figures(text):
    """The bench's figures from what signoff printed, or None when it printed none."""
    for line in text.splitlines():
        found = re.match(r"^hold_reference \S+.*?: (.*)$", line)
        if found:
            return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+|nan|inf)", found.group(1))}
    return None


def run(ohms):
    folder = OUT / f"r{ohms}"
    command = ["signoff", "sim", "signoff/bacorda.toml", "hold_reference", "--corner", CORNER,
               "--at", f"rref={ohms}", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"r{ohms}.log").write_text(" ".join(command) + "\n" + text)
    found = figures(done.stdout)
    if done.returncode != 0 or not found or any(name not in found for name in FIGURES):
        tail = " ".join(text.strip().splitlines()[-2:])[:300]
        return ohms, None, f"run failed (exit {done.returncode}): {tail}"
    return ohms, found, ""


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    with ThreadPoolExecutor(max_workers=len(IMPEDANCES)) as pool:
        results = list(pool.map(run, IMPEDANCES))
    lines = ["# Reference impedance sweep", "",
             f"Codes 511 and 512 held for ten periods at {CORNER} (hold_reference bench, extracted cdac_pair), with "
             "each reference behind the impedance below. Written by tools/reference_sweep.py "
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
