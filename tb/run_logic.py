#!/usr/bin/env python3
"""Runs conv_ctrl's self-checking bench beside the model, then its reset test, and prints
failures and unknown_outputs for signoff."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_reset  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "conv_ctrl.sv", ROOT / "model" / "bacorda_model.sv", ROOT / "tb" / "conv_ctrl_tb.sv"]


class BenchError(Exception):
    pass


def ideal_parameters():
    """An ideal macro: taps on the line, binary bits, no charge, no parasitic, no offset."""
    taps = [0.25 + k * 0.6 / 16 for k in range(17)]
    found = [(f"tap{k}", taps[k]) for k in range(17)] + [(f"coarse{k}", taps[k]) for k in range(17)]
    found += [(f"offset{k}", 0.0) for k in range(17)]
    found.append(("input_cap", 0.0))
    for array in "ab":
        found += [(f"{array}_bit{bit}", 62.5 * (1 << bit)) for bit in range(6)]
        found += [(f"{array}_total", 4000.0), (f"{array}_parasitic", 0.0)]
        found += [(f"{array}_charge{k}", 0.0) for k in range(16)]
    return found


def count(text, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} '{name}' lines")
    return int(found[0])


def judge(returncode, text):
    """Failures from the bench's output, which must have finished and checked something."""
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    if "FATAL" in text or "ERROR" in text:
        raise BenchError("the bench stopped on an error")
    checks = count(text, "checks")
    if checks < 1000:
        raise BenchError(f"the bench made only {checks} checks")
    return count(text, "failures")


def run(out):
    out.mkdir(parents=True, exist_ok=True)
    params = out / "ideal.params"
    params.write_text("".join(f"{name} {value:.12g}\n" for name, value in ideal_parameters()))
    program = out / "conv_ctrl_tb.vvp"
    program.unlink(missing_ok=True)
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if built.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed: {built.stdout}{built.stderr}")
    done = subprocess.run(["vvp", "-n", str(program), f"+model_params={params}"], capture_output=True, text=True)
    log = out / "conv_ctrl_tb.log"
    log.write_text(done.stdout + done.stderr)
    try:
        return judge(done.returncode, done.stdout + done.stderr)
    except BenchError as error:
        raise BenchError(f"{error}; see {log}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic")
    args = parser.parse_args(argv)
    try:
        failures = run(args.out)
        unknown = run_reset.run(args.out / "reset")
    except (BenchError, run_reset.BenchError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
