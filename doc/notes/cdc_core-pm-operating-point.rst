Operating point of the phase-margin testbench
=============================================

The operating point of ota_pm failed in the integrating configuration: gmin stepping and source
stepping both failed, and the transient fallback stopped on a time step too small. NINT has no DC
path there except through the testbench's 1e12 H inductor, and the idle mirror holds MIN and its
cascode nodes at nearly zero current. With ideal bias currents the point converged by source
stepping, but not with cdc_bias in place.

The testbench now sets ``rshunt=1e13`` and gives node sets for MIN, the follower drain, the mirror
cascode bias, NINT, INM, OUTA and the OTA bias nodes, and the operating point converges by gmin
stepping. The shunt is far above the impedance of Cint at the lowest frequency analysed (10 Hz).
Note that ngspice's transient fallback is no substitute here, because it cannot settle the
inductor that carries the DC feedback, and it left OUTA at 1.04 V instead of 0.5 V.
