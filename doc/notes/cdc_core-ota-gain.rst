OTA gain with lv NMOS cascodes
==============================

With lv NMOS cascodes and sinks the folded cascode reached only 40 to 47 dB of DC gain at normal
bias against the 66 dB needed. The lv NMOS has a very low threshold (10 nA per square near
Vgs = 0) and an intrinsic gain of only 45 to 60 in weak inversion, so the NMOS side set the output
resistance. The threshold also defeated the cascoded sink reference, whose diode sat at 56 mV,
below the drain voltage that its cascode had to hold.

The NMOS cascodes are now sg13_hv_nmos (intrinsic gain about 170 at L = 1 um), with the sinks at
L = 2 um, and the cascode gate comes from an hv diode stacked on a narrow, long lv diode so that
the sinks keep about 130 mV of drain voltage. The sink reference is a plain diode. The gain is now
65 to 69 dB over an output of 0.30 to 0.83 V at VDD = 1.08 V (60 dB at 0.25 V).
