# cusp-slope

cusp-slope is a 9-bit dual-slope capacitance-to-digital converter hard macro in IHP SG13G2 for an
implantable pressure monitor. It reads a grounded MEMS sensor of 5 to 31 pF in nine overlapping
4 pF ranges (Cbase = 5 + 2.75 s pF, s = 0 to 8) at 128 codes/pF and 226 conversions/s, from
a 1.2 V core supply and a 3.3 V mirror supply, within a budget of 0.6 uW.

Four samples subtract the base capacitance from the sensor in the charge domain on a 12 pF
integrator. Packets of charge from a 62.5 fF reference capacitor, carried through a trimmed 3.3 V
current mirror of ratio 0.5, then count the remainder back, so that only Cref and the mirror set
the gain:

    code = 4 (Cs - Cb) / (k Cref) + N0,   k Cref = 31.25 fF

A frame is 552 cycles of the 125 kHz clocks: two of reset, four samples, two of settling and a
count of up to 544 packets, after which packets go on with NINT parked at VREF. The code is the
number of packets before the comparator finds NINT at plate A. TRIM[3:0] sets the mirror ratio
(k = (24 + TRIM) / 64) and CBTRIM[5:0] scales every unit of the base bank by 0.85 + 0.00468 c,
so that the production trim can place the range at every corner. The macro is hand-written SPICE
on the kit's devices, with its controller in synthesisable SystemVerilog that runs inside every
transistor deck through ngspice's d_cosim.

```
 PHI1 PHI2 (125 kHz)            RST_N CBASE[3:0]            TRIM[3:0] CBTRIM[5:0]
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

The datasheet (`doc/datasheet.rst`) holds every row of the specification at each corner with its
source (model, schematic or extracted) and its plots. The table below is the CI run on commit
535b2b2 (`.ci/run` on a fresh clone, ../shared beside it, empty HOME, 8 cores); the two rows
that it left unmet stand in `signoff/pending` with their figures and the attempts made.

| Row (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| convert_typ, code at Cbase + 1 pF (conversion) | 96 to 160 | 139 | 129 (row at tt only) | 149 (row at tt only) |
| code_step, + 0.5 to + 1.5 pF (conversion) | 96 to 160 | 117 | 106 | 125 |
| monotonic, least step (conversion) | at least 1 | 58 | 53 | 61 |
| full_scale after the mirror trim, TRIM picked at 27 C, 1.2 V and 3.3 V and held, 40 samples (discharge) | 496.64 to 527.36 | 502.5 to 523.9 | 497.5 to 522.4 | **496.55** to 520.3 |
| inl / overlap (model) | 25 fF / 0.4 pF | 5.57 / 1.591 | 5.80 / 1.693 | 7.65 / 1.477 |
| resolution at 31 pF, 70 C (model, .noise estimate) | at most 10 fF | 4.44 | 4.63 | 4.34 |
| agreement at Cbase + 1 pF (model against transistors) | at most 4 codes | 1 (142 against 141) | 1 (132 against 131) | 1 (151 against 152) |
| power (power) | at most 0.6 uW | 0.509 | row at tt only | row at tt only |
| supply_shift, stretch (supply) | at most 3 codes | 0 | row at tt only | row at tt only |
| packet_error (discharge) | within 3% | **3.91** | **4.09** | **3.66** |
| sampling_error, worst of settings 0 and 8 (discharge) | within 1% | -0.30 | -0.37 | -0.81 |
| range_margin, least of 40 samples (discharge) | at least 0 | 8.5 | 11.5 | 5.0 |
| below_range / NINT peak below range (conversion) | 0 / 1.45 V | 0 / 1.19 | 0 / 1.13 | 0 / 1.37 |
| idle_drift (discharge) | at most 2% | 0.022 | 0.015 | 0.104 |

The other rows were met at every corner: pm_integrating (61.3 deg at slow, in the PHI1 half of
the sample cycle with the sensor off NINT), pm_discharge (69.7 deg at tt), their rows at ff and
0 C with bcs passives (64.2 and 66.0 deg), startup (8.38 us at slow), the comparator's rows,
logic_bench, logic_reset and the flow (setup slack 98.35 ns, hold slack 0.126 ns, no
violation). All three planted faults of cdc.toml
were caught: count_one_short by logic_bench (72 failed checks), startup_injector_off by startup
(174.35 us at slow) and cbase_unit_second_plate by overlap (-0.88 to -0.63 pF). The layout fault
of core.toml was caught by LVS, core.toml ended SIGNOFF PASS, and cdc.toml SIGNOFF OPEN with
full_scale (one fast value) and packet_error its open rows. Figures in bold miss their limit.
Every figure comes from the extracted cdc_core with the other blocks from their schematics,
except the model rows. A sensor at the base of setting 8 read 22, 22 and 21 codes at tt, slow
and fast, where the conversions at + 0.5 and + 1.5 pF extrapolate to 22.5, 23 and 25.5; the
difference at fast was not traced.

The discharge bench trims as the production test does: it picks each sample's TRIM on the
corner's process and passives at 27 C, 1.2 V and 3.3 V and holds it at the corner. A part
trimmed that way read 5% low at the fast corner until the OTA's normal cascode gate came from a
single hv diode, which keeps the folding sinks out of triode when fast and hot, and its normal
tail rose from 30 to 45 nA, which halves the follower loop's overshoot after each packet. In
the 40 fast samples 1 of the 80 values still reads low, because that overshoot grows from 27 to
70 C (doc/notes/cdc_ota-normal-cascode-bias.rst). The OTA's sinks carry about 2.4 input
devices' current at tt, so that the poles of the folded branches stay above the crossover when
Cint alone closes the loop in PHI1 (doc/notes/cdc_ota-fold-current.rst).

cdc_core is drawn (`layout/cdc_core.tcl`, 142.7 x 207.9 um, picture in `doc/cdc_core_layout.png`)
and `signoff run signoff/core.toml` passes: zero DRC errors in the kit's KLayout deck, an LVS
match, 871 fF of extracted wiring, row core_pm_discharge at 67.2, 68.6 and 69.8 deg at tt, slow
and fast (at least 55), and the planted layout fault caught by LVS. The whole-converter benches
simulate `build/layout/cdc_core.sim.spice`, Magic's flat extraction of the same layout with the
parallel unit devices merged and the shorted dummies dropped (`layout/reduce_netlist.py`,
doc/notes/bench-extraction-cpu.rst), which signoff matches against the schematic before it
simulates it.

The sensor in every bench is a bench capacitor with 1 kOhm in series, and CS also carries the
kit pad's capacitance, 0.263 pF from an AC run of sg13g2_IOPadAnalog, as a bench capacitor,
because the pad's diodes stop ngspice in long transients (doc/notes/cdc_cbase-pad-stall.rst).
On the extraction the packet is about 4% larger than k Cref V_X, because CREF carries 2.65 fF
beside Cref, most of it from the MIM's own top plate (doc/notes/cdc_core-layout-cref.rst). The
whole-converter decks add breakpoints every 20 ns through the first 300 ns of each PHI1, so that
the comparator decides at the crossing (doc/notes/bench-comparator-timestep.rst). The discharge
bench runs ngspice's Sparse 1.3 solver, the other decks KLU (doc/notes/bench-discharge-klu.rst). Figures of
earlier builds are in the notes under `doc/notes/` that describe each change.

## Controller

cdc_ctrl has two benches of its own, both without corners. The logic bench (`benches/logic.py`
around `benches/logic_tb.sv`) runs the controller in Icarus with the real-number model
`model/cdc_model.sv` at `model/params_tt.txt` and noise seed 1, 69 frames back to back. Two
frames at setting 4 first set TRIM by the trim law (TRIM 5 at typical), and CBTRIM stays at 32.
Each frame's code is then held to 128 (Cs - Cb) + 16 codes within 16 codes plus 2% of the count,
to the number of packets that reached NINT exactly, and to a DONE edge exactly code + 6 cycles
after the samples start. The frames cover every setting at five sensors (codes must rise with the
sensor), settings 9 to 15 (run as 8 with CLAMP), two sensors past the range (code 544 with OVR),
sensors 1 pF and 3 pF under the base (stopped by the check, plate A never lifted) and one 0.5 pF
under it (code 0), and a reset in the middle of a count. CODE and OVR may move only as DONE rises,
and DONE may fall only as the next frame's samples start. The reset test counts every output bit
that is X or Z at any falling PHI1 edge from the power-on reset to the end of the run.

The flow bench (`benches/flow.py`) takes cdc_ctrl and its clock gates through the stock OpenROAD
flow scripts (platform ihp-sg13g2) to detailed routing on two threads, with `flow/config.mk` and
the constraints `flow/cdc_ctrl.sdc`. OpenROAD then extracts the routed design and times it once
at the slow (1.08 V, 125 C) and once at the fast (1.32 V, -40 C) Liberty corner, each alone.

| Ports | Constraint | Reason |
|---|---|---|
| PHI1 | 125 kHz clock, high for 3.8 us; every register takes the falling edge | the controller moves in the gap before PHI2 |
| COMP, BELOW | arrive 0 to 2 us after PHI1 rises | the comparator and the check are strobed as PHI1 rises and hold until the next strobe |
| CBASE[3:0] | as COMP | the chip may change them in PHI1 high only; the controller takes them at the frame start |
| RST_N | within 100 ns of its edge at every register, no hold check | the release is asynchronous, and only one flip-flop moves on the first edge after it (doc/notes/cdc_ctrl-state-encoding.rst) |
| all outputs | settled 50 ns before PHI2 rises, unchanged before PHI1 falls at the pin | cdc_drivers gates PHI2 with the enables, and a gated PHI1 phase must not glitch |
| all | 5% derate, early and late, on cells and nets | |

The figures below come from `signoff sim signoff/cdc.toml logic` and `... flow` (no corners,
model in Icarus at the `model/params_tt.txt` that the model bench wrote in the CI run on commit
137f4fe, and the routed netlist); the flow figures are also those of the CI run on commit
0f8039a.

| Row (bench) | Limit | Figure |
|---|---|---|
| logic_bench, failed checks (logic) | at most 0 | 0 of 576 |
| logic_reset, outputs unknown after reset (logic) | at most 0 | 0 |
| flow_setup, worst setup slack (flow) | at least 0 ns | 98.35 (slow 98.35, fast 99.31) |
| flow_hold, worst hold slack (flow) | at least 0 ns | 0.126 (slow 0.278, fast 0.126) |
| flow_violations, routing DRC and antenna (flow) | at most 0 | 0 |

The worst setup slack is the bound on RST_N; the registers' own paths have over 140 ns to spare.
At typical the codes lie 9 to 15 above the line, because the model's pedestal is about 25 codes.
The planted fault `tests/faults/ctrl_count_one_short.patch` ends the frame one cycle early, and
the logic bench fails 72 of its checks with it.

The routed controller draws 0.169 uW in a frame that stops at code 515 (OpenSTA at typical with
the extracted parasitics), against 0.126 uW on the Yosys-mapped netlist, because of the clock
tree, the hold buffers and the port buffers (doc/notes/cdc_ctrl-clock-tree-power.rst). The power
bench adds this figure: 0.509 uW in all, 0.340 uW of it analog, in the CI run on commit 535b2b2.

## Tools

The project needs the `signoff` command of this machine, which judges every row of the
specification from the project's own benches. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open
items, `signoff/pending`, which CI prints.

Besides `signoff`, the project uses ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (also
as the d_cosim back end), Yosys with `read_slang`, OpenSTA, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME` (the controller's flow), Magic (the layout of cdc_core), the
Python in `$PYTHON_EXE` with its klayout module (the rhigh layers and the layout picture), GNU
make, Python 3 with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. signoff runs KLayout's DRC,
Magic's extraction and Netgen itself.

## Use

On a fresh machine with the tools above:

    make demo       # one conversion at typical (setting 0, Cbase + 1 pF), says its code
    make layout     # draws cdc_core into build/layout/cdc_core.gds
    make test       # what CI runs: controller test, measurement tests, signoff run on
                    # signoff/core.toml and signoff/cdc.toml
    make crossings  # each block's shortest bench at the crossed corners, outside CI
    make flow       # the controller through OpenROAD into build/flow, prints slacks and violations
    make logic      # the controller with the model in Icarus, prints failures and unknown outputs

`.ci/run` installs the Python packages, checks the tools and runs `make test`. `make demo`
takes about 10 minutes and ends with a sentence such as "A sensor of 5.999 pF at setting 0
(Cbase 4.999 pF) converted to code 137 at tt."

## CPU time

Measured on this machine (8 cores, AMD EPYC) with `signoff sim` at one corner on the reduced
extraction of cdc_core, one run each, unless a CI run is named. The conversion, the nominal
discharge run and the model run were made on commit 8b2fac6; the 40-sample discharge runs at tt
and slow on the circuit of commit 0f8039a, and at fast on that of commit 186f1db (before the
larger boost mirror, which leaves the boost current unchanged). A whole-converter cycle of 8 us
costs about 1.7 s of CPU at tt: every MOS is a PSP model through OSDI, and the controller's
events, the clock edges and the comparator's breakpoints force about 240 time points a cycle.
Eight ngspice runs side by side each took 1.5 times as long as one alone.

| Bench | CPU | Wall |
|---|---|---|
| conversion, one at Cbase + 1 pF, setting 8, tt (code 137, 164 cycles) | 4.7 min | 4.8 min |
| discharge, nominal run with the idle run, tt | 1.1 min | 0.7 min |
| discharge, nominal and 40 mismatch samples, one corner (tt / slow / fast) | 39.9 / 42.5 / about 40 min | 5.3 / 5.7 / about 5.4 min |
| model, tt with its 70 C run (one transistor conversion) | 7.6 min | 5.0 min |
| flow (no corners, two threads) | 3.0 min | 2.7 min |
| logic (no corners) | 8 s | 8 s |
| ota_pm, startup, comparator (each, one corner) | under 1 min | |

The CI run on commit 535b2b2, alone on the machine, took 112.1 minutes of wall time and 653
CPU-minutes (`time` around `.ci/run`): about 1.5 minutes for core.toml, 84.4 minutes for the rows
of cdc.toml and 25.9 minutes for its three faults, close to twice the run on commit 75e2980 below;
the cause of the difference was not traced.
The CI run on commit 75e2980, alone on the machine, had taken 60.9 minutes and 341
CPU-minutes: about 1 minute for core.toml, 46.6 minutes for the rows of cdc.toml and 13.5
minutes for its three faults, most of that the model bench with its transistor conversion at
each corner under the bank fault. The discharge bench runs its frames and packets both at the tester's conditions and at the
corner (at slow and fast), and its 41 runs a corner took 59, 86 and 65 minutes at tt, slow and
fast, added up over the runs, each of two ngspice processes with the rest of CI beside them.
The figures in the table above predate that change. The CI run on commit db0cea6 had taken
57.0 minutes and 320 CPU-minutes, and the one on commit 1433a2d 95.2 minutes; the cause of the
latter difference was not traced.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a file: the signed-off leaves (cdc_core with cdc_ota and cdc_mirror, cdc_levels, cdc_integrator, cdc_cbase, cdc_comparator, cdc_bias, cdc_drivers) and cdc_analog, which joins them |
| `layout/` | the Magic script that draws cdc_core from the kit's device generators, the step that adds the rhigh layers, and the script that plots the layout |
| `rtl/` | the controller `cdc_ctrl` and its clock gate |
| `flow/` | the controller's OpenROAD flow configuration, its constraints, its track and routing-layer settings and the script that extracts and times the routed design |
| `benches/` | ngspice decks and the command benches in Python, with `cdc_macro.spice` (analog blocks, controller and bridges) and the logic bench's testbench `logic_tb.sv` |
| `signoff/` | `cdc.toml` (the converter) and `core.toml` (the drawn cdc_core), the locked `cdc.limits.toml` and `core.limits.toml`, and the open items `pending` |
| `trim/` | the production trim `cdc-trim`, a Python package installed with `python3 -m pip install ./trim` (`doc/trim.rst`) |
| `crossings/` | the configuration of the crossed corners and the script that runs them (never run by CI) |
| `tests/` | the controller's Icarus test, the tests of the measurement scripts and of the trim with their inputs under `cases/` (the trim's generated cases under `cases/trim/`), and the planted faults under `faults/` |
| `doc/` | the review table `design_review.rst`, the crossed corners `crossings.rst`, the production trim `trim.rst` and one note a design failure under `notes/` |
