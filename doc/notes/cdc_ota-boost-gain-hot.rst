Setting-8 sampling step falling with temperature at ff
======================================================

The last fast full_scale value below 496.64 is sample 5 at setting 8 in the CI run on commit
61b8397 (``signoff sim signoff/cdc.toml discharge --corner fast``): TRIM 11 reads 503.89 at the
tester (ff, 27 C, 1.2 V and 3.3 V) and 496.41 at the fast corner (ff, 70 C, 1.32 V and 3.6 V),
1.48% lower (496.55 and 1.45% in the CI run on commit 535b2b2, which reads the packet step to
seven digits). Reading the logs of the first run, the fall has two parts of about the same size:

* the packet step grows by 0.72%, while X's end of PD2 rises from 6.48 to 8.06 mV above VREF
  (doc/notes/cdc_ota-normal-cascode-bias.rst);
* the frame rise per pF at setting 8 falls by 0.77% (109.425 to 108.579 mV), against 0.11% at
  setting 0.

Of the 32 fast samples whose frame logs a scratch script could read, those whose low frame at
setting 8 left plate A within 15 mV of where it started lost 0.56 to 0.77% of the setting-8 rise
from the tester to the fast corner, and those whose low frame rose by 50 mV or more lost 0.17
to 0.36%. Sample 5's bank came out the largest of the run (the range check gives it the lowest
CBTRIM, 49), so its low frame hardly rises.

Cause
-----

The sensor (24.8 and 25.8 pF in this sample's two frames) and the bank's selected units sit on
the OTA's input at the end of PS2, when the sensor is let go, and the charge that each sample
moves grows with the input's voltage then, weighted by their capacitance together, several times
Cint. Any change of the virtual ground between the two frames therefore reads as a change of the
rise per pF. The OTA runs in boost
in PS2, and its DC gain falls steeply as plate A nears VREF, where the nmos side of the output
has least room. A scratch DC sweep of the extracted cdc_core with cdc_bias in boost, with sample
5's mismatch, gave:

==============================  =====  =====  =====  =====  =====
Plate A                         0.28   0.30   0.32   0.35   0.40
==============================  =====  =====  =====  =====  =====
ff, 70 C, 1.32 V (fast)         367    640    1025   1605   2457
ff, 27 C, 1.2 V (tester)        1047   1654   2203   2946   3739
==============================  =====  =====  =====  =====  =====

In normal bias it is 818 against 2285 at 0.30 V and 1360 against 3499 at 0.40 V, so the OTA has
about 2.5 times less gain at ff and 70 C than at ff and 27 C in both biases. In sample 5's frames
(copies of the run's decks, rerun) the virtual ground at the end of the first PS2 sits 41 uV
lower in the high frame than in the low one at fast and 15 uV lower at the tester, and the first
sample's step per pF is 27.324 mV against 27.444 mV, 0.44% smaller.

In the same sample's packets (cycle at 236 us of the held and tester runs, rerun with FG saved),
X dips to 0.198 and 0.190 V when Cref joins it, peaks at 0.312 and 0.309 V about 2.3 us into
PD2 and ends PD2 at 0.3082 and 0.3066 V. FG ends PD1 48 mV below X at fast and 11 mV above it at
the tester, so at fast FG starts each packet lower and swings 127 mV against 112 mV, and the
charge balance at FG (doc/notes/cdc_core-x-end-offset.rst) leaves X higher for longer.

Attempts
--------

On scratch copies of sample 5's extracted netlist and frames; the figure is the change of the
setting-8 rise from the tester to the fast corner, -0.77% as built:

* The boost cascode-gate diode (Xmn_vcnb) 6 um and 10 um wide instead of 4 um, which lowers the
  folding nodes in boost by 15 to 30 mV: -0.66% for both, and the DC gain at 0.30 V rose to 943
  at fast (10 um). The nominal frames lost 0.05 and 0.09% of their rise at tt and 0.06% at
  fast, so neither was kept.
* The nmos cascodes 60 um wide: -0.34% against -0.37% on the nominal fast part (sample 5's
  tester run stopped on a time step); 80 um wide or 1 um long lowered the DC gain at 0.30 V to
  477 and 594.
* The pmos cascodes 1 um long or the pmos loads 2 um long: -0.78% and -0.81%.
* The boost tail at 12 uA instead of 16 uA: -1.20%. The sinks' boost feed 4.8 um or 4.2 um
  instead of 5.6 um: -2.39% and -7.98%. The sinks 48 um wide: -2.01% (their current rose with
  the ratio); with their diode, the replica and the pmos cascode gate's sink scaled with them,
  the DC gain at 0.30 V was 790 at fast and 1985 at the tester.

On the packet side, copies of sample 5's held and tester packet runs, read at seven digits
(doc/notes/bench-discharge-print-precision.rst), give a packet step 0.681% larger at fast than at
the tester as built. The OTA's tail at 67.5 nA alone gave 0.558% (X's end 2.34 and 3.60 mV above
VREF), the FG-to-X capacitor 7.9 um square 0.583%, and the follower as an hv NMOS 0.595%
(0.277% against 0.422% on the nominal fast part), but its gate then reached 0.97 V in the
nominal slow part's packets, with VDD at 1.08 V. In sample 5 each left X's end rising by 1.26 to
1.47 mV from 27 to 70 C, against 1.58 mV as built, and none was taken into the design: the
larger tail adds power, and at twice the current it had taken the discharge margin to about 53
degrees at slow; the larger capacitor was not run at the other corners; the hv follower leaves
the OTA little headroom at slow.

No device size on the output's nmos side raised the gain near VREF at 70 C without costing the
other corners. Not tried: more DC gain at the bottom of plate A's range by gain boosting the
cascodes, and a switch that returns FG to its idle level in PD1, which would take the FG swing
out of X's end offset. The row stays in ``signoff/pending``.
