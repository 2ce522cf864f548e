Power bench on a whole frame
============================

The first power bench simulated one whole frame at Cbase + 3.9 pF, 553 cycles with the priming,
about 40 minutes of CPU at typical. Its first two attempts stopped on "timestep too small" at
408 us and 2576 us, both just after a comparator strobe, and each restart began from zero, so one
figure would have taken over two hours of CI.

Every cycle of a frame is one of three kinds (the eight cycles of reset, samples and settle, a
counting cycle, a parked packet cycle), and cycles of a kind repeat the same switching. The bench
now runs one short conversion at Cbase + 0.25 pF, measures the supply energy of each kind over its
own window (the eight fixed cycles, 16 counting cycles, 16 parked cycles) and adds them up for
a frame that stops at code 507. The printed power is that sum over the frame's 4.29 ms.
