The mirror's trim fingers settled on their own cascode sources
================================================================

The discharge bench measured the packet step at TRIM codes with bits 0 to 2 set several
percent short after its 32 warm-up packets, and the step still grew with 64
(doc/notes/bench-discharge-trim-settling.rst). At fast, three of the 40 mismatch samples stayed
at TRIM 8 because TRIM 7 read 7% below TRIM 8 where the finger count gives 3.1%, and those
samples missed full_scale.

Cause
-----

Each output group of the mirror (the 24 fixed fingers and the 1, 2, 4 and 8 fingers of the trim
bits) drained into a cascode of its own. Bit 0's finger carries 1/64 of the input's average
current, about 40 pA, and its cascode's source node holds about 10 fF on the drawn core (6 fF of
wiring from the centre of the array, the junctions and the cascode's gate to source). That node
starts from where power-up leaves it, and only the finger's own 40 pA can move it, so its
output reaches its running value only after tens of packets; bits 1 and 2 are little faster.
MIN itself was not the slow node.

Run
---

Packet runs of the discharge bench (``discharge.run`` with the packet sequence, one run each,
KLU, reltol 1e-3) on the reduced extraction of commit 8b2fac6 at the nominal fast and tt
corners, once as extracted and once on a copy of the netlist in which the four trim cascodes'
source nets were renamed to the fixed output's (the shared node), in mV:

.. list-table::
   :header-rows: 1

   * - Corner, TRIM
     - Warm-up packets
     - Own cascodes
     - Shared node
   * - fast, 7
     - 16 / 32 / 64
     - 0.84125 / 0.85375 / 0.86500
     - 0.86500 / 0.86500 / 0.86500
   * - fast, 8
     - 8 / 12 / 32
     - 0.89625 (32)
     - 0.85875 / 0.89500 / 0.89500
   * - tt, 5
     - 8 / 12 / 16 / 64
     - 0.75487 (16), 0.75675 (20)
     - 0.42250 / 0.76750 / 0.77875 / 0.77875

With the shared node every code settles within 16 packets, and TRIM 5 at tt reads 0.77875 mV
against the 0.7785 mV that the finger count gives, where the own cascodes left it 3% short.
The first 8 to 12 packets after power-up bring MIN down from the supply ramp.

Fix
---

All output fingers now drain into one node, DSUM, which is the source of the five cascodes in
parallel (``analog/cdc_mirror.spice`` and ``layout/cdc_core.tcl``), so the node moves on the
whole output current of about 1.2 nA. Every finger of the array sees the same drain voltage,
which also takes the drain-voltage difference out of the trim's ratio.

On the drawn core with the shared node (``make layout``, clean in DRC and LVS in
``signoff run signoff/core.toml``), the packet runs at the codes that the nominal discharge
bench picks gave, in mV (one run each, nominal corners):

.. list-table::
   :header-rows: 1

   * - Corner, TRIM
     - 12
     - 16
     - 20
     - 32 warm-up packets
   * - slow, 2
     - 0.69750
     - 0.70125
     - 0.70125
     - 0.70125
   * - tt, 5
     - 0.77750
     - 0.77875
     - 0.77875
     - 0.77875
   * - fast, 7
     - 0.86625
     - 0.86750
     - 0.86750
     - 0.86750

The discharge bench therefore warms up for 20 packets instead of 32. Its nominal runs with 32
(``signoff sim signoff/cdc.toml discharge --corner C --samples 0``) gave packet_error_pct 3.995,
3.974 and 4.032 at tt, slow and fast, against 3.83, 3.81 and 3.88 with the own cascodes: the
TRIM 8 packet measures 0.1 to 0.15% larger with the shared node (0.86125 against 0.86000 mV at
tt), and most of the error is CREF's parasitic (doc/notes/cdc_core-layout-cref.rst).
