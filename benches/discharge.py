"""Full scale after the mirror trim alone, one mismatch sample a call.

The analog chain (bank, integrator, core, comparator, bias) runs from switch phases that the
bench drives. Two frames with sensors 1 pF apart give the sampling step per pF at plate A and
the hold step gives Cint's share of NINT's capacitance; 16 packets give the packet step. Full
scale is their ratio for 4 pF. TRIM is then taken from the trim law and the packets are run once
more at that code."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdc_bench as bench  # noqa: E402

SETTING = 8
SENSOR_OFFSET_PF = 0.5
SENSOR_STEP_PF = 1.0
TARGET_CODES = 512
FULL_SCALE_PF = 4.0
WARM_CYCLES = 8
MEASURED_PACKETS = 16
SKIPPED_PACKETS = 2
EDGE_NS = 10
START_US = 12.0

STATIC = ("nrst", "arst", "integ", "hold", "follow")


@dataclass
class Cycle:
    kind: str
    nrst: int = 0
    arst: int = 0
    integ: int = 0
    hold: int = 0
    follow: int = 0
    sample: int = 0
    packet: int = 0
    strobe: int = 0
    hold_mid: int = 0


def frame_sequence():
    """A frame's reset, samples and break, with plate A tied to VDD halfway through the break.
    The mirror stays idle: its leftover current would be the same in both frames and cancel."""
    cycles = [Cycle("idle", nrst=1, arst=1)]
    cycles += [Cycle("reset_break", nrst=1, arst=1), Cycle("reset", nrst=1, arst=1, integ=1)]
    cycles += [Cycle(f"sample{index}", integ=1, sample=1) for index in range(1, 5)]
    cycles += [Cycle("settle_break", hold_mid=1)]
    return cycles


def packet_sequence():
    """Warm-up packets with both plates at VREF, then NINT freed and lifted near VDD by plate A,
    where every count ends, and the packets that are measured."""
    cycles = [Cycle("idle", nrst=1, arst=1)]
    cycles += [Cycle("warm", nrst=1, arst=1, follow=1, packet=1) for _ in range(WARM_CYCLES)]
    cycles += [Cycle("lift", follow=1, hold_mid=1)]
    cycles += [Cycle(f"packet{index}", hold=1, follow=1, packet=1)
               for index in range(1, SKIPPED_PACKETS + MEASURED_PACKETS + 1)]
    return cycles


def cycle_start_us(index):
    return START_US + bench.CYCLE_US * index


def index_of(cycles, kind):
    return [cycle.kind for cycle in cycles].index(kind)


def pwl(points, vdd):
    """Levels at times (us) to a PWL source with EDGE_NS edges."""
    text = ["0 0"]
    level = 0
    collapsed = {}
    for time_us, value in points:
        collapsed[round(time_us, 6)] = value
    for time_us, value in sorted(collapsed.items()):
        if value == level:
            continue
        text.append(f"{time_us:.4f}u {level * vdd:g}")
        text.append(f"{time_us + EDGE_NS / 1000:.4f}u {value * vdd:g}")
        level = value
    return "pwl(" + " ".join(text) + ")"


def waveforms(cycles, vdd):
    """Every switch phase as the driver block would make it from the controller's enables."""
    points = {name: [] for name in ("nrst", "arst", "integ", "integ_b", "hold_b", "follow",
                                    "follow_b", "ps1", "ps2", "ps2_b", "pd1", "pd2", "strobe")}
    for index, cycle in enumerate(cycles):
        start = cycle_start_us(index)
        phi2 = (start + 0.2, start + 4.0)
        phi1 = (start + 4.2, start + 8.0)
        for name in ("nrst", "arst", "integ", "follow"):
            points[name].append((start, getattr(cycle, name)))
        points["integ_b"].append((start, 1 - cycle.integ))
        points["follow_b"].append((start, 1 - cycle.follow))
        points["hold_b"].append((start, 1 - cycle.hold))
        if cycle.hold_mid:
            points["hold_b"].append((phi2[0], 0))
        if cycle.sample:
            points["ps1"] += [(start, 0), (phi1[0], 1), (phi1[1], 0)]
            points["ps2"] += [(phi2[0], 1), (phi2[1], 0)]
            points["ps2_b"] += [(start, 1), (phi2[0], 0), (phi2[1], 1)]
        else:
            points["ps1"].append((start, 1))
            points["ps2_b"].append((start, 1))
        points["pd1"] += [(phi1[0], 1), (phi1[1], 0)]
        if cycle.packet:
            points["pd2"] += [(phi2[0], 1), (phi2[1], 0)]
        if cycle.strobe:
            points["strobe"] += [(phi1[0], 1), (phi1[1], 0)]
    return {name: pwl(sorted(values, key=lambda item: item[0]), vdd)
            for name, values in points.items()}


def measure_lines(cycles):
    """ngspice measures at fixed times: plate A before and after the samples, the hold step, and
    NINT after the packets."""
    measures = []
    kinds = [cycle.kind for cycle in cycles]
    stop = cycle_start_us(len(cycles)) + 0.5
    if "sample1" in kinds:
        first = index_of(cycles, "sample1")
        hold = index_of(cycles, "settle_break")
        measures += [("va0", "platea", cycle_start_us(first) + 0.1),
                     ("va4", "platea", cycle_start_us(first + 3) + 3.9),
                     ("va_before", "platea", cycle_start_us(hold) + 0.15),
                     ("vn_before", "nint", cycle_start_us(hold) + 0.15),
                     ("va_after", "platea", cycle_start_us(hold) + 3.9),
                     ("vn_after", "nint", cycle_start_us(hold) + 3.9)]
    if "packet1" in kinds:
        low = index_of(cycles, "packet1") + SKIPPED_PACKETS - 1
        high = low + MEASURED_PACKETS
        measures += [("vn_low", "nint", cycle_start_us(low) + 7.9),
                     ("vn_high", "nint", cycle_start_us(high) + 7.9)]
    lines = [f"meas tran {name} find v({node}) at={time:.4f}u" for name, node, time in measures]
    lines += [f"echo \"{name} = $&{name}\"" for name, _, _ in measures]
    return lines, [name for name, _, _ in measures], stop


def deck(corner, trim, cycles, offset_pf):
    vdd = corner.vdd
    waves = waveforms(cycles, vdd)
    measures, _, stop_us = measure_lines(cycles)
    cs_pf = bench.cbase_pf(SETTING, corner.mim_factor) + offset_pf
    lines = [f"discharge chain trim {trim}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             ".options method=gear reltol=1e-3",
             "",
             "* supplies ramped from zero, with the board and package decoupling",
             f"vvdd vdd_source 0 {bench.ramp(vdd)}",
             "rvdd vdd_source vdd 0.5",
             "cvdd vdd 0 100p",
             f"vvddh vddh_source 0 {bench.ramp(corner.vddh)}",
             "rvddh vddh_source vddh 2",
             "cvddh vddh 0 100p",
             "vref vref_source 0 0.3",
             "rref vref_source vref 1k",
             "",
             "* switch phases, as the drivers make them, through 1 kOhm"]
    for name, wave in waves.items():
        lines.append(f"v{name} {name}_source 0 {wave}")
        lines.append(f"r{name} {name}_source {name} 1k")
    lines += ["", "* static pins"]
    for prefix, value in (("sel", SETTING), ("trim", trim), ("cbtrim", bench.CBTRIM_NOMINAL)):
        for index, bit in zip(range(3, -1, -1), bench.bits(value, 4)):
            level = bench.ramp(vdd) if bit else "0"
            lines.append(f"v{prefix}{index} {prefix}{index}_source 0 {level}")
            lines.append(f"r{prefix}{index} {prefix}{index}_source {prefix}{index} 1k")
    lines += ["",
              "* sensor with its series resistance",
              f"csense sensor 0 {cs_pf:.6f}p",
              "rsense sensor cs 1k",
              "",
              "xcbase vdd 0 vref cs nint ps1 ps2 sel0 sel1 sel2 sel3 cbtrim0 cbtrim1 cbtrim2 cbtrim3"
              " cdc_cbase",
              "xintegrator vdd 0 vref nint inm outa platea nrst arst integ integ_b hold_b"
              " cdc_integrator",
              "xcore vdd vddh 0 vref inm outa nint follow follow_b pd1 pd2 ps2 ps2_b ibn_ota ibn_bst"
              " ibn_cas trim0 trim1 trim2 trim3 cdc_core",
              "* the comparator loads NINT but is not strobed: its decisions stopped ngspice at the slow",
              "* corner, and its net kickback is measured by the comparator bench",
              "xcomparator vdd 0 nint platea strobe comp cdc_comparator",
              "xbias vdd vddh 0 ps2 ps2_b ibn_ota ibn_bst ibn_cas cdc_bias",
              "* controller pin load",
              "xload comp_load comp vdd 0 sg13g2_inv_1",
              "",
              ".control",
              "set num_threads=1",
              "save v(platea) v(nint)",
              f"tran 1u {stop_us:.1f}u uic",
              *measures,
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def trim_factor(trim):
    return 0.75 + trim / 32.0


def pick_trim(full_scale_at_8):
    """The code whose ratio k(T) = 0.5 (0.75 + T/32) brings full scale nearest 512."""
    if not full_scale_at_8 > 0:
        raise bench.BenchError(f"full scale {full_scale_at_8} is no positive number")
    return min(range(16), key=lambda trim: abs(full_scale_at_8 * trim_factor(8) / trim_factor(trim)
                                               - TARGET_CODES))


def next_trim(trim, checked):
    """The neighbouring code worth one more check: the one that moves full scale toward 512,
    when the checked code misses by more than half a step, since the trim units' own mismatch
    bends the law."""
    half_step = checked * (1 / 32) / trim_factor(trim) / 2
    if abs(checked - TARGET_CODES) <= half_step:
        return None
    neighbour = trim + 1 if checked > TARGET_CODES else trim - 1
    return neighbour if 0 <= neighbour <= 15 else None


def sampling_terms(low, high):
    """Rise of plate A over a frame's four samples per pF of sensor, from the frames at the low
    and the high sensor, and Cint's share of NINT's capacitance from the high frame's hold."""
    per_pf = ((high["va4"] - high["va0"]) - (low["va4"] - low["va0"])) / SENSOR_STEP_PF
    share = (high["vn_after"] - high["vn_before"]) / (high["va_after"] - high["va_before"])
    return per_pf, share


def packet_step(figures):
    return (figures["vn_high"] - figures["vn_low"]) / MEASURED_PACKETS


def full_scale(per_pf, share, packet):
    """Codes for 4 pF: the frame's rise per pF, carried onto NINT, over the packet step."""
    if not packet > 0:
        raise bench.BenchError(f"packet step {packet} V is not positive")
    return FULL_SCALE_PF * per_pf * share / packet


def run(corner, name, trim, cycles, offset_pf):
    _, names, _ = measure_lines(cycles)
    figures = bench.run_deck(deck(corner, trim, cycles, offset_pf), corner.folder, name)
    missing = [name for name in names if name not in figures]
    if missing:
        raise bench.BenchError(f"measures found no value: {', '.join(missing)}")
    return figures


def main():
    corner = bench.corner_from_env()
    jobs = [("low", 8, frame_sequence(), SENSOR_OFFSET_PF),
            ("high", 8, frame_sequence(), SENSOR_OFFSET_PF + SENSOR_STEP_PF),
            ("packets", 8, packet_sequence(), SENSOR_OFFSET_PF)]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        low, high, first = pool.map(lambda job: run(corner, *job), jobs)
    per_pf, share = sampling_terms(low, high)
    untrimmed = full_scale(per_pf, share, packet_step(first))
    trim = pick_trim(untrimmed)
    second = run(corner, "check", trim, packet_sequence(), SENSOR_OFFSET_PF)
    trimmed = full_scale(per_pf, share, packet_step(second))
    checks = 2
    neighbour = next_trim(trim, trimmed)
    if neighbour is not None:
        third = run(corner, "check_neighbour", neighbour, packet_sequence(), SENSOR_OFFSET_PF)
        other = full_scale(per_pf, share, packet_step(third))
        checks = 3
        if abs(other - TARGET_CODES) < abs(trimmed - TARGET_CODES):
            trim, second, trimmed = neighbour, third, other
    print(f"frame_rise_mv_per_pf = {per_pf * 1e3:.5f}")
    print(f"cint_share = {share:.5f}")
    print(f"packet_step_mv_trim8 = {packet_step(first) * 1e3:.5f}")
    print(f"full_scale_trim8 = {untrimmed:.2f}")
    print(f"trim_code = {trim}")
    print(f"trim_checks = {checks}")
    print(f"packet_step_mv = {packet_step(second) * 1e3:.5f}")
    print(f"full_scale = {trimmed:.2f}")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        bench.fail(str(error))
