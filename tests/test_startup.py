import math

import pytest

from measure import dac, post
from measure.waves import MeasureError

STEP = 1e-9
RUNNING = 0.27


def record(stop, supply, bias):
    times = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    return times, [supply(t) for t in times], [bias(t) for t in times]


def ramp(length, level=3.3):
    return lambda t: level * min(t / length, 1.0)


def settling(begin, tau, overshoot=0.0):
    """Zero until begin, then an exponential approach to the running reading, from overshoot above it."""
    def bias(t):
        if t < begin:
            return 0.0
        decay = math.exp(-(t - begin) / tau)
        return RUNNING * (1 - decay) + overshoot * decay
    return bias


def measure(times, supply, bias, stopped=False, start=0.0):
    return dac.start_after_supply(times, supply, bias, start, 3.0, 0.05, 0.02, 8e-6, stopped)


def write_case(folder, name, times, supply, bias, start=0.0):
    (folder / f"bias_{name}.txt").write_text(
        "".join(f"{t:.12e} {v:.12e} {t:.12e} {b:.12e}\n" for t, v, b in zip(times, supply, bias)))
    (folder / f"bias_{name}_start.txt").write_text(f"start = {start:.10e}\n")


# one case

def test_ramp_counts_from_its_start():
    # the bias enters 5% at 1.2 us + 0.5 us * ln 20 = 2.698 us, and the supply passes 3.0 V at 0.909 us
    times, supply, bias = record(12e-6, ramp(1e-6), settling(1.2e-6, 0.5e-6))
    expected = 1.2e-6 + 0.5e-6 * math.log(20)
    assert measure(times, supply, bias) == pytest.approx(expected, abs=3e-9)


def delayed(function, delay):
    return lambda t: function(t - delay) if t >= delay else function(0.0)


def test_late_ramp_counts_from_its_recorded_start():
    # the same ramp and bias 0.5 us late: the figure is the same, and neither 0.5 us more nor 0.909 us less
    times, supply, bias = record(12.5e-6, delayed(ramp(1e-6), 0.5e-6), delayed(settling(1.2e-6, 0.5e-6), 0.5e-6))
    expected = 1.2e-6 + 0.5e-6 * math.log(20)
    assert measure(times, supply, bias, start=0.5e-6) == pytest.approx(expected, abs=3e-9)


def test_start_recorded_late_in_the_ramp_fails():
    times, supply, bias = record(12e-6, ramp(1e-6), settling(1.2e-6, 0.5e-6))
    with pytest.raises(MeasureError, match="moves before the start"):
        measure(times, supply, bias, start=0.5e-6)
    with pytest.raises(MeasureError, match="already up"):
        measure(times, supply, bias, start=1e-6)


def test_start_outside_the_record_fails():
    times, supply, bias = record(12e-6, ramp(1e-6), settling(1.2e-6, 0.5e-6))
    for start in (-1e-6, 12e-6, float("nan")):
        with pytest.raises(MeasureError, match="outside the record"):
            measure(times, supply, bias, start=start)


def test_slower_settling_reads_longer():
    times, supply, bias = record(12e-6, ramp(1e-6), settling(1.2e-6, 1e-6))
    expected = 1.2e-6 + 1e-6 * math.log(20)
    assert measure(times, supply, bias) == pytest.approx(expected, abs=3e-9)


def test_overshoot_counts_until_it_returns_to_the_band():
    times, supply, bias = record(12e-6, ramp(1e-6), settling(1.2e-6, 0.5e-6, overshoot=0.9))
    # the excess decays from 0.63 V to 5% of 0.27 V
    expected = 1.2e-6 + 0.5e-6 * math.log((0.9 - RUNNING) / (0.05 * RUNNING))
    assert measure(times, supply, bias) == pytest.approx(expected, abs=3e-9)


def test_bias_running_during_a_slow_ramp_counts_from_its_start():
    # settled at 2.6 us, with the supply at 0.86 V of a 10 us ramp
    times, supply, bias = record(20e-6, ramp(10e-6), settling(2e-6, 0.2e-6))
    assert measure(times, supply, bias) == pytest.approx(2e-6 + 0.2e-6 * math.log(20), abs=3e-9)


def test_supply_at_its_minimum_with_a_source_drop():
    # 3.0 V set, 0.2 mV lost in the source impedance: the supply counts as up
    times, supply, bias = record(12e-6, ramp(1e-6, 2.9998), settling(1.5e-6, 0.2e-6))
    expected = 1.5e-6 + 0.2e-6 * math.log(20)
    assert measure(times, supply, bias) == pytest.approx(expected, abs=3e-9)


def test_stopped_counts_from_release():
    times, supply, bias = record(10e-6, lambda t: 3.3, settling(0.3e-6, 0.2e-6))
    assert measure(times, supply, bias, stopped=True) == pytest.approx(0.3e-6 + 0.2e-6 * math.log(20), abs=3e-9)


def test_stopped_counts_from_a_late_release():
    times, supply, bias = record(11e-6, lambda t: 3.3, settling(1.3e-6, 0.2e-6))
    expected = 0.3e-6 + 0.2e-6 * math.log(20)
    assert measure(times, supply, bias, stopped=True, start=1e-6) == pytest.approx(expected, abs=3e-9)
    with pytest.raises(MeasureError, match="not held stopped"):
        measure(times, supply, bias, stopped=True, start=2e-6)


def test_dead_bias_reads_the_rest_of_the_record():
    times, supply, bias = record(10e-6, lambda t: 3.3, lambda t: 0.001)
    assert measure(times, supply, bias, stopped=True) == pytest.approx(10e-6)
    times, supply, bias = record(12e-6, ramp(1e-6), lambda t: 0.0)
    assert measure(times, supply, bias) == pytest.approx(12e-6)


def test_stopped_case_must_start_stopped():
    times, supply, bias = record(10e-6, lambda t: 3.3, lambda t: RUNNING)
    with pytest.raises(MeasureError, match="not held stopped"):
        measure(times, supply, bias, stopped=True)


def test_stopped_case_needs_its_supply_up_at_release():
    times, supply, bias = record(12e-6, ramp(1e-6), settling(1.2e-6, 0.2e-6))
    with pytest.raises(MeasureError, match="not up"):
        measure(times, supply, bias, stopped=True)


def test_supply_under_its_minimum_fails():
    times, supply, bias = record(12e-6, ramp(1e-6, 2.9), settling(1.2e-6, 0.2e-6))
    with pytest.raises(MeasureError, match="under its minimum"):
        measure(times, supply, bias)


def test_short_record_fails():
    times, supply, bias = record(6e-6, ramp(1e-6), settling(1.2e-6, 0.2e-6))
    with pytest.raises(MeasureError, match="record ends"):
        measure(times, supply, bias)


# the bench's records

def three_cases(folder, stopped_tau=0.2e-6, slow_ramp_tau=0.2e-6):
    write_case(folder, "ramp_1us", *record(12e-6, ramp(1e-6), settling(1.2e-6, 0.5e-6)))
    write_case(folder, "ramp_1ms", *record(20e-6, ramp(10e-6), settling(2e-6, slow_ramp_tau)))
    write_case(folder, "stopped", *record(10e-6, lambda t: 3.3, settling(0.3e-6, stopped_tau)))


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_post_prints_each_case_and_the_worst(tmp_path, capsys):
    three_cases(tmp_path)
    post.startup(tmp_path)
    found = figures(capsys.readouterr().out)
    ramp_1us = (1.2e-6 + 0.5e-6 * math.log(20)) * 1e6
    ramp_1ms = (2e-6 + 0.2e-6 * math.log(20)) * 1e6
    stopped = (0.3e-6 + 0.2e-6 * math.log(20)) * 1e6
    assert found["start_ramp_1us_us"] == pytest.approx(ramp_1us, abs=3e-3)
    assert found["start_ramp_1ms_us"] == pytest.approx(ramp_1ms, abs=3e-3)
    assert found["start_stopped_us"] == pytest.approx(stopped, abs=3e-3)
    assert found["start_us"] == found["start_ramp_1us_us"]
    assert found["bias_drop_v"] == pytest.approx(RUNNING, rel=1e-4)


def test_post_worst_case_is_the_slowest(tmp_path, capsys):
    three_cases(tmp_path, stopped_tau=1e-6)
    post.startup(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["start_us"] == found["start_stopped_us"]
    assert found["start_us"] == pytest.approx((0.3e-6 + 1e-6 * math.log(20)) * 1e6, abs=3e-3)


def test_post_slow_ramp_is_judged_from_the_supply_minimum(tmp_path, capsys):
    # the ramp reaches 3.0 V at 9.09 us; a bias that settles 1 us after that reads 1 us, and the
    # row's figure stays with the faster cases
    three_cases(tmp_path)
    write_case(tmp_path, "ramp_1ms", *record(25e-6, ramp(10e-6), settling(10.09e-6 - 0.2e-6 * math.log(20), 0.2e-6)))
    post.startup(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["start_ramp_1ms_after_minimum_us"] == pytest.approx(10.09 - 10 * 3.0 / 3.3 + 0.001, abs=5e-3)
    assert found["start_ramp_1ms_us"] == pytest.approx(10.09, abs=5e-3)
    assert found["start_us"] == found["start_ramp_1us_us"]


def test_post_slow_ramp_running_before_the_minimum_reads_zero(tmp_path, capsys):
    three_cases(tmp_path, slow_ramp_tau=1e-6)
    post.startup(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["start_ramp_1ms_after_minimum_us"] == 0.0
    assert found["start_ramp_1ms_us"] == pytest.approx((2e-6 + 1e-6 * math.log(20)) * 1e6, abs=3e-3)


def test_post_counts_from_the_recorded_start(tmp_path, capsys):
    three_cases(tmp_path)
    delay = 0.5e-6
    times, supply, bias = record(12.5e-6, delayed(ramp(1e-6), delay), delayed(settling(1.2e-6, 0.5e-6), delay))
    write_case(tmp_path, "ramp_1us", times, supply, bias, start=delay)
    post.startup(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["start_ramp_1us_us"] == pytest.approx((1.2e-6 + 0.5e-6 * math.log(20)) * 1e6, abs=3e-3)


def test_post_missing_start_fails(tmp_path):
    three_cases(tmp_path)
    (tmp_path / "bias_stopped_start.txt").unlink()
    with pytest.raises(MeasureError, match="start = TIME"):
        post.startup(tmp_path)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["", "start = 0.0x\n", "begin = 0\n", "start 0\n", "start = 0 1e-6\n",
                                  "start = 0\nstart = 1e-6\n"])
def test_post_garbled_start_fails(tmp_path, text):
    three_cases(tmp_path)
    (tmp_path / "bias_ramp_1us_start.txt").write_text(text)
    with pytest.raises(MeasureError, match="start = TIME"):
        post.startup(tmp_path)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def test_post_start_outside_the_record_fails(tmp_path):
    three_cases(tmp_path)
    for text in ("start = nan\n", "start = 1\n"):
        (tmp_path / "bias_ramp_1ms_start.txt").write_text(text)
        with pytest.raises(MeasureError, match="outside the record"):
            post.startup(tmp_path)


def test_post_missing_case_fails(tmp_path):
    three_cases(tmp_path)
    (tmp_path / "bias_ramp_1ms.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post.startup(tmp_path)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def test_post_garbled_case_fails(tmp_path):
    three_cases(tmp_path)
    path = tmp_path / "bias_stopped.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        post.startup(tmp_path)
    lines[40] = lines[41].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        post.startup(tmp_path)


def test_post_old_single_record_fails(tmp_path):
    times, _, bias = record(10e-6, ramp(1e-6), settling(1.2e-6, 0.5e-6))
    (tmp_path / "bias.txt").write_text("".join(f"{t:.12e} {b:.12e}\n" for t, b in zip(times, bias)))
    with pytest.raises(MeasureError):
        post.startup(tmp_path)
