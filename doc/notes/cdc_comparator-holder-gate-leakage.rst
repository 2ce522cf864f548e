Gate leakage of long thin-oxide devices
=======================================

Weak holding devices made as long thin-oxide NMOS (0.15/8 um) raised the idle supply current
of the output latch from 0.2 nA to 1.2 nA, because an on device of that gate area draws
tunnelling current through its gate. Weak devices in the comparator are now thick-oxide, which
draws no measurable gate current.
