"""Whole converter on transistors: codes at Cbase plus 0.5, 1.0 and 1.5 pF at settings 0 and 8.

d_cosim loads the controller once a process, so each conversion is its own ngspice run, ended
at DONE."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdc_bench as bench  # noqa: E402

SETTINGS = (0, 8)
STEPS_PF = (0.5, 1.0, 1.5)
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


def main():
    corner = bench.corner_from_env()
    jobs = []
    demo = os.environ.get("CDC_DEMO") == "1"
    for setting in SETTINGS[:1] if demo else SETTINGS:
        base = bench.cbase_pf(setting, corner.mim_factor)
        for step in (1.0,) if demo else STEPS_PF:
            name = f"s{setting}_p{int(step * 10):02d}"
            jobs.append((setting, step, base + step, name))

    def run(job):
        setting, step, cs_pf, name = job
        pins = bench.Pins(cbase=setting)
        code, overflow, end_us = bench.convert(corner, cs_pf, pins, name,
                                               int(CODES_PER_PF * step * 1.2) + 20)
        return setting, step, code, overflow, end_us

    workers = int(os.environ.get("CDC_BENCH_JOBS", "3"))
    codes = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for setting, step, code, overflow, end_us in pool.map(run, jobs):
            codes.setdefault(setting, {})[step] = code
            print(f"s{setting}_p{int(step * 10):02d}_code = {code}")
            print(f"s{setting}_p{int(step * 10):02d}_ovr = {int(overflow)}")
            print(f"s{setting}_p{int(step * 10):02d}_end_us = {end_us:.1f}")
    if not demo:
        for name, value in figures(codes):
            print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        bench.fail(str(error))
