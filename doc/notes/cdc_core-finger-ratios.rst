Current ratios set by device width
==================================

The first cut of cdc_ota set its folding sinks at nine times the bias diode by drawing them nine
times as wide (36 um against 4 um). The sinks then carried 134 nA instead of about 25 nA, and the
whole OTA drew 290 nA at normal bias.

The SG13G2 lv NMOS model carries far more current per micrometre in a wide single-finger device
than in a narrow one at the same gate voltage in weak inversion: at L = 0.5 um and Vgs = 61 mV a
36 um device gave 43 times the current of a 4 um device. The lv PMOS shows the same effect to a
smaller degree.

Every ratioed device in cdc_ota and cdc_mirror is now built from fingers of one width (ng), or
from separate unit instances, so that a ratio is a finger count.
