The boost mirror's mismatch left one slow sample's sampling short
===================================================================

After the mirror's shared cascode node (``cdc_mirror-shared-cascode.rst``) the discharge bench
at slow with 40 mismatch samples (``signoff sim signoff/cdc.toml discharge --corner slow
--samples 40``, drawn core of commit 186f1db) missed full_scale in one sample: sample 15 read
526.46 at setting 0 and 487.93 at setting 8 after the trim. Its frames rose 90.20 mV/pF at
setting 0 but 83.59 mV/pF at setting 8, where the nominal run gives 90.48. The netlist change
had moved the random draws: in the CI run on commit 8b2fac6 the same sample number was clean,
and sample 39 missed (496.20) with settings 0 and 8 5% apart, the same kind of miss.

Cause
-----

Frame runs of sample 15 with a 0 V source in series with the OTA's output cascode and one of
its folding sinks (scratch copies of the sample's netlist, one run each) showed the OTA's boost
at half strength: 3.17 uA in the sink at the end of the PS2 phase against 6.52 uA in the nominal
run and 6.69 uA in sample 29, so the setting-8 samples, which move the most charge, had not
settled by the end of PS2. Sources in the bias block gave the cause: the current from the boost
source (``xbs``) into the 1:5 boost mirror was 125 nA in sample 15 against 140 nA in sample 29,
but the mirror gave 308 nA against 632 nA. Its units were 1 um by 0.5 um (``xbd``) and five of
5 um by 0.5 um in all (``xbo``), chosen short for speed, and at these currents a few millivolts
of threshold mismatch move the ratio by tens of percent. In sample 4 (87.45 mV/pF) the boost
line's own reference (``xbl1``, ``xbl3``) was 21% low as well.

Fix and runs
------------

The mirror units are now 3 um by 1.5 um (``xbd``) and 15 um by 1.5 um in five fingers
(``xbo``), nine times the area at the same W/L. Frame runs of the discharge bench at setting 8
(sensors 0.5 and 1.5 pF above the base, one run each) on the sample netlists with these sizes
gave, in mV/pF:

============================  ===========  ===========
Run (reltol 1e-3)             Before       After
============================  ===========  ===========
slow nominal                  90.48
slow sample 15                83.59        87.78
slow sample 4                 87.45        87.99
slow sample 14                88.76        89.80
slow sample 6                 88.77        89.82
============================  ===========  ===========

The mismatch draws stay with their devices when only sizes change, so the same samples can be
compared. Samples 15 and 4 are still about 3% short; their remaining shortfall sits in the boost
line's reference (``xbl1``, ``xbl3``).

Four times the area for ``xbl1`` (2/8 um) and ``xbl3`` (4/8 um) at the same W/L was tried as
well. It brought sample 15 to 88.45 and sample 4 to 88.24 mV/pF (reltol 1e-4), but the longer
units carry more current at the same W/L: the boost line's reference rose from 10.5 to 16.7 nA at
tt and from 18.2 to 22.7 nA at fast, the OTA's boost current with it, and the frames then rose
less, not more. The 40-sample run at fast gave sampling_error_pct -1.101 at setting 8 (limit
-1), against -0.822 before, and at tt -0.67 against -0.38. That change was taken back.

With the mirror alone the boost current is unchanged (IBN_BST at the end of PS2 within 1 mV of
its earlier level at tt, slow and fast, nominal), and the larger gates delay the boost a little:
IBN_BST comes within 10% of its level 0.21 us after PS2 rises at slow (0.165 us before), 0.141 us
at tt (0.115) and 0.128 us at fast (0.114).
