#!/usr/bin/env python3
"""Writes the clocked whole-circuit benches and their code schedules.

Run from the project root: python3 tools/gen_benches.py
"""
import json
import sys
from pathlib import Path

import logic_trace

CLOCK_PERIOD = 62.5e-9
CONVERSION_PERIOD = 16 * CLOCK_PERIOD
FIRST_EDGE = CLOCK_PERIOD / 2
RESET_RELEASE = 500e-9
FIRST_PERIOD = FIRST_EDGE + 8 * CLOCK_PERIOD
CODE_EDGE = 1e-9
SAMPLE_BEFORE_END = 5e-9

WALKING = [0] + [1 << bit for bit in range(10)] + [1023] + [1023 ^ (1 << bit) for bit in range(10)]
# the carries in segments 0 and 15 are read on cdac_pair alone by the carry bench, which holds the
# string ends' tap voltages; the whole circuit keeps those of segment 7 beside the 15 boundaries
PAIRS = sorted([64 * k - 1 for k in range(1, 16)] + [64 * 7 + carry for carry in (15, 31, 47)])
# two runs of four codes each, so that neither passes 12 minutes on an idle machine: the codes
# whose kick lands mid-string, and those beside the string ends
HOLD_CODES = [511, 512, 526, 544]
HOLD_END_CODES = [0, 43, 981, 1023]
HOLD_REFERENCE_CODES = [511, 512]


def dnl_schedule(pairs, before, after):
    """Each pair of codes one LSB apart, in rising order, with the periods read on each array.

    A code held n periods is visible in n periods after its capture; the first still holds the
    buffer node's memory of the code before, and in the last the idle array takes the next code,
    whose swing leans on the output through C_XY. The lower code of a pair is read in its second and
    third, the upper one in its first (after a step of one LSB, so its memory is 0.01 LSB) and second.
    That second reading carries the lean towards the next pair, at most 64 codes away. Each half of
    the pairs runs on its own between codes 0 and 1023, which set the LSB, with the code that it
    meets in one long sequence between them and its pairs.
    """
    plan = [(code, 3, [2, 3]) for code in before]
    for code in pairs:
        plan += [(code, 3, [2, 3]), (code + 1, 2, [1, 2])]
    return plan + [(code, 3, [2, 3]) for code in after]


def hold_schedule(codes, periods):
    """Codes held for a number of periods each; the first one period longer, because at ss_cold the
    buffer is still settling from the reset level three periods after the first capture."""
    return [(code, periods + (index == 0)) for index, code in enumerate(codes)]


TAPS = ["vrefl", "t1", "t7", "t8", "t9", "t15", "vrefh"]
SUPPLY_CODES = [0, 1023, 341, 682, 43, 981, 512, 511, 255, 768, 100, 900]

# benches whose figures need the analog path and the logic's lines but not the live co-simulation:
# conv_ctrl reads only the bench's own sources, so its Icarus run drives them ahead of the transient,
# which then steps only where a line moves (about a third less time on the whole circuit)
REPLAYED = ("dnl", "dnl_upper", "settle", "hold", "hold_ends", "hold_reference", "crossed", "supply")
# two dnl runs, so that neither passes about 70 simulated us
LOWER_PAIRS = [code for code in PAIRS if code < 511]
UPPER_PAIRS = [code for code in PAIRS if code >= 511]

BENCHES = {
    "function": {"title": "bacorda function bench: walking codes at 1 MS/s", "schedule": [(code, 2) for code in WALKING], "tail": 0},
    "dnl": {"title": "bacorda dnl bench: lower segment boundaries and the major carries on both arrays",
            "schedule": dnl_schedule(LOWER_PAIRS, [0], [UPPER_PAIRS[0], 1023]), "tail": 0},
    "dnl_upper": {"title": "bacorda dnl bench: upper segment boundaries on both arrays",
                  "schedule": dnl_schedule(UPPER_PAIRS, [0, LOWER_PAIRS[-1] + 1], [1023]), "tail": 0},
    "settle": {"title": "bacorda settle bench: full-scale steps", "schedule": [(0, 4), (1023, 5), (0, 5)], "tail": 0},
    # ten periods are judged after three that lead in: with two, the first handover of the window
    # left an array that still remembered the code before, and codes 526 and 544 read 0.1 LSB more
    # at ff_hot
    "hold": {"title": "bacorda hold bench: mid-string codes held for ten periods",
             "schedule": hold_schedule(HOLD_CODES, 13), "tail": 0},
    "hold_ends": {"title": "bacorda hold bench: codes beside the string ends held for ten periods",
                  "schedule": hold_schedule(HOLD_END_CODES, 13), "tail": 0},
    # the held mid-string codes at the worst crossing, with the references behind 100 Ohm each
    "hold_reference": {"title": "bacorda hold bench: mid-string codes held through 100 Ohm references",
                       "schedule": hold_schedule(HOLD_REFERENCE_CODES, 13), "tail": 0},
    "supply": {"title": "bacorda supply bench: a new code every period", "schedule": [(code, 1) for code in SUPPLY_CODES], "tail": 0},
    "crossed": {"title": "bacorda crossed-supply bench: codes held with the core rail low and VDDH high",
                "schedule": hold_schedule([1023, 0], 6), "tail": 0},
}


def pwl(points):
    return " ".join(f"{time:.9g} {level}" for time, level in points)


def code_changes(bit, schedule):
    """(time, level) pairs at which a bit of CODE starts its edge, half a period before its capture."""
    changes, level, start = [], 0, 0
    for code, periods, *_ in schedule:
        new = code >> bit & 1
        if new != level:
            changes.append((max(FIRST_PERIOD + (start - 1) * CONVERSION_PERIOD + CONVERSION_PERIOD / 2, 2 * CODE_EDGE), new))
            level = new
        start += periods
    return changes


def code_source(bit, schedule):
    """A bit of CODE held for whole periods."""
    points, level = [(0, "0")], "0"
    for change, new in code_changes(bit, schedule):
        new = "{vdd}" if new else "0"
        points += [(change, level), (change + CODE_EDGE, new)]
        level = new
    return f"vcode{bit} code{bit}_s 0 pwl({pwl(points)})\nrcode{bit} code{bit}_s code{bit} 1k"


def logic_events(schedule, stop):
    """Input events of the logic, each where its source crosses VDD/2, plus the bridge's delay."""
    events = []
    edge = FIRST_EDGE
    while edge < stop:
        events.append((edge + logic_trace.INPUT_DELAY, "clk", "1'b1"))
        events.append((edge + CLOCK_PERIOD / 2 + logic_trace.INPUT_DELAY, "clk", "1'b0"))
        edge += CLOCK_PERIOD
    events.append((RESET_RELEASE + CODE_EDGE / 2 + logic_trace.INPUT_DELAY, "rst_n", "1'b1"))
    for bit in range(10):
        events += [(change + CODE_EDGE / 2 + logic_trace.INPUT_DELAY, f"code[{bit}]", f"1'b{level}")
                   for change, level in code_changes(bit, schedule)]
    return [event for event in events if event[0] < stop]


def deck(name, spec, replayed=None):
    schedule = spec["schedule"]
    periods = sum(entry[1] for entry in schedule) + 1 + spec["tail"]
    stop = FIRST_PERIOD + periods * CONVERSION_PERIOD
    if replayed is None:
        replayed = name in REPLAYED
    # nodes inside the macro: the co-simulated top level holds the analog core as xcore
    inside = "xdut." if replayed else "xdut.xcore."
    lines = [
        f"* {spec['title']}",
        "* generated by tools/gen_benches.py" + (" from conv_ctrl's RTL" if replayed else "")
        + "; edit the generator, not this file",
        ".include ../../bacorda.spice" if replayed else ".include ../bacorda.spice",
        ".param vdd=1.2 vddh=3.3 rref=10",
        "",
        "* supplies and references through their source impedance; each rail has 100 pF of the chip's",
        "* decoupling at the macro, without which the time step collapses on a rail at some handovers",
        "vvdd vdd_s 0 {vdd}",
        "rvdd vdd_s vdd 0.5",
        "cvdd vdd 0 100p",
        "vvddh vddh_s 0 {vddh}",
        "rvddh vddh_s vddh 0.5",
        "cvddh vddh 0 100p",
        "vrefh vrefh_s 0 0.85",
        "rrefh vrefh_s vrefh {rref}",
        "vrefl vrefl_s 0 0.25",
        "rrefl vrefl_s vrefl {rref}",
        "",
    ]
    if replayed:
        changes = logic_trace.run(logic_events(schedule, stop), stop)
        lines += [
            "* conv_ctrl's lines from its RTL run under this bench's clock, reset and code: CLK at 16 MHz",
            f"* with 2 ns edges from {FIRST_EDGE - 1e-9:.9g} s, RST_N released at {RESET_RELEASE:.9g} s",
            *logic_trace.sources(changes),
            *(f"vtrim{bit} trim{bit} 0 0" for bit in range(5)),
            "",
            "* KLU solves the whole circuit about 8% faster; the global options keep the default solver,",
            "* which AC analysis needs. trtol 1 as the co-simulation forces it: at the default 7 the time",
            "* step collapsed a few ns after a handover at ff_hot",
            ".option klu trtol=1",
            "",
            "xdut vdd vddh 0 vrefh vrefl " + " ".join(f"trim{bit}" for bit in range(5)) + " sync vout "
            + " ".join(logic_trace.OUTPUT_LINES) + " bacorda_core",
        ]
    else:
        lines += [
            "* clock, reset and code",
            f"vclk clk_s 0 pulse(0 {{vdd}} {FIRST_EDGE - 1e-9:.9g} 2n 2n {CLOCK_PERIOD / 2 - 2e-9:.9g} {CLOCK_PERIOD:.9g})",
            "rclk clk_s clk 50",
            f"vrst rst_s 0 pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + CODE_EDGE:.9g} {{vdd}})",
            "rrst rst_s rst_n 1k",
            *(code_source(bit, schedule) for bit in range(10)),
            *(f"vtrim{bit} trim{bit} 0 0" for bit in range(5)),
            "",
            "* KLU solves the whole circuit about 8% faster; the global options keep the default solver,",
            "* which AC analysis needs",
            ".option klu",
            "",
            "xdut vdd vddh 0 vrefh vrefl clk rst_n " + " ".join(f"code{bit}" for bit in range(10))
            + " " + " ".join(f"trim{bit}" for bit in range(5)) + " sync vout bacorda",
        ]
    lines += ["cload vout 0 2p", "csync sync 0 20f", ""]
    if name == "supply":
        start, end = FIRST_PERIOD + 2 * CONVERSION_PERIOD, FIRST_PERIOD + (periods - 1) * CONVERSION_PERIOD
        # the transient and its measures run from the control block alone: a .tran card as well
        # would run it twice, and the logic's co-simulation cannot be started a second time
        lines += [
            f".save i(vvdd) i(vvddh) i(vrefh) i(vrefl) v(vout) v({inside}vin) v({inside}sel_h) v(sync)",
            ".control",
            f"tran 10n {stop:.9g} uic",
            f"meas tran idd avg i(vvdd) from={start:.9g} to={end:.9g}",
            f"meas tran iddh avg i(vvddh) from={start:.9g} to={end:.9g}",
            f"meas tran iref avg i(vrefh) from={start:.9g} to={end:.9g}",
            f"meas tran ireflow avg i(vrefl) from={start:.9g} to={end:.9g}",
            "let current_ua = -(idd + iddh) * 1e6",
            "let vdd_ua = -idd * 1e6",
            "let vddh_ua = -iddh * 1e6",
            "let reference_ua = -iref * 1e6",
            "let reference_low_ua = ireflow * 1e6",
            *(f"print {name}" for name in ("current_ua", "vdd_ua", "vddh_ua", "reference_ua", "reference_low_ua")),
            f"wrdata wave.txt v(vout) v({inside}vin) v({inside}sel_h) v(sync)",
            ".endc",
        ]
    else:
        # the dnl run also keeps array a's reset gate and its bit 5 bottom-plate gates, so that it
        # shows the order of the phases
        phases = [f"v({inside}rst_a)", f"v({inside}bla5)", f"v({inside}bha5)"] if name == "dnl" else []
        # the hold run keeps the taps that its codes sit on
        taps = [f"v({tap})" if tap.startswith("vref") else f"v({inside}{tap})" for tap in TAPS] if name.startswith("hold") else []
        # and the handover gates, for the float between them
        gates = [f"v({inside}ho_a)", f"v({inside}ho_b)"] if name.startswith("hold") else []
        lines += [
            ".control",
            f"save v(vout) v({inside}vin) v({inside}sel_h) v(sync) " + " ".join(phases + taps + gates),
            f"tran 10n {stop:.9g} uic",
            f"wrdata wave.txt v(vout) v({inside}vin) v({inside}sel_h) v(sync)",
            *(["wrdata phases.txt " + " ".join(phases)] if phases else []),
            *(["wrdata taps.txt " + " ".join(taps)] if taps else []),
            *(["wrdata gates.txt " + " ".join(gates)] if gates else []),
            ".endc",
        ]
    lines += [".end", ""]
    return "\n".join(lines)


CARRY_CODES = [0, 15, 16, 31, 32, 47, 48, 63]
CARRY_SEGMENTS = [0, 7, 15]
CARRY_HELD = 4
GATE_EDGE = 1e-9


def tap(segment):
    return 0.25 + segment * 0.0375


def array_lines(changes, taps=None):
    """Gate levels (0 or 1) of both arrays' switches and their bus voltages over a run, from
    conv_ctrl's lines: reset and bottom-plate gates as the logic gives them, the handover gates from
    the select with the one turning off first, and each array's buses on the taps of its segment.
    The bus mux is not in these block runs, so the buses stand for the coarse and the fine taps alike."""
    lines = logic_trace.levels(changes)
    level = taps.__getitem__ if taps else tap
    found = {}
    for array in "ab":
        found[f"rst_{array}"] = lines[f"rst{array}_q"]
        for bit in range(6):
            found[f"bl_{array}{bit}"] = lines[f"l{array}{bit}"]
            found[f"bh_{array}{bit}"] = lines[f"h{array}{bit}"]
        found[f"lo_{array}"] = [(time, level(segment)) for time, segment in logic_trace.segments(changes, array)]
        found[f"hi_{array}"] = [(time, level(segment + 1)) for time, segment in logic_trace.segments(changes, array)]
    # array a drives while the select is low
    select = lines["sel_q"]
    for array, driving in (("a", 0), ("b", 1)):
        points = [(0.0, int(select[0][1] == driving))]
        for time, level in select[1:]:
            on = int(level == driving)
            if on != points[-1][1]:
                delay = GATE_EDGE if on else 0.0
                points.append((time + delay, on))
        found[f"ho_{array}"] = points
    return found


def step_points(points, edge=GATE_EDGE):
    """Level points as a PWL with an edge at each change (bus taps take the edge, gate lines have theirs)."""
    found = [points[0]]
    for time, level in points[1:]:
        if level != found[-1][1]:
            found += [(time, found[-1][1]), (time + edge, level)]
    return found


def carry_schedule():
    """Ten-bit codes of the carry bench: each array code of CARRY_CODES in each segment."""
    return [64 * segment + code for segment in CARRY_SEGMENTS for code in CARRY_CODES]


def carry_deck():
    schedule = [(code, CARRY_HELD) for code in carry_schedule()]
    stop = FIRST_PERIOD + (len(schedule) * CARRY_HELD + 1) * CONVERSION_PERIOD
    levels = array_lines(logic_trace.run(logic_events(schedule, stop), stop))

    def source(name, rail, inverted=False):
        points = " ".join(f"{time:.12g} {{{rail}*{1 - level if inverted else level}}}"
                          for time, level in step_points(levels[name]))
        node = name.replace("_", "n_") if inverted else name
        return [f"v{node} {node}_s 0 pwl({points})", f"r{node} {node}_s {node} {GATE_RESISTANCE}"]

    def bus(name):
        points = " ".join(f"{time:.12g} {level:.6g}" for time, level in step_points(levels[name]))
        return [f"v{name} {name}_s 0 pwl({points})", f"r{name} {name}_s {name} 3k"]

    lines = [
        "* cdac_pair carry bench: array codes 15 to 16, 31 to 32 and 47 to 48 on each array",
        "* generated by tools/gen_benches.py from conv_ctrl's RTL; edit the generator, not this file",
        ".param vdd=1.2 vddh=3.3",
        "vvdd vdd_s 0 {vdd}",
        "rvdd vdd_s vdd 0.5",
        "cvdd vdd 0 100p",
        "",
        f"* taps of segments {', '.join(map(str, CARRY_SEGMENTS))} through the string and a tree, about 3 kOhm at",
        "* each bus; each array's buses follow its segment lines",
        *(line for array in "ab" for name in ("lo", "hi") for line in bus(f"{name}_{array}")),
        "",
        "* switch gates from conv_ctrl's lines under the bench's clock, reset and code, with real edges",
        "* through a driver's output resistance",
    ]
    for array in "ab":
        lines += source(f"rst_{array}", "vddh") + source(f"rst_{array}", "vddh", True)
        lines += source(f"ho_{array}", "vddh") + source(f"ho_{array}", "vddh", True)
        for bit in range(6):
            lines += source(f"bl_{array}{bit}", "vdd") + source(f"bl_{array}{bit}", "vdd", True)
            lines += source(f"bh_{array}{bit}", "vdd") + source(f"bh_{array}{bit}", "vdd", True)
    lines += [
        "",
        "* the buffer's input, 36 fF, is the load",
        "cin vin 0 36f",
        "xcdac vin lo_a hi_a lo_b hi_b rst_a rst_b rstn_a rstn_b ho_a hon_a ho_b hon_b "
        + " ".join(f"{kind}_{array}{bit}" for array in "ab" for kind in ("bl", "bln", "bh", "bhn") for bit in range(6))
        + " vdd 0 cdac_pair",
        "",
        ".control",
        "save v(vin) v(ho_b)",
        f"tran 10n {stop:.9g} uic",
        "wrdata wave.txt v(vin) v(ho_b)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


GATE_RESISTANCE = "2k"


def main(argv):
    """With no argument, the co-simulated decks, the carry bench and every schedule, committed under
    benches/; with a folder, the replayed decks, built there by make from the RTL."""
    root = Path(__file__).resolve().parent.parent
    if len(argv) == 1:
        folder = Path(argv[0])
        folder.mkdir(parents=True, exist_ok=True)
        for name in REPLAYED:
            (folder / f"{name}.sp").write_text(deck(name, BENCHES[name]))
        return
    if argv:
        sys.exit("usage: gen_benches.py [FOLDER]")
    for name, spec in BENCHES.items():
        if name not in REPLAYED:
            (root / "benches" / f"{name}.sp").write_text(deck(name, spec))
        plan = {"generator": "tools/gen_benches.py", "first_period_s": FIRST_PERIOD, "period_s": CONVERSION_PERIOD,
                "sample_before_end_s": SAMPLE_BEFORE_END, "schedule": [[code, n] for code, n, *_ in spec["schedule"]]}
        if any(len(entry) > 2 for entry in spec["schedule"]):
            plan["reads"] = [entry[2] for entry in spec["schedule"]]
        if name.startswith("hold"):
            plan["taps"] = TAPS
        (root / "benches" / f"{name}.json").write_text(json.dumps(plan, indent=1) + "\n")
    (root / "benches" / "carry.sp").write_text(carry_deck())
    plan = {"generator": "tools/gen_benches.py", "first_period_s": FIRST_PERIOD, "period_s": CONVERSION_PERIOD,
            "sample_before_end_s": SAMPLE_BEFORE_END, "schedule": [[code, CARRY_HELD] for code in carry_schedule()],
            "reads": [[2, 3] for _ in carry_schedule()]}
    (root / "benches" / "carry.json").write_text(json.dumps(plan, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
