import sys
from pathlib import Path

import pytest

from measure import inl, model
from measure.waves import LSB, MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import run_logic  # noqa: E402


def ideal_values(bit5=2000.0, bit4=1000.0):
    values = dict(run_logic.ideal_parameters())
    for array in "ab":
        values[f"{array}_bit5"] = bit5
        values[f"{array}_bit4"] = bit4
    return list(values.items())


def test_boundary_errors_keep_sign_and_node():
    transistors = [(0.300, 0.299), (0.400, 0.401)]
    found = [(0.300 + 0.1 * LSB, 0.299), (0.400 - 0.3 * LSB, 0.401 + 2 * LSB)]
    assert model.boundary_errors(found, transistors) == pytest.approx([0.1, -0.3])
    assert model.boundary_errors(found, transistors, node=1) == pytest.approx([0.0, 2.0])


@pytest.mark.parametrize("first, second", [([], []), ([(0.3, 0.3)], [])])
def test_boundary_errors_refuse_unequal_records(first, second):
    with pytest.raises(MeasureError):
        model.boundary_errors(first, second)


def test_weight_error_is_zero_for_binary_bits_and_finds_a_moved_unit():
    assert model.weight_error(ideal_values()) == pytest.approx(0.0, abs=1e-9)
    # two units of bit 5 drawn under bit 4: 30 and 18 units out of 64
    assert model.weight_error(ideal_values(bit5=1875.0, bit4=1125.0)) == pytest.approx(2.0)
    # the same error the other way round reads the same
    assert model.weight_error(ideal_values(bit5=2125.0, bit4=875.0)) == pytest.approx(2.0)


def test_sample_times_fall_at_period_ends_of_the_boundary_codes():
    times = model.sample_times()
    assert [code for _, code in times] == [code for k in range(1, 16) for code in (64 * k - 1, 64 * k)]
    period = model.PERIOD
    # the first boundary code is captured after the lead-in and shown one period later
    assert times[0][0] == pytest.approx(model.gen_benches.FIRST_PERIOD + (model.LEAD_IN + 2) * period - 5e-9)
    assert times[1][0] - times[0][0] == pytest.approx(period)


def test_model_parameters_come_in_the_count_the_model_reads():
    taps = [0.25 + k * 0.0375 for k in range(17)]
    rises = {(array, k, code): 0.0 for array in "ab" for k in range(16) for code in [0]}
    rises.update({(array, model.WEIGHT_SEGMENT, 1 << bit): 0.0375 * (1 << bit) / 64 for array in "ab" for bit in range(6)})
    values = model.parameters(taps, rises, [0.0] * 17, 30.0, {"a": 4000.0, "b": 4000.0})
    assert len(values) == 17 + 17 + 17 + 2 * (6 + 16 + 2) + 1
    named = dict(values)
    assert named["a_bit5"] == pytest.approx(2000.0)
    assert named["a_total"] == pytest.approx(4000.0)


def test_inl_of_a_line_is_zero_and_a_bow_is_found():
    line = {code: 0.25 + code * LSB for code in range(1024)}
    assert inl.inl(line) == pytest.approx(0.0, abs=1e-9)
    bowed = dict(line)
    bowed[300] += 0.4 * LSB
    bowed[700] -= 0.7 * LSB
    assert inl.inl(bowed) == pytest.approx(0.7, rel=1e-3)


def test_inl_refuses_a_line_far_from_one_lsb():
    flat = {code: 0.5 for code in range(1024)}
    assert inl.inl(flat) == float("inf")


def test_logic_bench_judge():
    assert run_logic.judge(0, "checks = 1348\nfailures = 3\n") == 3
    for text in ("checks = 1348\n", "failures = 0\n", "checks = 12\nfailures = 0\n",
                 "checks = 1348\nfailures = 0\nfailures = 0\n", "checks = 1348\nfailures = x\n"):
        with pytest.raises(run_logic.BenchError):
            run_logic.judge(0, text)
    with pytest.raises(run_logic.BenchError):
        run_logic.judge(1, "checks = 1348\nfailures = 0\n")


def test_release_term_scales_with_the_parasitic_and_keeps_its_size_either_way():
    values = dict(ideal_values())
    for array in "ab":
        values[f"{array}_parasitic"] = 40.0
    values["coarse7"] = values["tap7"] + 2e-3
    # 40 fF of 4040 fF times 2 mV is 0.0198 mV, 0.0338 LSB
    assert model.release_term(list(values.items())) == pytest.approx(40 / 4040 * 2e-3 / LSB)
    values["coarse7"] = values["tap7"] - 2e-3
    values["coarse3"] = values["tap3"] + 1e-3
    assert model.release_term(list(values.items())) == pytest.approx(40 / 4040 * 2e-3 / LSB)
    assert model.release_term(ideal_values()) == 0.0
    with pytest.raises(KeyError):
        model.release_term([(name, value) for name, value in ideal_values() if name != "coarse5"])
