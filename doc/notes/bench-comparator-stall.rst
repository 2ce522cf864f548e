Comparator decisions and the time step
======================================

With the kit pad replaced by its capacitance, whole-converter runs at the slow and fast corners
still stopped on "timestep too small", now with no device named or at node vdd, always within
the first 400 ns after a strobe or on a PHI1 edge, where the comparator decides (362 ns at slow).
The discharge bench's packet run at slow stopped three times at the same decision with gear or
trapezoidal integration alike, and ran through in 22 s once the comparator was left unstrobed.

The discharge bench now keeps the comparator as NINT's load but does not strobe it; its net
kickback, about 0.03 fC a decision, comes from the comparator bench. The conversion benches must
strobe it, so a run that stops is run again from the start with a smaller largest step, up to
four attempts, and each conversion prints how many it took. The cause inside the comparator is
not found yet.
