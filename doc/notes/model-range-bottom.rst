Bottom of a setting's range in the model
========================================

The first model runs at tt trimmed the base trim to put 31.0 pF at setting 8 near code 520 and
the mirror trim to the full scale nearest 512 (519 codes for 4 pF at TRIM 4). Settings 4 to 8
then read code 0 for the lowest 0.1 pF of their 4 pF, and the sweep's INL came out near 110 fF.

The count run of the model bench shows the cause. After the mirror's park through the frame, the
first 13 packets of a count put no charge on NINT and packets 14 to 18 deliver 64% to 99% of a
running packet (extracted cdc_core, tt). A sensor just above the base needs fewer than 13 packets,
so the count stops at the first strobe with code 0, and codes 1 to about 13 never occur. A
setting's 4 pF thus needs about 18 codes plus its full scale, which leaves no room in 543 codes
for a full scale above 512 once the base trim's steps (16 codes at setting 8) are counted.

The model bench now takes the mirror trim whose full scale lies nearest 512 from below, and the
base trim that keeps setting 8's base above code 0 ahead of the one nearest code 520. At tt this
gave TRIM 5 and CBTRIM 32, codes 26 to 526 over every setting's 4 pF and an INL of 7.0 fF (model,
parameters from the extracted core, ``signoff sim signoff/cdc.toml model --corner tt``), where
the first 13 packets of the count run deliver under 10% of a running packet each. The circuit is
not changed. A park level for MIN
nearer its running point would remove the dead packets; it is not built. The trim fingers' slow
settling was later removed by a shared cascode node (cdc_mirror-shared-cascode.rst), but the
park still starts each count from MIN at VDDH, and the first packets of a count were not
measured again after that change.
