"""Power at typical, converting continuously: one whole frame at Cbase plus 3.9 pF (setting 0)
from both supplies, plus the controller from OpenSTA on its mapped netlist with that frame's
activity."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdc_bench as bench  # noqa: E402
import controller_power  # noqa: E402

STEP_PF = 3.9
CODES_PER_PF = 128
FRAME_CYCLES = 536
PRIME_CYCLES = 16


def frame_window_us(pins):
    """Start and end of the first frame: PHI1 falls at 4 us and every 8 us after, the first fall
    after RST_N rises starts the 16 priming cycles, and the frame follows them."""
    first_fall = 4.0 + bench.CYCLE_US * (int((pins.rst_release_us - 4.0) // bench.CYCLE_US) + 1)
    start = first_fall + bench.CYCLE_US * PRIME_CYCLES
    return start, start + FRAME_CYCLES * bench.CYCLE_US


def power_control(start_us, stop_us, vdd, vddh):
    def control(_):
        return [f"tran 1u {stop_us + 1:.1f}u uic",
                f"meas tran charge_vdd integ i(vvdd) from={start_us}u to={stop_us}u",
                f"meas tran charge_vddh integ i(vvddh) from={start_us}u to={stop_us}u",
                f"meas tran done_at when v(done)={vdd / 2} rise=1",
                f"let analog_uw = -(charge_vdd * {vdd} + charge_vddh * {vddh})"
                f" / {(stop_us - start_us) * 1e-6} * 1e6",
                f"let vdd_uw = -charge_vdd * {vdd} / {(stop_us - start_us) * 1e-6} * 1e6",
                f"let vddh_uw = -charge_vddh * {vddh} / {(stop_us - start_us) * 1e-6} * 1e6",
                "echo \"analog_uw = $&analog_uw\"",
                "echo \"vdd_uw = $&vdd_uw\"",
                "echo \"vddh_uw = $&vddh_uw\"",
                "echo \"done_at_us = $&done_at\""]
    return control


def main():
    corner = bench.corner_from_env()
    pins = bench.Pins(cbase=0)
    start_us, stop_us = frame_window_us(pins)
    cs_pf = bench.cbase_pf(0, corner.mim_factor) + STEP_PF
    deck = bench.macro_deck(corner, cs_pf, pins, stop_us, "power frame",
                            power_control(start_us, stop_us, corner.vdd, corner.vddh))
    figures = bench.run_deck(deck, corner.folder, "frame")
    for name in ("analog_uw", "vdd_uw", "vddh_uw", "done_at_us"):
        if name not in figures:
            raise bench.BenchError(f"{name} was not measured")
    code = int(round(figures["done_at_us"] * 1e6 - start_us) / bench.CYCLE_US) - 8
    if not 0 <= code <= 528:
        raise bench.BenchError(f"the frame stopped at code {code}")
    controller_uw = controller_power.controller_power_uw(corner.folder / "controller", code)
    print(f"analog_uw = {figures['analog_uw']:.5f}")
    print(f"vdd_uw = {figures['vdd_uw']:.5f}")
    print(f"vddh_uw = {figures['vddh_uw']:.5f}")
    print(f"controller_uw = {controller_uw:.5f}")
    print(f"total_uw = {figures['analog_uw'] + controller_uw:.5f}")
    print(f"frame_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, controller_power.PowerError) as error:
        bench.fail(str(error))
