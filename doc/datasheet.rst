Flonda datasheet
================

Flonda is one channel of a log-domain bandpass filterbank. A sensor current
with a DC part I_DC enters at ``iin``; the band around f0 leaves at ``iout``
as a current sunk from the next stage, resting at I_DC with a peak current
gain of Q/4 (0.5 at Q = 2). The centre frequency follows the PTAT bias current
at ``ibias`` as f0 = I_bias / (2 pi n U_T C) with n = 1.3 and C = 10 pF.

Every leaf is drawn (Layout below). Every figure of the transistors is from
their C-extracted netlists, with the estimated wire loads of the nets
between the leaves. Each table and plot names the run that made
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
gate. Each subtraction pair is six units a side, and a cascode at the
level-shift density holds both sides of each pair at the same V_DS. In the
lossless section the subtraction output runs at the density of the lossless
input devices that it cancels at z2, and the input devices' cascode sits in
the z2 pocket with its gate on the level shift's amplifier output, so their
drain follows z2. The two currents then cancel in small signal as well as at
DC, and the lossless section's net loss is zero by design. The pin rises by
2.9% from the 1 kHz to the 8 kHz setting. Regulated cascodes hold the drains
of the input diode, both level shifts and the DC reference diode.

Each regulation device has an lvt switch in its source. It is gated from the
idc mirror in the damped section and from the I_b sink mirror in the lossless
section, so a missing bias input cannot drive a section's regulation fully
on and run the supply away.

The ground-referenced translinear devices and both capacitors sit on ``vp``,
a pedestal about 0.4 V above vss, so the sinks under the capacitor nodes
have headroom. A stack of two narrow units from z2 to z1 with its gate on b2
carries 0.55% to 0.87% of I_b at rest and grows as exp((z2 - z1) / n U_T)
when z2 climbs, so the channel has one stable state whatever the sign of the
lossless section's net loss, and start-up, an absent bias input or a sensor
overload cannot leave z2 stranded above z1.

The p-well pockets sit in one deep n-well a section, held by a well bias of
its own (``vwell``, 0.87 to 1.11 V) that the bias tree feeds from one
cascoded idc unit of 5 nA into two stacked nfet diodes with a 1.9 pF MIM to
vss. The wells no longer see vdd. The DC reference diode, which sets the
pin's level against the pin copy, shares the damped section's vp array with
the pin and test copies and the input diode.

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
     - 10/4 I_bias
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
     - 0.68 uA

Performance
-----------

Every row holds at every corner except the f0 tracking and supply-rejection
rows of the project.
The figures come from one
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
     - -6.6%
     - +10.8%
     - extracted
   * - f0 error, 8 kHz setting
     - within 20%
     - -7.3%
     - -14.8%
     - +0.0%
     - extracted
   * - f0 error, 250 Hz setting, 27 C (stretch)
     - within 20%
     - +4.4%
     - -4.9%
     - +14.7%
     - extracted
   * - Q, 1 kHz setting
     - 1.6 to 2.4
     - 1.96
     - 1.94
     - 2.00
     - extracted
   * - Q, 8 kHz setting
     - 1.6 to 2.4
     - 2.02
     - 2.00
     - 2.01
     - extracted
   * - Skirt at f0/10, 1 kHz setting, worst of 30 seeds
     - 20 dB min
     - 25.1 dB
     - 24.9 dB
     - 25.4 dB
     - extracted
   * - Skirt at f0/10, 8 kHz setting, worst of 30 seeds
     - 20 dB min
     - 25.1 dB
     - 25.1 dB
     - 25.1 dB
     - extracted
   * - Quiescent output, 1 kHz, 30 seeds
     - within 10%
     - -5.8% to +1.3%
     - -7.6% to -0.1%
     - -5.9% to +0.7%
     - extracted
   * - Quiescent output, 8 kHz, 30 seeds
     - within 10%
     - -3.1% to +4.3%
     - -5.0% to +2.8%
     - -2.7% to +3.9%
     - extracted
   * - THD, 8 kHz setting, tone I_DC/2 at the peak
     - 2% max
     - 1.19%
     - 1.02%
     - 1.26%
     - extracted
   * - THD, 1 kHz setting (project row)
     - 2% max
     - 1.02%
     - 0.85%
     - 1.13%
     - extracted
   * - Test-mode gain, 30 seeds
     - 94 to 106
     - 97.7 to 101.4
     - 98.7 to 102.8
     - 98.0 to 101.4
     - extracted
   * - Supply current, 8 kHz setting
     - 1 uA max
     - 0.681 uA
     - 
     - 
     - extracted
   * - Supply with ibias or idc absent (project row)
     - 1 uA max
     - 0.185 uA
     - 0.184 uA
     - 0.185 uA
     - extracted
   * - Recovery after ibias or idc returns (project row)
     - 20 ms max
     - 4.0 ms
     - 4.4 ms
     - 3.8 ms
     - extracted
   * - Whole channel, f0 over f0/10 and over 10 f0, both modes
     - 20 dB min
     - 25.7 dB
     - 25.1 dB
     - 25.5 dB
     - extracted
   * - Smallest loop phase margin
     - 45 deg min
     - 60.2 deg
     - 62.1 deg
     - 58.7 deg
     - extracted
   * - Start-up to within 10% of I_DC
     - 20 ms max
     - 8.6 ms
     - 10.3 ms
     - 6.8 ms
     - extracted
   * - Start-up, worst of 30 seeds (project row)
     - 20 ms max
     - 9.6 ms
     - 11.4 ms
     - 7.7 ms
     - extracted
   * - Far skirt at f0/100, 1 kHz setting (project row)
     - 38 dB min
     - 45.0 dB
     - 45.2 dB
     - 44.7 dB
     - extracted
   * - Far skirt at f0/100, 8 kHz setting (project row)
     - 38 dB min
     - 43.3 dB
     - 43.8 dB
     - 44.1 dB
     - extracted
   * - Far skirt, 1 kHz setting, worst of 30 seeds (project row)
     - 34 dB min
     - 39.8 dB
     - 39.8 dB
     - 38.8 dB
     - extracted
   * - Far skirt, 8 kHz setting, worst of 30 seeds (project row)
     - 34 dB min
     - 38.3 dB
     - 38.4 dB
     - 39.6 dB
     - extracted
   * - Effective lossless loss, 1 kHz setting (project row)
     - within 2%
     - +0.47%
     - +0.37%
     - -0.60%
     - extracted
   * - Effective lossless loss, 8 kHz setting (project row)
     - within 2%
     - +0.93%
     - +0.79%
     - +0.71%
     - extracted
   * - Net DC loss A2, 30 seeds (project row)
     - within 3.3%
     - -1.2% to +1.5%
     - -1.3% to +1.6%
     - -1.1% to +1.4%
     - extracted
   * - Sigma of A2 over 30 seeds (project row)
     - 0.8% max
     - 0.70%
     - 0.74%
     - 0.64%
     - extracted
   * - Supply rejection at f0, both supplies, 1 kHz setting (project row)
     - 5 nA/V max
     - 23.0 nA/V
     - 20.1 nA/V
     - 26.3 nA/V
     - extracted, pending
   * - Supply rejection at f0, both supplies, 8 kHz setting (project row)
     - 5 nA/V max
     - 6.2 nA/V
     - 14.1 nA/V
     - 9.1 nA/V
     - extracted, pending
   * - f0(8 kHz) / f0(1 kHz) against the nominal ratio (project row)
     - within 3%
     - -9.3%
     - -8.8%
     - -9.8%
     - extracted, pending
   * - Model peak frequency against the transistors
     - within 5%
     - +1.7%
     - +1.4%
     - +2.0%
     - model against extracted

Over the 30 seeds of each corner the quiescent output has a sigma of 1.8% to
2.1% at both settings, and the test-mode gain 0.75 to 0.87, with means of
100.0 (tt), 101.3 (ss_cold) and 100.0 (ff_hot). The skirt has a sigma of
0.3 dB, the far skirt 1.8 dB to 2.4 dB and the net loss A2 0.64% to 0.74%.

The f0 tracking row is missed at every corner and stays pending after the
attempts recorded in the design notes ("f0 tracking"). The kit's slope
factor and the effective state capacitances rise with the bias current, so
f0 grows by about 7.24 times from the 1 kHz to the 8 kHz setting where the
bias grows by 8. The two-point trim (below) takes the error out at both
settings.

Supply rejection
----------------

The psrr bench ripples vdd and the next stage's supply together, as in use,
then vdd alone, and reads the channel's own pin current at f0, with the
current of the next stage's 0.1 pF wiring taken out. It also applies ripple
currents at iin, ibias and idc. The figures are from the ``signoff run`` of
the table above.

.. list-table::
   :header-rows: 1

   * - Figure at f0
     - tt
     - ss_cold
     - ff_hot
   * - Both supplies, 1 kHz setting
     - 23.0 nA/V
     - 20.1 nA/V
     - 26.3 nA/V
   * - vdd alone, 1 kHz setting
     - 22.9 nA/V
     - 20.5 nA/V
     - 26.1 nA/V
   * - Both supplies, 8 kHz setting
     - 6.2 nA/V
     - 14.1 nA/V
     - 9.1 nA/V
   * - vdd alone, 8 kHz setting
     - 5.4 nA/V
     - 4.8 nA/V
     - 8.3 nA/V
   * - Pin per ripple current at ibias, 1 kHz / 8 kHz
     - 21.2 / 2.10
     - 22.7 / 2.30
     - 19.3 / 1.85
   * - Pin per ripple current at idc, 1 kHz / 8 kHz
     - 2.82 / 1.73
     - 2.75 / 1.83
     - 2.83 / 1.55
   * - Pin per ripple current at iin, 1 kHz / 8 kHz
     - 0.53 / 0.52
     - 0.52 / 0.51
     - 0.53 / 0.51

The wells no longer carry ripple. The remaining path is the bias tree:
its extracted pgate_bias node follows vdd only to 0.992 at 1 kHz, so I_b
carries the ripple, and the pin is 20 times as sensitive to a ripple current
at ibias as to one at iin. At ss_cold the pin copy's cascode is in triode,
so the next stage's supply adds 9 nA/V at 8 kHz. Both rows stay pending
(design notes, "Supply rejection").

.. image:: img/supply_rejection.png

Noise
-----

Estimates from .noise, with the sensor as the input and the pin current
read through a current-controlled source (``signoff sim signoff/flonda.toml
noise --corner tt,ss_cold,ff_hot``, run by ``make datasheet-plots``). The
range is the I_DC/2 tone at f0 against the noise over the octave around f0.

.. list-table::
   :header-rows: 1

   * - Estimate
     - tt
     - ss_cold
     - ff_hot
   * - Pin noise, octave around f0, 1 kHz / 8 kHz
     - 45.7 / 48.5 pA rms
     - 44.2 / 47.7 pA rms
     - 46.2 / 47.1 pA rms
   * - Input-referred at f0, 1 kHz / 8 kHz
     - 3.9 / 1.6 pA/rtHz
     - 4.0 / 1.6 pA/rtHz
     - 3.8 / 1.5 pA/rtHz
   * - Dynamic range, 1 kHz / 8 kHz
     - 38.3 / 37.7 dB
     - 38.4 / 37.6 dB
     - 38.2 / 37.7 dB

.. image:: img/input_noise.png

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
of the THD record converged in the run that made the plots, none of them
needing the second run with 200 gmin steps.

f0 against its nominal value from 100 Hz to 16 kHz, in quarter octaves at the
corner's own temperature. The error falls by about 3% an octave (at tt,
+16.3% at 100 Hz, +4.4% at 1 kHz, -5.3% at 8 kHz and -8.4% at 16 kHz),
as the slope factor and the state capacitances rise with the current. The
model takes both rises as straight lines in the log of I_bias, fitted
between 1 kHz and 8 kHz, so below that range it reads high: at the 250 Hz
setting and tt it gives +11.5% where the transistors give +5.5% (ac250).

.. image:: img/f0_vs_bias.png

THD at the peak against the tone amplitude, from I_DC/16 to I_DC/2 in half
octaves, with the method of the thd bench. THD grows about in proportion to
the amplitude, as a second harmonic does. At I_DC/2 the model gives 0.82%
(tt), 0.77% (ss_cold) and 0.87% (ff_hot) at 8 kHz and 0.70%, 0.66% and 0.73%
at 1 kHz, 24% to 37% below the transistors. The model holds the distortion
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
* lossless: C2 dV2/dt = I_b2 (I_out - I_DC') / I_x - leak I_b2
  - leak_ss I_b2 (1 - I_x,rest / I_x) - I_clamp,

where the clamp current I_clamp leaves z2 for z1 and has a forward term that
grows as exp((V2 - V1) / n U_T) and a reverse term that falls as
exp(-(n - 1) (V2 - V1) / n U_T), as in a weak-inversion device between the two
nodes. At rest the reverse term is the larger, so the clamp carries about
0.7% of I_b from z1 into z2. The model holds the reverse term at its rest
value, because written with its own exponential it grows without bound as
z2 falls below z1 and gives the model a false state. The subtraction current
at z2 is limited to 30 I_b, the most that its regulation device and lvt
switch sink, which removes a false state with I_x near zero.

The term in leak is the net DC loss at z2, which sets the rest as well. The
term in leak_ss is a loss on I_x less its rest value: the small-signal part
of the effective loss, from currents that cancel at z2 at rest but not in
slope. The slope factor n and both capacitances rise with I_bias, as the
transistors' do. The gates on each level-shift node (b1 and b2) are a state
of their own that lags its capacitor node, because their charge comes out of
the level-shift current. This lag lifts Q and is the main source of the
second harmonic. The core input is a diode carrying I_in + I_off, with its
node capacitance, so the sensor's capacitance loads a log-compressed voltage
as on the transistors. The pin carries a quarter of I_out, and in test mode
ipad sources 100 times the pin current. The supply current is a share of
I_bias and of I_DC. The model uses no event or delay construct.

The model bench (``signoff sim signoff/flonda.toml model``, the command
``python3 -m flonda_meas.model_bench``) takes every parameter from short
runs of the transistor blocks at the corner and seed it is given. It wires
the cells of ``flonda.spice`` at the top level with ammeters between the bias
tree and the sections and in each section's supply. It then runs an
operating point and a small-signal sweep around f0 at the 1 kHz, 8 kHz and
2.83 kHz settings, and the pin's response from 1 Hz at 2.83 kHz.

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
     - 1.464
     - 1.466
     - 1.458
   * - n_rise (per e-fold)
     - the same three points, as the slope's rise
     - 0.023
     - 0.023
     - 0.028
   * - C1, C2
     - current balance of z1 and z2 at 1.4 kHz to 5.7 kHz
     - 16.8, 21.0 pF
     - 18.7, 23.1 pF
     - 15.1, 19.3 pF
   * - rise of C1, C2 (per e-fold)
     - the same balance at the 1 kHz and 8 kHz settings
     - 0.017, 0.054
     - 0.017, 0.050
     - 0.017, 0.056
   * - C on b1, b2
     - lag of each level-shift node behind its capacitor node
     - 3.80, 0.59 pF
     - 3.88, 0.59 pF
     - 3.75, 0.60 pF
   * - I_b / I_bias, damped and lossless
     - supply current of each translinear input, with the pin and input currents
     - 2.58, 2.46
     - 2.55, 2.48
     - 2.54, 2.49
   * - I_a / I_b, damped
     - bias feeds into z1
     - 1.598
     - 1.606
     - 1.605
   * - leak, lossless
     - bias feeds into z2 (the net DC loss A2)
     - +0.19%
     - +0.22%
     - +0.21%
   * - leak_ss, lossless
     - effective loss from the response at 1 Hz, less leak
     - +0.33%
     - +0.19%
     - -0.16%
   * - clamp, forward and reverse terms
     - the clamp's current (an ammeter at the lossless cell's z1 port) and
       z2 - z1 at rest
     - 0.24%, 0.93%
     - 0.20%, 0.78%
     - 0.27%, 1.10%
   * - I_DC' / I_DC, I_off / I_DC
     - lossless balance, idc_off feed
     - 3.98, 4.51
     - 3.91, 4.50
     - 3.98, 4.51

The bench then compiles the model in its run folder, runs it in the same
harness at the 1 kHz and 8 kHz settings, and prints the larger difference of
the two peak frequencies against the transistors' as f0_diff_pct, with the
far skirt of both. The same run gives:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 10 10 10 10 10 10

   * - Corner, setting
     - f0, extracted
     - f0, model
     - Q, extracted
     - Q, model
     - skirt, extracted
     - skirt, model
     - far skirt, extracted
     - far skirt, model
   * - tt, 1 kHz
     - 1031 Hz
     - 1045 Hz
     - 1.98
     - 1.94
     - 25.8 dB
     - 25.7 dB
     - 45.0 dB
     - 45.7 dB
   * - tt, 8 kHz
     - 7460 Hz
     - 7577 Hz
     - 2.02
     - 1.83
     - 26.0 dB
     - 25.2 dB
     - 43.3 dB
     - 45.2 dB
   * - ss_cold, 1 kHz
     - 942 Hz
     - 954 Hz
     - 1.94
     - 1.90
     - 25.7 dB
     - 25.5 dB
     - 45.2 dB
     - 45.6 dB
   * - ss_cold, 8 kHz
     - 6859 Hz
     - 6942 Hz
     - 2.01
     - 1.81
     - 25.9 dB
     - 25.1 dB
     - 43.9 dB
     - 45.1 dB
   * - ff_hot, 1 kHz
     - 1118 Hz
     - 1139 Hz
     - 2.01
     - 1.96
     - 26.0 dB
     - 25.8 dB
     - 44.7 dB
     - 44.9 dB
   * - ff_hot, 8 kHz
     - 8050 Hz
     - 8198 Hz
     - 2.01
     - 1.85
     - 25.9 dB
     - 25.2 dB
     - 44.2 dB
     - 44.4 dB

The transistors' f0 rises by 7.24 times from the 1 kHz to the 8 kHz setting,
not 8, because the kit's slope factor and the effective state capacitances
rise with the current. The model follows this with its slope and capacitance
rise, and its remaining difference is within 1.9% at every corner (row
model_f0). Its far skirt is up to 1.9 dB better than the transistors', and
its Q is 2% to 3% below the transistors' at 1 kHz and 8% to 10% below at
8 kHz.
The figures above are from the model bench's run folders of that
``signoff run``.

A planted fault (``tests/faults/sink_unit_on_damped_drain.patch``) wires
the drain of one of the five units of the lossless section's I_b sink to
the damped section's sink in the bias tree's layout script. The row
lossless_a2 fails. In a run of the loss and model benches on the patched
copy at tt, A2 read -24.2%, and the model bench stopped at its check of the
operating point (pin at 15.96 nA), so no model is fitted to that channel.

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
model of each of these 93 fits (``build/trim/residual.csv``). All 93 fits
converged and all 93 cases were trimmed, none needing the second run with
200 gmin steps. The residual f0 error after trim:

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
     - -0.30%
     - -0.42%
     - 0.06%
   * - tt
     - 8 kHz
     - -0.19%
     - -0.25%
     - 0.03%
   * - ss_cold
     - 1 kHz
     - +0.29%
     - +0.42%
     - 0.05%
   * - ss_cold
     - 8 kHz
     - -0.48%
     - -0.55%
     - 0.03%
   * - ff_hot
     - 1 kHz
     - -1.07%
     - -1.22%
     - 0.08%
   * - ff_hot
     - 8 kHz
     - +0.09%
     - +0.14%
     - 0.03%
   * - tt, ss_cold, ff_hot
     - 16 kHz, extrapolated
     - -2.9%, -3.2%, -2.8%
     - -3.1%, -3.3%, -3.0%
     - 0.07% to 0.08%
   * - tt, ss_cold, ff_hot
     - 250 Hz, extrapolated
     - -32%, -27%, -40%
     - -34%, -28%, -42%
     - 0.9% to 1.1%

Before the trim the model's f0 missed its nominal by -6.9% to +15.6% at
1 kHz and -15.0% to +3.8% at 8 kHz over the 93 cases. The trim's scale came
out between 0.979 and 1.193 and its offset between -0.288 nA and -0.232 nA.
The residual at the two settings is not zero, because f0 rises more slowly
than I_bias and the trimmed currents are not the measured ones. The offset
that straightens f0 between 1 kHz and 8 kHz is about half of the 250 Hz
bias, so below the trim range the trim makes f0 much worse, and a channel
used at 250 Hz must be trimmed at settings around its own.

Layout
------

Every leaf is drawn in Magic from the kit's device generators by a short
script (``make layout``): ``layout/flonda_core.tcl`` draws flonda_damped and
flonda_lossless, and ``layout/flonda_bias.tcl``, ``flonda_insw.tcl`` and
``flonda_tmirror.tcl`` the other three, all on the procedures of
``layout/lib.tcl``. ``signoff run signoff/flonda_core.toml`` and
``signoff run signoff/flonda_blocks.toml`` end in SIGNOFF PASS: DRC in
KLayout and in Magic's full rules, LVS, C extraction and a row on each
block alone, and for the sections a planted layout fault that LVS catches.

* Transistors sit in rows, all in one orientation. The units of each DC
  ratio form common-centroid arrays with a dummy at each row end: the input
  diode with the pin and test copies and the DC reference diode (3 by 19),
  the translinear input with the damped level shift and the subtraction
  cascode (3 by 17), the damped subtraction pair (1 by 12), the lossless
  input with its level shift and the replica cascode (3 by 11) and the
  lossless subtraction pair (2 by 6). In the bias tree the pgate_bias pfet
  units form one 4 by 9 array, the pgate_dc units one 2 by 18 array, the
  sink units one 2 by 10 array, and the input units on ibias and on idc an
  array each. The test mirror's 2 input and 40 output units, each drawn as
  two fingers, form one 4 by 21 array with the input fingers about its
  centre, and its cascodes a 2 by 21 array.
* Substrate devices sit on vss. In each section everything else sits in one
  deep n-well on the well bias (vwell), with a p-well pocket for each body
  net of the schematic: vp, z1 and n1 in flonda_damped; z2, n2 and a small
  z1 pocket for the start-up clamp in flonda_lossless. pfet rows sit in
  their own n-wells, on vdd or, for the switch's parking diode, on its own
  node.
* C1 and C2 are arrays of unit MIMs with one dummy ring. Their bottom plates
  are one metal3 sheet on vp, their top plates are strapped in metal5. The
  well-bias capacitor lies over the bias tree's pgate_bias array.
* Every port is labelled on its metal2 spine in the channel beside the rows.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - flonda_damped
     - 288 um by 237 um
     - 68,129 um2
   * - flonda_lossless
     - 261 um by 139 um
     - 36,245 um2
   * - flonda_bias
     - 305 um by 309 um
     - 94,286 um2
   * - flonda_insw
     - 19 um by 44 um
     - 838 um2
   * - flonda_tmirror
     - 103 um by 159 um
     - 16,443 um2

.. image:: img/layout_damped.png

.. image:: img/layout_lossless.png

.. image:: img/layout_bias.png

.. image:: img/layout_insw.png

.. image:: img/layout_tmirror.png

The plots come from ``make layout-plots`` (``layout/plot_layout.py``,
KLayout's Python module).

Known limits of this revision
-----------------------------

* f0 rises by 7.20 to 7.28 times from the 1 kHz to the 8 kHz setting, 9% to
  10% short of the bias ratio, and the tracking row is pending. The
  two-point trim takes the error out at its two settings.
* At 1.62 V and 0 C the next stage holds iout near 0.67 V and the first-cut
  test mirror holds itc near 0.70 V, so both copy cascodes run out of V_DS.
  The test-mode gain row holds, but its mean over the seeds is 1.1% high
  there and its worst seed is 105.2.
* The pin rises by 2.9% from the 1 kHz to the 8 kHz setting, the price of
  a subtraction pair dense enough to keep its V_DS (design notes,
  "Subtraction density against the pin's drift").
* Supply rejection misses its 5 nA/V at both settings (Supply rejection
  above). The wells no longer carry ripple, but the extracted bias tree's
  wiring on pgate_bias lets I_b follow it.
* The pin copy's cascode still runs out of V_DS at 1.62 V and 0 C. A bias
  that gave it headroom cost 2.2% of the pin level (design notes, "Pin copy
  cascode headroom").
* The model's Q at the 8 kHz setting is 8% to 10% below the transistors',
  and its far skirt up to 1.9 dB better.
