import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import cdc_bench as bench  # noqa: E402
import discharge  # noqa: E402


def test_full_scale_known_answer():
    # 100 mV of plate A per pF, all of it on NINT, 0.78125 mV a packet: 512 codes for 4 pF
    assert discharge.full_scale(0.100, 1.0, 0.100 / 128) == pytest.approx(512)


def test_full_scale_scales_with_each_term():
    base = discharge.full_scale(0.100, 1.0, 0.00078125)
    assert discharge.full_scale(0.200, 1.0, 0.00078125) == pytest.approx(2 * base)
    assert discharge.full_scale(0.100, 1.0, 2 * 0.00078125) == pytest.approx(base / 2)
    assert discharge.full_scale(0.100, 0.5, 0.00078125) == pytest.approx(base / 2)


def test_full_scale_refuses_a_falling_packet():
    with pytest.raises(bench.BenchError):
        discharge.full_scale(0.1, 1.0, -0.0008)
    with pytest.raises(bench.BenchError):
        discharge.full_scale(0.1, 1.0, 0.0)


def test_sampling_terms_sign_and_order():
    low = {"va0": 0.300, "va4": 0.350}
    high = {"va0": 0.300, "va4": 0.450, "vn_before": 0.30, "vn_after": 1.10, "va_before": 0.45,
            "va_after": 1.25}
    per_pf, share = discharge.sampling_terms(low, high)
    assert per_pf == pytest.approx(0.100)
    assert share == pytest.approx(0.8 / 0.8)
    swapped, _ = discharge.sampling_terms(high, dict(low, vn_before=0.3, vn_after=1.1,
                                                      va_before=0.45, va_after=1.25))
    assert swapped == pytest.approx(-0.100)


def test_packet_step():
    assert discharge.packet_step({"vn_low": 1.000, "vn_high": 1.0128}) == pytest.approx(0.0008)


@pytest.mark.parametrize("untrimmed, expected", [(512, 8), (640, 15), (384, 0), (483.74, 6),
                                                 (521.9, 9)])
def test_trim_law(untrimmed, expected):
    assert discharge.pick_trim(untrimmed) == expected


def test_trim_law_direction():
    # a full scale above 512 needs a larger mirror ratio, so a higher code
    assert discharge.pick_trim(540) > 8
    assert discharge.pick_trim(480) < 8


def test_trim_law_refuses_garbage():
    with pytest.raises(bench.BenchError):
        discharge.pick_trim(float("nan"))
    with pytest.raises(bench.BenchError):
        discharge.pick_trim(-10)


def test_pwl_edges_and_collapse():
    wave = discharge.pwl([(1.0, 1), (2.0, 0), (2.0, 1), (3.0, 0)], 1.2)
    assert wave == "pwl(0 0 1.0000u 0 1.0100u 1.2 3.0000u 1.2 3.0100u 0)"


def test_sequences_measure_what_they_run():
    frame = discharge.frame_sequence()
    packets = discharge.packet_sequence()
    assert [cycle.kind for cycle in packets].count("warm") == discharge.WARM_CYCLES
    assert sum(cycle.sample for cycle in frame) == 4
    assert sum(cycle.packet for cycle in packets) == (discharge.WARM_CYCLES + discharge.SKIPPED_PACKETS
                                                      + discharge.MEASURED_PACKETS)
    _, frame_names, _ = discharge.measure_lines(frame)
    _, packet_names, _ = discharge.measure_lines(packets)
    assert frame_names == ["va0", "va4", "va_before", "vn_before", "va_after", "vn_after"]
    assert packet_names == ["vn_low", "vn_high"]


def test_no_two_switch_phases_overlap():
    waves = discharge.waveforms(discharge.frame_sequence() + discharge.packet_sequence(), 1.0)

    def high_intervals(wave):
        values = wave[4:-1].split()
        points = [(float(values[i].rstrip("u")), float(values[i + 1])) for i in range(0, len(values), 2)]
        intervals, start = [], None
        for time, level in points:
            if level > 0.5 and start is None:
                start = time
            elif level < 0.5 and start is not None:
                intervals.append((start, time))
                start = None
        return intervals

    for first, second in (("ps1", "ps2"), ("pd1", "pd2"), ("integ", "follow")):
        for a in high_intervals(waves[first]):
            for b in high_intervals(waves[second]):
                assert a[1] <= b[0] or b[1] <= a[0], (first, second, a, b)


def test_next_trim_direction_and_bounds():
    # at code 8 a step is 1/32 of 1.0, about 16 codes at 512
    assert discharge.next_trim(8, 512) is None
    assert discharge.next_trim(8, 519) is None
    assert discharge.next_trim(8, 530) == 9
    assert discharge.next_trim(8, 490) == 7
    assert discharge.next_trim(15, 540) is None
    assert discharge.next_trim(0, 480) is None
