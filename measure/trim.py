"""Trim search at one corner and mismatch sample: transistor runs of the output path at mid-scale.

Run by signoff as a command bench. Every supply and temperature point is read on both arrays,
each after it has taken its charge there. The untrimmed offset is read at 27 C and nominal
supplies: the trim search takes the mean of the two arrays, as the production trim does, and the
figure offset_untrimmed_lsb is the reading of the array further from zero, with its sign, so its
sigma over the seeds is that of the worse array. After the trim, the 27 C run reads nominal
supplies and then both rails at their minimum and at their maximum, and one more deck runs the
same path at -40 C and then at 85 C, each reading the two supply pairs. The trimmed figure is the
worst |offset| over both arrays at every point. With --step it reads the trim
step alone, at the three temperatures: the trim bench of 40 seeds read it in every seed, where it
stayed within 0.498 and 0.509 mV over all three corners, and now leaves it to one run a corner.
"""
import sys

from .midscale import NOMINAL, SUPPLY_STEPS, TRIM_STEP, path_offsets, pick_trim, trim_steps
from .waves import MeasureError


def figures(before, after, extremes):
    """The bench's figures from offsets in LSB, two readings a supply pair, one on each array: before
    the trim, after it at 27 C, and after it at each further temperature."""
    if len(before) != 2 or len(after) != 2 + 2 * len(SUPPLY_STEPS) or any(len(run) != 2 * len(SUPPLY_STEPS) for run in extremes):
        raise MeasureError("a supply pair was not read on both arrays")
    trimmed = [*after, *(value for run in extremes for value in run)]
    runs = [before, after, *extremes]
    return {
        "offset_untrimmed_lsb": max(before, key=abs),
        "offset_untrimmed_mean_lsb": sum(before) / 2,
        "offset_trimmed_lsb": max(map(abs, trimmed)),
        "offset_trimmed_27c_lsb": max(map(abs, after[:2])),
        "offset_trimmed_27c_supplies_lsb": max(map(abs, after)),
        "array_difference_lsb": max(abs(run[index] - run[index + 1]) for run in runs for index in range(0, len(run), 2)),
    }


def main():
    try:
        (before,) = path_offsets("before", [27], 0, [NOMINAL])
        steps, out_of_range = pick_trim(sum(before) / len(before))
        (after,) = path_offsets("after", [27], steps, [NOMINAL, *SUPPLY_STEPS])
        extremes = path_offsets("extremes", [-40, 85], steps, SUPPLY_STEPS)
        found = figures(before, after, extremes)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"trim_steps = {steps}")
    print(f"trim_out_of_range = {int(out_of_range)}")
    return 0


def step_main():
    """The trim step at the three temperatures, from operating points of bias, buffer and trim."""
    try:
        step = trim_steps()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for temperature, name in ((-40, "m40"), (27, "27"), (85, "85")):
        print(f"step_{name}c_mv = {step[temperature] * 1e3:.6g}")
    spread = max(abs(value / TRIM_STEP - 1) for value in step.values())
    print(f"step_spread_pct = {spread * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(step_main() if sys.argv[1:] == ["--step"] else main())
