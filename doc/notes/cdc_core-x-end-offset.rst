Follower settling offset at X
=============================

With the follower loop stable, X still ends PD2 about 14.6 mV above VREF at typical, and each
packet puts 10.36 fC on NINT instead of 9.4 fC. The first cut, which rang, ended PD2 within a few
millivolts of VREF only because the ringing happened to cross there.

The offset follows from charge balance at FG. The OTA output current is proportional to the
error at X, and the net charge into the FG capacitors over a cycle is zero, so the error at X
averages to zero over the cycle. A packet pulls X about 120 mV down for close to 1 us, and the
follower can only pull X up, so X must sit above VREF for the rest of the cycle. The offset is
roughly the FG capacitance times the FG swing (about 0.13 V) divided by the OTA gm times the
time left in the cycle, and it hardly changed between 150 fF and 400 fF at FG.

This is not fixed. Measures that break the balance are a switch that returns FG to its idle
level in PD1, a small standing current in the follower that cuts the FG swing, or a higher OTA
current during PD2. The offset scales every packet alike, so it reads as a gain error that the
mirror trim absorbs at one corner.
