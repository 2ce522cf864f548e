Discharge bench reading NINT to 10 uV
=====================================

The discharge bench wrote each measure to its log with ``echo "NAME = $&NAME"``, and echo rounds
to six significant digits. NINT sits near 1.2 V when the packets are measured, so it was read to
10 uV, and the packet step, NINT's change over eight packets divided by eight, only in steps of
1.25 uV: 0.15% of the 0.86 mV step at fast. Every packet step in the logs of the CI run on commit
61b8397 is a multiple of 1.25 uV, and the idle drift, NINT's change over 16 quiet cycles, a
multiple of 0.625 uV. Plate A's frames stay under 1 V and were read to 1 uV.

ngspice's own measure line in the same log carries seven digits. For sample 5 at fast, the
sample that misses full_scale, the measure lines give a step of 0.862625 mV at the tester and
0.868500 mV at the corner, where the bench had read 0.86250 and 0.86875 mV; its held full scale
at setting 8 would read 496.55 instead of 496.41, as the CI run on commit 535b2b2, with the fix,
then did.

Fix
---

The bench prints each measure with ``print``, which keeps the measure's seven digits (1 uV on
NINT, 0.015% of a packet step), as the model bench already did. ``tests/python/test_discharge.py``
checks that every measure is printed and none echoed, and that a step read from lines in
ngspice's format keeps the seventh digit. In that run the packet_error figures moved from
+3.94, +4.03 and +3.59% to +3.91, +4.09 and +3.66% at tt, slow and fast, and the least
full_scale value at slow from 498.4 to 497.5.
