"""Trim search at one corner and mismatch sample: transistor runs of the output path at mid-scale.

Run by signoff as a command bench. Every reading is on one array, since the arrays differ by under
0.1 LSB at a held code. The untrimmed offset is read at 27 C and nominal supplies. After the trim,
the 27 C run reads nominal supplies and then both rails at their minimum and at their maximum,
and one more deck runs the same path at -40 C and then at 85 C, each reading the two supply pairs.
Every reading after the trim counts towards the trimmed figure. With --step it reads the trim
step alone, at the three temperatures: the trim bench of 40 seeds read it in every seed, where it
stayed within 0.498 and 0.509 mV over all three corners, and now leaves it to one run a corner.
"""
import sys

from .midscale import NOMINAL, SUPPLY_STEPS, TRIM_STEP, path_offsets, pick_trim, trim_steps
from .waves import MeasureError


def main():
    try:
        ((before,),) = path_offsets("before", [27], 0, [NOMINAL], both_arrays=False)
        steps, out_of_range = pick_trim(before)
        (after,) = path_offsets("after", [27], steps, [NOMINAL, *SUPPLY_STEPS], both_arrays=False)
        cold, hot = path_offsets("extremes", [-40, 85], steps, SUPPLY_STEPS, both_arrays=False)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst = max(abs(value) for value in [*after, *cold, *hot])
    print(f"offset_untrimmed_lsb = {before:.6g}")
    print(f"offset_trimmed_lsb = {worst:.6g}")
    print(f"offset_trimmed_27c_lsb = {abs(after[0]):.6g}")
    print(f"offset_trimmed_27c_supplies_lsb = {max(map(abs, after)):.6g}")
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
