"""The real-number model against the transistors at the segment boundaries, at one corner.

Run by signoff as a command bench. Block runs at the bench's corner give the model's parameters:
the string's taps from its operating point, each array's pedestal at every segment and its bit
weights from a transient of cdac_pair alone, and the buffer node's capacitances and the buffer's
offset from the buffer with cdac_pair at rest. The model then runs in Icarus under the same clock,
reset and codes as a transistor run of the analog core, whose logic lines come from conv_ctrl's
RTL, and the two outputs are compared at the end of every period that shows a boundary code.
"""
import subprocess
import sys
import tempfile
from pathlib import Path

from .midscale import environment, run_ngspice
from .waves import LSB, MeasureError, at, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_benches  # noqa: E402
import logic_trace  # noqa: E402

PERIOD = gen_benches.CONVERSION_PERIOD
STATE = PERIOD / 16
EDGE = 1e-9
# settled-output readings: each boundary code for one period, so that the two codes of a boundary
# fall on different arrays and the buffer node's memory of the last code stays in every reading
LEAD_IN = 3
SCHEDULE = [(0, LEAD_IN)] + [(code, 1) for k in range(1, 16) for code in (64 * k - 1, 64 * k)]
SEGMENT_READS = list(range(16))
WEIGHT_SEGMENT = 8
UNIT_CAP = 62.5
NODES = ["vrefl", *(f"t{k}" for k in range(1, 16)), "vrefh"]
COARSE_NODES = ["vrefl", *(f"p{k}" for k in range(1, 16)), "vrefh"]


def header(env, title):
    return [f"* {title}", f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']


def references():
    return ["vrefh vrefh_s 0 0.85", "rrefh vrefh_s vrefh 10", "vrefl vrefl_s 0 0.25", "rrefl vrefl_s vrefl 10"]


def conversions():
    """(segment, array code) that each array takes in the array run, in order."""
    return [(k, 0) for k in SEGMENT_READS] + [(WEIGHT_SEGMENT, 1 << bit) for bit in range(6)]


def array_rises(env, folder, taps, plan=None, setup=()):
    """{(array, segment, code): top plate above the lo bus} once the array is connected, both arrays
    driven by conv_ctrl's lines from its RTL, each code held two periods so that each array takes it.
    setup holds deck lines after the corner's header, such as a temperature of the bench's own."""
    plan = plan or conversions()
    schedule = [(64 * k + code, 2) for k, code in plan]
    stop = gen_benches.FIRST_PERIOD + (2 * len(plan) + 1) * PERIOD
    changes = logic_trace.run(gen_benches.logic_events(schedule, stop), stop)
    levels = gen_benches.array_lines(changes, taps)

    def pwl(name, rail=None, inverted=False):
        points = gen_benches.step_points(levels[name], EDGE)
        body = " ".join(f"{time:.12g} {level:.6g}" if rail is None else
                        f"{time:.12g} {{{rail}*{1 - level if inverted else level:g}}}" for time, level in points)
        return f"pwl({body})"

    # the buses see about 3 kOhm of string and tree, the gates a driver's output resistance. With
    # the string, the trees and the macro's own drivers in place the charges moved by under 0.05 fC
    # (0.02 LSB) at tt and the run took eight times as long. The handover switches stay open, so
    # that each array's top plate is read on its own
    lines = [*header(env, "bacorda array block run")]
    lines[2:2] = setup
    for array in "ab":
        lines += [f"vlo{array} lo{array}_s 0 {pwl(f'lo_{array}')}", f"rlo{array} lo{array}_s lo_{array} 3k",
                  f"vhi{array} hi{array}_s 0 {pwl(f'hi_{array}')}", f"rhi{array} hi{array}_s hi_{array} 3k",
                  f"vrst{array} rst{array}_s 0 {pwl(f'rst_{array}', 'vddh')}", f"rrst{array} rst{array}_s rst_{array} 2k",
                  f"vrstn{array} rstn{array}_s 0 {pwl(f'rst_{array}', 'vddh', True)}",
                  f"rrstn{array} rstn{array}_s rstn_{array} 2k"]
        for bit in range(6):
            for kind in ("bl", "bh"):
                name = f"{kind}_{array}{bit}"
                lines += [f"v{kind}{array}{bit} {name}_s 0 {pwl(name, 'vdd')}",
                          f"r{kind}{array}{bit} {name}_s {name} 2k",
                          f"v{kind}n{array}{bit} {kind}n_{array}{bit}_s 0 {pwl(name, 'vdd', True)}",
                          f"r{kind}n{array}{bit} {kind}n_{array}{bit}_s {kind}n_{array}{bit} 2k"]
    lines += ["vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", "vho ho_off 0 0", "vhon hon_on 0 {vddh}", "cvin vin 0 40f",
              "xcdac vin lo_a hi_a lo_b hi_b rst_a rst_b rstn_a rstn_b ho_off hon_on ho_off hon_on "
              + " ".join(f"{kind}_{array}{bit}" for array in "ab" for kind in ("bl", "bln", "bh", "bhn") for bit in range(6))
              + " vdd 0 cdac_pair",
              ".option klu trtol=1", ".control", f"tran 10n {stop:.9g}"]

    # each period is read on its idle array, the one that the select does not give the buffer
    select = logic_trace.levels(changes)["sel_q"]
    reads = []
    for index, entry in enumerate(plan):
        for period in (2 * index, 2 * index + 1):
            middle = gen_benches.FIRST_PERIOD + (period + 0.5) * PERIOD
            high = [level for time, level in select if time <= middle][-1]
            reads.append(("a" if high else "b", entry, period))
    for array, _, period in reads:
        time = gen_benches.FIRST_PERIOD + (period + 1) * PERIOD - 2e-9
        lines += [f"meas tran top_{period} find v(xcdac.top_{array}) at={time:.9g}",
                  f"meas tran low_{period} find v(lo_{array}) at={time:.9g}"]
    lines += [".endc", ".end", ""]
    path = folder / "arrays.sp"
    path.write_text("\n".join(lines))
    values = run_ngspice(path)[1]
    found = {}
    for array, (k, code), period in reads:
        top, low = f"top_{period}", f"low_{period}"
        if top not in values or low not in values:
            raise MeasureError(f"arrays.sp: no value for {top} or {low}")
        found[(array, k, code)] = values[top] - values[low]
    if len(found) != 2 * len(plan):
        raise MeasureError("the array run did not read every conversion on both arrays")
    return found


def static_runs(env, folder):
    """From the string, bias, buffer, trim and cdac_pair at rest: the taps with the trim divider on
    the references as in the macro, the buffer's offset at each tap level, and in fF the buffer
    node's capacitance beside the arrays and each array's own capacitance at its top plate, from AC
    runs at 10 kHz. There the loop gain is high and the input pair's gate follows its source, as it
    does once a handover has settled; at 1 MHz the buffer node read 31 fF against 27 fF (ff_hot),
    and the model's memory of the last code came out 0.2 LSB too large after a step of a segment."""
    lines = [*header(env, "bacorda string, buffer node and offset"), ".param handover_a=0 handover_b=0 reset_a=1 reset_b=1",
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", *references(),
             "xstring " + " ".join(NODES) + " 0 ref_string",
             "xcoarse vrefl " + " ".join(f"p{k}" for k in range(1, 16)) + " vrefh 0 ref_coarse",
             "vin vin 0 dc 0.55 ac 1",
             "xbias vbp vbn vcp vcn vddh 0 bias_betamult",
             "xbuf vin vout vout fp fn vbp vbn vcp vcn vddh 0 buffer",
             *(f"vtr{bit} tr{bit} 0 0" for bit in range(5)), *(f"vtrn{bit} trn{bit} 0 {{vddh}}" for bit in range(5)),
             "xtrim tr0 tr1 tr2 tr3 tr4 trn0 trn1 trn2 trn3 trn4 vrefh vrefl fp fn vbp vddh 0 trim_idac",
             "cload vout 0 2p",
             # both arrays on T8 and T9 with their bits on lo. An array off the buffer stays in reset,
             # so that no top plate floats
             "vrsta rst_a 0 {vddh*reset_a}", "vrstna rstn_a 0 {vddh*(1-reset_a)}",
             "vrstb rst_b 0 {vddh*reset_b}", "vrstnb rstn_b 0 {vddh*(1-reset_b)}",
             "vhoa ho_a 0 {vddh*handover_a}", "vhona hon_a 0 {vddh*(1-handover_a)}",
             "vhob ho_b 0 {vddh*handover_b}", "vhonb hon_b 0 {vddh*(1-handover_b)}",
             "vbl bl 0 {vdd}", "vbln bln 0 0", "vbh bh 0 0", "vbhn bhn 0 {vdd}",
             "elo lo 0 t8 0 1", "ehi hi 0 t9 0 1",
             "xcdac vin lo hi lo hi rst_a rst_b rstn_a rstn_b ho_a hon_a ho_b hon_b "
             + " ".join(name for _ in "ab" for name in ("bl", "bln", "bh", "bhn") for _ in range(6))
             + " vdd 0 cdac_pair",
             ".control",
             "op", *(f"let tap{k} = v({node})" for k, node in enumerate(NODES)), *(f"print tap{k}" for k in range(17)),
             *(f"let coarse{k} = v({node})" for k, node in enumerate(COARSE_NODES)), *(f"print coarse{k}" for k in range(17)),
             "dc vin 0.25 0.85 0.0375", *(f"let offset{k} = v(vout)[{k}] - v(vin)[{k}]" for k in range(17)),
             *(f"print offset{k}" for k in range(17))]
    for name, handover_a, handover_b in (("rest", 0, 0), ("a", 1, 0), ("b", 0, 1)):
        lines += [f"alterparam handover_a={handover_a}", f"alterparam handover_b={handover_b}",
                  f"alterparam reset_a={1 - handover_a}", f"alterparam reset_b={1 - handover_b}", "reset",
                  "ac lin 1 10k 10k", f"let cap_{name} = abs(imag(i(vin))) / (2 * 3.14159265 * 1e4) * 1e15",
                  f"print cap_{name}"]
    lines += [".endc", ".end", ""]
    path = folder / "static.sp"
    path.write_text("\n".join(lines))
    values = run_ngspice(path)[1]
    names = ([f"tap{k}" for k in range(17)] + [f"coarse{k}" for k in range(17)] + [f"offset{k}" for k in range(17)]
             + ["cap_rest", "cap_a", "cap_b"])
    if missing := [name for name in names if name not in values]:
        raise MeasureError(f"static.sp: no value for {', '.join(missing)}")
    taps = [values[f"tap{k}"] for k in range(17)]
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise MeasureError("string taps are not monotonic")
    offsets = [values[f"offset{k}"] for k in range(17)]
    own = {array: values[f"cap_{array}"] - values["cap_rest"] for array in "ab"}
    if not 0 < values["cap_rest"] < 1000 or any(not 1000 < value < 10000 for value in own.values()):
        raise MeasureError(f"static.sp: capacitances out of range: {values['cap_rest']}, {own}")
    coarse = [values[f"coarse{k}"] for k in range(17)]
    return taps, offsets, values["cap_rest"], own, coarse


def parameters(taps, rises, offsets, input_cap, own, coarse=None):
    """The model's parameter file as name, value pairs; without coarse taps they are the fine ones."""
    coarse = coarse or taps
    found = [(f"tap{k}", taps[k]) for k in range(17)] + [(f"coarse{k}", coarse[k]) for k in range(17)]
    found += [(f"offset{k}", offsets[k]) for k in range(17)]
    found.append(("input_cap", input_cap))
    span = taps[WEIGHT_SEGMENT + 1] - taps[WEIGHT_SEGMENT]
    for array in "ab":
        weights = [(rises[(array, WEIGHT_SEGMENT, 1 << bit)] - rises[(array, WEIGHT_SEGMENT, 0)]) / span for bit in range(6)]
        caps = [weight * own[array] for weight in weights]
        # the termination unit matches bit 0; the rest of the top plate's own capacitance is parasitic
        total = sum(caps) + caps[0]
        found += [(f"{array}_bit{bit}", caps[bit]) for bit in range(6)]
        found += [(f"{array}_total", total), (f"{array}_parasitic", own[array] - total)]
        found += [(f"{array}_charge{k}", rises[(array, k, 0)] * own[array]) for k in range(16)]
    return found


def sample_times():
    """End of each period that shows a boundary code, and its code."""
    found, start = [], 0
    for code, periods in SCHEDULE:
        if code:
            found.append((gen_benches.FIRST_PERIOD + (start + periods + 1) * PERIOD - gen_benches.SAMPLE_BEFORE_END, code))
        start += periods
    return found


def transistor_run(env, folder):
    """VOUT of the analog core at each sample time, its logic lines from conv_ctrl's RTL."""
    spec = {"title": "bacorda model bench: boundary codes on the analog core", "schedule": SCHEDULE, "tail": 0}
    text = gen_benches.deck("model", spec, replayed=True)
    # the corner's header gives vdd and vddh; the deck keeps its reference impedance
    lines = [".param rref=10" if line.startswith(".param vdd=") else line
             for line in text.splitlines() if not line.startswith(".include")]
    lines[1:1] = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
                  f'.include "{ROOT / "bacorda.spice"}"']
    path = folder / "core.sp"
    path.write_text("\n".join(lines) + "\n")
    text, _ = run_ngspice(path)
    times, (vout, vin, select, sync) = read_wrdata(folder / "wave.txt", 4)
    periods = int((times[-1] - gen_benches.FIRST_PERIOD) / PERIOD)
    from .dac import logic_ran
    logic_ran(times, select, sync, gen_benches.FIRST_PERIOD, PERIOD, periods)
    return [(at(times, vout, time), at(times, vin, time)) for time, _ in sample_times()]


def run_model(folder, values, schedule, times):
    """(select, VOUT, buffer node) of the model at each time, in Icarus, under a bench schedule's
    clock, reset and codes."""
    params = folder / "model_params.txt"
    params.write_text("".join(f"{name} {value:.12g}\n" for name, value in values))
    stop = gen_benches.FIRST_PERIOD + (sum(periods for _, periods in schedule) + 1) * PERIOD
    events = gen_benches.logic_events(schedule, stop)
    bench = ["`timescale 1ps/1ps", "module model_run;", "    logic clk, rst_n, sync, sel;", "    logic [9:0] code;",
             "    real vin, vout;", "", "    bacorda_model model (.*);", "", "    initial begin",
             "        clk = 1'b0;", "        rst_n = 1'b0;", "        code = 10'd0;"]
    for label, timed in (("input", [(time, f"{signal} = {value};") for time, signal, value in events]),
                         ("sample", [(time, f'$display("sample {index} %b %.9e %.9e", sel, vout, vin);')
                                     for index, time in enumerate(times)])):
        if label == "sample":
            bench += ["    end", "", "    initial begin"]
        now = 0
        for time, statement in sorted(timed, key=lambda entry: entry[0]):
            at_ps = logic_trace.picoseconds(time)
            bench.append(f"        #{at_ps - now} {statement}")
            now = at_ps
    bench += ["        $finish(0);", "    end", "endmodule", ""]
    with tempfile.TemporaryDirectory() as scratch:
        source = Path(scratch) / "model_run.sv"
        source.write_text("\n".join(bench))
        binary = Path(scratch) / "model_run.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "bacorda_model.sv"), str(source)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise MeasureError(f"iverilog failed on the model: {built.stderr.strip()}")
        done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}"], capture_output=True, text=True)
    (folder / "model_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"the model run failed; see {folder / 'model_run.log'}")
    found = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "sample":
            found[int(fields[1])] = (fields[2], float(fields[3]), float(fields[4]))
    if sorted(found) != list(range(len(times))):
        raise MeasureError(f"the model printed {len(found)} of {len(times)} samples")
    return [found[index] for index in range(len(times))]


def model_run(folder, values):
    """VOUT and the buffer node of the model at each sample time."""
    return [(vout, vin) for _, vout, vin in run_model(folder, values, SCHEDULE, [time for time, _ in sample_times()])]


def boundary_errors(model, transistors, node=0):
    """Model minus transistors in LSB at each sample, at VOUT (node 0) or at the buffer's input (1)."""
    if len(model) != len(transistors) or not model:
        raise MeasureError("model and transistor samples differ in number")
    return [(m[node] - t[node]) / LSB for m, t in zip(model, transistors)]


def release_term(values):
    """Largest share of the coarse tap's departure from the fine one that reaches an array's settled top
    plate through its own parasitic, in LSB, over both arrays and every segment."""
    named = dict(values)
    worst = 0.0
    for array in "ab":
        parasitic, total = named[f"{array}_parasitic"], named[f"{array}_total"]
        for k in range(16):
            term = parasitic * (named[f"coarse{k}"] - named[f"tap{k}"]) / (total + parasitic) / LSB
            worst = max(worst, abs(term))
    return worst


def weight_error(values):
    """Worst departure of either array's bit weights from binary, against its own full scale, in LSB."""
    worst = 0.0
    for array in "ab":
        caps = [dict(values)[f"{array}_bit{bit}"] for bit in range(6)]
        unit = (sum(caps) + caps[0]) / 64
        worst = max(worst, *(abs(cap / unit - (1 << bit)) for bit, cap in enumerate(caps)))
    return worst


def weights_main():
    """The array block run alone, for the bit weights' own row: a run short enough for a planted fault."""
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        taps = [0.25 + k * 0.6 / 16 for k in range(17)]
        rises = array_rises(env, folder, taps)
        # the weights are ratios, so the nominal array capacitance stands in for the measured one
        values = parameters(taps, rises, [0.0] * 17, 0.0, {"a": 64 * UNIT_CAP, "b": 64 * UNIT_CAP})
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"weight_error_lsb = {weight_error(values):.6g}")
    for array in "ab":
        named = dict(values)
        for bit in range(6):
            print(f"array_{array}_bit{bit}_units = {named[f'{array}_bit{bit}'] / UNIT_CAP:.6g}")
    return 0


def main(argv):
    if argv == ["--weights"]:
        return weights_main()
    if argv:
        print("usage: python3 -m measure.model [--weights]", file=sys.stderr)
        return 2
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        taps, offsets, input_cap, own, coarse = static_runs(env, folder)
        rises = array_rises(env, folder, taps)
        values = parameters(taps, rises, offsets, input_cap, own, coarse)
        model = model_run(folder, values)
        transistors = transistor_run(env, folder)
        errors = boundary_errors(model, transistors)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"boundary_error_lsb = {max(abs(error) for error in errors):.6g}")
    print(f"input_cap_ff = {input_cap:.6g}")
    print(f"release_term_lsb = {release_term(values):.6g}")
    for array in "ab":
        print(f"array_{array}_cap_ff = {own[array]:.6g}")
    for (time, code), error, inner in zip(sample_times(), errors, boundary_errors(model, transistors, 1)):
        print(f"code_{code:04d}_error_lsb = {error:.6g}")
        print(f"code_{code:04d}_vin_error_lsb = {inner:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
