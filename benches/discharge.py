"""Full scale after the mirror trim alone, one mismatch sample a call.

The analog chain (bank, integrator, core, comparator, bias) runs from switch phases that the
bench drives. At settings 0 and 8, two frames with sensors 1 pF apart give the sampling step per
pF at plate A, and the hold step gives Cint's share of NINT's capacitance; 16 packets give the
packet step. Full scale is their ratio for 4 pF.

TRIM is picked as the production test picks it, on the corner's process and passives at 27 C,
1.2 V and 3.3 V: one code for both settings from the trim law, checked by running the packets
once more at that code. The code is then held, and the frames and packets are run at the corner.
The frames' lines and the held packet also place 5.0 pF at setting 0 and 31.0 pF at setting 8 in
the code range."""

import dataclasses
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdc_bench as bench  # noqa: E402
import code_range  # noqa: E402

SETTINGS = (0, 8)
PACKET_SETTING = 8
SENSOR_OFFSET_PF = 0.5
SENSOR_STEP_PF = 1.0
TARGET_CODES = 512
FULL_SCALE_PF = 4.0
# from power-up the first 8 to 12 packets bring MIN down from the supply ramp; with every output
# finger on the mirror's shared cascode node the step at TRIM 2, 5 and 7 (slow, tt, fast) was the
# same after 16 packets as after 32 (doc/notes/cdc_mirror-shared-cascode.rst), and 20 leave a margin
WARM_CYCLES = 20
MEASURED_PACKETS = 8
SKIPPED_PACKETS = 2
EDGE_NS = 10
START_US = 12.0
REST_CYCLES = 16
QUIET_CYCLES = 16
X_NODE = "x"
CREF_NAME = "xcref"
CINT_NAMES = ("xcint1", "xcint2", "xcint3", "xcint4")
TESTER_TEMP = 27.0
TESTER_VDD = 1.2
TESTER_VDDH = 3.3
# Sparse 1.3, not KLU: with the comparator unstrobed, KLU's solutions at the ff corners carried a
# few microvolts of step-to-step noise on NINT and plate A on the extraction of the present
# layout, which held the time step near 25 ns and made a packet run thirty times as long
# (doc/notes/bench-discharge-klu.rst)
DECK_OPTIONS = ".options method=gear reltol=1e-3"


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
    where every count ends, and the packets that are measured. The follower starts with the
    first cycle and FOLLOW_B never rises, so the mirror is never parked."""
    cycles = [Cycle("warm", nrst=1, arst=1, follow=1, packet=1) for _ in range(WARM_CYCLES)]
    cycles += [Cycle("lift", follow=1, hold_mid=1)]
    cycles += [Cycle(f"packet{index}", hold=1, follow=1, packet=1)
               for index in range(1, SKIPPED_PACKETS + MEASURED_PACKETS + 1)]
    return cycles


def idle_sequence():
    """NINT freed and lifted as in a count, then cycles whose PD2 never pulses: whatever NINT
    gains in the quiet cycles is leakage and the mirror's idle output."""
    cycles = [Cycle("idle", nrst=1, arst=1)]
    cycles += [Cycle("lift", follow=1, hold_mid=1)]
    cycles += [Cycle(f"rest{index}", hold=1, follow=1) for index in range(1, REST_CYCLES + 1)]
    cycles += [Cycle(f"quiet{index}", hold=1, follow=1) for index in range(1, QUIET_CYCLES + 1)]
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
    """ngspice measures at fixed times: plate A before and after the samples, the hold step, NINT
    after the packets with X at the end of each measured PD2, and NINT over the quiet cycles."""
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
        # PD2 starts to fall at 4.0 us into the cycle, a breakpoint of its source
        measures += [(f"vx{index}", X_NODE, cycle_start_us(low + index) + 4.0)
                     for index in range(1, MEASURED_PACKETS + 1)]
        measures += [("vref_end", "vref", cycle_start_us(high) + 4.0)]
    if "quiet1" in kinds:
        first = index_of(cycles, "quiet1")
        measures += [("vn_rest", "nint", cycle_start_us(first) - 0.1),
                     ("vn_quiet", "nint", cycle_start_us(first + QUIET_CYCLES) - 0.1)]
    lines = [f"meas tran {name} find v({node}) at={time:.4f}u" for name, node, time in measures]
    # print keeps the measure's seven digits, where echo rounds to six: 10 uV on NINT near 1.2 V,
    # which was 0.15% of a packet step over the eight measured packets
    lines += [f"print {name}" for name, _, _ in measures]
    return lines, [name for name, _, _ in measures], stop


def deck(corner, trim, cycles, offset_pf, setting):
    vdd = corner.vdd
    waves = waveforms(cycles, vdd)
    measures, _, stop_us = measure_lines(cycles)
    cs_pf = bench.cbase_pf(setting, corner.mim_factor) + offset_pf
    lines = [f"discharge chain setting {setting} trim {trim}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             DECK_OPTIONS,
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
    for prefix, value, width in (("sel", setting, 4), ("trim", trim, 4),
                                 ("cbtrim", bench.CBTRIM_NOMINAL, bench.CBTRIM_BITS)):
        for index, bit in zip(range(width - 1, -1, -1), bench.bits(value, width)):
            level = bench.ramp(vdd) if bit else "0"
            lines.append(f"v{prefix}{index} {prefix}{index}_source 0 {level}")
            lines.append(f"r{prefix}{index} {prefix}{index}_source {prefix}{index} 1k")
    lines += ["",
              "* sensor with its series resistance, and the kit pad's capacitance on CS as in the",
              "* whole-converter benches",
              f"csense sensor 0 {cs_pf:.6f}p",
              "rsense sensor cs 1k",
              f"cpad cs 0 {bench.PAD_PF}p",
              "",
              "xcbase vdd 0 vref cs nint ps1 ps2 sel0 sel1 sel2 sel3 cbtrim0 cbtrim1 cbtrim2 cbtrim3"
              " cbtrim4 cbtrim5 cdc_cbase",
              "xintegrator vdd 0 vref nint inm outa platea nrst arst integ integ_b hold_b"
              " cdc_integrator",
              "xlevels vdd vddh 0 follow follow_b trim0 trim1 trim2 trim3 follow_h trh0 trh1 trh2"
              " trh3 trl0 trl1 trl2 trl3 cdc_levels",
              "xcore vdd vddh 0 vref inm outa nint x fg follow follow_b follow_h follow pd1 pd2 ps2"
              " ibn_ota ibn_bst ibn_cas trh0 trh1 trh2 trh3 trl0 trl1 trl2 trl3 cdc_core",
              "* the comparator loads NINT but is not strobed: its decisions stopped ngspice at the slow",
              "* corner, and its net kickback is measured by the comparator bench",
              "xcomparator vdd 0 nint platea strobe comp cdc_comparator",
              "xbias vdd vddh 0 ps2 ps2_b ibn_ota ibn_bst ibn_cas cdc_bias",
              "* controller pin load",
              "xload comp_load comp vdd 0 sg13g2_inv_1",
              "",
              ".control",
              "set num_threads=1",
              f"save v(platea) v(nint) v(vref) v({X_NODE})",
              f"tran 1u {stop_us:.1f}u uic",
              *measures,
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def trim_factor(trim):
    return 0.75 + trim / 32.0


def worst_miss(full_scales):
    """The full scale farthest from 512."""
    return max(full_scales, key=lambda value: abs(value - TARGET_CODES))


def pick_trim(*full_scales_at_8):
    """The code whose ratio k(T) = 0.5 (0.75 + T/32) brings the worse of the full scales nearest
    512."""
    if not full_scales_at_8 or not all(value > 0 for value in full_scales_at_8):
        raise bench.BenchError(f"full scales {full_scales_at_8} are no positive numbers")
    return min(range(16), key=lambda trim: max(
        abs(value * trim_factor(8) / trim_factor(trim) - TARGET_CODES)
        for value in full_scales_at_8))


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


def sampling_error_pct(per_pf, vref, cint):
    """The frame's rise per pF against four samples of VREF on Cint."""
    if not (vref > 0 and cint > 0):
        raise bench.BenchError(f"no ideal frame step from VREF {vref} and Cint {cint}")
    return 100 * (per_pf / (4 * vref * 1e-12 / cint) - 1)


def frame_line(corner, setting, low, high):
    """The frame's rise against the sensor at a setting, as (V/pF, pF at zero rise)."""
    base = bench.cbase_pf(setting, corner.mim_factor)
    return code_range.frame_line((base + SENSOR_OFFSET_PF, low["va4"] - low["va0"]),
                                 (base + SENSOR_OFFSET_PF + SENSOR_STEP_PF,
                                  high["va4"] - high["va0"]))


def packet_step(figures):
    return (figures["vn_high"] - figures["vn_low"]) / MEASURED_PACKETS


def mirror_ratio(trim):
    if not 0 <= trim <= 15:
        raise bench.BenchError(f"TRIM code {trim} out of range")
    return (24 + trim) / 64


def x_end_volts(figures):
    """X at the end of each measured PD2, averaged over the packets of the step."""
    values = [figures[f"vx{index}"] for index in range(1, MEASURED_PACKETS + 1)]
    return sum(values) / len(values)


def idle_drift_pct(figures, packet):
    """NINT's drift a quiet cycle, as a share of the packet step."""
    if not packet > 0:
        raise bench.BenchError(f"packet step {packet} V is not positive")
    drift = (figures["vn_quiet"] - figures["vn_rest"]) / QUIET_CYCLES
    return 100 * abs(drift) / packet


def packet_error_pct(packet, trim, cref, cint, share, vx):
    """The packet step against k Cref V_X on NINT's capacitance, Cint / share."""
    if not (cref > 0 and cint > 0 and share > 0 and vx > 0):
        raise bench.BenchError(f"no ideal packet from Cref {cref}, Cint {cint}, share {share}, "
                               f"V_X {vx}")
    ideal = mirror_ratio(trim) * cref * vx * share / cint
    return 100 * (packet / ideal - 1)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip(), re.I)
    if not match:
        raise bench.BenchError(f"unparsed number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def product(text):
    """A parameter written as a product of numbers, as the kit's corner sections are."""
    try:
        value = 1.0
        for factor in text.strip().strip("'{}").split("*"):
            value *= spice_number(factor)
        return value
    except bench.BenchError:
        raise bench.BenchError(f"parameter {text!r} is no product of numbers") from None


def mim_model(header_text):
    """Capacitance per area at the corner's cap section, and the kit's perimeter term and
    temperature coefficients of cmim_core."""
    match = re.search(r"^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text, re.I | re.M)
    if not match:
        raise bench.BenchError("the header names no cornerCAP.lib section")
    corner_lib = Path(match.group(1))
    section = match.group(2)
    try:
        text = corner_lib.read_text()
        model = (corner_lib.parent / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise bench.BenchError(f"MIM model files unreadable: {error}") from None
    body = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.I | re.M | re.S)
    if not body:
        raise bench.BenchError(f"section {section} not found in {corner_lib}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", body.group(1), re.I | re.M)
    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model, re.I | re.M)
    if not area or not card:
        raise bench.BenchError("cap_carea or the cmim_core model card not found")
    values = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)",
                                                                   card.group(1)))
    try:
        return {"area": product(area.group(1)), "perimeter": spice_number(values["cjsw"]),
                "tc1": spice_number(values["tc1"]), "tc2": spice_number(values["tc2"]),
                "tnom": spice_number(values["tnom"])}
    except KeyError as missing:
        raise bench.BenchError(f"cmim_core has no {missing}") from None


def mim_farads(width_um, length_um, model, temp):
    """cap_cmim as the kit evaluates it: area and perimeter terms in um, then the temperature
    coefficients."""
    delta = temp - model["tnom"]
    base = model["area"] * width_um * length_um + model["perimeter"] * 2 * (width_um + length_um)
    return base * (1 + model["tc1"] * delta + model["tc2"] * delta ** 2)


def mim_sizes(netlist_text, names):
    """The w and l in um of each named cap_cmim instance; every name must be there once."""
    sizes = {}
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0].lower() not in names:
            continue
        if "cap_cmim" not in [field.lower() for field in fields]:
            raise bench.BenchError(f"{fields[0]} is no cap_cmim")
        params = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)",
                                                                       line))
        if fields[0].lower() in sizes:
            raise bench.BenchError(f"{fields[0]} appears twice in the netlist")
        try:
            sizes[fields[0].lower()] = (spice_number(params["w"]) * 1e6,
                                        spice_number(params["l"]) * 1e6)
        except KeyError:
            raise bench.BenchError(f"{fields[0]} has no w or l") from None
    missing = [name for name in names if name not in sizes]
    if missing:
        raise bench.BenchError(f"not in the netlist: {', '.join(missing)}")
    return sizes


def cref_instance(netlist_text):
    """Cref's instance: xcref in the schematic, or in an extracted cdc_core, where the devices
    are numbered, the one cap_cmim with a plate on VSS (the others sit between FG, X and the
    follower's gate resistor)."""
    lines = [line.split() for line in netlist_text.splitlines()]
    if any(fields and fields[0].lower() == CREF_NAME for fields in lines):
        return CREF_NAME
    inside = False
    found = []
    for fields in lines:
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            inside = fields[1].lower() == "cdc_core"
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif (inside and len(fields) > 3 and "cap_cmim" in [field.lower() for field in fields]
              and "vss" in (fields[1].lower(), fields[2].lower())):
            found.append(fields[0].lower())
    if len(found) != 1:
        raise bench.BenchError(f"{len(found)} cap_cmim of cdc_core with a plate on VSS, not one")
    return found[0]


def reference_caps(corner):
    """Cref and Cint from the netlist under test at the corner's MIM model."""
    try:
        netlist = Path(corner.netlist).read_text()
        header = Path(corner.header).read_text()
    except OSError as error:
        raise bench.BenchError(f"netlist or header unreadable: {error}") from None
    model = mim_model(header)
    cref_name = cref_instance(netlist)
    sizes = mim_sizes(netlist, (cref_name,) + CINT_NAMES)
    cref = mim_farads(*sizes[cref_name], model, corner.temp)
    cint = sum(mim_farads(*sizes[name], model, corner.temp) for name in CINT_NAMES)
    return cref, cint


def full_scale(per_pf, share, packet):
    """Codes for 4 pF: the frame's rise per pF, carried onto NINT, over the packet step."""
    if not packet > 0:
        raise bench.BenchError(f"packet step {packet} V is not positive")
    return FULL_SCALE_PF * per_pf * share / packet


def header_at(text, temp, vdd, vddh):
    """A corner's header with its temperature and both supplies replaced; each must stand in it
    exactly once."""
    for pattern, value in ((r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}"),
                           (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}"),
                           (r"^\.param[ \t]+vddh[ \t]*=[ \t]*\S+[ \t]*$", f".param vddh={vddh:g}")):
        text, count = re.subn(pattern, value, text, flags=re.I | re.M)
        if count != 1:
            raise bench.BenchError(f"the header has {count} lines for {value.split('=')[0]}, "
                                   "not one")
    return text


def tester_corner(corner):
    """The corner's process and passives at the production test's temperature and supplies,
    with a header and a folder of its own."""
    folder = Path(corner.folder) / "tester"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(corner.header).read_text()
    except OSError as error:
        raise bench.BenchError(f"header unreadable: {error}") from None
    header = folder / "header.spice"
    header.write_text(header_at(text, TESTER_TEMP, TESTER_VDD, TESTER_VDDH))
    return dataclasses.replace(corner, name=f"{corner.name}_tester", vdd=TESTER_VDD,
                               vddh=TESTER_VDDH, temp=TESTER_TEMP, header=header, folder=folder)


def at_tester_conditions(corner):
    return (abs(corner.temp - TESTER_TEMP) < 1e-9 and abs(corner.vdd - TESTER_VDD) < 1e-9
            and abs(corner.vddh - TESTER_VDDH) < 1e-9)


def run(corner, name, trim, cycles, offset_pf, setting=PACKET_SETTING):
    _, names, _ = measure_lines(cycles)
    figures = bench.run_deck(deck(corner, trim, cycles, offset_pf, setting), corner.folder, name,
                             bench.DISCHARGE_RETRIES)
    missing = [name for name in names if name not in figures]
    if missing:
        raise bench.BenchError(f"measures found no value: {', '.join(missing)}")
    return figures


def frame_jobs():
    return [(f"s{setting}_{side}", 8, frame_sequence(), offset, setting)
            for setting in SETTINGS
            for side, offset in (("low", SENSOR_OFFSET_PF),
                                 ("high", SENSOR_OFFSET_PF + SENSOR_STEP_PF))]


def frame_pairs(frames):
    return {setting: (frames[2 * index], frames[2 * index + 1])
            for index, setting in enumerate(SETTINGS)}


def main():
    corner = bench.corner_from_env()
    tester = tester_corner(corner)
    nominal = not corner.seed
    apart = not at_tester_conditions(corner)

    def on(where):
        return lambda job: run(where, *job)

    # two workers: the packet run takes about as long as the four frames together. The corner's
    # frames do not depend on TRIM, so they run beside the first runs at the tester.
    with bench.Pool(max_workers=2) as pool:
        first_runs = pool.map(on(tester), [("packets", 8, packet_sequence(), SENSOR_OFFSET_PF)]
                              + frame_jobs())
        corner_runs = pool.map(on(corner), frame_jobs()) if apart else None
        tester_first, *tester_frames = first_runs
        tester_frames = frame_pairs(tester_frames)
        tester_terms = {setting: sampling_terms(*tester_frames[setting]) for setting in SETTINGS}
        tester_share = tester_terms[PACKET_SETTING][1]

        def tester_scales(packets):
            return {setting: full_scale(tester_terms[setting][0], tester_share,
                                        packet_step(packets))
                    for setting in SETTINGS}

        untrimmed = tester_scales(tester_first)
        trim = pick_trim(*untrimmed.values())

        # the idle run and the corner's TRIM 8 packets are left out of mismatch samples to keep
        # their cost down
        later = []
        if nominal:
            later.append((corner, ("idle", 8, idle_sequence(), SENSOR_OFFSET_PF)))
            if apart:
                later.append((corner, ("packets", 8, packet_sequence(), SENSOR_OFFSET_PF)))
        tester_second, *later_runs = pool.map(
            lambda item: run(item[0], *item[1]),
            [(tester, ("check", trim, packet_sequence(), SENSOR_OFFSET_PF))] + later)
        idle = later_runs[:1] if nominal else []
        first = later_runs[1] if nominal and apart else tester_first
        frames = frame_pairs(list(corner_runs)) if apart else tester_frames

        tested = tester_scales(tester_second)
        checks = 2
        neighbour = next_trim(trim, worst_miss(tested.values()))
        if neighbour is not None:
            third = run(tester, "check_neighbour", neighbour, packet_sequence(), SENSOR_OFFSET_PF)
            other = tester_scales(third)
            checks = 3
            if abs(worst_miss(other.values()) - TARGET_CODES) < abs(worst_miss(tested.values())
                                                                    - TARGET_CODES):
                trim, tester_second, tested = neighbour, third, other

        # TRIM held at the corner
        second = (run(corner, "held", trim, packet_sequence(), SENSOR_OFFSET_PF) if apart
                  else tester_second)

    terms = {setting: sampling_terms(*frames[setting]) for setting in SETTINGS}
    share = terms[PACKET_SETTING][1]
    held = {setting: full_scale(terms[setting][0], share, packet_step(second))
            for setting in SETTINGS}

    cref, cint = reference_caps(corner)
    vref = second["vref_end"]
    lines = {setting: frame_line(corner, setting, *frames[setting]) for setting in SETTINGS}
    cbtrim, low_margin, high_margin = code_range.range_margin(
        lines[code_range.LOW_SETTING], bench.cbase_pf(code_range.LOW_SETTING, corner.mim_factor),
        lines[code_range.HIGH_SETTING],
        bench.cbase_pf(code_range.HIGH_SETTING, corner.mim_factor),
        share, packet_step(second), corner.vdd, vref)

    for setting in SETTINGS:
        print(f"tester_s{setting}_full_scale_trim8 = {untrimmed[setting]:.2f}")
    print(f"trim_code = {trim}")
    print(f"trim_checks = {checks}")
    for setting in SETTINGS:
        print(f"tester_s{setting}_full_scale = {tested[setting]:.2f}")
    print(f"tester_packet_step_mv = {packet_step(tester_second) * 1e3:.5f}")
    tester_x_end = x_end_volts(tester_second) - tester_second["vref_end"]
    print(f"tester_x_end_mv = {tester_x_end * 1e3:.3f}")
    print(f"cint_share = {share:.5f}")
    for setting in SETTINGS:
        print(f"s{setting}_frame_rise_mv_per_pf = {terms[setting][0] * 1e3:.5f}")
        print(f"sampling_error_pct = {sampling_error_pct(terms[setting][0], vref, cint):.3f}")
    print(f"packet_step_mv = {packet_step(second) * 1e3:.5f}")
    print(f"held_x_end_mv = {(x_end_volts(second) - vref) * 1e3:.3f}")
    for setting in SETTINGS:
        print(f"s{setting}_full_scale = {held[setting]:.2f}")
        print(f"full_scale = {held[setting]:.2f}")
    print(f"cbtrim_code = {cbtrim}")
    print(f"low_end_code = {low_margin:.1f}")
    print(f"high_end_margin_codes = {high_margin:.1f}")
    print(f"range_margin_codes = {min(low_margin, high_margin):.1f}")
    if nominal:
        vx = x_end_volts(first)
        print(f"packet_step_mv_trim8 = {packet_step(first) * 1e3:.5f}")
        print(f"x_end_mv = {(vx - first['vref_end']) * 1e3:.3f}")
        error = packet_error_pct(packet_step(first), 8, cref, cint, share, vx)
        print(f"packet_error_pct = {error:.3f}")
        drift = (idle[0]["vn_quiet"] - idle[0]["vn_rest"]) / QUIET_CYCLES
        print(f"idle_drift_uv = {drift * 1e6:.3f}")
        print(f"idle_drift_pct = {idle_drift_pct(idle[0], packet_step(first)):.3f}")
    runs = ([tester_first, tester_second, second, first, *idle]
            + [figures for pair in [*tester_frames.values(), *frames.values()] for figures in pair])
    print(f"most_attempts = {max(figures['attempts'] for figures in runs):.0f}")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        bench.fail(str(error))
