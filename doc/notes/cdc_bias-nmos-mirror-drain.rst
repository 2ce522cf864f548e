NMOS bias mirrors and drain voltage
===================================

The first cut mirrored the reference to IBN_OTA with a plain lv NMOS and gave 15.8 nA from a
10 nA branch at typical. In weak inversion the lv NMOS current rises by a factor of 1.5 to 1.75
between 0.15 V and 1.0 V of drain voltage, even at 2 um to 6 um of length, and the diode sat at
0.14 V while the output sat near 0.9 V under its PMOS load.

The unit branch of the reference is now a stack of two diodes, which gives the cascode gate vcn
at no extra current. Every NMOS output and the 8x branch of the reference are cascoded from vcn,
so each bottom device sees about the drain voltage of the diode. IBN_OTA now reads 10.15 nA and
IBN_CAS 4.91 nA at typical.
