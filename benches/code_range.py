"""Where the ends of the sensor range land in the code after the production trim, from the
discharge bench's frames and packets.

A frame's rise at plate A is a straight line in the sensor, rise = slope (Cs - Cs0), where Cs0
holds the bank and every fixed charge of sampling. The lift of plate A to VDD carries the rise
onto NINT by Cint's share of NINT's capacitance, and the count ends when NINT reaches VDD, so

    code = ((VDD - VREF) (1 - share) + rise share) / packet

The base trim moves Cs0 by the trimmed part of the bank, the mirror trim moves the packet."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdc_bench as bench  # noqa: E402

LOW_END_PF = 5.0
HIGH_END_PF = 31.0
LOW_SETTING = 0
HIGH_SETTING = 8
HIGH_TARGET_CODE = 520
LAST_CODE = 543


def frame_line(low, high):
    """Two (sensor pF, rise V) points to (slope V/pF, sensor pF at zero rise)."""
    (cs_low, rise_low), (cs_high, rise_high) = low, high
    if not cs_high > cs_low:
        raise bench.BenchError(f"sensors {cs_low} and {cs_high} pF give no line")
    slope = (rise_high - rise_low) / (cs_high - cs_low)
    if not slope > 0:
        raise bench.BenchError(f"the frame's rise falls with the sensor ({slope} V/pF)")
    return slope, cs_low - rise_low / slope


def count(rise, share, packet, vdd, vref):
    """Packets (not rounded) until NINT reaches plate A at VDD after a frame's rise."""
    if not packet > 0:
        raise bench.BenchError(f"packet step {packet} V is not positive")
    if not 0 < share <= 1:
        raise bench.BenchError(f"Cint's share {share} of NINT is no fraction")
    return ((vdd - vref) * (1 - share) + rise * share) / packet


def code_at(cs_pf, line, bank_pf, cbtrim, share, packet, vdd, vref):
    """Code for a sensor at a base trim code, from a frame line taken at the nominal code; the
    trim scales the bank's own units only, so bank_pf is the bank at the corner, nominal trim."""
    slope, cs_zero = line
    nominal = bench.cbtrim_factor(bench.CBTRIM_NOMINAL)
    cs_zero += bank_pf * (bench.cbtrim_factor(cbtrim) - nominal) / nominal
    return count(slope * (cs_pf - cs_zero), share, packet, vdd, vref)


def ends(low_line, low_bank_pf, high_line, high_bank_pf, cbtrim, share, packet, vdd, vref):
    """(codes left below the low end, codes left above the high end) at a base trim code."""
    low = code_at(LOW_END_PF, low_line, low_bank_pf, cbtrim, share, packet, vdd, vref)
    high = code_at(HIGH_END_PF, high_line, high_bank_pf, cbtrim, share, packet, vdd, vref)
    return low, LAST_CODE - high


def range_margin(low_line, low_bank_pf, high_line, high_bank_pf, share, packet, vdd, vref):
    """(base trim code, codes left below the low end, codes left above the high end), with the
    code that leaves the most room at the tighter end, and of equals the one that places the
    top of the range nearest its target code."""
    def rank(code):
        low, high = ends(low_line, low_bank_pf, high_line, high_bank_pf, code, share, packet,
                         vdd, vref)
        return -min(low, high), abs(LAST_CODE - high - HIGH_TARGET_CODE)

    cbtrim = min(range(2 ** bench.CBTRIM_BITS), key=rank)
    return (cbtrim, *ends(low_line, low_bank_pf, high_line, high_bank_pf, cbtrim, share, packet,
                          vdd, vref))
