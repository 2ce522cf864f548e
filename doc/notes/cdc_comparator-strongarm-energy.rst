Energy of a single StrongARM stage
==================================

A single StrongARM stage with the thick-oxide pair and 19 fF integration capacitors met the
noise estimate, but both integration nodes discharge fully every strobe. It drew 100 fC a
decision (122 fJ) against the 100 fJ limit, and less capacitance would have raised the noise.

The comparator now uses a dynamic-bias preamp. Its tail capacitor stops the discharge once it
has charged up to the common source, so the integration nodes fall by only about 0.3 V. A small
StrongARM latch follows. At the typical corner a repeated decision takes 60 fJ and a rising
output 86 fJ, clock pin included.
