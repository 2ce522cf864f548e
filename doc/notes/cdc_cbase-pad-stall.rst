Sensor switches and the kit pad
===============================

The first whole-converter transients stopped with "timestep too small" at the first PHI2 of the
first sample, at the internal node of a diode in the kit's analog pad (sg13g2_IOPadAnalog). The
same stop was reproduced with the pad alone and CS driven by a 0.8 ns ramp: the area diode
``darea`` of the secondary protection (series resistance, 0.7 us transit time and a soft
breakdown) cannot follow a step of a few hundred millivolts in under a nanosecond in ngspice. The
same ramp over 5 ns or more runs through.

The switches at CS in cdc_cbase now take their gates from weak inverters (0.15/6 um), which give
edges of about 7 ns. The change also lowers the switching charge on the sensor line. In the
sensor's T the switch on CS (xmcs1) has since been moved to PS2 itself, so that it closes and
opens while the thick-oxide switch on NINT (xmcs2, on the weak inverter) is open. CS then moves
with the slow edge of xmcs2 and sees only the charge sharing with the T's middle node on the
fast one. This order was not run with the pad model. At a relative
tolerance of 1e-4 the run still stopped at the same point, so the whole-converter benches run at
1e-3, where it passes.

Longer runs still stopped, at other times and on the pad's large diodes (``sg13g2_DCNDiode``)
as well, at the slow and fast corners even with the smaller steps of a retry. The
whole-converter benches therefore load CS with the pad's capacitance, 0.263 pF from an AC run of
sg13g2_IOPadAnalog at 0.15 V and typical, as a bench capacitor. The pad's leakage (54 pA at
0.15 V and 27 C in the same run) is left out; CS sees it only while it is sampled.
