Full scale moved with temperature at the fast corner
===================================================

A part is trimmed once at test, at 27 C, 1.2 V and 3.3 V. With TRIM picked there and held, the
nominal fast part read full scale 487.4 to 490.4 at the fast corner (ff, 70 C, 1.32 V, 3.6 V)
against 513.5 to 515.3 at the tester, 5% lower and outside 496.64 to 527.36. The discharge bench
had picked TRIM again at each corner's own temperature, which hid the drift.

Cause
-----

The packet is k Cref V_X, with V_X taken at the end of PD2. At ff, X ended PD2 17.4 mV above VREF
at 27 C and 33.3 mV above at 70 C, and the packet step at TRIM 8 grew from 0.8550 to 0.8975 mV.
The supplies moved it by under 2 mV (31.7 mV at ff, 70 C, 1.2 V and 3.3 V).

The OTA's folding nodes sat at 25 to 34 mV at the end of PD2 at the fast corner, 68 to 80 mV at
ff and 27 C, 118 to 141 mV at tt and 195 to 221 mV at slow. The normal-bias cascode gate came
from an hv diode stacked on a narrow lv diode, so it followed the lv threshold down at ff and
when hot, and the weak-inversion sinks, which need about four thermal voltages of drain
voltage, were in triode. Their currents then depended on the folding nodes' voltages, which
differ between the diode side (near 1.2 V) and the output side (near 0.3 V), and the OTA held
the follower loop at an offset that grew with temperature. With packets running the OTA holds
the mean of X over a cycle, not its value at the end of PD2, so an offset in the loop shows
directly in V_X.

A scratch copy of the reduced extraction, with a bench source shifting only the cascodes' gate
(diagnosis only), gave X's end offset at fast and at ff and 27 C, in mV:

============  ===================  ==================  =========
Shift         Folding nodes, fast  End offset, fast    ff, 27 C
============  ===================  ==================  =========
none          25 to 34             33.4                17.4
+50 mV        49 to 56             24.7                15.5
+100 mV       80 to 86             20.4                15.0
+150 mV       115 to 121           18.8                14.9
+200 mV       151 to 157           18.4                14.8
============  ===================  ==================  =========

Above about 110 mV at fast the offset no longer depends on the bias, and what remains between
27 and 70 C (about 4 mV) is the follower's overshoot after each packet.

Fix
---

The normal cascode gate is now a single hv diode (0.3 um by 12 um) from VCN to VSS. It runs at
about 400 times the cascodes' current density, so the folding nodes sit a fixed number of
thermal voltages above VSS instead of an lv threshold. The pmos cascode gate's sink is a copy of
that diode, and a small lv sink at VBN (0.3 um by 3.6 um) lowers it in boost, where the old
stack's lv diode had done so. The boost cascode feed is 3.6 um instead of 4 um, because the new
diode draws less of it in boost than the old stack did.

Folding nodes and X's end offset on the extraction of that layout (packet runs of the discharge
bench, TRIM 8, one run each), in mV:

============  ==============  ==========
Condition     Folding nodes   End offset
============  ==============  ==========
fast          120 to 126      18.8
ff, 27 C      135 to 146      15.1
tt            141 to 162      20.0
slow          137 to 164      21.3
============  ==============  ==========

The nominal fast part then trimmed to TRIM 8 at 517.4 to 519.2 and read 511.0 to 513.8 at the
fast corner. In the 40 mismatch samples at fast (``signoff sim signoff/cdc.toml discharge
--corner fast``) 8 of the 80 values stayed below 496.64, the worst 492.21. The held figure moved
by +0.2 to -2.7% from the tester's, and the fall grew with X's end offset at the tester: samples
that ended PD2 9 to 12 mV above VREF at 27 C rose by 1.0 to 2.4 mV at 70 C, those at 18 to 20 mV
by 3.4 to 8.3 mV. A bench source in series with the OTA's + input (5 mV either way, diagnosis only)
moved the end offset by the same 5 mV and left its rise with temperature as it was, so the part
that moves is the loop's overshoot after each packet, not the OTA's static offset.

That overshoot falls as the OTA's normal current rises. On scratch copies of the extraction, the
OTA's tail and its sink and cascode feeds at 1.5 times their current took X's end offset from
15.1 to 9.3 mV at ff and 27 C and from 18.8 to 11.4 mV at fast, and its rise from 3.6 to 2.1 mV;
at twice the current the rise stayed at 2.0 mV and the discharge margin fell to about 53
degrees at slow. The tail is now 45 nA (9 um by 2 um) and both feeds 3 um by 8 um. On the drawn core,
core_pm gives 57.8, 57.3 and 68.2 degrees at tt, slow and fast and ota_pm's discharge margin
60.4, 59.8 and 71.5 degrees.

With it, the nominal fast part trims to TRIM 9 at 510.6 to 512.4 and reads 506.5 to 509.6 at the
fast corner, and in the 40 samples 2 of the 80 values stay below 496.64: sample 24 reads 494.72
(505.0 at the tester, X's end offset 13.9 and 19.5 mV) and sample 5 reads 496.4 (503.1 at the
tester, where TRIM 11 leaves both settings low and the neighbouring code, also checked, missed by
more). The setting-8
sampling error also falls from -0.46% at ff and 27 C to -0.81% at fast, 0.35% of the fall.

Attempts
--------

On scratch copies of the reduced extraction (frames and packets of the discharge bench at fast
and at ff and 27 C, full scale at TRIM 8):

* The single hv diode at 0.3 um by 3 um and by 6 um left the folding nodes at 68 to 75 and 89
  to 95 mV at fast; 12 um was kept.
* With the pmos cascode sink a plain copy of the new diode, the pmos loads were left with 0.13 V
  in boost at fast and the sampling error at setting 8 fell from -0.82% to -1.02%. The sink at
  VBN brought it to -0.95%, and the smaller boost feed to -0.81%. A boost replica of 2.8 or
  3.6 um instead of 3.2 um, or a boost sink feed of 6.4 um instead of 5.6 um, left it at -1.00,
  -0.83 and -1.48% at fast.
* A smaller capacitor in the follower gate's lead-lag (9 um and 7.5 um square against 12.8 um)
  took the rise of the end offset down to 0.8 and 0.4 mV, but left the discharge loop's margin
  at 44 and 35 degrees at tt, and was not kept.
* A larger FG-to-X capacitor (7.9 um square) lowered the end offset by about 2 mV at both
  temperatures and left its rise as it was. So did a series resistor of 2 to 10 MOhm between X
  and Cref's switch, and a follower twice as long or twice as wide. 0.3 and 1 pF from X to VSS
  lowered the offset but not its rise, and took the discharge margin to 45 and 31 degrees.
