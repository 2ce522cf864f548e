Six-bit base trim
=================

Every unit of the bank is 0.85 of its nominal value plus six binary trim plates of 0.47% to
15.04%, sized from the kit's cap_cmim law (1.5 fF/um2 and 40 aF/um of edge) and rounded to
10 nm. The rounding moves no weight by more than 0.003% of a unit.

The bank's sampled charge was taken at tt from a scratch deck with NINT held at VREF and the
sensor left at 1 fF, integrating the charge drawn from NINT over PS2:

======= ====== ========= =============
Setting CBTRIM Cb (pF)   Cb / nominal
======= ====== ========= =============
0       0      4.415     0.883
0       32     5.164     1.033
0       63     5.891     1.178
8       0      23.045    0.854
8       32     27.091    1.003
8       63     31.013    1.149
======= ====== ========= =============

Both settings step by 0.468% of nominal a code, so the bank follows
Cb = Cnominal (0.85 + 0.00468 c) plus a fixed 0.17 pF at setting 0 and 0.10 pF at setting 8, which
is the pad-compensation plate less the switches' charge. The table was taken with lv switches on
NINT. The thick-oxide switches that replaced them (doc/notes/cdc_cbase-nint-switch-leakage.rst)
lower the discharge bench's frame at the fast corner by 4.7 mV at setting 0 and 5.4 mV at
setting 8, as if Cb were about 0.05 pF larger, and the table was not taken again.

The pad-compensation plate was cut from 0.26 pF to 0.19 pF (11.2 um square), since the pedestal
was 7 codes at setting 0 and 15 at setting 8 against the 16 that the code range needs. At a fixed
sensor this raises plate A's frame rise by 4 x 0.07 pF x 0.3 V / 12 pF = 7.0 mV at tt, about 9
codes.
