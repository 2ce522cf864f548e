import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import cdc_bench as bench  # noqa: E402
import code_range  # noqa: E402

SLOPE = 0.1
PACKET = SLOPE / 128
STEP_PF = 27.0 * 0.00468 / 0.99976


def test_frame_line_known_answer():
    slope, cs_zero = code_range.frame_line((5.5, 0.05), (6.5, 0.15))
    assert slope == pytest.approx(0.1)
    assert cs_zero == pytest.approx(5.0)


def test_frame_line_refuses_bad_points():
    with pytest.raises(bench.BenchError):
        code_range.frame_line((6.5, 0.15), (5.5, 0.05))
    with pytest.raises(bench.BenchError):
        code_range.frame_line((5.5, 0.15), (6.5, 0.05))


def test_count_known_answer():
    assert code_range.count(0.1, 1.0, 0.001, 1.2, 0.3) == pytest.approx(100)
    # NINT's own capacitance keeps 1% of the lift off NINT: 9 codes more
    assert code_range.count(0.1, 0.99, 0.001, 1.2, 0.3) == pytest.approx(9 + 99)
    with pytest.raises(bench.BenchError):
        code_range.count(0.1, 1.0, 0.0, 1.2, 0.3)
    with pytest.raises(bench.BenchError):
        code_range.count(0.1, 1.5, 0.001, 1.2, 0.3)


def test_code_at_trim_direction():
    line = (SLOPE, 27.0 - 24 / 128)
    nominal = code_range.code_at(31.0, line, 27.0, 32, 1.0, PACKET, 1.2, 0.3)
    assert nominal == pytest.approx(128 * 4 + 24)
    # a larger base moves the code down by one step of the bank
    larger = code_range.code_at(31.0, line, 27.0, 33, 1.0, PACKET, 1.2, 0.3)
    assert nominal - larger == pytest.approx(128 * STEP_PF)
    smaller = code_range.code_at(31.0, line, 27.0, 31, 1.0, PACKET, 1.2, 0.3)
    assert smaller - nominal == pytest.approx(128 * STEP_PF)


def test_range_margin_known_answer():
    high_line = (SLOPE, 27.0 - 24 / 128)
    low_line = (SLOPE, 5.0 - 16 / 128)
    cbtrim, low, high = code_range.range_margin(low_line, 5.0, high_line, 27.0, 1.0, PACKET,
                                                1.2, 0.3)
    assert cbtrim == 33
    assert high == pytest.approx(543 - (536 - 128 * STEP_PF))
    assert low == pytest.approx(16 - 128 * 5.0 * 0.00468 / 0.99976)


def test_range_margin_top_too_low_trims_down():
    # the top lands at code 480, so the base must shrink by about 2.5 steps
    high_line = (SLOPE, 27.0 + 32 / 128)
    low_line = (SLOPE, 5.0 - 16 / 128)
    cbtrim, low, high = code_range.range_margin(low_line, 5.0, high_line, 27.0, 1.0, PACKET,
                                                1.2, 0.3)
    assert cbtrim in (29, 30)
    assert 543 - high == pytest.approx(520, abs=8.2)
    assert low > 16


def test_range_margin_gives_room_to_the_tighter_end():
    # the top alone would want code 33 (519.8), but that pushes 5.0 pF at setting 0 below code 0
    high_line = (SLOPE, 27.0 - 24 / 128)
    low_line = (SLOPE, 5.0 - 2 / 128)
    cbtrim, low, high = code_range.range_margin(low_line, 5.0, high_line, 27.0, 1.0, PACKET,
                                                1.2, 0.3)
    assert cbtrim == 32
    assert low == pytest.approx(2.0)
    assert high == pytest.approx(7.0)
