Follower compensation and the X end offset
==========================================

X ends PD2 37.8 mV above VREF at the fast corner and 16.7 mV above at typical, a gain term of
12.6% and 5.6% that moves with temperature (doc/notes/cdc_core-x-end-offset.rst). Two changes to
the capacitors at FG were tried at both corners with the discharge bench and then reverted.

.. list-table::
   :header-rows: 1

   * - Change
     - x_end_mv, tt
     - x_end_mv, fast
   * - none (Cgate 12.8 um square, Rgate 2.4 MOhm, Ccomp 5.6 um square)
     - 16.7
     - 37.8
   * - Cgate 9 um square, Rgate 4.8 MOhm (same zero, half the capacitance at FG)
     - 16.8
     - 37.3
   * - Ccomp 7.9 um square (twice the area)
     - 14.2
     - 34.7

The capacitance at FG hardly matters, as the first note found between 150 fF and 400 fF. A larger
Ccomp lets the OTA pull X down a little more after the overshoot, but the difference between the
corners stayed at about 20 mV, which is the part that trim cannot hold over temperature, so it
was not kept.

Waveforms of a packet in steady state show X recovering from its dip (about 120 mV at typical,
90 mV at the fast corner) within 1.5 to 2 us and then rising past VREF for the rest of PD2 while FG
falls slowly. At the fast corner X still sits 30 mV above VREF at the end of the cycle, with the
follower's gate 35 mV below its source, where the fast lv NMOS still carries X's leakage. In the
idle run, with no packets, X rests 23 mV above VREF at the fast corner and 20 mV at typical, so
part of the offset is not made by the packets at all. A switch that returns FG to a replica of its
idle level in PD1 was not tried.
