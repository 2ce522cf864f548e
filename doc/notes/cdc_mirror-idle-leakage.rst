Mirror idle output leakage
==========================

Between packets the mirror should put nothing on NINT. With X's switches made thick-oxide, the
follower draws only about 11 pA from MIN at the fast corner (ff, 3.6 V, 70 C), far below the
input fingers' own current at zero gate voltage, so MIN rests close to VDDH. Every output finger
then leaks its zero-bias current into NINT through its cascode: the 24 fixed fingers, the 8 of TRIM
bit 3 at TRIM 8 and the 7 parked trim fingers, whose gates sit at VDDH. With the first units
(1.2 um by 1.2 um) the mirror put 58 pA into NINT in the discharge bench's idle run, 5% of a
packet step every cycle.

Two things made up the 58 pA. About 36 pA was the zero-bias floor of the output fingers, and the
rest was the mirror copying MIN's slow recovery towards VDDH after the supply ramp
(doc/notes/cdc_mirror-min-recovery.rst).

Design
------

The units are now 0.4 um by 3.6 um. The floor scales with W/L, and 1/9 against 1 cuts it by
about seven times at the fast corner, while the unit keeps its 1.44 um^2, so the output keeps
46 um^2 at TRIM 8 and the input 92 um^2. All fingers have one width, so k = (24 + TRIM) / 64 is
still a finger count and the trim law is unchanged. The units need 70 to 100 mV more gate voltage at
the same current, which only lowers MIN.

The trim pass and park switches are 0.3 um by 2 um instead of 0.45 um long. An off pass switch has
MIN on one side and its parked gate at VDDH on the other, and at 0.45 um the three off ones put
about 12 pA into MIN at the fast corner during a count, which the mirror subtracts from every
packet.

MIN is parked at VDDH while FOLLOW is low by a long hv PMOS in cdc_follower, whose gate comes from
a cross-coupled thick-oxide level shifter driven by FOLLOW and FOLLOW_B. This removes the recovery
term and makes MIN the same at the start of every count.

Parking the cascode gates of the unused trim bits was not needed. With the longer units the
7 parked fingers leak about 1.5 pA together at TRIM 8. About 0.2 pA of that a branch does not
scale with the branch's finger count and comes from its cascode.

Results
-------

The mirror alone was simulated at its operating point with TRIM 8, NINT at VDD, IBN_CAS drawn at
the current the startup bench gives at each corner, and nothing drawn from MIN, so that MIN sits
at VDDH. Currents are into NINT.

.. list-table::
   :header-rows: 1

   * - Corner
     - Active finger, before
     - Parked finger, before
     - Total, before
     - Active finger, after
     - Parked finger, after
     - Total, after
   * - tt
     - 0.013 pA
     - 0.014 pA
     - 0.50 pA
     - 0.002 pA
     - 0.003 pA
     - 0.08 pA
   * - slow
     - below 0.001 pA
     - 0.001 pA
     - 0.02 pA
     - below 0.001 pA
     - below 0.001 pA
     - 0.01 pA
   * - fast
     - 0.92 pA
     - 1.00 pA
     - 36.3 pA
     - 0.13 pA
     - 0.21 pA
     - 5.7 pA

With the follower's 11.7 pA drawn from MIN at the fast corner, MIN settles 38 mV below VDDH and the
mirror gives 9.7 pA, of which 5.9 pA is X's own load copied at k = 0.5 (39.1 pA before).

In the discharge bench's idle run (setting 8, TRIM 8, 16 quiet cycles), with cdc_cbase's switches
on NINT made hv NMOS in a scratch copy so that the mirror is seen alone, a 0 V meter at the mirror
output read the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 28.4 pA
     - 0.09 pA
   * - slow
     - 0.01 pA
     - 0.02 pA
   * - fast
     - 57.8 pA
     - 5.4 pA

The fast figure after the change is below the 9.7 pA above because the park switch's channel
charge leaves MIN above VDDH when FOLLOW rises (7.6 mV at the first quiet cycle, 2.5 mV at the
last), which reverse-biases the output fingers. Over a long idle MIN settles at the 9.7 pA point.

During a count MIN stays 0.27 V or more below VDDH at the fast corner, so the floor plays no
part. Fitting the mirror's output to inputs of 1, 2 and 4 nA gives the standing offset that a
count sees: 5.6 pA before and 2.4 pA after at the fast corner, 2.1 and 0.6 pA at typical, 1.7 and
0.5 pA at the slow corner. The DC ratio at 2 nA moved from 0.5026 to 0.5005 at typical, 0.5020 to
0.5003 at the slow corner and 0.5050 to 0.5016 at the fast corner, and it stays within 0.03% of
these values for NINT from VDD - 0.45 V to VDD and VDDH from 3.0 to 3.6 V.

Discharge bench rows after the change (``signoff sim signoff/cdc.toml discharge --corner C
--samples 0``, schematic) are listed below, first with the netlist as it stands, then with
cdc_cbase's switches on NINT as hv NMOS in a scratch copy.

.. list-table::
   :header-rows: 1

   * - Corner
     - idle_drift_pct
     - packet_error_pct
     - idle_drift_pct, hv cdc_cbase
     - packet_error_pct, hv cdc_cbase
   * - tt
     - 2.08
     - -0.82
     - 0.08
     - 1.50
   * - slow
     - 0.30
     - 1.01
     - 0.00
     - 1.43
   * - fast
     - 19.0
     - -15.2
     - 0.42
     - 2.14

With cdc_cbase as it stands, NINT loses charge through that block's switches at every corner
except the slow one. The mirror's idle output used to cover part of that loss, 28 pA at typical,
which is why idle_drift_pct at typical was 0.15% before the change and is 2.08% now.
