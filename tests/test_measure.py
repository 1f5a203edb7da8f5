import json

import pytest

from measure import dac, post
from measure.waves import LSB, MeasureError, at, read_schedule, read_wrdata


def ideal(code, offset=0.0, gain=1.0):
    return 0.25 + offset + code * LSB * gain


def write_wave(path, times, *columns):
    path.write_text("".join(" ".join(f"{t:.12e} {c[i]:.12e}" for c in columns) + "\n" for i, t in enumerate(times)))


def sync_pulses(times, first, period, stop=None):
    """SYNC high for the first of the sixteen states of every period, up to stop."""
    return [1.2 if t >= first and (t - first) % period < period / 16 and (stop is None or t < stop) else 0.0
            for t in times]


# line errors

def test_line_error_known_bow():
    volts = {code: ideal(code) for code in (0, 256, 512, 1023)}
    volts[512] += 0.3 * LSB
    errors, step = dac.line_errors(volts)
    assert errors[512] == pytest.approx(0.3, abs=1e-3)
    assert step == pytest.approx(LSB, rel=1e-9)
    assert dac.worst(errors.values()) == pytest.approx(0.3, abs=1e-3)


def test_line_error_ignores_offset_and_gain():
    volts = {code: ideal(code, offset=3e-3, gain=1.02) for code in (0, 1, 2, 512, 1023)}
    assert dac.worst(dac.line_errors(volts)[0].values()) < 1e-6


def test_line_error_fails_on_stuck_output():
    volts = {code: 0.25 for code in (0, 512, 1023)}
    assert dac.worst(dac.line_errors(volts)[0].values()) == float("inf")


def test_line_error_needs_both_ends():
    with pytest.raises(MeasureError):
        dac.line_errors({0: 0.25, 512: 0.55})


def test_worst_takes_magnitude_in_both_orders():
    assert dac.worst([0.1, -0.4, 0.2]) == pytest.approx(0.4)
    assert dac.worst([-0.4, 0.1, 0.2][::-1]) == pytest.approx(0.4)
    assert dac.worst([0.4, -0.1]) == dac.worst([-0.1, 0.4])
    with pytest.raises(MeasureError):
        dac.worst([])


# dnl

def test_boundary_dnl_known_step():
    volts = {code: ideal(code) for code in (0, 63, 64, 127, 128, 1023)}
    volts[64] += 0.4 * LSB
    volts[127] -= 0.2 * LSB
    found = dac.boundary_dnl(volts)
    assert found[64] == pytest.approx(0.4, abs=2e-3)
    assert found[128] == pytest.approx(0.2, abs=2e-3)
    assert dac.worst(found.values()) == pytest.approx(0.4, abs=2e-3)


def test_boundary_dnl_sign_of_missing_code():
    volts = {code: ideal(code) for code in (0, 63, 64, 1023)}
    volts[64] = volts[63]
    assert dac.boundary_dnl(volts)[64] == pytest.approx(-1.0, abs=2e-3)


def test_cross_dnl_both_orders():
    first = {code: ideal(code) for code in (0, 63, 64, 1023)}
    second = dict(first)
    second[63] += 0.3 * LSB
    one = dac.cross_dnl(first, second)[64]
    other = dac.cross_dnl(second, first)[64]
    assert one == pytest.approx(other)
    assert one == pytest.approx(0.3, abs=0.01)


# settling and hold

def test_settle_time_known_exponential():
    import math
    times = [i * 1e-9 for i in range(3001)]
    volts = [0.25 if t < 1e-6 else 0.85 - 0.6 * math.exp(-(t - 1e-6) / 100e-9) for t in times]
    taken = dac.settle_time(times, volts, 1e-6, 3e-6, 0.85, 0.5 * LSB)
    assert taken == pytest.approx(100e-9 * math.log(0.6 / (0.5 * LSB)), abs=2e-9)


def test_settle_time_falling_edge():
    import math
    times = [i * 1e-9 for i in range(2001)]
    volts = [0.85 if t < 0.5e-6 else 0.25 + 0.6 * math.exp(-(t - 0.5e-6) / 50e-9) for t in times]
    taken = dac.settle_time(times, volts, 0.5e-6, 2e-6, 0.25, 0.5 * LSB)
    assert taken == pytest.approx(50e-9 * math.log(0.6 / (0.5 * LSB)), abs=2e-9)


def test_settle_time_never_settles():
    times = [i * 1e-9 for i in range(1001)]
    volts = [0.25] * 1001
    assert dac.settle_time(times, volts, 0, 1e-6, 0.85, 0.5 * LSB) == pytest.approx(1e-6)


def test_deviation_and_glitch():
    times = [i * 1e-9 for i in range(401)]
    volts = [0.55 + (0.3e-3 if 200 <= i < 210 else 0.0) - (0.1e-3 if 300 <= i < 305 else 0.0) for i in range(401)]
    assert dac.deviation(times, volts, 0, 400e-9, 0.55) == pytest.approx(0.3e-3)
    peak, area, step = dac.glitch(times, volts, 200e-9, 50e-9, 80e-9)
    assert peak == pytest.approx(0.3e-3)
    assert area == pytest.approx(0.3e-3 * 10e-9, rel=0.15)
    assert step == pytest.approx(0.0, abs=1e-12)


def test_start_time_known_and_dead_bias():
    times = [i * 10e-9 for i in range(1001)]
    current = [0.0 if t < 2e-6 else 0.27 for t in times]
    assert dac.start_time(times, current, 0.05, 0.02) == pytest.approx(1.99e-6)
    slow = [0.27 * min(1.0, t / 8e-6) for t in times]
    assert dac.start_time(times, slow, 0.05, 0.02) == pytest.approx(7.6e-6, abs=20e-9)
    assert dac.start_time(times, [0.001] * 1001, 0.05, 0.02) == pytest.approx(10e-6)


# files

def test_wrdata_reads_pairs(tmp_path):
    path = tmp_path / "w.txt"
    write_wave(path, [0, 1e-9, 2e-9], [0.1, 0.2, 0.3], [1.0, 2.0, 3.0])
    times, (first, second) = read_wrdata(path, 2)
    assert at(times, first, 1.5e-9) == pytest.approx(0.25)
    assert second == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 x 0 1\n1e-9 2 1e-9 3\n", "0 1 0 1\n0 1 0 1\n", "0 nan 0 1\n1 1 1 1\n"])
def test_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, 2)


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", 1)


def test_at_refuses_outside():
    with pytest.raises(MeasureError):
        at([0, 1], [0, 1], 2)


@pytest.mark.parametrize("plan", [{}, {"first_period_s": 1, "period_s": 1e-6, "sample_before_end_s": 0, "schedule": [[2000, 1]]},
                                  {"first_period_s": 1, "period_s": 1e-6, "sample_before_end_s": 0, "schedule": []}])
def test_schedule_refuses_bad(tmp_path, plan):
    path = tmp_path / "s.json"
    path.write_text(json.dumps(plan))
    with pytest.raises(MeasureError):
        read_schedule(path)


# whole function figure from a synthetic record

def synthetic_function(tmp_path, bow_code=None, bow=0.0):
    first, period, before, schedule = read_schedule(post.ROOT / "benches" / "function.json")
    total = sum(n for _, n in schedule) + 2
    times = [i * 5e-9 for i in range(int((first + total * period) / 5e-9) + 1)]
    vout, select = [], []
    for t in times:
        index = int((t - first) // period) if t >= first else -1
        start, code = 0, schedule[0][0]
        for entry_code, periods in schedule:
            if start <= index - 1 < start + periods:
                code = entry_code
            start += periods
        vout.append(ideal(code) + (bow * LSB if code == bow_code else 0.0))
        select.append(3.3 if index % 2 == 0 else 0.0)
    write_wave(tmp_path / "wave.txt", times, vout, vout, select, sync_pulses(times, first, period))


def test_function_post_known_answer(tmp_path, capsys):
    synthetic_function(tmp_path, bow_code=512, bow=0.7)
    post.function(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_lsb"]) == pytest.approx(0.7, abs=0.01)
    assert float(printed["code_0512_error_lsb"]) == pytest.approx(0.7, abs=0.01)


def test_function_post_fails_without_record(tmp_path):
    assert post.main(["post", "function", str(tmp_path)]) == 1


def synthetic_dnl(tmp_path, a_shift=0.0, b_code=None, b_shift=0.0, next_kick=0.0, bench="dnl"):
    """A record of the dnl schedule: array b may read one code high, and the last period of every
    code leans towards the next code by next_kick LSB for each full-scale swing of the idle array."""
    first, period, before, schedule = read_schedule(post.ROOT / "benches" / f"{bench}.json")
    total = sum(n for _, n in schedule) + 2
    times = [i * 10e-9 for i in range(int((first + total * period) / 10e-9) + 1)]
    owner = []
    start = 0
    following = [code for code, _ in schedule[1:]] + [schedule[-1][0]]
    for (code, periods), after in zip(schedule, following):
        owner += [(code, start + periods, after)] * periods
        start += periods
    vout, select = [], []
    for t in times:
        index = int((t - first) // period) if t >= first else -1
        carried = owner[min(max(index - 1, 0), len(owner) - 1)]
        code, last, after = carried
        array_b = index % 2 == 0
        volt = ideal(code) + a_shift * LSB * (not array_b)
        if array_b and code == b_code:
            volt += b_shift * LSB
        if index == last:
            volt += next_kick * LSB * (after - code) / 1023
        vout.append(volt)
        select.append(3.3 if array_b else 0.0)
    write_wave(tmp_path / "wave.txt", times, vout, vout, select, sync_pulses(times, first, period))
    write_wave(tmp_path / "phases.txt", times, *idle_gates(times, first, period, owner))


def idle_gates(times, first, period, owner):
    """Array a's reset and bit 5 gates, prepared while b drives (even periods), held otherwise."""
    reset, low, high = [], [], []
    for t in times:
        index = int((t - first) // period) if t >= first else -1
        prepared = owner[min(max(index, 0), len(owner) - 1)][0]
        bit = bool(prepared & 32)
        state = int((t - first - index * period) // (period / 16)) if index >= 0 else 15
        if index % 2 == 0 and index >= 0:
            reset.append(3.3 if 2 <= state <= 6 else 0.0)
            low.append(0.0 if state == 1 or (state >= 8 and bit) else 1.2)
            high.append(1.2 if state >= 9 and bit else 0.0)
        else:
            held = owner[min(max(index - 1, 0), len(owner) - 1)][0] & 32
            reset.append(0.0)
            low.append(0.0 if held else 1.2)
            high.append(1.2 if held else 0.0)
    return reset, low, high


def printed(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_dnl_post_known_step_on_one_array(tmp_path, capsys):
    synthetic_dnl(tmp_path, b_code=448, b_shift=0.35)
    post.dnl(tmp_path)
    found = printed(capsys)
    assert found["phase_order_ok"] == 1
    assert found["phase_top_reset_opens_ns"] == pytest.approx(7 * 62.5, abs=11)
    assert found["phase_bit5_leaves_lo_ns"] == pytest.approx(8 * 62.5, abs=11)
    assert found["phase_bit5_reaches_hi_ns"] == pytest.approx(9 * 62.5, abs=11)
    assert found["array_b_abs_lsb"] == pytest.approx(0.35, abs=0.01)
    assert found["array_a_abs_lsb"] == pytest.approx(0.0, abs=0.01)
    assert found["boundary_abs_lsb"] == pytest.approx(0.35, abs=0.01)
    assert found["step_0448_b_lsb"] == pytest.approx(0.35, abs=0.01)


def test_dnl_upper_half_reads_its_own_boundaries(tmp_path, capsys):
    # code 512 is read high on array b, which the step from 511 shows, and the step to 513 is not read
    synthetic_dnl(tmp_path, b_code=512, b_shift=-0.4, bench="dnl_upper")
    post.dnl(tmp_path, "dnl_upper")
    found = printed(capsys)
    assert found["step_0512_b_lsb"] == pytest.approx(-0.4, abs=0.01)
    assert found["step_0512_a_lsb"] == pytest.approx(0.0, abs=0.01)
    assert found["boundary_abs_lsb"] == pytest.approx(0.4, abs=0.01)
    assert "phase_order_ok" not in found
    assert "step_0448_a_lsb" not in found


def test_dnl_post_lean_of_next_code_enters_one_reading(tmp_path, capsys):
    # the upper code of a pair is read once while the idle array swings 63 codes to the next pair
    synthetic_dnl(tmp_path, next_kick=0.8)
    post.dnl(tmp_path)
    assert printed(capsys)["boundary_abs_lsb"] == pytest.approx(0.8 * 63 / 1023, abs=0.003)


def test_dnl_post_cross_array(tmp_path, capsys):
    synthetic_dnl(tmp_path, a_shift=0.3)
    post.dnl(tmp_path)
    found = printed(capsys)
    assert found["boundary_abs_lsb"] == pytest.approx(0.0, abs=0.01)
    assert found["cross_array_abs_lsb"] == pytest.approx(0.3, abs=0.02)
    assert found["array_difference_lsb"] == pytest.approx(0.3, abs=0.01)


def test_dnl_post_fails_without_select(tmp_path):
    synthetic_dnl(tmp_path)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    flat = "\n".join(" ".join(words[:5] + ["0.0"] + words[6:]) for words in (line.split() for line in lines)) + "\n"
    (tmp_path / "wave.txt").write_text(flat)
    assert post.main(["post", "dnl", str(tmp_path)]) == 1


# trim and production arithmetic

from measure import midscale, production


def test_trim_bits_sign_and_range():
    assert midscale.trim_bits(5) == 16 | 5
    assert midscale.trim_bits(-5) == 5
    assert midscale.trim_bits(0) == 0
    with pytest.raises(MeasureError):
        midscale.trim_bits(16)


def test_pick_trim_cancels_offset_both_signs():
    # +3 LSB high needs steps that lower VOUT: 3 * 0.586 mV / 0.5 mV = 3.5, so 4 steps down
    assert midscale.pick_trim(3.0) == (-4, False)
    assert midscale.pick_trim(-3.0) == (4, False)
    assert midscale.pick_trim(20.0) == (-15, True)


# which array each mid-scale reading comes from

import re

from measure import trim


def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    numbers = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level_at(points, time):
    return [value for at_time, value in points if at_time <= time][-1]


def path_readings(tmp_path, monkeypatch, supplies):
    """For each sampled output of a mid-scale deck: the array driving, the supplies, the last release
    of that array's reset and the end of the last supply movement before the sample."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "unused.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path, count = midscale.path_deck("probe", [27], 0, supplies)
    deck = path.read_text()
    samples = [float(value) for value in re.findall(r"meas tran out\d+ find v\(vout\) at=(\S+)", deck)]
    assert len(samples) == count
    select = pwl_points(deck, "vsel")
    resets = {"a": pwl_points(deck, "vrsta"), "b": pwl_points(deck, "vrstb")}
    rails = [pwl_points(deck, "vvdd"), pwl_points(deck, "vvddh")]
    found = []
    for time in samples:
        array = "b" if level_at(select, time) > 0 else "a"
        points = resets[array]
        release = max(t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 > 0 and v1 == 0 and t1 < time)
        moves = [t1 for points in rails for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1 and t1 < time]
        found.append((array, tuple(level_at(points, time) for points in rails), release, max(moves, default=0.0)))
    return found


def test_path_deck_reads_every_supply_pair_on_both_arrays(tmp_path, monkeypatch):
    supplies = [midscale.NOMINAL, *midscale.SUPPLY_STEPS]
    found = path_readings(tmp_path, monkeypatch, supplies)
    assert len(found) == 2 * len(supplies)
    for index, pair in enumerate(supplies):
        (first, *first_rest), (second, *second_rest) = found[2 * index:2 * index + 2]
        assert {first, second} == {"a", "b"}
        for supplies_now, release, step_end in (first_rest, second_rest):
            assert supplies_now == pair
            # the array took its charge after the supplies last moved, so it was not held through a step
            assert release > step_end


def test_path_deck_one_supply_pair_is_two_periods(tmp_path, monkeypatch):
    found = path_readings(tmp_path, monkeypatch, [midscale.NOMINAL])
    assert [array for array, *_ in found] == ["b", "a"]


def test_trim_figures_take_the_worse_array_either_way_round():
    steps = len(midscale.SUPPLY_STEPS)
    after = [0.1, -0.2, 0.3, -0.4, 0.2, 0.1]
    extremes = [[0.4, -0.5, 0.2, 0.1], [0.3, 0.2, -0.6, 0.7]]
    assert len(after) == 2 + 2 * steps
    for before, untrimmed in (([1.2, -0.4], 1.2), ([-0.4, 1.2], 1.2), ([-1.5, 0.3], -1.5), ([0.3, -1.5], -1.5)):
        found = trim.figures(before, after, extremes)
        assert found["offset_untrimmed_lsb"] == untrimmed
        assert found["offset_untrimmed_mean_lsb"] == pytest.approx(sum(before) / 2)
    for first, second in ((after, extremes), (after[::-1], [run[::-1] for run in extremes[::-1]])):
        found = trim.figures([0.0, 0.0], first, second)
        assert found["offset_trimmed_lsb"] == pytest.approx(0.7)
        assert found["offset_trimmed_27c_supplies_lsb"] == pytest.approx(0.4)
    assert trim.figures([0.0, 0.0], after, extremes)["offset_trimmed_27c_lsb"] == pytest.approx(0.2)
    swapped = [-0.2, 0.1, *after[2:]]
    assert trim.figures([0.0, 0.0], swapped, extremes)["offset_trimmed_27c_lsb"] == pytest.approx(0.2)
    # a worst reading on the second array of the hot run
    hot_worst = [[0.4, -0.5, 0.2, 0.1], [0.3, 0.2, -0.6, -1.3]]
    assert trim.figures([0.0, 0.0], after, hot_worst)["offset_trimmed_lsb"] == pytest.approx(1.3)


def test_trim_array_difference_within_each_pair():
    after = [0.1, 0.1, 0.5, 0.5, -0.3, -0.3]
    extremes = [[0.0, 0.0, 0.2, 0.2], [0.1, 0.1, 0.4, 0.15]]
    assert trim.figures([1.0, 1.0], after, extremes)["array_difference_lsb"] == pytest.approx(0.25)
    assert trim.figures([1.0, 0.9], after, extremes)["array_difference_lsb"] == pytest.approx(0.25)
    assert trim.figures([1.0, 0.6], after, extremes)["array_difference_lsb"] == pytest.approx(0.4)


def test_trim_figures_refuse_a_pair_read_on_one_array():
    with pytest.raises(MeasureError, match="both arrays"):
        trim.figures([1.0], [0.0] * 6, [[0.0] * 4, [0.0] * 4])
    with pytest.raises(MeasureError, match="both arrays"):
        trim.figures([1.0, 1.0], [0.0] * 4, [[0.0] * 4, [0.0] * 4])
    with pytest.raises(MeasureError, match="both arrays"):
        trim.figures([1.0, 1.0], [0.0] * 6, [[0.0] * 4, [0.0] * 3])


def test_trim_search_takes_the_mean_of_the_arrays(monkeypatch, capsys):
    calls = []

    def offsets(name, temperatures, steps, supplies):
        calls.append((name, steps))
        if name == "before":
            return [[2.0, 4.0]]
        return [[0.1, -0.1] * len(supplies) for _ in temperatures]

    monkeypatch.setattr(trim, "path_offsets", offsets)
    assert trim.main() == 0
    found = printed(capsys)
    # the mean, 3 LSB, is 3.5 steps, so 4 steps down; the worse array alone would ask for 5, the first for 2
    assert calls == [("before", 0), ("after", -4), ("extremes", -4)]
    assert found["trim_steps"] == -4
    assert found["offset_untrimmed_lsb"] == 4.0
    assert found["offset_trimmed_lsb"] == pytest.approx(0.1)


def ideal_taps():
    return [0.25 + k * 0.0375 for k in range(17)]


def ideal_rises(taps, pedestal=0.0, extra=None):
    rise = {}
    for k, code in production.conversions():
        rise[(k, code)] = pedestal + code / 64 * (taps[k + 1] - taps[k])
    for key, value in (extra or {}).items():
        rise[key] += value
    return rise


def test_array_dnl_ideal_and_known_carry():
    taps = ideal_taps()
    assert production.array_dnl(taps, ideal_rises(taps, pedestal=-0.5e-3)) == pytest.approx(0.0, abs=1e-6)
    rise = ideal_rises(taps, extra={(production.CARRY_SEGMENT, 32): 0.3 * LSB * 64 / 64})
    assert production.array_dnl(taps, rise) == pytest.approx(0.3, abs=0.01)


def test_array_dnl_boundary_from_full_code_both_signs():
    taps = ideal_taps()
    low = {(k, 63): -0.2 * LSB for k in production.LEVELS}
    high = {(k, 63): 0.2 * LSB for k in production.LEVELS}
    assert production.array_dnl(taps, ideal_rises(taps, extra=low)) == pytest.approx(0.2, abs=0.01)
    assert production.array_dnl(taps, ideal_rises(taps, extra=high)) == pytest.approx(0.2, abs=0.01)


def test_array_dnl_missing_conversion_fails():
    taps = ideal_taps()
    rise = ideal_rises(taps)
    del rise[(production.CARRY_SEGMENT, 0)]
    with pytest.raises(KeyError):
        production.array_dnl(taps, rise)


def synthetic_record(tmp_path, bench, value, tap=None):
    """A record of a bench's schedule where value(code, previous, index, time in period) gives VOUT,
    and tap(name, code, time in period), where given, the taps that the bench records."""
    first, period, before, schedule = read_schedule(post.ROOT / "benches" / f"{bench}.json")
    total = sum(n for _, n in schedule) + 2
    owner, start = [], 0
    for code, periods in schedule:
        owner += [code] * periods
        start += periods
    times = [i * 2e-9 for i in range(int((first + total * period) / 2e-9) + 1)]
    vout, select = [], []
    for t in times:
        index = int((t - first) // period) if t >= first else -1
        code = owner[min(max(index - 1, 0), len(owner) - 1)]
        previous = owner[min(max(index - 2, 0), len(owner) - 1)]
        vout.append(value(code, previous, index, t - first - index * period))
        select.append(3.3 if index % 2 == 0 else 0.0)
    write_wave(tmp_path / "wave.txt", times, vout, vout, select, sync_pulses(times, first, period))
    # handover gates: the array giving up the buffer falls over one sample, the other rises over
    # the next, so the float is 2 ns times twice the switch level (VIN + 0.75 V) over 3.6 V
    gates = {"a": [], "b": []}
    for step, t in enumerate(times):
        index = int((t - first) // period) if t >= first else -1
        driving = "b" if index % 2 == 0 else "a"
        into = t - first - index * period if index >= 0 else period
        for array in "ab":
            level = 3.6 if array == driving else 0.0
            if 0 <= into < 1e-12:
                level = 3.6 if array != driving else 0.0
            if 1e-12 <= into < 2.5e-9 and array == driving:
                level = 0.0
            gates[array].append(level)
    write_wave(tmp_path / "gates.txt", times, gates["a"], gates["b"])
    if tap:
        columns = []
        for name in post.tap_names(bench):
            column = []
            for t in times:
                index = int((t - first) // period) if t >= first else -1
                column.append(tap(name, owner[min(max(index - 1, 0), len(owner) - 1)], t - first - index * period))
            columns.append(column)
        write_wave(tmp_path / "taps.txt", times, *columns)


def steady_taps(name, code, into):
    return {"vrefl": 0.25, "vrefh": 0.85}.get(name, 0.25 + 0.0375 * int(name[1:]) if name[1:].isdigit() else 0.0)


def test_settle_post_known_time_constant(tmp_path, capsys):
    import math

    def value(code, previous, index, into):
        if code == previous:
            return ideal(code)
        return ideal(code) + (ideal(previous) - ideal(code)) * math.exp(-into / 80e-9)

    synthetic_record(tmp_path, "settle", value)
    post.settle(tmp_path)
    found = printed(capsys)
    expected = 80e-9 * math.log(1023 / 0.5) * 1e6
    assert found["settle_to_1023_us"] == pytest.approx(expected, abs=0.01)
    assert found["settle_to_0000_us"] == pytest.approx(expected, abs=0.01)
    assert found["settle_us"] == pytest.approx(expected, abs=0.01)


def test_hold_post_known_spike_and_step(tmp_path, capsys):
    def value(code, previous, index, into):
        spike = 0.7 * LSB if 10e-9 <= into < 14e-9 and code == 544 else 0.0
        return ideal(code) + spike + (0.1 * LSB if index % 2 else -0.1 * LSB)

    synthetic_record(tmp_path, "hold", value, steady_taps)
    post.hold(tmp_path)
    found = printed(capsys)
    assert found["code_0544_deviation_lsb"] == pytest.approx(0.8, abs=0.02)
    assert found["code_0526_deviation_lsb"] == pytest.approx(0.1, abs=0.02)
    assert found["deviation_lsb"] == pytest.approx(0.8, abs=0.02)
    assert found["handover_step_lsb"] == pytest.approx(0.2, abs=0.02)
    assert found["handover_step_to_a_lsb"] == pytest.approx(0.2, abs=0.02)
    assert found["code_0544_tap_lo_lsb"] == pytest.approx(0.0, abs=0.01)


def test_hold_post_taps_and_the_idle_edges_apart(tmp_path, capsys):
    # at 512 the output moves 0.3 LSB after s2 and 0.6 LSB after s11, tap 8 moves 4 and 2 LSB;
    # at 981 the upper tap (VREFH) stays and the lower one (T15) moves 3 LSB at s9
    state = 62.5e-9

    def value(code, previous, index, into):
        kick = 0.0
        if code == 512:
            kick = 0.3 * LSB if 2 * state + 10e-9 <= into < 2 * state + 30e-9 else 0.0
            kick += 0.6 * LSB if 11 * state + 10e-9 <= into < 11 * state + 30e-9 else 0.0
        return ideal(code) + kick

    def tap(name, code, into):
        kick = 0.0
        if name == "t8" and code == 512:
            kick = 4 * LSB if 2 * state <= into < 2 * state + 10e-9 else 0.0
            kick -= 2 * LSB if 11 * state <= into < 11 * state + 10e-9 else 0.0
        if name == "t15" and code == 981:
            kick = 3 * LSB if 9 * state <= into < 9 * state + 10e-9 else 0.0
        return steady_taps(name, code, into) + kick

    synthetic_record(tmp_path, "hold", value, tap)
    post.hold(tmp_path)
    found = printed(capsys)
    assert found["code_0512_s2_vout_lsb"] == pytest.approx(0.3, abs=0.02)
    assert found["code_0512_s11_vout_lsb"] == pytest.approx(0.6, abs=0.02)
    assert found["code_0512_s7_vout_lsb"] == pytest.approx(0.0, abs=0.02)
    assert found["code_0512_s2_tap_lo_lsb"] == pytest.approx(4, abs=0.05)
    assert found["code_0512_s11_tap_lo_lsb"] == pytest.approx(2, abs=0.05)
    assert found["code_0512_s1_tap_lo_lsb"] == pytest.approx(0, abs=0.01)
    assert found["code_0512_s2_tap_hi_lsb"] == pytest.approx(0, abs=0.01)
    assert found["code_0512_tap_lo_lsb"] == pytest.approx(4, abs=0.05)
    assert found["code_0512_tap_hi_lsb"] == pytest.approx(0, abs=0.01)
    assert "code_0511_s2_vout_lsb" not in found
    assert found["deviation_lsb"] == pytest.approx(0.6, abs=0.02)
    assert found["handover_lsb"] == pytest.approx(0.0, abs=0.01)
    assert found["after_handover_lsb"] == pytest.approx(0.6, abs=0.02)
    # VIN near 0.55 V: a level of 1.30 V, crossed 0.72 of a sample late and 0.36 of one early
    assert found["float_ns"] == pytest.approx(2 * 2 * 1.31 / 3.6, abs=0.03)

    synthetic_record(tmp_path, "hold_ends", value, tap)
    post.hold(tmp_path, "hold_ends")
    found = printed(capsys)
    assert found["code_0981_tap_lo_lsb"] == pytest.approx(3, abs=0.05)
    assert found["code_0981_s9_tap_lo_lsb"] == pytest.approx(3, abs=0.05)
    assert found["code_0981_tap_hi_lsb"] == pytest.approx(0, abs=0.01)
    assert found["code_0981_vrefh_lsb"] == pytest.approx(0, abs=0.01)
    assert found["deviation_lsb"] == pytest.approx(0.0, abs=0.01)


def test_hold_post_keeps_the_handover_part_apart(tmp_path, capsys):
    # a dip of 0.25 LSB 4 ns after each period starts, and 0.1 LSB late in the period at code 526
    def value(code, previous, index, into):
        dip = -0.25 * LSB if 3e-9 <= into < 6e-9 else 0.0
        late = 0.1 * LSB if code == 526 and 600e-9 <= into < 620e-9 else 0.0
        return ideal(code) + dip + late

    synthetic_record(tmp_path, "hold", value, lambda name, code, into: steady_taps(name, code, into))
    post.hold(tmp_path)
    found = printed(capsys)
    assert found["handover_lsb"] == pytest.approx(0.25, abs=0.01)
    assert found["after_handover_lsb"] == pytest.approx(0.1, abs=0.01)
    assert found["code_0511_after_handover_lsb"] == pytest.approx(0.0, abs=0.01)
    assert found["code_0526_after_handover_lsb"] == pytest.approx(0.1, abs=0.01)
    assert found["deviation_lsb"] == pytest.approx(0.25, abs=0.01)


def test_hold_post_fails_without_taps(tmp_path):
    synthetic_record(tmp_path, "hold", lambda code, previous, index, into: ideal(code))
    assert post.main(["post", "hold", str(tmp_path)]) == 1


def test_phase_edges_order_and_missing_switch():
    times = [i * 1e-9 for i in range(1001)]
    reset = [3.3 if 125 <= i < 437 else 0.0 for i in range(1001)]
    low = [1.2 if (125 <= i < 500) else 0.0 for i in range(1001)]
    high = [1.2 if i >= 563 else 0.0 for i in range(1001)]
    edges = dac.phase_edges(times, [reset, low, high], 0, 1e-6)
    assert edges[0][-1] == pytest.approx(437e-9, abs=1.5e-9)
    assert edges[1][-1] == pytest.approx(500e-9, abs=1.5e-9)
    assert edges[2][-1] == pytest.approx(563e-9, abs=1.5e-9)
    assert edges[0][-1] < edges[1][-1] < edges[2][-1]
    swapped = dac.phase_edges(times, [reset, high, low], 0, 1e-6)
    assert not swapped[0][-1] < swapped[1][-1] < swapped[2][-1]
    with pytest.raises(MeasureError):
        dac.phase_edges(times, [reset, [1.2] * 1001, high], 0, 1e-6)


# a co-simulation that froze part-way

def test_logic_ran_accepts_a_whole_record():
    first, period = 1e-6, 1e-6
    times = [i * 5e-9 for i in range(int(12e-6 / 5e-9))]
    select = [3.3 if t >= first and int((t - first) // period) % 2 == 0 else 0.0 for t in times]
    dac.logic_ran(times, select, sync_pulses(times, first, period), first, period, 10)


@pytest.mark.parametrize("stop", [4.5e-6, 9.5e-6])
def test_logic_ran_refuses_a_select_that_stops(stop):
    first, period = 1e-6, 1e-6
    times = [i * 5e-9 for i in range(int(12e-6 / 5e-9))]
    frozen = lambda t: min(t, stop)
    select = [3.3 if t >= first and int((frozen(t) - first) // period) % 2 == 0 else 0.0 for t in times]
    with pytest.raises(MeasureError, match="select"):
        dac.logic_ran(times, select, sync_pulses(times, first, period), first, period, 10)


def test_logic_ran_refuses_a_sync_that_stops_or_doubles():
    first, period = 1e-6, 1e-6
    times = [i * 5e-9 for i in range(int(12e-6 / 5e-9))]
    select = [3.3 if t >= first and int((t - first) // period) % 2 == 0 else 0.0 for t in times]
    with pytest.raises(MeasureError, match="SYNC"):
        dac.logic_ran(times, select, sync_pulses(times, first, period, stop=6.2e-6), first, period, 10)
    doubled = [max(a, b) for a, b in zip(sync_pulses(times, first, period), sync_pulses(times, first + period / 2, period))]
    with pytest.raises(MeasureError, match="SYNC"):
        dac.logic_ran(times, select, doubled, first, period, 10)


def test_hold_post_refuses_a_frozen_record(tmp_path):
    def value(code, previous, index, into):
        return ideal(code)

    synthetic_record(tmp_path, "hold", value)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    first, period, _, _ = read_schedule(post.ROOT / "benches" / "hold.json")
    frozen_at = first + 20.5 * period
    kept = []
    for line in lines:
        words = line.split()
        if float(words[0]) > frozen_at:
            words[5], words[7] = "0.0", "0.0"
        kept.append(" ".join(words))
    (tmp_path / "wave.txt").write_text("\n".join(kept) + "\n")
    assert post.main(["post", "hold", str(tmp_path)]) == 1


@pytest.mark.parametrize("up, down", [(0.4, -0.2), (0.1, -0.3)])
def test_settle_post_lean_towards_the_next_code(tmp_path, capsys, up, down):
    def value(code, previous, index, into):
        return ideal(code) + {4: up, 9: down}.get(index, 0.0) * LSB

    synthetic_record(tmp_path, "settle", value)
    post.settle(tmp_path)
    found = printed(capsys)
    assert found["lean_0000_to_1023_lsb"] == pytest.approx(up, abs=0.01)
    assert found["lean_1023_to_0000_lsb"] == pytest.approx(down, abs=0.01)
    assert found["lean_lsb"] == pytest.approx(max(abs(up), abs(down)), abs=0.01)


# cdac_pair alone

def synthetic_carry(tmp_path, errors):
    """VIN of the carry schedule; errors maps (array, ten-bit code) to LSB of the array's own step."""
    first, period, before, schedule = read_schedule(post.ROOT / "benches" / "carry.json")
    owner = [code for code, periods in schedule for _ in range(periods)]
    total = len(owner) + 2
    times = [i * 5e-9 for i in range(int((first + total * period) / 5e-9) + 1)]
    step = 0.0375 / 64
    vin, select = [], []
    for t in times:
        index = int((t - first) // period) if t >= first else -1
        code = owner[min(max(index - 1, 0), len(owner) - 1)]
        array = "b" if index % 2 == 0 else "a"
        vin.append(0.25 + (code >> 6) * 0.0375 + (code & 63) * step + errors.get((array, code), 0.0) * step)
        select.append(3.3 if array == "b" else 0.0)
    write_wave(tmp_path / "wave.txt", times, vin, select)


@pytest.mark.parametrize("a_error, b_error", [(0.3, -0.1), (0.1, -0.4)])
def test_carry_post_known_carry_on_each_array(tmp_path, capsys, a_error, b_error):
    synthetic_carry(tmp_path, {("a", 32): a_error, ("b", 64 * 15 + 48): b_error, ("b", 64 * 15 + 49): b_error})
    post.carry(tmp_path)
    found = printed(capsys)
    assert found["carry_s00_32_a_lsb"] == pytest.approx(a_error, abs=0.01)
    assert found["carry_s15_48_b_lsb"] == pytest.approx(b_error, abs=0.01)
    assert found["carry_s07_48_b_lsb"] == pytest.approx(0.0, abs=0.01)
    assert found["carry_s00_16_a_lsb"] == pytest.approx(0.0, abs=0.01)
    assert found["dnl_abs_lsb"] == pytest.approx(max(abs(a_error), abs(b_error)), abs=0.01)


def test_carry_post_fails_on_a_missing_or_garbled_record(tmp_path):
    assert post.main(["post", "carry", str(tmp_path)]) == 1
    (tmp_path / "wave.txt").write_text("0 0.5 0 0\n1e-9 nonsense 0 0\n")
    assert post.main(["post", "carry", str(tmp_path)]) == 1


@pytest.mark.parametrize("spike_code, other_code", [(511, 544), (544, 511)])
def test_hold_post_worst_code_in_either_order(tmp_path, capsys, spike_code, other_code):
    def value(code, previous, index, into):
        if 10e-9 <= into < 14e-9:
            return ideal(code) + {spike_code: 0.7 * LSB, other_code: 0.2 * LSB}.get(code, 0.0)
        return ideal(code)

    synthetic_record(tmp_path, "hold", value, steady_taps)
    post.hold(tmp_path)
    found = printed(capsys)
    assert found[f"code_{spike_code:04d}_deviation_lsb"] == pytest.approx(0.7, abs=0.02)
    assert found[f"code_{other_code:04d}_deviation_lsb"] == pytest.approx(0.2, abs=0.02)
    assert found["deviation_lsb"] == pytest.approx(0.7, abs=0.02)


@pytest.mark.parametrize("into_a, into_b", [(0.3, 0.1), (0.1, 0.3)])
def test_hold_post_handover_step_for_each_direction(tmp_path, capsys, into_a, into_b):
    # each handover moves the buffer node by its own amount, which drifts back later in the period,
    # so the step into a and into b differ
    def value(code, previous, index, into):
        step = into_a if index % 2 else into_b
        return ideal(code) + step * LSB * min(1.0, max(0.0, (0.6e-6 - into) / 0.4e-6))

    synthetic_record(tmp_path, "hold", value, steady_taps)
    post.hold(tmp_path)
    found = printed(capsys)
    assert found["handover_step_to_a_lsb"] == pytest.approx(into_a, abs=0.03)
    assert found["handover_step_to_b_lsb"] == pytest.approx(into_b, abs=0.03)
    assert found["handover_step_lsb"] == pytest.approx(max(into_a, into_b), abs=0.03)
