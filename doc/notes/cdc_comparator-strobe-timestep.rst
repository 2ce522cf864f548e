Time step too small on the strobe edge
======================================

At the slow and fast corners the bench stopped with "timestep too small" on the input node of
the strobe buffer, at the falling edge of a late strobe. The bench pulse source was replaced by
a repeating piecewise-linear source with the same edges, which runs through at every corner.
