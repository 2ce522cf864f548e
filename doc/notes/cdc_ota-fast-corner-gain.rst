OTA gain at the fast corner in boost
====================================

With the boost of doc/notes/cdc_ota-boost-settling.rst (tail 12 units, sinks 8.8) the discharge
bench's sampling error at setting 8 was -2.15% at fast and -1.13% at slow once CS carried the
pad's capacitance. Both came from the OTA, at opposite ends.

At fast the boost current is 1.7 times that at tt, so the sinks ran at 14.9 uA with a saturation
voltage of 0.149 V, while the cascode gate, an hv diode stacked on a narrow lv diode, followed
the lv threshold down and left the folding nodes at 0.097 V. The sinks sat in triode (12 uS of
output conductance against 77 uS of cascode gm), and the hv cascodes still needed about 0.3 V to
reach their output resistance with plate A at 0.30 to 0.48 V. The DC gain in boost was 370 to
660 over that range, against 1060 to 2430 at tt. At slow the loop settled with a time constant
of about 0.75 us, so 3.8 us of PHI2 left about 1% of each step.

The boost now has its own cascode-gate branch. A replica of the sinks at VBN is fed with one
boost unit, a little below its saturation current, and an hv diode at a few times the cascodes'
current density sits on it, so that the folding nodes follow the sinks' saturation voltage
(0.16, 0.16 and 0.20 V at fast, tt and slow) instead of the lv threshold. A switch on BOOST
takes the replica out in normal bias, where the old stack alone sets VCN. The hv cascodes are
40 um by 2 um, and their diode in the normal stack was scaled with them, so the normal-bias
folding nodes stay where they were (0.126 V at tt against 0.125). The boost tail is 16 units
and the sinks take 11.2, which brings the slow corner's settling back.

DC gain in boost over plate A, from a scratch deck of cdc_bias and cdc_ota:

======== ====================== ======================
Corner   Before, 0.32 to 0.45 V After, 0.32 to 0.45 V
======== ====================== ======================
fast     370 to 620             850 to 2500
======== ====================== ======================

Attempts that were not kept, all on the same scratch decks:

* lv NMOS cascodes with the replica bias gave a gain of only 300 to 700 at every corner.
* Sinks twice as wide (64 um) with a doubled sink diode lowered the gain at fast.
* 20 um cascodes at L = 2 um with the replica bias met the gain at tt and slow, but at fast
  the frames still read -1.27% at setting 8.

Discharge bench, schematic, sampling error at settings 8 and 0, with the thick-oxide switches of
doc/notes/cdc_cbase-nint-switch-leakage.rst:

======== ================ ================
Corner   Before           After
======== ================ ================
tt       -0.52%, -0.14%   -0.38%, -0.11%
slow     -1.13%, -0.21%   -0.37%, -0.13%
fast     -2.15%, -0.44%   -0.83%, -0.21%
======== ================ ================

In boost the OTA and the bias's boost branch draw 25.6 uA from VDD at tt in a DC operating point,
against 19.9 uA with the 12-unit tail and 11.2 uA with the earlier 7-unit tail. Over the four
PHI2 phases (15.2 us) of a 4.416 ms frame that is 106 nW, against 82 nW and 46 nW.
