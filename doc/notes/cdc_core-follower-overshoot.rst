Follower loop overshoot
=======================

In the first packet simulation X ended each packet about 60 mV above VREF, the OTA output sat at
VSS between packets and each packet put 11.9 fC on NINT instead of 9.4 fC. When FOLLOW rose,
X also jumped to 0.6 V, because OUTA had drifted to VDD during the break cycle and its charge
went onto FG.

The follower can only pull X up. The OTA slews FG up after Cref is connected, and by the time X
is back at VREF the follower is still conducting, so X overshoots and nothing can pull it down
again.

A 50 fF MIM capacitor from FG to X gives the OTA a path to pull X down and damps the loop. X now
settles to within 2 mV of VREF by the end of PD2, the start-up jump decays within about 8 us, and
the steady packet charge is within 6% of k Cref VREF.
