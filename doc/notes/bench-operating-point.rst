Operating point of the whole converter
======================================

ngspice could not find an operating point for the whole macro: gmin and source stepping failed
and the transient fallback stopped on a time step too small. Many nodes have no DC path at the
start (the OTA input between configurations, the idle mirror, NINT behind open switches).

The whole-converter benches now start from a power-up instead: both supplies and every static
pin ramp from zero over 5 us, the transient runs with ``uic``, and reset is released at 14 us.

A straight 5 us ramp then stopped some runs on "timestep too small" at node vdd within the first
3 us, depending on the time steps that the run's length set. The supplies and static pins now
rise along a rounded ramp of six segments over 6 us, which ran through in the same cases.
