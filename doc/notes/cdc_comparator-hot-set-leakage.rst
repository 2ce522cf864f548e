Set and reset nodes charged by leakage when hot
===============================================

The set and reset nodes were at first dynamic, discharged while the strobe was low and left
floating during the strobe. At the fast corner (ff, 1.32 V, 70 C) the leakage of the idle PMOS
charged the floating node within the 3.8 us strobe. Both inputs of the NOR latch rose, and a
strobe drew up to 16 pC.

Each node now has a weak thick-oxide pull-down whose gate is the same latch output. It holds
the idle node at ground against leakage and turns off as the output falls.
