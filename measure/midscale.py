"""Runs of the output path at mid-scale for the trim search and the production trim.

Each run is one ngspice deck built on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every run of a
sample shares its corner, seed and mismatch draw.
"""
import os
import re
import subprocess
from pathlib import Path

from .waves import LSB, MeasureError, log_values

MIDSCALE = 512
IDEAL_MIDSCALE = 0.25 + MIDSCALE * LSB
CLOCK_PERIOD = 62.5e-9
PERIOD = 16 * CLOCK_PERIOD
TRIM_STEP = 0.5e-3
START = 0.6e-6
NOMINAL = (1.2, 3.3)
# both rails at their minimum, then both at their maximum: the offset falls as either rail rises, so
# the crossed pairs lie between these two (a seed at ff_hot, 85 C: -0.4 LSB for VDDH 3.0 to 3.6 V
# and -0.1 LSB for VDD 1.08 to 1.32 V, read after the arrays had taken their charge at each pair)
SUPPLY_STEPS = [(1.08, 3.0), (1.32, 3.6)]


def trim_bits(steps):
    """TRIM[4:0] for a signed number of steps: bit 4 is the sign, set for steps that raise VOUT."""
    if not -15 <= steps <= 15:
        raise MeasureError(f"trim of {steps} steps is out of range")
    return (16 if steps > 0 else 0) | abs(steps)


def environment():
    needed = {name: os.environ.get(name, "") for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    if missing := [name for name, value in needed.items() if not value]:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return needed


def rails(vdd_points, vddh_points):
    """Both supplies as piecewise-linear sources with the chip's decoupling, and both references,
    through their source impedance."""
    return ["vvdd vdd_s 0 pwl(" + " ".join(f"{t:.9g} {v}" for t, v in vdd_points) + ")", "rvdd vdd_s vdd 0.5",
            "cvdd vdd 0 100p",
            "vvddh vddh_s 0 pwl(" + " ".join(f"{t:.9g} {v}" for t, v in vddh_points) + ")", "rvddh vddh_s vddh 0.5",
            "cvddh vddh 0 100p",
            "vrefh vrefh_s 0 0.85", "rrefh vrefh_s vrefh 10", "vrefl vrefl_s 0 0.25", "rrefl vrefl_s vrefl 10"]


def run_ngspice(path):
    """Run a deck in its folder and return the values it printed; any ngspice error fails."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise MeasureError(f"ngspice failed on {path.name}; see {log}")
    if re.search(r"(?im)^\s*\w+\s*=\s*failed", text):
        raise MeasureError(f"{path.name}: a measure failed; see {log}")
    return text, log_values(text)


def simulate(path, count, temperatures):
    """The sampled outputs out0, out1 ... of a mid-scale deck, one list a temperature, in its order."""
    text, values = run_ngspice(path)
    runs = re.findall(r"(?m)^Doing analysis at TEMP = (-?[0-9.]+)", text)
    if [round(float(value)) for value in runs] != list(temperatures):
        raise MeasureError(f"{path.name} ran at {', '.join(runs) or 'no temperature'}, not at {temperatures}")
    found = []
    for run in range(len(temperatures)):
        names = [f"out{index}{f'_{run}' if run else ''}" for index in range(count)]
        if missing := [name for name in names if name not in values]:
            raise MeasureError(f"{path.name}: no value for {', '.join(missing)}")
        found.append([values[name] for name in names])
    return found


def finish(folder, name, lines, samples, end, max_step, temperatures):
    """Close a mid-scale deck with one transient a temperature, each sampled by its own measures
    (out0, out1 ... at the first temperature, out0_1 ... at the second), and write it."""
    # trtol 1 as in the whole circuit, where ngspice sets it for the co-simulation; at the default 7
    # a run at VDD 1.08 V, VDDH 3.6 V stopped on a time step too small a few ns after a handover
    lines += [".option klu trtol=1", ".control"]
    for run, temperature in enumerate(temperatures):
        suffix = f"_{run}" if run else ""
        lines += [f"option temp={temperature}", f"tran 10n {end:.9g} 0 {max_step}",
                  *(f"meas tran out{index}{suffix} find v(vout) at={time:.9g}" for index, time in enumerate(samples))]
    lines += [".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, len(samples)


def pick_trim(offset_lsb):
    """Trim steps that cancel a measured mid-scale offset, and whether the part is out of range."""
    steps = -round(offset_lsb * LSB / TRIM_STEP)
    return max(-15, min(15, steps)), abs(steps) > 15


TRIM_STEP_TEMPERATURES = (-40, 27, 85)


def trim_step_deck():
    """A block run of bias, buffer and trim_idac at the three temperatures, trim at +15 and -15 steps."""
    env = environment()
    # the divider sits between the references, so the step should not follow VDDH. The first cut also
    # read it at 3.0 and 3.6 V, and no sample spread by more than 2.2% over temperature and VDDH
    # together; it is read at 3.3 V only
    vddh = NOMINAL[1]
    lines = [
        "* bacorda trim step",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f"vvddh vddh 0 {vddh}",
        "vrefh vrefh 0 0.85",
        "vrefl vrefl 0 0.25",
        f"vin vin 0 {IDEAL_MIDSCALE:.9g}",
        "xbias vbp vbn vcp vcn vddh 0 bias_betamult",
        "xbuf vin vout vout fp fn vbp vbn vcp vcn vddh 0 buffer",
        *(f"vtr{bit} tr{bit} 0 {vddh}" for bit in range(4)),
        *(f"vtrn{bit} trn{bit} 0 0" for bit in range(4)),
        f"vtr4 tr4 0 {vddh}",
        "vtrn4 trn4 0 0",
        "xtrim tr0 tr1 tr2 tr3 tr4 trn0 trn1 trn2 trn3 trn4 vrefh vrefl fp fn vbp vddh 0 trim_idac",
        "cload vout 0 2p",
        ".control",
    ]
    for index, temperature in enumerate(TRIM_STEP_TEMPERATURES):
        for name, sign in (("up", vddh), ("down", 0)):
            lines += [f"option temp={temperature}", f"alter vtr4 dc={sign}", f"alter vtrn4 dc={vddh - sign}",
                      "op", f"let {name}{index} = v(vout)", f"print {name}{index}"]
    lines += [".endc", ".end"]
    path = Path(env["SIGNOFF_DIR"]) / "trim_step.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def trim_steps():
    """{temperature: step in volts}, from the outputs at +15 and -15 steps."""
    path = trim_step_deck()
    text, values = run_ngspice(path)
    runs = [round(float(value)) for value in re.findall(r"(?m)^Doing analysis at TEMP = (-?[0-9.]+)", text)]
    if runs != [temperature for temperature in TRIM_STEP_TEMPERATURES for _ in range(2)]:
        raise MeasureError(f"{path.name} ran at {runs}, not twice at each of {TRIM_STEP_TEMPERATURES}")
    found = {}
    for index, temperature in enumerate(TRIM_STEP_TEMPERATURES):
        if f"up{index}" not in values or f"down{index}" not in values:
            raise MeasureError(f"{path.name}: no value for up{index} or down{index}")
        found[temperature] = (values[f"up{index}"] - values[f"down{index}"]) / 30
    return found


def path_deck(name, temperatures, trim, supplies):
    """A mid-scale run of the output path alone: string, arrays with their reset and handover
    switches, shifters, handover driver, bias, buffer and trim. At code 512 the trees and the bottom
    plates stand still, so they are left out, while the reset, connect and handover sequence runs
    as in the whole circuit from sources that stand for the control logic. Each supply pair is read
    at the end of two periods in a row, one on each array.
    """
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    # the run starts from its operating point, with the bias running and both arrays in reset, and
    # the array that drives the first period is released at s7 of the period before
    start = START
    end = start + 2 * PERIOD
    samples = [end - PERIOD - 5e-9, end - 5e-9]
    vdd_points, vddh_points = [(0, supplies[0][0])], [(0, supplies[0][1])]
    # a supply step ramps over 100 ns just after a handover and before the idle array's reset, so
    # that array takes its charge at the new supplies, and the other array takes it in the next
    # period. The array held through the step is not read: the step reaches its floating top plate
    # through the handover switch's gate (about 1.5 LSB for 0.6 V of VDDH at ff_hot), which says
    # nothing of the offset once the supply has moved. So each further pair takes three periods,
    # the last two read
    for vdd, vddh in supplies[1:]:
        vdd_points += [(end + 20e-9, vdd_points[-1][1]), (end + 120e-9, vdd)]
        vddh_points += [(end + 20e-9, vddh_points[-1][1]), (end + 120e-9, vddh)]
        end += 3 * PERIOD
        samples += [end - PERIOD - 5e-9, end - 5e-9]
    select, reset_a, reset_b = [(0, 0)], [(0, 1)], [(0, 1)]

    # the shifters take their inputs from kit buffers as in the whole circuit: driven straight from a
    # slow source through 1 kOhm, their latches stopped some mismatch runs on a time step too small
    def step(points, time, level):
        if points[-1][1] != level:
            points += [(time, points[-1][1]), (time + 1e-9, level)]

    step(reset_a, start - 9 * CLOCK_PERIOD, 0)
    step(reset_b, start - 9 * CLOCK_PERIOD, 0)
    periods = round((end - start) / PERIOD)
    for index in range(periods):
        begin = start + index * PERIOD
        driving_b = index % 2 == 0
        step(select, begin, 1 if driving_b else 0)
        driving, idle = (reset_b, reset_a) if driving_b else (reset_a, reset_b)
        step(driving, begin, 0)
        step(idle, begin + 2 * CLOCK_PERIOD, 1)
        step(idle, begin + 7 * CLOCK_PERIOD, 0)

    def pwl(points, level):
        return "pwl(" + " ".join(f"{t:.9g} {v * level:.6g}" for t, v in points) + ")"

    core = supplies[0][0]
    bits = trim_bits(trim)
    tap = MIDSCALE // 64
    lines = [
        f"* bacorda output path at mid-scale, run {name}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f".temp {temperatures[0]}",
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        *rails(vdd_points, vddh_points),
        "xstring vrefl " + " ".join(f"t{k}" for k in range(1, 16)) + " vrefh 0 ref_string",
        # the coarse string loads the references as in the macro; only the idle array's buses use it
        "xcoarse vrefl " + " ".join(f"p{k}" for k in range(1, 16)) + " vrefh 0 ref_coarse",
        f"vsel sel_s 0 {pwl(select, core)}", "rsel sel_s sel_i 1k",
        f"vrsta rsta_s 0 {pwl(reset_a, core)}", "rrsta rsta_s rsta_i 1k",
        f"vrstb rstb_s 0 {pwl(reset_b, core)}", "rrstb rstb_s rstb_i 1k",
        "xselbuf sel sel_i vdd 0 sg13g2_buf_1",
        "xrstabuf rsta rsta_i vdd 0 sg13g2_buf_1",
        "xrstbbuf rstb rstb_i vdd 0 sg13g2_buf_1",
        "xlsra rsta rst_a rst_an vdd vddh 0 level_shifter",
        "xlsrb rstb rst_b rst_bn vdd vddh 0 level_shifter",
        "xlssel sel sel_h seln_h vdd vddh 0 level_shifter",
        "xho sel_h seln_h ho_a hon_a ho_b hon_b vddh 0 handover_driver",
        "xcdac vin " + f"t{tap} t{tap + 1} t{tap} t{tap + 1}" + " rst_a rst_b rst_an rst_bn ho_a hon_a ho_b hon_b "
        + " ".join(["vdd"] * 6 + ["0"] * 6 + ["0"] * 6 + ["vdd"] * 6) + " "
        + " ".join(["vdd"] * 6 + ["0"] * 6 + ["0"] * 6 + ["vdd"] * 6) + " vdd 0 cdac_pair",
        "xbias vbp vbn vcp vcn vddh 0 bias_betamult",
        "xbuf vin vout vout fp fn vbp vbn vcp vcn vddh 0 buffer",
        *(f"vtrim{bit} trim{bit} 0 {core if bits >> bit & 1 else 0}" for bit in range(5)),
        *(f"xlst{bit} trim{bit} tr{bit} trn{bit} vdd vddh 0 level_shifter" for bit in range(5)),
        "xtrim tr0 tr1 tr2 tr3 tr4 trn0 trn1 trn2 trn3 trn4 vrefh vrefl fp fn vbp vddh 0 trim_idac",
        "cload vout 0 2p",
    ]
    # a 20 ns step limit for 10 ns: the after-trim run at tt read the same four outputs within
    # 0.1 uV in 7% less time
    return finish(folder, name, lines, samples, end, "20n", temperatures)


def path_offsets(name, temperatures, trim, supplies):
    """Offsets in LSB at each temperature, in one run: two readings a supply pair, one on each array,
    in the order of the pairs."""
    path, count = path_deck(name, temperatures, trim, supplies)
    return [[(volt - IDEAL_MIDSCALE) / LSB for volt in run] for run in simulate(path, count, temperatures)]
