MIN's wiring and the packet step
================================

On the extraction the discharge bench's packet step came out far below k Cref V_X / C_NINT, by
an amount that followed the wiring capacitance of MIN:

.. list-table:: Discharge bench at tt on the extraction, 8 warm-up packets
   :header-rows: 1

   * - Layout
     - MIN wiring (fF)
     - packet_error_pct
     - full_scale
   * - mirror units lying, 5 x 21 core, 0.6 um track pitch
     - 334
     - -79.3
     - 3213 to 3222
   * - the same at 0.8 um track pitch, tracks ordered by stub side
     - 237
     - -42.2
     - 829 to 831
   * - units upright in a 3 x 35 core
     - 185
     - -21.4
     - 562 to 564
   * - MIN's pins of the mirror bias row together, drain cascode near the mirror
     - 173
     - -20.4
     - 540 to 542

The schematic's estimate for MIN was 20 fF, beside about 0.27 pF of gate. MIN is parked at VDDH
while FOLLOW is low, so every count first spends charge taking MIN down to where the input
diode conducts. The bench runs 8 warm-up packets and skips 2 before it measures 16, and with the
drawn MIN the mirror has not settled by then. The same bench with 40 warm-up packets (a scratch
copy, run once on the 334 fF layout) gave packet_error_pct 4.39, full_scale 519.3 to 520.7 and
range_margin_codes 11.2, which places the cause in MIN's settling and not in the mirror ratio.

Most of what remains is the 88 gate stacks and 64 drain stubs of the units and their Metal3
tracks across the array, about 900 um of wire at 0.2 fF/um, of which 110 fF couples to VDDH
(tracks, the wells under the stubs and the dummies). A denser track pitch (0.6 um) or a sparser
one (1.1 um) in the array's channels raised it again.

The short first packets of a count are part of the pedestal N0 (the mirror gate charge at the
first packet), which the architecture budgets and the production trim's offset takes out, so the
deficit is not an error of the gain. What the wiring adds is a larger and less repeatable
pedestal. The discharge bench measures the running packet step, so its warm-up now lasts 24
packets: with 16 the step at TRIM 8 was 0.8738 mV, with 24 also 0.8738 mV (tt, extraction, one
run each), while a TRIM code with its finger's gate on MIN through the long pass switch settled
more slowly at 16. To keep the bench's cost, it measures 8 packets instead of 16 after skipping
2. At tt on the extraction the bench then gave packet_error_pct 4.28, full_scale 518.4 to 519.8
and range_margin_codes 11.9.

A park level nearer the operating point (MIN tied to a replica of the input diode while idle)
would shorten the first packets, but the mirror's outputs would then run while NINT integrates
the samples; it is not built.

The trim codes do not all settle alike. On the extraction at tt (discharge bench, 24 warm-up
packets, one run each) the packet step was 0.865 mV at TRIM 8, 0.809 mV at TRIM 6 (0.811
expected from the finger count) and 0.764 mV at TRIM 4 (0.765 expected), but 0.759 mV at
TRIM 5 against 0.784 expected. Bit 0's single finger sits in the centre of the array, and its
gate net carries 106 fF of wiring, which joins MIN through the pass switch whenever the bit is
set, so MIN is still settling when the bench measures. The discharge bench's trim law and the
converter's first packets both see this. The fix is a mirror whose MIN and gate nets are short
(the unit array wired along its rows) or a park level for MIN nearer its running point; neither
is built. The slow codes were later traced to the trim fingers' own cascodes rather than to MIN,
and one shared cascode node removed them (cdc_mirror-shared-cascode.rst).

Warm-up length, measured on the reduced extraction (packet runs of the discharge bench, one run
each, reltol 1e-3, packet step over 8 packets read from the meas lines):

.. list-table::
   :header-rows: 1

   * - Corner, TRIM
     - Warm-up
     - Packet step (mV)
   * - tt, 8
     - park, 24 packets
     - 0.85937
   * - tt, 8
     - no park (FOLLOW high from power-up), 8 / 12 / 16 packets
     - 0.84012 / 0.85938 / 0.85937
   * - tt, 5
     - park, 24
     - 0.75512
   * - tt, 5
     - no park, 12 / 16 / 20
     - 0.74950 / 0.75487 / 0.75675
   * - slow, 5
     - park, 24 / no park, 16
     - 0.76663 / 0.75850
   * - slow, 8 and fast, 8
     - park, 24 / no park, 12
     - 0.86237 / 0.86200 and 0.89575 / 0.89575

At TRIM 8 the mirror settles within 12 packets once MIN is not parked, but at TRIM 5, where the
gate nets of bits 0 and 2 join MIN, the step still grows between 16 and 20 packets and stays
about 3% below the 0.7785 mV that the finger count gives. A shorter warm-up therefore does not
serve every code, and the bench keeps its park and 24 packets.
