Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the kit's model files. Each finding below was fixed in the
plan before design started, and each names the test or run that covers it. A
second reading of the plan added case S1. The revision after the first cut
(class-A bias doubled, guards for absent bias inputs) was read once more in
the same way, which gave cases V1 to V4, and its design added case S2. The
channel with both sections drawn was read by one reviewer who ran three
benches, which gave cases W1 to W7, and the repairs were read once more by
hand, which gave cases X1 to X5. The channel with every leaf drawn was read
by one reviewer with an operating-point dump of every device, a unit sweep
and variants of the extracted decks, and its repairs were read by hand.
Cases Y2 to Y4, Z1 and Z2 below come from those two readings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bias sources modelled as 1 GOhm shunt half of the 1 kHz bias current
       away at 0.5 V, so no single bias ratio centres both settings.
     - blocks f0 rows
     - Every bench source has a cascoded source's output impedance (1 TOhm
       with 1 pF on ibias and idc, 100 GOhm with 2 pF and 5 pF on the
       sensor and tester). Nominal f0 uses the current the deck sets.
     - ac1k, ac8k, ac250 at every corner; ``tests/test_decks.py`` checks
       that every deck carries the source model.
   * - R2
     - The pin swings to zero at the THD tone when the core output has a
       subtracted offset.
     - blocks thd_8k
     - The pin takes a half-width copy of the output device and rests at
       I_DC with a swing of Q I_DC / 4. The tone sits at the peak that an
       .ac finds in the same run.
     - thd at every corner, which also prints the minimum pin current.
   * - R3
     - Devices that set the DC ratio were too small for the quiescent
       limit at the worst seed.
     - blocks quiescent rows
     - Devices in the DC ratio are at least 80 um2 where node capacitance
       allows (pin copy, lossless input, lossless level shift, DC
       reference diode).
     - quiescent, 30 seeds at three corners.
   * - R4
     - Parasitic poles inside the two-integrator loop lift Q.
     - costs Q margin
     - The lift is measured at tt and taken out of the damped section's
       Q-setting sink.
     - ac1k, ac8k at every corner; the measured lift is in
       ``doc/design_notes.rst``.
   * - R5
     - Cascode amplifiers biased from a fixed current lose phase margin at
       the low settings.
     - blocks stability
     - Each amplifier of a section's level shift is biased from a copy of
       its own pair's current. The stability bench runs at both settings.
     - stab at every corner, 1 kHz and 8 kHz.
   * - R6
     - A single 1:100 test mirror is either slow or poorly matched.
     - blocks test_gain
     - A test copy at five times the pin copy feeds a cascoded 1:20 pfet
       mirror with its input pole above 40 kHz.
     - tgain, 30 seeds at three corners; func in test mode, which prints
       the pad against pin f0.
   * - R7
     - Test gain divided across two operating points and two input paths.
     - verification gap
     - iout stays live in test mode, and the gain is ipad over iout in
       one test-mode operating point.
     - tgain.
   * - R8
     - The f0 stack left out the MIM edge term and summed past 20% at
       ff_hot.
     - blocks f0 rows at the corners
     - MIM units of 20 um or more, the stack taken as a product, f0 at tt
       centred low by the bias ratio.
     - ac1k, ac8k at every corner.
   * - R9
     - The worst of 30 seeds was read as 2.5 sigma.
     - costs margin on mismatch rows
     - Budgets are sized at 3 sigma.
     - skirt, quiescent and test_gain rows at 30 seeds.
   * - R10
     - The skirt at a lossless leak of 0.15 was given as 20.8 dB; it is
       19.2 dB.
     - minor
     - Number corrected.
     - skirt_1k, skirt_8k.
   * - S1
     - The start-up bench passed a channel that settled in a wrong state
       (lossless output stuck at zero, pin at three times I_DC), because it
       only asked for the output to come within 10% of its own final
       value.
     - hides a start-up failure
     - Settling is measured to within 10% of I_DC, the record must end
       inside that band, and the bench runs at the 1 kHz and 8 kHz
       settings.
     - startup; ``tests/test_measure.py`` plants a record that settles at
       three times I_DC and expects it to fail.
   * - V1
     - A common-gate input stage that carries only the sensor current puts
       the sensor's 2 pF on a log-compressed voltage at a modulation index of
       0.5, which adds about 1.4% of second harmonic at the pin (2.76%
       against 1.44% on a copy of the thd bench).
     - blocks thd_8k
     - The input stays a transmission gate. The distortion margin comes from
       the doubled class-A bias and from scaling C and I_b up together, by
       1.8 on the effective capacitance.
     - thd (8 kHz, locked row thd_8k) and thd1k (row thd_1k) at every
       corner.
   * - V2
     - At an 80 um2 pin copy and a 400 um2 test copy the copy ratio alone has
       a sigma of 1.34% at 0 C, and with the first cut's mean offset the
       worst seed lands near 106.3.
     - costs margin on test_gain
     - The pin copy is 6 units (120 um2) and the test copy 30 units
       (600 um2). The extra b1 load is inside the THD and Q figures of the
       same runs.
     - tgain, 30 seeds at three corners, sigma read from the run's values;
       thd and ac8k for the b1 load.
   * - V3
     - A guard that only removes the drive of a regulation amplifier whose
       own bias is absent leaves idc absent uncovered: z2 climbs, I_x rises
       by decades and the damped regulation sink runs on (0.9 uA).
     - costs margin on the absent-input rows
     - Each section's regulation device has an lvt switch in its source,
       gated by the input whose absence runs that section away (idc for the
       damped section, ibias for the lossless one). Series devices in the
       amplifier's bias do not stop leakage from driving it, and switches
       of regular Vt cost 3% of f0 (``doc/design_notes.rst``).
     - absent at every corner (rows absent_supply and absent_recovery) and
       at the crossings.
   * - V4
     - With the Q correction the DC damping is 0.58, so I_x rests at
       2.68 I_DC and swings with a modulation index of 0.37, above the
       budget's 0.35.
     - minor
     - I_off is 18 units of I_DC/4 (4.5 I_DC), so I_x rests near 3.2 I_DC.
     - thd at every corner.
   * - S2
     - The small-signal benches take their operating point from Newton with
       source stepping, and ngspice silently falls back to a short transient
       one. At ss_cold, 8 kHz, that fallback ended with the pedestal
       collapsed, the pin at 79 nA and a lowpass response.
     - hides a wrong operating point
     - The transient fallback runs for 30 ms (``optran`` in the
       configuration), and every bench that starts from an operating point
       fails unless the pin rests within 16 to 24 nA there.
     - ac1k, ac8k, ac250, thd, thd1k, quiescent, tgain, idd, func and
       absent; ``tests/test_measure.py`` plants records from a false
       operating point (0.4 nA and 60 nA) and expects them to fail.
   * - W1
     - Below f0/10 the pin had a floor 29 to 31 dB under the peak, where an
       ideal Q = 2 bandpass is 46 dB down at f0/100. The lossless section's
       effective loss was about 7.5%: 3.9% designed, about 3.2% because the
       lossless input devices and the subtraction units that cancel them at
       z2 ran at different densities, and about 0.8% from DIBL in the
       input devices, whose drain sat on a fixed cascode.
     - costs the low-side skirt
     - The subtraction output is six units at the input devices' density,
       the input devices' cascode sits in the z2 pocket on the level
       shift's amplifier output (e3c), and the designed loss is gone.
     - ac1k and ac8k from 1 Hz: rows far_skirt_1k, far_skirt_8k (38 dB,
       nominal seed), far_skirt_1k_mismatch, far_skirt_8k_mismatch (34 dB,
       30 seeds), loss_1k and loss_8k (within 2%), at three corners.
   * - W2
     - f0 at the 8 kHz setting over f0 at the 1 kHz setting was 7.44 at tt,
       and the damped subtraction pair ran at an inversion coefficient near
       0.1 at 8 kHz.
     - costs 7 points of the f0 window
     - The pair is six units a side in a common-centroid array with its
       cascode at the level shift's density. The ratio did not improve,
       because the kit's slope factor rises with current even in deep weak
       inversion (``doc/design_notes.rst``, "f0 tracking"). The row is
       pending with its best figure.
     - tracking (row tracking) at three corners.
   * - W3
     - The pin's DC level rested on the DC reference diode in the lossless
       cell against the pin copy in the damped cell: 0.3 mV of threshold
       gradient or 0.3 K between the cells moves the pin by 1%, which random
       mismatch cannot show.
     - costs quiescent margin
     - The DC reference diode, with its regulated cascode, sits in the damped
       section's vp array with the pin and test copies, one 3 by 19 common
       centroid.
     - LVS of the redrawn sections (``signoff/flonda_core.toml``); rows
       quiescent_1k and quiescent_8k at 30 seeds.
   * - W4
     - The single start-up state rested on a net loss of +4% at 3.6 sigma
       of its mismatch, so about one channel in 6,000 would start dead.
     - a dead channel
     - One stable state by construction (case X2).
     - ``make startup-stress``; rows startup and startup_mismatch.
   * - W5
     - The whole-channel bench toned f0 and 10 f0, the side that loss and
       mismatch do not lift.
     - verification gap on the main figure
     - A third tone at f0/10. Each mode's tones sit on the peak of its own
       sweep in the same run, and the record holds two periods of f0/10
       after settling.
     - func (rows function_typical and function), which prints both sides
       in both modes.
   * - W6
     - The deep n-wells, tied to vdd, gave the pockets of z1, z2 and vp
       0.35, 0.40 and 0.76 pF to vdd: 24 to 27 nA/V at the pin at 8 kHz.
     - costs a user's supply budget
     - The wells sit on a well bias of their own (case X1). The well path
       is gone (0.06 nA/V on the damped section's vdd), but the extracted
       bias tree lets I_b follow the ripple (``doc/design_notes.rst``,
       "Supply rejection"), and the rows are pending with their best
       figures.
     - psrr (rows psrr_1k and psrr_8k) at three corners.
   * - W7
     - ``.ci/run`` failed in a fresh Python, because the tests import
       matplotlib and only ``make demo`` installed it.
     - CI on a new machine
     - ``.ci/run`` installs matplotlib with the other packages, before
       ``make check``.
     - ``.ci/run`` on a clean clone in a fresh virtual environment with an
       empty HOME.
   * - X1
     - A well bias through an off-state pfet passes far below a picoampere,
       while the wells leak up to about 0.15 nA at 70 C, and the kit's
       junction cards show none of it.
     - would cost every row at ff_hot in silicon
     - One cascoded unit of the idc tree (5 nA) into two stacked nfet diodes
       with a 1.9 pF MIM to vss, 40 times the hand bound for the wells'
       23,730 um2.
     - Hand calculation in ``doc/design_notes.rst`` ("Well bias"); the
       startup and absent benches print the well's margin over the highest
       pocket.
   * - X2
     - A z2 to z1 diode clamp is not ratioed to I_b, and a start-up aid
       gated by the bias leaves the false state reachable after idc returns
       or a sensor overload.
     - a dead channel
     - A stack of two narrow units from z2 to z1 with its gate on b2
       carries a fixed fraction of I_b times exp((z2 - z1) / n U_T), so it
       grows without bound as z2 climbs and pulls back any state that
       leaves z2 above z1, whatever the sign of the net loss.
     - ``make startup-stress`` at the design net loss less four sigma:
       start-up, ibias and idc absent at both settings, and a sensor
       overload of ten times I_DC, at three corners.
   * - X3
     - The floor reads the magnitude of the loss, while start-up depends on
       its sign, and the net loss's sigma of 1.1% put the worst seed at
       3.3% even with a nominal of zero.
     - a row that passes for the wrong reason
     - Both figures are signed: the net DC loss from the operating point,
       and the effective loss from the real part of the response at 1 Hz
       against the peak. The bias-tree units that set the net loss are
       four times (pfet) and three times (sink) their former area.
     - rows lossless_a2 (within 3.3% at 30 seeds) and lossless_a2_sigma
       (0.8% at most), loss_1k and loss_8k.
   * - X4
     - A regulated cascode for the lossless input devices, copied from the
       level shift, would add its amplifier's current to z2 and a loop.
     - costs the net-loss budget and headroom
     - One cascode device in the z2 pocket with its gate on e3c, so its
       source follows the level shift's drain with no new current into z2.
     - lossless_a2; stab; the headroom of c2 in ``doc/design_notes.rst``.
   * - X5
     - The supply-rejection figure rippled the channel's vdd alone at one
       setting, while in use the next stage shares vdd, and the pin copy's
       cascode is in triode at 1.62 V.
     - a row that could pass for the wrong reason
     - The psrr bench ripples both supplies (vdd alone as a second figure)
       at both settings and reads the channel's own pin current after the
       next stage's wiring capacitance. A cascode bias that restored the
       headroom cost 2.2% of the pin level and a start-up seed, so the
       cascode stays in triode at 1.62 V (``doc/design_notes.rst``, "Pin
       copy cascode headroom").
     - psrr (rows psrr_1k and psrr_8k).
   * - Y2
     - Supply rejection read 20.1 to 26.3 nA/V at 1 kHz, 21.5 of 23 nA/V at
       tt coming from the bias tree's vdd, and part of it neither scaling
       with I_b nor being a plain capacitance.
     - rows of the project missed
     - The tree's mirrors at 4 to 7 U_T of V_DS behind narrow cascodes,
       MIM decoupling from pgate_bias and pgate_dc to vdd and from the
       nfet gate lines to vss, the vdd-following tracks over n-well on vdd,
       and no capacitor on the pfet cascode gates. The idc tree was the part
       that did not scale with I_b.
     - bias_alone prints each output's relative ripple per volt at f0 of
       both settings (0.020 to 0.028 /V, budget 0.055); rows psrr_1k and
       psrr_8k.
   * - Y3
     - The planted slip in the bias tree's layout takes a fifth of the
       lossless sink, and at 20 of 90 seeds the loss bench refuses the
       operating point (pin at 15.7 nA), so the fault is an error and not a
       catch. No caught circuit fault moves a figure of the model.
     - the planted faults fall short of the specification's set
     - A second slip: one cascode of the lossless sink with its source on
       the kb mirror's node, which takes a current that scales with I_b
       out of z2 (A2 +7.6% to +8.1%, effective loss +5.9% to +7.6%, pin
       within 20.4 to 21.2 nA). The first slip stays as a listed miss.
     - ``[[fault]]`` sink_cascode_on_kb_node on the row model_far_skirt,
       whose figure falls to 26.5 to 27.3 dB at the three corners.
   * - Y4
     - CI on a clean clone took 30 min 47 s, with 93 start-up runs of 41 s
       and 90 quiescent runs that each found four operating points.
     - over the 30-minute aim, with no room for the next blocks
     - Start-up records end 2 ms past the row's 20 ms (a start that has
       not settled reads as the record's end), at a 20 us step; quiescent
       and test gain read the operating point that their transient starts
       from; the loss bench runs its fit setting alone; the longest benches
       start first.
     - The time of ``.ci/run`` on a clean clone, in ``doc/design_notes.rst``
       ("CI time").
   * - Z1
     - A stronger z2 to z1 clamp lowers the loss, since the clamp's net
       rest current flows from z1 into z2, so it would not be caught; and
       the model counted the clamp twice, so its far skirt read 2 dB better
       than the transistors' at 8 kHz.
     - a fault that would not be caught, and a model figure of the wrong
       sign
     - The model's small-signal loss is what the transistors' effective
       loss holds beyond the model's own without it, at both settings, so
       the clamp counts once. The planted slip takes current out of z2
       (case Y3).
     - The model bench prints both effective losses and far skirts; rows
       model_far_skirt (met) and model_far_skirt_agreement (0.5 dB, pending
       at 8 kHz, where the pedestal lifts the transistors' Q).
   * - Z2
     - 0.1 /V of relative I_b ripple is already 4.4 to 4.7 nA/V at the pin,
       while the next stage's supply reaches the pin by 9.3 nA/V at
       ss_cold, 8 kHz, through the pin copy's cascode in triode, a path the
       tree cannot touch.
     - the supply rows could not be met as planned
     - A budget path by path (tree 2.5, pin copy's drain 1.5, other leaves
       1 nA/V). The pin copy, the test copy and the DC reference diode run
       at one V_DS of about 0.11 V from a triode-referenced cascode bias,
       which leaves the pin cascode 0.09 V at ss_cold, and DIBL cancels in
       the pin's DC ratio.
     - The psrr bench's three figures (both supplies, vdd alone, the next
       stage's supply alone) at both settings; rows psrr_1k and psrr_8k;
       quiescent and test_gain at 30 seeds.
