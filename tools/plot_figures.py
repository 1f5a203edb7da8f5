#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of a full `signoff run signoff/bacorda.toml`.

python3 tools/plot_figures.py [SPEC_FOLDER]   (default build/signoff/bacorda/spec)
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import dac, post  # noqa: E402
from measure.waves import LSB, at, log_values, read_wrdata  # noqa: E402

OUT = ROOT / "doc" / "figures"
CORNERS = ("tt", "ss_cold", "ff_hot")


def small(rows=1, height=3.0):
    return plt.subplots(rows, 1, figsize=(6, height), dpi=80, sharex=True)


def finish(figure, axes, name):
    for axis in axes if isinstance(axes, (list, tuple)) or hasattr(axes, "__len__") else [axes]:
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def function_plot(spec):
    figure, axis = small()
    for corner in CORNERS:
        folder = spec / "function" / corner
        first, period, before, schedule, times, vout, _, _ = post.samples("function", folder)
        volts, start = {}, 0
        for code, periods in schedule:
            volts[code] = at(times, vout, post.period_end(first, period, before, start + periods))
            start += periods
        errors, _ = dac.line_errors(volts)
        codes = sorted(volts)
        axis.plot(codes, [errors[code] for code in codes], "o-", ms=3, label=corner)
    axis.axhline(1, color="r", lw=0.8)
    axis.axhline(-1, color="r", lw=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("error against the line (LSB)")
    axis.set_title("walking codes, whole circuit, extracted arrays", fontsize=9)
    axis.legend(fontsize=7)
    finish(figure, axis, "function.png")


def dnl_plot(spec):
    figure, axis = small()
    for corner in CORNERS:
        values = log_values((spec / "dnl" / corner / "post.log").read_text())
        for array, marker in (("a", "o"), ("b", "s")):
            steps = sorted((int(name[5:9]), value) for name, value in values.items()
                           if re.fullmatch(rf"step_\d{{4}}_{array}_lsb", name))
            axis.plot([code for code, _ in steps], [value for _, value in steps], marker, ms=3,
                      label=f"{corner}, array {array}")
    axis.axhline(0.5, color="r", lw=0.8)
    axis.axhline(-0.5, color="r", lw=0.8)
    axis.set_xlabel("upper code of the step")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title("boundaries and carries of segment 7, whole circuit, extracted arrays", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    finish(figure, axis, "dnl.png")


def settle_plot(spec):
    folder = spec / "settle" / "ss_cold"
    first, period, before, schedule, times, vout, vin, _ = post.samples("settle", folder)
    handover = first + (schedule[0][1] + 1) * period
    final = at(times, vout, post.period_end(first, period, before, schedule[0][1] + schedule[1][1] - 1))
    points = [(t, v) for t, v in zip(times, vout) if handover - 0.2e-6 <= t <= handover + 2e-6]
    figure, axes = small(2, 4.5)
    axes[0].plot([(t - handover) * 1e6 for t, _ in points], [v for _, v in points])
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_title("code 0 to 1023 at ss_cold, timed from the first handover", fontsize=9)
    axes[1].plot([(t - handover) * 1e6 for t, _ in points], [(v - final) / LSB for _, v in points])
    axes[1].set_ylim(-3, 3)
    axes[1].axhline(0.5, color="r", lw=0.8)
    axes[1].axhline(-0.5, color="r", lw=0.8)
    axes[1].axvline(1.5, color="k", lw=0.8, ls="--")
    axes[1].set_ylabel("error (LSB)")
    axes[1].set_xlabel("time from the first handover (us)")
    finish(figure, axes, "settle.png")


def hold_plot(spec, code=511, corner="ff_hot"):
    folder = spec / "hold" / corner
    first, period, before, schedule, times, vout, vin, _ = post.samples("hold", folder)
    start = 0
    for entry, periods in schedule:
        if entry == code:
            break
        start += periods
    begin, end = first + (start + 3) * period, first + (start + periods) * period
    ends = [at(times, vout, post.period_end(first, period, before, index)) for index in range(start + 3, start + periods)]
    settled = sum(ends) / len(ends)
    points = [(t, v) for t, v in zip(times, vout) if begin <= t <= end]
    figure, axis = small()
    axis.plot([(t - begin) * 1e6 for t, _ in points], [(v - settled) / LSB for _, v in points], lw=0.6)
    axis.axhline(0.5, color="r", lw=0.8)
    axis.axhline(-0.5, color="r", lw=0.8)
    axis.set_xlabel("time (us), ten periods")
    axis.set_ylabel("VOUT - settled (LSB)")
    axis.set_title(f"code {code} held at {corner}, extracted arrays", fontsize=9)
    finish(figure, axis, "hold.png")


def loop_plot(spec):
    figure, axes = small(2, 4.5)
    for corner in CORNERS:
        frequency, (gain, phase) = read_wrdata(spec / "stability" / corner / "loop_0.55.txt", 2)
        axes[0].semilogx(frequency, gain, label=corner)
        axes[1].semilogx(frequency, phase, label=corner)
    axes[0].axhline(0, color="k", lw=0.6)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_title("buffer loop gain with 2 pF, VIN 0.55 V", fontsize=9)
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    finish(figure, axes, "loop.png")


def startup_plot(spec):
    figure, axes = small(2, 4.5)
    for corner in CORNERS:
        times, (supply, drop) = read_wrdata(spec / "startup" / corner / "bias_ramp_1us.txt", 2)
        axes[0].plot([t * 1e6 for t in times], supply, label=corner)
        axes[1].plot([t * 1e6 for t in times], drop, label=corner)
    axes[0].set_ylabel("VDDH (V)")
    axes[0].set_title("whole circuit, both rails ramped in 1 us", fontsize=9)
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("drop across the bias resistor (V)")
    axes[1].set_xlabel("time (us)")
    finish(figure, axes, "startup.png")


def trim_plot(spec):
    figure, axis = small()
    for index, corner in enumerate(CORNERS):
        before, after = [], []
        for folder in sorted((spec / "trim").glob(f"{corner}_sample_*")):
            values = log_values((folder / "command.log").read_text())
            before.append(values["offset_untrimmed_lsb"])
            after.append(values["offset_trimmed_lsb"])
        axis.plot([index - 0.15] * len(before), before, "o", ms=3, color="C0", label="untrimmed, 27 C" if index == 0 else None)
        axis.plot([index + 0.15] * len(after), after, "s", ms=3, color="C1",
                  label="trimmed, worst |offset| over temperature and supply" if index == 0 else None)
    axis.axhline(2, color="r", lw=0.8)
    axis.axhline(-2, color="r", lw=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("mid-scale offset (LSB)")
    axis.set_title("40 mismatch seeds at each corner, output path on transistors", fontsize=9)
    axis.legend(fontsize=7)
    finish(figure, axis, "trim.png")


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "bacorda" / "spec"
    if not spec.is_dir():
        print(f"no run folders under {spec}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    for plot in (function_plot, dnl_plot, settle_plot, hold_plot, loop_plot, startup_plot, trim_plot):
        plot(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
