"""Full-code INL on the model, for one corner and mismatch sample.

Run by signoff as a command bench. Block runs of the string and of cdac_pair in the sample's
mismatch draw give the taps (with the trim divider on the references, as in the macro) and each
array's bit weights, read as the capacitive division of a 1 V AC step on the hi bus that one bit
at a time sees at the floating top plate. The model then converts every code on both arrays, each
code held three periods and read in the last two, and the INL is taken against the line through
each array's codes 0 and 1023. The reset charge is left out: it moves each segment's pedestal by a
smooth function of the tap voltage (about 0.2 LSB from end to end at tt in the model bench), which
the end-point line takes up.
"""
import re
import sys
from pathlib import Path

from .midscale import environment, run_ngspice
from .model import NODES, ROOT, UNIT_CAP, header, references, run_model
from .waves import LSB, MeasureError

sys.path.insert(0, str(ROOT / "tools"))
import gen_benches  # noqa: E402

HELD = 3
NOMINAL_OWN = 64 * UNIT_CAP


def rails(env):
    """VDD and VDDH of the corner, from the header's parameters."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    found = dict(re.findall(r"(?m)^\.param (vddh?)=([0-9.eE+-]+)\s*$", text))
    if set(found) != {"vdd", "vddh"}:
        raise MeasureError("the header gives no vdd or vddh")
    return float(found["vdd"]), float(found["vddh"])


def block_run(env, folder):
    """Taps, and {array: [weight of bit 0 .. 5]} as fractions of the array's own top plate."""
    lines = [*header(env, "bacorda string taps"), "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", *references(),
             "xstring " + " ".join(NODES) + " 0 ref_string",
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

    vdd, vddh = rails(env)

    # the array under test on a buffer node held at 0.55 V through 1 GOhm, reset open, its bits on
    # lo but the one under test on hi, which carries the AC step; the other array in reset and off
    def gates(array, bit):
        found = []
        for side in "ab":
            for index in range(6):
                on = side == array and index == bit
                found += [f"alter vbl{side}{index} dc={0 if on else vdd}",
                          f"alter vbln{side}{index} dc={vdd if on else 0}",
                          f"alter vbh{side}{index} dc={vdd if on else 0}",
                          f"alter vbhn{side}{index} dc={0 if on else vdd}"]
        return found

    lines = [*header(env, "bacorda array weights"), "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
             "vlo lo 0 0.53", "vhi hi 0 dc 0.57 ac 1", "vhold hold 0 0.55", "rhold hold vin 1g"]
    for side in "ab":
        lines += [f"vrst{side} rst_{side} 0 0", f"vrstn{side} rstn_{side} 0 {{vddh}}",
                  f"vho{side} ho_{side} 0 0", f"vhon{side} hon_{side} 0 {{vddh}}"]
        for index in range(6):
            lines += [f"vbl{side}{index} bl_{side}{index} 0 {{vdd}}", f"vbln{side}{index} bln_{side}{index} 0 0",
                      f"vbh{side}{index} bh_{side}{index} 0 0", f"vbhn{side}{index} bhn_{side}{index} 0 {{vdd}}"]
    lines += ["xcdac vin lo hi lo hi rst_a rst_b rstn_a rstn_b ho_a hon_a ho_b hon_b "
              + " ".join(f"{kind}_{side}{index}" for side in "ab" for kind in ("bl", "bln", "bh", "bhn") for index in range(6))
              + " vdd 0 cdac_pair",
              ".control"]
    for array in "ab":
        other = "b" if array == "a" else "a"
        lines += [f"alter vho{array} dc={vddh}", f"alter vhon{array} dc=0", f"alter vrst{array} dc=0",
                  f"alter vrstn{array} dc={vddh}", f"alter vho{other} dc=0", f"alter vhon{other} dc={vddh}",
                  f"alter vrst{other} dc={vddh}", f"alter vrstn{other} dc=0"]
        for bit in range(6):
            lines += [*gates(array, bit), "ac lin 1 1meg 1meg", f"let w_{array}{bit} = real(v(vin))", f"print w_{array}{bit}"]
    lines += [".endc", ".end", ""]
    path = folder / "weights.sp"
    path.write_text("\n".join(lines))
    values = run_ngspice(path)[1]
    names = [f"w_{array}{bit}" for array in "ab" for bit in range(6)]
    if missing := [name for name in names if name not in values]:
        raise MeasureError(f"weights.sp: no value for {', '.join(missing)}")
    weights = {array: [values[f"w_{array}{bit}"] for bit in range(6)] for array in "ab"}
    for array, found in weights.items():
        if any(not 0.5 * (1 << bit) / 64 < weight < 2 * (1 << bit) / 64 for bit, weight in enumerate(found)):
            raise MeasureError(f"weights.sp: array {array} weights out of range: {found}")
    return taps, weights


def parameters(taps, weights):
    found = [(f"tap{k}", taps[k]) for k in range(17)] + [(f"offset{k}", 0.0) for k in range(17)]
    found.append(("input_cap", 0.0))
    for array in "ab":
        caps = [weight * NOMINAL_OWN for weight in weights[array]]
        total = sum(caps) + caps[0]
        found += [(f"{array}_bit{bit}", caps[bit]) for bit in range(6)]
        found += [(f"{array}_total", total), (f"{array}_parasitic", NOMINAL_OWN - total)]
        found += [(f"{array}_charge{k}", 0.0) for k in range(16)]
    return found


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
        taps, weights = block_run(env, folder)
        arrays = model_codes(folder, parameters(taps, weights))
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
