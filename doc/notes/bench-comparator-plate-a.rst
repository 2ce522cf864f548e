Plate A in the comparator bench
===============================

The comparator bench held INN at VDD through 10 kOhm and put INP on 12 pF to ground. At each
rising strobe the input pair's channel charge pulled INN down by 0.2 mV for about 20 ns, while
INP hardly moved. The preamp integrates hardest in those first nanoseconds, so at the fast
corner its outputs split the wrong way for an input of -0.23 mV (dp 1.1 mV below dn at 20 ns).
The bench read an offset of -0.73 mV there, three of the 0.2 mV decisions came out wrong, and
its flip check failed. With ideal sources on both inputs the same comparator switched between
-0.1 mV and 0 mV.

In the converter the comparator compares NINT with plate A, and Cint (12 pF) joins the two.
A kick on plate A therefore moves NINT with it and stays common-mode. The bench now holds
plate A through the integrator's PMOS switch (2/0.13 um) with its 20 fF wire, and puts the
12 pF between INP and INN. The offset read 0.03 mV at the fast corner, and every decision at
0.2 mV came out right.
