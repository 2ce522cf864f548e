Kickback at the strobe edge
===========================

With a plain switch in the preamp tail, the common source of the input pair fell from about
0.75 V to ground at each rising strobe. The gate charge of the pair pulled INN down by 52 mV for
a few nanoseconds through the 10 kOhm of its switch, while INP stayed on its 12 pF. The preamp
drains split in that first burst, and an input of -1.45 mV was read as INP above INN.

The tail switch is now a long thick-oxide device that passes about 1 uA. The common source only
steps by about 0.25 V and the pair starts in weak inversion, so the disturbance on INN stays
near 10 mV for under a nanosecond and the decision follows the input.
