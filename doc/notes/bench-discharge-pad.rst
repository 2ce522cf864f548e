Discharge bench without the pad's capacitance
=============================================

The first range margin from the discharge bench read -15.3 codes at tt (5.0 pF at setting 0
below code 0), while a whole conversion at setting 0 and Cbase + 1 pF read code 137, about 16
codes of pedestal. The discharge deck drove CS from the bench sensor alone, while the
whole-converter decks also load CS with the kit pad's 0.263 pF. The bank's pad-compensation
plate (0.19 pF) then took back charge that no pad had added, and the frames' line moved by
about 0.2 pF, some 25 codes.

The discharge deck now puts the same 0.263 pF on CS. The range margin at tt became 12.9 codes
(`signoff sim signoff/cdc.toml discharge --corner tt --samples 0`, schematic), and 9.3 to 14.2
over the 40 mismatch samples.
