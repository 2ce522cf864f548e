"""Code shift as the 3.3 V supply moves from 3.0 to 3.6 V, at Cbase plus 1 pF, setting 0.

The mirror supply scales the packet, so the shift grows with the net code; the printed
code_shift is the shift at 1 pF scaled by four to the top of the range."""

import os
import sys
from dataclasses import replace

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdc_bench as bench  # noqa: E402

SUPPLIES = (3.0, 3.6)
STEP_PF = 1.0
FULL_SCALE_PF = 4.0


def shift_figures(codes):
    """codes[vddh] to (shift at 1 pF, shift scaled to 4 pF)."""
    if set(codes) != set(SUPPLIES):
        raise bench.BenchError(f"codes for {sorted(codes)} V, expected {SUPPLIES}")
    shift = abs(codes[SUPPLIES[1]] - codes[SUPPLIES[0]])
    return shift, shift * FULL_SCALE_PF / STEP_PF


def main():
    corner = bench.corner_from_env()
    cs_pf = bench.cbase_pf(0, corner.mim_factor) + STEP_PF

    def run(vddh):
        at_supply = replace(corner, vddh=vddh)
        name = f"vddh_{vddh:.1f}".replace(".", "p")
        pins = bench.Pins(cbase=0)
        result = bench.convert(at_supply, cs_pf, pins, name, 160)
        if result.overflow:
            raise bench.BenchError(f"OVR at VDDH {vddh} V")
        return vddh, result.code

    with bench.Pool(max_workers=len(SUPPLIES)) as pool:
        codes = dict(pool.map(run, SUPPLIES))
    for vddh, code in sorted(codes.items()):
        print(f"code_vddh_{vddh:.1f}".replace(".", "p") + f" = {code}")
    shift, scaled = shift_figures(codes)
    print(f"code_shift_1pf = {shift}")
    print(f"code_shift = {scaled:g}")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        bench.fail(str(error))
