"""Parameters of the real-number model from short block benches at the corner, the model in
Icarus with the controller, and one transistor conversion to compare it with."""

import fcntl
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdc_bench as bench  # noqa: E402
import discharge  # noqa: E402

Cycle = discharge.Cycle

SETTINGS = (0, 4, 8)
SENSOR_LOW_PF = 0.5
SENSOR_HIGH_PF = 3.5
PACKET_SETTING = 8
PACKETS = 28
RUNNING_PACKETS = 8
WARM_PACKETS = 20
QUIET_CYCLES = 4
PARK_CYCLES = 1
TRIM = 8
THREADS = 2
BOLTZMANN = 1.380649e-23

FULL_SCALE_PF = 4.0
SWEEP_STEP_PF = 0.01
TRIM_POINTS_PF = (0.5, 3.5)
TRIM_REPEATS = 16
RESOLUTION_PF = 31.0
RESOLUTION_REPEATS = 200
AGREEMENT_PF = 1.0
AGREEMENT_SETTING = 0
LOW_END_PF = 5.0
HIGH_END_PF = 31.0
HIGH_TARGET_CODE = 520
LAST_CODE = 543


class Slot:
    """One of THREADS ngspice slots, held through a run. A corner's run and a row's `at` run of
    the same corner start together and share the slots through lock files beside their
    folders."""

    def __init__(self, corner):
        self.folder = Path(corner.folder).parent
        self.handle = None

    def __enter__(self):
        while True:
            for index in range(THREADS):
                handle = open(self.folder / f".ngspice_slot{index}", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return self
            time.sleep(1)

    def __exit__(self, *_):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()


def in_slot(corner, function, *args):
    with Slot(corner):
        return function(corner, *args)


# block bench sequences, cycle by cycle as the controller runs a frame

def frame_sequence():
    cycles = [Cycle("reset", nrst=1, arst=1), Cycle("reset_integ", nrst=1, arst=1, integ=1)]
    cycles += [Cycle(f"sample{index}", integ=1, sample=1) for index in range(1, 5)]
    cycles += [Cycle("break"), Cycle("lift", hold=1, follow=1)]
    return cycles


def count_sequence():
    """A frame and the packets of a count from the mirror's park."""
    return frame_sequence() + [Cycle(f"packet{index}", hold=1, follow=1, packet=1)
                               for index in range(1, PACKETS + 1)]


def parked_sequence():
    """A frame, its lift, then cycles with the follower and the mirror off, whose drift is
    NINT's own leakage."""
    cycles = frame_sequence()
    cycles += [Cycle(f"park{index}", hold=1) for index in range(1, PARK_CYCLES + 1)]
    cycles += [Cycle(f"parked{index}", hold=1) for index in range(1, QUIET_CYCLES + 1)]
    return cycles


def short_frame_sequence():
    """A frame up to the break, where the OTA has let go of NINT."""
    return frame_sequence()[:-1]


def measures(cycles):
    """(name, node, time in us) of every voltage the parameters need; cycle offsets 3.95 us
    (end of PHI2), 4.0 us (PD2 starts to fall) and 7.9 us (end of PHI1)."""
    kinds = [cycle.kind for cycle in cycles]

    def at(kind, offset):
        return discharge.cycle_start_us(kinds.index(kind)) + offset

    points = [("vn_reset", "nint", at("reset_integ", 7.9)),
              ("va_reset", "platea", at("reset_integ", 7.9))]
    for index in range(1, 5):
        points += [(f"vn_end2_{index}", "nint", at(f"sample{index}", 3.95)),
                   (f"vn_{index}", "nint", at(f"sample{index}", 7.9)),
                   (f"va_{index}", "platea", at(f"sample{index}", 7.9))]
    points += [("vref_frame", "vref", at("sample4", 3.95)),
               ("vn_break", "nint", at("break", 7.9)), ("va_break", "platea", at("break", 7.9))]
    if "lift" in kinds:
        points += [("vn_lift", "nint", at("lift", 7.9)), ("va_lift", "platea", at("lift", 7.9))]
    if "packet1" in kinds:
        points.append(("vx_idle", "x", at("lift", 3.9)))
        points += [(f"vn_p{index}", "nint", at(f"packet{index}", 7.9))
                   for index in range(1, PACKETS + 1)]
        points += [(f"vx_p{index}", "x", at(f"packet{index}", 4.0))
                   for index in range(PACKETS - RUNNING_PACKETS + 1, PACKETS + 1)]
    if "parked1" in kinds:
        points += [("vn_parked_start", "nint", at("parked1", 0.0)),
                   ("vn_parked_end", "nint", at(f"parked{QUIET_CYCLES}", 8.0))]
    return points


ENABLES = ("nrst", "arst", "integ", "samp", "hold", "follow", "pkt", "strobe", "check")
# the controller changes its enables just after PHI1 falls at the start of a cycle
ENABLE_DELAY_US = 0.02


def enable_waves(cycles, vdd):
    """The controller's enables of each cycle as PWL levels with 10 ns edges."""
    fields = {"nrst": "nrst", "arst": "arst", "integ": "integ", "samp": "sample", "hold": "hold",
              "follow": "follow", "pkt": "packet", "strobe": None, "check": None}
    waves = {}
    for enable, field in fields.items():
        points = [(discharge.cycle_start_us(index) + ENABLE_DELAY_US,
                   getattr(cycle, field) if field else 0) for index, cycle in enumerate(cycles)]
        waves[enable] = discharge.pwl(points, vdd)
    return waves


def clock_lines(vdd):
    """PHI2 high 0.2 to 4.0 us and PHI1 4.2 to 8.0 us of each cycle, from the first cycle on,
    5 ns edges through 500 Ohm as in the whole-converter decks."""
    start = discharge.cycle_start_us(0)
    return [f"vphi2 phi2_source 0 pulse(0 {vdd:g} {start + 0.2:g}u 5n 5n 3.795u 8u)",
            "rphi2 phi2_source phi2 500",
            f"vphi1 phi1_source 0 pulse(0 {vdd:g} {start + 4.2:g}u 5n 5n 3.795u 8u)",
            "rphi1 phi1_source phi1 500"]


def chain_deck(corner, cycles, setting, cs_pf, title):
    """The analog chain (drivers, bank, integrator, core, comparator, check, bias) run by the
    controller's enables of the given cycles, with the bench clocks, and the sensor through
    1 kOhm and the pad's capacitance."""
    vdd = corner.vdd
    points = measures(cycles)
    stop_us = discharge.cycle_start_us(len(cycles)) + 0.5
    lines = [title, f".include {corner.header}", f".include {corner.netlist}",
             bench.DECK_OPTIONS, "",
             "* supplies ramped from zero, with the board and package decoupling",
             f"vvdd vdd_source 0 {bench.ramp(vdd)}", "rvdd vdd_source vdd 0.5", "cvdd vdd 0 100p",
             f"vvddh vddh_source 0 {bench.ramp(corner.vddh)}", "rvddh vddh_source vddh 2",
             "cvddh vddh 0 100p", "vref vref_source 0 0.3", "rref vref_source vref 1k", ""]
    lines += clock_lines(vdd)
    lines += ["", "* the controller's enables through 1 kOhm"]
    for name, wave in enable_waves(cycles, vdd).items():
        lines += [f"ven_{name} en_{name}_source 0 {wave}", f"ren_{name} en_{name}_source en_{name} 1k"]
    lines += ["", "* static pins"]
    for prefix, value, width in (("sel", setting, 4), ("trim", TRIM, 4),
                                 ("cbtrim", bench.CBTRIM_NOMINAL, bench.CBTRIM_BITS)):
        for index, bit in zip(range(width - 1, -1, -1), bench.bits(value, width)):
            level = bench.ramp(vdd) if bit else "0"
            lines += [f"v{prefix}{index} {prefix}{index}_source 0 {level}",
                      f"r{prefix}{index} {prefix}{index}_source {prefix}{index} 1k"]
    lines += ["", "* sensor with its series resistance and the kit pad's capacitance",
              f"csense sensor 0 {cs_pf:.6f}p", "rsense sensor cs 1k", f"cpad cs 0 {bench.PAD_PF}p",
              "",
              "xdrivers vdd 0 phi1 phi2 en_nrst en_arst en_integ en_samp en_hold en_follow en_pkt"
              " en_strobe en_check nrst arst integ integ_b hold_b follow follow_b ps1 ps2 ps2_b pd1"
              " pd2 strobe check cdc_drivers",
              "xcbase vdd 0 vref cs nint ps1 ps2 sel0 sel1 sel2 sel3 cbtrim0 cbtrim1 cbtrim2"
              " cbtrim3 cbtrim4 cbtrim5 cdc_cbase",
              "xintegrator vdd 0 vref nint inm outa platea nrst arst integ integ_b hold_b"
              " cdc_integrator",
              "xlevels vdd vddh 0 follow follow_b trim0 trim1 trim2 trim3 follow_h trh0 trh1 trh2"
              " trh3 trl0 trl1 trl2 trl3 cdc_levels",
              "xcore vdd vddh 0 vref inm outa nint x fg follow follow_b follow_h follow pd1 pd2 ps2"
              " ibn_ota ibn_bst ibn_cas trh0 trh1 trh2 trh3 trl0 trl1 trl2 trl3 cdc_core",
              "* both comparators load NINT and plate A, unstrobed as between decisions",
              "xcomparator vdd 0 nint platea strobe comp cdc_comparator",
              "xcheck vdd 0 platea nint check below cdc_check",
              "xbias vdd vddh 0 ps2 ps2_b ibn_ota ibn_bst ibn_cas cdc_bias",
              "xload_comp comp_load comp vdd 0 sg13g2_inv_1",
              "xload_below below_load below vdd 0 sg13g2_inv_1",
              "", ".control", "set num_threads=1",
              "save " + " ".join(sorted({f"v({node})" for _, node, _ in points})),
              f"tran 1u {stop_us:.1f}u uic"]
    lines += [f"meas tran {name} find v({node}) at={time:.4f}u" for name, node, time in points]
    # print keeps numdgt's ten digits, where echo would round NINT to 10 uV
    lines += [f"print {name}" for name, _, _ in points]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [name for name, _, _ in points]


# a chain run that stops on a time step is run again with the sensor moved by 0.1 fF, with
# clock edges a picosecond longer, then at a tenth of the tolerance: at fast, sample 2 at
# setting 4 stopped at the PHI1 edge for every sensor move and step, and ran at reltol 1e-4
CHAIN_RETRIES = (bench.Attempt("1u"), bench.Attempt("1u", 0.1), bench.Attempt("1u", edge_ns=5.001),
                 bench.Attempt("1u", 0.0, "1e-4"), bench.Attempt("0.7u", -0.1, "1e-4"))


def run_chain(corner, name, cycles, setting, cs_pf):
    text, names = chain_deck(corner, cycles, setting, cs_pf, f"model block bench {name}")
    figures = bench.run_deck(text, corner.folder, name, CHAIN_RETRIES)
    missing = [item for item in names if item not in figures]
    if missing:
        raise bench.BenchError(f"{name}: measures found no value: {', '.join(missing)}")
    return figures


X_LOAD_PF = 1.0
X_RELEASE_US = 12.0
X_FROM_US = 20.0
X_TO_US = 60.0


def x_leak_deck(corner):
    """The core in its discharge configuration with the follower's gate held low from the bench,
    so that X floats on a bench capacitor with INM, the Cref switch and the preset switch on it
    as in a count, and NINT held near VDD through 1 kOhm."""
    vdd = corner.vdd
    release = f"pwl(0 0 {X_RELEASE_US}u 0 {X_RELEASE_US + 0.01:.2f}u {vdd:g})"
    release_b = f"pwl(0 0 1u 0 6u {vdd:g} {X_RELEASE_US}u {vdd:g} {X_RELEASE_US + 0.01:.2f}u 0)"
    lines = ["model block bench x leakage", f".include {corner.header}",
             f".include {corner.netlist}", bench.DECK_OPTIONS, "",
             f"vvdd vdd_source 0 {bench.ramp(vdd)}", "rvdd vdd_source vdd 0.5", "cvdd vdd 0 100p",
             f"vvddh vddh_source 0 {bench.ramp(corner.vddh)}", "rvddh vddh_source vddh 2",
             "cvddh vddh 0 100p", "vref vref_source 0 0.3", "rref vref_source vref 1k", "",
             "* static phases through 1 kOhm: follower configuration, Cref grounded, no boost"]
    statics = {"follow": release, "follow_b": release_b, "pd1": bench.ramp(vdd), "pd2": "0",
               "ps2": "0", "ps2_b": bench.ramp(vdd), "nrst": "0", "arst": "0", "integ": "0",
               "integ_b": bench.ramp(vdd), "hold_b": "0", "fg": "0",
               "nint": bench.ramp(vdd - 0.05)}
    statics.update({f"trim{bit}": bench.ramp(vdd) if TRIM >> bit & 1 else "0" for bit in range(4)})
    for name, wave in statics.items():
        lines += [f"v{name} {name}_source 0 {wave}", f"r{name} {name}_source {name} 1k"]
    lines += ["", f"cxload x 0 {X_LOAD_PF}p",
              "xintegrator vdd 0 vref nint inm outa platea nrst arst integ integ_b hold_b"
              " cdc_integrator",
              "xlevels vdd vddh 0 follow follow_b trim0 trim1 trim2 trim3 follow_h trh0 trh1 trh2"
              " trh3 trl0 trl1 trl2 trl3 cdc_levels",
              "xcore vdd vddh 0 vref inm outa nint x fg follow follow_b follow_h follow pd1 pd2 ps2"
              " ibn_ota ibn_bst ibn_cas trh0 trh1 trh2 trh3 trl0 trl1 trl2 trl3 cdc_core",
              "xbias vdd vddh 0 ps2 ps2_b ibn_ota ibn_bst ibn_cas cdc_bias", "",
              ".control", "set num_threads=1", "save v(x)",
              "* from the operating point with every source at zero: with uic the fast corner",
              "* stopped on a time step in the supply ramp",
              f"tran 1u {X_TO_US + 1:g}u",
              f"meas tran vx_from find v(x) at={X_FROM_US:g}u",
              f"meas tran vx_to find v(x) at={X_TO_US:g}u",
              "print vx_from", "print vx_to", ".endc", ".end", ""]
    return "\n".join(lines)


def x_leak(figures):
    """Current (A) leaving X, from its drift on the bench capacitor; X's own capacitance of some
    0.2 pF is left out, so the figure reads low by about that share."""
    slope = (figures["vx_to"] - figures["vx_from"]) / ((X_TO_US - X_FROM_US) * 1e-6)
    return -slope * X_LOAD_PF * 1e-12


def run_x_leak(corner):
    figures = bench.run_deck(x_leak_deck(corner), corner.folder, "x_leak", bench.STEP_RETRIES)
    for name in ("vx_from", "vx_to"):
        if name not in figures:
            raise bench.BenchError(f"x leakage: {name} was not measured")
    return figures


# measurement math

def frame_charge(figures, cint):
    """Charge (C) moved onto Cint (F) by the four samples, from the voltage across it."""
    before = figures["va_reset"] - figures["vn_reset"]
    after = figures["va_4"] - figures["vn_4"]
    return cint * (after - before)


def sample_charges(low, high, cint):
    return frame_charge(low, cint) / 4, frame_charge(high, cint) / 4


def boosted_offset(low, high, cs_low, cs_high, cint, vref):
    """Vb: NINT at the end of PHI2 less VREF, taken between the two frames where the sample
    charge is zero, because the unsettled part of NINT grows with the charge."""
    if not cs_high > cs_low:
        raise bench.BenchError(f"sensors {cs_low} and {cs_high} pF give no slope")
    charge_low, charge_high = sample_charges(low, high, cint)
    if not charge_high > charge_low:
        raise bench.BenchError("the sample charge falls with the sensor")
    share = -charge_low / (charge_high - charge_low)

    def end_of_phi2(figures):
        return sum(figures[f"vn_end2_{index}"] for index in range(1, 5)) / 4

    return end_of_phi2(low) + share * (end_of_phi2(high) - end_of_phi2(low)) - vref


def sampling_terms(low, high, cs_low, cs_high, pad, bank, vref, vb, cint):
    """(settling residual, fixed charge a sample in C, load Cs + Cb in pF) of a setting from
    frames at two sensors, where a sample moves (1 - residual) ((Cs - Cb) VREF + (Cs + Cb) Vb)
    + fixed; capacitances in pF, charges in C."""
    if not cs_high > cs_low:
        raise bench.BenchError(f"sensors {cs_low} and {cs_high} pF give no slope")
    charge_low, charge_high = sample_charges(low, high, cint)
    slope = (charge_high - charge_low) / ((cs_high - cs_low) * 1e-12)
    if not slope > 0:
        raise bench.BenchError(f"the sample charge falls with the sensor ({slope} C/F)")
    residual = 1 - slope / (vref + vb)
    mid = (cs_low + cs_high) / 2
    ideal = ((mid + pad - bank) * vref + (mid + pad + bank) * vb) * 1e-12
    fixed = (charge_low + charge_high) / 2 - (1 - residual) * ideal
    return residual, fixed, mid + pad + bank


def cint_share(figures):
    """Cint's share of NINT's capacitance, from the lift of plate A to VDD."""
    lift = figures["va_lift"] - figures["va_break"]
    if not lift > 0.1:
        raise bench.BenchError(f"plate A rose by {lift} V at the lift")
    share = (figures["vn_lift"] - figures["vn_break"]) / lift
    if not 0.5 < share <= 1.0:
        raise bench.BenchError(f"Cint's share {share} of NINT is no plausible fraction")
    return share


def packet_steps(figures):
    previous = figures["vn_lift"]
    steps = []
    for index in range(1, PACKETS + 1):
        steps.append(figures[f"vn_p{index}"] - previous)
        previous = figures[f"vn_p{index}"]
    return steps


def warmup(steps, running, leak=0.0):
    """Share of the running packet that each packet before the running ones delivers, with the
    leakage of a cycle (V) taken out of every step."""
    if not running - leak > 0:
        raise bench.BenchError(f"running packet step {running} V is not positive")
    return [(step - leak) / (running - leak) for step in steps[:WARM_PACKETS]]


def drift(figures, start, end, cycles):
    return (figures[end] - figures[start]) / cycles


# the bank and the reference capacitors from the netlist at the corner's MIM model

BANK_TOP = re.compile(r"^top([0-4])$", re.I)
BANK_TRIM = re.compile(r"^trim([0-5])$", re.I)


def subckt_lines(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise bench.BenchError(f"subcircuit {name} not found in the netlist")
    return match.group(0).splitlines()


def bank_units(netlist_text, model, temp):
    """Each unit's capacitance (top to the shared bottom) and its six trim capacitors, in pF."""
    units = [0.0] * 5
    trims = [[0.0] * 6 for _ in range(5)]
    found = 0
    for line in subckt_lines(netlist_text, "cdc_cbase"):
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim":
            continue
        top = BANK_TOP.match(fields[1])
        if not top:
            continue
        params = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)",
                                                                       line))
        value = discharge.mim_farads(discharge.spice_number(params["w"]) * 1e6,
                                     discharge.spice_number(params["l"]) * 1e6, model,
                                     temp) * 1e12
        unit = int(top.group(1))
        trim = BANK_TRIM.match(fields[2])
        if trim:
            trims[unit][int(trim.group(1))] += value
        elif fields[2].lower() == "bot":
            units[unit] += value
        else:
            raise bench.BenchError(f"bank capacitor {fields[0]} ends on {fields[2]}")
        found += 1
    if not all(units) or not all(all(row) for row in trims):
        raise bench.BenchError("the bank lacks a unit or a trim capacitor")
    return units, trims, found


def bank_pf(units, trims, setting, cbtrim):
    selected = [0] + [unit for unit in range(1, 5) if setting >> (unit - 1) & 1]
    return sum(units[unit] + sum(trims[unit][bit] for bit in range(6) if cbtrim >> bit & 1)
               for unit in selected)


# noise estimates from .noise

# kit devices of the noisy parts, each as a diode fed by a bench current: (name, device line,
# kind, drain current in A); the currents are design values of the blocks' comments
OTA_PAIR_A = 8e-6
OTA_SINK_A = 1.4 * OTA_PAIR_A
MIRROR_IN_A = 20e-9
COMPARATOR_PAIR_A = 0.5e-6
# the comparator's preamp integrates until its drains fall by about half the supply
COMPARATOR_SWING = 0.5
PACKET_WINDOW_S = 1e-6
FRAME_S = 552 * bench.CYCLE_US * 1e-6


def noise_devices():
    mirror_out = MIRROR_IN_A * discharge.mirror_ratio(TRIM)
    return [("ota_pair", "sg13_lv_pmos w=40u l=0.35u ng=8", "p", OTA_PAIR_A),
            ("ota_sink", "sg13_lv_nmos w=32u l=2u ng=16", "n", OTA_SINK_A),
            ("mirror_in", "sg13_hv_pmos w=25.6u l=3.6u ng=64", "p", MIRROR_IN_A),
            ("mirror_out", "sg13_hv_pmos w=12.8u l=3.6u ng=32", "p", mirror_out),
            ("comparator_pair", "sg13_hv_nmos w=6u l=1u", "n", COMPARATOR_PAIR_A)]


def noise_deck(corner):
    """Each noisy device as a diode on its bench current: its drain current noise is the noise
    referred to that current source. An RC of the kit's rhigh and one of a thick-oxide switch
    check that both make kT/C noise."""
    lines = ["model noise estimates", f".include {corner.header}", "",
             "vsupply supply 0 {vddh}"]
    for name, device, kind, current in noise_devices():
        if kind == "n":
            lines += [f"i_{name} supply d_{name} dc {current:.4g} ac 1",
                      f"x_{name} d_{name} d_{name} 0 0 {device}"]
        else:
            lines += [f"i_{name} d_{name} 0 dc {current:.4g} ac 1",
                      f"x_{name} d_{name} d_{name} supply supply {device}"]
    lines += ["vktc_r ktc_r_in 0 dc 0.3 ac 1", "xktc_r ktc_r_in ktc_r 0 rhigh w=0.5u l=100u b=7",
              "cktc_r ktc_r 0 1p", "vktc_g ktc_gate 0 {vdd}",
              "vktc_s ktc_s_in 0 dc 0.3 ac 1",
              "xktc_s ktc_s_in ktc_gate ktc_s 0 sg13_hv_nmos w=24u l=0.45u ng=4",
              "cktc_s ktc_s 0 10p", "", ".control", "set num_threads=1", "op"]
    for name, device, kind, _ in noise_devices():
        model = device.split()[0]
        lines.append(f"let gm_{name} = @n.x_{name}.n{model}[gm]")
        lines.append(f"echo \"gm_{name} = $&gm_{name}\"")
    for name, _, _, _ in noise_devices():
        lines += [f"noise v(d_{name}) i_{name} dec 10 10 10g", "setplot noise1",
                  f"wrdata {name}.noise inoise_spectrum", "destroy all"]
    for name, capacitor in (("ktc_r", 1e-12), ("ktc_s", 10e-12)):
        lines += [f"noise v({name}) v{name} dec 20 1 100g", "setplot noise2",
                  f"let {name}_ratio = onoise_total * onoise_total * {capacitor:g} / "
                  f"({BOLTZMANN} * ({corner.temp} + 273.15))",
                  f"echo \"{name}_ratio = $&{name}_ratio\"", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(text):
    """(frequency, A^2/Hz) pairs from wrdata's columns of amplitude densities."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            frequency, density = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise bench.BenchError(f"unparsed noise spectrum line {line!r}") from None
        points.append((frequency, density ** 2))
    if len(points) < 10 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise bench.BenchError("noise spectrum too short or not ascending")
    return points


def integrate(spectrum, weight, low=0.0):
    """Trapezoid sum of density times weight(f) over the spectrum above low."""
    total = 0.0
    for (f1, s1), (f2, s2) in zip(spectrum, spectrum[1:]):
        if f2 <= low:
            continue
        f1 = max(f1, low)
        total += 0.5 * (s1 * weight(f1) + s2 * weight(f2)) * (f2 - f1)
    return total


def window(duration):
    """|H|^2 of a charge counted over duration: (sin(pi f T) / (pi f))^2."""
    def weight(frequency):
        x = math.pi * frequency * duration
        return duration ** 2 if x < 1e-9 else (math.sin(x) / (math.pi * frequency)) ** 2
    return weight


def single_pole(corner_hz):
    return lambda frequency: 1.0 / (1.0 + (frequency / corner_hz) ** 2)


def sample_noise_per_pf(pair, sink, gm_pair, kt):
    """Charge variance a sample per pF of Cs + Cb (C^2/pF): kT C from the switches at the end of
    each phase, and the boosted OTA's input noise (pair and sink referred to the pair's gm)
    through the loop, whose bandwidth gm / (2 pi C) makes the charge variance grow with C."""
    reference_pf = 30.0
    load = reference_pf * 1e-12
    referred = [(frequency, 2 * (density + sink_density) / gm_pair ** 2)
                for (frequency, density), (_, sink_density) in zip(pair, sink)]
    ota = load ** 2 * integrate(referred, single_pole(gm_pair / (2 * math.pi * load)),
                                1 / FRAME_S)
    return (2 * kt * load + ota) / reference_pf


def packet_noise(mirror_in, mirror_out, ratio, packet_in):
    """Charge noise (C rms) a packet: the input diode's noise copied by the ratio and the output
    devices' own, each over the packet's current pulse and scaled to its charge."""
    weight = window(PACKET_WINDOW_S)
    charge_in = MIRROR_IN_A * PACKET_WINDOW_S
    charge_out = charge_in * ratio
    variance = ratio ** 2 * integrate(mirror_in, weight, 1 / FRAME_S) * packet_in / charge_in
    variance += integrate(mirror_out, weight, 1 / FRAME_S) * ratio * packet_in / charge_out
    return math.sqrt(variance)


def comparator_noise(pair, gm_pair, drain_pf, vdd, kt):
    """Input noise (V rms) of the integrating preamp: the pair's noise over its integration time
    and the reset noise of both drains divided by the preamp's gain."""
    drain = drain_pf * 1e-12
    duration = drain * COMPARATOR_SWING * vdd / COMPARATOR_PAIR_A
    weight = window(duration)
    thermal = 2 * integrate(pair, weight, 1 / FRAME_S) / (gm_pair * duration) ** 2
    gain = gm_pair * duration / drain
    return math.sqrt(thermal + 2 * kt / drain / gain ** 2)


def comparator_drain_pf(netlist_text, model, temp):
    """The preamp's integration capacitor on one drain, with its wire estimate."""
    total = 0.0
    for line in subckt_lines(netlist_text, "cdc_comparator"):
        fields = line.split()
        if len(fields) > 3 and fields[1].lower() == "dp":
            params = dict((key.lower(), value)
                          for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
            if fields[3].lower() == "cap_cmim":
                total += discharge.mim_farads(discharge.spice_number(params["w"]) * 1e6,
                                              discharge.spice_number(params["l"]) * 1e6, model,
                                              temp) * 1e12
            elif fields[0].lower().startswith("c"):
                total += discharge.spice_number(fields[3]) * 1e12
    if not total > 0:
        raise bench.BenchError("the comparator's drain capacitor was not found")
    return total


def run_noise(corner):
    folder = corner.folder / "noise"
    figures = bench.run_deck(noise_deck(corner), corner.folder, "noise")
    spectra = {}
    for name, _, _, _ in noise_devices():
        path = folder / f"{name}.noise"
        if not path.exists():
            raise bench.BenchError(f"noise spectrum {name} was not written")
        spectra[name] = read_spectrum(path.read_text())
    for name in [f"gm_{name}" for name, _, _, _ in noise_devices()] + ["ktc_r_ratio",
                                                                      "ktc_s_ratio"]:
        if name not in figures or not figures[name] > 0:
            raise bench.BenchError(f"noise deck: {name} missing or not positive")
    return figures, spectra


# model runs in Icarus

def write_params(path, params, command):
    lines = [f"# generated by benches/model.py ({command}):",
             "# block bench figures, capacitors read from the netlist, the pad capacitance of the",
             "# benches and, for check_threshold_mv, the check's design value"]
    lines += [f"{name} = {value:.6g}" for name, value in params.items() if name != "corner"]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_sweep(folder):
    image = Path(folder) / "model_sweep.vvp"
    root = bench.ROOT
    sources = [root / "rtl" / "cdc_clock_gate.sv", root / "rtl" / "cdc_ctrl.sv",
               root / "model" / "cdc_model.sv", root / "benches" / "model_sweep.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + list(map(str, sources)),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise bench.BenchError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_model(image, params_path, jobs, folder, name, seed=1, quiet=False):
    """Converts (setting, trim, cbtrim, sensor pF) in turn; returns (code, overflow) a job."""
    folder = Path(folder)
    jobs_path = folder / f"{name}.jobs"
    results_path = folder / f"{name}.codes"
    jobs_path.write_text("".join(f"{setting} {trim} {cbtrim} {sensor:.6f}\n"
                                 for setting, trim, cbtrim, sensor in jobs))
    command = ["vvp", "-n", str(image), f"+cdc_params={params_path}", f"+cdc_seed={seed}",
               f"+jobs={jobs_path}", f"+results={results_path}"]
    if quiet:
        command.append("+cdc_quiet")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise bench.BenchError(f"model run {name} failed; see {folder / name}.log")
    return read_codes(results_path.read_text(), jobs)


def read_codes(text, jobs):
    codes = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 7:
            raise bench.BenchError(f"unparsed model result: {line!r}")
        try:
            frame, setting, trim, cbtrim = (int(field) for field in fields[:4])
            sensor = float(fields[4])
            code, overflow = int(fields[5]), int(fields[6])
        except ValueError:
            raise bench.BenchError(f"unparsed model result: {line!r}") from None
        if frame != len(codes) or (setting, trim, cbtrim) != tuple(jobs[frame][:3]) or \
                abs(sensor - jobs[frame][3]) > 1e-5:
            raise bench.BenchError(f"model result {line!r} does not answer job {len(codes)}")
        codes.append((code, bool(overflow)))
    if len(codes) != len(jobs):
        raise bench.BenchError(f"{len(codes)} model results for {len(jobs)} jobs")
    return codes


# two-point trim and the figures of the sweep

def two_point(low, high):
    """(pF a code, pF at code 0) from (sensor pF, mean code) at two known capacitances."""
    (cs_low, code_low), (cs_high, code_high) = low, high
    if not code_high > code_low:
        raise bench.BenchError(f"codes {code_low} and {code_high} give no trim line")
    gain = (cs_high - cs_low) / (code_high - code_low)
    return gain, cs_low - gain * code_low


def worst_inl(sweeps, lines):
    """Largest distance (pF) of the trimmed sweep from the sensor over every setting, with the
    setting where it falls; sweeps[setting] holds (sensor pF, code) pairs."""
    worst = None
    for setting, points in sweeps.items():
        gain, offset = lines[setting]
        for sensor, code in points:
            error = abs(gain * code + offset - sensor)
            if worst is None or error > worst[0]:
                worst = (error, setting)
    if worst is None:
        raise bench.BenchError("no sweep to judge")
    return worst


def span(gain, offset, first_code=1, last_code=LAST_CODE):
    """Sensor range (pF) that a setting reads inside its code range after trim."""
    return gain * first_code + offset, gain * last_code + offset


def least_overlap(lines):
    """Smallest overlap (pF) of neighbouring settings' trimmed ranges, with the lower setting."""
    settings = sorted(lines)
    if len(settings) < 2:
        raise bench.BenchError("overlap needs two settings")
    overlaps = [(span(*lines[low])[1] - span(*lines[high])[0], low)
                for low, high in zip(settings, settings[1:])]
    return min(overlaps)


def rms(values):
    if len(values) < 2:
        raise bench.BenchError("an rms needs two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# production-like trim with the model

def pick_cbtrim(image, params_path, folder, trim):
    """The base trim code that places 31.0 pF at setting 8 nearest its target code while 5.0 pF
    at setting 0 reads above code 0 and setting 8 reads its whole 4 pF (without noise)."""
    jobs = []
    for cbtrim in range(2 ** bench.CBTRIM_BITS):
        jobs += [(0, trim, cbtrim, LOW_END_PF), (8, trim, cbtrim, bench.CBASE_PF[8]),
                 (8, trim, cbtrim, HIGH_END_PF)]
    codes = run_model(image, params_path, jobs, folder, f"cbtrim_at_trim{trim}", quiet=True)
    return choose_cbtrim([codes[3 * index:3 * index + 3]
                          for index in range(2 ** bench.CBTRIM_BITS)])


def choose_cbtrim(ends):
    """ends[code] = ((code, overflow) of 5.0 pF at setting 0, of setting 8's base, of 31.0 pF);
    of the codes that keep both ends in range, those that also keep setting 8's base above
    code 0 come first, since the mirror's first packets leave no codes just above 0."""
    usable = [(base == 0 or base_over, abs(high - HIGH_TARGET_CODE), code)
              for code, ((low, low_over), (base, base_over), (high, high_over)) in enumerate(ends)
              if low > 0 and not low_over and not high_over]
    if not usable:
        raise bench.BenchError("no base trim code keeps 5.0 and 31.0 pF inside the code range")
    return min(usable)[2]


def pick_trim(image, params_path, folder, cbtrim):
    """The mirror trim code whose code step over 3 pF at setting 8 scales nearest 512 codes for
    4 pF (without noise)."""
    low_pf, high_pf = (bench.CBASE_PF[8] + offset for offset in TRIM_POINTS_PF)
    jobs = []
    for trim in range(16):
        jobs += [(8, trim, cbtrim, low_pf), (8, trim, cbtrim, high_pf)]
    codes = run_model(image, params_path, jobs, folder, "trim", quiet=True)
    scales = []
    for trim in range(16):
        (low, low_over), (high, high_over) = codes[2 * trim], codes[2 * trim + 1]
        usable = low > 0 and not (low_over or high_over)
        scales.append((high - low) * FULL_SCALE_PF / (high_pf - low_pf) if usable else None)
    return choose_trim(scales)


def choose_trim(full_scales):
    """The code whose full scale lies nearest 512 from below, else nearest 512; None marks a
    code whose points left the code range. The mirror's first packets after its park deliver
    almost nothing, which spends the bottom guard band, so a full scale above 512 leaves no
    room for both ends of setting 8."""
    if len(full_scales) != 16:
        raise bench.BenchError(f"{len(full_scales)} full scales for 16 trim codes")
    usable = [trim for trim in range(16) if full_scales[trim] is not None]
    if not usable:
        raise bench.BenchError("no mirror trim code keeps both points inside the code range")
    return min(usable, key=lambda trim: (full_scales[trim] > 512,
                                         abs(full_scales[trim] - 512)))


def setting_bases(params, cbtrim):
    """Each setting's base capacitance (pF) as the bank in the netlist gives it at a base trim
    code: where the model's range of that setting lies."""
    try:
        units = [params[f"bank_unit{unit}_pf"] for unit in range(5)]
        trims = [[params[f"bank_unit{unit}_trim{bit}_pf"] for bit in range(6)]
                 for unit in range(5)]
    except KeyError as missing:
        raise bench.BenchError(f"no bank parameter {missing}") from None
    return {setting: bank_pf(units, trims, setting, cbtrim) for setting in range(9)}


def trim_lines(image, params_path, folder, trim, cbtrim, seed, bases, settings=range(9)):
    """Gain and offset per setting from the mean code of repeated conversions at two known
    capacitances, as the production trim takes them; the two points lie above each setting's
    base as the netlist's bank places it (bases), so that a bank unit of the wrong size moves
    its setting's line and not the trim points out of its range."""
    jobs = []
    for setting in settings:
        for offset in TRIM_POINTS_PF:
            jobs += [(setting, trim, cbtrim, bases[setting] + offset)] * TRIM_REPEATS
    codes = run_model(image, params_path, jobs, folder, "two_point", seed=seed)
    lines = {}
    for position, setting in enumerate(settings):
        points = []
        for index, offset in enumerate(TRIM_POINTS_PF):
            first = (2 * position + index) * TRIM_REPEATS
            chunk = codes[first:first + TRIM_REPEATS]
            if any(code == 0 or overflow for code, overflow in chunk):
                raise bench.BenchError(f"setting {setting}: a trim point reads 0 or OVR")
            points.append((bases[setting] + offset,
                           sum(code for code, _ in chunk) / TRIM_REPEATS))
        lines[setting] = two_point(*points)
    return lines


def sweep(image, params_path, folder, trim, cbtrim):
    """Every setting over its nominal 4 pF in SWEEP_STEP_PF steps, without noise, in two Icarus
    runs."""
    steps = round(FULL_SCALE_PF / SWEEP_STEP_PF)
    halves = [[], []]
    for setting in range(9):
        half = halves[setting % 2]
        half += [(setting, trim, cbtrim, bench.CBASE_PF[setting] + index * SWEEP_STEP_PF)
                 for index in range(steps + 1)]
    with bench.Pool(max_workers=THREADS) as pool:
        results = list(pool.map(lambda item: run_model(image, params_path, item[1], folder,
                                                       f"sweep{item[0]}", quiet=True),
                                enumerate(halves)))
    sweeps = {}
    for jobs, codes in zip(halves, results):
        for (setting, _, _, sensor), (code, overflow) in zip(jobs, codes):
            sweeps.setdefault(setting, []).append((sensor, code + 544 * int(overflow)))
    return sweeps


# the bench

def own_temperature(name):
    """The corner's own temperature; a run at another one is a row's `at` run."""
    for path in ("signoff/cdc.toml", "signoff/cdc.limits.toml"):
        config = tomllib.loads((bench.ROOT / path).read_text())
        for entry in config.get("corner", []):
            if entry.get("name") == name:
                return float(entry["temp"])
    raise bench.BenchError(f"corner {name} is not in the configuration")


def block_jobs(corner, settings):
    """(name, cycles, setting, sensor pF) of every chain run."""
    jobs = []
    for setting in settings:
        base = bench.cbase_pf(setting, corner.mim_factor)
        low = (f"s{setting}_low", short_frame_sequence(), setting, base + SENSOR_LOW_PF)
        high = (f"s{setting}_high", short_frame_sequence(), setting, base + SENSOR_HIGH_PF)
        if setting == PACKET_SETTING:
            low = (f"s{setting}_count", count_sequence(), setting, base + SENSOR_LOW_PF)
            high = (f"s{setting}_parked", parked_sequence(), setting, base + SENSOR_HIGH_PF)
        jobs += [low, high]
    return jobs


def derive(corner, runs, noise, x_figures, settings):
    """Model parameters (the file's units) from the chain runs, the noise deck and the netlist."""
    netlist = Path(corner.netlist).read_text()
    mim = discharge.mim_model(Path(corner.header).read_text())
    cref, cint = discharge.reference_caps(corner)
    units, trims, _ = bank_units(netlist, mim, corner.temp)
    runs = dict(runs)
    sensors = runs.pop("sensors")
    vref = sum(figures["vref_frame"] for figures in runs.values()) / len(runs)
    ratio = discharge.mirror_ratio(TRIM)

    def pair(setting):
        names = [name for name in runs if name.startswith(f"s{setting}_")]
        low, high = sorted(names, key=lambda name: sensors[name])
        return runs[low], runs[high], sensors[low], sensors[high]

    offsets = [boosted_offset(low, high, cs_low, cs_high, cint, vref)
               for low, high, cs_low, cs_high in map(pair, settings)]
    vb = sum(offsets) / len(offsets)
    terms = []
    for setting in settings:
        low, high, cs_low, cs_high = pair(setting)
        bank = bank_pf(units, trims, setting, bench.CBTRIM_NOMINAL)
        residual, fixed, load = sampling_terms(low, high, cs_low, cs_high, bench.PAD_PF, bank,
                                               vref, vb, cint)
        broken = (low["vn_break"] + high["vn_break"]) / 2 - vref
        terms.append((load, residual, fixed, broken))
    while len(terms) < 3:
        terms.append(terms[-1])

    count = runs[f"s{PACKET_SETTING}_count"]
    parked = runs[f"s{PACKET_SETTING}_parked"]
    share = cint_share(count)
    cnint = cint / share
    period = bench.CYCLE_US * 1e-6
    nint_leak = drift(parked, "vn_parked_start", "vn_parked_end", QUIET_CYCLES) * cnint / period
    x_leakage = x_leak(x_figures)
    steps = packet_steps(count)
    running = sum(steps[-RUNNING_PACKETS:]) / RUNNING_PACKETS
    vx_end = sum(count[f"vx_p{index}"] for index in range(PACKETS - RUNNING_PACKETS + 1,
                                                            PACKETS + 1)) / RUNNING_PACKETS
    vn = count["vx_idle"] - vref
    dx = vx_end - count["vx_idle"]
    packet = running * cnint - (nint_leak + ratio * x_leakage) * period
    delivered = warmup(steps, running, (nint_leak + ratio * x_leakage) * period / cnint)
    excess = packet / (ratio * cref * vx_end) - 1

    kt = BOLTZMANN * (corner.temp + 273.15)
    figures, spectra = noise
    sample_var = sample_noise_per_pf(spectra["ota_pair"], spectra["ota_sink"],
                                     figures["gm_ota_pair"], kt)
    packet_sigma = packet_noise(spectra["mirror_in"], spectra["mirror_out"], ratio, cref * vx_end)
    comparator_sigma = comparator_noise(spectra["comparator_pair"], figures["gm_comparator_pair"],
                                        comparator_drain_pf(netlist, mim, corner.temp),
                                        corner.vdd, kt)

    params = {"vdd_v": corner.vdd, "vref_v": vref, "cint_pf": cint * 1e12, "cint_share": share,
              "cref_pf": cref * 1e12, "pad_pf": bench.PAD_PF}
    for unit in range(5):
        params[f"bank_unit{unit}_pf"] = units[unit]
        for bit in range(6):
            params[f"bank_unit{unit}_trim{bit}_pf"] = trims[unit][bit]
    params.update({"vb_mv": vb * 1e3, "vn_mv": vn * 1e3, "dx_mv": dx * 1e3})
    for point, (load, residual, fixed, broken) in enumerate(terms):
        params[f"sampling_load{point}_pf"] = load
        params[f"sampling_residual{point}_pct"] = residual * 100
        params[f"sampling_fixed{point}_fc"] = fixed * 1e15
        params[f"break_offset{point}_mv"] = broken * 1e3
    params["packet_excess_pct"] = excess * 100
    for index, share_delivered in enumerate(delivered, start=1):
        params[f"warmup{index}_pct"] = share_delivered * 100
    params.update({"nint_leak_pa": nint_leak * 1e12,
                   "x_leak_pa": x_leakage * 1e12, "sample_noise_fc2_per_pf": sample_var * 1e30,
                   "packet_noise_fc": packet_sigma * 1e15,
                   "comparator_noise_uv": comparator_sigma * 1e6,
                   "check_threshold_mv": CHECK_THRESHOLD_MV})
    extra = {"boosted_offset_mv": [value * 1e3 for value in offsets],
             "ktc_rhigh_ratio": figures["ktc_r_ratio"], "ktc_switch_ratio": figures["ktc_s_ratio"],
             "packet_step_mv": running * 1e3, "x_end_v": vx_end}
    return params, extra


# the check's threshold is n kT/q ln 4 by design (analog/cdc_check.spice); it only decides frames
# far below a range, which no row of the model reads, so it is not simulated here
CHECK_THRESHOLD_MV = 55.0


def noise_budget(params, bank, gain_pf, packets):
    """rms of the sensor (fF) at one conversion from each noise source, at 31 pF on setting 8
    with the bank's bank pF; the .noise figures are estimates for a clocked circuit."""
    vref = params["vref_v"]
    load = RESOLUTION_PF + params["pad_pf"] + bank
    per_pf = 4 * vref
    sampling = math.sqrt(4 * params["sample_noise_fc2_per_pf"] * load) * 1e-3 / per_pf
    packet = math.sqrt(packets) * params["packet_noise_fc"] * 1e-3 / per_pf
    comparator = (params["comparator_noise_uv"] * 1e-6 * params["cint_pf"]
                  / (params["cint_share"] * per_pf))
    quantization = gain_pf / math.sqrt(12)
    parts = {"sampling": sampling, "packets": packet, "comparator": comparator,
             "quantization": quantization}
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return {name: value * 1000 for name, value in parts.items()}


def main():
    corner = bench.corner_from_env()
    # signoff runs a row's `at` condition as a second run in a folder named after the corner and
    # the condition, even where the corner already sits at that temperature
    at_run = abs(corner.temp - own_temperature(corner.name)) > 0.01 or \
        Path(corner.folder).name != corner.name
    settings = (PACKET_SETTING,) if at_run else SETTINGS
    seed = int(corner.seed) if corner.seed else 1
    blocks = block_jobs(corner, settings)

    with bench.Pool(max_workers=THREADS) as pool:
        transistor = None
        if not at_run:
            base = bench.cbase_pf(AGREEMENT_SETTING, corner.mim_factor)
            transistor = pool.submit(in_slot, corner, bench.convert, base + AGREEMENT_PF,
                                     bench.Pins(cbase=AGREEMENT_SETTING), "agreement",
                                     int(128 * AGREEMENT_PF * 1.2) + 20)
        noise = pool.submit(in_slot, corner, run_noise)
        leak = pool.submit(in_slot, corner, run_x_leak)
        chains = [pool.submit(in_slot, corner, run_chain, name, cycles, setting, cs_pf)
                  for name, cycles, setting, cs_pf in blocks]
        runs = {name: future.result() for (name, _, _, _), future in zip(blocks, chains)}
        runs["sensors"] = {name: cs_pf for name, _, _, cs_pf in blocks}
        params, extra = derive(corner, runs, noise.result(), leak.result(), settings)

        params_path = corner.folder / "params.txt"
        write_params(params_path, dict(params, corner=corner.name),
                     f"signoff sim signoff/cdc.toml model --corner {corner.name}, "
                     f"temperature {corner.temp:g} C")
        for name, value in params.items():
            print(f"{name} = {value:.6g}")
        for name, value in extra.items():
            if isinstance(value, list):
                for setting, item in zip(settings, value):
                    print(f"s{setting}_{name} = {item:.6g}")
            else:
                print(f"{name} = {value:.6g}")

        image = compile_sweep(corner.folder)
        # the base trim first, so that the mirror trim's points fall inside setting 8, and
        # again at the mirror trim found, which moves where 31.0 pF lands
        cbtrim = pick_cbtrim(image, params_path, corner.folder, TRIM)
        trim = pick_trim(image, params_path, corner.folder, cbtrim)
        cbtrim = pick_cbtrim(image, params_path, corner.folder, trim)
        print(f"trim_code = {trim}")
        print(f"cbtrim_code = {cbtrim}")

        bases = setting_bases(params, cbtrim)
        lines = trim_lines(image, params_path, corner.folder, trim, cbtrim, seed, bases,
                           (8,) if at_run else range(9))
        for setting, (gain, offset) in lines.items():
            print(f"s{setting}_trim_gain_ff = {gain * 1000:.4f}")
            print(f"s{setting}_trim_offset_pf = {offset:.4f}")

        jobs = [(8, trim, cbtrim, RESOLUTION_PF)] * RESOLUTION_REPEATS
        codes = run_model(image, params_path, jobs, corner.folder, "resolution", seed=seed)
        if any(code == 0 or overflow for code, overflow in codes):
            raise bench.BenchError(f"a conversion at {RESOLUTION_PF} pF read 0 or OVR")
        values = [code for code, _ in codes]
        print(f"resolution_mean_code = {sum(values) / len(values):.2f}")
        bank = sum(params[f"bank_unit{unit}_pf"] + sum(
            params[f"bank_unit{unit}_trim{bit}_pf"] for bit in range(6) if cbtrim >> bit & 1)
            for unit in (0, 4))
        for name, value in noise_budget(params, bank, lines[8][0],
                                        sum(values) / len(values)).items():
            print(f"noise_{name}_ff = {value:.3f}")
        print("note: the noise terms are estimates from .noise at operating points, since "
              "ngspice has no periodic noise analysis")
        print(f"resolution_ff = {rms(values) * lines[8][0] * 1000:.3f}")

        if not at_run:
            sweeps = sweep(image, params_path, corner.folder, trim, cbtrim)
            inl, inl_setting = worst_inl(sweeps, lines)
            overlap, overlap_setting = least_overlap(lines)
            for setting in range(9):
                low, high = span(*lines[setting])
                print(f"s{setting}_range_low_pf = {low:.4f}")
                print(f"s{setting}_range_high_pf = {high:.4f}")
            print(f"inl_setting = {inl_setting}")
            print(f"inl_ff = {inl * 1000:.3f}")
            print(f"overlap_setting = {overlap_setting}")
            print(f"overlap_pf = {overlap:.4f}")

            base = bench.cbase_pf(AGREEMENT_SETTING, corner.mim_factor)
            model_code, model_over = run_model(
                image, params_path, [(AGREEMENT_SETTING, TRIM, bench.CBTRIM_NOMINAL,
                                      base + AGREEMENT_PF)], corner.folder, "agreement_model",
                quiet=True)[0]
            result = transistor.result()
            if result.overflow or model_over:
                raise bench.BenchError("the agreement conversion overflowed")
            print(f"agreement_transistor_code = {result.code}")
            print(f"agreement_model_code = {model_code}")
            print(f"agreement_attempts = {result.attempts}")
            print(f"agreement_codes = {abs(model_code - result.code)}")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        bench.fail(str(error))
