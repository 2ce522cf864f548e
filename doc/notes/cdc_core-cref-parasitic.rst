Parasitic capacitance on CREF
=============================

A packet is the charge on everything at CREF, not on the Cref MIM alone. With the switches made
thick-oxide, the packet step at typical still came out 3.6% above k Cref V_X / C_NINT, and 5.1%
above at the slow corner. The estimated wire load on CREF was 3 fF, which is 4.8% of 62.5 fF, and
the two switch drains add about 0.2 fF.

Both Cref switches are now placed at Cref's top-plate contact, so that CREF is a stub of about
0.5 fF and the route towards the follower and the OTA input is part of X (cw_x 12.5 fF). X is held
at VREF by the follower, so its own capacitance moves no net charge in a cycle. The layout must
keep this arrangement, with CREF on the MIM's top plate and its bottom plate at VSS.

With the stub, packet_error_pct is -0.44 at typical and 1.46 at the slow corner. The ground
switch's channel charge leaves CREF about 3 mV below VSS at the start of PD2 at the fast corner,
which adds about 0.9% to every packet there.
