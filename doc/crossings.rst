Crossed corners
===============

The rows are judged at tt, slow and fast, which move process, supplies, temperature and the
passives together. Each block's shortest bench was also run once at the corners where they
cross, from the configuration `crossings/crossings.toml`, which CI never runs, by

    signoff sim crossings/crossings.toml BENCH --corner CORNER

one run each (`crossings/run.sh`, or `make crossings`, runs them all). The OTA's margins below
come from the extraction of the present layout; the other figures come from the schematic of
earlier builds, as each section says.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Core / mirror supply
     - Temperature
     - MIM and resistors
   * - ss_hot
     - ss
     - 1.08 V / 3.0 V
     - 70 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V / 3.0 V
     - 70 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V / 3.6 V
     - 0 C
     - bcs
   * - ss_passives_bcs
     - ss
     - 1.08 V / 3.0 V
     - 0 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32 V / 3.6 V
     - 70 C
     - wcs

OTA phase margins
-----------------

ota_pm on the extracted cdc_core with the other blocks from their schematics, in degrees (at
least 55). PS2 is the integrating loop at setting 8 with the boost on, PHI1 the integrating loop
with the sensor and bank off NINT and the boost off, and the discharge loop is given at 10, 20
and 40 nA drawn from X.

.. list-table::
   :header-rows: 1

   * - Corner
     - PS2
     - PHI1
     - Discharge 10 / 20 / 40 nA
   * - ss_hot
     - 133.9
     - 66.9
     - none found at 10 nA / 76.1 / 79.9 (75.2 at 14 nA)
   * - ff_hot_low
     - 99.6
     - 74.3
     - 73.5 / 74.6 / 76.5
   * - ff_cold
     - 93.0
     - 64.2
     - 66.0 / 68.0 / 72.2
   * - ss_passives_bcs
     - 123.0
     - 60.5
     - 63.6 / 66.4 / 72.3
   * - ff_passives_wcs
     - 92.4
     - 77.4
     - 79.9 / 79.5 / 81.2

Every margin measured is met. At ss_hot every operating point of ota_pm needs ngspice's
transient operating point, which takes 4 to 10 minutes each, so the bench's limit is 120
minutes. With 10 nA drawn from X no operating point was found there (the transient operating
point stops on "timestep too small"), and the bench's run ends without its discharge figures.
The 14, 20 and 40 nA figures come from copies of the bench's deck at ss_hot that run one
discharge case each, with the sink at that current. The lowest margins are the PHI1 loop
at ss_passives_bcs and ff_cold, where the bcs resistors raise the bias current and the cold
transistors the transconductance, so the crossover is at its highest. ff at 0 C with 1.32 V and
3.6 V (ff_cold) is also judged in CI by the rows pm_integrating_cold and pm_discharge_cold of
`signoff/cdc.toml`. The missing operating point at ss_hot is written up in
doc/notes/bench-ota-pm-ss-hot.rst.

Start-up and comparator
-----------------------

These ran on the schematic of the build that added this page (commit 6092bcd).

.. list-table::
   :header-rows: 1

   * - Corner
     - startup (us, at most 100)
     - comparator offset (mV) / wrong decisions / energy (fJ) / kickback (fC)
   * - ss_hot
     - 3.53
     - 0.12 / 0 / 51.9 / -0.013
   * - ff_hot_low
     - 2.05
     - 0.02 / 0 / 60.1 / -0.025
   * - ff_cold
     - 2.65
     - 0.03 / 0 / 84.8 / -0.016
   * - ss_passives_bcs
     - 1.86
     - 0.01 / 0 / 46.2 / -0.010
   * - ff_passives_wcs
     - 4.65
     - 0.13 / 0 / 98.3 / -0.012

Every row run here is met. The closest is the comparator's energy at ff_passives_wcs (98.3 fJ
against 100).

Discharge and conversion
------------------------

The discharge bench ran its nominal run (no mismatch, ``--samples 0``) and the conversion bench
one conversion at setting 8 with the sensor 1 pF above the base (``CDC_DEMO=1
CDC_DEMO_SETTING=8``, at TRIM 8 and CBTRIM 32, untrimmed). Both ran on the schematic before
cdc_core was drawn and before the below-range check was added (commit af8c43d), with
``CROSSING_BENCHES="discharge conversion" crossings/run.sh``. The conversion bench exits 1 in
this mode because it prints only the one conversion and leaves the other rows unmeasured; its
code is read from the sentence it writes.

.. list-table::
   :header-rows: 1

   * - Corner
     - full_scale after trim (TRIM, CBTRIM)
     - packet_error (%)
     - sampling_error (%)
     - idle_drift (%)
     - range_margin (codes)
     - x_end (mV)
     - code at Cbase + 1 pF (attempts)
     - stop margin (mV)
   * - ss_hot
     - 512.1 to 512.9 (3, 13)
     - 1.58
     - -0.33, -0.16
     - 0.08
     - 12.9
     - 17.6
     - 118 (1)
     - -4.7
   * - ff_hot_low
     - 516.5 to 519.6 (7, 56)
     - 2.35
     - -0.78, -0.19
     - 0.5
     - 10.8
     - 30.0
     - 147 (4)
     - 1.5
   * - ff_cold
     - 514.6 to 516.0 (9, 55)
     - 1.25
     - -0.39, -0.11
     - 0
     - 8.8
     - 16.2
     - 152 (3)
     - 0.9
   * - ss_passives_bcs
     - 512.6 to 513.5 (10, 56)
     - -0.12
     - -0.32, -0.15
     - 0
     - 16.7
     - 16.9
     - 152 (1)
     - -4.5
   * - ff_passives_wcs
     - 522.1 to 524.2 (0, 12)
     - 2.02
     - -0.55, -0.16
     - 0.27
     - 2.4
     - 49.4
     - 107 (1)
     - -1.6

Every discharge row is met at the five crossings (limits: full_scale 496.64 to 527.36,
packet_error within 3%, sampling_error within 1%, idle_drift at most 2%, range_margin at least
0). The untrimmed codes at Cbase + 1 pF lie from 107 to 152, inside the 96 to 160 of
convert_typ, and NINT peaked at 1.32 V at most. The conversions at ff_hot_low and ff_cold
needed 4 and 3 attempts of the time-step retry (``s8_p10_attempts``), the ones at ss corners
stopped the count 4.5 to 4.7 mV before the crossing, about six packets early
(doc/notes/bench-comparator-timestep.rst).

ff_passives_wcs is the tightest: X ends PD2 49 mV above VREF, so the packet is 7% above its
value at tt while Cint is at its largest, and the trim reaches TRIM 0, its last code, with the
full scale at 522 to 524 and 2.4 codes left at the ends. The row passes there without mismatch.
The discharge bench's 40 mismatch samples were then run at that crossing (``signoff sim
crossings/crossings.toml discharge --corner ff_passives_wcs -j 2``, same schematic). Of the 39
that ran, 22 trimmed to TRIM 0, 13 to 1 and 4 to 2, and 6 missed full_scale below its 496.64
(480.75 at worst, 522.83 at best), with range_margin down to 0.2 codes. The fortieth stopped
ngspice at 12 us on a supply edge with every largest step; with the sensor moved by 0.1 fF it
ran through, and the discharge bench now retries that way. The mirror trim does not reach far
enough down at this crossing, because Cref at the MIM's wcs and X's end offset at 70 C both
enlarge the packet while the sensor stays. This miss stands in ``signoff/pending`` (key
crossings); the fixes at hand are a trim range that starts lower or a smaller end offset at X.
