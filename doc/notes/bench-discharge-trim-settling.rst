Full scale misses at fast and the trimmed packet's warm-up
==========================================================

In the CI run on commit 1433a2d, 5 of the 240 full-scale values (40 mismatch samples at each
corner, settings 0 and 8) fell outside 496.64 to 527.36 codes: 496.20 at slow (sample 39) and
492.61, 494.29, 494.42 and 494.73 at fast (samples 19, 39 and 10). The three fast samples all
kept TRIM 8, where their untrimmed full scale was 492 to 500.

In fast sample 19 the trim law picked TRIM 7, whose packet step, measured after the bench's 32
warm-up packets, was 0.8369 mV against 0.9000 mV at TRIM 8. That is 7% smaller, where the finger
count (31 against 32 units) gives 3.1%, so TRIM 7 read 529.8 and 531.7 codes, and the neighbour
check went back to TRIM 8 (a worst miss of 19.4 codes against 19.7). TRIM 7 sets bits 0, 1 and 2,
whose gate nets all join MIN through their pass switches, and MIN settles slowly on the drawn
core (doc/notes/cdc_core-layout-min.rst).

The same sample's packet runs with 64 warm-up packets (``discharge.run`` with
``WARM_CYCLES = 64``, on the CI run's extracted cdc_core and mismatch header, one run each,
KLU, reltol 1e-3) gave 0.85500 mV at TRIM 7 and 0.90000 mV
at TRIM 8. With the longer warm-up TRIM 7 reads 518.5 and 520.4 codes, inside the limit. The
other two fast samples, run the same way, gave 0.83875 against 0.87500 mV (sample 10, TRIM 7
reading 521.7 and 516.1 codes) and 0.84500 against 0.88250 mV (sample 39, 518.8 and 516.2
codes), also inside. The misses at fast therefore come from the mirror still settling at the
codes with several trim bits set, not from the 1/64 step of the trim.

This is not yet in CI: 64 warm-up packets on every check run would add about a quarter to the
discharge bench's CPU time. The fixes are a warm-up that follows the code (short at TRIM 8,
where the mirror settles within 12 packets, long at the codes whose bit nets join MIN) or a
mirror whose MIN and bit gate nets settle faster. The cause turned out to be the trim fingers'
own cascodes; with one shared cascode node every code settles within 16 packets, and the 40
samples at fast read 501.9 to 523.3 (cdc_mirror-shared-cascode.rst, CI run on commit db0cea6).
The slow sample 39 is a different case: its settings 0 and 8 differ by 5% before trim (424.17
against 403.85 at TRIM 8), so no single code serves both.
