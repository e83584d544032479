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

Every leaf is drawn in Magic (`layout/flonda_core.tcl` for the two
log-domain sections, `layout/flonda_bias.tcl`, `flonda_insw.tcl` and
`flonda_tmirror.tcl` for the others). Every figure below is from their
C-extracted netlists, with estimated wire loads on the nets between the
leaves in `flonda.spice`, simulated by the `signoff run
signoff/flonda.toml` of a clean-clone `.ci/run` of this revision with the
benches in `benches/`. Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, capacitors high) and ff_hot (1.98 V, 70 C, capacitors
low). Mismatch rows take 30 fixed seeds at each corner, and their sigma is
read from the same run's values.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 error, 1 kHz setting | within 20% | +2.6% | -6.2% | +11.2% | met, extracted |
| f0 error, 8 kHz setting | within 20% | -7.0% | -14.5% | +0.6% | met, extracted |
| f0 error, 250 Hz setting, 27 C (stretch) | within 20% | +4.6% | -4.8% | +14.8% | met, extracted |
| Q, 1 kHz setting | 1.6 to 2.4 | 2.00 | 1.96 | 2.04 | met, extracted |
| Q, 8 kHz setting | 1.6 to 2.4 | 2.00 | 1.97 | 2.00 | met, extracted |
| Skirt at f0/10, 1 kHz setting, worst of 30 seeds | 20 dB min | 25.1 dB | 24.9 dB | 25.4 dB | met, extracted |
| Skirt at f0/10, 8 kHz setting, worst of 30 seeds | 20 dB min | 24.9 dB | 24.7 dB | 25.0 dB | met, extracted |
| Quiescent output, 1 kHz, 30 seeds | within 10% | -7.9% to +1.4% | -8.5% to +1.5% | -7.9% to +0.8% | met, extracted |
| Quiescent output, 8 kHz, 30 seeds | within 10% | -4.9% to +4.2% | -5.5% to +4.4% | -4.4% to +3.9% | met, extracted |
| THD, 8 kHz setting, tone I_DC/2 at the peak | 2% max | 1.16% | 1.04% | 1.26% | met, extracted |
| THD, 1 kHz setting (project row) | 2% max | 0.97% | 0.83% | 1.15% | met, extracted |
| Test-mode gain, 30 seeds | 94 to 106 | 97.1 to 102.7 | 97.0 to 102.9 | 97.4 to 102.5 | met, extracted |
| Supply current, 8 kHz setting | 1 uA max | 0.717 uA |  |  | met, extracted |
| Supply with ibias or idc absent (project row) | 1 uA max | 0.205 uA | 0.205 uA | 0.203 uA | met, extracted |
| Recovery after ibias or idc returns (project row) | 20 ms max | 4.8 ms | 5.1 ms | 4.5 ms | met, extracted |
| Whole channel, f0 over f0/10 and over 10 f0, both modes | 20 dB min | 25.6 dB | 25.5 dB | 25.5 dB | met, extracted |
| Smallest loop phase margin | 45 deg min | 59.7 deg | 61.4 deg | 58.3 deg | met, extracted |
| Start-up to within 10% of I_DC | 20 ms max | 13.0 ms | 15.8 ms | 9.9 ms | met, extracted |
| Start-up, worst of 30 seeds (project row) | 20 ms max | 13.7 ms | 16.9 ms | 10.5 ms | met, extracted |
| Far skirt at f0/100, 1 kHz setting (project row) | 38 dB min | 45.9 dB | 45.6 dB | 43.0 dB | met, extracted |
| Far skirt at f0/100, 8 kHz setting (project row) | 38 dB min | 43.4 dB | 42.7 dB | 44.5 dB | met, extracted |
| Far skirt, 1 kHz setting, worst of 30 seeds (project row) | 34 dB min | 41.9 dB | 40.8 dB | 39.0 dB | met, extracted |
| Far skirt, 8 kHz setting, worst of 30 seeds (project row) | 34 dB min | 38.8 dB | 37.7 dB | 40.5 dB | met, extracted |
| Effective lossless loss, 1 kHz setting (project row) | within 2% | +0.08% | +0.22% | -1.05% | met, extracted |
| Effective lossless loss, 8 kHz setting (project row) | within 2% | +0.88% | +1.02% | +0.60% | met, extracted |
| Net DC loss A2, 30 seeds (project row) | within 3.3% | -1.3% to +1.1% | -1.5% to +1.2% | -1.3% to +1.0% | met, extracted |
| Sigma of A2 over 30 seeds (project row) | 0.8% max | 0.55% | 0.61% | 0.51% | met, extracted |
| Supply rejection at f0, both supplies, 1 kHz setting (project row) | 5 nA/V max | 3.33 nA/V | 3.59 nA/V | 3.52 nA/V | met, extracted |
| Supply rejection at f0, both supplies, 8 kHz setting (project row) | 5 nA/V max | 2.94 nA/V | 3.88 nA/V | 2.83 nA/V | met, extracted |
| f0(8 kHz) / f0(1 kHz) against the nominal ratio (project row) | within 3% | -9.3% | -8.9% | -9.6% | pending, missed after three recorded attempts |
| Model peak frequency against the transistors | within 5% | +1.9% | +1.6% | +2.3% | met, model against extracted |
| Model far skirt, smaller of both settings (project row) | 38 dB min | 42.7 dB | 42.0 dB | 42.8 dB | met, model |
| Model far skirt against the transistors' (project row) | within 0.5 dB | -0.66 dB | -0.71 dB | -0.55 dB | pending, 8 kHz setting (1 kHz within 0.30 dB) |

Over the 30 seeds of each corner the quiescent output has a sigma of 2.0% to
2.4% at both settings (1.8% to 2.1% before the supply-rejection revision),
the test-mode gain 1.1 to 1.2, and A2 0.51% to 0.61%. The test-mode gain
averages 100.1 to 100.2 at every corner, now that the pin and test copies'
cascodes keep their V_DS at 1.62 V (`doc/design_notes.rst`, "Copy cascode
bias"). The far-skirt and loss figures come from the small-signal benches
swept from 1 Hz. The f0 tracking row misses by 9 to 10 points
(`doc/design_notes.rst`, "f0 tracking"), and the model's far skirt at 8 kHz
lies 0.55 to 0.71 dB below the transistors'. Both stay in `signoff/pending`,
so `signoff run signoff/flonda.toml` ends in SIGNOFF OPEN and is not signed
off. Supply rejection is met at both settings (`doc/design_notes.rst`,
"Supply rejection of the bias tree" and "Copy cascode bias"): with the
ripple on vdd alone the pin carries 3.3 to 3.5 nA/V at 1 kHz and 2.5 to
3.2 nA/V at 8 kHz, and with the next stage's supply alone 0.08 to
0.67 nA/V. 
The
noise bench (`signoff sim signoff/flonda.toml noise`, an estimate from
.noise) is run by `make datasheet-plots`, and the datasheet gives its
figures. The datasheet (`doc/datasheet.rst`) gives the same table with the
model's parameters, the long records and the trim.

### The drawn sections

`signoff run signoff/flonda_core.toml` and `signoff run
signoff/flonda_blocks.toml` end in SIGNOFF PASS: DRC in KLayout (one thread)
and in Magic's full rules, LVS, C extraction and their own rows. The
sections' row is Q at the 8 kHz setting with both sections extracted, fed by
the harness's sources, and a planted layout fault
(`tests/faults/pin_unit_on_test_drain.patch`) wires one unit of the pin copy
to the test copy's drain, which LVS finds. The blocks' rows are each block
alone: the worst error of the bias tree's I_b outputs against their unit
counts (within 2%), the tester current that reaches the core input in normal
mode (at most 20 pA), and the test mirror's ratio over 30 seeds (19.2 to
20.8).

| Block | Size | Area |
|---|---|---|
| flonda_damped | 291 um by 241 um | 70,058 um2 |
| flonda_lossless | 261 um by 139 um | 36,245 um2 |
| flonda_bias | 305 um by 380 um | 116,057 um2 |
| flonda_insw | 19 um by 44 um | 838 um2 |
| flonda_tmirror | 103 um by 159 um | 16,443 um2 |

The datasheet shows the five layouts and describes their plan.

The absent bench removes ibias for 10 ms and then idc, each followed by
25 ms of recovery, at the 1 kHz setting. The supply figure is the larger of
the two windows, which is the ibias one at every corner.

The lossless section has one stable state whatever the sign of its net DC
loss A2: a stack of two narrow units from z2 to z1 with its gate on b2
carries 0.55% to 0.87% of I_b at rest and grows as exp((z2 - z1) / n U_T)
once z2 climbs. `make startup-stress` shows it on a copy whose A2 sits four
sigma below its design value (`tests/cases/startup_stress_a2.patch`,
2.9% of I_b, from the sigma of the row lossless_a2_sigma at ss_cold). In the
run recorded in `doc/design_notes.rst` ("One stable state") all 15 verdicts
were met: start-up from the supply ramp within 11.2 ms, recovery within
4.5 ms after ibias or idc returns at the 1 kHz setting and within 0.8 ms at
8 kHz, and within 2.7 ms after 1 ms of ten times I_DC at the sensor, at tt,
ss_cold and ff_hot.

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
(`signoff sim signoff/flonda.toml model`) takes n and its rise with current,
C1 and C2 with their rise, the log-node capacitances, every bias ratio and
the lossless section's net DC loss from operating points and small-signal
runs of the transistor blocks at the same corner and seed, and compiles the
model in its run folder. It then runs the model once without a small-signal
loss, takes that part as what the transistors' effective loss at 1 Hz holds
beyond the model's own at the 1 kHz and 8 kHz settings (so the z2 clamp,
which the model has, counts once), and compares the peak frequencies at both
settings. It also prints both effective losses and far skirts. The rows
model_far_skirt (the model's far skirt at 38 dB or more) and
model_far_skirt_agreement (within 0.5 dB of the transistors') judge the low
side; the second stays pending at 8 kHz, where the pedestal lifts the
transistors' Q (`doc/design_notes.rst`, "Model far skirt"). The datasheet
lists the parameters and the comparison.

Two planted faults in the bias tree's layout script test the low side. In
`tests/faults/sink_cascode_on_kb_node.patch` one cascode of the lossless
I_b sink has its source on the kb mirror's node, which takes a current that
scales with I_b out of z2. The row model_far_skirt catches it at every
corner: the model's fitted net loss reads +18% to +21%, and its far skirt
18 to 20 dB (`doc/design_notes.rst`, "Planted fault that moves the model").
In `tests/faults/sink_unit_on_damped_drain.patch` one of the five units of
the lossless sink has its drain on the damped section's sink. It is a
listed miss in `signoff/pending`: at some seeds the pin rests below 80% of
I_DC, the loss bench refuses those operating points, and signoff counts the
row lossless_a2 as an error, not as a catch. A third fault, in
`flonda.spice`, leaves the damped section's Q sink on vss, and the row q_8k
catches it.

The channel has no clocked logic. Test mode is one static pin, decoded by
transistor-level inverters in `flonda_insw` and `flonda_tmirror`, so the
sign-off items that concern logic (a self-checking bench, a reset test, a
synthesis flow, slack and a logic fault) do not apply.

## Use

    make            # netlists into build/netlist, the layout into build/layout, the model into build/model
    make layout     # the two drawn sections, from layout/flonda_core.tcl, headless in Magic
    make check      # what CI runs: netlists, layout, the Python tests and the three signoff runs
    make demo       # the pin response at tt, in build/demo/response.png
    make crossings  # the shortest benches where the corner ranges cross
    make startup-stress  # start-up, absent inputs and an overload with A2 four sigma low, on a copy
    make layout-plots  # doc/img/layout_damped.png and layout_lossless.png from the GDS
    make datasheet-plots  # doc/img response, mismatch, supply-rejection and noise plots from the last signoff run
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
records, all 93 cases were trimmed, and the model's residual at the pad in
test mode stayed within 1.3% at both settings at every corner and seed.
On the transistors f0 at the pad in test mode lies 2.7% to 3.8% below
normal-mode f0 at the 8 kHz setting (f0_test_hz against f0_normal_hz of the
func bench, in a clean-clone `.ci/run` of this revision), so normal-mode f0
after a trim made in test mode is 2.7% to 3.9% high there. Extrapolated,
the model's residual was about -3% at 16 kHz and -27% to -42% at 250 Hz,
where the trim's offset, about half of the 250 Hz bias because f0 rises more
slowly than I_bias, does harm.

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
| signoff | the project's sign-off, `signoff run` on `signoff/flonda_core.toml`, `signoff/flonda_blocks.toml` and `signoff/flonda.toml`; only a last line of SIGNOFF PASS is signed off |
| SKY130 PDK (sky130A) under `$PDK_ROOT` | device models, xschem symbols, Magic's technology and device generators |
| Python 3 with numpy and pytest | measurements in `flonda_meas/` and their tests in `tests/` |
| matplotlib | the plots of `make demo`, `make datasheet-plots` and the records |

`.ci/run` installs the Python packages, prints `signoff/pending`, calls
`make check`, then `make demo`, `make layout-plots` and
`make datasheet-plots`. The configurations of the drawn leaves end in SIGNOFF
PASS, and the channel's in SIGNOFF OPEN on its pending rows.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | one schematic a leaf cell: `flonda_damped`, `flonda_lossless`, `flonda_bias`, `flonda_insw`, `flonda_tmirror` |
| `flonda.spice` | top level, wiring only, with estimated wire loads on its nets |
| `layout/` | the Magic scripts that draw every leaf, their shared procedures (`lib.tcl`), and the KLayout plot script |
| `benches/` | ngspice decks, one a bench, the shared source model `harness.sp`, and `crossings.toml` |
| `model/` | the Verilog-A model of the channel |
| `flonda_meas/` | measurements that the benches' post step runs, the model bench and the plot scripts |
| `signoff/` | the channel's configuration (`flonda.toml`), the drawn sections' (`flonda_core.toml`), the other drawn blocks' (`flonda_blocks.toml`), the locked limits and the pending list |
| `tests/` | tests of the measurements and the decks, and the planted faults |
| `doc/` | datasheet, design notes and the design review |
