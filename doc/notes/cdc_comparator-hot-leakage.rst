Leakage at the fast corner
==========================

At the fast corner (ff, 1.32 V, 70 C) the comparator drew 8.6 nA with the strobe low, which
over the 8 us cycle is 91 fJ of the 100 fJ a decision. An operating point with the latches
set showed where it went. The latch tail (thin-oxide NMOS, 0.15/2 um) leaked 2.9 nA from the
precharged latch nodes, and every thin-oxide device with the supply across it leaked 0.3 to
1.7 nA: the set and reset PMOS, the off PMOS of the NOR stacks, the output and clock inverters.

A first attempt lengthened the thin-oxide devices to 0.3 um and raised the idle current to
10.8 nA. The kit's thin-oxide NMOS leaks more as it gets longer (at 1.32 V and 70 C, 0.3 nA at
0.3/0.13 um, 2.1 nA at 0.3/0.3 um, 2.6 nA at 0.3/2 um), while its thin-oxide PMOS leaks less
(0.97 nA at 0.3/0.13 um, 0.14 nA at 0.3/0.3 um). Thick-oxide devices of the same width leak
3 pA (NMOS) and 9 pA (PMOS).

With the strobe low the idle current was then 0.5 nA, but the energy at the fast corner was
still 140 fJ. Integrating each PMOS drain current over a cycle showed 21 fC drawn during the
3.3 us of strobe after the decision, through the thin-oxide precharge devices of the nodes the
latch had pulled to ground and through the off PMOS of the latch. A further 23 fC recharged the
integration nodes, most of it the charge the tail capacitor had taken.

The comparator now uses thick-oxide devices for the clock inverter, the precharge devices, the
set and reset PMOS, the NOR latch and the output buffer. The latch tail has a short thin-oxide
NMOS on the strobe below it, and the latch PMOS are 0.3 um long. The tail capacitor is 3.3 um
square and the integration capacitors 3.7 um square, which keeps their ratio and so the
common-mode drop. The schematic bench then gave:

======  ===========  ===========  =========  =============
corner  offset (mV)  energy (fJ)  idle (nA)  decision (ns)
======  ===========  ===========  =========  =============
tt      0.00         66.2         0.12       37
slow    -0.03        47.6         0.09       281
fast    0.03         94.6         0.48       15
======  ===========  ===========  =========  =============

A rising output takes about 15 fC of the fast corner's figure to charge the controller's input
pin and its wire, so little is left to trade for noise.
