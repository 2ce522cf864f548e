Real-number model
=================

``model/cdc_model.sv`` is a cycle-level model of the analog part of cusp-slope (the blocks of
``cdc_analog`` with their drivers) in real-number SystemVerilog for Icarus (``iverilog -g2012``).
It takes the controller's enables and the bench clocks and returns the comparator's decision and
the below-range check, so that ``rtl/cdc_ctrl.sv`` runs in a loop with it exactly as it runs with
the transistors. The model holds the charge on Cint and the voltage of NINT and moves them once a
phase, following the converter's equation with each of its terms:

.. code-block:: text

    a sample:  dQ = (1 - r(Cs + Cb)) [(Cs - Cb) VREF + (Cs + Cb) Vb] + Qf(Cs + Cb) + q_s
    the lift:  NINT += s (VDD - VA),  with NINT = VREF + Vbreak(Cs + Cb) before it
    a packet:  NINT += (w(i) k Cref (1 + e) (VREF + Vn + dX) + q_p) / C_NINT
    a cycle:   NINT += (I_NINT + k I_X) T / C_NINT
    a strobe:  comp = NINT - VA + v_c >= 0

Here Cs includes the pad's capacitance, Cb is the bank at SEL and CBTRIM from the unit and trim
capacitors of the netlist, k = (24 + TRIM) / 64, C_NINT = Cint / s, and i counts the packets
since the mirror left its park. q_s, q_p and v_c are drawn from seeded ``$dist_normal``. With
r, Qf, w and the leakage at zero and s at one this is
``code = 4 (1 + b) [Cs - Cb (1 - b) / (1 + b)] / (k Cref (1 + n)) + N0``.

Ports and options
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - phi1, phi2
     - in
     - bench clocks (PHI2 high 0.2 to 4.0 us, PHI1 4.2 to 8.0 us of each 8 us cycle)
   * - nint_rst, plate_rst, integ, samp, hold, follow, pkt, strobe_en, check_en, sel[3:0]
     - in
     - the controller's enables, gated by phase as ``analog/cdc_drivers.spice`` gates them
   * - trim[3:0], cbtrim[5:0]
     - in
     - mirror and base trim pins
   * - comp
     - out
     - decision of the comparator strobed in the PHI1 with strobe_en, held to the next one
   * - below
     - out
     - decision of the check strobed in the PHI1 with check_en, held to the next one
   * - cs_pf (real variable)
     - set by the testbench
     - the sensor in pF, changed between frames

Both outputs settle 300 ns after PHI1 rises, well before its falling edge, where the controller
samples them. ``+cdc_params=FILE`` names the parameter file, whose lines read ``name = value``
(``#`` starts a comment). A missing file, a missing, repeated or unknown parameter and a line that
does not parse stop the run with ``$fatal``. ``+cdc_seed=N`` seeds the noise (default 1) and
``+cdc_quiet`` turns it off.

Parameters
----------

``benches/model.py`` writes the file (``params.txt`` in its run folder) from short block benches
at the corner. Each is the analog chain (drivers, bank, integrator, cdc_core from its
extraction, both comparators unstrobed as loads, bias) run by the controller's enables, given
cycle by cycle through 1 kOhm with 10 ns edges, and the bench clocks, with the sensor as a bench
capacitor with 1 kOhm through the pad's capacitance. ``model/params_tt.txt`` is such a file
at tt.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Term
     - Source
   * - vdd_v, vref_v, pad_pf
     - supplies, VREF at the chip, the pad on CS
     - the corner; VREF at the end of PHI2 in the frames; the benches' pad capacitance
   * - cint_pf, cref_pf, bank_unitU_pf, bank_unitU_trimB_pf
     - Cint, Cref, the bank
     - the netlist's cap_cmim sizes at the corner's MIM model and temperature
   * - cint_share
     - s, Cint's share of NINT's capacitance
     - NINT's rise over plate A's at the lift, count run
   * - vb_mv
     - Vb, the boosted offset
     - NINT at the end of PHI2 where the sample charge is zero, between two sensors, mean over
       settings 0, 4 and 8
   * - sampling_loadP_pf, sampling_residualP_pct, sampling_fixedP_fc
     - r and Qf against the load Cs + Cb (linear between the points, flat beyond them)
     - frames at Cb + 0.5 and Cb + 3.5 pF at settings 0, 4 and 8: the charge on Cint a sample
       from the voltage across it, its slope against Cs and its value at the middle
   * - break_offsetP_mv
     - NINT when the OTA lets go of it, less VREF
     - the same frames, at the end of the break cycle
   * - vn_mv, dx_mv
     - Vn, X in the follower configuration with no packet, and dX, X's end offset at the end of
       PD2
     - count run: X in the lift cycle and at the end of the last 8 PD2
   * - packet_excess_pct
     - e, the packet against k Cref V_X (CREF's own wiring and coupling)
     - NINT's step over the last 8 of 28 packets times C_NINT, less a cycle's leakage
   * - warmupI_pct
     - w(i), the share of a running packet that packet i of a count delivers
     - the first 20 packets of the count run, after the mirror's park through the frame
   * - nint_leak_pa
     - I_NINT
     - NINT's drift with plate A at VDD and the follower and the mirror off, 4 cycles
   * - x_leak_pa
     - I_X, copied by the mirror
     - X's drift on a 1 pF bench capacitor with the follower gate held low from the bench,
       the core otherwise in its discharge configuration; X's own 0.2 pF or so is left out
   * - sample_noise_fc2_per_pf, packet_noise_fc, comparator_noise_uv
     - q_s (variance per pF of load), q_p, v_c
     - estimates from ``.noise``, below
   * - check_threshold_mv
     - the check's threshold
     - the design value n kT/q ln 4 of ``analog/cdc_check.spice``, not simulated here

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of
this clocked circuit is an estimate. Each noisy device is simulated alone in ``.noise``, as a diode
on a bench current at its design bias, and its drain current noise density is integrated over the
bandwidth of its phase in Python:

* a sample: kT C from the switches at the end of each phase, plus the boosted OTA's input noise
  (pair and folding sink, 8 uA and 11.2 uA) through the loop's single pole gm / (2 pi C), which
  gives a charge variance proportional to the load C = Cs + Cb;
* a packet: the mirror's input diode (copied by k) and output devices over a 1 us current pulse,
  scaled to the packet's charge;
* the comparator: its thick-oxide pair over the time that the preamp takes to pull its drains
  down by half the supply at 0.5 uA a side, plus the drains' reset noise over the preamp's gain.

Flicker noise below the frame rate is left out. The bench also runs a kit rhigh resistor and a
thick-oxide switch into a capacitor and prints the ratio of their integrated noise to kT/C
(``ktc_rhigh_ratio``, ``ktc_switch_ratio``); both read 0.99 to 1.02 at tt, so the kit's poly
resistors and MOS devices make noise in ``.noise``. The noise of each source at 31 pF and setting 8
is printed as ``noise_*_ff``, beside the rms of the repeated conversions.

Figures of the bench
--------------------

The bench runs the block benches two at a time with the one transistor conversion, then the
model in Icarus with the controller, ``benches/model_sweep.sv``, which converts a list of sensors,
settings and trim codes, one frame each:

1. the base trim code that keeps setting 8 whole (Cb nominal to 31.0 pF) and 5.0 pF at setting 0
   above code 0 with 31.0 pF nearest code 520, at TRIM 8; the mirror trim whose full scale over
   3 pF at setting 8 lies nearest 512 from below; the base trim again at that mirror trim;
2. the two-point trim: the mean code of 16 conversions at Cb + 0.5 and Cb + 3.5 pF gives a gain
   and an offset per setting, with Cb the setting's bank from the netlist's unit and trim
   capacitors at the chosen base trim (about 0.2 pF above the nominal base at tt), so that a
   bank unit of the wrong size moves its setting's line instead of leaving a point outside the
   range (``setting_bases`` in ``benches/model.py``);
3. ``inl_ff``: the largest distance of the trimmed code from the sensor, over every setting swept
   from nominal Cb to Cb + 4 pF in 10 fF steps without noise; it includes the quantization of the
   codes (half an LSB) and of the trim;
4. ``overlap_pf``: the least overlap of neighbouring settings' trimmed ranges (codes 1 to 543);
5. ``resolution_ff``: the rms of 200 seeded conversions at 31.0 pF on setting 8 times the
   trimmed gain;
6. ``agreement_codes``: the model against one transistor conversion (``cdc_bench.convert``) at
   setting 0, Cbase + 1 pF, TRIM 8 and CBTRIM 32.

The resolution row is judged at 70 C, which signoff runs as a second run of the bench at each
corner, in a folder named after the corner and the temperature (also at fast, which sits at
70 C already). That run measures only setting 8's frames, its count, X's leakage and the noise,
gives the load points all the values of setting 8, trims as above (the two-point trim at setting
8 alone) and prints the resolution and the model's terms, without the transistor conversion.

A frame whose count reaches the mirror before it has settled reads a code near the first packets
that deliver charge: on the extracted core the first 13 packets after the park delivered nothing
(doc/notes/model-range-bottom.rst, before the mirror's shared cascode node), so codes 1 to about
13 never occur and a setting's
4 pF needs about 18 + full scale codes. This is why the mirror trim is taken from below 512.

Results
-------

Each column is one ``signoff sim signoff/cdc.toml model --corner C --samples 0`` run on the
extracted cdc_core and the other blocks' schematics, with the model in Icarus. The resolution is
the figure of the run at 70 C, the rest of the corner's own run. The noise terms are the
``.noise`` estimates at 31 pF and 70 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - fast
     - slow
   * - inl_ff (model)
     - at most 25 fF
     - 7.03
     - 5.91
     - 7.38 (not judged, see below)
   * - overlap_pf (model)
     - at least 0.4 pF
     - 1.595
     - 1.480
     - 1.860 (not judged)
   * - resolution_ff at 70 C (model)
     - at most 10 fF
     - 4.21
     - 4.29
     - 5.07
   * - agreement_codes (model 139 and 143 against transistors 138 and 142)
     - at most 4
     - 1
     - 1
     - not measured
   * - TRIM, CBTRIM taken by the bench
     -
     - 5, 32
     - 6, 56
     - 4, 11
   * - noise at 31 pF: sampling, packets, comparator, quantization, total (fF rms, estimate)
     -
     - 2.94, 1.16, 2.34, 2.31, 4.56
     - 2.90, 1.14, 2.08, 2.26, 4.38
     - 2.97, 1.22, 2.63, 2.45, 4.82
   * - Vb, Vn, dX (mV)
     -
     - 0.13, 15.8, 6.5
     - 0.27, 37.9, -4.8
     - 0.11, 23.2, -0.6
   * - settling residual at settings 0, 4, 8 (%)
     -
     - 0.13, 0.26, 0.34
     - 0.21, 0.45, 0.67
     - 0.12, 0.30, 1.10
   * - fixed charge a sample at settings 0, 4, 8 (fC)
     -
     - -9.7, -12.3, -13.7
     - -17.5, -20.9, -22.5
     - -2.7, -4.9, -5.4
   * - packet against k Cref V_X (%)
     -
     - +5.1
     - +5.9
     - +4.5
   * - NINT's and X's leakage (pA)
     -
     - 2.0, 0.03
     - 3.6, 3.5
     - 1.9, -0.4
   * - CPU time of both runs (minutes)
     -
     - 36
     - 43
     - 30 (stopped)

The transistor conversion takes most of that time (about 23 CPU-minutes at tt and 26 at fast on
a shared machine); at fast the two frames at setting 4, and at slow one frame at setting 4 and
the parked run, also needed the second try at reltol 1e-4. At slow the conversion stopped on a
time step after 13 minutes and its second attempt had not finished when signoff ended the run at
the bench's 30 minutes, so the corner's own run gave no figure to signoff: its INL and overlap
above are the figures that the bench printed before the conversion ended, and the agreement was
not measured there.
