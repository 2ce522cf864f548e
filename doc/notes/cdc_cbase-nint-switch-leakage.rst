Bank switches leaking from NINT
===============================

During the count NINT sits 0.5 to 1 V above VREF, and the five switches that join the unit tops
to NINT and the sensor T's switch on NINT were lv NMOS (4 um and 2 um by 0.13 um). In the idle
run of the discharge bench at the fast corner they took 198 pA out of NINT together (36 pA for
each top switch, 18 pA for the sensor's), and 26 pA at tt, measured with 0 V meters on their
NINT terminals in a scratch copy of the netlist and integrated over the 16 quiet cycles.

The current does not cross the switch. A scratch deck at the fast corner showed an off
lv NMOS 4 um by 0.13 um with its gate at 0 V and its drain at 1.2 V losing 25 pA to the bulk
whether its source sat at 0.3 V or at 1.2 V, and 27 pA at L = 0.5 um. The loss follows the
gate-to-drain voltage, not the voltage across the switch, so holding the far side of the switch
near NINT's level during the count would not have removed it. An hv NMOS 20 um by 0.45 um lost
0.05 pA in the same place.

The switches on NINT are now sg13_hv_nmos at L = 0.45 um, 4 um for the 5 pF, 2.75 pF and 5.5 pF
units, 8 um for the 11 pF unit, 16 um for the 22 pF unit and 24 um for the sensor. At the slow
corner the hv NMOS is near threshold with its gate at VDD and its source at VREF (26 kOhm for
4 um by 0.45 um, against 3.4 kOhm at tt and 1.8 kOhm at fast), so the widths follow the units.

In the sensor's T the hv switch on NINT is driven from ps2_cs and the lv switch on CS from PS2,
so that the switch on CS closes first and opens first. With the order reversed, the hv switch's
channel charge followed the sensor and the frames at the fast corner lost a further 5 mV of
pedestal.

Bank leakage from NINT in the idle run, schematic, NINT near VDD:

======== ============ ===========
Corner   lv switches  hv switches
======== ============ ===========
tt       26 pA        0.10 pA
fast     198 pA       0.27 pA
======== ============ ===========

With the bank's loss gone, NINT now gains what the mirror leaks in idle (about 30 pA at tt and
60 pA at fast, from NINT's rise in the idle run), which the lv switches had been cancelling at
tt. The discharge bench's idle_drift_pct is
2.24 at tt and 4.83 at fast, from the mirror (doc/notes/cdc_mirror-idle-leakage.rst).

Attempts that were not kept, each run as the discharge bench's setting 8 frames in scratch copies:

* Doubled hv widths on the tops and the sensor moved the pedestal at fast by a further 24 mV
  and gave -1.67% of sampling error there.
* One hv switch between NINT and a bus that carried all the units and the sensor through their
  lv switches gave -2.0% of sampling error at slow with 32 um, and at fast it moved the pedestal
  by a further 4 to 6 mV with 32 um and 14 to 15 mV with 96 um, the latter opening 20 ns after
  the lv switches.

Frame rise of the low sensor (Cb + 0.5 pF, CBTRIM 32) in the discharge bench, which carries the
pedestal, before the change and with the switches and the OTA of
doc/notes/cdc_ota-fast-corner-gain.rst:

======== ================ ================
Corner   Before, s0 / s8  After, s0 / s8
======== ================ ================
tt       57.2 / 58.8 mV   53.6 / 52.8 mV
slow     53.6 / 55.1 mV   51.9 / 51.4 mV
fast     58.4 / 70.8 mV   51.0 / 51.2 mV
======== ================ ================

With the new OTA and the old lv switches the same frames read 55.7 and 56.6 mV at fast, so the
hv switches take 4.7 mV (setting 0) and 5.4 mV (setting 8) of pedestal there, about 6 codes, and
the rest of the change at setting 8 is the OTA's offset, which multiplies Cs + Cb.
