OTA phase margin with the sensor off NINT and when cold
======================================================

In the PHI1 half of every sample cycle INTEG is on, the sensor and the bank are off NINT and
the boost is off, so the OTA is closed around Cint alone with a feedback factor near 1. ota_pm
had opened the integrating loop only in PS2 at setting 8, where the factor is about 0.2, and ran
at tt, slow and fast only. With the PHI1 case added and the fast transistors and bcs passives
run at 0 C as well, the extraction of the layout with the 45 nA tail (commit 3d49982) gave, in
degrees, from ``signoff sim signoff/cdc.toml ota_pm --corner CORNER`` (``--corner fast --at
temp=0`` for the cold row) and ``signoff sim crossings/crossings.toml ota_pm --corner
ss_passives_bcs`` for the crossing:

=====================================  ===========  ====================
Corner                                 PHI1         Discharge, 10 nA
=====================================  ===========  ====================
tt                                     53.4         60.4
slow                                   47.4         59.8
fast                                   71.9         71.5
ff, 0 C, 1.32 V / 3.6 V, bcs           53.6         56.7
ss, 0 C, 1.08 V / 3.0 V, bcs (cross)   46.6         50.7
=====================================  ===========  ====================

Cause
-----

The non-dominant poles of the folded cascode (the folding nodes, the pmos cascode sources and
the load mirror) move with the current in its folded branches, while the crossover moves with
the input pair's transconductance. The sinks were fed at 3/8 of the 10 nA reference and
mirrored 8 times, about 30 nA each, against 22.5 nA in each input device, so the branches
carried about 7.5 nA. The operating point of ota_pm put the cascodes at 16.4 nA at tt and 8.3
nA at slow against 22 and 15 nA in the input devices. The fast corner kept its margin only
because its sinks run at 146 nA: VBN sits at 19 mV there, where the diode's drain voltage is
under one thermal voltage and the mirror ratio grows. The 45 nA tail had raised the crossover
and left these poles where they were, and at 0 C with bcs resistors the bias current and the
crossover are at their highest.

Fix
---

The sinks' normal feed is 4.5 um by 8 um instead of 3 um, so the sinks carry 1.5 times their
former current and the cascodes 30.8 nA at tt and 18.0 nA at slow. The folding nodes fall by 6
to 18 mV (133, 139 and 132 mV at fast, tt and slow in discharge), still above the sinks'
saturation voltage. The tail, the cascode gate's diode and the boost feeds are as they were.
The layout keeps its outline (142.7 x 207.9 um).

ota_pm on scratch copies (schematic, worst case of each configuration), in degrees:

=============  ==================  ==================  ==================
Feed           PHI1, tt / slow /   Discharge 10 nA,    Discharge 10 nA,
               ss bcs cross        tt / slow           ss bcs cross
=============  ==================  ==================  ==================
3 um           54.6 / 49.6 / 48.9  63.3 / 63.0         55.6
4.5 um         63.9 / 61.3 / 60.5  71.3 / 71.5         66.8
6 um           68.9 / 67.3 / 66.5  75.3 / 76.0         71.9
=============  ==================  ==================  ==================

6 um would add about 73 nW at tt against 37 nW for 4.5 um, and 4.5 um already leaves 60
degrees at the worst corner on the extraction, so 4.5 um was taken. On the extraction of the
new layout the PHI1 margin is 64.4, 61.3 and 74.3 degrees at tt, slow and fast, 64.2 at ff and
0 C and 60.5 at the ss crossing with bcs passives, and the discharge margin at 10 nA 69.7,
70.7, 73.1, 66.0 and 63.6 degrees. core_pm on the drawn core reads 67.2, 68.6 and 69.8 degrees
at tt, slow and fast.

The other rows that the OTA bears on, from ``signoff sim signoff/cdc.toml BENCH --corner
CORNER`` on the extraction, before and after (before: the CI run on commit 75e2980):

========================================  ======================  ======================
Row                                       3 um                    4.5 um
========================================  ======================  ======================
full_scale, 40 samples, tt                502.7 to 522.8          502.3 to 523.8
full_scale, 40 samples, slow              497.4 to 522.1          498.4 to 522.3
full_scale, 40 samples, fast              494.7 to 521.9 (2 low)  496.4 to 520.4 (1 low)
packet_error, tt / slow / fast            4.05 / 4.11 / 3.63%     3.94 / 4.03 / 3.59%
sampling_error, tt / slow / fast          -0.32 / -0.34 / -0.81%  -0.30 / -0.37 / -0.81%
range_margin, tt / slow / fast            7.8 / 10.5 / 5.1        8.2 / 11.1 / 5.0
power at tt                               0.473 uW                0.509 uW
========================================  ======================  ======================

The fast value still below 496.64 is sample 5 at setting 8 (496.41). It trims to TRIM 11 at
506.18 and 503.89 at the tester, and its held figure falls as before. At the crossing with wcs
passives (ff, 70 C) the nominal part trims to TRIM 3 and reads 502.06 to 504.09 and 502.06 to
504.00 with the 3 and 4.5 um feeds, with packet_error 3.53 and 3.49%. The loop gain at 20 Hz
in PHI1, about the OTA's own gain, is 69.6 dB at tt and 74.9 dB at slow on the extraction.
