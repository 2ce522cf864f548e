Mirror idle output leakage
==========================

Between packets the mirror should put nothing on NINT. With X's switches made thick-oxide, the
follower draws only about 11 pA from MIN at the fast corner (ff, 3.6 V, 70 C), and the mirror
still puts 58 pA into NINT, 5% of a packet step every cycle.

The hv PMOS units leak about 1.7 pA each at zero gate voltage at that corner (1.2 um by 1.2 um,
1.3 V on the drain), so the 64 input fingers would carry about 110 pA before MIN could drop below
VDDH. MIN therefore rests within a few millivolts of VDDH, and every output finger leaks its
zero-bias current into NINT through its cascode: 24 fixed fingers and 8 of TRIM bit 3 at TRIM 8,
plus the 7 parked trim fingers, whose gates sit at VDDH. The cascodes themselves are on, and the
drain junctions add almost nothing in the kit's model.

This is not fixed. Longer units lower the floor only in proportion to W/L. Parking the cascode
gates of the unused trim bits at VDDH would stack two off devices and remove at most the 7 parked
fingers' share, about 12 pA at TRIM 8. The floor of the active fingers is removed only by an output
switch that opens NINT outside the packet cycles, which must then carry the whole packet and add
no charge of its own when it switches. Until then the idle drift at the fast corner is set by this
floor and by cdc_cbase's switches on NINT.
