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
    rise = 0.0008 * discharge.MEASURED_PACKETS
    assert discharge.packet_step({"vn_low": 1.000, "vn_high": 1.0 + rise}) == pytest.approx(0.0008)
    assert discharge.packet_step({"vn_low": 1.0 + rise, "vn_high": 1.0}) == pytest.approx(-0.0008)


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
    assert packet_names[:2] == ["vn_low", "vn_high"]
    assert packet_names[2:] == [f"vx{index}" for index in range(1, 9)] + ["vref_end"]


def test_every_measure_printed_at_full_precision():
    for cycles in (discharge.frame_sequence(), discharge.packet_sequence(),
                   discharge.idle_sequence()):
        lines, names, _ = discharge.measure_lines(cycles)
        assert [line for line in lines if line.startswith("print ")] == [
            f"print {name}" for name in names]
        assert not [line for line in lines if line.startswith("echo")]


def test_packet_step_from_printed_lines():
    # ngspice's measure line, then print's: the step keeps the seventh digit of NINT, which echo
    # would round away (0.8625 mV instead of 0.862625 mV)
    log = ("vn_low              =  1.195697e+00\n"
           "vn_high             =  1.202598e+00\n"
           "vn_low = 1.1956970000e+00\n"
           "vn_high = 1.2025980000e+00\n")
    figures = bench.parse_figures(log)
    assert discharge.packet_step(figures) == pytest.approx(0.862625e-3, rel=1e-7)
    with pytest.raises(KeyError):
        discharge.packet_step(bench.parse_figures(log.replace("vn_high", "vn_hi")))


def test_idle_sequence_never_pulses_pd2():
    cycles = discharge.idle_sequence()
    assert sum(cycle.packet for cycle in cycles) == 0
    assert [cycle.kind for cycle in cycles].count("lift") == 1
    assert sum(cycle.hold for cycle in cycles) == discharge.REST_CYCLES + discharge.QUIET_CYCLES
    assert discharge.waveforms(cycles, 1.2)["pd2"] == "pwl(0 0)"
    _, names, stop = discharge.measure_lines(cycles)
    assert names == ["vn_rest", "vn_quiet"]
    # 34 cycles after the start: a few hundred microseconds
    assert stop < 300


def test_x_end_measured_at_each_counted_pd2_end():
    cycles = discharge.packet_sequence()
    lines, names, _ = discharge.measure_lines(cycles)
    low = discharge.index_of(cycles, "packet1") + discharge.SKIPPED_PACKETS - 1
    first = next(line for line in lines if line.startswith("meas tran vx1 "))
    last = next(line for line in lines
                if line.startswith(f"meas tran vx{discharge.MEASURED_PACKETS} "))
    assert f"at={discharge.cycle_start_us(low + 1) + 4.0:.4f}u" in first
    assert f"at={discharge.cycle_start_us(low + discharge.MEASURED_PACKETS) + 4.0:.4f}u" in last
    assert f"find v({discharge.X_NODE}) " in first


def test_x_end_volts_is_the_mean():
    figures = {f"vx{index}": 0.30 + 0.002 * (index % 2) for index in range(1, 17)}
    assert discharge.x_end_volts(figures) == pytest.approx(0.301)
    del figures["vx7"]
    with pytest.raises(KeyError):
        discharge.x_end_volts(figures)


def test_idle_drift_pct_known_answer_and_sign():
    # 16 quiet cycles losing 0.32 mV against a 0.8 mV packet: 2.5% a cycle, either way
    down = {"vn_rest": 1.2000, "vn_quiet": 1.19968}
    up = {"vn_rest": 1.19968, "vn_quiet": 1.2000}
    assert discharge.idle_drift_pct(down, 0.0008) == pytest.approx(2.5)
    assert discharge.idle_drift_pct(up, 0.0008) == pytest.approx(2.5)
    assert discharge.idle_drift_pct(down, 0.0016) == pytest.approx(1.25)


def test_idle_drift_pct_refuses_garbage():
    with pytest.raises(bench.BenchError):
        discharge.idle_drift_pct({"vn_rest": 1.2, "vn_quiet": 1.2}, 0.0)
    with pytest.raises(KeyError):
        discharge.idle_drift_pct({"vn_rest": 1.2}, 0.0008)


def test_packet_error_pct_known_answer():
    # k = 0.5 at TRIM 8, 62.5 fF at 0.3 V on 12 pF of NINT: 0.78125 mV a packet
    ideal = 0.5 * 62.5e-15 * 0.3 / 12e-12
    assert ideal == pytest.approx(0.00078125)
    assert discharge.packet_error_pct(ideal, 8, 62.5e-15, 12e-12, 1.0, 0.3) == pytest.approx(0)
    assert discharge.packet_error_pct(1.05 * ideal, 8, 62.5e-15, 12e-12, 1.0, 0.3) == \
        pytest.approx(5)
    assert discharge.packet_error_pct(ideal, 8, 62.5e-15, 12e-12, 1.0, 0.33) == \
        pytest.approx(100 * (1 / 1.1 - 1))


def test_packet_error_pct_terms():
    packet = 0.0008
    base = discharge.packet_error_pct(packet, 8, 62.5e-15, 12e-12, 1.0, 0.3)
    # a larger share means less capacitance on NINT, so a larger ideal packet
    assert discharge.packet_error_pct(packet, 8, 62.5e-15, 12e-12, 0.5, 0.3) == \
        pytest.approx(100 * (2 * (1 + base / 100) - 1))
    # TRIM 15 is a ratio of 39/64, TRIM 0 of 24/64
    assert discharge.packet_error_pct(packet, 15, 62.5e-15, 12e-12, 1.0, 0.3) < base
    assert discharge.packet_error_pct(packet, 0, 62.5e-15, 12e-12, 1.0, 0.3) > base
    assert discharge.mirror_ratio(0) == pytest.approx(0.375)
    assert discharge.mirror_ratio(15) == pytest.approx(39 / 64)


def test_packet_error_pct_refuses_garbage():
    for args in ((0.0008, 8, 0.0, 12e-12, 1.0, 0.3), (0.0008, 8, 62.5e-15, 12e-12, 1.0, -0.3),
                 (0.0008, 8, 62.5e-15, 12e-12, float("nan"), 0.3), (0.0008, 16, 62.5e-15, 12e-12,
                                                                     1.0, 0.3)):
        with pytest.raises(bench.BenchError):
            discharge.packet_error_pct(*args)


CORNER_CAP = """.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include capacitors_mod.lib
.ENDL cap_wcs
"""
MIM_MODEL = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"


def kit(tmp_path, section):
    (tmp_path / "cornerCAP.lib").write_text(CORNER_CAP)
    (tmp_path / "capacitors_mod.lib").write_text(MIM_MODEL)
    return f"* corner\n.lib {tmp_path / 'cornerCAP.lib'} {section}\n.temp 27\n"


def test_mim_model_reads_the_corner_section(tmp_path):
    typical = discharge.mim_model(kit(tmp_path, "cap_typ"))
    worst = discharge.mim_model(kit(tmp_path, "cap_wcs"))
    assert typical["area"] == pytest.approx(1.5e-15)
    assert worst["area"] == pytest.approx(1.65e-15)
    assert typical["perimeter"] == pytest.approx(40e-18)
    assert typical["tnom"] == 27


def test_mim_farads_matches_the_kit(tmp_path):
    model = discharge.mim_model(kit(tmp_path, "cap_typ"))
    # the kit's area and perimeter terms for 6.4 um square: 61.44 fF + 1.024 fF
    assert discharge.mim_farads(6.4, 6.4, model, 27) == pytest.approx(62.464e-15)
    assert discharge.mim_farads(6.4, 6.4, model, 70) == pytest.approx(
        62.464e-15 * (1 + 3.6e-6 * 43 + 2e-9 * 43 ** 2))
    # ngspice gave 56.3289 fF for the same capacitor at the fast corner (0.9 area) and 70 C
    fast = dict(model, area=0.9 * 1.5e-15)
    assert discharge.mim_farads(6.4, 6.4, fast, 70) == pytest.approx(56.3289e-15, rel=1e-5)


def test_mim_model_refuses_a_missing_section(tmp_path):
    with pytest.raises(bench.BenchError):
        discharge.mim_model(kit(tmp_path, "cap_bcs"))
    with pytest.raises(bench.BenchError):
        discharge.mim_model("* no cap library\n")
    (tmp_path / "capacitors_mod.lib").write_text("* empty\n")
    with pytest.raises(bench.BenchError):
        discharge.mim_model(f".lib {tmp_path / 'cornerCAP.lib'} cap_typ\n")


NETLIST = """.subckt cdc_follower A B
Xcref CREF VSS cap_cmim w=6.4u l=6.4u
.ends
.subckt cdc_integrator A B
xcint1 NINT PLATEA cap_cmim w=44.67u l=44.67u
xcint2 NINT PLATEA cap_cmim w=44.67u l=40u
.ends
"""


def test_mim_sizes_reads_each_instance():
    sizes = discharge.mim_sizes(NETLIST, ("xcref", "xcint1", "xcint2"))
    assert sizes["xcref"] == pytest.approx((6.4, 6.4))
    assert sizes["xcint2"] == pytest.approx((44.67, 40.0))


def test_mim_sizes_refuses_missing_doubled_or_garbled():
    with pytest.raises(bench.BenchError):
        discharge.mim_sizes(NETLIST, ("xcref", "xcint3"))
    with pytest.raises(bench.BenchError):
        discharge.mim_sizes(NETLIST + "xcint1 a b cap_cmim w=1u l=1u\n", ("xcint1",))
    with pytest.raises(bench.BenchError):
        discharge.mim_sizes(NETLIST.replace("w=6.4u", "w=six"), ("xcref",))
    with pytest.raises(bench.BenchError):
        discharge.mim_sizes(NETLIST.replace("l=6.4u", ""), ("xcref",))
    with pytest.raises(bench.BenchError):
        discharge.mim_sizes("xcref a b sg13_lv_nmos w=1u l=1u\n", ("xcref",))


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


def test_one_trim_for_two_settings_both_orders():
    # 540 alone wants a code above 8 and 480 alone one below; together the worse one decides
    assert discharge.pick_trim(512, 512) == 8
    assert discharge.pick_trim(540, 530) == discharge.pick_trim(530, 540)
    assert discharge.pick_trim(540, 530) > 8
    both = discharge.pick_trim(540, 480)
    assert both == discharge.pick_trim(480, 540)
    assert discharge.pick_trim(480) <= both <= discharge.pick_trim(540)
    with pytest.raises(bench.BenchError):
        discharge.pick_trim(512, -1)
    with pytest.raises(bench.BenchError):
        discharge.pick_trim()


def test_worst_miss_both_orders():
    assert discharge.worst_miss([500, 530]) == 530
    assert discharge.worst_miss([530, 500]) == 530
    assert discharge.worst_miss([490, 520]) == 490


def test_sampling_error_known_answer_and_sign():
    # four samples of 0.3 V on 12 pF: 100 mV per pF
    assert discharge.sampling_error_pct(0.1, 0.3, 12e-12) == pytest.approx(0.0)
    assert discharge.sampling_error_pct(0.099, 0.3, 12e-12) == pytest.approx(-1.0)
    assert discharge.sampling_error_pct(0.05, 0.3, 12e-12) == pytest.approx(-50.0)
    assert discharge.sampling_error_pct(0.1, 0.3, 6e-12) == pytest.approx(-50.0)
    with pytest.raises(bench.BenchError):
        discharge.sampling_error_pct(0.1, 0.0, 12e-12)
    with pytest.raises(bench.BenchError):
        discharge.sampling_error_pct(0.1, 0.3, float("nan"))


def test_frame_line_from_frames():
    corner = bench.Corner("tt", 1.2, 3.3, 27, "typ", "h", "n", "f")
    base = bench.cbase_pf(8, 1.0)
    low = {"va0": 0.3, "va4": 0.3 + 0.05}
    high = {"va0": 0.3, "va4": 0.3 + 0.15}
    slope, cs_zero = discharge.frame_line(corner, 8, low, high)
    assert slope == pytest.approx(0.1)
    assert cs_zero == pytest.approx(base)
    with pytest.raises(bench.BenchError):
        discharge.frame_line(corner, 8, high, low)


SCHEMATIC_CREF = """.subckt cdc_follower VDD VSS CREF X
Xcref CREF VSS cap_cmim w=6.4u l=6.4u
Xccomp FG X cap_cmim w=5.6u l=5.6u
.ends cdc_follower
"""

EXTRACTED_CREF = """.subckt cdc_core VDD VSS X FG
X17 xfollower_cref VSS cap_cmim l=6.4u w=6.4u
X286 FG xfollower_fgr cap_cmim l=12.8u w=12.8u
X359 FG X cap_cmim l=5.6u w=5.6u
Cw288 VSS xfollower_cref 2.7e-15
.ends cdc_core
"""


def test_cref_by_name_in_the_schematic():
    name = discharge.cref_instance(SCHEMATIC_CREF)
    assert name == "xcref"
    assert discharge.mim_sizes(SCHEMATIC_CREF, (name,))[name] == pytest.approx((6.4, 6.4))


def test_cref_by_its_net_in_an_extraction():
    name = discharge.cref_instance(EXTRACTED_CREF)
    assert name == "x17"
    assert discharge.mim_sizes(EXTRACTED_CREF, (name,))[name] == pytest.approx((6.4, 6.4))


def test_cref_must_be_found_once():
    with pytest.raises(bench.BenchError):
        discharge.cref_instance(EXTRACTED_CREF.replace("xfollower_cref VSS cap", "xfollower_cref X cap"))
    twice = EXTRACTED_CREF.replace("X359 FG X", "X359 FG VSS")
    with pytest.raises(bench.BenchError):
        discharge.cref_instance(twice)
    outside = EXTRACTED_CREF.replace(".subckt cdc_core", ".subckt cdc_cbase")
    with pytest.raises(bench.BenchError):
        discharge.cref_instance(outside)


def test_retry_moves_the_one_sensor():
    corner = bench.Corner("tt", 1.2, 3.3, 27, "typ", "h", "n", "f")
    text = discharge.deck(corner, 8, discharge.frame_sequence(), 0.5, 8)
    moved = bench.move_sensor(text, 0.1)
    before = [line for line in text.splitlines() if line.startswith("csense")]
    after = [line for line in moved.splitlines() if line.startswith("csense")]
    assert len(before) == 1 and before != after
    assert float(after[0].split()[-1][:-1]) - float(before[0].split()[-1][:-1]) == pytest.approx(1e-4)
    assert f"tran {bench.DISCHARGE_RETRIES[0].step} " in text


def test_packet_runs_never_park_the_mirror():
    packets = discharge.waveforms(discharge.packet_sequence(), 1.2)
    assert packets["follow"] == f"pwl(0 0 {discharge.START_US:.4f}u 0 {discharge.START_US + 0.01:.4f}u 1.2)"
    assert packets["follow_b"] == "pwl(0 0)"
    frame = discharge.waveforms(discharge.frame_sequence(), 1.2)
    assert frame["follow"] == "pwl(0 0)"
    assert frame["follow_b"].startswith(f"pwl(0 0 {discharge.START_US:.4f}u 0 ")


FAST_HEADER = """* fast
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerCAP.lib cap_bcs
.option seed=3 method=gear reltol=1e-4
.temp 70
.param vdd=1.32
.param vddh=3.6
"""


def test_header_at_the_tester_keeps_process_and_seed():
    text = discharge.header_at(FAST_HEADER, 27, 1.2, 3.3)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and ".param vddh=3.3\n" in text
    assert ".temp 70" not in text and "vdd=1.32" not in text and "vddh=3.6" not in text
    assert "mos_ff" in text and "cap_bcs" in text and "seed=3" in text


def test_header_at_refuses_a_missing_or_doubled_condition():
    with pytest.raises(bench.BenchError):
        discharge.header_at(FAST_HEADER.replace(".temp 70\n", ""), 27, 1.2, 3.3)
    with pytest.raises(bench.BenchError):
        discharge.header_at(FAST_HEADER + ".param vdd=1.08\n", 27, 1.2, 3.3)
    with pytest.raises(bench.BenchError):
        discharge.header_at(FAST_HEADER.replace(".param vddh=3.6\n", ""), 27, 1.2, 3.3)


def test_tester_corner_moves_only_temperature_and_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(FAST_HEADER)
    fast = bench.Corner("fast", 1.32, 3.6, 70, "bcs", header, tmp_path / "cells.spice",
                        tmp_path / "run", seed="3")
    tester = discharge.tester_corner(fast)
    assert (tester.temp, tester.vdd, tester.vddh) == (27, 1.2, 3.3)
    assert (tester.cap, tester.seed, tester.netlist) == ("bcs", "3", fast.netlist)
    assert tester.folder != fast.folder and tester.header != fast.header
    assert ".temp 27" in Path(tester.header).read_text()
    assert header.read_text() == FAST_HEADER
    assert discharge.at_tester_conditions(tester)
    assert not discharge.at_tester_conditions(fast)
    with pytest.raises(bench.BenchError):
        discharge.tester_corner(bench.Corner("fast", 1.32, 3.6, 70, "bcs", tmp_path / "none",
                                             header, tmp_path / "run"))


def test_tester_conditions_need_all_three():
    tt = bench.Corner("tt", 1.2, 3.3, 27, "typ", "h", "n", "f")
    assert discharge.at_tester_conditions(tt)
    for changed in ({"temp": 70}, {"vdd": 1.32}, {"vddh": 3.0}):
        corner = bench.Corner(**{**tt.__dict__, **changed})
        assert not discharge.at_tester_conditions(corner)
