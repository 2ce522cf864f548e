Boost port compliance
=====================

With a PMOS switch alone at the boost output, IBN_BST fell below 95% of its value once the port
dropped under 0.49 V at typical and 0.51 V at the slow corner, and it was 54 nA at 0.4 V. The PMOS
switch cannot pass a low port voltage with its gate at VSS.

A small NMOS switch driven by BOOST now sits in parallel with it. IBN_BST holds within 3% down to
a port voltage of 0.3 V at typical and at the slow corner.
