Comparator input pair at the supply
===================================

The first cut was a double-tail comparator with a thin-oxide NMOS input pair. With both
gates at VDD the common source of the pair settles near 0.9 V, so the drains leave saturation
after a drop of about 0.25 V, long before the latch behind them takes over. The pair then works
as two resistors to a common node and the differential signal on the drains decays. At 0.2 mV
the latch sat metastable for the whole strobe and drew 15 uA.

The pair is now thick-oxide (sg13_hv_nmos). Its higher threshold puts the common source near
0.5 V, which leaves about 0.4 V of saturated swing on the drains, and its gate draws no
tunnelling current from NINT.
