Boost output leakage
====================

With BOOST low the five lv NMOS boost outputs, gates at VSS, still sank 1.1 nA at typical, above
the 1 nA allowed. The lv NMOS leaks about 0.2 nA per um of width at zero gate voltage. An lv NMOS
switch in series helped at typical, but the stack still leaked 3.9 nA at the fast corner and 70 C.

A PMOS switch driven by BOOST_B now closes the output, since its leakage is orders of magnitude
lower. Its NMOS partner in the output transmission gate is kept at 0.5 um by 0.5 um for the same
reason. The off current 2 us after BOOST falls is 0.01 nA at typical and 0.5 nA at the fast corner
under cdc_core. Long after a boost phase it settles to 0.96 nA at the fast corner and 70 C.
