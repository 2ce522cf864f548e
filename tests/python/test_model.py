import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import cdc_bench as bench  # noqa: E402
import discharge  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
KT = model.BOLTZMANN * 300.15
ELECTRON = 1.602176634e-19


def frame(va4, vn4=0.3, vn_end2=0.3):
    figures = {"va_reset": 0.3, "vn_reset": 0.3, "va_4": va4, "vn_4": vn4}
    figures.update({f"vn_end2_{index}": vn_end2 for index in range(1, 5)})
    return figures


def ideal_frame(cs, bank, vb=0.0, residual=0.0, fixed=0.0, cint=12e-12):
    charge = (1 - residual) * ((cs - bank) * 0.3 + (cs + bank) * vb) * 1e-12 + fixed
    return frame(0.3 + 4 * charge / cint, vn_end2=0.3 + vb)


def test_frame_charge_known_answer_and_sign():
    # 0.1 V across 12 pF after four samples, with NINT 2 mV up at the end
    assert model.frame_charge(frame(0.402, vn4=0.302), 12e-12) == pytest.approx(1.2e-12)
    assert model.frame_charge(frame(0.198, vn4=0.298), 12e-12) == pytest.approx(-1.2e-12)


def test_sampling_terms_recover_residual_and_fixed_charge():
    bank, vb, residual, fixed = 27.0, 0.002, 0.004, -20e-15
    low = ideal_frame(27.5, bank, vb, residual, fixed)
    high = ideal_frame(30.5, bank, vb, residual, fixed)
    got_residual, got_fixed, load = model.sampling_terms(low, high, 27.5, 30.5, 0.0, bank, 0.3,
                                                         vb, 12e-12)
    assert got_residual == pytest.approx(residual, abs=1e-9)
    assert got_fixed == pytest.approx(fixed, abs=1e-19)
    assert load == pytest.approx(29.0 + bank)


def test_sampling_terms_see_a_short_step_as_residual():
    # a step 2% short at both sensors is a residual of 2%, never a fixed charge
    low = ideal_frame(5.5, 5.0, residual=0.02)
    high = ideal_frame(8.5, 5.0, residual=0.02)
    residual, fixed, _ = model.sampling_terms(low, high, 5.5, 8.5, 0.0, 5.0, 0.3, 0.0, 12e-12)
    assert residual == pytest.approx(0.02)
    assert fixed == pytest.approx(0.0, abs=1e-19)


def test_sampling_terms_refuse_swapped_sensors():
    low = ideal_frame(5.5, 5.0)
    high = ideal_frame(8.5, 5.0)
    with pytest.raises(bench.BenchError):
        model.sampling_terms(low, high, 8.5, 5.5, 0.0, 5.0, 0.3, 0.0, 12e-12)
    with pytest.raises(bench.BenchError):
        model.sampling_terms(high, low, 5.5, 8.5, 0.0, 5.0, 0.3, 0.0, 12e-12)


def test_boosted_offset_taken_where_the_charge_is_zero():
    # NINT ends PHI2 0.5 mV high per pC of sample charge on top of Vb = 1 mV
    low = ideal_frame(5.5, 5.0)
    high = ideal_frame(8.5, 5.0)
    for figures in (low, high):
        charge = model.frame_charge(figures, 12e-12) / 4
        for index in range(1, 5):
            figures[f"vn_end2_{index}"] = 0.301 + 0.5e-3 * charge * 1e12
    assert model.boosted_offset(low, high, 5.5, 8.5, 12e-12, 0.3) == pytest.approx(0.001)
    with pytest.raises(bench.BenchError):
        model.boosted_offset(high, low, 5.5, 8.5, 12e-12, 0.3)


def test_cint_share_known_answer_and_garbage():
    lift = {"va_break": 0.7, "va_lift": 1.2, "vn_break": 0.3, "vn_lift": 0.795}
    assert model.cint_share(lift) == pytest.approx(0.99)
    with pytest.raises(bench.BenchError):
        model.cint_share(dict(lift, va_lift=0.7))
    with pytest.raises(bench.BenchError):
        model.cint_share(dict(lift, vn_lift=0.2))
    with pytest.raises(KeyError):
        model.cint_share({"va_break": 0.7, "va_lift": 1.2})


def count_figures(steps, start=1.15):
    figures = {"vn_lift": start}
    level = start
    for index, step in enumerate(steps, start=1):
        level += step
        figures[f"vn_p{index}"] = level
    return figures


def test_packet_steps_and_warm_up():
    running = 0.8e-3
    steps = [0.0, 0.4e-3] + [running] * (model.PACKETS - 2)
    figures = count_figures(steps)
    assert model.packet_steps(figures) == pytest.approx(steps)
    shares = model.warmup(steps, running)
    assert len(shares) == model.WARM_PACKETS
    assert shares[:3] == pytest.approx([0.0, 0.5, 1.0])
    # a leak of 0.1 mV a cycle is no part of the packet
    shares = model.warmup([0.1e-3, 0.45e-3, 0.8e-3], 0.8e-3, 0.1e-3)
    assert shares[:3] == pytest.approx([0.0, 0.5, 1.0])


def test_warm_up_refuses_a_falling_packet():
    with pytest.raises(bench.BenchError):
        model.warmup([0.1e-3] * model.PACKETS, -0.8e-3)


def test_drift_and_x_leak_sign():
    figures = {"start": 1.0, "end": 1.0004}
    assert model.drift(figures, "start", "end", 4) == pytest.approx(1e-4)
    # X falling 1 mV in 40 us on 1 pF: 25 pA leave X
    assert model.x_leak({"vx_from": 0.320, "vx_to": 0.319}) == pytest.approx(25e-12)
    assert model.x_leak({"vx_from": 0.319, "vx_to": 0.320}) == pytest.approx(-25e-12)


def test_bank_units_from_the_netlist():
    mim = {"area": 1.5e-15, "perimeter": 0.0, "tc1": 0.0, "tc2": 0.0, "tnom": 27}
    units, trims, found = model.bank_units((CASES / "model_bank.spice").read_text(), mim, 27)
    assert found == 7 + 30
    # unit 0 holds both plates and the pad compensation, none of the other subcircuit's plate
    assert units[0] == pytest.approx(1.5e-3 * (400 + 400 + 100))
    assert units[4] == pytest.approx(1.5e-3 * 800)
    assert trims[2][5] == pytest.approx(1.5e-3 * 96)
    assert model.bank_pf(units, trims, 0, 0) == pytest.approx(units[0])
    assert model.bank_pf(units, trims, 1, 1) == pytest.approx(units[0] + units[1] + trims[0][0]
                                                              + trims[1][0])
    assert model.bank_pf(units, trims, 8, 32) == pytest.approx(units[0] + units[4] + trims[0][5]
                                                               + trims[4][5])


def test_bank_units_refuse_a_missing_trim():
    text = (CASES / "model_bank.spice").read_text().replace("xc3t4 top3 trim4", "xc3t4 top3 trim9")
    mim = {"area": 1.5e-15, "perimeter": 0.0, "tc1": 0.0, "tc2": 0.0, "tnom": 27}
    with pytest.raises(bench.BenchError):
        model.bank_units(text, mim, 27)
    with pytest.raises(bench.BenchError):
        model.bank_units("* no bank\n", mim, 27)


def white(level, low=10.0, high=1e10, points_per_decade=40):
    decades = math.log10(high / low)
    count = int(decades * points_per_decade) + 1
    return [(low * 10 ** (index / points_per_decade), level) for index in range(count)]


def test_window_integral_of_white_noise():
    # a count of white noise over T has variance S T / 2
    duration = 1e-6
    total = model.integrate(white(4e-26, high=1e11, points_per_decade=200),
                            model.window(duration))
    assert total == pytest.approx(4e-26 * duration / 2, rel=0.02)


def test_single_pole_noise_bandwidth():
    corner = 1e5
    total = model.integrate(white(1.0), model.single_pole(corner))
    assert total == pytest.approx(math.pi / 2 * corner, rel=0.01)


def test_sample_noise_is_kt_c_without_the_ota():
    silent = white(0.0)
    assert model.sample_noise_per_pf(silent, silent, 1e-4, KT) == pytest.approx(2 * KT * 1e-12)
    noisy = white(1e-24)
    assert model.sample_noise_per_pf(noisy, silent, 1e-4, KT) > 2 * KT * 1e-12


def test_packet_noise_of_shot_noise():
    # shot noise 2 q I at the bench currents counts q Q over a packet of charge Q
    ratio = 0.5
    mirror_in = white(2 * ELECTRON * model.MIRROR_IN_A, high=1e11, points_per_decade=200)
    mirror_out = white(2 * ELECTRON * model.MIRROR_IN_A * ratio, high=1e11,
                       points_per_decade=200)
    packet = 18.75e-15
    expected = math.sqrt(ratio ** 2 * ELECTRON * packet + ELECTRON * ratio * packet)
    assert model.packet_noise(mirror_in, mirror_out, ratio, packet) == pytest.approx(expected,
                                                                                     rel=0.03)


def test_comparator_noise_falls_with_gm():
    pair = white(1e-24)
    assert model.comparator_noise(pair, 2e-5, 20.0, 1.2, KT) < \
        model.comparator_noise(pair, 1e-5, 20.0, 1.2, KT)


def test_read_spectrum_squares_densities_and_refuses_garbage():
    text = "".join(f"{10 ** index:e} {1e-12:e}\n" for index in range(12))
    spectrum = model.read_spectrum(text)
    assert spectrum[0] == pytest.approx((1.0, 1e-24))
    with pytest.raises(bench.BenchError):
        model.read_spectrum(text.replace("1.000000e+05", "nan?"))
    with pytest.raises(bench.BenchError):
        model.read_spectrum("1 2\n")
    with pytest.raises(bench.BenchError):
        model.read_spectrum("".join(reversed(text.splitlines(keepends=True))))


def test_read_codes_checks_every_job():
    jobs = [(0, 8, 32, 5.5), (8, 8, 32, 31.0)]
    assert model.read_codes("0 0 8 32 5.500000 64 0\n1 8 8 32 31.000000 544 1\n", jobs) == \
        [(64, False), (544, True)]
    for text in ("0 0 8 32 5.500000 64 0\n",
                 "0 0 8 32 5.500000 64 0\n1 7 8 32 31.000000 544 1\n",
                 "0 0 8 32 5.500000 64 0\n1 8 8 32 30.000000 544 1\n",
                 "0 0 8 32 5.500000 6x4 0\n1 8 8 32 31.000000 544 1\n",
                 "1 8 8 32 31.000000 544 1\n0 0 8 32 5.500000 64 0\n"):
        with pytest.raises(bench.BenchError):
            model.read_codes(text, jobs)


def test_two_point_known_answer_and_sign():
    gain, offset = model.two_point((5.5, 80.0), (8.5, 464.0))
    assert gain == pytest.approx(3.0 / 384)
    assert offset == pytest.approx(5.5 - 80 * 3.0 / 384)
    with pytest.raises(bench.BenchError):
        model.two_point((5.5, 464.0), (8.5, 80.0))


def test_worst_inl_in_either_order():
    lines = {0: (0.01, 5.0), 1: (0.01, 7.75)}
    sweeps = {0: [(5.5, 50), (6.0, 101)], 1: [(8.25, 50), (8.75, 98)]}
    assert model.worst_inl(sweeps, lines) == (pytest.approx(0.02), 1)
    reordered = {1: sweeps[1], 0: sweeps[0]}
    assert model.worst_inl(reordered, lines) == (pytest.approx(0.02), 1)
    with pytest.raises(bench.BenchError):
        model.worst_inl({}, lines)


def test_least_overlap_in_either_order():
    # codes 1 to 543 cover 5.000 to 9.336, 7.750 to 12.086 and 10.800 to 15.136 pF
    lines = {0: (0.008, 4.992), 1: (0.008, 7.742), 2: (0.008, 10.792)}
    overlap, setting = model.least_overlap(lines)
    assert (overlap, setting) == (pytest.approx(12.086 - 10.8), 1)
    assert model.least_overlap({2: lines[2], 0: lines[0], 1: lines[1]}) == (overlap, 1)
    with pytest.raises(bench.BenchError):
        model.least_overlap({0: lines[0]})


def test_rms_known_answer():
    assert model.rms([127, 128, 129, 128]) == pytest.approx(math.sqrt(2 / 3))
    with pytest.raises(bench.BenchError):
        model.rms([128])


def test_choose_cbtrim_and_trim():
    ends = [((0, False), (0, False), (500, False)), ((3, False), (0, False), (515, False)),
            ((10, False), (12, False), (530, False)), ((20, False), (30, False), (544, True))]
    assert model.choose_cbtrim(ends) == 2
    # without setting 8's base in range, the code nearest the target
    ends[2] = ((10, False), (0, False), (530, False))
    assert model.choose_cbtrim(ends) == 1
    assert model.choose_cbtrim(list(reversed(ends))) == 2
    with pytest.raises(bench.BenchError):
        model.choose_cbtrim([((0, False), (5, False), (500, False))])
    scales = [601 - 10 * trim for trim in range(16)]
    assert model.choose_trim(scales) == 9
    assert model.choose_trim(list(reversed(scales))) == 6
    # 511 from below is taken before 513 from above
    assert model.choose_trim([513, 511] + [None] * 14) == 1
    assert model.choose_trim([511, 513] + [None] * 14) == 0
    scales[9] = None
    assert model.choose_trim(scales) == 10
    with pytest.raises(bench.BenchError):
        model.choose_trim(scales[:15])
    with pytest.raises(bench.BenchError):
        model.choose_trim([None] * 16)


def test_noise_budget_quantization_and_comparator():
    params = {"vref_v": 0.3, "pad_pf": 0.0, "sample_noise_fc2_per_pf": 0.0,
              "packet_noise_fc": 0.0, "comparator_noise_uv": 120.0, "cint_pf": 12.0,
              "cint_share": 1.0}
    budget = model.noise_budget(params, 27.0, 4.0 / 512, 528)
    assert budget["quantization"] == pytest.approx(7.8125 / math.sqrt(12))
    # 120 uV on NINT is 1.2 fF of sensor at 0.1 V/pF
    assert budget["comparator"] == pytest.approx(1.2)
    assert budget["total"] == pytest.approx(math.hypot(budget["quantization"], 1.2))


def test_write_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, {"vdd_v": 1.2, "corner": "tt"}, "a command")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/model.py (a command)")
    assert "vdd_v = 1.2" in lines


# the model itself in Icarus with the controller

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_sweep(tmp_path_factory.mktemp("model"))


def ideal_base(setting):
    units = [5.0, 2.75, 5.5, 11.0, 22.0]
    selected = [0] + [unit for unit in range(1, 5) if setting >> (unit - 1) & 1]
    return sum(units[unit] * (0.85 + 0.0047 * 32) for unit in selected)


def with_params(tmp_path, **changes):
    lines = []
    for line in (CASES / "model_params_ideal.txt").read_text().splitlines():
        name = line.split("=")[0].strip()
        lines.append(f"{name} = {changes[name]}" if name in changes else line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@needs_icarus
def test_ideal_model_counts_128_codes_a_pf(image, tmp_path):
    # 4 (Cs - Cb) / (k Cref) with k Cref = 31.25 fF, counted to the first packet at plate A
    jobs = [(0, 8, 32, ideal_base(0) + 0.9995), (8, 8, 32, ideal_base(8) + 0.9995),
            (8, 8, 32, ideal_base(8) + 2.0 - 0.0005)]
    codes = model.run_model(image, CASES / "model_params_ideal.txt", jobs, tmp_path, "ideal",
                            quiet=True)
    assert codes == [(128, False), (128, False), (256, False)]


@needs_icarus
def test_model_terms_move_the_code_their_way(image, tmp_path):
    base = ideal_base(0)
    job = [(0, 8, 32, base + 0.9995)]
    # Vb of 3 mV adds (Cs + Cb) Vb to every sample: 4 (11.0 pF)(3 mV) / 0.009375 pC = 14 codes
    path = with_params(tmp_path, vb_mv=3)
    code, _ = model.run_model(image, path, job, tmp_path, "vb", quiet=True)[0]
    expected = math.ceil(128 * 0.9995 + 4 * (2 * base + 0.9995) * 0.003 / (0.5 * 0.0625 * 0.3))
    assert code == expected
    # a larger packet counts fewer codes, and a first packet that delivers nothing one more
    path = with_params(tmp_path, packet_excess_pct=10)
    assert model.run_model(image, path, job, tmp_path, "excess", quiet=True)[0][0] == \
        math.ceil(128 * 0.9995 / 1.1)
    path = with_params(tmp_path, warmup1_pct=0)
    assert model.run_model(image, path, job, tmp_path, "warm", quiet=True)[0][0] == 129
    # NINT's leakage into NINT adds charge every cycle, so the count stops early
    path = with_params(tmp_path, nint_leak_pa=100)
    leak_code = model.run_model(image, path, job, tmp_path, "leak", quiet=True)[0][0]
    assert leak_code == math.ceil(128 * 0.9995 / (1 + 100e-12 * 8e-6 / 9.375e-15))


@needs_icarus
def test_model_refuses_bad_parameter_files(image, tmp_path):
    job = [(0, 8, 32, 6.0)]
    text = (CASES / "model_params_ideal.txt").read_text()
    for name, content in (("missing", text.replace("x_leak_pa = 0\n", "")),
                          ("garbled", text.replace("vb_mv = 0", "vb_mv = zero")),
                          ("junk", text.replace("vb_mv = 0", "vb_mv = 0 mV")),
                          ("unknown", text + "extra_pf = 1\n"),
                          ("twice", text + "vb_mv = 1\n")):
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        with pytest.raises(bench.BenchError):
            model.run_model(image, path, job, tmp_path, name, quiet=True)
    with pytest.raises(bench.BenchError):
        model.run_model(image, tmp_path / "absent.txt", job, tmp_path, "absent", quiet=True)


@needs_icarus
def test_committed_parameters_load(image, tmp_path):
    code, overflow = model.run_model(image, ROOT / "model" / "params_tt.txt",
                                     [(0, 8, 32, 6.0)], tmp_path, "tt", quiet=True)[0]
    assert 100 < code < 200 and not overflow


def test_sweep_bench_rejects_garbled_jobs(image, tmp_path):
    jobs = tmp_path / "bad.jobs"
    jobs.write_text("0 8 32 five\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+cdc_params={CASES / 'model_params_ideal.txt'}",
                             f"+jobs={jobs}", f"+results={tmp_path / 'bad.codes'}"],
                            capture_output=True, text=True)
    assert "unparsed" in result.stdout + result.stderr


def test_own_temperature_tells_the_at_run():
    assert model.own_temperature("tt") == 27
    assert model.own_temperature("slow") == 0
    assert model.own_temperature("fast") == 70
    with pytest.raises(bench.BenchError):
        model.own_temperature("nowhere")


def test_sequences_follow_the_controller():
    frame = model.frame_sequence()
    kinds = [cycle.kind for cycle in frame]
    assert kinds[:2] == ["reset", "reset_integ"] and kinds[-2:] == ["break", "lift"]
    assert sum(cycle.sample for cycle in frame) == 4
    assert all(cycle.integ for cycle in frame[1:6]) and not frame[6].integ
    assert frame[-1].hold and frame[-1].follow and not frame[-1].packet
    count = model.count_sequence()
    assert sum(cycle.packet for cycle in count) == model.PACKETS
    assert model.PACKETS == model.WARM_PACKETS + model.RUNNING_PACKETS
    parked = model.parked_sequence()
    assert not any(cycle.follow for cycle in parked[len(frame):])


def test_measures_at_the_phase_ends():
    cycles = model.count_sequence()
    points = {name: (node, time) for name, node, time in model.measures(cycles)}
    first = [cycle.kind for cycle in cycles].index("packet1")
    assert points["vn_p1"] == ("nint", pytest.approx(discharge.cycle_start_us(first) + 7.9))
    assert points["vn_end2_1"][1] == pytest.approx(discharge.cycle_start_us(2) + 3.95)
    last = first + model.PACKETS - 1
    assert points[f"vx_p{model.PACKETS}"] == ("x", pytest.approx(
        discharge.cycle_start_us(last) + 4.0))
    assert "vn_parked_start" not in points
    assert "vn_p1" not in {name for name, _, _ in model.measures(model.short_frame_sequence())}


def test_enables_change_after_each_cycle_start():
    cycles = model.frame_sequence()
    waves = model.enable_waves(cycles, 1.2)
    start = discharge.cycle_start_us
    rise = start(2) + model.ENABLE_DELAY_US
    fall = start(6) + model.ENABLE_DELAY_US
    assert waves["samp"] == (f"pwl(0 0 {rise:.4f}u 0 {rise + 0.01:.4f}u 1.2 "
                             f"{fall:.4f}u 1.2 {fall + 0.01:.4f}u 0)")
    assert waves["strobe"] == waves["check"] == "pwl(0 0)"
    lift = start(7) + model.ENABLE_DELAY_US
    assert waves["hold"] == f"pwl(0 0 {lift:.4f}u 0 {lift + 0.01:.4f}u 1.2)"
    assert model.enable_waves(model.count_sequence(), 1.2)["pkt"].startswith(
        f"pwl(0 0 {start(8) + model.ENABLE_DELAY_US:.4f}u 0")


def bank_params(units, trim_pf=0.01):
    params = {f"bank_unit{unit}_pf": value for unit, value in enumerate(units)}
    params.update({f"bank_unit{unit}_trim{bit}_pf": trim_pf * 2 ** bit
                   for unit in range(5) for bit in range(6)})
    return params


def test_setting_bases_follow_the_bank():
    bases = model.setting_bases(bank_params([5.0, 2.75, 5.5, 11.0, 22.0]), 0)
    assert bases[0] == pytest.approx(5.0)
    assert bases[1] == pytest.approx(7.75)
    assert bases[8] == pytest.approx(27.0)
    assert bases[6] == pytest.approx(5.0 + 5.5 + 11.0)
    # a trim bit adds its capacitor to every selected unit, unit 0 included
    trimmed = model.setting_bases(bank_params([5.0, 2.75, 5.5, 11.0, 22.0]), 1)
    assert trimmed[0] == pytest.approx(5.01)
    assert trimmed[8] == pytest.approx(27.02)


def test_setting_bases_see_a_doubled_unit():
    bases = model.setting_bases(bank_params([5.0, 5.5, 5.5, 11.0, 22.0]), 0)
    assert bases[1] == pytest.approx(10.5)
    assert bases[0] == pytest.approx(5.0)


def test_setting_bases_refuse_a_missing_unit():
    params = bank_params([5.0, 2.75, 5.5, 11.0, 22.0])
    del params["bank_unit3_pf"]
    with pytest.raises(model.bench.BenchError):
        model.setting_bases(params, 0)
