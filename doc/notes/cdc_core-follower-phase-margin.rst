Follower loop phase margin
==========================

The first cut gave a discharge phase margin of 6.7 degrees in ota_pm at typical. The loop has
the OTA output pole at the follower gate FG, the follower pole at X (gm of the follower over
about 150 fF, 1.9 Mrad/s at 10 nA) and the folding and load-mirror poles of the OTA, whose
excess phase at normal bias is 9 degrees at 100 kHz and 16 degrees at 200 kHz (one pole near
650 kHz). With the 50 fF FG-to-X capacitor alone the crossover sat near 500 kHz, above the
follower pole.

A series RC from FG to VSS (250 fF MIM and about 2.4 MOhm of rhigh) now sets the crossover near
200 kHz and puts its zero near the follower pole at 10 nA. The results of the attempts, from a
scratch copy of the discharge half of ota_pm with ideal bias currents, are listed below
(margin at 10, 20 and 40 nA forced at X).

=========================================  ============  =====================
Compensation                               Crossover     Margin (degrees)
=========================================  ============  =====================
first cut (FG-to-X 50 fF)                  400-570 kHz   8.6, 7.3, 11.0
FG-to-X 300 fF                             310-380 kHz   43, 36, 32
FG-to-X 300 fF, FG to VSS 150 fF           180-210 kHz   57, 55, 56
FG-to-X 300 fF, FG to VSS 300 fF           126-143 kHz   65, 65, 67
FG-to-X 1 pF                               300-310 kHz   57, 58, 60
FG-to-X 1 pF, FG to VSS 150 fF             175-181 kHz   70, 71, 71
FG to VSS 400 fF in series with 1.2 MOhm   126-135 kHz   76, 83, 87
FG to VSS 250 fF in series with 2.4 MOhm   191-226 kHz   71, 79, 86
FG to VSS 150 fF in series with 3.3 MOhm   249-321 kHz   57, 63, 71
=========================================  ============  =====================

A large FG-to-X capacitor was rejected although it is stable, because X only recovers the
charge that it lends through the follower, so it adds a pedestal of the capacitor times the
change of the follower gate-source voltage between the preset and the idle point (about 27 codes
at 1 pF). In the committed ota_pm run at typical the margins are 68.3, 74.9 and 80.9 degrees,
and 90.2 degrees in the integrating configuration.
