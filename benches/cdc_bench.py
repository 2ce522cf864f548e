"""Shared pieces of the whole-converter benches: the deck around cdc_macro, ngspice runs and
the reading of the code pins."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PAD_PF = 0.263
CONTROLLER = ROOT / "build" / "rtl" / "cdc_ctrl.vvp"

CBASE_PF = [5.0 + 2.75 * setting for setting in range(9)]
CBTRIM_NOMINAL = 32
CBTRIM_BITS = 6
MIM_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
CYCLE_US = 8.0
PRIME_CYCLES = 17
FRAME_OVERHEAD_CYCLES = 8
CODE_BITS = 10


class BenchError(RuntimeError):
    pass


RAMP_SHAPE = ((1, 0.04), (2, 0.17), (3, 0.5), (4, 0.83), (5, 0.96), (6, 1.0))


def ramp(level):
    """A power-up from zero over 6 us with rounded ends; ngspice stopped on the corners of a
    straight ramp."""
    return "pwl(0 0 " + " ".join(f"{time}u {share * level:.6g}" for time, share in RAMP_SHAPE) + ")"


def cbtrim_factor(code):
    if not 0 <= code < 2 ** CBTRIM_BITS:
        raise BenchError(f"CBTRIM code {code} out of range")
    return 0.85 + 0.00468 * code


def cbase_pf(setting, mim_factor, cbtrim=CBTRIM_NOMINAL):
    """Bank value at a corner: nominal times the corner's MIM factor and the base trim."""
    if not 0 <= setting <= 8:
        raise BenchError(f"setting {setting} out of range")
    return CBASE_PF[setting] * mim_factor * cbtrim_factor(cbtrim)


@dataclass
class Corner:
    name: str
    vdd: float
    vddh: float
    temp: float
    cap: str
    header: Path
    netlist: Path
    folder: Path
    seed: str = ""

    @property
    def mim_factor(self):
        return MIM_FACTOR[self.cap]


def corner_from_env():
    try:
        env = os.environ
        return Corner(
            name=env["SIGNOFF_CORNER"],
            vdd=float(env["SIGNOFF_VDD"]),
            vddh=float(env["SIGNOFF_VDDH"]),
            temp=float(env["SIGNOFF_TEMP"]),
            cap=env["SIGNOFF_CAP"],
            header=Path(env["SIGNOFF_HEADER"]),
            netlist=Path(env["SIGNOFF_NETLIST"]),
            folder=Path(env["SIGNOFF_DIR"]),
            seed=env.get("SIGNOFF_SEED", ""),
        )
    except KeyError as missing:
        raise BenchError(f"signoff variable {missing} is not set") from None


def code_from_levels(levels, vdd):
    """CODE9..CODE0 pin voltages, most significant first, to an integer; a pin between 30% and
    70% of VDD is not a logic level and fails."""
    if len(levels) != CODE_BITS:
        raise BenchError(f"{len(levels)} code pins read, {CODE_BITS} expected")
    code = 0
    for level in levels:
        if level > 0.7 * vdd:
            bit = 1
        elif level < 0.3 * vdd:
            bit = 0
        else:
            raise BenchError(f"code pin at {level:.3f} V is no logic level")
        code = 2 * code + bit
    return code


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure line: {line!r}") from None
    return figures


def spiceinit_text():
    osdi = PDK / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                  "mosvar.osdi")]
    return "\n".join(lines) + "\n"


# every deck of the project's benches; KLU takes 0.83 times the CPU time of Sparse 1.3 here
DECK_OPTIONS = ".options method=gear reltol=1e-3 klu"


@dataclass(frozen=True)
class Attempt:
    """One run of a deck: its largest step, a sensor move (fF), and optionally another reltol
    and another rise and fall time of both phase clocks (ns)."""
    step: str = "1u"
    move_ff: float = 0.0
    reltol: str = ""
    edge_ns: float = 0.0


STEP_RETRIES = (Attempt("1u"), Attempt("0.7u"), Attempt("0.45u"), Attempt("0.3u"))
# a conversion stops within nanoseconds of a PHI1 edge when some element returns NaN, and any
# small change of the state that the edge meets moves the stop or removes it. At fast, Cbase +
# 1.5 pF stopped at 452.002 us with the sensor moved by up to 0.2 fF, a 0.45 us step and
# clock edges a picosecond longer or shorter, and ran past it with the sensor moved by 1 fF
# either way, so the attempts move the sensor by up to 1 fF (0.13 codes) and change the edges,
# the step and reltol as well. The same deck stopped in one CI run and ran through in another,
# so a stop is taken as a chance event, and eight attempts keep the odds of a conversion
# without a code low
CONVERSION_RETRIES = (Attempt("1u"), Attempt("1u", 1.0), Attempt("1u", -1.0, edge_ns=5.001),
                      Attempt("0.45u", 0.5, edge_ns=4.999), Attempt("1u", -0.5, "1e-4"),
                      Attempt("1u", 0.75, edge_ns=5.002), Attempt("0.7u", -0.75),
                      Attempt("1u", 0.25, edge_ns=4.998))
# the discharge bench's runs stop on supply and phase edges in the same way; its frames take the
# sampling step between sensors 1 pF apart, so a move of 0.2 fF is 0.02% of it. At slow some
# mismatch samples stopped within the supply ramp at every step and move, and ran through at
# reltol 1e-4, which the last two attempts use
DISCHARGE_RETRIES = (Attempt("1u"), Attempt("1u", 0.1), Attempt("0.7u", -0.1),
                     Attempt("1u", 0.0, "1e-4"), Attempt("0.45u", 0.2, "1e-4"))

SENSOR = re.compile(r"^(csense \S+ \S+ )([-+0-9.eE]+)p$", re.M)
RELTOL = re.compile(r"^(\.options .*?)reltol=[0-9.eE+-]+", re.M)
PHASE_EDGES = re.compile(r"^(vphi[12] \S+ \S+ pulse\(0 \S+ \S+ )5n 5n ", re.M)


def move_sensor(deck_text, move_ff):
    if not move_ff:
        return deck_text
    if len(SENSOR.findall(deck_text)) != 1:
        raise BenchError("the sensor to move is not exactly one csense line")
    return SENSOR.sub(lambda match: f"{match.group(1)}{float(match.group(2)) + move_ff / 1000:.6f}p",
                      deck_text)


def attempt_text(deck_text, first_step, attempt):
    """The deck as one attempt runs it; a change that finds nothing to change fails."""
    text = move_sensor(deck_text.replace(f"tran {first_step} ", f"tran {attempt.step} "),
                       attempt.move_ff)
    if attempt.reltol:
        if not RELTOL.search(text):
            raise BenchError("no reltol on an .options line to change")
        text = RELTOL.sub(rf"\g<1>reltol={attempt.reltol}", text)
    if attempt.edge_ns:
        if len(PHASE_EDGES.findall(text)) != 2:
            raise BenchError("the two phase clocks with 5 ns edges were not found")
        text = PHASE_EDGES.sub(rf"\g<1>{attempt.edge_ns:g}n {attempt.edge_ns:g}n ", text)
    return text


# the ngspice runs of this process, so that a bench that has failed ends the others at once
# instead of waiting for them (a failed model bench would otherwise finish its transistor
# conversion first)
_RUNNING = set()
_RUNNING_LOCK = threading.Lock()
_STOPPING = threading.Event()


def run_ngspice(deck_name, folder, out):
    """One ngspice batch run in folder; returns its exit status. No run starts once the bench
    is stopping."""
    with _RUNNING_LOCK:
        if _STOPPING.is_set():
            raise BenchError("not started: another run of this bench failed")
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT)
        _RUNNING.add(process)
    try:
        return process.wait()
    finally:
        with _RUNNING_LOCK:
            _RUNNING.discard(process)


def stop_runs():
    """Ends every ngspice run of this process and starts no more."""
    with _RUNNING_LOCK:
        _STOPPING.set()
        for process in _RUNNING:
            process.terminate()


class Pool(ThreadPoolExecutor):
    """A thread pool whose ngspice runs all end when the code inside its with-block raises."""

    def __exit__(self, kind, value, trace):
        if kind is not None:
            stop_runs()
        return super().__exit__(kind, value, trace)


def run_deck(deck_text, folder, name, retries=STEP_RETRIES):
    """Runs one deck in its own folder and returns the printed figures with the attempt count and
    the sensor move; an ngspice failure or a missing result raises. A run that stops on "timestep
    too small" is run again as the next attempt of retries, and each stopped attempt keeps its deck and log as NAME.attemptN.sp and .log
    (doc/notes/bench-conversion-fast-stall.rst)."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    for attempt, change in enumerate(retries, start=1):
        text = attempt_text(deck_text, retries[0].step, change)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log = folder / f"{name}.log"
        with open(log, "w") as out:
            returncode = run_ngspice(deck.name, folder, out)
        output = log.read_text(errors="replace")
        stalled = "timestep too small" in output.lower()
        if stalled:
            (folder / f"{name}.attempt{attempt}.sp").write_text(text)
            (folder / f"{name}.attempt{attempt}.log").write_text(output)
            continue
        if returncode != 0:
            raise BenchError(f"ngspice exited {returncode}; see {log}")
        figures = parse_figures(output)
        figures["attempts"] = attempt
        figures["sensor_move_ff"] = change.move_ff
        return figures
    raise BenchError(f"ngspice stopped on a time step too small {len(retries)} times; see "
                     f"{folder / name}.attempt*.log")


@dataclass
class Pins:
    cbase: int = 0
    trim: int = 8
    cbtrim: int = CBTRIM_NOMINAL
    rst_release_us: float = 14.0
    extra: list = field(default_factory=list)


def macro_text():
    """cdc_macro with the controller's compiled image named by its absolute path."""
    if not CONTROLLER.exists():
        raise BenchError(f"{CONTROLLER} is missing: run make rtl")
    text = (ROOT / "benches" / "cdc_macro.spice").read_text()
    return text.replace("$ROOT", str(ROOT))


def bits(value, count):
    return [(value >> bit) & 1 for bit in reversed(range(count))]


# breakpoints through the first 300 ns of every PHI1, where the comparator's latch regenerates
# (230 ns after the strobe at the slow corner); gear steps of 100 ns and more through it damp the
# regeneration at reltol 1e-3 and stopped the slow corner's count up to eight packets early
# (doc/notes/bench-comparator-timestep.rst)
COMB_WINDOW_NS = 300
COMB_SPACING_NS = 20


def strobe_comb():
    """A source whose corners set the time steps, repeated every cycle from the PHI1 rise; it
    drives only its own load."""
    points = ["0 0", "0.2u 0"]
    for index in range(1, COMB_WINDOW_NS // COMB_SPACING_NS + 1):
        points.append(f"{0.2 + index * COMB_SPACING_NS / 1000:.3f}u {index % 2}")
    points.append(f"{CYCLE_US:g}u 0")
    lines = ["vcomb comb 0 pwl("]
    for start in range(0, len(points), 10):
        lines.append("+ " + "   ".join(points[start:start + 10]))
    lines.append("+ ) r=0")
    return lines + ["rcomb comb 0 1meg"]


def macro_deck(corner, cs_pf, pins, stop_us, title, control, saves=()):
    """Deck of the whole macro with its bench: supplies, VREF, clocks and pins through source
    resistance with real edges, and the sensor with 1 kOhm through the kit's analog pad."""
    lines = [title]
    lines += [f".include {corner.header}", f".include {corner.netlist}",
              f".include {ROOT / 'analog' / 'cdc_analog.spice'}"]
    lines += macro_text().splitlines()
    lines += [DECK_OPTIONS,
              "",
              "* supplies ramped from zero, so that the run starts from a power-up, not an operating point,",
              "* with the board and package decoupling",
              f"vvdd vdd_source 0 {ramp(corner.vdd)}",
              "rvdd vdd_source vdd 0.5",
              "cvdd vdd 0 100p",
              f"vvddh vddh_source 0 {ramp(corner.vddh)}",
              "rvddh vddh_source vddh 2",
              "cvddh vddh 0 100p",
              "vref vref_source 0 0.3",
              "rref vref_source vref 1k",
              "",
              "* non-overlapping 125 kHz clocks, 5 ns edges, 200 ns gaps",
              "vphi1 phi1_source 0 pulse(0 {vdd} 0.2u 5n 5n 3.795u 8u)",
              "rphi1 phi1_source phi1 500",
              "vphi2 phi2_source 0 pulse(0 {vdd} 4.2u 5n 5n 3.795u 8u)",
              "rphi2 phi2_source phi2 500",
              f"vrst rst_source 0 pwl(0 0 {pins.rst_release_us}u 0 "
              f"{pins.rst_release_us + 0.01:.2f}u {{vdd}})",
              "rrst rst_source rst_n 1k",
              "",
              "* time steps through the comparator's decision"]
    lines += strobe_comb()
    lines.append("")
    lines.append("* static pins")
    for prefix, value, width in (("cbase", pins.cbase, 4), ("trim", pins.trim, 4),
                                 ("cbtrim", pins.cbtrim, CBTRIM_BITS)):
        for index, bit in zip(range(width - 1, -1, -1), bits(value, width)):
            level = ramp(corner.vdd) if bit else "0"
            lines.append(f"v{prefix}{index} {prefix}{index}_source 0 {level}")
            lines.append(f"r{prefix}{index} {prefix}{index}_source {prefix}{index} 1k")
    lines += ["",
              "* sensor with its series resistance, and the load of the kit's analog pad as its",
              "* capacitance from an AC run of sg13g2_IOPadAnalog; the pad itself stops ngspice in",
              "* long transients (doc/notes/cdc_cbase-pad-stall.rst)",
              f"csense sensor 0 {cs_pf:.6f}p",
              "rsense sensor cs_pin 1k",
              f"cpad cs_pin 0 {PAD_PF}p",
              "",
              "xdut vdd vddh 0 cs_pin vref phi1 phi2 rst_n cbase3 cbase2 cbase1 cbase0 trim3 trim2",
              "+ trim1 trim0 cbtrim5 cbtrim4 cbtrim3 cbtrim2 cbtrim1 cbtrim0 code9 code8 code7 code6",
              "+ code5 code4",
              "+ code3 code2 code1 code0 ovr done clamp cdc_macro",
              "",
              "* output pins load"]
    for name in [f"code{bit}" for bit in range(CODE_BITS)] + ["ovr", "done", "clamp"]:
        lines.append(f"cl_{name} {name} 0 20f")
    lines += pins.extra
    lines += ["", ".control", "set num_threads=1"]
    if saves:
        lines.append("save " + " ".join(saves))
    lines += control(stop_us)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def conversion_control(vdd):
    def control(stop_us):
        reads = []
        for bit in range(CODE_BITS):
            reads.append(f"let level{bit} = v(code{bit})[length(time) - 1]")
        levels = " ".join(f"$&level{bit}" for bit in reversed(range(CODE_BITS)))
        return ["save v(done) v(ovr) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)"
                " v(code7) v(code8) v(code9) v(xdut.xanalog.nint) v(xdut.xanalog.platea)"
                " v(xdut.xanalog.check)",
                f"stop when v(done) > {vdd / 2}",
                f"tran 1u {stop_us}u uic",
                "* DONE and CODE change on the same edge, so the pins are read 200 ns later",
                "let settled_at = time[length(time) - 1] + 200n",
                "delete all",
                "stop when time > settled_at",
                "resume",
                "let end_us = time[length(time) - 1] * 1e6",
                "let done_level = v(done)[length(time) - 1]",
                "let ovr_level = v(ovr)[length(time) - 1]",
                *reads,
                "meas tran nint_peak max v(xdut.xanalog.nint)",
                "* NINT against plate A in the strobe that stopped the count and in the one before",
                f"meas tran done_at when v(done)={vdd / 2} rise=1",
                "let stop_strobe = done_at - 2u",
                "let last_strobe = done_at - 10u",
                "let margin = v(xdut.xanalog.nint) - v(xdut.xanalog.platea)",
                "meas tran stop_margin find margin at=$&stop_strobe",
                "meas tran last_margin find margin at=$&last_strobe",
                "let stop_margin_mv = stop_margin * 1000",
                "let last_margin_mv = last_margin * 1000",
                "* plate A and NINT as the below-range check decides, 0.5 us into its strobe",
                "let check_rise = -1",
                f"meas tran check_rise when v(xdut.xanalog.check)={vdd / 2} rise=1",
                "if check_rise > 0",
                "  let check_at = check_rise + 0.5u",
                "  meas tran check_platea find v(xdut.xanalog.platea) at=$&check_at",
                "  meas tran check_nint find v(xdut.xanalog.nint) at=$&check_at",
                "  echo \"check_platea_v = $&check_platea\"",
                "  echo \"check_nint_v = $&check_nint\"",
                "end",
                "echo \"stop_margin_mv = $&stop_margin_mv\"",
                "echo \"last_margin_mv = $&last_margin_mv\"",
                "echo \"end_us = $&end_us\"",
                "echo \"nint_peak_v = $&nint_peak\"",
                "echo \"done_level = $&done_level\"",
                "echo \"ovr_level = $&ovr_level\"",
                f"echo \"code_levels {levels}\""]
    return control


def read_conversion(log_text, vdd, stop_us):
    figures = parse_figures(log_text)
    if "done_level" not in figures or figures["done_level"] < 0.7 * vdd:
        raise BenchError(f"DONE never rose within {stop_us:.0f} us")
    match = re.search(r"^code_levels\s+(.*)$", log_text, re.M)
    if not match:
        raise BenchError("code pins were not read")
    try:
        levels = [float(item) for item in match.group(1).split()]
    except ValueError:
        raise BenchError(f"unparsed code pins: {match.group(1)!r}") from None
    code = code_from_levels(levels, vdd)
    overflow = figures["ovr_level"] > 0.7 * vdd
    if "nint_peak_v" not in figures:
        raise BenchError("the peak of NINT was not measured")
    return Conversion(code, overflow, figures["end_us"], figures["nint_peak_v"],
                      figures.get("stop_margin_mv"), figures.get("last_margin_mv"),
                      check_platea_v=figures.get("check_platea_v"),
                      check_nint_v=figures.get("check_nint_v"))


@dataclass
class Conversion:
    code: int
    overflow: bool
    end_us: float
    nint_peak_v: float
    stop_margin_mv: float = None
    last_margin_mv: float = None
    attempts: int = 1
    sensor_move_ff: float = 0.0
    check_platea_v: float = None
    check_nint_v: float = None


def stop_time_us(expected_code):
    cycles = PRIME_CYCLES + FRAME_OVERHEAD_CYCLES + expected_code * 1.4 + 40
    return 8.0 + cycles * CYCLE_US


def convert(corner, cs_pf, pins, name, expected_code):
    stop_us = stop_time_us(expected_code)
    deck = macro_deck(corner, cs_pf, pins, stop_us, f"conversion {name}",
                      conversion_control(corner.vdd))
    figures = run_deck(deck, corner.folder, name, CONVERSION_RETRIES)
    text = (corner.folder / name / f"{name}.log").read_text(errors="replace")
    result = read_conversion(text, corner.vdd, stop_us)
    result.attempts = figures["attempts"]
    result.sensor_move_ff = figures["sensor_move_ff"]
    return result


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)
