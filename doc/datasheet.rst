Flonda datasheet
================

Flonda is one channel of a log-domain bandpass filterbank. A sensor current
with a DC part I_DC enters at ``iin``; the band around f0 leaves at ``iout``
as a current sunk from the next stage, resting at I_DC with a peak current
gain of Q/4 (0.5 at Q = 2). The centre frequency follows the PTAT bias current
at ``ibias`` as f0 = I_bias / (2 pi n U_T C) with n = 1.3 and C = 10 pF.

The two log-domain sections are drawn (Layout below). Every figure here is
from their C-extracted netlists together with the schematic netlists of the
bias tree, input switch and test mirror, and comes from the run named beside
it.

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

The table in ``README.md`` lists every row of the specification at the three
corners, from ``signoff run signoff/flonda.toml`` on the extracted sections.
The pin response below is from ``make demo`` at tt on the extracted sections
(``build/demo/response.png``, copied here).

.. image:: img/response_tt.png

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
  1.0% high there (101.0 in the run of README.md's table).
* The bias tree, input switch and test mirror are not drawn yet; they are
  simulated from their schematics, and the top-level nets carry estimated
  wire loads.
* The model and the trim procedure are not built yet.
