Slow recovery of MIN towards VDDH
=================================

The first attempt at cutting the mirror's idle output only lengthened the units. At the fast corner
with 0.6 um by 2.4 um units the output in the discharge bench's idle run fell from 58 pA to 40 pA,
and with 0.4 um by 3.6 um units only to 37 pA, although the zero-bias floor of the output fingers
had fallen by about seven times.

The input diode brings MIN up to VDDH only through its own subthreshold current. After the supply
ramp, or after the follower has pulled charge from MIN, the diode's current falls roughly as
C_MIN n V_T / t, which does not depend on the unit size, and once MIN is within a few V_T of VDDH
it falls with a time constant of C_MIN V_T over the input's zero-bias current, which works out at
about 0.6 ms with the long units. With 0.4 um by 3.6 um units MIN (about 0.27 pF of gate) was
still about 0.1 V below VDDH and rose 30 mV over the 16 quiet cycles, and the gate terminals of
the input and output fingers carried 58 pA of displacement current. The outputs copy the diode current at k, so the recovery reached NINT as if
it were leakage, and longer units made the recovery slower.

The fix is a PMOS in cdc_follower that parks MIN at VDDH while FOLLOW is low (0.3 um by 2 um, off
with its gate at VDDH during the count). MIN then starts every count from VDDH, so the charge that
the first packets spend on MIN's gate is the same in every frame. With it the idle run gave 5.4 pA at the fast corner. The park switch's channel charge
leaves MIN a few millivolts above VDDH when it opens, which decays over milliseconds and only
lowers the floor meanwhile.

The first packets of a count now take MIN down from VDDH rather than from wherever it recovered to
since the last frame. In the idle run with the long units MIN rose 0.11 V in the first 64 us (the
eight cycles between two counts) after the supply ramp, from close to its level in a count, which
is 0.27 V below VDDH at the fast corner. From
these figures the park adds about 0.17 V at 0.27 pF, or about 23 fC on NINT (two packets), to the
mirror's gate charge at the first packet at the fast corner. The whole-converter benches were not
run on this.

The park gate was first driven by the kit's sg13g2_LevelUp. Alone at its operating point that cell
drew 4.2 nA from VDD with its input low and 9.5 nA with it high at the fast corner (0.17 nA at
typical), so the gate now comes from four thick-oxide devices, two NMOS switched by FOLLOW and
FOLLOW_B and two cross-coupled PMOS, which drew 17 pA from VDDH at the fast corner and switched
within 0.1 us at every corner. The trim bits in cdc_mirror still use LevelUp cells.
