"""Trim search at one corner and mismatch sample: four transistor runs of the output path at mid-scale.

Run by signoff as a command bench. The untrimmed offset is read on one array at 27 C and nominal
supplies, since the arrays differ by under 0.1 LSB at a held code. After the trim, the 27 C run
reads both arrays at nominal supplies and then both rails at their minimum and at their maximum,
and the -40 C and 85 C runs read the two supply pairs. Every reading after the trim counts towards
the trimmed figure.
"""
import sys

from .midscale import NOMINAL, SUPPLY_STEPS, TRIM_STEP, path_offsets, pick_trim, trim_steps
from .waves import MeasureError


def main():
    try:
        (before,) = path_offsets("before", 27, 0, [NOMINAL], both_arrays=False)
        steps, out_of_range = pick_trim(before)
        after = path_offsets("after", 27, steps, [NOMINAL, *SUPPLY_STEPS])
        cold = path_offsets("cold", -40, steps, SUPPLY_STEPS, both_arrays=False)
        hot = path_offsets("hot", 85, steps, SUPPLY_STEPS, both_arrays=False)
        step = trim_steps()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst = max(abs(value) for value in [*after, *cold, *hot])
    print(f"offset_untrimmed_lsb = {before:.6g}")
    print(f"offset_trimmed_lsb = {worst:.6g}")
    print(f"offset_trimmed_27c_lsb = {max(map(abs, after[:2])):.6g}")
    print(f"offset_trimmed_27c_supplies_lsb = {max(map(abs, after)):.6g}")
    print(f"trim_steps = {steps}")
    print(f"trim_out_of_range = {int(out_of_range)}")
    for temperature, name in ((-40, "m40"), (27, "27"), (85, "85")):
        print(f"trim_step_{name}c_mv = {step[(temperature, 3.3)] * 1e3:.6g}")
    spread = max(abs(value / TRIM_STEP - 1) for value in step.values())
    print(f"trim_step_spread_pct = {spread * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
