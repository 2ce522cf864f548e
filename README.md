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

Every figure below comes from the transistor schematics in ngspice (no layout exists yet), made
by `signoff run signoff/cdc.toml` in CI on this machine or, for the conversions, by
`signoff sim signoff/cdc.toml conversion --corner C`, with the bench named in the row. The model, logic and flow rows are not built yet. Corners: tt (1.2 V, 3.3 V, 27 C), slow (ss,
1.08 V, 3.0 V, 0 C, MIM +10%), fast (ff, 1.32 V, 3.6 V, 70 C, MIM -10%).

| Row (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| convert_typ, code at Cbase + 1 pF (conversion) | 96 to 160 | 121 (setting 0), 125 (setting 8) | 108 (setting 8) | not judged |
| code_step, + 0.5 to + 1.5 pF (conversion) | 96 to 160 | 114 (setting 0), 110 (setting 8) | 96 (setting 8) | **61** (setting 8) |
| monotonic, least step (conversion) | at least 1 | 57 (setting 0), 54 (setting 8) | 47 | 30 |
| full_scale after the mirror trim, 40 samples (discharge) | 496.64 to 527.36 | 503 to 522 | **434 to 522**, 22 outside | **280 to 464**, all outside |
| pm_integrating (ota_pm) | at least 55 deg | 90.2 | 90.0 | 92.1 |
| pm_discharge, worst of 10/20/40 nA at X (ota_pm) | at least 55 deg | 68.3 | 72.0 | 82.1 |
| startup, worse ramp order (startup) | at most 100 us | 2.85 | 8.45 | 2.13 |
| power, both supplies and the controller (power) | at most 0.6 uW | 0.351 (analog 0.226, of which 0.029 from 3.3 V, controller 0.125) | not judged | not judged |
| supply_shift, stretch (supply) | at most 3 codes | 0 at full scale (0 at 1 pF) | not judged | not judged |
| below_range, code with Cs 3 pF under Cbase (conversion) | at most 0 | 0 | 0 | 0 |
| nint_below_range, NINT peak in that case (conversion) | at most 1.45 V | 1.42 | 1.26 | **1.55** |
| comparator offset / decisions / energy / kickback (comparator) | 2 mV / 0 / 100 fJ / 0.5 fC | -0.15 / 0 / 86 / -0.03 | -0.03 / 0 / 60 / -0.02 | **bench prints nothing** |
| inl, overlap, resolution, agreement (model) | | not built | | |
| logic_bench, logic_reset (logic), flow_setup, flow_hold, flow_violations (flow) | | not built | | |

Figures in bold miss their limit and stand in `signoff/pending` with their cause. The boost gm of
the OTA's input pair is 104.6 uS at tt and 77.6 uS at slow against 68 uS needed (ota_pm). The
sensor in every bench is a bench capacitor with 1 kOhm in series, and CS also carries the kit
pad's capacitance, 0.263 pF from an AC run of sg13g2_IOPadAnalog, as a bench capacitor, because
the pad's diodes stop ngspice in long transients (doc/notes/cdc_cbase-pad-stall.rst).

The conversion bench also prints NINT against plate A at the strobe that stopped the count and
at the one before. At tt these read -0.4 to -0.5 mV and -1.3 mV at setting 0, and +1.8 and
+0.9 mV at setting 8, so the comparator in the macro decides within about 2 mV (2.5 codes) of
the crossing, against the 0.15 mV offset of its own bench; the model will have to carry this.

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

## CPU time

Measured on this machine (8 cores) with `signoff sim` at one corner, schematic. A whole-converter
cycle of 8 us costs about 4 s of CPU at tt, because every MOS is a PSP model through OSDI and the
controller's events and the clock edges each force short time steps.

| Bench | CPU | Wall |
|---|---|---|
| conversion, tt (two settings, seven conversions, one retry) | 59 min | 17 min |
| conversion, slow (setting 8, four conversions, retries included) | 35 min | 16 min |
| conversion, fast (setting 8, four conversions) | 23 min | 12 min |
| discharge, 40 samples at slow | 44 min | 7 min on 6 cores |
| power, tt (one short conversion, see below) | 4.4 min | 4.4 min |
| supply, tt (two conversions) | 21 min | 11 min |
| ota_pm, startup, comparator (each, one corner) | under 1 min | |

The power row is the energy of a frame that stops at code 507, summed from the energy of each
kind of cycle (fixed, counting, parked) measured in one short conversion, because a whole-frame
transient took over an hour and stopped twice on comparator decisions. The controller's part
comes from OpenSTA on the Yosys-mapped netlist with a frame's activity from Icarus.

A first run of the whole CI stopped after 47 minutes (262 CPU-minutes) when the conversions at tt
and slow passed the bench's 30-minute limit, while the cores were shared by all corners and 120
discharge samples; every other row had its figure by then. The limit is now 150 minutes, and
the whole .ci/run then passed on a fresh clone in 47 minutes (281 CPU-minutes), with SIGNOFF OPEN.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a file: the six signed-off leaves (cdc_core with cdc_ota and cdc_mirror, cdc_integrator, cdc_cbase, cdc_comparator, cdc_bias, cdc_drivers) and cdc_analog, which joins them |
| `rtl/` | the controller `cdc_ctrl` and its clock gate |
| `benches/` | ngspice decks and the command benches in Python, with `cdc_macro.spice` (analog blocks, controller and bridges) |
| `signoff/` | `cdc.toml`, the locked `cdc.limits.toml` and the open items `pending` |
| `tests/` | the controller's Icarus test and the tests of the measurement scripts |
| `doc/` | the review table `design_review.rst` and one note a design failure under `notes/` |
