#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "conv_ctrl_reset_tb"
SOURCES = [ROOT / "tb" / f"{BENCH}.sv", ROOT / "rtl" / "conv_ctrl.sv"]
COUNT_LINE = re.compile(r"^unknown_outputs = (.*)$", re.MULTILINE)


class BenchError(Exception):
    pass


def parse_count(text):
    found = COUNT_LINE.findall(text)
    if not found:
        raise BenchError("the bench printed no unknown_outputs line")
    if len(found) > 1:
        raise BenchError(f"the bench printed {len(found)} unknown_outputs lines")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"unknown_outputs is not a count: {value!r}")
    return int(value)


def judge(returncode, text):
    count = parse_count(text)
    if returncode != 0 and count == 0:
        raise BenchError(f"vvp exited with {returncode} although no output was unknown")
    if returncode == 0 and count != 0:
        raise BenchError(f"vvp exited with 0 although {count} output bits were unknown")
    return count


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(out):
    out.mkdir(parents=True, exist_ok=True)
    program = out / f"{BENCH}.vvp"
    log = out / f"{BENCH}.log"
    program.unlink(missing_ok=True)

    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(program)] + [str(path) for path in SOURCES],
        cwd=ROOT, capture_output=True, text=True,
    )
    if compiled.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed ({compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(
        [tool("vvp"), "-n", str(program)], cwd=ROOT, capture_output=True, text=True,
    )
    log.write_text(result.stdout + result.stderr)
    try:
        return judge(result.returncode, result.stdout)
    except BenchError as error:
        raise BenchError(f"{error}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "reset")
    args = parser.parse_args(argv)
    try:
        count = run(args.out)
    except BenchError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    if count:
        print(f"reset test: {count} output bits unknown, see {args.out / (BENCH + '.log')}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
