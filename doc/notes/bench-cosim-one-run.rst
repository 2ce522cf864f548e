One conversion a process
========================

A deck that ran two transients in one ngspice process with the controller in d_cosim gave
"mismatched XSPICE/co-simulator input counts" on the second: Icarus is loaded once a process.
Every conversion is therefore its own ngspice run, and the command benches start several such
runs side by side.
