"""Production trim of one part at the slow corner, as a command bench.

The part is trimmed at 27 C and nominal supplies from its measured mid-scale output, then passes
when its trimmed offset, its handover step and its boundary DNL are all inside their limits. The
mid-scale readings come from runs of the output path, which holds every block that moves at a held
mid-scale code. The boundary DNL comes from block runs of the string and of each array, combined by
the settled-output equation, since a whole-circuit record of every boundary is too long for each part.
"""
import os
import sys
from pathlib import Path

from .midscale import NOMINAL, environment, path_offsets, pick_trim, run_ngspice
from .model import array_rises
from .waves import LSB, MeasureError

OFFSET_LIMIT = 0.75
STEP_LIMIT = 0.5
DNL_LIMIT = 0.5
LEVELS = (0, 8, 15)
CARRY_SEGMENT = 7
CARRY_CODES = (15, 16, 31, 32, 47, 48)


def string_taps(folder, header, netlist):
    nodes = ["vrefl", *(f"t{k}" for k in range(1, 16)), "vrefh"]
    path = folder / "string.sp"
    path.write_text("\n".join([
        "* bacorda string taps", f'.include "{header}"', ".temp 27", f'.include "{netlist}"',
        "vrefh vrefh_s 0 0.85", "rrefh vrefh_s vrefh 10", "vrefl vrefl_s 0 0.25", "rrefl vrefl_s vrefl 10",
        "xstring " + " ".join(nodes) + " 0 ref_string",
        "xcoarse vrefl " + " ".join(f"p{k}" for k in range(1, 16)) + " vrefh 0 ref_coarse",
        ".control", "op", *(f"let tap{k} = v({node})" for k, node in enumerate(nodes)),
        *(f"print tap{k}" for k in range(17)), ".endc", ".end", ""]))
    values = run_ngspice(path)[1]
    if missing := [f"tap{k}" for k in range(17) if f"tap{k}" not in values]:
        raise MeasureError(f"string.sp: no value for {', '.join(missing)}")
    taps = [values[f"tap{k}"] for k in range(17)]
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise MeasureError("string taps are not monotonic")
    return taps


def conversions():
    found = [(k, code) for k in LEVELS for code in (0, 63)]
    return found + [(CARRY_SEGMENT, code) for code in (0, *CARRY_CODES)]


def array_dnl(taps, rise):
    """Worst |DNL| of one array over the 15 boundaries and the carries, by the settled-output equation."""
    pedestal = {k: rise[(k, 0)] for k in (*LEVELS, CARRY_SEGMENT)}

    def pedestal_at(k):
        for (k0, k1) in ((0, 8), (8, 15)):
            if k0 <= k <= k1:
                return pedestal[k0] + (pedestal[k1] - pedestal[k0]) * (k - k0) / (k1 - k0)
        raise MeasureError(f"segment {k} outside the measured levels")

    full = sum((rise[(k, 63)] - pedestal[k]) / (taps[k + 1] - taps[k]) for k in LEVELS) / len(LEVELS)
    weight = {code: (rise[(CARRY_SEGMENT, code)] - pedestal[CARRY_SEGMENT]) / (taps[CARRY_SEGMENT + 1] - taps[CARRY_SEGMENT])
              for code in CARRY_CODES}

    def output(k, fraction):
        return taps[k] + pedestal_at(k) + fraction * (taps[k + 1] - taps[k])

    lsb = (output(15, full) - output(0, 0)) / 1023
    if not 0.5 * LSB < lsb < 2 * LSB:
        return float("inf")
    steps = [(output(k, 0) - output(k - 1, full)) / lsb - 1 for k in range(1, 16)]
    for segment in (0, 7, 15):
        span = taps[segment + 1] - taps[segment]
        for below, above in ((15, 16), (31, 32), (47, 48)):
            steps.append((weight[above] - weight[below]) * span / lsb - 1)
    return max(abs(step) for step in steps)


def main():
    try:
        env = environment()
        folder, header, netlist = Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        (untrimmed,) = path_offsets("before", [27], 0, [NOMINAL])
        steps, out_of_range = pick_trim(sum(untrimmed) / len(untrimmed))
        # one reading on each array after the trim; at a held code the step back is the same in size
        (after,) = path_offsets("after", [27], steps, [NOMINAL])
        trimmed = max(abs(value) for value in after)
        handover = abs(after[1] - after[0])
        taps = string_taps(folder, header, netlist)
        # the arrays at 27 C and nominal supplies, as the trim
        tops = array_rises(env, folder, taps, conversions(),
                           [".temp 27", f".param vdd={NOMINAL[0]} vddh={NOMINAL[1]}"])
        dnl = max(array_dnl(taps, {key[1:]: value for key, value in tops.items() if key[0] == array}) for array in "ab")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    passed = not out_of_range and trimmed <= OFFSET_LIMIT and handover <= STEP_LIMIT and dnl <= DNL_LIMIT
    print(f"pass = {int(passed)}")
    print(f"offset_trimmed_lsb = {trimmed:.6g}")
    print(f"handover_step_lsb = {handover:.6g}")
    print(f"boundary_dnl_lsb = {dnl:.6g}")
    print(f"trim_steps = {steps}")
    print(f"trim_out_of_range = {int(out_of_range)}")
    if not passed:
        print(f"failing_seed = {os.environ.get('SIGNOFF_SEED', '0') or 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
