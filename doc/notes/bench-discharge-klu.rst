The discharge bench's packet runs crawled at the ff corners under KLU
=====================================================================

On the extraction of the layout with the single-diode cascode bias
(doc/notes/cdc_ota-normal-cascode-bias.rst), every packet run of the discharge bench at ff, at
27 C and at 70 C, took about 7,100 time points instead of 2,400 and five to six minutes of CPU
instead of one. The waveforms of X, FG, the bias nodes and NINT were the same as on the earlier
extraction to the plotted resolution.

Between the switch edges the step stayed near 25 ns. Over a quiet PD1 with every node saved,
NINT, plate A and the comparator's input pair moved up and down on alternate steps by a few
microvolts, and nothing else moved at that rate. The comparator sits unstrobed in
this bench, and its tail and latch sources float between leaky off devices.

Runs of the first 80 us of the packet sequence at TRIM 8, one each, CPU seconds:

=====================================  ===========
Deck                                   CPU
=====================================  ===========
ff, 27 C, KLU (the benches' options)   134
same, reltol 1e-4                      162
same, pivrel 0.1                       140
same, gmin 1e-15                       131
same, Sparse 1.3 instead of KLU        4
same, comparator replaced by 20 fF     3
fast, KLU                              97
fast, Sparse 1.3                       7
tt, KLU or Sparse 1.3                  3
slow, KLU or Sparse 1.3                7
=====================================  ===========

Replacing the parasitic capacitances of cdc_core by those of the earlier extraction removed the
slowdown, and no one half of the changed capacitances brought it back alone. The model
bench's chain runs at fast and the first 150 us of a conversion at fast, both with the drivers
and the comparator's strobe, took the same CPU with either solver.

The discharge bench now runs Sparse 1.3 (``DECK_OPTIONS`` in ``benches/discharge.py``), which
takes the same CPU as KLU at tt and slow. Every other deck keeps KLU.
