# Flonda

Flonda is one channel of a log-domain bandpass filterbank on SKY130, the
front end of a machine-condition monitoring chip. It takes the
accelerometer's class-A current and returns the band around its centre
frequency as a current for the next stage. The filter is a second-order
bandpass with Q = 2, built from two first-order log-domain sections (a damped
one and a lossless one) made of weak-inversion nfet_01v8 translinear loops and
cap_mim_m3_1 integrating capacitors. Its centre frequency follows a PTAT bias
current, f0 = I_bias / (2 pi n U_T C) with n = 1.3 and C = 10 pF, from 1 kHz
to 8 kHz. A test mode routes a tester current in and drives a pad with 100
times the output.

```
 iin ──┐                          I_off          I_a, I_b, I_DC'
       ├─[flonda_insw]──► in ──[flonda_damped]──[flonda_lossless]
 itst ─┘      ▲                      │ b1 (output gate, on core ground vp)
 test ────────┤                      ├─ pin copy, 4 units ─────────────────► iout
              │                      └─ test copy, 20 units ─[flonda_tmirror 1:20]─► ipad
              └──────────────────────────────────────────────┘ (test mode only)
 ibias, idc ──[flonda_bias: cascoded NMOS and PMOS mirror tree]── every bias current
```

## Results

Every figure below is from the schematic netlists (junction areas and
estimated wire loads, no layout yet), simulated by `signoff run
signoff/flonda.toml` with the benches in `benches/`. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, 0 C, capacitors high) and ff_hot (1.98 V, 70 C,
capacitors low). Mismatch rows take 30 fixed seeds at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 error, 1 kHz setting | within 20% | +1.2% | -9.1% | +13.8% | met |
| f0 error, 8 kHz setting | within 20% | -5.5% | -14.6% | +4.7% | met |
| f0 error, 250 Hz setting, 27 C (stretch) | within 20% | +5.1% | -5.1% | +16.9% | met |
| Q, 1 kHz setting | 1.6 to 2.4 | 1.99 | 1.90 | 2.07 | met |
| Q, 8 kHz setting | 1.6 to 2.4 | 2.04 | 1.93 | 2.16 | met |
| Skirt, 1 kHz setting, worst of 90 seeds | 20 dB min | 25.1 dB nominal | 22.4 dB worst | | met |
| Skirt, 8 kHz setting, worst of 90 seeds | 20 dB min | 24.6 dB nominal | 21.7 dB worst | | met |
| Quiescent output, 1 kHz, worst of 90 seeds | within 10% | -8.2% to +8.9% | | | met |
| Quiescent output, 8 kHz, worst of 90 seeds | within 10% | -8.4% to +8.4% | | | met |
| THD, 8 kHz setting, tone I_DC/2 at the peak | 2% max | 3.22% | 2.86% | 3.47% | missed, pending |
| THD, 1 kHz setting, tone I_DC/2 at the peak | 2% max | 2.34% | 1.98% | 2.58% | missed, pending |
| Test-mode gain, worst of 90 seeds | 94 to 106 | 97.1 to 105.4 | | | met |
| Supply current, 8 kHz setting | 1 uA max | 0.368 uA | | | met |
| Supply current with ibias or idc absent | 1 uA max | 1.10 uA | 1.67 uA | 0.134 uA | missed, pending |
| Recovery after ibias or idc returns | 20 ms max | 5.1 ms | 8.6 ms | 3.5 ms | met |
| Whole channel, f0 over 10 f0 | 20 dB min | 32.9 dB | 29.9 dB | 32.9 dB | met |
| Smallest loop phase margin | 45 deg min | 70.9 deg | 72.9 deg | 68.9 deg | met |
| Start-up to within 10% of I_DC | 20 ms max | 7.7 ms | 13.1 ms | 5.0 ms | met |
| Model f0 against transistors | within 5% | | | | not built, pending |

The THD figure also prints the smallest pin current during the tone (11.0 nA
at tt), and the whole-channel bench prints the pad against pin f0 in test mode
(-0.11% at tt). `signoff/pending` lists what is not met or not built yet, with
the figure and the reason. The next revision draws the two sections in Magic
and signs the rows off after extraction.

The rows of the project (THD at 1 kHz and the two rows with an input absent)
were run with `signoff sim` on the nominal seed at each corner. The absent
bench removes ibias for 10 ms and then idc, each followed by 25 ms of
recovery. The supply figure is the larger of the two windows, which is ibias
at tt (0.73 uA without idc) and idc at ss_cold.

Every bench that starts from an operating point fails unless the pin rests
within 20% of I_DC there, because ngspice reaches that point only by gmin or
source stepping and goes on from a false one without a word.

## Use

    make            # netlists from the xschem schematics into build/netlist
    make check      # what CI runs: netlists, the Python tests and signoff run
    make demo       # the pin response at tt, in build/demo/response.png
    make crossings  # the shortest benches where the corner ranges cross

`make demo` installs numpy and matplotlib with pip, runs the three
small-signal benches at tt and plots the pin response. CI runs it after
`make check`, so it keeps working on a fresh machine. While designing, one
bench at one corner is
`signoff sim signoff/flonda.toml ac8k --corner tt --samples 0`.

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

## Tools

| Tool | Use |
|---|---|
| xschem | netlists the leaf schematics in `xschem/` |
| ngspice | runs the benches |
| signoff | the project's sign-off, `signoff run signoff/flonda.toml`; only a last line of SIGNOFF PASS is signed off |
| SKY130 PDK (sky130A) under `$PDK_ROOT` | device models and xschem symbols |
| Python 3 with numpy and pytest | measurements in `flonda_meas/` and their tests in `tests/` |
| matplotlib | the plot of `make demo` |

`.ci/run` installs the Python packages, prints `signoff/pending`, calls
`make check` and then `make demo`. With open rows in `signoff/pending`, the
verdict is SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | one schematic a leaf cell: `flonda_damped`, `flonda_lossless`, `flonda_bias`, `flonda_insw`, `flonda_tmirror` |
| `flonda.spice` | top level, wiring only, with estimated wire loads |
| `benches/` | ngspice decks, one a bench, the shared source model `harness.sp`, and `crossings.toml` |
| `flonda_meas/` | measurements that the benches' post step runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements and the decks, and the planted faults |
| `doc/` | datasheet, design notes and the design review |
