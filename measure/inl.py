"""Full-code INL on the model, for one corner and mismatch sample.

Run by signoff as a command bench. Block runs in the sample's mismatch draw give the model its
parameters: the string's taps from an operating point with the trim divider on the references, as
in the macro, and each array's pedestal at every segment and its bit weights from the model
bench's clocked run of cdac_pair alone through the reset and connect sequence. The model then
converts every code on both arrays, each code held three periods and read in the last two, and
the INL is taken against the line through each array's codes 0 and 1023. The buffer's offset and
node capacitance are left at zero: a held code reads the same on either array after its second
handover, and an offset moves every code alike.
"""
import sys
from pathlib import Path

from .midscale import environment, run_ngspice
from .model import NODES, ROOT, UNIT_CAP, array_rises, header, parameters, references, run_model
from .waves import LSB, MeasureError

sys.path.insert(0, str(ROOT / "tools"))
import gen_benches  # noqa: E402

HELD = 3
NOMINAL_OWN = 64 * UNIT_CAP


def string_taps(env, folder):
    """Taps of the sample's string with bias, buffer and trim on the references."""
    lines = [*header(env, "bacorda string taps"), "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", *references(),
             "xstring " + " ".join(NODES) + " 0 ref_string",
             "xcoarse vrefl " + " ".join(f"p{k}" for k in range(1, 16)) + " vrefh 0 ref_coarse",
             "xbias vbp vbn vcp vcn vddh 0 bias_betamult",
             "vbuf buffer_in 0 0.55",
             "xbuf buffer_in vout vout fp fn vbp vbn vcp vcn vddh 0 buffer",
             *(f"vtr{bit} tr{bit} 0 0" for bit in range(5)), *(f"vtrn{bit} trn{bit} 0 {{vddh}}" for bit in range(5)),
             "xtrim tr0 tr1 tr2 tr3 tr4 trn0 trn1 trn2 trn3 trn4 vrefh vrefl fp fn vbp vddh 0 trim_idac",
             ".control", "op", *(f"let tap{k} = v({node})" for k, node in enumerate(NODES)),
             *(f"print tap{k}" for k in range(17)), ".endc", ".end", ""]
    path = folder / "taps.sp"
    path.write_text("\n".join(lines))
    values = run_ngspice(path)[1]
    if missing := [f"tap{k}" for k in range(17) if f"tap{k}" not in values]:
        raise MeasureError(f"taps.sp: no value for {', '.join(missing)}")
    taps = [values[f"tap{k}"] for k in range(17)]
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise MeasureError("string taps are not monotonic")
    return taps


def model_values(taps, rises):
    """The model's parameters: the arrays' own capacitance is taken as nominal, since only the
    ratios of the measured rises to it enter a held code."""
    return parameters(taps, rises, [0.0] * 17, 0.0, {"a": NOMINAL_OWN, "b": NOMINAL_OWN})


def model_codes(folder, values):
    """{array: {code: volts}} from the model, every code on both arrays."""
    schedule = [(0, 3)] + [(code, HELD) for code in range(1024)]
    reads, start = [], 0
    for code, periods in schedule:
        if start:
            for index in (start + periods - 1, start + periods):
                reads.append((gen_benches.FIRST_PERIOD + (index + 1) * gen_benches.CONVERSION_PERIOD - 5e-9, code))
        start += periods
    samples = run_model(folder, values, schedule, [time for time, _ in reads])
    found = {"a": {}, "b": {}}
    for (_, code), (select, vout, _) in zip(reads, samples):
        # select high: array b holds the buffer
        found["b" if select == "1" else "a"][code] = vout
    for array, volts in found.items():
        if sorted(volts) != list(range(1024)):
            raise MeasureError(f"the model gave array {array} {len(volts)} of 1024 codes")
    return found


def inl(volts):
    """Worst |INL| against the line through codes 0 and 1023, in that line's LSB."""
    step = (volts[1023] - volts[0]) / 1023
    if not 0.5 * LSB < step < 2 * LSB:
        return float("inf")
    return max(abs((volt - volts[0] - code * step) / step) for code, volt in volts.items())


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        taps = string_taps(env, folder)
        arrays = model_codes(folder, model_values(taps, array_rises(env, folder, taps)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures = {array: inl(volts) for array, volts in arrays.items()}
    print(f"inl_abs_lsb = {max(figures.values()):.6g}")
    for array, figure in figures.items():
        print(f"array_{array}_inl_lsb = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
