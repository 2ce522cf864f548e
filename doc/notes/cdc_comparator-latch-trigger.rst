Latch started from the tail node
================================

The latch tail is a weak device whose gate is the preamp tail node, so the latch current
rises over tens to hundreds of nanoseconds and the latch outputs fall slowly while they
regenerate. Without the bench's 2 ns breakpoints the simulator takes steps of several
nanoseconds there, damps the regeneration, and the decisions at 0.2 mV come out wrong at every
corner under gear or trapezoidal integration (see bench-comparator-timestep.rst).

In a scratch copy the latch tail was made a strong device (0.3/0.13 um) driven from a bench
source that rose 100 ns after the strobe in 50 ps. Without breakpoints, with gear integration,
reltol 1e-4 and a 1 us largest step, every decision came out right at tt, slow and fast.
With reltol 1e-3, one decision at tt and two at slow still came out wrong.

Two versions built that edge inside the comparator. The first discharged a node precharged by
the strobe through a thin-oxide NMOS on the tail node and inverted it onto the strong latch
tail. The second added an NMOS from the inverter output back onto the precharged node. At the
slow corner the tail node creeps up to only about 0.4 V, so the node took 0.5 to 1 us to fall,
past the bench's breakpoints. The latch outputs then sat at 0.548 V on both sides for the rest
of the strobe. The first version also drew 102 fJ at the fast corner. Both were dropped, and
the latch still starts from the tail node.
