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
     - 0.72 uA

Performance
-----------

Every row holds at every corner except the f0 tracking row and the model's
far-skirt agreement, rows of the project.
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
     - +2.6%
     - -6.2%
     - +11.2%
     - extracted
   * - f0 error, 8 kHz setting
     - within 20%
     - -7.0%
     - -14.5%
     - +0.6%
     - extracted
   * - f0 error, 250 Hz setting, 27 C (stretch)
     - within 20%
     - +4.6%
     - -4.8%
     - +14.8%
     - extracted
   * - Q, 1 kHz setting
     - 1.6 to 2.4
     - 2.00
     - 1.96
     - 2.04
     - extracted
   * - Q, 8 kHz setting
     - 1.6 to 2.4
     - 2.00
     - 1.97
     - 2.00
     - extracted
   * - Skirt at f0/10, 1 kHz setting, worst of 30 seeds
     - 20 dB min
     - 25.1 dB
     - 24.9 dB
     - 25.4 dB
     - extracted
   * - Skirt at f0/10, 8 kHz setting, worst of 30 seeds
     - 20 dB min
     - 24.9 dB
     - 24.7 dB
     - 25.0 dB
     - extracted
   * - Quiescent output, 1 kHz, 30 seeds
     - within 10%
     - -7.9% to +1.4%
     - -8.5% to +1.5%
     - -7.9% to +0.8%
     - extracted
   * - Quiescent output, 8 kHz, 30 seeds
     - within 10%
     - -4.9% to +4.2%
     - -5.5% to +4.4%
     - -4.4% to +3.9%
     - extracted
   * - THD, 8 kHz setting, tone I_DC/2 at the peak
     - 2% max
     - 1.16%
     - 1.04%
     - 1.26%
     - extracted
   * - THD, 1 kHz setting (project row)
     - 2% max
     - 0.97%
     - 0.83%
     - 1.15%
     - extracted
   * - Test-mode gain, 30 seeds
     - 94 to 106
     - 97.1 to 102.7
     - 97.0 to 102.9
     - 97.4 to 102.5
     - extracted
   * - Supply current, 8 kHz setting
     - 1 uA max
     - 0.717 uA
     - not held
     - not held
     - extracted
   * - Supply with ibias or idc absent (project row)
     - 1 uA max
     - 0.205 uA
     - 0.205 uA
     - 0.203 uA
     - extracted
   * - Recovery after ibias or idc returns (project row)
     - 20 ms max
     - 4.8 ms
     - 5.1 ms
     - 4.5 ms
     - extracted
   * - Whole channel, f0 over f0/10 and over 10 f0, both modes
     - 20 dB min
     - 25.6 dB
     - 25.5 dB
     - 25.5 dB
     - extracted
   * - Smallest loop phase margin
     - 45 deg min
     - 59.7 deg
     - 61.4 deg
     - 58.3 deg
     - extracted
   * - Start-up to within 10% of I_DC
     - 20 ms max
     - 13.0 ms
     - 15.8 ms
     - 9.9 ms
     - extracted
   * - Start-up, worst of 30 seeds (project row)
     - 20 ms max
     - 13.7 ms
     - 16.9 ms
     - 10.5 ms
     - extracted
   * - Far skirt at f0/100, 1 kHz setting (project row)
     - 38 dB min
     - 45.9 dB
     - 45.6 dB
     - 43.0 dB
     - extracted
   * - Far skirt at f0/100, 8 kHz setting (project row)
     - 38 dB min
     - 43.4 dB
     - 42.7 dB
     - 44.5 dB
     - extracted
   * - Far skirt, 1 kHz setting, worst of 30 seeds (project row)
     - 34 dB min
     - 41.9 dB
     - 40.8 dB
     - 39.0 dB
     - extracted
   * - Far skirt, 8 kHz setting, worst of 30 seeds (project row)
     - 34 dB min
     - 38.8 dB
     - 37.7 dB
     - 40.5 dB
     - extracted
   * - Effective lossless loss, 1 kHz setting (project row)
     - within 2%
     - +0.08%
     - +0.22%
     - -1.05%
     - extracted
   * - Effective lossless loss, 8 kHz setting (project row)
     - within 2%
     - +0.88%
     - +1.02%
     - +0.60%
     - extracted
   * - Net DC loss A2, 30 seeds (project row)
     - within 3.3%
     - -1.3% to +1.1%
     - -1.5% to +1.2%
     - -1.3% to +1.0%
     - extracted
   * - Sigma of A2 over 30 seeds (project row)
     - 0.8% max
     - 0.55%
     - 0.61%
     - 0.51%
     - extracted
   * - Supply rejection at f0, both supplies, 1 kHz setting (project row)
     - 5 nA/V max
     - 3.33 nA/V
     - 3.59 nA/V
     - 3.52 nA/V
     - extracted
   * - Supply rejection at f0, both supplies, 8 kHz setting (project row)
     - 5 nA/V max
     - 2.94 nA/V
     - 3.88 nA/V
     - 2.83 nA/V
     - extracted
   * - f0(8 kHz) / f0(1 kHz) against the nominal ratio (project row)
     - within 3%
     - -9.3%
     - -8.9%
     - -9.6%
     - extracted, pending
   * - Model peak frequency against the transistors
     - within 5%
     - +1.9%
     - +1.6%
     - +2.3%
     - model against extracted
   * - Model far skirt, smaller of both settings (project row)
     - 38 dB min
     - 42.7 dB
     - 42.0 dB
     - 42.8 dB
     - model
   * - Model far skirt against the transistors' (project row)
     - within 0.5 dB
     - -0.66 dB
     - -0.71 dB
     - -0.55 dB
     - model, pending

Over the 30 seeds of each corner the quiescent output has a sigma of 2.0% to
2.4% at both settings, and the test-mode gain 1.1 to 1.2, with means of
100.1 (tt, ff_hot) and 100.2 (ss_cold). The net loss A2 has a sigma of
0.51% to 0.61%.

The f0 tracking row is missed at every corner and stays pending after the
attempts recorded in the design notes ("f0 tracking"). The kit's slope
factor and the effective state capacitances rise with the bias current, so
f0 grows by about 7.24 times from the 1 kHz to the 8 kHz setting where the
bias grows by 8. The two-point trim (below) takes the error out at both
settings at the pad in test mode.

Supply rejection
----------------

The psrr bench ripples vdd and the next stage's supply together, as in use,
then vdd alone, then the next stage's supply alone, and reads the channel's
own pin current at f0, with the current of the next stage's 0.1 pF wiring
taken out. It also applies ripple currents at iin, ibias and idc. The
figures are from the ``signoff run`` of the table above.

.. list-table::
   :header-rows: 1

   * - Figure at f0
     - tt
     - ss_cold
     - ff_hot
   * - Both supplies, 1 kHz setting
     - 3.33 nA/V
     - 3.59 nA/V
     - 3.52 nA/V
   * - vdd alone, 1 kHz setting
     - 3.26 nA/V
     - 3.46 nA/V
     - 3.45 nA/V
   * - Next stage's supply alone, 1 kHz setting
     - 0.09 nA/V
     - 0.28 nA/V
     - 0.08 nA/V
   * - Both supplies, 8 kHz setting
     - 2.94 nA/V
     - 3.88 nA/V
     - 2.83 nA/V
   * - vdd alone, 8 kHz setting
     - 2.56 nA/V
     - 3.22 nA/V
     - 2.49 nA/V
   * - Next stage's supply alone, 8 kHz setting
     - 0.39 nA/V
     - 0.67 nA/V
     - 0.37 nA/V
   * - Pin per ripple current at ibias, 1 kHz / 8 kHz
     - 12.5 / 1.35
     - 13.1 / 1.47
     - 12.1 / 1.22
   * - Pin per ripple current at idc, 1 kHz / 8 kHz
     - 2.38 / 0.51
     - 2.38 / 0.55
     - 2.43 / 0.48
   * - Pin per ripple current at iin, 1 kHz / 8 kHz
     - 0.52 / 0.51
     - 0.52 / 0.50
     - 0.53 / 0.51

The bias tree's gate lines are decoupled to vdd (pgate_bias 22 pF,
pgate_dc 24 pF) and its nfet lines to vss, and its mirrors run at 4 to
7 U_T of V_DS behind narrow cascodes, so each I_b output carries at most
0.028 of relative ripple per volt at f0 on the tree alone. The pin copy, the
test copy and the DC reference diode share one V_DS of about 0.11 V, which
keeps the pin's cascode saturated at 1.62 V, so the next stage's supply
reaches the pin by less than 0.7 nA/V. More decoupling on pgate_bias would
slow start-up, since only the kb current discharges it at power-up (design
notes, "Supply rejection of the bias tree").

.. image:: img/supply_rejection.png

Noise
-----

Estimates from .noise, with the sensor as the input and the pin current
read through a current-controlled source (``signoff sim signoff/flonda.toml
noise --corner tt,ss_cold,ff_hot``). The figures and the plot are from the
``make datasheet-plots`` step of a clean-clone ``.ci/run`` of this revision.
The range is the I_DC/2 tone at f0 against the noise over the octave around
f0.

.. list-table::
   :header-rows: 1

   * - Estimate
     - tt
     - ss_cold
     - ff_hot
   * - Pin noise, octave around f0, 1 kHz / 8 kHz
     - 40.6 / 40.9 pA rms
     - 39.4 / 40.1 pA rms
     - 41.9 / 40.9 pA rms
   * - Input-referred at f0, 1 kHz / 8 kHz
     - 3.5 / 1.3 pA/rtHz
     - 3.6 / 1.4 pA/rtHz
     - 3.4 / 1.3 pA/rtHz
   * - Dynamic range, 1 kHz / 8 kHz
     - 39.3 / 38.9 dB
     - 39.4 / 38.9 dB
     - 39.1 / 38.9 dB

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
needing the second run with 200 gmin steps. These records, and the trim record
below, were made with the model and channel of the previous revision, before
the supply-rejection repair and the model's fit of its small-signal loss at
two settings, and were not run again for this revision.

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
slope, taken at bias_ref with a rise per e-fold of I_bias. The slope factor
n and both capacitances rise with I_bias, as the transistors' do. The gates on each level-shift node (b1 and b2) are a state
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
2.83 kHz settings, and the pin's response from 1 Hz at the 1 kHz and 8 kHz
settings.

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
     - 16.6, 21.2 pF
     - 18.5, 23.4 pF
     - 14.9, 19.4 pF
   * - rise of C1, C2 (per e-fold)
     - the same balance at the 1 kHz and 8 kHz settings
     - 0.012, 0.056
     - 0.013, 0.053
     - 0.012, 0.056
   * - C on b1, b2
     - lag of each level-shift node behind its capacitor node
     - 3.83, 0.59 pF
     - 3.90, 0.58 pF
     - 3.77, 0.59 pF
   * - I_b / I_bias, damped and lossless
     - supply current of each translinear input, with the pin and input currents
     - 2.50, 2.52
     - 2.49, 2.53
     - 2.51, 2.51
   * - I_a / I_b, damped
     - bias feeds into z1
     - 1.609
     - 1.615
     - 1.605
   * - leak, lossless
     - bias feeds into z2 (the net DC loss A2)
     - +0.05%
     - +0.08%
     - +0.04%
   * - leak_ss, lossless, at bias_ref and per e-fold
     - effective loss from the response at 1 Hz at the 1 kHz and 8 kHz settings, less the model's own without it
     - +0.91%, +0.37%
     - +0.96%, +0.37%
     - +0.30%, +0.78%
   * - clamp, forward and reverse terms
     - the clamp's current (an ammeter at the lossless cell's z1 port) and
       z2 - z1 at rest
     - 0.22%, 0.92%
     - 0.19%, 0.78%
     - 0.27%, 1.09%
   * - I_DC' / I_DC, I_off / I_DC
     - lossless balance, idc_off feed
     - 3.97, 4.50
     - 3.96, 4.50
     - 3.97, 4.51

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
     - 1026 Hz
     - 1041 Hz
     - 1.99
     - 1.94
     - 25.9 dB
     - 25.7 dB
     - 45.9 dB
     - 45.7 dB
   * - tt, 8 kHz
     - 7442 Hz
     - 7583 Hz
     - 2.00
     - 1.80
     - 25.8 dB
     - 25.0 dB
     - 43.4 dB
     - 42.7 dB
   * - ss_cold, 1 kHz
     - 938 Hz
     - 952 Hz
     - 1.96
     - 1.89
     - 25.7 dB
     - 25.5 dB
     - 45.6 dB
     - 45.3 dB
   * - ss_cold, 8 kHz
     - 6837 Hz
     - 6948 Hz
     - 1.97
     - 1.76
     - 25.7 dB
     - 24.8 dB
     - 42.7 dB
     - 42.0 dB
   * - ff_hot, 1 kHz
     - 1113 Hz
     - 1135 Hz
     - 2.04
     - 2.00
     - 26.0 dB
     - 25.9 dB
     - 43.0 dB
     - 42.8 dB
   * - ff_hot, 8 kHz
     - 8045 Hz
     - 8232 Hz
     - 2.00
     - 1.83
     - 25.8 dB
     - 25.1 dB
     - 44.5 dB
     - 44.0 dB

The transistors' f0 rises by 7.23 to 7.29 times from the 1 kHz to the 8 kHz
setting, not 8. The model follows this with its slope and capacitance rise,
and its remaining difference is within 2.4% at every corner (row model_f0).
Its effective loss follows the transistors' within 0.05 points at both
settings, and its far skirt theirs within 0.30 dB at 1 kHz. At 8 kHz its Q
is about 10% below the transistors', which the pedestal lifts, and its far
skirt 0.55 to 0.71 dB below (row model_far_skirt_agreement, pending). The
figures above are from the model bench's run folders of that ``signoff
run``.

Two planted faults in the bias tree's layout script test the low side. In
``tests/faults/sink_cascode_on_kb_node.patch`` one cascode of the lossless
I_b sink has its source on the kb mirror's node, which takes a current that
scales with I_b out of z2. The model's fitted net loss then reads +18% to
+21% and its far skirt 18 to 20 dB, and the row model_far_skirt fails at
every corner. In ``tests/faults/sink_unit_on_damped_drain.patch`` one of the
five units of the lossless sink has its drain on the damped section's sink.
At some seeds the pin then rests below 80% of I_DC, the loss bench refuses
the operating point, and the fault is a listed miss.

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
200 gmin steps. The residual f0 error after trim, read from the model at the
pad in test mode:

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

These residuals hold for f0 at the pad in test mode only. The model's test
mode swaps the input and scales the pin by 100, so its f0 is the same in
both modes, but the transistors' is not. The func bench drives the tester
current at itst with the pad held at vdd/2, and reads each mode's f0 at the
8 kHz setting. In the clean-clone ``.ci/run`` that gave the noise table,
whose rows repeat the performance table's figures, f0 at ipad in test mode
lay 3.1% below f0 at iout in normal mode at tt (7210 Hz against 7441 Hz),
2.7% below at ss_cold (6655 Hz against 6837 Hz) and 3.8% below at ff_hot
(7744 Hz against 8047 Hz). The test mirror accounts for 0.3 to 0.4 points
of this, the pad's peak against the pin's in test mode, and the core
itself in test mode for the rest. A trim made at the pad therefore leaves
normal-mode f0 at the 8 kHz setting 2.7% to 3.9% high. No bench compares
the two modes at the 1 kHz setting.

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
     - 291 um by 241 um
     - 70,058 um2
   * - flonda_lossless
     - 261 um by 139 um
     - 36,245 um2
   * - flonda_bias
     - 305 um by 380 um
     - 116,057 um2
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

* f0 rises by 7.23 to 7.29 times from the 1 kHz to the 8 kHz setting, 9% to
  10% short of the bias ratio, and the tracking row is pending. The
  two-point trim takes the error out at its two settings at the pad in
  test mode.
* f0 at the pad in test mode lies 2.7% to 3.8% below normal-mode f0 at the
  8 kHz setting, so a trim made in test mode leaves normal-mode f0 about
  3% high there (Production trim).
* The pin rises by 2.9% from the 1 kHz to the 8 kHz setting, the price of
  a subtraction pair dense enough to keep its V_DS (design notes,
  "Subtraction density against the pin's drift").
* The pin copy carries about 4% less than its share of the core, since the
  copies run at a lower V_DS than the core output device, so the peak gain
  is 0.5% to 5.8% below Q/4 (design notes, "Copy cascode bias").
* Start-up at the 1 kHz setting takes up to 16.9 ms at ss_cold, because the
  pgate_bias decoupling discharges through the kb current alone.
* The model's Q at the 8 kHz setting is about 10% below the transistors',
  which the pedestal lifts, and its far skirt there 0.55 to 0.71 dB worse.
