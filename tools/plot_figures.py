#!/usr/bin/env python3
"""Draws the datasheet's plots from signoff run folders.

python3 tools/plot_figures.py FUNCTION_RUN LABEL SETTLE_RUN LABEL HOLD_RUN LABEL
where each argument is a run folder holding the bench's wave.txt (signoff sim leaves them in
build/signoff/bacorda.sim.BENCH/spec/BENCH/CORNER).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import dac, post  # noqa: E402
from measure.waves import LSB, at  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "doc" / "figures"


def function_plot(folder, label):
    first, period, before, schedule, times, vout, _, _ = post.samples("function", folder)
    volts, start = {}, 0
    for code, periods in schedule:
        volts[code] = at(times, vout, post.period_end(first, period, before, start + periods))
        start += periods
    errors, _ = dac.line_errors(volts)
    codes = sorted(volts)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=80)
    axis.plot(codes, [errors[code] for code in codes], "o-")
    axis.axhline(1, color="r", lw=0.8)
    axis.axhline(-1, color="r", lw=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("error against the line (LSB)")
    axis.set_title(f"walking codes, {label}", fontsize=9)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "function.png")


def settle_plot(folder, label):
    first, period, before, schedule, times, vout, vin, _ = post.samples("settle", folder)
    handover = first + (schedule[0][1] + 1) * period
    final = at(times, vout, post.period_end(first, period, before, schedule[0][1] + schedule[1][1] - 1))
    points = [(t, v) for t, v in zip(times, vout) if handover - 0.2e-6 <= t <= handover + 2e-6]
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), dpi=80, sharex=True)
    axes[0].plot([(t - handover) * 1e6 for t, _ in points], [v for _, v in points])
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_title(f"code 0 to 1023, timed from the first handover, {label}", fontsize=9)
    axes[1].plot([(t - handover) * 1e6 for t, _ in points], [(v - final) / LSB for _, v in points])
    axes[1].set_ylim(-3, 3)
    axes[1].axhline(0.5, color="r", lw=0.8)
    axes[1].axhline(-0.5, color="r", lw=0.8)
    axes[1].axvline(1.5, color="k", lw=0.8, ls="--")
    axes[1].set_ylabel("error (LSB)")
    axes[1].set_xlabel("time from the first handover (us)")
    for axis in axes:
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "settle.png")


def hold_plot(folder, label, code=511):
    first, period, before, schedule, times, vout, vin, _ = post.samples("hold", folder)
    start = 0
    for entry, periods in schedule:
        if entry == code:
            break
        start += periods
    begin, end = first + (start + 3) * period, first + (start + 6) * period
    ends = [at(times, vout, post.period_end(first, period, before, index)) for index in range(start + 3, start + schedule[0][1])]
    settled = sum(ends) / len(ends)
    points = [(t, v) for t, v in zip(times, vout) if begin <= t <= end]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=80)
    axis.plot([(t - begin) * 1e6 for t, _ in points], [(v - settled) / LSB for _, v in points], lw=0.8)
    axis.axhline(0.5, color="r", lw=0.8)
    axis.axhline(-0.5, color="r", lw=0.8)
    axis.set_xlabel("time (us), three periods")
    axis.set_ylabel("VOUT - settled (LSB)")
    axis.set_title(f"code {code} held, {label}", fontsize=9)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "hold.png")


def main(argv):
    if len(argv) != 7:
        print(__doc__, file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    function_plot(argv[1], argv[2])
    settle_plot(argv[3], argv[4])
    hold_plot(argv[5], argv[6])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
