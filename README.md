# Flonda

Flonda is one channel of a log-domain bandpass filterbank on SKY130, the
front end of a machine-condition monitoring chip. It takes the
accelerometer's class-A current and returns the band around its centre
frequency as a current for the next stage. The filter is a second-order
bandpass with Q = 2, built from two first-order log-domain sections (a damped
one and a lossless one) made of weak-inversion nfet_01v8 translinear loops and
cap_mim_m3_1 integrating capacitors. Its centre frequency follows a PTAT bias
current, f0 = I_bias / (2 pi n U_T C) with n = 1.3 and C = 10 pF, from 1 kHz
to 8 kHz. The core output rests at 4 I_DC, so the pin copy is a quarter of it
and the peak gain from iin to iout is Q/4. A test mode routes a tester current in and drives a pad with 100
times the output.

```
 iin ──┐                          I_off          I_a, I_b, I_DC'
       ├─[flonda_insw]──► in ──[flonda_damped]──[flonda_lossless]
 itst ─┘      ▲                      │ b1 (output gate, on core ground vp)
 test ────────┤                      ├─ pin copy, 6 units ─────────────────► iout
              │                      └─ test copy, 30 units ─[flonda_tmirror 1:20]─► ipad
              └──────────────────────────────────────────────┘ (test mode only)
 ibias, idc ──[flonda_bias: cascoded NMOS and PMOS mirror tree]── every bias current
```

## Results

The two log-domain sections are drawn in Magic (`layout/flonda_core.tcl`).
Every figure below is from their C-extracted netlists together with the
schematic netlists of the bias tree, input switch and test mirror (junction
areas, and estimated wire loads on the top-level nets in `flonda.spice`),
simulated by one `signoff run signoff/flonda.toml` with the benches in
`benches/`. signoff's own status for these rows reads "met on the schematic"
because three leaves are still schematics. Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, capacitors high) and ff_hot (1.98 V, 70 C, capacitors
low). Mismatch rows take 30 fixed seeds at each corner, and their sigma is
read from the same run's values.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 error, 1 kHz setting | within 20% | +2.2% | -7.0% | +12.8% | met, extracted sections |
| f0 error, 8 kHz setting | within 20% | -4.9% | -13.1% | +3.7% | met, extracted sections |
| f0 error, 250 Hz setting, 27 C (stretch) | within 20% | +4.8% | -4.7% | +15.6% | met, extracted sections |
| Q, 1 kHz setting | 1.6 to 2.4 | 2.03 | 1.95 | 2.08 | met, extracted sections |
| Q, 8 kHz setting | 1.6 to 2.4 | 2.08 | 2.00 | 2.15 | met, extracted sections |
| Skirt, 1 kHz setting, worst of 30 seeds | 20 dB min | 22.8 dB | 22.5 dB | 23.2 dB | met, extracted sections |
| Skirt, 8 kHz setting, worst of 30 seeds | 20 dB min | 22.7 dB | 22.3 dB | 23.1 dB | met, extracted sections |
| Quiescent output, 1 kHz, 30 seeds | within 10% | -6.0% to +4.7% | -7.9% to +3.2% | -6.5% to +3.2% | met, extracted sections |
| Quiescent output, 8 kHz, 30 seeds | within 10% | -4.2% to +6.1% | -6.4% to +4.5% | -3.5% to +5.8% | met, extracted sections |
| THD, 8 kHz setting, tone I_DC/2 at the peak | 2% max | 1.45% | 1.33% | 1.50% | met, extracted sections |
| THD, 1 kHz setting (project row) | 2% max | 1.12% | 0.93% | 1.19% | met, extracted sections |
| Test-mode gain, 30 seeds | 94 to 106 | 97.5 to 102.5 | 98.6 to 103.8 | 97.6 to 102.5 | met, extracted sections |
| Supply current, 8 kHz setting | 1 uA max | 0.625 uA | | | met, extracted sections |
| Supply with ibias or idc absent (project row) | 1 uA max | 0.178 uA | 0.178 uA | 0.674 uA | met, extracted sections |
| Recovery after ibias or idc returns (project row) | 20 ms max | 5.3 ms | 8.9 ms | 3.1 ms | met, extracted sections |
| Whole channel, f0 over 10 f0 | 20 dB min | 31.0 dB | 25.5 dB | 30.7 dB | met, extracted sections |
| Smallest loop phase margin | 45 deg min | 65.9 deg | 67.4 deg | 64.4 deg | met, extracted sections |
| Start-up to within 10% of I_DC | 20 ms max | 6.8 ms | 11.3 ms | 4.1 ms | met, extracted sections |
| Start-up, worst of 30 seeds (project row) | 20 ms max | 7.7 ms | 14.9 ms | 4.7 ms | met, extracted sections |
| Model peak frequency against the transistors | within 5% | +2.2% | +2.1% | +2.3% | met, model against extracted sections |
| Lossless section's loss, from the model fit (project row) | 3.3% to 6% | 3.94% | 3.97% | 3.86% | met, model fit from extracted sections |

Over the 30 seeds of each corner the quiescent output has a sigma of 2.1% to
2.4% at 1 kHz and 2.0% to 2.4% at 8 kHz, and the test-mode gain 1.1% to
1.2%. The test-mode gain averages 99.7 at tt, 99.8 at ff_hot and 101.0 at
ss_cold, where both copy cascodes run out of V_DS (`doc/design_notes.rst`,
"Test-mode mirror"). The THD bench also prints the smallest pin current
during the tone (15.3 nA at tt), and the whole-channel bench prints the pad
against pin f0 in test mode (-0.31% at tt). Every row is met and every part
of the specification is built, so `signoff/pending` is empty. The datasheet
(`doc/datasheet.rst`) gives the same table with the model's parameters, the
long records and the trim.

### The drawn sections

`signoff run signoff/flonda_core.toml` ends in SIGNOFF PASS: DRC in KLayout
(one thread) and in Magic's full rules, LVS, C extraction, its own row and a
planted layout fault. Its row is Q at the 8 kHz setting with both sections
extracted and the other leaves as schematics, fed by the harness's sources:
2.08 (tt), 2.00 (ss_cold) and 2.15 (ff_hot), within 1.6 to 2.4. The fault
(`tests/faults/pin_unit_on_test_drain.patch`) wires one unit of the pin copy
to the test copy's drain in the layout script, and LVS finds the pin copy at
W=25 against 30 and the test copy at W=155 against 150.

| Section | Size | Area | Extracted capacitance (wiring_fF) |
|---|---|---|---|
| flonda_damped | 294 um by 186 um | 54,790 um2 | 4.55 pF |
| flonda_lossless | 280 um by 171 um | 47,717 um2 | 3.71 pF |

The datasheet shows both layouts and describes their plan.

The absent bench removes ibias for 10 ms and then idc, each followed by
25 ms of recovery, at the 1 kHz setting. The supply figure is the larger of
the two windows, which is the ibias one at every corner.

Every bench that starts from an operating point of the closed channel (all
but stab, which opens the loops) fails unless the pin rests within 20% of
I_DC in its first operating point, because ngspice reaches that point only by gmin or
source stepping, or by its transient fallback, and goes on from a false one
without a word. The configuration runs that fallback for 30 ms.

### The model

`model/flonda.va` is a Verilog-A model of the channel for OpenVAF with the
channel's pins, so it can replace `flonda` in any bench. Each capacitor
voltage is a state with I = I_s exp(V / (n U_T)), and each capacitor
integrates its section's translinear current. The model bench
(`signoff sim signoff/flonda.toml model`) takes n, C1, C2, the log-node
capacitances and every bias ratio from operating points and one
small-signal run of the transistor blocks at the same corner and seed,
compiles the model in its run folder, and compares the peak frequencies at
the 1 kHz and 8 kHz settings. The datasheet lists the parameters and the
comparison. A planted fault in the bias tree
(`tests/faults/sink_trim_unit_full_width.patch`) removes the lossless
section's designed loss, which the row on the fitted loss catches.

The channel has no clocked logic. Test mode is one static pin, decoded by
transistor-level inverters in `flonda_insw` and `flonda_tmirror`, so the
sign-off items that concern logic (a self-checking bench, a reset test, a
synthesis flow, slack and a logic fault) do not apply.

## Use

    make            # netlists into build/netlist, the layout into build/layout, the model into build/model
    make layout     # the two drawn sections, from layout/flonda_core.tcl, headless in Magic
    make check      # what CI runs: netlists, layout, the Python tests and both signoff runs
    make demo       # the pin response at tt, in build/demo/response.png
    make crossings  # the shortest benches where the corner ranges cross
    make layout-plots  # doc/img/layout_damped.png and layout_lossless.png from the GDS
    make datasheet-plots  # doc/img/response_corners.png and mismatch_spread.png from the last signoff run
    make records    # model records into build/records, and their plots in doc/img
    make model-seeds   # the model bench at every corner and 30 seeds, into build/model_seeds
    make trim-record   # the two-point bias trim on the model at every corner and seed

`make demo` installs numpy and matplotlib with pip, runs the three
small-signal benches at tt and plots the pin response. CI runs it after
`make check`, so it keeps working on a fresh machine. While designing, one
bench at one corner is
`signoff sim signoff/flonda.toml ac8k --corner tt --samples 0`.

`make trim-record` is run outside CI on the model bench's runs in
`MODEL_RUNS` (default `build/model_seeds`, which `make model-seeds` writes,
one folder a corner and seed). The trim runs the channel in test mode and reads f0 from the pad at the 1 kHz and
8 kHz settings. It then sets the 27 C value of the bias source to
`scale * ibias27 + offset`, so that f0 meets its nominal at both settings
with f0 taken as linear in I_bias, and measures again. The residual error at
both settings, and at 250 Hz (0.528 nA) and 16 kHz (33.8 nA) where the line
is extrapolated, goes to `build/trim/residual.csv`. The target fails when a
run folder is missing or any case fails. In the run that the datasheet
records, all 93 cases were trimmed, and the residual stayed within 0.34% at
both settings at every corner and seed. Extrapolated, it was about -1.1% at
16 kHz and -8% to -14% at 250 Hz, where the trim's offset does harm.

`make crossings` is run once before the corners count as closed, not in CI.
It runs ac1k, ac8k, thd, quiescent, tgain, idd, stab, startup and absent on
the nominal seed at the corners below, which `benches/crossings.toml` adds to
the configuration, and stab alone at the 250 Hz setting at tt. Each case
leaves its log in `build/crossings/`, and `build/crossings/summary.txt`
tabulates the row verdicts. The target fails when any verdict is not met or
any case does not finish.

| Case | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_lowv | ss | 1.62 V | 70 C | typical |
| ff_cold_highv | ff | 1.98 V | 0 C | typical |
| ff_hot_lowv | ff | 1.62 V | 70 C | typical |
| ss_cold_rclow | ss | 1.62 V | 0 C | low |
| ff_hot_rchigh | ff | 1.98 V | 70 C | high |
| stab250 | tt | 1.8 V | 27 C | typical, with ibias27 = 0.528 nA |

The rows that take mismatch samples are repeated there on the nominal seed
(skirt, quiescent output and test-mode gain), because `--samples 0` leaves
the locked ones out. In the stab250 case `--at` moves the deck's first
setting to 250 Hz, so its figures named `_1k` belong to 250 Hz, and its
stability verdict is the smaller margin of the 250 Hz and 8 kHz passes.

`make records` is not run in CI. It runs the Verilog-A model with the
parameters that the model bench fitted at tt, ss_cold and ff_hot, from
`MODEL_RUN` (default `build/model_fit`, which `make model-fit` writes first,
one folder a corner with its `command.log` and `header.spice`). It writes
two records and plots them for the datasheet:

| Record | Points | Plot |
|---|---|---|
| `build/records/f0_vs_bias.csv` | f0, its error against nominal and Q, from 100 Hz to 16 kHz nominal in quarter octaves | `doc/img/f0_vs_bias.png` |
| `build/records/thd_vs_amplitude.csv` | THD at the peak with the method of `benches/thd_body.sp`, I_DC/16 to I_DC/2 in half octaves, 1 kHz and 8 kHz settings | `doc/img/thd_vs_amplitude.png` |

Every point runs in its own folder under `build/records/runs`, two ngspice
processes at a time. A point that fails, including one whose operating point
misses the benches' rest check, stays in its record with the reason and is
marked with a cross on its plot, and the target then fails. In the run that
made the datasheet's plots every point converged (93 and 42).

## Tools

| Tool | Use |
|---|---|
| xschem | netlists the leaf schematics in `xschem/` |
| ngspice | runs the benches |
| Magic | draws the two sections from `layout/flonda_core.tcl` |
| KLayout and its Python module (`$PYTHON_EXE`) | DRC inside signoff, and the layout plots |
| netgen | LVS inside signoff |
| OpenVAF | compiles `model/flonda.va` for ngspice |
| signoff | the project's sign-off, `signoff run signoff/flonda_core.toml` and `signoff run signoff/flonda.toml`; only a last line of SIGNOFF PASS is signed off |
| SKY130 PDK (sky130A) under `$PDK_ROOT` | device models, xschem symbols, Magic's technology and device generators |
| Python 3 with numpy and pytest | measurements in `flonda_meas/` and their tests in `tests/` |
| matplotlib | the plots of `make demo`, `make datasheet-plots` and the records |

`.ci/run` installs the Python packages, prints `signoff/pending`, calls
`make check`, then `make demo`, `make layout-plots` and
`make datasheet-plots`. Both configurations end in SIGNOFF PASS.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | one schematic a leaf cell: `flonda_damped`, `flonda_lossless`, `flonda_bias`, `flonda_insw`, `flonda_tmirror` |
| `flonda.spice` | top level, wiring only, with estimated wire loads on its nets |
| `layout/` | the Magic script that draws `flonda_damped` and `flonda_lossless`, and the KLayout plot script |
| `benches/` | ngspice decks, one a bench, the shared source model `harness.sp`, and `crossings.toml` |
| `model/` | the Verilog-A model of the channel |
| `flonda_meas/` | measurements that the benches' post step runs, the model bench and the plot scripts |
| `signoff/` | the channel's configuration (`flonda.toml`), the drawn sections' (`flonda_core.toml`), the locked limits and the pending list |
| `tests/` | tests of the measurements and the decks, and the planted faults |
| `doc/` | datasheet, design notes and the design review |
