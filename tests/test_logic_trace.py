import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gen_benches  # noqa: E402
import logic_trace  # noqa: E402

ZEROS = "0" * len(logic_trace.OUTPUT_LINES)
SYNC = len(logic_trace.OUTPUT_LINES) - 1
SELECT = SYNC - 1


def bus(**lines):
    bits = list(ZEROS)
    for name, value in lines.items():
        bits[logic_trace.OUTPUT_LINES.index(name)] = str(value)
    return "".join(bits)


def test_parse_keeps_the_last_value_at_each_time():
    text = f"0 {ZEROS}\n0 {bus(sel_q=1)}\n1000 {bus(sel_q=1, sync_q=1)}\nend 2000\n"
    assert logic_trace.parse(text, 2e-9) == [(0.0, bus(sel_q=1)), (1e-9, bus(sel_q=1, sync_q=1))]


@pytest.mark.parametrize("text", [
    f"0 {ZEROS}\n",                                  # no end line
    f"0 {ZEROS}\n1000 {'x' + ZEROS[1:]}\nend 2000\n",  # an unknown output
    f"0 {ZEROS[1:]}\nend 2000\n",                     # a short vector
    f"0 {ZEROS} extra\nend 2000\n",                    # a garbled line
    f"5 {ZEROS}\nend 2000\n",                          # nothing at time 0
    f"0 {ZEROS}\n3000 {ZEROS}\nend 3000\n",            # a change past the end
    "",
])
def test_parse_refuses_a_bad_trace(text):
    with pytest.raises(logic_trace.TraceError):
        logic_trace.parse(text, 2e-9)


def test_sources_ramp_after_the_logic_delay_in_both_directions():
    changes = [(0.0, bus(sel_q=1)), (1e-6, bus(sync_q=1)), (2e-6, bus(sel_q=1))]
    lines = {line.split()[0]: line for line in logic_trace.sources(changes, level="1.2")}
    select = lines["vlogic_sel_q"].split("pwl(")[1].rstrip(")").split()
    points = list(zip(map(float, select[0::2]), select[1::2]))
    assert points == [(0.0, "1.2"), (pytest.approx(1e-6 + 50e-12), "1.2"), (pytest.approx(1e-6 + 130e-12), "0"),
                      (pytest.approx(2e-6 + 50e-12), "0"), (pytest.approx(2e-6 + 130e-12), "1.2")]
    sync = lines["vlogic_sync_q"].split("pwl(")[1].rstrip(")").split()
    assert sync[1] == "0" and sync[-1] == "0" and len(sync) == 10


def test_the_rtl_pulses_sync_once_a_period_and_toggles_the_select():
    schedule = [(0, 2), (1023, 2)]
    stop = gen_benches.FIRST_PERIOD + 5 * gen_benches.CONVERSION_PERIOD
    changes = logic_trace.run(gen_benches.logic_events(schedule, stop), stop)
    rises = [time for (time, now), (_, before) in zip(changes[1:], changes) if now[SYNC] == "1" and before[SYNC] == "0"]
    # SYNC rises on the edge that enters s0, the first edge after reset, then once a period
    assert len(rises) == 5
    for index, time in enumerate(rises):
        assert time == pytest.approx(gen_benches.FIRST_PERIOD + index * gen_benches.CONVERSION_PERIOD
                                     + logic_trace.INPUT_DELAY, abs=1e-12)
    selects = [bus[SELECT] for _, bus in changes]
    assert selects.count("1") and selects.count("0")
    # code 1023 reaches both arrays' bits: every lo line falls at some time
    last = changes[-1][1]
    for name in ("la0", "lb0"):
        assert last[logic_trace.OUTPUT_LINES.index(name)] == "0"


def test_a_broken_rtl_fails(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "conv_ctrl.sv").write_text("module conv_ctrl(input logic clk; endmodule\n")
    monkeypatch.setattr(logic_trace, "ROOT", tmp_path)
    with pytest.raises(logic_trace.TraceError):
        logic_trace.run([(1e-9, "clk", "1'b1")], 2e-9)
