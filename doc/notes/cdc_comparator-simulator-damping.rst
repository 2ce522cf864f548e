Latch regeneration damped by the simulator
==========================================

With the default time step of the comparator bench (up to 10 ns), the latch sat at about 0.75 V
on both outputs for the whole strobe, and an earlier version flipped its output latch with no
input. With a 2 ns maximum step the same circuit decided correctly. Gear integration with steps
longer than the regeneration time constant damps the unstable mode of the latch.

The bench places breakpoints every 2 ns through the first 400 ns of each strobe. This gives the
same figures as a 2 ns maximum step over the whole run.
