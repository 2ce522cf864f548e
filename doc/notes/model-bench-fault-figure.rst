The bank fault gave the model bench no figure
=============================================

The [[fault]] entry ``cbase_unit_second_plate`` (``tests/faults/cbase_unit_second_plate.patch``,
a second plate on the 2.75 pF bank unit) was first run in the CI run on commit 0f8039a. The
model bench failed at every corner with "setting 1: a trim point reads 0 or OVR", and signoff
reported the fault as not caught: "no item of spec:overlap went from pass to fail", since a
run that gives no value is an error and not a failed row.

Cause: the two-point trim read setting s at the nominal Cb + 0.5 and Cb + 3.5 pF. With the fault,
setting 1's bank is 10.5 pF instead of 7.75 pF, so its lower point sat below the range and read
code 0, and the bench stopped before it had any line for setting 1.

Fix: the trim points now lie 0.5 and 3.5 pF above each setting's bank as the netlist gives it at
the chosen base trim (``setting_bases`` in ``benches/model.py``, with tests in
``tests/python/test_model.py``), which is where the model's range of that setting lies. The sweep
for ``inl_ff`` still runs over the nominal 4 pF: run over 4 pF above the netlist's bank, whose
setting 0 lies about 0.2 pF above the nominal base at tt, it reached codes past 543 and read an
INL of 4.3 pF. Runs of ``signoff sim signoff/cdc.toml model --corner C`` on the present build,
one each:

=======  ==========  ===========  ==============  ==========
Corner   inl_ff      overlap_pf   resolution_ff   agreement
=======  ==========  ===========  ==============  ==========
tt       5.727       1.5676       4.265           0
slow     7.062       1.8363       4.369           0
fast     5.812       1.4856       4.653           1
=======  ==========  ===========  ==============  ==========

against 6.549, 6.955 and 6.207 fF of INL and 1.571, 1.838 and 1.486 pF of overlap with the
nominal points in the CI run on commit 0f8039a. On a copy with the fault patch applied the same
command at tt gave overlap_pf -0.7707, which misses the 0.4 pF limit.
