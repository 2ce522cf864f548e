Switch leakage at X, CREF and NINT
==================================

X, CREF and NINT hold charge that is counted. Whatever X loses, the follower replaces and the
mirror copies into NINT for the whole count, and whatever NINT gains or loses between packets adds
to the count directly. X's own load is budgeted at 45 pA (2% of the 2.3 nA mean packet current)
and NINT's total leakage at 1 pA at 70 C.

At the fast corner (ff, 1.32 V, 3.6 V, 70 C) an off lv NMOS with its gate at 0 V and 0.3 V across
it leaks 2.9 nA at 0.15 um by 1 um. With its source at VREF instead, so that its gate sits 0.3 V
below the source, the same device leaks 1.2 pA with 0.9 V across it. The thick-oxide NMOS
(sg13_hv_nmos, 0.3 um by 0.45 um) leaks 1.8 pA with its gate at 0 V and 0.3 V across it, and a
few femtoamperes with its gate 0.3 V below the source. Its on resistance passing VREF with a
1.08 V gate at the slow corner is about 650 kOhm, which settles Cref in about 40 ns.

Every switch that touches one of the three nodes was measured with a 0 V meter in a scratch copy
of the discharge bench's netlist at the fast corner, in the idle run (NINT lifted as in a count,
PD2 never pulsed, setting 8, TRIM 8) and averaged over 16 cycles. A positive current leaves the
node through the switch.

.. list-table::
   :header-rows: 1

   * - Switch (block)
     - Node, far side when off
     - Across when off
     - Before (lv)
     - After
   * - Xmn_cref_x (cdc_core)
     - X, CREF at VSS
     - 0.3 V, gate at the low side
     - 2230 pA
     - 1.9 pA (hv 0.3/0.45)
   * - Xmn_cref_gnd (cdc_core)
     - CREF, VSS
     - V_X in PD2
     - 2270 pA, about 24 fC a packet
     - -5.4 pA (hv 0.3/0.45)
   * - Xmn_x_preset (cdc_core)
     - X, VREF
     - X - VREF, gate 0.3 V below
     - 0.18 pA
     - 0.05 pA (unchanged)
   * - INM through Xmn_inm_x (on)
     - X, OTA input gate and xmint
     - none
     - 31 pA
     - 9.9 pA
   * - Xmn_fg_off (cdc_core)
     - FG, VSS (not counted, loads the OTA output)
     - about 0.6 V
     - 147 pA
     - 1.7 pA (hv 0.3/0.45)
   * - xmnrst (cdc_integrator)
     - NINT, VREF
     - 1.0 V, gate 0.3 V below
     - 5.1 pA
     - below 0.01 pA (hv 1/0.45)
   * - xmint (cdc_integrator)
     - NINT, INM at VREF
     - 1.0 V, gate 0.3 V below
     - 9.6 pA, into X
     - below 0.01 pA (hv 2/0.45)
   * - xmn of each cdc_cbase_topsw, five (cdc_cbase)
     - NINT, unit top at VREF
     - 1.0 V, gate 0.3 V below
     - 38 pA each, 191 pA in all
     - 0.27 pA with xmcs2 (hv, doc/notes/cdc_cbase-nint-switch-leakage.rst)
   * - xmcs2 (cdc_cbase)
     - NINT, sensor T middle at VREF
     - 1.0 V, gate 0.3 V below
     - 19 pA
     - see the row above
   * - xin1 gate (cdc_comparator, reported only)
     - NINT, thick-oxide gate
     - none
     - 0.4 pA
     - 0.5 pA
   * - cdc_mirror output (idle)
     - NINT, VDDH
     - about 2.3 V
     - -1145 pA (into NINT)
     - -5.4 pA (into NINT, doc/notes/cdc_mirror-idle-leakage.rst)

The follower now supplies 10.4 pA to X at the fast corner, against 2.27 nA before. Most of what
is left is the gate current of the OTA's input pair.

The mirror's idle output was the leakage of its output units at zero gate voltage, 58 pA at
this corner once X stopped leaking, and the bank's five top switches and the sensor's T switch
on NINT lost 210 pA to the bulk. The mirror's longer units and the park of MIN at VDDH, and
thick-oxide switches in the bank, brought both to a few picoamperes (notes of cdc_mirror and
cdc_cbase). The discharge bench at the fast corner then gave idle_drift_pct 0.43 and
packet_error_pct 2.1 (`signoff sim signoff/cdc.toml discharge --corner fast --samples 0`,
schematic).
