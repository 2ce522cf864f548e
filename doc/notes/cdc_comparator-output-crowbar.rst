Crowbar current behind a slow latch
===================================

The latch tail is deliberately weak, so the falling latch output takes about 40 ns to reach
ground. Plain inverters between the latch and the output latch drew crowbar current through
that edge, 31 fC every strobe. A later version set the output latch through PMOS devices
against weak holding inverters, which cost 124 fC whenever the output changed.

The latch outputs now drive only the gates of a PMOS and a weak thick-oxide NMOS (0.15/5 um)
that form the set and reset nodes. The weak pull-down limits the crowbar current, and the set
and reset nodes switch fast enough for the NOR latch behind them.
