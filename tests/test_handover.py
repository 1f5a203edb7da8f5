import math

import pytest

from measure import handover
from measure.handover import THRESHOLD, handovers, worst_float
from measure.waves import MeasureError

VDDH = 3.3
STEP = 1e-12


def ramp(time, start, length, low_to_high):
    share = min(max((time - start) / length, 0.0), 1.0)
    return VDDH * (share if low_to_high else 1.0 - share)


def record(edges, stop=None, vin=0.57):
    """Gates on a 1 ps grid from (time, gate, closing, ramp length) edges; a starts on, b off.

    VIN at 0.57 V puts the level at 1.32 V, 0.4 of the swing.
    """
    stop = stop or max(edge[0] + edge[3] for edge in edges) + 50e-12
    times = [index * STEP for index in range(round(stop / STEP) + 1)]
    gates = {}
    for name, level in (("a", VDDH), ("b", 0.0)):
        values = [level] * len(times)
        for start, gate, closing, length in edges:
            if gate == name:
                for index, time in enumerate(times):
                    if time >= start:
                        values[index] = ramp(time, start, length, closing)
        gates[name] = values
    vins = [vin(time) if callable(vin) else vin for time in times]
    return times, gates["a"], gates["b"], vins


def write_record(path, times, a, b, vin):
    path.write_text("".join(f"{t:.12e} {x:.12e} {t:.12e} {y:.12e} {t:.12e} {v:.12e}\n"
                            for t, x, y, v in zip(times, a, b, vin)))


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def crossing(start, length, level, closing):
    share = level / VDDH if closing else 1.0 - level / VDDH
    return start + share * length


# known answers

def test_float_known_answer_with_unequal_edges():
    times, a, b, vin = record([(100e-12, "a", False, 300e-12), (350e-12, "b", True, 200e-12)])
    (found,) = handovers(times, a, b, vin)
    # a crosses 1.32 V at 280 ps, b at 430 ps
    assert found.to == "b"
    assert found.time == pytest.approx(280e-12, rel=1e-6)
    assert found.seconds == pytest.approx(150e-12, rel=1e-6)


def test_float_level_follows_vin():
    edges = [(100e-12, "a", False, 300e-12), (350e-12, "b", True, 200e-12)]
    low = handovers(*record(edges, vin=0.25))[0].seconds
    high = handovers(*record(edges, vin=0.85))[0].seconds
    # a higher level is crossed earlier by the falling gate and later by the rising one
    assert high - low == pytest.approx(0.6 / VDDH * (300e-12 + 200e-12), rel=1e-6)


def test_float_reads_vin_where_the_edge_crosses():
    edges = [(100e-12, "a", False, 300e-12), (350e-12, "b", True, 200e-12)]
    dipped = handovers(*record(edges, vin=lambda t: 0.4 if t > 300e-12 else 0.5))[0].seconds
    expected = crossing(350e-12, 200e-12, 0.4 + THRESHOLD, True) - crossing(100e-12, 300e-12, 0.5 + THRESHOLD, False)
    assert dipped == pytest.approx(expected, rel=1e-6)


def test_handovers_in_both_directions():
    edges = [(100e-12, "a", False, 100e-12), (300e-12, "b", True, 100e-12),
             (1000e-12, "b", False, 100e-12), (1040e-12, "a", True, 100e-12)]
    first, second = handovers(*record(edges))
    assert (first.to, second.to) == ("b", "a")
    assert first.seconds == pytest.approx(180e-12, rel=1e-6)
    assert second.seconds == pytest.approx(20e-12, rel=1e-6)


def test_make_before_break_is_negative():
    edges = [(300e-12, "a", False, 100e-12), (200e-12, "b", True, 100e-12)]
    (found,) = handovers(*record(edges))
    assert found.to == "b"
    assert found.time == pytest.approx(240e-12, rel=1e-6)
    assert found.seconds == pytest.approx(-120e-12, rel=1e-6)
    with pytest.raises(MeasureError, match="make before break"):
        worst_float([found])


# the worst of several

@pytest.mark.parametrize("first, second", [(60e-12, 150e-12), (150e-12, 60e-12)])
def test_worst_float_in_either_order(first, second):
    edges = [(100e-12, "a", False, 100e-12), (100e-12 + first, "b", True, 100e-12),
             (1000e-12, "b", False, 100e-12), (1000e-12 + second, "a", True, 100e-12)]
    found = handovers(*record(edges, vin=VDDH / 2 - THRESHOLD))
    assert [handover.seconds for handover in found] == pytest.approx([first, second], rel=1e-6)
    assert worst_float(found) == pytest.approx(150e-12, rel=1e-6)


def test_worst_float_refuses_an_overlap_among_floats():
    edges = [(100e-12, "a", False, 100e-12), (200e-12, "b", True, 100e-12),
             (1000e-12, "b", False, 100e-12), (950e-12, "a", True, 100e-12)]
    with pytest.raises(MeasureError, match="make before break"):
        worst_float(handovers(*record(edges)))


# handovers that never complete

@pytest.mark.parametrize("edges", [
    [(100e-12, "a", False, 100e-12)],
    [(100e-12, "b", True, 100e-12)],
    [(100e-12, "a", False, 100e-12), (300e-12, "a", True, 100e-12)],
    [(100e-12, "b", True, 100e-12), (300e-12, "b", False, 100e-12)],
])
def test_handover_that_never_completes(edges):
    with pytest.raises(MeasureError, match="never completes"):
        handovers(*record(edges, stop=1e-9))


def test_record_without_a_handover():
    times, a, b, vin = record([], stop=1e-9)
    with pytest.raises(MeasureError, match="no handover"):
        handovers(times, a, b, vin)
    with pytest.raises(MeasureError):
        worst_float([])


# missing and garbled input

def test_both_switches_alike_at_the_start():
    times, a, _, vin = record([], stop=1e-9)
    with pytest.raises(MeasureError, match="both switches on"):
        handovers(times, a, a, vin)


@pytest.mark.parametrize("garble", ["short", "empty", "nan", "text", "none", "back", "still", "threshold"])
def test_garbled_input(garble):
    times, a, b, vin = record([(100e-12, "a", False, 100e-12), (300e-12, "b", True, 100e-12)])
    threshold = THRESHOLD
    if garble == "short":
        b = b[:-1]
    elif garble == "empty":
        times, a, b, vin = [], [], [], []
    elif garble == "nan":
        vin = vin[:10] + [math.nan] + vin[11:]
    elif garble == "text":
        a = a[:10] + ["high"] + a[11:]
    elif garble == "none":
        vin = None
    elif garble == "back":
        times = times[:10] + [times[5]] + times[11:]
    elif garble == "still":
        times = times[:10] + [times[9]] + times[11:]
    elif garble == "threshold":
        threshold = -0.75
    with pytest.raises(MeasureError):
        handovers(times, a, b, vin, threshold)


def test_command_line_reads_a_record(tmp_path, capsys):
    times, a, b, vin = record([(100e-12, "a", False, 300e-12), (350e-12, "b", True, 200e-12)])
    path = tmp_path / "handover.txt"
    write_record(path, times, a, b, vin)
    handover.main([str(path)])
    values = printed(capsys)
    assert values["handover_00_to_b_float_ps"] == pytest.approx(150, rel=1e-5)
    assert values["float_worst_ps"] == pytest.approx(150, rel=1e-5)


def test_command_line_fails_without_record(tmp_path):
    with pytest.raises(MeasureError):
        handover.main([str(tmp_path / "missing.txt")])


def test_command_line_skips_the_power_up(tmp_path, capsys):
    times, a, b, vin = record([(100e-12, "a", False, 300e-12), (350e-12, "b", True, 200e-12)])
    a = [0.0] * 60 + a[60:]
    path = tmp_path / "handover.txt"
    write_record(path, times, a, b, vin)
    with pytest.raises(MeasureError, match="both switches off"):
        handover.main([str(path)])
    handover.main([str(path), "80e-12"])
    assert printed(capsys)["float_worst_ps"] == pytest.approx(150, rel=1e-5)
