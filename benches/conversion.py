"""Whole converter on transistors: codes at Cbase plus 0.5, 1.0 and 1.5 pF at setting 8, and
the below-range cases.

d_cosim loads the controller once a process, so each conversion is its own ngspice run, ended
at DONE."""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdc_bench as bench  # noqa: E402

STEPS_PF = (0.5, 1.0, 1.5)
# setting 8 has the largest load on the integrator and the largest MIM shift; setting 0 converts
# in the supply bench at tt, and setting 0 at tt is `make conversion-s0`, outside CI, for CPU
SETTINGS = (8,)
BELOW_PF = -3.0
# the trip region of the below-range check, and the bottom of the range, which must read the pedestal
NEAR_BELOW_PF = (-0.6, -0.9, -1.3)
AT_BASE_PF = 0.0
CODES_PER_PF = 128


def figures(codes):
    """codes[setting][step_pf] to the printed figures; a code at 0 or OVR is kept as it is."""
    lines = []
    for setting in sorted(codes):
        row = codes[setting]
        low, middle, high = (row[step] for step in STEPS_PF)
        lines.append(("code_1pf", middle))
        lines.append(("code_step", high - low))
        lines.append(("min_step", min(middle - low, high - middle)))
        lines.append((f"s{setting}_n0_codes", low - (high - low) / 2.0))
    return lines


def check_figures(name, result):
    """Plate A and NINT as the below-range check decides, and the voltage across Cint that it
    reads; a conversion without them fails."""
    if result.check_platea_v is None or result.check_nint_v is None:
        raise bench.BenchError(f"{name}: plate A and NINT at the check strobe were not measured")
    print(f"{name}_check_platea_v = {result.check_platea_v:.4f}")
    print(f"{name}_check_nint_v = {result.check_nint_v:.4f}")
    print(f"{name}_check_cint_mv = {1000 * (result.check_platea_v - result.check_nint_v):.2f}")


def main():
    corner = bench.corner_from_env()
    jobs = []
    demo = os.environ.get("CDC_DEMO") == "1"
    settings = SETTINGS
    if os.environ.get("CDC_SETTINGS"):
        settings = tuple(int(value) for value in os.environ["CDC_SETTINGS"].split(","))
    if demo:
        settings = (int(os.environ.get("CDC_DEMO_SETTING", "0")),)
    for setting in settings:
        base = bench.cbase_pf(setting, corner.mim_factor)
        for step in (1.0,) if demo else STEPS_PF:
            jobs.append((setting, step, base + step, f"s{setting}_p{int(step * 10):02d}"))
    if not demo:
        # a setting 3 pF above the sensor, as while searching for the right setting
        jobs.append((8, BELOW_PF, bench.cbase_pf(8, corner.mim_factor) + BELOW_PF, "s8_below"))
        for step in NEAR_BELOW_PF + (AT_BASE_PF,):
            name = f"near_below_{-step:.1f}".replace(".", "p") if step < 0 else "s8_at_base"
            jobs.append((8, step, bench.cbase_pf(8, corner.mim_factor) + step, name))

    def run(job):
        setting, step, cs_pf, name = job
        pins = bench.Pins(cbase=setting)
        result = bench.convert(corner, cs_pf, pins, name, max(0, int(CODES_PER_PF * step * 1.2)) + 20)
        return setting, step, cs_pf, name, result

    # longest conversions first on three workers: the three corners then hold about nine cores
    # between them, and Cbase + 1.5 pF, the longest, starts at once
    jobs.sort(key=lambda job: job[1], reverse=True)
    workers = int(os.environ.get("CDC_BENCH_JOBS", "3"))
    codes = {}
    below = []
    with bench.Pool(max_workers=workers) as pool:
        for setting, step, cs_pf, name, result in pool.map(run, jobs):
            print(f"{name}_code = {result.code}")
            print(f"{name}_ovr = {int(result.overflow)}")
            print(f"{name}_end_us = {result.end_us:.1f}")
            print(f"{name}_nint_peak_v = {result.nint_peak_v:.4f}")
            print(f"{name}_attempts = {result.attempts}")
            print(f"{name}_sensor_move_ff = {result.sensor_move_ff:g}")
            for label, margin in (("stop", result.stop_margin_mv), ("last", result.last_margin_mv)):
                if margin is not None:
                    print(f"{name}_{label}_margin_mv = {margin:.3f}")
            if demo:
                sentence = (f"A sensor of {cs_pf:.3f} pF at setting {setting} "
                            f"(Cbase {cs_pf - step:.3f} pF) converted to code "
                            f"{result.code}{' with OVR' if result.overflow else ''} at {corner.name}.")
                Path(os.environ.get("CDC_DEMO_OUT", corner.folder / "demo.txt")).write_text(
                    sentence + "\n")
            if step < 0 or step == AT_BASE_PF:
                check_figures(name, result)
            if step < 0:
                below.append(result)
            elif step in STEPS_PF:
                codes.setdefault(setting, {})[step] = result.code
    if below:
        # every case below range judged together: the highest NINT comes from just above the trip
        print(f"below_code = {max(result.code + 544 * int(result.overflow) for result in below)}")
        print(f"below_nint_peak_v = {max(result.nint_peak_v for result in below):.4f}")
    if not demo:
        for name, value in figures(codes):
            print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        bench.fail(str(error))
