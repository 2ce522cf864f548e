"""Power at typical, converting continuously: the energy of a frame at Cbase plus 3.9 pF, made of
the energies of its kinds of cycle, measured on the transistors, plus the controller from
OpenSTA on its routed netlist and extracted parasitics (the flow bench's own run, repeated here
beside the transistor run) with that frame's activity.

A frame is the same eight cycles of reset, samples and settle, then counting cycles until the
stop and parked packet cycles to its end, and every cycle of a kind repeats the same switching.
One short conversion near the bottom of the range shows all three kinds, so the frame at
Cbase plus 3.9 pF is their sum with 515 counting cycles. The whole-frame transient would take
an hour and stopped twice on the comparator's decisions."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdc_bench as bench  # noqa: E402
import controller_power  # noqa: E402
import flow  # noqa: E402

STEP_PF = 3.9
SHORT_STEP_PF = 0.25
CODES_PER_PF = 128
FRAME_CYCLES = 552
PRIME_CYCLES = 16
FIXED_CYCLES = 8
PEDESTAL_CODES = 16
COUNT_WINDOW = (10, 26)
# the drawn core's longer pedestal stopped the short conversion at code 52 against 48 expected
PARKED_AFTER_STOP = 16
PARKED_CYCLES = 16


def frame_window_us(pins):
    """Start and end of the first frame: PHI1 falls at 4 us and every 8 us after, the first fall
    after RST_N rises starts the 16 priming cycles, and the frame follows them."""
    first_fall = 4.0 + bench.CYCLE_US * (int((pins.rst_release_us - 4.0) // bench.CYCLE_US) + 1)
    start = first_fall + bench.CYCLE_US * PRIME_CYCLES
    return start, start + FRAME_CYCLES * bench.CYCLE_US


def windows_us(start_us, short_code):
    """The three measuring windows, as (first cycle, cycles) of the frame: the fixed cycles,
    counting cycles well before the stop, and parked cycles after it."""
    stop_cycle = FIXED_CYCLES + short_code
    counting = (COUNT_WINDOW[0], COUNT_WINDOW[1] - COUNT_WINDOW[0])
    if stop_cycle < COUNT_WINDOW[1] + 2:
        raise bench.BenchError(f"the short conversion stopped at code {short_code}, inside the counting window")
    parked = (stop_cycle + PARKED_AFTER_STOP, PARKED_CYCLES)
    return {"fixed": (0, FIXED_CYCLES), "counting": counting, "parked": parked}


def frame_energy(fixed, counting, parked, code):
    """Energy of a whole frame that stops at code, from each kind's energy a cycle: the fixed
    cycles, code counting cycles and the parked rest."""
    if not 0 <= code <= FRAME_CYCLES - FIXED_CYCLES:
        raise bench.BenchError(f"code {code} does not fit a frame")
    return FIXED_CYCLES * fixed + code * counting + (FRAME_CYCLES - FIXED_CYCLES - code) * parked


def check_windows(windows, short_code):
    """The counting window must end before the short conversion's stop, and the parked window
    start after it."""
    stop_cycle = FIXED_CYCLES + short_code
    first, cycles = windows["counting"]
    if first + cycles > stop_cycle:
        raise bench.BenchError(f"the count stopped at code {short_code}, inside the counting window")
    if windows["parked"][0] <= stop_cycle:
        raise bench.BenchError(f"the count stopped at code {short_code}, after the parked window began")


def energy_control(start_us, windows, stop_us, vdd, vddh):
    def control(_):
        lines = [f"tran 1u {stop_us:.1f}u uic"]
        for name, (first, cycles) in windows.items():
            low = start_us + first * bench.CYCLE_US
            high = low + cycles * bench.CYCLE_US
            lines += [f"meas tran q_{name}_vdd integ i(vvdd) from={low}u to={high}u",
                      f"meas tran q_{name}_vddh integ i(vvddh) from={low}u to={high}u",
                      f"let e_{name} = -(q_{name}_vdd * {vdd} + q_{name}_vddh * {vddh}) / {cycles}",
                      f"let e_{name}_vddh = -q_{name}_vddh * {vddh} / {cycles}",
                      f"echo \"e_{name}_j = $&e_{name}\"",
                      f"echo \"e_{name}_vddh_j = $&e_{name}_vddh\""]
        lines += [f"meas tran done_at when v(done)={vdd / 2} rise=1",
                  "echo \"done_at_us = $&done_at\""]
        return lines
    return control


def routed_controller(folder):
    """The flow on one thread, so that it can run beside ngspice."""
    results = flow.route(folder, threads=1)
    flow.extract(folder, results)
    return results / "cdc_ctrl_routed.v", results / "cdc_ctrl_routed.spef"


def main():
    corner = bench.corner_from_env()
    pins = bench.Pins(cbase=0)
    start_us, _ = frame_window_us(pins)
    expected_short = int(CODES_PER_PF * SHORT_STEP_PF) + PEDESTAL_CODES
    windows = windows_us(start_us, expected_short)
    last_cycle = max(first + cycles for first, cycles in windows.values())
    stop_us = start_us + (last_cycle + 1) * bench.CYCLE_US
    cs_pf = bench.cbase_pf(0, corner.mim_factor) + SHORT_STEP_PF
    deck = bench.macro_deck(corner, cs_pf, pins, stop_us, "power by kind of cycle",
                            energy_control(start_us, windows, stop_us, corner.vdd, corner.vddh))
    with bench.Pool(max_workers=1) as pool:
        routing = pool.submit(routed_controller, corner.folder / "flow")
        figures = bench.run_deck(deck, corner.folder, "cycles")
    netlist, parasitics = routing.result()
    names = [f"e_{name}_j" for name in windows] + [f"e_{name}_vddh_j" for name in windows]
    missing = [name for name in names + ["done_at_us"] if name not in figures]
    if missing:
        raise bench.BenchError(f"not measured: {', '.join(missing)}")
    short_code = int(round((figures["done_at_us"] * 1e6 - start_us) / bench.CYCLE_US)) - FIXED_CYCLES
    check_windows(windows, short_code)
    code = int(round(CODES_PER_PF * STEP_PF)) + PEDESTAL_CODES
    fixed, counting, parked = (figures[f"e_{name}_j"] for name in ("fixed", "counting", "parked"))
    frame_s = FRAME_CYCLES * bench.CYCLE_US * 1e-6
    analog_uw = frame_energy(fixed, counting, parked, code) / frame_s * 1e6
    vddh_uw = frame_energy(*(figures[f"e_{name}_vddh_j"] for name in ("fixed", "counting", "parked")),
                           code) / frame_s * 1e6
    controller_uw = controller_power.controller_power_uw(corner.folder / "controller", code, netlist,
                                                         parasitics)
    print(f"short_code = {short_code}")
    print(f"cycle_fixed_pj = {fixed * 1e12:.4f}")
    print(f"cycle_counting_pj = {counting * 1e12:.4f}")
    print(f"cycle_parked_pj = {parked * 1e12:.4f}")
    print(f"frame_code = {code}")
    print(f"analog_uw = {analog_uw:.5f}")
    print(f"vddh_uw = {vddh_uw:.5f}")
    print(f"controller_uw = {controller_uw:.5f}")
    print(f"total_uw = {analog_uw + controller_uw:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, controller_power.PowerError, flow.FlowError) as error:
        bench.fail(str(error))
