cusp-slope datasheet
====================

cusp-slope is a dual-slope capacitance-to-digital converter hard macro in IHP SG13G2 for a
grounded MEMS pressure sensor of 5 to 31 pF. Four samples subtract a selectable base capacitance
Cb from the sensor in the charge domain on a 12 pF integrator, and packets of charge from a
62.5 fF reference capacitor, carried through a trimmed 3.3 V current mirror of ratio k, count
the remainder back:

::

    code = 4 (Cs - Cb) / (k Cref) + N0,   k Cref = 31.25 fF  (128 codes/pF)

Nine base settings (Cb = 5 + 2.75 s pF, s = 0 to 8) each span 4 pF, and neighbours overlap by
1.25 pF. The pedestal N0 of about 16 to 30 codes keeps the bottom of a range above code 0.

.. list-table:: Main figures
   :header-rows: 1

   * - Parameter
     - Value
   * - Sensor range
     - 5 to 31 pF in nine 4 pF settings
   * - Resolution
     - 128 codes/pF (7.8 fF a code), 10-bit code, 0 to 543, OVR above
   * - Conversion rate
     - 226 conversions/s at 125 kHz (552 cycles a frame)
   * - Supplies
     - VDD 1.08 to 1.32 V (core), VDDH 3.0 to 3.6 V (mirror)
   * - Temperature
     - 0 to 70 C
   * - Power at typical, converting continuously
     - see the table of rows (limit 0.6 uW)
   * - Area
     - cdc_core 142.7 x 207.9 um drawn; the bank, integrator and logic are not drawn yet

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V core supply and ground
   * - VDDH
     - supply
     - 3.3 V supply of the current mirror
   * - VREF
     - input
     - 0.3 V reference, from a source of 1 kOhm or less
   * - CS
     - analog
     - sensor top plate through the kit's analog pad; the sensor's other plate is ground
   * - PHI1, PHI2
     - input
     - non-overlapping 125 kHz clocks, PHI2 high in the first half of each 8 us cycle
   * - RST_N
     - input
     - asynchronous reset, active low
   * - CBASE[3:0]
     - input
     - base setting 0 to 8, taken at the start of each frame; 9 to 15 are clamped to 8
   * - TRIM[3:0]
     - input
     - mirror trim, k = (24 + TRIM) / 64
   * - CBTRIM[5:0]
     - input
     - base trim, every bank unit scaled by 0.85 + 0.00468 CBTRIM
   * - CODE[9:0], OVR
     - output
     - result of the last frame; OVR set when 544 packets did not reach the stop
   * - DONE
     - output
     - rises when the count stops and falls at the next frame's samples
   * - CLAMP
     - output
     - set when CBASE asked for a setting above 8

Timing
------

Every register of the controller moves on the falling edge of PHI1. After RST_N is released the
converter primes the mirror for 16 cycles and then converts back to back. A frame is two reset
cycles, four sample cycles, two settling cycles and a count of up to 544 packets, after which the
packets go on with NINT parked until the frame ends. CODE and OVR change only as DONE rises and
hold until the next stop, so the chip reads them on DONE. A sensor under the selected base reads
code 0: the below-range check stops frames more than about 0.55 pF under the base before the
count, and nearer ones stop at the first comparison. CBASE may change only while PHI1 is high
and takes effect at the next frame.

Trim
----

Each part is trimmed once at test, at 27 C with VDD at 1.2 V and VDDH at 3.3 V, with
``cdc-trim`` (``doc/trim.rst``): codes read at two known capacitances in every setting at
CBTRIM 32 and TRIM 8 give CBTRIM (31.0 pF at setting 8 near code 520, 5.0 pF at setting 0 at
code 0 or more), then TRIM (128 codes/pF), and a second pass at those pins gives the gain and
offset of each setting, which the host applies to every code. The pins are then held over
temperature and supply.

Performance
-----------

The table gives every row of the specification at each corner, with the source of its figure:
model (the real-number model with parameters from block benches), schematic, or extracted (the
other blocks from their schematics with cdc_core from its layout). Corners: tt (1.2 V, 3.3 V,
27 C), slow (ss, 1.08 V, 3.0 V, 0 C, MIM and resistors wcs), fast (ff, 1.32 V, 3.6 V, 70 C,
MIM and resistors bcs).

Every figure below comes from the CI run on commit 535b2b2 (``.ci/run`` on a fresh clone, 8
cores), which ended SIGNOFF OPEN: packet_error and full_scale at fast missed, and both stand in
``signoff/pending`` with their recorded attempts. core.toml ended SIGNOFF PASS in the same run,
and every planted fault was caught. The plots below come from the model bench at tt of the CI
run on commit 137f4fe (``doc/plot_datasheet.py``), on the same circuit; the later run's model
rows gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 14 14 8

   * - Row (bench)
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - convert_typ, code at Cb + 1 pF (conversion)
     - 96 to 160
     - 139
     - row at tt only (129)
     - row at tt only (149)
     - extracted
   * - code_step, Cb + 0.5 to + 1.5 pF (conversion)
     - 96 to 160
     - 117
     - 106
     - 125
     - extracted
   * - monotonic, least step (conversion)
     - at least 1
     - 58
     - 53
     - 61
     - extracted
   * - full_scale after the mirror trim, TRIM picked at 27 C, 1.2 V and 3.3 V and held, 40
       samples (discharge)
     - 496.64 to 527.36
     - 502.5 to 523.9
     - 497.5 to 522.4
     - fails for a part trimmed at 27 C: 496.55 to 520.3, one of 80 values below 496.64
     - extracted
   * - inl after two-point trim (model)
     - at most 25 fF
     - 5.57
     - 5.80
     - 7.65
     - model
   * - overlap of settings after trim (model)
     - at least 0.4 pF
     - 1.591
     - 1.693
     - 1.477
     - model
   * - resolution at 31 pF, 70 C (model, .noise estimate)
     - at most 10 fF
     - 4.44
     - 4.63
     - 4.34
     - model
   * - agreement with transistors at Cb + 1 pF (model)
     - at most 4 codes
     - 1 (142 against 141)
     - 1 (132, 131)
     - 1 (151, 152)
     - model against extracted
   * - pm_integrating, worse of the PS2 and PHI1 halves of the sample cycle (ota_pm)
     - at least 55 deg
     - 64.4
     - 61.3
     - 74.3
     - extracted
   * - pm_discharge, worst of 10, 20 and 40 nA drawn from X (ota_pm)
     - at least 55 deg
     - 69.7
     - 70.7
     - 73.1
     - extracted
   * - pm_integrating_cold / pm_discharge_cold, ff at 0 C, 1.32 V and 3.6 V, MIM and
       resistors bcs (ota_pm)
     - at least 55 deg
     - row at fast only
     - row at fast only
     - 64.2 / 66.0
     - extracted
   * - startup, worse ramp order (startup)
     - at most 100 us
     - 2.83
     - 8.38
     - 2.13
     - schematic
   * - power, both supplies and the controller (power)
     - at most 0.6 uW
     - 0.509
     - row at tt only
     - row at tt only
     - extracted, routed controller
   * - supply_shift, stretch (supply)
     - at most 3 codes
     - 0
     - row at tt only
     - row at tt only
     - extracted
   * - logic_bench / logic_reset (logic)
     - 0 / 0
     - 0 / 0
     - no corner
     - no corner
     - model in Icarus
   * - flow_setup / flow_hold / flow_violations (flow)
     - at least 0 ns / 0 ns, 0
     - 98.35 / 0.126 / 0
     - slow and fast Liberty in one run
     - 
     - routed
   * - below_range / nint_below_range, the peak of NINT with the sensor 3 pF under the
       selected base at setting 8 (conversion)
     - 0 / at most 1.45 V
     - 0 / 1.19
     - 0 / 1.13
     - 0 / 1.37
     - extracted
   * - packet_error, the packet step against k Cref V_X over NINT's capacitance, with V_X at
       the end of PD2 and Cref and Cint at the corner (discharge)
     - within 3%
     - **3.91**
     - **4.09**
     - **3.66**
     - extracted
   * - sampling_error, worst of settings 0 and 8 (discharge)
     - within 1%
     - -0.30
     - -0.37
     - -0.81
     - extracted
   * - idle_drift (discharge)
     - at most 2%
     - 0.022
     - 0.015
     - 0.104
     - extracted
   * - range_margin, least of 40 samples (discharge)
     - at least 0 codes
     - 8.5
     - 11.5
     - 5.0
     - extracted
   * - comparator offset / decisions / energy / kickback (comparator)
     - 2 mV / 0 / 100 fJ / 0.5 fC
     - -0.003 / 0 / 66 / -0.02
     - -0.03 / 0 / 48 / -0.01
     - 0.03 / 0 / 95 / -0.02
     - schematic

Figures in bold miss their limit. Each figure is the worst over the corner's runs; a range gives
the least and the greatest of 40 mismatch samples.

The comparator decides correctly in ngspice only with time steps of 1 ns or less, or with
breakpoints every 2 ns and reltol 1e-4, through the first 400 ns of every strobe. Coarser steps
damp the latch's regeneration, so that a decision follows the previous one instead of the input
(doc/notes/bench-comparator-timestep.rst).

.. figure:: datasheet_codes.png

   Code against Cs over the nine settings before the two-point trim (model).

.. figure:: datasheet_inl.png

   Error after the two-point trim of each setting, with quantization (model).

.. figure:: datasheet_noise.png

   Noise at 31 pF and 70 C by source. ngspice has no periodic noise analysis, so each term is an
   estimate from .noise at the operating point of its phase (model).

.. figure:: cdc_core_layout.png

   Layout of cdc_core (142.7 x 207.9 um): the OTA with its input pair in common centroid, the
   follower, Cref with its shield and the mirror array with dummies.
