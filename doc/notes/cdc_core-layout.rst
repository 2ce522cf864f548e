cdc_core layout
===============

The layout of cdc_core is drawn by one Magic script, `layout/cdc_core.tcl`, from the kit's
device generators. `make layout` runs it in batch and writes `build/layout/cdc_core.gds`, and
`make layout-png` draws `doc/cdc_core_layout.png` from that GDS. The cell holds cdc_core's own
devices only: the level shifters stay in cdc_levels.

Floorplan
---------

The devices stand in rows of one kind each, every row with its own tap strip underneath
(substrate taps for NMOS rows, n-taps in the row's well for PMOS rows), so that every diffusion
lies within a few micrometres of a tie (LU.b asks for 20 um). Between two rows lies a routing
channel with one Metal3 track for each net that the channel serves. Drains and sources reach the
channel above on Metal2, gates and taps reach the channel below through a Via1 to Via3 stack and
a Metal4 stub. A net that uses more than one channel is joined by a Metal5 trunk near the median
of its pins. Every port is labelled on its trunk, or on its track where it has none.

.. list-table:: Rows from the bottom
   :header-rows: 1

   * - Row
     - Devices
     - Well and tap
   * - mirror bias
     - MIN park switch, trim pass and park switches, cascode bias stack, output cascodes
     - hv NWell on VDDH
   * - mirror array (5 rows)
     - 185 upright 0.4/3.6 units: a 3 x 35 core and a ring of dummies
     - hv NWell on VDDH
   * - OTA NMOS
     - folding sinks, bias sink, replica and its switch, VCN and VCP bias
     - substrate
   * - OTA hv NMOS
     - follower drain cascode, VCN diodes, NMOS cascodes
     - substrate, thick oxide
   * - input pair
     - 16 units of 5/0.35 and 4 dummies
     - NWell on TAIL
   * - OTA PMOS
     - tail and boost tail, bias diodes, feeds, VCP diode
     - NWell on VDD
   * - OTA PMOS cascodes
     - follower-gate switch, PMOS cascodes and loads
     - NWell on VDD
   * - follower
     - follower, X preset, X-to-INM switch, follower-gate switch
     - substrate
   * - Cref switches
     - follower-gate clamp, Cref's switches to X and to VSS
     - substrate, thick oxide

Cref, Ccomp and Cgate stand above the top channel, Cref directly above its two switches. The
follower-gate resistor is a column of five rhigh segments of 160.94 um in series left of the rows
(`cdc_core-layout-rhigh.rst`).

Matching
--------

The input pair is split into its 5 um fingers, placed ABBA four times with two dummies at each
end of the row, all in one well on TAIL; the dummies have every terminal on TAIL, so LVS drops
them. The mirror's input, fixed-output and trim fingers are one array of identical upright
units. Trim bit 0 takes the centre slot of the 3 x 35 core, and every other group fills pairs of
slots mirrored through the centre, so that each group's centroid is the array's centre:

.. list-table:: Mirror array
   :header-rows: 1

   * - Group
     - Units
     - Gate
     - Drain
   * - input
     - 64
     - MIN
     - MIN
   * - fixed output
     - 24
     - MIN
     - DSUM
   * - trim bits 3 to 0
     - 8, 4, 2, 1
     - GATE3 to GATE0
     - DSUM (each bit drained into a cascode of its own until the trim fingers' settling was
       found, ``cdc_mirror-shared-cascode.rst``)
   * - dummies
     - 2 in the core, 80 in the ring
     - VDDH
     - VDDH

CREF is a Metal2 strap between the facing drains of Cref's two switches and a Metal5 riser from
the strap straight up to Cref's tab. It has no track in the top channel, whose lowest track is
VSS (`cdc_core-layout-cref.rst`).

Verification
------------

DRC is clean in the kit's KLayout deck and LVS matches in netgen. Getting there needed the
generator's vias off on every MOS, 0.62 um of NWell around the thick-oxide taps, the rhigh's
nSD and EXTBlock added after Magic (`layout/rhigh_layers.py`), the rhigh at its effective length
of 804.7 um, and the schematic's estimated wire loads (the `cw_*` capacitors in cdc_core.spice
and cdc_mirror.spice) removed, since LVS refuses ideal elements. The [[fault]] entry of
`signoff/core.toml` leaves one input finger's gate unconnected, and LVS fails on it.

.. list-table:: Size and extraction
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 130.9 um x 208.7 um (219.1 um high before the trim fingers shared one cascode node,
       which took four nets out of the channels)
   * - area (cdc_core.area_um2)
     - 27,318 um^2 (28,680 before)
   * - wiring capacitance (cdc_core.wiring_fF)
     - 871 fF (941 before), from ``signoff run signoff/core.toml`` in the CI run on commit
       0f8039a
   * - X, FG, OUTA, INM
     - 6.6, 16.4, 38.3, 16.3 fF (estimated before 12.5, 5, 15 and 10 fF)
   * - CREF
     - 2.7 fF (estimated 0.5 fF)
   * - MIN
     - 173 fF (estimated 20 fF)
   * - NINT
     - 4.0 fF

Extracted against schematic
---------------------------

Every figure below is at tt unless named, with cdc_core from its extraction and the other blocks
from their schematics. The schematic figures are those of the circuit before the drawn cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
     - Limit
   * - core_pm_discharge (tt, slow, fast)
     - 62.0, 65.3, 75.1 deg
     - 66.6 deg at tt
     - at least 55 deg
   * - ota_pm pm_integrating
     - 89.99 deg
     - 90.0 deg
     - at least 55 deg
   * - ota_pm pm_discharge
     - 62.07 deg
     - 66.9 deg
     - at least 55 deg
   * - startup settle
     - 2.85 us
     - 2.85 us
     - at most 100 us
   * - discharge full_scale
     - 545.1 to 546.6
     - 506.5 to 507.9
     -
   * - discharge packet_error_pct
     - -21.1
     - 1.41
     - -3 to 3
   * - discharge sampling_error_pct
     - -0.38 to -0.11
     - -0.38 to -0.11
     - -1 to 1
   * - discharge x_end_mv
     - 22.1
     - 17.6
     -
   * - discharge idle_drift_pct
     - 0.095
     - 0
     - at most 2
   * - discharge range_margin_codes
     - 6.1
     - 11.9
     - at least 0

The startup bench does not instantiate cdc_core. The discharge rows ran without mismatch
samples (`--samples 0`) on the layout with CREF's riser, the other rows on the layout before it,
which differed only in CREF's route. The packet step misses its row because MIN does not settle within the
bench's warm-up (`cdc_core-layout-min.rst`), and CREF's extra 2.2 fF would add about 3 points
to packet_error_pct once it does (`cdc_core-layout-cref.rst`).
