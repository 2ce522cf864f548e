ota_pm without an operating point at ss_hot
============================================

At the crossed corner ss_hot (ss, 70 C, 1.08 V and 3.0 V, wcs passives), run by ``signoff sim
crossings/crossings.toml ota_pm --corner ss_hot`` on the extraction of the layout with the 4.5 um
sink feed, ngspice found no DC operating point for any case of the deck by Gmin or source
stepping, and each case fell back on its transient operating point, which took 4 to 10 minutes.
The first run ended at the bench's 30-minute limit. A second run, with the limit at 120
minutes, ended on the discharge case with 10 nA drawn from X: "Transient op failed, timestep
too small" and "The operating point could not be simulated successfully", with the trouble
reported at node vref (10 of the run's 12 transient operating points had finished), so the
bench gave neither of its rows there. The same deck at 0 C (``--at temp=0``) found every
operating point and gave 61.3 degrees in PHI1 and 70.7 degrees in discharge at 10 nA.

Cause
-----

Not found. Copies of the bench's deck that run one discharge case each, with the sink at 14, 20
and 40 nA, found their operating points at ss_hot and gave 75.2, 76.1 and 79.9 degrees, and at
every other corner the margin rises with the sink current. Whether the circuit has no operating
point with 10 nA drawn from X there, or ngspice only fails to find it, was not settled: the 10 nA
case was not tried with other nodesets, a longer transient operating point or other Gmin
steps.

Fix
---

None yet. The figures at 14 to 40 nA and the integrating margins stand in doc/crossings.rst
with the missing 10 nA figure named there, and the pending row ``crossings`` lists it.
