"""conv_ctrl's output lines for a bench's clock, reset and code, from the RTL in Icarus.

conv_ctrl reads only CLK, RST_N and CODE, which a bench drives from sources, so its outputs depend on
nothing in the analog circuit. The replayed benches run it here and drive the transistors with the
lines it gives, at the times that the co-simulation would: the input bridge switches 20 ps after its
input crosses VDD/2, d_cosim answers 50 ps later, and the output bridge ramps over 80 ps.
"""
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INPUT_DELAY = 20e-12
LOGIC_DELAY = 50e-12
OUTPUT_EDGE = 80e-12

# the co-simulation's output vector, most significant bit first, as bacorda.spice wires it
OUTPUT_LINES = ([f"sc{bit}" for bit in range(3, -1, -1)] + ["pb", "pa"]
                + [f"hb{bit}" for bit in range(5, -1, -1)] + [f"lb{bit}" for bit in range(5, -1, -1)]
                + [f"ha{bit}" for bit in range(5, -1, -1)] + [f"la{bit}" for bit in range(5, -1, -1)]
                + [f"sb{bit}" for bit in range(3, -1, -1)] + [f"sa{bit}" for bit in range(3, -1, -1)]
                + ["rstb_q", "rsta_q", "sel_q", "sync_q"])
OUTPUT_BUS = "{seg_c, pre_b, pre_a, hi_b, lo_b, hi_a, lo_a, seg_b, seg_a, rst_b, rst_a, sel, sync}"


class TraceError(Exception):
    pass


def picoseconds(seconds):
    return round(seconds * 1e12)


def testbench(events, stop):
    """An Icarus bench that applies (time, signal, value) input events and prints every output change."""
    # the inputs start unknown and take their levels at time 0, so that reset sees its falling edge
    lines = ["`timescale 1ps/1ps", "module replay;", "    logic clk, rst_n;", "    logic [9:0] code;",
             "    logic sync, sel, rst_a, rst_b;", "    logic [3:0] seg_a, seg_b, seg_c;", "    logic pre_a, pre_b;",
             "    logic [5:0] lo_a, hi_a, lo_b, hi_b;", "",
             "    conv_ctrl control (.*);", "",
             f"    always @({OUTPUT_BUS}) $display(\"%0t %b\", $time, {OUTPUT_BUS});", "",
             "    initial begin", "        clk = 1'b0;", "        rst_n = 1'b0;", "        code = 10'd0;"]
    now = 0
    for time, signal, value in sorted(events, key=lambda event: event[0]):
        at = picoseconds(time)
        if at < now:
            raise TraceError("input events out of order")
        lines.append(f"        #{at - now} {signal} = {value};")
        now = at
    lines += [f"        #{max(picoseconds(stop) - now, 0)} $display(\"end %0t\", $time);", "        $finish(0);",
              "    end", "endmodule", ""]
    return "\n".join(lines)


def run(events, stop):
    """[(time in s, 42-bit output bus as a string, MSB first)] from the RTL, the first at time 0."""
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "replay.sv"
        bench.write_text(testbench(events, stop))
        binary = Path(folder) / "replay.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "conv_ctrl.sv"), str(bench)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise TraceError(f"iverilog failed: {built.stderr.strip()}")
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    if done.returncode != 0:
        raise TraceError(f"vvp failed: {done.stderr.strip()}")
    return parse(done.stdout, stop)


def parse(text, stop):
    changes, ended = [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "end":
            ended = True
            continue
        if len(fields) != 2 or not fields[0].isdigit() or len(fields[1]) != len(OUTPUT_LINES):
            raise TraceError(f"unreadable line from the logic: {line!r}")
        if set(fields[1]) - {"0", "1"}:
            raise TraceError(f"unknown output at {fields[0]} ps: {fields[1]}")
        changes.append((int(fields[0]) * 1e-12, fields[1]))
    if not ended:
        raise TraceError("the logic run did not reach its end")
    if not changes or changes[0][0] != 0:
        raise TraceError("no output value at time 0")
    if changes[-1][0] > stop:
        raise TraceError("an output change lies past the end of the run")
    # a zero-time glitch leaves only its last value
    settled = {}
    for time, bus in changes:
        settled[time] = bus
    return sorted(settled.items())


def sources(changes, level="{vdd}"):
    """One PWL source a line, ramping OUTPUT_EDGE from LOGIC_DELAY after each logic change."""
    found = []
    for index, name in enumerate(OUTPUT_LINES):
        points = [(0.0, changes[0][1][index])]
        for time, bus in changes[1:]:
            if bus[index] != points[-1][1]:
                start = time + LOGIC_DELAY
                points += [(start, points[-1][1]), (start + OUTPUT_EDGE, bus[index])]
        body = " ".join(f"{time:.12g} {level if value == '1' else 0}" for time, value in points)
        found.append(f"vlogic_{name} {name} 0 pwl({body})")
    return found


def levels(changes):
    """{line: [(time, 0 or 1), ...]}, a point where each line starts to move, LOGIC_DELAY after the logic."""
    found = {}
    for index, name in enumerate(OUTPUT_LINES):
        points = [(0.0, int(changes[0][1][index]))]
        for time, bus in changes[1:]:
            if int(bus[index]) != points[-1][1]:
                points.append((time + LOGIC_DELAY, int(bus[index])))
        found[name] = points
    return found


def segments(changes, array):
    """[(time, segment)] of an array's tree (a, b, or c for the coarse tree), from its four select lines."""
    first = OUTPUT_LINES.index(f"s{array}3")
    found = []
    for time, bus in changes:
        segment = int(bus[first:first + 4], 2)
        if not found or found[-1][1] != segment:
            found.append((time + LOGIC_DELAY if found else 0.0, segment))
    return found
