Simulator settings for the comparator's decisions
=================================================

The comparator bench was run with its breakpoint comb removed and with the comb kept, under
the settings of the whole-converter decks and under others, on the comparator as it now
stands (schematic, one run each). A run counts as right when the six decisions at 0.2 mV and
the sixteen decisions of the offset ramp all follow the sign of the input, allowing the ramp's
flip to move by one 0.15 mV step. Times are one ngspice thread on the shared machine.

Without the comb:

=======================  ===============  ===============  ===============
settings                 tt               slow             fast
=======================  ===============  ===============  ===============
gear 1e-3, 1 us          wrong, 4.9 s     wrong, 5.6 s     wrong, 4.9 s
gear 1e-3, 1 us, uic     wrong, 3.1 s     wrong, 4.7 s     wrong, 4.7 s
gear 1e-3, 100 ns        wrong, 5.7 s     wrong, 8.1 s     wrong, 6.2 s
gear 1e-3, 20 ns         stopped, 7.2 s   right, 13.6 s    wrong, 12.1 s
gear 1e-4, 1 us          wrong, 9.9 s     wrong, 9.4 s     wrong, 9.1 s
gear 1e-4, 10 ns         right, 26.4 s    right, 26.7 s    wrong, 23.2 s
trap 1e-3, 1 us          wrong, 3.6 s     wrong, 4.6 s     wrong, 4.5 s
trap 1e-4, 1 us          wrong, 8.9 s     wrong, 8.9 s     stopped, 5.9 s
=======================  ===============  ===============  ===============

With breakpoints every 2 ns through the first 400 ns of each strobe:

=======================  ===============  ===============  ===============
settings                 tt               slow             fast
=======================  ===============  ===============  ===============
gear 1e-3, 1 us          stopped, 13.5 s  right, 28.6 s    wrong, 19.1 s
gear 1e-3, 1 us, uic     wrong, 25.2 s    right, 27.5 s    wrong, 24.1 s
trap 1e-3, 1 us          stopped, 21.6 s  right, 27.9 s    wrong, 18.8 s
gear 1e-4, 1 us          right, 28.9 s    right, 39.4 s    right, 33.1 s
gear 1e-4, 1 us, uic     right, 28.9 s    right, 28.2 s    right, 30.3 s
gear 1e-4, 10 ns         right, 41.5 s    right, 38.8 s    right, 39.7 s
trap 1e-4, 1 us          right, 23.6 s    right, 32.1 s    right, 19.1 s
=======================  ===============  ===============  ===============

"Stopped" is "timestep too small" on the strobe buffer's internal node, at a falling strobe
edge in four of the five runs and 17 ns after a rising one in the fifth. Breakpoints every 5 ns
with gear 1e-4 were right at tt and fast but stopped at slow. A setting given as "1 us" is the
largest step of the transient (`.tran 10n 193u 0 1u`), and "10 ns" is the bench's own step.

A decision that does not depend on the time step therefore needs both reltol 1e-4 and the
2 ns breakpoints through the first 400 ns of every strobe, in every deck that strobes the
comparator. With them the largest step, gear or trapezoidal integration and uic no longer
change a decision. With reltol 1e-3 the comparator decides wrongly or stops even with the
breakpoints, which is what the whole-converter decks run today. The slowest decision is
281 ns after the strobe at the slow corner, inside the 400 ns window.
