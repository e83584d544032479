Flonda datasheet
================

Flonda is one channel of a log-domain bandpass filterbank. A sensor current
with a DC part I_DC enters at ``iin``; the band around f0 leaves at ``iout``
as a current sunk from the next stage, resting at I_DC with a peak current
gain of Q/4 (0.5 at Q = 2). The centre frequency follows the PTAT bias current
at ``ibias`` as f0 = I_bias / (2 pi n U_T C) with n = 1.3 and C = 10 pF.

All figures here are from the schematic netlists and come from the runs
named beside them. No layout exists yet.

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
     - Level at tt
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
     - 18 and 22 units of cap_mim_m3_1, 20 um by 20 um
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

The table in ``README.md`` lists every row of the specification at the three
corners, from ``signoff run signoff/flonda.toml``. The pin response below is
from ``make demo`` at tt.

.. image:: img/response_tt.png

Known limits of this revision
-----------------------------

* Every figure is on the schematic. Extraction waits for the drawn sections.
* At 1.62 V and 0 C the next stage holds iout near 0.67 V and the first-cut
  test mirror holds itc near 0.70 V, so both copy cascodes run out of V_DS.
  The test-mode gain row holds with margin, but its mean over the seeds is
  0.8% high there.
* The model and the trim procedure are not built yet.
