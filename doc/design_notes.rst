Design notes
============

These notes keep each design failure met on the way to the working channel,
with its cause and the fix. Figures are from ``signoff sim`` runs on the
schematic, at tt unless a note says otherwise. The notes up to "Start-up in
a wrong state" belong to the first cut, the notes from "Distortion" to
"Crossings" to the revision that doubled the class-A bias, those from
"Layout" to "Model" to the drawn sections, whose figures are from the
extracted netlists, and those from "Low-side floor" on to the revision that
holds the low side down. Where that revision names a schematic run, it says
so; its other figures are from the extracted sections. The notes from "Model
far skirt" on belong to the revision after every leaf was drawn, and their
figures are from extracted netlists of every leaf.

Core ground
-----------

A balanced translinear loop puts the capacitor node one V_GS below the input
diode's gate, so Z1 and Z2 sat between 0 and 0.15 V above ground. The sinks
under Z (I_a, the subtraction loop and its regulation device) need at least
0.1 V each in weak inversion, so there was no room.

Fix: every ground-referenced translinear device (input diode, pin and test
copies, DC reference diode) and the bottom plates of both capacitors sit on
``vp``, a pedestal made by two W=20 L=1 diodes at about 0.4 V. Motion of
``vp`` is common to the whole core, so the filter does not see it.

Pocket junction model
---------------------

With the kit's ``diode_pw2dn`` model on each p-well pocket, the operating
point converged to a state with the pedestal at 9 mV, and the supply-ramp
transient stopped with "timestep too small" at the supply source. Without the
diodes both ran normally.

Fix: each pocket's junction to the deep n-well is entered as its capacitance
(0.04 to 0.38 pF, from the kit's junction capacitance at 1 V reverse bias).
Its leakage at 70 C is below 1 pA a pocket, which the notes of the next
revision must check against the 250 Hz setting.

Subtraction loops at the low settings
-------------------------------------

The regulation device under N1 and N2 was a thin-oxide nfet. Its gate sits at
its own V_GS, only 0.09 V above N1 at the 1 kHz setting and 0.04 V at 250 Hz,
so MS1 of each subtraction loop ran out of V_DS and moved the subtraction
ratio with the setting. Q was 1.44 at 1 kHz and 1.76 at 8 kHz, and 0.62 at
250 Hz.

Fix: the regulation devices are nfet_g5v0d10v5 (W=1 L=4). Their higher V_GS
keeps MS1 above 0.16 V at 250 Hz. Q then agreed within 7% over the three
settings.

Regulated-cascode stability
---------------------------

The first stab run gave 41.7 degrees on the DC reference diode's loop and
42.7 degrees on the lossless level shift at 8 kHz. A 0.2 pF MIM (10 um by
10 um) on each cascode gate makes the amplifier output the dominant pole. The
smallest margin is now 70.6 degrees (N1 loop, 8 kHz).

Q lift and the b1 load
----------------------

In the first cut the gates on b1 (level shift, subtraction, lossless input,
pin copy and the 20-unit test copy) added about 1.9 pF. Because b1 follows z1, this adds to C1
and also places a pole near ten times f0 inside the loop. With the Q-setting
sink at 0.65 I_b the design Q is 1/0.65 = 1.54, and the channel measured 1.75
at 1 kHz and 1.80 at 8 kHz, a lift of about 15%. The sink was trimmed to
0.58 I_b (one W=18.25 device in ``flonda_bias``), which gives Q = 1.99 at
1 kHz, 2.04 at 8 kHz and 1.92 at 250 Hz. The b1 load is also why C1 has fewer MIM
units than C2 (9 against 11 then, 18 against 22 in the revision).
The revision trims the sink to 0.53 I_b (W=17.1), which also takes out the
damping that the lossless section's designed loss adds (see "Start-up under
mismatch").

Output level
------------

The DC reference diode had 8 units, and the pin rested at 18.3 nA (-8.4%)
because the drain voltages of the DC-ratio devices are not equal (DIBL is
about 13% per volt at L = 4 um). The first cut took 7 units, and the pin
rested at 20.8 nA (+4.1% at 1 kHz, +3.7% at 8 kHz). The revision's
reference diode is 11 units and a stack of three (see "A trim unit in
another model bin").

Start-up in a wrong state
-------------------------

With the bias tree in place, the supply-ramp run ended with the pin at 8 pA.
The bias tree is off for about 2.5 ms and then turns on in one step, the
sources ahead of the sinks, because the sinks hang one mirror further down.
This pumped Z2 0.4 V above Z1, so I_x rose by four decades and the
subtraction in the damped section emptied Z1. The lossless section can only
pull Z2 back with currents that fall as 1/I_x, so after 10 ms it had barely
moved. A designed leak of 2.5% of I_b at Z2 moved it at 7 V/s only, which
needs about 50 ms, and cost 1 dB of skirt.

Fix: a narrow long nfet (W=0.42 L=20) diode from Z2 to Z1 in the lossless
section. It carries under 1 pA while Z2 follows Z1 (both rest within 5 mV of
each other) and nanoamperes once Z2 runs 0.5 V above. The channel then
settles to within 10% of I_DC in 8.4 ms at 1 kHz and 3.7 ms at 8 kHz. The
start-up bench now measures settling to I_DC itself, not to the record's own
final value, so this failure can no longer pass.

Distortion
----------

The first cut measured 3.2% THD at the 8 kHz setting (2.9% at ss_cold, 3.5%
at ff_hot) against a 2% limit, almost all second harmonic. A log node draws
C U (1/I) dI/dt, which is not linear in the signal current, so every
capacitance at a log node inside the loop adds second harmonic in proportion
to the modulation index of the core. The largest such load was the 1.9 pF of
gates on b1, whose charging current comes out of the damped level-shift
current. Three attempts on copies of the netlist did not close the row:

* Input diode at 16 units and M1 at 8 units, to lower their current density:
  3.06% to 2.70%.
* Every translinear unit at W=10 instead of 5, to halve all current
  densities: 4.72%, worse, because every node gained capacitance.
* The 20-unit test copy moved onto its own level shift, which takes half the
  load off b1: 2.19%, with Q down to 1.71 and the test-copy ratio exposed to
  the mismatch of a second level shift. Not taken.

The fix takes two steps.

* The class-A bias doubles. The core output rests at 4 I_DC (80 nA in 24
  notional units) and I_off is 4.5 I_DC (18 units), so I_x rests near
  3.2 I_DC. The modulation index of the core output falls from 0.5 to 0.25.
  The pin copy is a quarter of the core output (6 units, 120 um2) and still
  rests at I_DC, so the peak gain at the pin is Q/4. The test copy is 30 units.
  The input diode goes to 6 units (18 nA each at rest), MI of the damped
  section to 3 and its level shift to 24 units, which keeps the loop factor
  at 1.
* C and I_b scale up together, by a factor of 1.8 on the effective
  capacitance: kb is 9/4 (against 5/4) and C1 and C2 are 18 and 22 units of
  20 um (against 9 and 11; 16 and 20 since the layout, see "f0 after
  extraction"). Twice the MIM units gives only 1.78 times the
  effective capacitance, because the b1 gate load and the junctions do not
  scale, and a kb of 10/4 put f0 13.5% high at 1 kHz. The factor 1.8 centres
  f0 (+3.0% at 1 kHz and -4.2% at 8 kHz at tt) and leaves THD under 1.5% at
  every corner for a supply of 0.63 uA at tt, where a factor of 2 would have
  taken about 22 and 26 units.

In the last ``signoff run``, after the low-side revision, THD at the 8 kHz
setting is 1.18% at tt, 1.01% at ss_cold and 1.22% at ff_hot, and 1.06%,
0.89% and 1.15% at the 1 kHz setting. The supply at 8 kHz is 0.68 uA at tt.

Output level against the setting
--------------------------------

With the class-A bias doubled, the pin rested 4% higher at 8 kHz than at
1 kHz, which a quiescent budget of 3 sigma plus offset within 10% cannot
carry. Two causes were found with an operating-point sweep of I_bias from
250 Hz to 16 kHz:

* MS1 of the lossless subtraction had its drain at d9 (0.39 V of V_DS at
  1 kHz, 0.61 V at 8 kHz) while MS2 had 80 mV, so DIBL moved the subtraction
  ratio with the setting.
* MI, MS1 and MS2 run at higher densities than the level shift, so their
  moderate-inversion terms, which grow with I_b, did not cancel around the DC
  loop.

Fix: MS1 (now 4 units at 5/4 I_b) gets a cascode of 15 units at the
level-shift density in the z2 pocket, which holds its drain within 1 mV of
z2, so both sides of the subtraction see the same V_DS. MS2 (now 3 units)
carries the same current density as MS1 at rest, and the lossless input and
level shift go to 6 and 12 units, so the density sum of the DC loop balances.
The pin then moves by 1.4% from 1 kHz to 8 kHz (2.4% from 250 Hz to 16 kHz)
and, on the nominal seed, sits within 1.9% of I_DC at every corner. The damped subtraction gets a
cascode of 6 units of 5/1 for the same reason.

Operating point at ss_cold
--------------------------

After the rescaling, the ac8k operating point at ss_cold failed gmin and
source stepping, and ngspice's default 10 us transient operating point ended
with the pedestal at 11 mV and z2 at 0.93 V. The pin rested at 79 nA and the
response was a lowpass. A .nodeset on the main nodes did not help.

Fix: ``optran 1 1 1 10u 30m 0`` in the ``[spice] init`` of the configuration,
so the transient operating point runs for 30 ms, longer than start-up takes.
Every small-signal bench now also fails when the pin rests outside 16 to
24 nA in its operating point.

Stability of the lossless subtraction loop
------------------------------------------

The 15-unit cascode on the lossless MS1 added a pole at s9, and the n2 loop
fell to 35.5 degrees at tt, 8 kHz. Fix: the compensation capacitor on g10
went from 10 um to 20 um (0.8 pF). The smallest margin is now 62 degrees
(ff_hot).

Start-up with twice the capacitance
-----------------------------------

With C doubled, the start-up at ss_cold, 1 kHz, took 25.9 ms. The pin spiked
to 346 nA at 3 ms and then sat at zero for 20 ms, the same wrong state as in
the first cut (z2 pumped above z1), which the W=1 L=20 clamp pulled back too
slowly. A W=4 L=20 clamp recovered in 13.5 ms but, with 80 um2 of gate
between z2 and z1, moved f0 down by 2%. Fix: a 2/2 clamp, with five times the
strength of the first one and 4 um2 of gate. Start-up then took 14.0 ms at
ss_cold, and 11.4 ms once the lossless section had its designed loss.

Absent bias inputs
------------------

With ibias absent the lossless regulation device MR1 was driven fully on,
because nothing pulls d9 down while b2 has collapsed, and 1.13 uA flowed from
vdd through the lossless MK1, MI, z2, MS2 and MR1 (supply 1.30 uA at tt).
With idc absent the damped section did the same through its own MR1 (1.63 uA
at ss_cold). Three attempts:

* A regular-Vt nfet switch of 32/1 from the I_b sink mirror and one of 40/1
  from the idc mirror, in series under each MR1. The supply held, but the
  switches degenerate the regulation loop and f0 at 8 kHz fell by 3%.
* Two pfet switches of 200/1, from the I_b and I_DC mirror gates, in series
  with the drain of each MK1, outside every loop. At the 1 kHz setting this
  allowed a new stable state in which the lossless regulation ran fully on
  with both inputs present and the switches limited it, so the pin rested at
  26 nA at tt and 31 nA at ss_cold.
* An lvt switch under each MR1, gated by the one input whose absence runs
  that section away: 8/1 from the I_b sink mirror gate in the lossless
  section and 16/1 from the idc input gate in the damped section. Their
  capacity is tens of times the loop current, so f0 moves by under 0.2%.
  Taken.

In the last ``signoff run`` the supply with an input absent is 0.18 uA at
every corner, and the pin is back within 10% of I_DC 3.7 ms (ff_hot) to
4.3 ms (ss_cold) after the input returns. Before the sink units grew to
24/20 the lossless section's lvt switch leaked 0.70 uA at ff_hot; the wider
sinks put its gate, gsink, lower.

Mismatch
--------

The first cut's worst seeds sat near the limits: quiescent sigma 3.8% and
test-gain sigma 1.83%. Counted by Pelgrom, the largest quiescent terms were
the single-unit MS1 and MS2 of the lossless subtraction (1.6% each), then the
4-unit lossless input and pin copy (1.1% each) and the lossless leak. We
changed:

* the lossless subtraction to 4 and 3 units,
* the lossless input and level shift to 6 and 12 units,
* the pin copy to 6 units and the test copy to 30,
* the DC reference diode to 10 units at I_DC,
* the test mirror's input to 2 units and its output to 40, both of the first
  cut's 50/2 pfet units, so its input device matches to about 0.85%.

In the last ``signoff run`` the quiescent output has a sigma of 2.1% to 2.5%
at each corner and setting, and its worst seeds are -7.3% (ss_cold, 1 kHz)
and +8.0% (tt, 8 kHz), 2.9 points apart on average because the pin rises
with the setting (see "Subtraction density against the pin's drift"). The
test-mode gain has a sigma of 1.3% to 1.5% and stays within 96.7 to 105.2.
Its mean is 99.8 at tt and ff_hot but 101.1 at ss_cold, above the 0.5% goal,
for the reason in the next note.

Test-mode mirror
----------------

A redesign of ``flonda_tmirror`` was tried on a copy and not taken. The first
cut's input diode holds itc one pfet V_SG below vdd, 0.70 V at ss_cold, so
the test-copy cascode has no V_DS left there. The trial lifted itc to 1.23 V
with an nfet follower biased by itm and stabilised it with 7200 um2 of MIM,
and brought the mirror's own sigma to 1.0%. On the channel it moved the
test-gain mean the wrong way at ss_cold (102.5), because the next stage holds
iout at about 0.67 V there and the pin-copy cascode runs in triode, so the two
copies no longer see the same drain voltage. With the first-cut mirror both
cascodes run out of room together at ss_cold, and the test-gain mean stays at
100.8. The row holds with margin, but the ss_cold mean misses the 0.5% goal
and the headroom of both copy cascodes at 1.62 V stays open for the next
revision.

Start-up under mismatch
-----------------------

Start-up from a supply ramp, run at 23 mismatch seeds at ss_cold outside the
locked rows, ended with the pin near 0.3 nA at the 8 kHz setting in 7 seeds.
In each of them z2 sat 0.35 V above z1 and the damped subtraction held z1
low. The lossless section's net loss, A2 = (I_a2 - I_L2 - I_amp) / I_b, is
zero by design and about 1.1% in sigma. Where it is negative, the integrator
pushes z2 further up once I_x is far above its rest value, because the
section's own restoring current falls as 1/I_x, and the state is held where
the z2 clamp's current equals the excess source current.

Fix: one unit of the ia_2 sink is 9.3 um wide, so A2 is +4% of I_b, above
three sigma of its mismatch, and the lossless section has one stable state at
every seed. All 30 seeds at ss_cold then start up within 15.6 ms. The loss
costs about 1.6 dB of skirt at the nominal seed and lowered Q by 0.13, which
the Q sink trim takes back. Start-up is now a row of the project at 30 seeds
and three corners (startup_mismatch). Limiting the damped subtraction to a few
I_b was tried first and made every seed stick at 7 nA. The low-side revision
replaced the designed loss with a clamp ratioed to I_b ("One stable state").

A trim unit in another model bin
--------------------------------

The pin level was first trimmed with a reference diode unit of W=4 among
units of W=5, as the first cut did with W=1.5. Adding a fifth of a unit
moved the pin by 9% instead of 2%, because W=4 and W=5 fall in different
model bins with different thresholds. Fix: the reference diode is 11 whole
units plus three units in series, which in weak inversion carry a third of a
unit, so every device of the DC ratio is the same W=5 L=4 unit.

Crossings
---------

``make crossings`` was run once on the final circuit, with the nominal seed,
at the five crossings of ``benches/crossings.toml`` and with stab at the
250 Hz setting. All 76 verdicts were met and every case finished. The
closest figures were:

* f0 at 8 kHz, -14.2% with ff transistors and high capacitors, and f0 at
  1 kHz, +12.1% with ss transistors and low capacitors,
* THD at 8 kHz, 1.42% with ss transistors and low capacitors,
* supply with ibias absent, 0.81 uA at ff, 70 C, 1.98 V with high resistors
  and capacitors, from the leakage of the lossless section's lvt switch,
* start-up, 9.7 ms, and recovery after ibias returns, 7.5 ms, both with ss
  transistors and low capacitors at 0 C,
* the smallest phase margin, 61.8 degrees, and 69.3 degrees at 250 Hz.

No block stopped working there, so no crossing was added as a row. An
earlier pass, before the lossless section had its designed loss, also met
all 76 verdicts.

After the low-side revision ``make crossings`` ran again on the drawn
sections, now with the far-skirt and loss rows: all 96 verdicts were met and
every case finished (72 s to 82 s a case). The closest figures were f0 at
8 kHz, -14.7% with ff transistors and high capacitors, f0 at 1 kHz, +11.9%
with ss transistors and low capacitors, the smallest phase margin,
56.1 degrees (ss, 0 C, low capacitors), start-up, 10.5 ms in the same case,
and the far skirt at 8 kHz, 42.9 dB (ss, 70 C, 1.62 V). The supply with
ibias absent is now 0.18 uA at every crossing.

Layout
------

``layout/flonda_core.tcl`` draws both sections in Magic from the kit's
device generators, and ``signoff run signoff/flonda_core.toml`` signs off
their DRC (KLayout and Magic's full rules), LVS and C extraction. Each section
has its transistors in rows on the left, one metal2 spine a net in a channel
beside them, the main capacitor array on the right of the channel and the
three compensation capacitors above the rows. The bounding boxes, from that
run's area figures, are 54,790 um2 for flonda_damped (294 um by 186 um) and
47,717 um2 for flonda_lossless (280 um by 171 um); the capacitor arrays with
their dummy rings take about 19,200 um2 and 22,500 um2 of them.

The failures met while drawing:

* P taps that became n taps. The pocket tap strips were painted before the
  wells; painting the n-well ring over the whole deep n-well turned every p
  tap under it into an n tap, and erasing the n-well over the pockets did not
  turn them back (262 diff/tap.10 errors in Magic). Fix: the tap diffusion is
  painted after the wells.
* Tracks into the next pocket. Pockets were stacked by their devices' extent,
  but a row's tracks reach up to 6 um above its devices, so the top tracks of
  the n1 pocket ran through the first tap strip of the z1 pocket. LVS found
  the ports vp and in shorted, and z1 and b2. Fix: the next pocket starts
  above both the n-well strip and the last row's tracks.
* Notches. Stubs of 0.2 um between via pads of 0.4 um left notches of
  0.125 um (met1.2, met2.2). Fix: stubs as wide as the pads, and the first
  track 0.9 um above the tallest device.
* Latch-up distance. The 20 um and 25 um substrate devices had their far end
  more than 15 um from the tap strip below the row (LU.2). Fix: a second tap
  under the body's track when a row's tallest device is over 10 um.
* A via4 on the capacitor contact. Magic refuses a via4 over the MIM contact
  of the generated unit. Fix: each active top plate reaches up into the gap
  above its unit in metal4, and the via4 to the metal5 strap sits there.
* A stale cell. A second run of the script loaded the first run's .mag and
  its missing subcells. Fix: the script deletes a section's .mag before it
  loads the cell.

Pocket junctions after extraction
---------------------------------

Magic extracts each pocket's junction to the deep n-well as a capacitance to
vdd, not as a diode, so the stall of "Pocket junction model" does not come
back and the benches run as before. From ``signoff extract`` of the first
drawn revision (18 and 22 capacitor units): vp 0.52 pF and z1 0.35 pF in
flonda_damped, against the estimates of 0.57 pF and 0.34 pF, and z2 0.40 pF
in flonda_lossless, against 0.13 pF, since the z2 pocket holds the 15-unit
replica cascode as well. The junction leakage is not in the extracted
netlist; below 1 pA a pocket at 70 C, it stays under 0.1% of I_b at the
250 Hz setting.

f0 after extraction
-------------------

With the first drawn revision, which kept C1 and C2 at 18 and 22 units,
``signoff sim signoff/flonda.toml ac8k`` at the three corners gave f0 at
8 kHz of -12.1% (tt), -19.7% (ss_cold) and -3.9% (ff_hot), about 7.5% below
the schematic. Cause: besides the pocket junctions, every generated MIM unit
extracts with 36 fF between its plates on top of the device itself (checked
on a lone unit); with the metal5 straps over the bottom-plate sheet this put
0.80 pF across C1 and 0.89 pF across C2. Fix: C1 and C2 are 16 and 20
units. The same bench then gave -4.9%, -13.1% and +3.7%, and ac1k +2.2%,
-7.0% and +12.8%, the spread the schematic had before the layout.


Model
-----

``model/flonda.va`` writes the two sections as the paper's equations, with
each log node that carries capacitance as a state. ``flonda_meas.model_bench``
fits it at each corner and seed from three operating points of the
transistors (1 kHz, 8 kHz and the geometric middle, 2.83 kHz) and one
small-signal run at the middle setting, then runs the model in the same
harness and compares the peak frequencies at 1 kHz and 8 kHz. Every
parameter is a ratio of currents from the ammeters that the bench puts
between the bias tree and the sections, a level from the operating point, or
a capacitance from a node's current balance. The failures met on the way:

* A cut loop that settled elsewhere. The first bench opened each section at
  its loop input, a gate held at its closed-loop voltage, to measure the
  integrator alone. The lossless section open has a DC gain of 1/0.04 from
  b1 to I_x, so the held gate put its operating point far from the closed
  loop's (z2 0.11 V below the pedestal, pin at 49 nA). A cut that passes DC
  through a 1 POhm resistor fared no better, because ngspice's gmin stepping
  pulls such a node to ground. Fix: the loop stays closed, and each
  capacitance comes from the current balance of its node in the closed loop,
  with the level-shift lag of b1 and b2 taken out first.
* A model that did not start. With the bias pins written as diodes, the
  model's operating point failed at ss_cold (singular matrix at b2), because
  every conductance inside scales with a bias current that is near zero until
  Newton has found the pin voltage. Holding ibias and idc at their levels and
  reading them as branch currents fixed the nominal seeds, but 20 of the 90
  mismatch seeds and 17 of the 93 points of the f0 record still ended in a
  false state, with z2 2.7 V below its rest and the pin near 50 nA, where two
  exponentials of opposite sign cancel in a quotient. Fix: each state is the
  log of its current over the rest value at I_in = I_DC, so Newton starts at
  the rest; every translinear current is one exponential of a difference of
  states, as in the devices; and each state's balance is divided by its
  section's I_b, which changes neither its solution nor its dynamics because
  the state nodes connect to nothing else. Every seed and every point of
  both records then converged.
* A collapsed level shift. In the first run of the model bench over the
  mismatch seeds, seed 12 at ss_cold gave n = -1.18. Its 8 kHz operating
  point had failed Newton, gmin and source stepping, and the transient
  operating point, with every source switched on at once, ended with the
  lossless level shift's pfet feed at 2.1 nA of its 34 nA and its regulated
  cascode collapsed, while the pin rested at 19.3 nA and passed the pin check.
  A 100 ms or 200 ms transient operating point ends in the same state, and a
  5 ms ramp of the sources reaches the rest (34.5 nA). The start-up row, whose
  supply ramps over 10 us, reached I_DC at this seed in 12.5 ms. Fix: the
  bench checks that the level-shift feed takes the same share of I_bias at
  every setting, and runs a setting that misses it once more with its
  sources ramped over 5 ms.
* A slope factor that rises with current. With one n, the model's f0 is
  exactly proportional to I_bias, while the transistors' f0 rises by only
  7.4 times from 1 kHz to 8 kHz. Fitted at the middle setting, the model was
  3.4% low at 1 kHz and 3.8% high at 8 kHz at tt, and 4.4% off at ff_hot.
  Cause: the denser translinear devices (the damped subtraction pair and
  input) approach moderate inversion at 8 kHz, so gm/I falls. Fix: n is taken
  with its rise per e-fold of current from the V_GS of the lossless level
  shift at the three settings (1.45 and 1.47 for the two halves at tt), and
  the model's slope follows I_bias. The largest difference fell to 2.2% (tt),
  2.1% (ss_cold) and 2.3% (ff_hot).


Low-side floor
--------------

Extending ac1k and ac8k down to 1 Hz showed a floor under the pin: the gain
at f0/100 was 30.7 dB (1 kHz) and 29.0 dB (8 kHz) below the peak at tt,
where an ideal Q = 2 bandpass gives 46 dB. The effective loss of the
lossless section, read from the real part of the response at 1 Hz against
the peak, was 5.8% and 7.1%. Besides the designed 3.9%, two pairs of
currents that cancel at z2 in DC did not cancel in small signal:

* MS5 to MS7 (3 units) and the lossless input MI1 to MI6 (6 units) carry
  the same current, so their densities differed by two and their gm/Id by
  2.6% (24.57 against 25.22 /V at 8 kHz).
* The input devices' drain c2 sat on MK1 from the fixed vcas, so DIBL
  (gds/Id of 0.16 /V) gave their current a term in z2 that the subtraction
  does not have.

Fix, in steps on the schematic at tt (loss at 1 kHz / 8 kHz):

* The subtraction output MS7 to MS12 is six units, the density of MI1 to
  MI6, and the DC reference diode doubles so that I'_DC stays: 4.5% / 4.5%.
* MK1 moves into the z2 pocket with its gate on e3c, the level shift's
  amplifier output, so c2 follows l2d and the input devices keep the level
  shift's V_DS as z2 moves: 3.7% / 3.7%, of which 3.9% is the designed part.
* The designed loss goes (the fifth ia_2 unit at full width): 0.0% / 0.2%,
  and the far skirt is 47 dB.

MK1 needs no amplifier of its own, so no current is added at z2. The input
devices' V_DS (c2 - z2) is then 0.19 V and 0.26 V at tt, and 0.12 V at
ff_hot in the 1 kHz setting, still four U_T.

Subtraction density against the pin's drift
-------------------------------------------

With the subtraction output at the input devices' density, the pin rested
5% higher at 8 kHz than at 1 kHz. The I_b-scaled devices of the DC loop are
the lossless level shift (12 units at I_b) and MS1 to MS6 (at 5/4 I_b), on
opposite sides of the loop, so their moderate-inversion terms only cancel
when their densities are equal. Equal densities leave the subtraction no
V_DS, because V_DS of MS1 to MS12 is V_GS(MS1) - V_GS(level shift). Three
sizes of MS1 to MS6 were run on the schematic at tt, each with the DC
reference trimmed so the pin rests near I_DC:

.. list-table::
   :header-rows: 1

   * - MS1 to MS6
     - V_DS at 8 kHz
     - pin, 1 kHz to 8 kHz
     - loss at 8 kHz
     - far skirt at 8 kHz
   * - 4 units
     - 57 mV
     - +5.1%
     - 0.07%
     - 46.5 dB
   * - 6 units
     - 42 mV
     - +2.8%
     - 0.81%
     - 44.2 dB
   * - 8 units
     - 34 mV
     - +1.0%
     - 1.63%
     - 40.5 dB

Six units were taken. Over 30 seeds at tt (schematic) the far skirt at
8 kHz was then 39.0 dB at the worst seed and the pin's sigma 1.8%. The DC
reference is 15 units with no series trim stack.

One stable state
----------------

With the designed loss gone, the sign of the net DC loss A2 decides
start-up, as in "Start-up under mismatch". On the schematic at ss_cold with
A2 at -3.2% and the old 2/2 diode from z2 to z1, the supply ramp ended with
the pin at 0.1 nA. A stack of translinear units from z2 to z1 with its gate
on b2 carries a fixed fraction of I_b times exp((z2 - z1) / n U_T), so it
grows without bound once z2 climbs above its rest and pulls z2 back
whatever the sign of A2. Two trials:

* Eight W=5 L=4 units in series. Start-up took 5.4 ms at A2 = -3.2% and
  6.6 ms at -6% (ss_cold), but f0 fell by 3.9% at 8 kHz. The 160 um2 of
  gate on b2 is charged by the level-shift current, as the gates on b1 are
  (see "Distortion"), and four units cost 2.8%.
* Two W=1 L=4 units in series, 8 um2 of gate: f0 falls by 0.4%, and start-up
  took 11.7 ms at A2 = -6% and 11.6 ms at -3% (ss_cold). Taken.

At rest the clamp carries 0.55% to 0.87% of the lossless level-shift
current over the three corners and both settings (schematic operating
point). It flows from z1 into z2, because z2 rests below z1, so the clamp
lowers the DC loss at z2 a little, and its share of the effective loss is
inside the loss rows.

``make startup-stress`` then ran the drawn channel with A2 four sigma below
its design value (tests/cases/startup_stress_a2.patch, 2.9% of I_b off the
sink; sigma 0.72% at ss_cold from the lossless_a2_sigma row). All 15
verdicts were met:

.. list-table::
   :header-rows: 1

   * - Figure (ms)
     - tt
     - ss_cold
     - ff_hot
   * - Start-up from the supply ramp, slower setting
     - 9.3
     - 11.1
     - 7.6
   * - Recovery after ibias or idc returns, 1 kHz
     - 4.0
     - 4.4
     - 4.5
   * - Recovery after ibias or idc returns, 8 kHz
     - 0.73
     - 0.76
     - 0.71
   * - Recovery after 1 ms of 10 I_DC at the sensor, slower setting
     - 1.5
     - 2.6
     - 1.4

Sigma of the net loss
---------------------

A2 = (I_a2 - I_L2 - I_amp) / I_b is a small difference of currents near
1.25 I_b, so every mirror unit that makes them enters it. On the schematic
at tt over 30 seeds its sigma was 1.25%, against a budget of 0.8%. Trials:

* pfet units of 10/20 instead of 10/10: 0.99%, and with sink units of 16/20
  instead of 8/20 as well: 0.89%.
* Only the pfet units of ib_l2, ib_a3 and the sink feed at 20/20: 0.73%, but
  Q rose from 2.1 to 2.7. A 20/20 unit carried 4.6% less than the 10/10
  reference at the same gate voltage, which also scaled the damped
  section's sinks against its sources. Every unit of one mirror must be the
  same device.
* A pfet of W=10 L=25 has no model bin in the mismatch runs ("could not find
  a valid modelname"), so lengths stay within the bins used.
* Every pfet unit on pgate_bias at 19.5/19.5 (four times the area, the
  same W/L and bin) and every sink unit at 24/20: 0.70% at tt and 0.75% at
  ss_cold. Taken. The ngate_sink and pgate_bias nodes carry about three
  times their former gate capacitance, and start-up at ss_cold, 1 kHz, rose
  from 5 ms to about 11 ms.

In the signoff run the sigma is 0.68%, 0.72% and 0.61% at tt, ss_cold and
ff_hot, and every seed lies within -1.0% to +1.6%.

Trims after the changes
-----------------------

After the low-side changes and the damped subtraction pair (next note), f0
at the 8 kHz setting was -21.6% at ss_cold and Q was 2.24 to 2.40. The
lossless section no longer has the designed loss that lowered Q, and the
subtraction pair now has its full gm/Id. The Q sink went from 0.53 I_b to
0.60 I_b (W=58 against the 24 um units), and kb from 9/4 to 10/4, which
moves every I_b and so f0 by 11% and the supply at 8 kHz from 0.63 uA to
0.68 uA. f0 then lies within -14.2% to +11.8% at the three corners.

f0 tracking
-----------

f0 at the 8 kHz setting over f0 at the 1 kHz setting was 7.44 at tt against
a nominal ratio of 8.00, 7% short. The damped subtraction pair ran at an
inversion coefficient near 0.1 at 8 kHz. Attempts:

1. The pair at six W=5 L=4 units a side in one common-centroid array, with
   its cascode MQ at 24 units of 5/4, the level shift's own density:
   7.42 at tt (7.44 before). The pair's gain at 8 kHz was cancelled by the
   DC loop, whose product V_GS(MS1) + V_GS(lossless level shift) -
   V_GS(MS7) - V_GS(lossless input) the dense single unit had lifted by
   1.1% at 8 kHz.
2. Eight and twelve units a side (schematic): 7.41 and 7.38.
3. Every translinear unit of the lossless section four times (a copy of the
   schematic): 7.29.
4. The kb mirror's output units at 2/10 instead of 4/20, to use a slope
   difference between lengths: 7.258 against 7.236, with f0 12% lower.

The cause is in the kit's devices. gm U_T / I_D of a 5/4 unit falls by
about 1% per octave of current even at an inversion coefficient of 0.004
(the lossless level shift gives a slope factor that rises by 0.023 per
e-fold, 3% over the range). The model bench's capacitance fits at each
setting show the rest: the state capacitances, with each setting's slope
taken out, rise by 7% (C1) and 16% (C2) from 1 kHz to 8 kHz, mostly gate
capacitance that grows with the inversion level. The revision cost a
further 2.5 points (the lossless section 1.6, the bias tree 0.7 and the
damped pair 0.2, found by swapping each block back on the schematic). The
ratio is 7.20 to 7.28 at
the three corners (-10.0% to -8.9%), and the row tracking stays pending.
The two-point trim of the production tester takes the error out at both
settings.

Damped subtraction pair
-----------------------

The pair MS1 to MS12 is six units a side in the n1 pocket and its cascode
MQ is 24 units of 5/4 in the z1 array, so s6 sits within 1 mV of z1 at
rest. Failures met:

* MQ at 6 units of 5/1 has the level shift's W/L but not its V_GS (an L=1
  unit carries 1.5 times a 5/4 unit at equal V_GS), so s6 sat 27 mV below
  z1 and MS1 ran near 20 mV of V_DS. f0 was 8 to 12% high and Q 2.26 to
  2.30 on the schematic.
* The n1 loop's phase margin fell from 68 degrees to 3 degrees (schematic,
  tt, 8 kHz), because s6 and n1 carry the new gate and junction capacitance.
  CC3 at 20, 25 and 30 um gave 46, 59 and 67 degrees, and 30 um put Q at
  ff_hot, 8 kHz, at 2.39. CC3 is 25 um (1.3 pF).
* The planted layout fault's patch no longer applied, because its context
  was the rows that changed; its context was refreshed.

The pair and its cascode add 550 um2 of gate on b1 (about 1.9 pF at 8 kHz,
1.5 pF of it in MQ) and 100 um2 on b2 (0.37 pF). The charge of the b1 gates
goes to n1, s6 and z1, which follow b1, so C1 does not grow, and THD at
8 kHz moved from 1.45% to 1.48% at tt before the trims.

Model after the low-side revision
---------------------------------

* The slope factor's rise stays, fitted as before on the lossless level
  shift. That device carries I_b at an inversion coefficient of 0.004 and
  still shows the rise, so the rise belongs to the kit's units at every
  density, not to the dense pair that the revision removed.
* With the transistors' f0 ratio at 7.24 and the model's slope rise alone,
  model_f0 reached 5.4% at ff_hot. The bench now fits C1 and C2 at all
  three settings and gives the model their rise per e-fold of I_bias;
  model_f0 fell to 1.5% to 2.1%.
* The first trim record of the revision trimmed 90 of 93 cases. At three
  seeds the model's operating point at a trimmed 250 Hz setting (0.34 nA at
  0 C) settled with the pad at 4.5 to 4.9 uA, the false state that the
  transistors' clamp removes: the model had no clamp, and its net DC loss,
  the fitted leak with the clamp's rest current in it, was below zero. The
  model now has the clamp with a forward and a reverse weak-inversion term,
  fitted from an ammeter at the lossless cell's z1 port, which reaches z1
  only through the clamp, and from z2 - z1 at rest. Written with its own
  exponential, the reverse term grew without bound as z2 fell below z1, and
  the f0 record then had a point with the pin at zero and Q as low as 0.53.
  The reverse term is held at its rest value. model_f0 moved to 1.3% to
  1.9%, and the model's Q at 8 kHz from 6% to 8% below the transistors' to
  8% to 10% below.
* With the clamp in the model, four of the 90 mismatch fits and one point
  of the f0 record still settled with the pin at 45 to 47 nA. There the
  lossless state had collapsed (z2 22 V below its rest in the model): the
  input term and the subtraction term of z2 both grew without bound and
  cancelled, and the damped section alone set the pin at
  (I_in + I_off) / (4 (I_a / I_b - 1)). Two changes:

  * The clamp's rest current now enters the model's rest levels, so Newton
    starts at the rest at every seed.
  * The subtraction is limited to 30 I_b, the most that the regulation
    device and its lvt switch sink, so its term cannot keep up with the
    input's as I_x falls.

  A transient operating point with the sources ramped over 5 ms, tried
  first in place of gmin and source stepping, failed at 14 of the 93 f0
  points at ss_cold and was not taken. The f0 and THD records then
  converged at every point.
* The effective loss has a small-signal part that the operating point does
  not show. The bench reads the effective loss from the response at 1 Hz at
  the fit setting, and the model takes the difference to the net DC loss as
  leak_ss, a loss on I_x less its rest value. The model's far skirt is then
  within 0.7 dB of the transistors' at 1 kHz and up to 1.9 dB better at
  8 kHz.


Well bias
---------

The deep n-wells of both sections were tied to vdd, and the extraction gave
the pockets of z1, z2 and vp 0.35, 0.40 and 0.76 pF to vdd. That capacitance
carried supply ripple into the log nodes: 24 to 27 nA/V at the pin at 8 kHz
with the ripple on vdd alone.

The wells now sit on their own bias, vwell, in the schematics and the
layout, so that LVS compares the same port. The bias tree feeds it from one
cascoded unit of the idc tree (5 nA) into two stacked nfet diodes of
W=1 L=4, with a 30 um MIM (1.9 pF) to vss. The stack puts vwell at
1.008 V (tt), 1.113 V (ss_cold) and 0.866 V (ff_hot) in the bias tree's own
bench, 0.5 to 0.65 V above the highest pocket (vp and z1, 0.35 to 0.46 V).

The kit's junction cards carry almost no leakage, so no bench shows the
wells' leakage, and we bound it by hand:

* The deep n-well area is 17,745 um2 (damped) and 5,985 um2 (lossless),
  23,730 um2 in all, read from the two GDS files.
* At 2.6 fA/um2 at 70 C, the deep n-well to substrate junction and the
  pocket to deep n-well junctions (each at most the deep n-well's area)
  leak at most 2 x 23,730 x 2.6 fA = 0.12 nA.
* The feed of 5 nA is 40 times that bound. The leakage takes 2.5% of the
  diodes' current and lowers vwell by 2 n U_T ln(1 / 0.975), about 2 mV at
  70 C.
* With the feed gone (idc absent) the well holds on its capacitance, and at
  the bound it sags by 0.12 nA / 1.9 pF, 63 mV per second, so a pocket is
  not reached within the absent bench's windows.

The startup bench prints the well's margin over the highest pocket at the
end of its record and the time at which the well first stays above every
pocket, and the absent bench prints the smallest margin over its record.

Pin copy cascode headroom
-------------------------

At ss_cold (1.62 V) the next stage holds iout at 0.66 V while vp sits at
0.46 V, so the pin copy and its cascode share 0.20 V. The pin copy's drain
sat at 0.66 V, with the cascode in triode, and the drain followed the next
stage's supply.

We tried a cascode bias of its own for the pin and test copies: a diode of
W=2.5 L=1 at I_DC/2 on a pair of W=0.42 L=10 devices in triode with the same
gate, all in the vp pocket, which put the copies' drains 0.13 to 0.14 V
above vp at every corner and left the cascode 0.07 V at ss_cold. Both
devices then ran saturated, but the pin copy's V_DS fell from 0.24 V to
0.13 V at tt, and its DIBL against the devices that set the core's DC ratio
moved the pin by -2.2% at both settings (19.60 to 19.17 nA at the 1 kHz
setting, tt, schematic and extracted alike). In the signoff run with this
bias the worst quiescent seed reached -9.8% at ss_cold and one start-up seed
ended at 17.98 nA, outside 10% of I_DC, so the startup_mismatch row failed.
The same change bought 0.56 nA/V of supply rejection at 8 kHz (6.23 to 5.67
nA/V at tt, psrr bench). The quiescent row is a row of the specification,
so the copies' cascodes went back on vcas, with the pin copy's cascode in
triode at 1.62 V, until the bias of "Copy cascode bias" below put the
devices of the pin's DC ratio at the copies' V_DS.

Supply rejection
----------------

The psrr bench ripples vdd and the next stage's supply together, then vdd
alone, and reads the channel's own pin current after the next stage's
wiring capacitance. The harness now puts that 0.1 pF on the next stage's
side of the pin's ammeter in every bench, since its current belongs to the
next stage. Figures below are from `signoff sim signoff/flonda.toml psrr`
at tt with every leaf extracted, unless a line says otherwise.

* Before the well bias: 27.9 nA/V at f0 of the 8 kHz setting and 29.0 nA/V
  at 1 kHz, both supplies.
* With the well bias: 6.2 nA/V at 8 kHz and 23.0 nA/V at 1 kHz. A copy of
  the top level with a separate vdd for each leaf, rippled one at a time,
  put 21.5 nA/V (1 kHz) and 5.2 nA/V (8 kHz) on the bias tree's vdd, and
  0.7 nA/V or less on each other leaf (damped section 0.06 nA/V).
* With the bias tree as a schematic (`--schematic`) the channel gives
  4.1 nA/V at 1 kHz and 1.3 nA/V at 8 kHz, so the extracted tree's wiring
  sets the figure. An ac run at tt showed pgate_bias following vdd only to
  0.9918: its extracted wiring has 0.11 pF to vss and couples to the sink
  nodes, against a diode conductance of 0.16 uS at the 1 kHz setting, so
  I_b carries about 24% per volt of ripple. vcp_bias follows vdd to 0.94.
* The output-copy cascode bias above (second attempt) gave 5.67 nA/V at
  8 kHz and was taken back for the quiescent row.
* Third attempt, on a schematic copy: four times the current in the
  pgate_bias reference diode (kb and ib_ref units times four) to raise its
  conductance. It made the figure worse, 5.0 nA/V at 1 kHz and 2.9 nA/V at
  8 kHz against 4.1 and 1.3, and would have added 0.13 uA of supply at
  8 kHz, so it was not taken.

In the CI run of this revision the rows read 20.1 to 26.3 nA/V at 1 kHz and
6.2 to 14.1 nA/V at 8 kHz. At ss_cold, with the pin copy's cascode in
triode, the next stage's supply adds 9 nA/V at 8 kHz (4.8 nA/V with vdd
alone). The rows psrr_1k and psrr_8k stay in ``signoff/pending`` with these
figures. The fix that the runs point to is in the bias tree's layout:
pgate_bias and vcp_bias routed over n-well tied to vdd and away from the
nfet rows' nets, so that their capacitance goes to vdd. "Supply rejection of
the bias tree" and "Copy cascode bias" below give the repair that met both
rows.

DC reference diode in the damped section
----------------------------------------

The pin's DC level rests on the DC reference diode against the pin copy.
They were in different cells, where 0.3 mV of threshold gradient or 0.3 K
between the cells moves the pin by 1%, which random mismatch cannot show.
The 15 units of the DC reference diode, with their regulated cascode and
its compensation capacitor, now sit in the damped section, and its vp array
holds the input diode, the pin and test copies and the DC reference in one
3 by 19 common-centroid array. vdc goes to the lossless section as a port.
The lossless section lost its vp pocket.

Layout of the revised sections
------------------------------

* Magic crashed with a segmentation fault when a row held a single W=25
  device (the test copy's cascode, in a first plan in the vp pocket). With
  the device in a row with others it drew.
* A row of devices taller than 10 um has a second tap strip on its body
  track, above the devices, and the pocket ended below it: 2 tap.11 and
  5 nwell.4 errors. The pocket of such a row now reaches over that strip.
* Magic then still found 3 nwell.4 errors ("All nwells must contain
  metal-connected N+ taps") in the n-well ring beside and above the tallest
  pocket of the damped section, although the ring is one shape in the GDS.
  A second n tap strip of the well bias now runs in the ring above the top
  row's tracks, with the deep n-well grown up to it, and DRC is clean.
* The damped section grew to 75,921 um2 and the lossless section shrank to
  36,245 um2 with the DC reference moved.

Layout of the bias tree, switch and mirror
------------------------------------------

* The kit's pfet cell holds its n-well, 0.18 um further out than the
  diffusion in x, and puts its gate contacts at w/2 + 0.32 (0.275 on an
  nfet). The library placed pfets as nfets, so their stubs missed the
  contacts by 0.18 um and the upper gate contacts came 0.185 um from the tap
  strip above a tall row (licon.14, 7,532 errors in the bias tree). `mos`
  now places each pfet by its own offsets.
* The library's rows put three 0.4 um stubs l/2 + 0.145 apart, which
  overlap below L of about 0.8 um: the mirror's L=0.5 cascodes shorted ipad
  to the cascode gate in LVS, and the switches (L=0.15 to 0.5) could not be
  drawn. The switch and the mirror have rows of their own for short devices.
* A first iq_1 of four 14.5 um fingers passed LVS but carried about 1% less
  than the single 58 um device, since the kit's bin parameters scale with
  1/W. iq_1 sets Q, so it is drawn as one device.
* `array_rows` names its row-end dummies by row and body only, so two arrays
  on one body gave duplicate instance names. The bias tree and mirror
  scripts prefix them per array.
* The sections' make rule emptied build/layout. Each block is now drawn in
  a folder of its own and copied up, and the sections' rule removes only
  its own files.

Noise
-----

The noise bench runs .noise with the sensor as the input and the pin
current read through a current-controlled source, so the next stage's own
noise current, which circulates in its diode, stays out. It is an estimate.
No row reads it, so ``make datasheet-plots`` runs it at the three corners,
and the datasheet gives its figures.

Pin ammeter and the wiring capacitance
--------------------------------------

For the psrr bench the harness first moved the next stage's 0.1 pF of
wiring to the next stage's side of the pin's ammeter, so that every bench
read the channel's own current. In the next CI run the start-up rows failed
at 23 of 90 seeds: the ammeter's reading alternated by 3.6 nA from one
10 us step to the next at the end of the 30 ms record, the trapezoidal
ringing of the pin node's own capacitance, which the wiring's current had
cancelled in the sum. The wiring is back on the pin's side of the ammeter,
and the psrr bench subtracts its current, j w C v(iout), itself. The
supply-rejection figures did not move (23.0 and 6.2 nA/V at tt).

Planted fault in the bias tree
------------------------------

The bias tree's fault entered one sink unit at its former width in the
schematic. With the tree drawn, every row simulates the extracted layout,
so that fault no longer reached a figure, and signoff reported that no item
of lossless_a2 went from pass to fail. The fault is now a slip in the
layout script's sink array: one of the five ia_2 units has its drain on
ia_1_mid. In the CI run of this revision that slip took the pin below 80%
of I_DC at 20 of the 90 seeds, where the loss bench refuses the operating
point, so signoff counted lossless_a2 as an error and not as a catch (A2
read -24.2% at tt in a separate run). The fault stays, listed in
``signoff/pending``: the former slip, a seventh of a unit, has no
whole-unit form in the layout script's array.

Model far skirt
---------------

The model's far skirt at 8 kHz read about 2 dB better than the transistors'
(45.3 against 43.3 dB at tt), and its effective loss 0.4 to 0.6 points
below theirs. The bench took leak_ss as the transistors' effective loss at
1 Hz less the net DC loss, a response that already holds the z2 clamp, and
the model then added its own clamp term again. The clamp's rest current
flows from z1 into z2, so in the model it lowers the effective loss by
2 clamp_fwd - clamp_rev, about 0.45 points at tt (model runs at the fit
setting with and without the clamp: +0.18% and -0.27%).

Fix: the bench runs the model once with no small-signal loss, at the 1 kHz
and 8 kHz settings, and takes leak_ss as what the transistors' effective
loss holds beyond the model's own at each setting. The model's loss moves
one for one with leak_ss (0.33 points in gave 0.325 points out), so one run
is enough. The part differs between the settings (0.75% at 1 kHz and 1.2% at
8 kHz at tt, in a model bench run before the supply-rejection revision), because the cancelling currents at z2 part in slope as they
grow denser, so the model takes it at bias_ref with a rise per e-fold of
I_bias. In the model bench runs of the whole run of this revision, at tt,
ss_cold and ff_hot, the model's effective loss is within 0.05 points of the
transistors' at both settings, and its far skirt within 0.30 dB at 1 kHz.

At 8 kHz the model's far skirt stays 0.55 to 0.71 dB below the
transistors' in that run. Its Q there is 10% low (1.82 against 2.02 at tt), and the
transistors' Q is lifted by the pedestal: on a copy of the extracted ac8k
deck at tt with vp held by 10 nF, Q falls to 1.87, f0 rises from 7413 Hz to
7534 Hz (the model gives 7558 Hz), and the far skirt falls to 42.86 dB,
0.22 dB from the model's. A pedestal node in the model, with the
conductance (4.8 uS) and capacitance that its current balance in the block
run gives, changed nothing, since every state and translinear current is
referenced to vp there, and vp only acts through the capacitance of the
log nodes to ground, which one balance cannot split from their capacitance
to vp. The row model_far_skirt_agreement stays in ``signoff/pending`` until
the pedestal is held by design.

Planted fault that moves the model
----------------------------------

The slip must take a current out of z2 that scales with I_b, since a
current that follows I_x (a clamp, a unit against another state) changes
the loss twice over in small signal and by a different amount at each
setting, and every bench must still see the pin within 20% of I_DC. Slips
tried on patched copies, with the model, loss, ac1k and ac8k benches at tt:

* One of the twelve lossless level-shift units with its source on vp: the
  effective loss read +9.3% at 8 kHz, but z2 sits 37 mV above vp at 1 kHz
  and 43 mV below it at 8 kHz, so at 1 kHz the pin rested at 27.95 nA and
  the benches refused the point.
* One level-shift unit with its drain on vdd: a uniform gain, -8.4% at
  8 kHz, but the pin fell to 15.8 nA at 1 kHz.
* Two level-shift units with their sources on z1: +20% to +23% at both
  settings with the pin at 18.2 nA, but the current reached z1 through the
  lossless cell's z1 port, where the model bench reads the clamp, and the
  bench stopped on a clamp current of the wrong sign.
* One of the five cascodes of the lossless sink (ia_2) with its source on
  the damped sink's node (ia_1_mid): +18% and +19%, with the pin at 23.6
  and 23.9 nA, too near the bench limit of 24 nA.
* The same cascode with its source on the kb mirror's node (kb_mid): it
  takes part of the kb current out of z2, and every pgate_bias output falls
  to about 10/11. This is the fault kept
  (``tests/faults/sink_cascode_on_kb_node.patch``).

The kept slip was sized with the bias tree as it was then, its ten kb
cascodes at W=4 like the slipped one, and gave +7.4% to +7.6% of effective
loss at 8 kHz. The supply-rejection revision below narrowed the kb cascodes
to W=2, so the slipped cascode now takes about 4/24 of kb. In runs of the
model, ac1k and ac8k benches on a patched copy of the revised channel on the
nominal seed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's net loss
     - loss_1k
     - loss_8k
     - Pin
     - Model far skirt
   * - tt
     - +19.0%
     - +16.5%
     - +15.6%
     - 22.2 to 22.4 nA
     - 18.8 dB
   * - ss_cold
     - +20.6%
     - +17.7%
     - +16.7%
     - 22.4 to 22.6 nA
     - 17.9 dB
   * - ff_hot
     - +17.9%
     - +14.2%
     - +14.4%
     - 22.1 to 22.3 nA
     - 19.8 dB

The row model_far_skirt (38 dB at least, the smaller of both settings)
catches it at every corner. The loss bench refuses the patched copy, because
the lossless level shift's feed is then 17% short of its design share of
I_bias.

Supply rejection of the bias tree
---------------------------------

The tree's mirrors ran at a V_DS of about 2.5 U_T at the 1 kHz setting (65
mV on the pfets, 63 to 94 mV on the nfets), where a weak-inversion current
still changes by about 3 /V of V_DS, so any ripple on the cascode sources
reached every output. vcp_bias followed vdd to 0.94 and vcn_bias rippled
0.06 V/V. The pgate_bias diode could not correct this at f0, because its
pole (96 nS against 32 pF) lies near 480 Hz at the 1 kHz setting. The idc
tree is the part that does not scale with I_b: idc_off and idc_p rippled
0.30 /V at 7.4 kHz and cancelled part of the I_b path at 8 kHz.

The bench of the tree alone (``signoff sim signoff/flonda_blocks.toml
bias_alone``) now prints each output's relative ripple per volt of vdd at
f0 of both settings. It read 0.32 /V on the I_b outputs at 1 kHz and 0.26 /V
at 8 kHz, and the channel read the same within 1%, so holding the outputs
hides little. The outputs' pin weights differ (ib_l1 12.6 A/A, ib_l2
15.7 A/A, ia_1 6.9 A/A at 1 kHz), so a coupling into one output costs about
three times a ripple common to all.

Attempts, tree extracted, at tt unless a line says otherwise (worst I_b
ripple at 1 kHz / 8 kHz, then the pin in the psrr bench with both supplies):

1. Narrow cascodes (every pfet cascode and the nfet cascodes on pgate_bias
   and pgate_dc at W=2, since a pfet cascode's drain junction on the vdd
   n-well gave 0.018 /V alone at W=8), chain sinks twice a unit's width and
   chain bottoms 0.5/20, which puts the mirrors at 4 to 7 U_T, MIM
   decoupling on every gate line, and the vdd-following tracks over n-well
   on vdd: 0.029 / 0.025 /V, 3.51 / 3.96 nA/V (ss_cold 6.91 / 13.46, with
   the next stage's supply, ff_hot 3.75 / 3.86). Kept.
2. A decoupling row over the cascode rows for pgate_bias: its vdd plate
   coupled into the output tracks (ib_l1 to vdd from 4.4 to 22.4 fF), 0.042
   / 0.038 /V, 4.33 / 4.06 nA/V. Not kept.
3. No capacitor on vcp_bias and vcp_dc, whose small lag behind vdd offsets
   part of the cascode junction current at the pin (about -0.5 nA/V), and
   two decoupling rows above the arrays for pgate_bias (13 pF) and pgate_dc
   (11 pF over its array and 13 pF above), with n-well under the rows:
   0.026 / 0.023 /V, 2.80 / 2.64 nA/V. Kept.
4. A second pgate_bias row (10,000 um2 more): 2.74 / 2.59 nA/V, not worth
   its area.
5. Attempt 3 failed the start-up rows in the first whole run: 21.1 ms at
   ss_cold on the nominal seed and 22 ms (not settled within the record) at
   30 seeds, against 10.3 ms before. At power-up the decoupling lifts
   pgate_bias with vdd, and only the kb current (about 5 nA at the 1 kHz
   setting) discharges the 46 pF added to the units' 32 pF of gate. On
   copies of that run's extracted ss_cold decks with part of the pgate_bias
   capacitors removed:

   .. list-table::
      :header-rows: 1

      * - pgate_bias units kept
        - Start-up, ss_cold
        - Pin, both supplies, worst of tt, ss_cold, ff_hot
      * - 0
        - 11.6 ms
        - 6.1 nA/V (tt and ss_cold only)
      * - 7
        - 14.1 ms
        - 4.83 nA/V
      * - 10
        - 15.3 ms
        - 4.47 nA/V
      * - 12
        - 16.0 ms
        - 4.26 nA/V
      * - 18
        - 18.5 ms
        - 3.76 nA/V (tt and ss_cold only)
      * - 25
        - 21.1 ms
        - 3.33 nA/V

   The start-up row is the specification's, so pgate_bias keeps 12 units
   (22 pF, two rows over its array) and the row above it is gone. Drawn and
   extracted, the start-up bench reads 15.8 ms at ss_cold and the psrr
   bench at most 3.59 nA/V at 1 kHz and 3.88 nA/V at 8 kHz over the three
   corners. Kept.

With attempt 3 the worst I_b ripple was 0.026 to 0.028 /V at 1 kHz and
0.020 to 0.028 /V at 8 kHz over the three corners, against the budget of
0.055, and the tree's own vdd gave 2.5 to 2.7 nA/V at the pin at 1 kHz and
2.0 to 2.35 nA/V at 8 kHz. The I_b outputs' worst ratio error fell from
1.57% to 0.96% at tt, and the supply at the 8 kHz setting rose by 0.03 uA.
Attempt 5 trades part of that rejection for start-up time. The block is
116,057 um2 (94,286 um2 before), almost all of the growth in the decoupling
row above the pgate_dc array, which sets the block's height.

Copy cascode bias
-----------------

At ss_cold the next stage holds iout at 0.66 V while vp sits at 0.46 V, so
the pin copy and its cascode share 0.20 V. The pin copy, the test copy and
the DC reference diode MV now run at one V_DS of about 0.11 V, which leaves
the pin cascode MK2 0.09 V (3.8 U_T) and keeps it saturated.

The copies' cascodes take their gates from vcas, which the tree feeds with
10 nA. The current flows through MB3 (W=5 L=1, a replica of the copy
cascodes at half their density) into MB4 (W=0.42 L=15), which has its gate
on vcas and runs in triode from vp. In weak inversion the pair holds the
cascodes' sources U_T ln(S3 / 2 S4) above vp, where S is W/L, so the level
follows U_T. MK2, the test cascode and MC3, the cascode of MV, share that
gate, body and density, and pd, td and dcd sit within 6 mV of each other at
every corner. The test cascode is five W=5 units, because a W=25 device
falls in another model bin.

MV lost its regulated cascode, since an amplifier referred to vp cannot hold
a node below its own V_GS (0.16 to 0.29 V over the corners). The input
cascode MK1 keeps its former bias from MB1 and MB2 at half width, which
carry the 5 nA that fed the amplifier MA4. MB2 is a diode closed through e4a
and e4c, so the stab bench's e4 probe now opens that diode (92 degrees).

In the layout MK2 closes the longest row of the vp pocket, against the
channel, with iout on the first spine. In a first drawing it sat in a row of
its own at the top of the pocket, and iout picked up 6.9 fF to the well
bias's tap strip. Every femtofarad from iout to a net other than pd adds
about 0.05 nA/V at 8 kHz.

=========== ============================ ====================
Device      Role                         V_DS at ss_cold
=========== ============================ ====================
MO          pin copy                     0.111 V
MK2         pin cascode                  0.089 V
MV          DC reference diode           0.112 V
MC3         its cascode                  0.269 V
MT, MK3a-e  test copy and cascode        0.112 V, 0.151 V
MB4         triode reference             0.133 V
=========== ============================ ====================

Attempts, with the next stage's supply alone rippled (nA/V at 1 kHz / 8 kHz):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
   * - before
     - copies' cascodes on vcas, MK2 in triode
     - 0.146 / 0.937
     - 4.42 / 9.70
     - 0.155 / 0.980
   * - 1
     - the cascode bias above, MK2 in a row of its own
     - 0.114 / 0.686
     - 0.289 / 0.936
     - 0.111 / 0.694
   * - 2
     - MK2 at the end of the longest vp row
     - 0.090 / 0.385
     - 0.283 / 0.667
     - 0.078 / 0.368

The pin's rest level moved by +1.4 points at ss_cold and by less than 0.2
points elsewhere, and the test-mode gain at ss_cold averages 100.1 over 30
seeds (101.2 before). Because MV's V_DS fell by 0.12 V, vdc rose by about
1 mV and the core's DC by about 5%. The pin stays at I_DC because the pin
copy lost the same V_DS, so it now carries about 4% less than its share of
the core, and the peak gain fell by 1.4 to 3.9%. Q fell by up to 1.4% and f0
at the 8 kHz setting by 0.4 to 0.6 points. Keeping both the pin level and
the gain would need the core output device at the copies' V_DS as well,
which belongs with the translinear groups.

With both changes the psrr bench (``signoff sim signoff/flonda.toml psrr
--corner tt,ss_cold,ff_hot``) reads, in nA/V at 1 kHz / 8 kHz:

========= =============== =============== ================
Corner    Both supplies   vdd alone       Next stage alone
========= =============== =============== ================
tt        2.75 / 2.51     2.69 / 2.13     0.09 / 0.39
ss_cold   2.97 / 3.33     2.85 / 2.67     0.28 / 0.67
ff_hot    3.01 / 2.49     2.94 / 2.16     0.08 / 0.37
========= =============== =============== ================

Against the budget, the tree gives 2.0 to 2.7 nA/V (at or just over its
2.5 nA/V at 1 kHz), the pin copy's drain 0.08 to 0.67 nA/V (1.5 allowed) and
the other leaves the rest, and the rows psrr_1k and psrr_8k are met. In the
same run the supply at the 8 kHz setting read 0.671 uA at tt.

CI time
-------

A clean clone's ``.ci/run`` took 30 min 47 s, of which the channel's rows
took 1,332 s and its faults 326 s. Most of the CPU went to 93 start-up runs
of 41 s, each two 30 ms records at a 10 us step, and to 90 quiescent runs,
each of which found four operating points (an ``op`` and a transient from
its own operating point, at each setting). Changes, none of which drops a
row, corner or seed:

* The start-up records end at 22 ms, 2 ms past the row's 20 ms, with a
  20 us step. A start that has not settled by then reads as the record's
  end, so it still fails as a number. On the nominal seed at tt the settle
  times stayed at 8.62 ms and 1.36 ms (1 kHz and 8 kHz) against the 30 ms,
  10 us records.
* The quiescent and test-gain benches start their transient at the
  operating point and read the pin's rest from its first sample, with 1 ms
  and 0.25 ms of record for the quiescent reading and 0.2 ms for the test
  gain. Over 90 seeds at the three corners (``signoff sim
  signoff/flonda.toml quiescent tgain loss --samples 30``, before the
  supply-rejection revision) every figure equalled the previous run's
  within 1e-4 points.
* The loss bench runs its fit setting alone, and checks the lossless level
  shift's feed against its design share of I_bias (within 10%), since there
  is no other setting to compare it with.
* The longest benches are listed first in ``signoff/flonda.toml``, so that
  no long run is left to finish alone.

The clean-clone ``.ci/run`` of this revision, in a fresh virtual
environment with an empty HOME on 8 cores, took 15 min 47 s: the channel's
rows 597 s and its faults 179 s. Start-up runs now take 14 s each.

Pin level after the supply-rejection revision
---------------------------------------------

In the whole run of this revision the quiescent output's sigma over 30
seeds is 2.0% to 2.4% at both settings, against 1.8% to 2.1% before, and its
worst seed at the 1 kHz setting is -8.5% at ss_cold (-7.6% before). The
copy cascode bias alone moved the ss_cold spread from -7.62% to +1.31% to
-7.44% to +1.81% (30 seeds, 1 kHz), so the rest came with the bias tree's
revision, which we did not split further. The test-mode gain's sigma
rose from 0.75 to 0.89 to 1.1 to 1.2, with its mean now centred (100.1 to
100.2). Both rows keep a margin (1.5 points of the 10% and 3.0 of the 6),
and we keep the supply-rejection repair for the channel as a whole.

The start-up, absent and psrr benches were run once more at the five
crossings of ``benches/crossings.toml`` on the nominal seed (``signoff sim
benches/crossings.toml startup psrr absent --samples 0``), because the
pgate_bias decoupling slows start-up and the copy cascode bias depends on
the supply. Start-up took 10.1 to 15.0 ms (slowest at ff, 0 C, 1.98 V), the
supply with a bias input absent stayed at 0.21 uA or less with recovery
within 5.3 ms, and the pin read at most 4.03 nA/V at 1 kHz and 4.29 nA/V at
8 kHz (ss, 0 C, 1.62 V, capacitors low). The other benches of ``make
crossings`` were not run again for this revision. A second clean-clone
``.ci/run`` of the final tree took 15 min 20 s and exited 0.
