Latch kickback onto the preamp outputs
======================================

A latch with PMOS inputs driven by the preamp outputs (dp, dn) was tried behind the
dynamic-bias preamp. During its slow start the nodes between the input devices and the
cross-coupled devices moved by about 0.3 V differentially, and through the gate-drain
capacitance of the 3 um input devices this moved dp and dn by about 7 mV. That is more than the
2 mV the preamp delivers for a 0.2 mV input, and decisions came out reversed.

The latch is now a StrongARM stage with small NMOS inputs on dp and dn. Its own tail is driven
by the preamp tail node, so it starts only once the preamp has built up its gain, and its
internal nodes move in common mode until the decision is made.
