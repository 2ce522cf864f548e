# cusp-slope

cusp-slope is a 9-bit dual-slope capacitance-to-digital converter hard macro in IHP SG13G2 for an
implantable pressure monitor. It reads a grounded MEMS sensor of 5 to 31 pF in nine overlapping
4 pF ranges (Cbase = 5 + 2.75 s pF, s = 0 to 8) at 128 codes/pF and about 233 conversions/s, from
a 1.2 V core supply and a 3.3 V mirror supply, within a budget of 0.6 uW.

Four samples subtract the base capacitance from the sensor in the charge domain on a 12 pF
integrator. Packets of charge from a 62.5 fF reference capacitor, carried through a trimmed 3.3 V
current mirror of ratio 0.5, then count the remainder back, so that only Cref and the mirror set
the gain:

    code = 4 (Cs - Cb) / (k Cref) + N0,   k Cref = 31.25 fF

The macro is hand-written SPICE on the kit's devices, with its controller in synthesisable
SystemVerilog that runs inside every transistor deck through ngspice's d_cosim.

```
 PHI1 PHI2 (125 kHz)            RST_N CBASE[3:0]            TRIM[3:0] CBTRIM[3:0]
     |                               |                           |         |
 [cdc_drivers] <-- enables -- [cdc_ctrl (SystemVerilog)] <-- COMP          |
     | switch phases                 | CODE[9:0] OVR DONE CLAMP            |
     v                                                                     v
 CS (pad) --[cdc_cbase: sensor switches, Cb bank with base trim, pad compensation]--+ NINT
 VREF ------------------------+                                                     |
                              |     [cdc_integrator: Cint 12 pF, reset and plate switches]
                              |            | plate A (OTA output in sampling, VDD in discharge)
                 [cdc_core: cdc_ota + follower + hv cascode + Cref + cdc_mirror] --> NINT
                              |                                             |
                 [cdc_bias: beta multiplier, start-up, boost]   [cdc_comparator: NINT vs plate A]
```

## Results

RESULTS_TABLE

## Tools

The project needs the `signoff` command of this machine, which judges every row of the
specification from the project's own benches. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open
items, `signoff/pending`, which CI prints.

Besides `signoff`, the project uses ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (also
as the d_cosim back end), Yosys with `read_slang`, OpenSTA, GNU make, Python 3 with pytest, and
the IHP SG13G2 kit under `$PDK_ROOT`.

## Use

On a fresh machine with the tools above:

    make demo    # one conversion at typical (setting 0, Cbase + 1 pF), prints the code
    make test    # what CI runs: controller test, measurement tests, signoff run

`.ci/run` installs the Python packages, checks the tools and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a file: the six signed-off leaves (cdc_core with cdc_ota and cdc_mirror, cdc_integrator, cdc_cbase, cdc_comparator, cdc_bias, cdc_drivers) and cdc_analog, which joins them |
| `rtl/` | the controller `cdc_ctrl` and its clock gate |
| `benches/` | ngspice decks and the command benches in Python, with `cdc_macro.spice` (analog blocks, controller and bridges) |
| `signoff/` | `cdc.toml`, the locked `cdc.limits.toml` and the open items `pending` |
| `tests/` | the controller's Icarus test and the tests of the measurement scripts |
| `doc/` | the review table `design_review.rst` and one note a design failure under `notes/` |
