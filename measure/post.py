"""Figures of the whole-circuit benches, printed as 'name = value' for signoff.

python3 -m measure.post BENCH [RUN_FOLDER]
"""
import json
import os
import sys
from pathlib import Path

from . import dac, handover
from .waves import LSB, MeasureError, at, read_reads, read_schedule, read_wrdata

ARRAY_CAPACITANCE = 64 * 62.5e-15
HANDOVER_WINDOW = 20e-9
HOLD_LEAD = 3
EDGE_CODES = (43, 512, 981)
EDGE_STATES = (1, 2, 7, 8, 9, 11)
ROOT = Path(__file__).resolve().parent.parent


def samples(bench, folder):
    first, period, before, schedule = read_schedule(ROOT / "benches" / f"{bench}.json")
    times, (vout, vin, select, sync) = read_wrdata(Path(folder) / "wave.txt", 4)
    dac.logic_ran(times, select, sync, first, period, int((times[-1] - first) / period))
    return first, period, before, schedule, times, vout, vin, select


def period_end(first, period, before, index):
    return first + (index + 1) * period - before


def array_of(times, select, first, period, index):
    """Array that drives the buffer in a period, read from the shifted select in its middle."""
    middle = first + (index + 0.5) * period
    high = max(select)
    if high < 1.0:
        raise MeasureError("the array select never reaches a high level")
    return "b" if at(times, select, middle) > high / 2 else "a"


def function(folder):
    first, period, before, schedule, times, vout, _, _ = samples("function", folder)
    volts, start = {}, 0
    for code, periods in schedule:
        volts[code] = at(times, vout, period_end(first, period, before, start + periods))
        start += periods
    errors, step = dac.line_errors(volts)
    print(f"error_lsb = {dac.worst(errors.values()):.6g}")
    print(f"offset_lsb = {(volts[0] - 0.25) / LSB:.6g}")
    print(f"gain_error_pct = {(step / LSB - 1) * 100:.6g}")
    for code in sorted(volts):
        print(f"code_{code:04d}_error_lsb = {errors[code]:.6g}")


def table(folder):
    """VOUT of the function bench against the line through codes 0 and 1023, one code a row."""
    first, period, before, schedule, times, vout, _, select = samples("function", folder)
    volts, arrays, start = {}, {}, 0
    for code, periods in schedule:
        volts[code] = at(times, vout, period_end(first, period, before, start + periods))
        arrays[code] = array_of(times, select, first, period, start + periods)
        start += periods
    errors, step = dac.line_errors(volts)
    print(f"{'code':>6} {'array':>5} {'VOUT (V)':>10} {'line (V)':>10} {'error (LSB)':>12}")
    for code in sorted(volts):
        line = volts[0] + code * step
        print(f"{code:6d} {arrays[code]:>5} {volts[code]:10.6f} {line:10.6f} {errors[code]:12.3f}")
    print(f"worst {dac.worst(errors.values()):.3f} LSB; LSB of the line {step * 1e3:.5f} mV against {LSB * 1e3:.5f} mV ideal")


def by_array(bench, folder):
    """{array: {code: volts}} from the periods that the schedule names for each code.

    A code captured in period s is visible from period s + 1; the schedule reads it where neither
    the memory of the buffer node nor the idle array's swing to a distant code is in the reading.
    """
    path = ROOT / "benches" / f"{bench}.json"
    first, period, before, schedule, times, vout, vin, select = samples(bench, folder)
    reads = read_reads(path, schedule)
    found, start = {"a": {}, "b": {}}, 0
    for (code, periods), entry in zip(schedule, reads):
        for number in entry:
            index = start + number
            found[array_of(times, select, first, period, index)][code] = at(times, vout, period_end(first, period, before, index))
        start += periods
    if set(found["a"]) != set(found["b"]):
        raise MeasureError("some codes were not read on both arrays")
    return found


def dnl(folder, bench="dnl"):
    arrays = by_array(bench, folder)
    figures = {name: dac.boundary_dnl(volts) for name, volts in arrays.items()}
    print(f"boundary_abs_lsb = {dac.worst([v for one in figures.values() for v in one.values()]):.6g}")
    for name, one in figures.items():
        print(f"array_{name}_abs_lsb = {dac.worst(one.values()):.6g}")
    print(f"cross_array_abs_lsb = {dac.worst(dac.cross_dnl(arrays['a'], arrays['b']).values()):.6g}")
    for code in sorted(figures["a"]):
        print(f"step_{code:04d}_a_lsb = {figures['a'][code]:.6g}")
        print(f"step_{code:04d}_b_lsb = {figures['b'][code]:.6g}")
    step = {code: (arrays["a"][code] - arrays["b"][code]) / LSB for code in arrays["a"]}
    print(f"array_difference_lsb = {dac.worst(step.values()):.6g}")
    if bench == "dnl":
        phases(folder)


def phases(folder):
    """When array a's top-plate reset opens, its bit 5 leaves lo and reaches hi, in the first
    period in which a is prepared with bit 5 set; times from the period's start."""
    first, period, _, schedule = read_schedule(ROOT / "benches" / "dnl.json")
    times, (reset, low, high) = read_wrdata(Path(folder) / "phases.txt", 3)
    _, _, _, _, _, _, _, select = samples("dnl", folder)
    start = 0
    for code, periods in schedule:
        for index in range(start, start + periods):
            if code & 32 and array_of(times, select, first, period, index) == "b":
                begin = first + index * period
                edges = dac.phase_edges(times, [reset, low, high], begin, begin + period)
                top_open, leave_low, reach_high = edges[0][-1], edges[1][-1], edges[2][-1]
                print(f"phase_code = {code}")
                print(f"phase_top_reset_opens_ns = {(top_open - begin) * 1e9:.6g}")
                print(f"phase_bit5_leaves_lo_ns = {(leave_low - begin) * 1e9:.6g}")
                print(f"phase_bit5_reaches_hi_ns = {(reach_high - begin) * 1e9:.6g}")
                print(f"phase_order_ok = {int(top_open < leave_low < reach_high)}")
                return
        start += periods
    raise MeasureError("no period prepares array a with bit 5 set")


def settle(folder):
    first, period, before, schedule, times, vout, _, _ = samples("settle", folder)
    worst, start = 0.0, schedule[0][1]
    for code, periods in schedule[1:]:
        handover = first + (start + 1) * period
        # the last period of a code carries the idle array's swing to the next code through C_XY
        final = at(times, vout, period_end(first, period, before, start + periods - 1))
        taken = dac.settle_time(times, vout, handover, handover + (periods - 1) * period, final, 0.5 * LSB)
        print(f"settle_to_{code:04d}_us = {taken * 1e6:.6g}")
        worst = max(worst, taken)
        start += periods
    print(f"settle_us = {worst * 1e6:.6g}")

    # the active output's shift while the idle array takes the next, distant code, against the
    # same array two periods before
    leans, start = [], 0
    for (code, periods), (following, _) in zip(schedule, schedule[1:]):
        last = start + periods
        shift = (at(times, vout, period_end(first, period, before, last))
                 - at(times, vout, period_end(first, period, before, last - 2))) / LSB
        print(f"lean_{code:04d}_to_{following:04d}_lsb = {shift:.6g}")
        leans.append(shift)
        start += periods
    print(f"lean_lsb = {dac.worst(leans):.6g}")


def tap_names(bench):
    """The taps that a bench records, in the order of its taps.txt, or none."""
    path = ROOT / "benches" / f"{bench}.json"
    try:
        names = json.loads(path.read_text()).get("taps", [])
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    return [str(name) for name in names]


def tap_name(segment):
    return {0: "vrefl", 16: "vrefh"}.get(segment, f"t{segment}")


def excursion(times, values, start, stop, ends):
    """Worst departure inside a window from the mean of the values at the given period ends."""
    settled = sum(at(times, values, time) for time in ends) / len(ends)
    return dac.deviation(times, values, start, stop, settled)


def hold(folder, bench="hold"):
    first, period, before, schedule, times, vout, vin, select = samples(bench, folder)
    names = tap_names(bench)
    taps = dict(zip(names, read_wrdata(Path(folder) / "taps.txt", len(names))[1])) if names else {}
    state = period / 16
    worst, peaks, areas, steps, start = 0.0, [], [], {"a": [], "b": []}, 0
    handover_parts = {"handover": 0.0, "after_handover": 0.0}
    for number, (code, periods) in enumerate(schedule):
        # the first code also waits out the buffer's settling from the reset level
        begin, end = start + HOLD_LEAD + (number == 0), start + periods
        ends = [period_end(first, period, before, index) for index in range(begin, end)]
        window_start, window_stop = first + begin * period, first + end * period
        figure = excursion(times, vout, window_start, window_stop, ends) / LSB
        print(f"code_{code:04d}_deviation_lsb = {figure:.6g}")
        worst = max(worst, figure)

        # the input and the taps under the active array, away from the handover's own dip
        quiet = [(first + index * period + 2 * state, first + (index + 1) * period) for index in range(begin, end)]
        print(f"code_{code:04d}_vin_lsb = {max(excursion(times, vin, a, b, ends) for a, b in quiet) / LSB:.6g}")
        if taps:
            for side, segment in (("lo", code >> 6), ("hi", (code >> 6) + 1)):
                name = tap_name(segment)
                if name not in taps:
                    raise MeasureError(f"tap {name} under code {code} was not recorded")
                found = excursion(times, taps[name], window_start, window_stop, ends) / LSB
                print(f"code_{code:04d}_tap_{side}_lsb = {found:.6g}")

        # the handover's own part, VOUT within 20 ns of each period's start, and the rest
        parts = {"handover": [], "after_handover": []}
        for index in range(begin, end):
            edge = first + index * period
            parts["handover"].append(excursion(times, vout, edge, edge + HANDOVER_WINDOW, ends))
            parts["after_handover"].append(excursion(times, vout, edge + HANDOVER_WINDOW, edge + period, ends))
        for part, found in parts.items():
            print(f"code_{code:04d}_{part}_lsb = {max(found) / LSB:.6g}")
            handover_parts[part] = max(handover_parts[part], max(found) / LSB)
        for name in ("vrefl", "vrefh"):
            if name in taps:
                print(f"code_{code:04d}_{name}_lsb = {excursion(times, taps[name], window_start, window_stop, ends) / LSB:.6g}")

        # the idle array's edges apart, one state after each: the buses take the coarse tree at s1,
        # the reset closes at s2 and opens at s7, the bits leave lo at s8 and reach hi at s9, and
        # the buses return to the fine tree at s11
        if code in EDGE_CODES and taps:
            for edge_state in EDGE_STATES:
                windows = [(first + index * period + edge_state * state, first + index * period + (edge_state + 1) * state)
                           for index in range(begin, end)]
                for signal, values in (("vout", vout), ("tap_lo", taps[tap_name(code >> 6)]),
                                       ("tap_hi", taps[tap_name((code >> 6) + 1)])):
                    found = max(excursion(times, values, x, y, ends) for x, y in windows) / LSB
                    print(f"code_{code:04d}_s{edge_state}_{signal}_lsb = {found:.6g}")

        for index in range(begin, end):
            peak, area, step = dac.glitch(times, vin, first + index * period, 50e-9, 100e-9)
            peaks.append(peak), areas.append(area)
            steps[array_of(times, select, first, period, index)].append(step)
        start += periods
    print(f"deviation_lsb = {worst:.6g}")
    for part, found in handover_parts.items():
        print(f"{part}_lsb = {found:.6g}")
    if names:
        # the float between the two handover gates, from the first period on
        gate_times, (gate_a, gate_b) = read_wrdata(Path(folder) / "gates.txt", 2)
        if len(gate_times) != len(times):
            raise MeasureError("gates.txt and wave.txt hold different time points")
        keep = [index for index, time in enumerate(times) if time >= first - 10e-9]
        found = handover.handovers([times[i] for i in keep], [gate_a[i] for i in keep], [gate_b[i] for i in keep],
                                   [vin[i] for i in keep])
        print(f"float_ns = {handover.worst_float(found) * 1e9:.6g}")
        print(f"handovers = {len(found)}")
    print(f"glitch_peak_lsb = {dac.worst(peaks) / LSB:.6g}")
    print(f"glitch_area_lsb_ns = {dac.worst(areas) / LSB * 1e9:.6g}")
    both = steps["a"] + steps["b"]
    print(f"handover_step_lsb = {dac.worst(both) / LSB:.6g}")
    print(f"handover_step_to_a_lsb = {dac.worst(steps['a']) / LSB:.6g}")
    print(f"handover_step_to_b_lsb = {dac.worst(steps['b']) / LSB:.6g}")
    print(f"handover_charge_fc = {dac.worst(both) * ARRAY_CAPACITANCE * 1e15:.6g}")


def carry(folder):
    """cdac_pair alone: each array's DNL at its major carries in each segment, read on VIN after
    the handover. The schedule's codes are ten-bit, segment and array code."""
    path = ROOT / "benches" / "carry.json"
    first, period, before, schedule = read_schedule(path)
    reads = read_reads(path, schedule)
    times, (vin, select) = read_wrdata(Path(folder) / "wave.txt", 2)
    found, start = {}, 0
    for (code, periods), entry in zip(schedule, reads):
        for number in entry:
            index = start + number
            array = array_of(times, select, first, period, index)
            found.setdefault((array, code >> 6), {})[code & 63] = at(times, vin, period_end(first, period, before, index))
        start += periods
    segments = sorted({segment for _, segment in found})
    if any(set(found.get(("a", segment), {})) != set(found.get(("b", segment), {})) for segment in segments):
        raise MeasureError("some codes were not read on both arrays")
    figures = {key: dac.carry_dnl(volts) for key, volts in sorted(found.items())}
    print(f"dnl_abs_lsb = {dac.worst([v for one in figures.values() for v in one.values()]):.6g}")
    for (array, segment), one in figures.items():
        for code, value in one.items():
            print(f"carry_s{segment:02d}_{code:02d}_{array}_lsb = {value:.6g}")


def supply(folder):
    """The supply bench prints its currents itself; this only refuses a record whose logic stopped."""
    first, period, _, schedule, times, _, _, _ = samples("supply", folder)
    print(f"logic_periods = {int((times[-1] - first) / period)}")


def startup(folder):
    """Each case records VDDH at the pins and the drop across the beta multiplier's resistor, about 0.27 V
    when running, and beside them the moment that the case is counted from: the whole circuit on a
    1 us ramp from the start of the ramp and the bias block released from a stopped state on a
    steady supply from its release, the slower of which is the row's figure. The bias block on a
    1 ms ramp is counted from the ramp's start too, but most of that is the ramp itself, so it is
    judged from VDDH reaching its minimum."""
    least_vddh = 3.0  # V, the specification's minimum
    figures, drops, after_minimum = {}, {}, 0.0
    for case in ("ramp_1us", "ramp_1ms", "stopped"):
        times, (vddh, drop) = read_wrdata(Path(folder) / f"bias_{case}.txt", 2)
        path = Path(folder) / f"bias_{case}_start.txt"
        try:
            name, equals, value = path.read_text().split()
            start = float(value) if (name, equals) == ("start", "=") else None
        except (OSError, ValueError):
            start = None
        if start is None:
            raise MeasureError(f"{path}: no line 'start = TIME' for the moment the case is counted from")
        figures[case] = dac.start_after_supply(times, vddh, drop, start, least_vddh, 0.05, 0.02, 5.5e-6, case == "stopped")
        drops[case] = drop[-1]
        if case == "ramp_1ms":
            up = next(time for time, volt in zip(times, vddh) if time >= start and volt >= least_vddh - 1e-3)
            after_minimum = max(start + figures[case] - up, 0.0)
    print(f"start_us = {max(figures['ramp_1us'], figures['stopped']) * 1e6:.6g}")
    for case, seconds in figures.items():
        print(f"start_{case}_us = {seconds * 1e6:.6g}")
    print(f"start_ramp_1ms_after_minimum_us = {after_minimum * 1e6:.6g}")
    print(f"bias_drop_v = {drops['ramp_1us']:.6g}")


def main(argv):
    benches = {"function": function, "table": table, "dnl": dnl, "dnl_upper": lambda folder: dnl(folder, "dnl_upper"),
               "settle": settle, "hold": hold, "hold_ends": lambda folder: hold(folder, "hold_ends"),
               "hold_reference": lambda folder: hold(folder, "hold_reference"),
               "crossed": lambda folder: hold(folder, "crossed"), "startup": startup, "supply": supply,
               "carry": carry}
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: python3 -m measure.post {{{','.join(benches)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("error: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        benches[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
