Sampling step short at the slow corner
======================================

At slow (ss, 1.08 V, 0 C, MIM and rhigh at wcs) the discharge bench's frame rise at setting 8
came out at 83.45 mV/pF against 4 VREF / Cint = 90.91, 8.2% short. Comparing NINT in the bench's
two frames at the end of each PHI2 showed two causes:

* The loop settled with a time constant of about 1.25 us instead of Cs + Cb over gm. The folding
  sinks carried 4 units of the boost bias against 3.5 in each input device, so the cascodes ran
  at 0.44 uA and about a sixth of the signal current went into the sinks' output conductance.
* The DC gain was only about 380 with plate A near VREF. The boost feed of the cascode gate
  lifted VCNM, and with it the folding nodes, to 0.28 V, so the hv NMOS output cascode had 0.05
  to 0.12 V across it and sat in triode. The charge left on Cs + Cb by that error grows with
  every sample and alone cost about 3% at setting 8.

The boost tail is now 12 units instead of 7, the sinks' boost feed 2.2 units instead of 1 (sinks
at 8.8 units, cascodes at about 2), and the boost feed of the cascode gate is halved. All three
are boost-only devices, so the normal bias, and with it the discharge loop and the packet step,
is unchanged (0.8625 mV against 0.86125 at slow).

Discharge bench, schematic, setting 8, frame rise against 4 VREF / Cint:

======== ============ ============
Corner   Before       After
======== ============ ============
tt       -1.25%       -0.46%
slow     -8.20%       -1.09%
fast     -0.67%       -2.32%
======== ============ ============

At fast the larger boost leaves the folding nodes near 0.13 V, where the sinks start to leave
saturation, so the gain error there grew. The figures above were taken before the bench loaded
CS with the pad's capacitance, after which the same OTA read -1.13% at slow. The boost cascode
bias, the cascodes and the tail were changed again for both corners
(doc/notes/cdc_ota-fast-corner-gain.rst).

A cascode gate made from an hv diode at 20 times the cascodes' current density on a copy of the
sinks (gate at VBN, sized for 1.2 times its current), with 4 um sinks and cascodes, met 1% at
tt, slow and fast at settings 0 and 8 in scratch runs (worst -0.89% at fast, setting 8). In
normal bias, however, it left the folding nodes at 0.02 V at tt, and the packet step at slow
fell from 0.86 to 0.57 mV, so it was not kept.
