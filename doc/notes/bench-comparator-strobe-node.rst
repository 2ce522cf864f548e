Strobe node of the comparator bench
===================================

The bench drove the strobe buffer through 1 kOhm from its piecewise-linear source. After the
comparator's devices were changed, runs at the slow and fast corners stopped with "timestep
too small" on that node (strobe_in) at a falling strobe edge. The node had only the buffer's
gate capacitance, a time constant of a few picoseconds. The source now drives the buffer input
directly.

One version with a thick-oxide NMOS under the latch tail still stopped at the slow corner, at
a falling strobe edge, on the buffer's internal node. With a thin-oxide device there the bench
runs through at every corner. The cause was not found.
