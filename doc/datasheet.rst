Flonda datasheet
================

Flonda is one channel of a log-domain bandpass filterbank. A sensor current
with a DC part I_DC enters at ``iin``; the band around f0 leaves at ``iout``
as a current sunk from the next stage, resting at I_DC with a peak current
gain of Q/4 (0.5 at Q = 2). The centre frequency follows the PTAT bias current
at ``ibias`` as f0 = I_bias / (2 pi n U_T C) with n = 1.3 and C = 10 pF.

The two log-domain sections are drawn (Layout below). Every figure of the
transistors is from their C-extracted netlists together with the schematic
netlists of the bias tree, input switch and test mirror, with the estimated
wire loads of the top-level nets. Each table and plot names the run that made
it, and every figure says whether it comes from the model, the schematic or
the extracted layout.

The channel has no clocked logic. Test mode is one static pin, decoded in
flonda_insw and flonda_tmirror by transistor-level inverters, so the items of
the sign-off that concern logic (a self-checking bench, a reset test, a
synthesis flow, slack and a logic fault) do not apply.

Circuit
-------

The damped section implements I_out (1/Q + tau s) = I_in - I_x and the
lossless section I_x tau s = I_out - I_DC', as in "A Second-Order
Log-Domain Bandpass Filter for Audio Frequency Applications" (Sections III
and IV), with weak-inversion nfet_01v8 in place of the bipolar devices. Every
translinear device is a W=5 L=4 unit with its body tied to its source in a
p-well pocket. The core output rests at 4 I_DC and the damped section's I_x near
3.2 I_DC, so the tone of I_DC/2 at the peak modulates them by only 0.25 and
0.31. The pin copy is a
quarter of the core output. Each section has its own subtraction loop, which takes
I'_x = I_x I_b / I_out out of z1 and I'_DC = I_DC' I_b / I_x out of z2
through a device whose source node is regulated one V_GS below the level-shift
gate. In the lossless section a cascode at the level-shift density holds both
sides of the subtraction at the same V_DS, so the output level moves by only
1.4% between the 1 kHz and 8 kHz settings. Regulated cascodes hold the drains
of the input diode, both level shifts and the DC reference diode. The
lossless section has a designed loss of 4% of I_b, so it has one stable
state at every mismatch seed and start-up cannot leave z2 stranded above z1.

Each regulation device has an lvt switch in its source. It is gated from the
idc mirror in the damped section and from the I_b sink mirror in the lossless
section, so a missing bias input cannot drive a section's regulation fully
on and run the supply away.

The ground-referenced translinear devices and both capacitors sit on ``vp``,
a pedestal about 0.4 V above vss, so the sinks under the capacitor nodes
have headroom. A long nfet diode from z2 to z1 carries no current in normal
operation and pulls the lossless section back when a start-up transient
drives z2 far above z1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level at tt (schematic operating point)
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - single supply
   * - iin
     - current in
     - 0.84 V
     - sensor current I_DC + i_s
   * - itst
     - current in
     - 0.84 V in test mode
     - tester current
   * - ibias
     - current in
     - 0.35 V (1 kHz), 0.43 V (8 kHz)
     - PTAT bias current that sets f0
   * - idc
     - current in
     - 0.44 V
     - DC reference equal to the sensor's I_DC
   * - test
     - digital in
     - 0 / vdd
     - high selects test mode
   * - iout
     - current out
     - 0.91 V with the next stage's pfet diode
     - band current, sunk from the next stage
   * - ipad
     - current out
     - 0.3 to 1.2 V
     - test mode only, 100 times the iout current

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - I_DC
     - 20 nA
   * - I_bias at 27 C, 250 Hz / 1 kHz / 8 kHz
     - 0.528 / 2.113 / 16.90 nA, scaled by T / 300.15 K
   * - I_b
     - 9/4 I_bias
   * - C1, C2
     - 16 and 20 units of cap_mim_m3_1, 20 um by 20 um
   * - Core output at rest
     - 4 I_DC
   * - Core input offset I_off
     - 4.5 I_DC
   * - Pin copy, test copy
     - 6 and 30 units, 20 nA and 100 nA at rest
   * - Peak current gain, iin to iout
     - Q/4
   * - Supply current, 8 kHz, tt (idd bench)
     - 0.63 uA

Performance
-----------

Every row holds at every corner. The figures come from one
``signoff run signoff/flonda.toml`` of this revision (``make check``), except
the Q of flonda_core, which is the row of ``signoff run
signoff/flonda_core.toml`` in the same check. Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V,
70 C, low). Mismatch rows take 30 fixed seeds at each corner. The supply row
is held at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 14 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - f0 error, 1 kHz setting
     - within 20%
     - +2.2%
     - -7.0%
     - +12.8%
     - extracted
   * - f0 error, 8 kHz setting
     - within 20%
     - -4.9%
     - -13.1%
     - +3.7%
     - extracted
   * - f0 error, 250 Hz setting, 27 C (stretch)
     - within 20%
     - +4.8%
     - -4.7%
     - +15.6%
     - extracted
   * - Q, 1 kHz setting
     - 1.6 to 2.4
     - 2.03
     - 1.95
     - 2.08
     - extracted
   * - Q, 8 kHz setting
     - 1.6 to 2.4
     - 2.08
     - 2.00
     - 2.15
     - extracted
   * - Q, 8 kHz setting, flonda_core
     - 1.6 to 2.4
     - 2.08
     - 2.00
     - 2.15
     - extracted
   * - Skirt, 1 kHz setting, worst of 30 seeds
     - 20 dB min
     - 22.8 dB
     - 22.5 dB
     - 23.2 dB
     - extracted
   * - Skirt, 8 kHz setting, worst of 30 seeds
     - 20 dB min
     - 22.7 dB
     - 22.3 dB
     - 23.1 dB
     - extracted
   * - Quiescent output, 1 kHz, 30 seeds
     - within 10%
     - -6.0% to +4.7%
     - -7.9% to +3.2%
     - -6.5% to +3.2%
     - extracted
   * - Quiescent output, 8 kHz, 30 seeds
     - within 10%
     - -4.2% to +6.1%
     - -6.4% to +4.5%
     - -3.5% to +5.8%
     - extracted
   * - THD, 8 kHz setting, tone I_DC/2 at the peak
     - 2% max
     - 1.45%
     - 1.33%
     - 1.50%
     - extracted
   * - THD, 1 kHz setting (project row)
     - 2% max
     - 1.12%
     - 0.93%
     - 1.19%
     - extracted
   * - Test-mode gain, 30 seeds
     - 94 to 106
     - 97.5 to 102.5
     - 98.6 to 103.8
     - 97.6 to 102.5
     - extracted
   * - Supply current, 8 kHz setting, test low
     - 1 uA max
     - 0.625 uA
     -
     -
     - extracted
   * - Supply with ibias or idc absent (project row)
     - 1 uA max
     - 0.178 uA
     - 0.178 uA
     - 0.674 uA
     - extracted
   * - Recovery after ibias or idc returns (project row)
     - 20 ms max
     - 5.3 ms
     - 8.9 ms
     - 3.1 ms
     - extracted
   * - Whole channel, f0 over 10 f0, normal and test mode
     - 20 dB min
     - 31.0 dB
     - 25.5 dB
     - 30.7 dB
     - extracted
   * - Smallest loop phase margin
     - 45 deg min
     - 65.9 deg
     - 67.4 deg
     - 64.4 deg
     - extracted
   * - Start-up to within 10% of I_DC
     - 20 ms max
     - 6.8 ms
     - 11.3 ms
     - 4.1 ms
     - extracted
   * - Start-up, worst of 30 seeds (project row)
     - 20 ms max
     - 7.7 ms
     - 14.9 ms
     - 4.7 ms
     - extracted
   * - Model peak frequency against the transistors
     - within 5%
     - +2.2%
     - +2.1%
     - +2.3%
     - model against extracted
   * - Lossless section's loss (project row)
     - 3.3% to 6%
     - 3.94%
     - 3.97%
     - 3.86%
     - model fit from extracted

Over the 30 seeds of each corner the quiescent output has a sigma of 2.1% to
2.4% at 1 kHz and 2.0% to 2.4% at 8 kHz, and the test-mode gain 1.1% to
1.2%, with means of 99.7 (tt), 101.0 (ss_cold) and 99.8 (ff_hot). The skirt
has a sigma of 0.9 dB to 1.1 dB. The THD bench's smallest pin current during
the tone is 15.3 nA at tt, and the whole-channel bench puts the pad's f0
0.31% below the pin's at tt.

Curves
------

The pin response at the 1 kHz and 8 kHz settings at the three corners, from
the model bench of the same ``signoff run`` (its transistor runs, solid, and
the model, dashed; ``make datasheet-plots``):

.. image:: img/response_corners.png

The pin response at tt at all three settings, 250 Hz included, from
``make demo`` on the extracted sections:

.. image:: img/response_tt.png

The spread of the skirt and quiescent rows over the 30 mismatch seeds of
each corner, from the values of the same ``signoff run`` (``make
datasheet-plots``). The dotted lines are the limits.

.. image:: img/mismatch_spread.png

The long records use the model, fitted by its bench at each corner on the
nominal seed (``make records``, which runs ``make model-fit`` first, and
writes ``build/records/``). All 93 points of the f0 record and all 42 points
of the THD record converged in the run that made the plots.

f0 against its nominal value from 100 Hz to 16 kHz, in quarter octaves at the
corner's own temperature. The error falls by 0.9% (ss_cold) to 1.5% (ff_hot) an
octave, as the slope factor rises with the current. At the 250 Hz setting
and tt the model gives +2.4% where the transistors give +4.8% (ac250), so
below the fit range the model reads about 2% low.

.. image:: img/f0_vs_bias.png

THD at the peak against the tone amplitude, from I_DC/16 to I_DC/2 in half
octaves, with the method of the thd bench. THD grows about in proportion to
the amplitude, as a second harmonic does. At I_DC/2 the model gives 0.97%
(tt), 0.90% (ss_cold) and 1.05% (ff_hot) at 8 kHz and 0.81%, 0.76% and 0.87%
at 1 kHz, 18% to 33% below the transistors. The model holds the distortion
of the gate loads on b1 and b2 and of the input node, and none of the other
capacitances at log nodes.

.. image:: img/thd_vs_amplitude.png

Behavioural model
-----------------

``model/flonda.va`` is a Verilog-A model of the channel for OpenVAF, with
the same pins as the transistor channel, so it drops into every bench in
place of ``flonda``. It writes the two sections as their equations. Each
capacitor voltage V is a state whose current is I = I_s exp(V / (n U_T)),
with I_s the current's rest value, and the capacitor integrates the
translinear current of its section:

* damped: C1 dV1/dt = I_b1 (I_in + I_off - I_x) / I_out - (I_a1 / I_b1 - 1) I_b1,
* lossless: C2 dV2/dt = I_b2 (I_out - I_DC') / I_x - leak I_b2.

The gates on each level-shift node (b1 and b2) are a state of their own that
lags its capacitor node, because their charge comes out of the level-shift
current. This lag lifts Q and is the main source of the second harmonic.
The core input is a diode carrying I_in + I_off, with its node capacitance,
so the sensor's capacitance loads a log-compressed voltage as on the
transistors. The pin carries a quarter of I_out, and in test mode ipad
sources 100 times the pin current. The supply current is a share of I_bias
and of I_DC. The model uses no event or delay construct.

The model bench (``signoff sim signoff/flonda.toml model``, the command
``python3 -m flonda_meas.model_bench``) takes every parameter from short
runs of the transistor blocks at the corner and seed it is given. It wires
the cells of ``flonda.spice`` at the top level with ammeters between the bias
tree and the sections and in each section's supply, then runs three
operating points (the 1 kHz, 8 kHz and 2.83 kHz settings) and one
small-signal sweep at 2.83 kHz.

.. list-table::
   :header-rows: 1
   :widths: 20 40 13 13 14

   * - Parameter
     - From
     - tt
     - ss_cold
     - ff_hot
   * - n
     - V_GS of the lossless level shift at the three currents
     - 1.461
     - 1.464
     - 1.455
   * - n_rise (per e-fold)
     - the same three points, as the slope's rise
     - 0.022
     - 0.022
     - 0.028
   * - C1, C2
     - current balance of z1 and z2 at 1.4 kHz to 5.7 kHz
     - 16.3, 20.1 pF
     - 18.1, 22.2 pF
     - 14.7, 18.2 pF
   * - C on b1, b2
     - lag of each level-shift node behind its capacitor node
     - 3.68, 0.22 pF
     - 3.77, 0.22 pF
     - 3.62, 0.23 pF
   * - I_b / I_bias, damped and lossless
     - supply current of each translinear input, with the pin and input currents
     - 2.33, 2.34
     - 2.31, 2.36
     - 2.30, 2.37
   * - I_a / I_b, damped
     - bias feeds into z1
     - 1.532
     - 1.544
     - 1.534
   * - leak, lossless
     - bias feeds into z2
     - 3.94%
     - 3.97%
     - 3.86%
   * - I_DC' / I_DC, I_off / I_DC
     - lossless balance, idc_off feed
     - 3.90, 4.51
     - 3.83, 4.50
     - 3.90, 4.51

The bench then compiles the model in its run folder, runs it in the same
harness at the 1 kHz and 8 kHz settings, and prints the larger difference of
the two peak frequencies against the transistors' as f0_diff_pct. The same
run gives:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner, setting
     - f0, extracted
     - f0, model
     - Q, extracted
     - Q, model
     - skirt, extracted
     - skirt, model
   * - tt, 1 kHz
     - 1022 Hz
     - 1003 Hz
     - 2.03
     - 2.11
     - 24.8 dB
     - 25.8 dB
   * - tt, 8 kHz
     - 7604 Hz
     - 7775 Hz
     - 2.08
     - 2.12
     - 24.4 dB
     - 25.8 dB
   * - ss_cold, 1 kHz
     - 930 Hz
     - 916 Hz
     - 1.95
     - 2.06
     - 24.6 dB
     - 25.5 dB
   * - ss_cold, 8 kHz
     - 6954 Hz
     - 7099 Hz
     - 2.00
     - 2.05
     - 24.1 dB
     - 25.5 dB
   * - ff_hot, 1 kHz
     - 1128 Hz
     - 1104 Hz
     - 2.08
     - 2.17
     - 25.0 dB
     - 26.0 dB
   * - ff_hot, 8 kHz
     - 8293 Hz
     - 8486 Hz
     - 2.15
     - 2.17
     - 24.7 dB
     - 26.0 dB

The transistors' f0 rises by 7.4 times from the 1 kHz to the 8 kHz setting,
not 8, because the denser translinear devices approach moderate inversion
at the 8 kHz currents. The model follows most of this with a slope factor
that rises with I_bias, and its remaining difference is within 2.3% at every
corner (row model_f0). The skirt of the model is 1.0 dB to 1.4 dB better than
the transistors' (Known limits). The figures above are from the model
bench's run folders of that ``signoff run``.

A planted fault (``tests/faults/sink_trim_unit_full_width.patch``) enters the
trim unit of the lossless section's I_b sink at the width of its other units.
The model bench then finds the lossless section's loss at 0.1%, and the row
lossless_loss fails. In a run of the model bench on the patched copy at tt,
model_f0 still read 2.1% and the transistors' f0 moved by about 1%.

Production trim
---------------

The production tester sees only the pins, so the trim runs the channel in
test mode. With ``test`` high and the tester's current at itst, it measures
f0 at ipad at the 1 kHz and 8 kHz settings of the untrimmed bias source,
takes f0 as linear in I_bias between the two, and solves for the scale and
offset of the source's 27 C value that put f0 on its nominal at both
settings. The source then delivers ``scale * ibias27 + offset``, and f0 is
measured again. The procedure is ``flonda_meas/trim.py``, with its tests in
``tests/test_trim.py``.

``make model-seeds`` ran the model bench at the three corners on the nominal
seed and 30 mismatch seeds, and ``make trim-record`` ran the trim on the
model of each of these 93 fits (``build/trim/residual.csv``). All 93 cases
were trimmed. At two settings the model's operating point needed a second
run with 200 gmin steps. The residual f0 error after trim:

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - Setting
     - Nominal seed
     - Worst of 30 seeds
     - Sigma of 30 seeds
   * - tt
     - 1 kHz
     - -0.01%
     - +0.08%
     - 0.03%
   * - tt
     - 8 kHz
     - -0.03%
     - -0.08%
     - 0.02%
   * - ss_cold
     - 1 kHz
     - +0.17%
     - +0.25%
     - 0.03%
   * - ss_cold
     - 8 kHz
     - -0.13%
     - -0.19%
     - 0.02%
   * - ff_hot
     - 1 kHz
     - -0.29%
     - -0.34%
     - 0.04%
   * - ff_hot
     - 8 kHz
     - +0.09%
     - +0.10%
     - 0.02%
   * - tt, ss_cold, ff_hot
     - 16 kHz, extrapolated
     - -0.98%, -1.09%, -1.08%
     - -1.06%, -1.16%, -1.17%
     - 0.03% to 0.04%
   * - tt, ss_cold, ff_hot
     - 250 Hz, extrapolated
     - -9.1%, -7.8%, -13.4%
     - -9.3%, -8.1%, -13.8%
     - 0.22% to 0.32%

Before the trim the model's f0 missed its nominal by -3.9% to +12.0% at
1 kHz and -15.3% to +7.6% at 8 kHz over the 93 cases. The trim's scale came
out between 0.935 and 1.186 and its offset between -0.077 nA and -0.102 nA.
The residual at the two settings is not zero, because f0 rises more slowly
than I_bias and the trimmed currents are not the measured ones. The offset
that straightens f0 between 1 kHz and 8 kHz is about 15% of the 250 Hz
bias, so below the trim range the trim makes f0 worse, and a channel used
at 250 Hz must be trimmed at settings around its own.

Layout
------

``layout/flonda_core.tcl`` draws flonda_damped and flonda_lossless in Magic
from the kit's device generators (``make layout``), and
``signoff run signoff/flonda_core.toml`` ends in SIGNOFF PASS: DRC in
KLayout and in Magic's full rules, LVS, C extraction, the row
q_8k_sections and a planted layout fault that LVS catches.

* Transistors sit in rows, all in one orientation. The units of each DC
  ratio form common-centroid arrays with a dummy at each row end: the input
  diode with the pin and test copies (2 by 21), the translinear input with the
  damped level shift (3 by 9), the lossless input with its level shift and
  the replica cascode (3 by 11), the I'_DC subtraction units (1 by 7) and
  the DC reference diode with its series trim stack (1 by 14).
* Substrate devices (pedestal, cascodes, regulation devices and their lvt
  switches) sit on vss. Everything else sits in one deep n-well a section,
  tied to vdd, with a p-well pocket for each body net of the schematic: vp,
  z1 and n1 in flonda_damped; vp, z2, n2 and a small z1 pocket for the clamp
  in flonda_lossless.
* C1 and C2 are arrays of unit MIMs with one dummy ring. Their bottom plates
  are one metal3 sheet on vp, their top plates are strapped in metal5. Each
  array sits on the right of its section, so a top level that places
  flonda_lossless mirrored about the vertical axis next to flonda_damped puts
  the two arrays side by side about that axis.
* Every port is labelled on its metal2 spine in the channel between the rows
  and the capacitors.

.. list-table::
   :header-rows: 1

   * - Section
     - Size
     - Area
   * - flonda_damped
     - 294 um by 186 um
     - 54,790 um2
   * - flonda_lossless
     - 280 um by 171 um
     - 47,717 um2

.. image:: img/layout_damped.png

.. image:: img/layout_lossless.png

The two plots come from ``make layout-plots`` (``layout/plot_layout.py``,
KLayout's Python module).

Known limits of this revision
-----------------------------

* At 1.62 V and 0 C the next stage holds iout near 0.67 V and the first-cut
  test mirror holds itc near 0.70 V, so both copy cascodes run out of V_DS.
  The test-mode gain row holds with margin, but its mean over the seeds is
  1.0% high there.
* The bias tree, input switch and test mirror are not drawn yet. They are
  simulated from their schematics, and the top-level nets carry estimated
  wire loads.
* Below f0/10 the transistors' response flattens at about 0.017 (pin over
  input) where the model's falls to 0.010, so the model's skirt is about
  1 dB optimistic. The model's leak is the lossless section's ratio of bias
  currents at the operating point, which leaves out any small-signal loss of
  the translinear devices themselves. The cause is not located yet, and the
  output conductance of those devices is one candidate.
