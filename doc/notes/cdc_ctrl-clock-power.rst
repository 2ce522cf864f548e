Controller clock power
======================

The first controller clocked all 31 flip-flops on every falling edge of PHI1, each behind its own
clock inverter that Yosys inserted for the negative edge. OpenSTA, on the Yosys-mapped netlist
with the activity of one frame at code 507, gave 0.31 uW, half of the macro's whole budget, most
of it the flip-flops' internal clock power.

The controller now runs on one inverted copy of PHI1, and two kit clock gates (sg13g2_lgcp_1)
pass only the edges that change the upper seven count bits and the result and setting registers.
The same run gives 0.125 uW.
