import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "run_reset.py"

FAKE_IVERILOG = """#!/bin/sh
[ -n "$FAKE_COMPILE_FAILS" ] && { echo "syntax error" >&2; exit 2; }
while [ $# -gt 0 ]; do
  [ "$1" = "-o" ] && { shift; : > "$1"; }
  shift
done
"""

FAKE_VVP = """#!/bin/sh
printf '%b' "$FAKE_OUTPUT"
exit "$FAKE_STATUS"
"""


def run_with_fakes(tmp_path, output, status=0, compile_fails=False):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
               FAKE_OUTPUT=output, FAKE_STATUS=str(status))
    if compile_fails:
        env["FAKE_COMPILE_FAILS"] = "1"
    return subprocess.run([sys.executable, str(RUNNER), "--out", str(tmp_path / "out")],
                          env=env, capture_output=True, text=True)


def test_clean_answer(tmp_path):
    result = run_with_fakes(tmp_path, "checks = 146\\nunknown_outputs = 0\\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 0\n"


def test_unknown_bits_fail(tmp_path):
    result = run_with_fakes(tmp_path, "unknown_outputs = 3\\n", status=1)
    assert result.returncode != 0
    assert result.stdout == "unknown_outputs = 3\n"


@pytest.mark.parametrize("output", [
    "",
    "checks = 146\\n",
    "unknown_outputs = \\n",
    "unknown_outputs = 3x\\n",
    "unknown_outputs = -1\\n",
    "unknown_outputs = 0\\nunknown_outputs = 0\\n",
    "unknown_outputs: 0\\n",
])
def test_missing_or_garbled_line_fails(tmp_path, output):
    result = run_with_fakes(tmp_path, output)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
    assert result.stderr


def test_failed_run_fails_even_with_zero(tmp_path):
    result = run_with_fakes(tmp_path, "unknown_outputs = 0\\n", status=1)
    assert result.returncode != 0
    assert result.stdout == ""


def test_failed_compile_fails(tmp_path):
    result = run_with_fakes(tmp_path, "unknown_outputs = 0\\n", compile_fails=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog" in result.stderr


@pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="Icarus is not installed")
def test_bench_passes(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 0\n"
