Boost switching kicked the reference
====================================

With the boost PMOS units on the reference gate line vbp, each boost edge swung their drains by
about 0.9 V and moved vbp by 32 mV through the gate-drain charge. IBN_OTA peaked at 34 nA and was
still 6% low 8 us after the last boost phase, and the boost itself overshot to 3.6 uA.

The boost units now hang on their own gate line vbp2, a separate PMOS diode fed with 10 nA from
the reference and held by a 1.8 pF MIM to VDD. A 20 fF MIM from BOOST to vbp2 returns the charge
that the falling drains take out of it. IBN_OTA no longer moves during boost phases, and the boost
current stays within 4% over a 3.8 us phase at typical.
