Decisions that depended on the previous one
===========================================

Two versions gave wrong decisions at 0.2 mV that alternated with the previous result. One
added strobe-gated pull-downs to snap the falling latch output low. The charge left on their
middle node depended on the last decision. The other set the output latch with PMOS devices
driven straight from the latch outputs, so the load on each latch output depended on the state
of the output latch.

The snap devices were removed. The latch outputs now see only the gates of the set and reset
node devices, whose drains start from ground on every strobe, so the load is the same whatever
the last decision was.
