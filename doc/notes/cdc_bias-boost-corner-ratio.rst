Boost ratio across corners
==========================

The first boost mirror was a plain 1:5 of short lv NMOS units. Its diode sat near 0.25 V and its
outputs near 0.85 V, so drain-induced barrier lowering set much of the ratio, and the boost moved
from 79 to 118 times the OTA bias between the slow and fast corners. At slow it was 0.53 of its
typical value against 0.67 for the reference.

The mirror is now cascoded, and the cascode gate gcb also switches the output. The NMOS switch
that first fed gcb could not pass the 0.85 V that gcb needs at the slow corner and cut the boost
to 0.2 uA, so it was made a transmission gate. The boost is now 90, 99 and 109 times the OTA bias
at slow, typical and fast.
