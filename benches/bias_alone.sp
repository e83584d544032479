* Flonda bias tree alone, output currents and their supply ripple at the 8 kHz and 1 kHz settings
.param ibias27=16.90n idc=20n

* OUTPUT LEVELS
* Each output is held at its rest voltage in the closed channel at tt, read
* from an operating point of the whole channel at each setting. The control
* block sets the 1 kHz levels. vwell drives only the deep n-wells, and
* ngate_sink only a gate, so both stay unloaded.
.param ib_l1_v=0.7750 ib_a2_v=1.2338 ib_6_v=0.8771 ib_l2_v=0.7347 ib_a3_v=1.1368 ib_9_v=0.8924
.param idc_off_v=0.8420 idc_a1_v=1.2294 idc_p_v=0.7396 idc_a4_v=1.1202 idc_cas_v=1.2092
.param itm_v=0.7421 ia_1_v=0.4117 iq_1_v=0.4117 ia_2_v=0.3713

* SUPPLY
vdd vdd 0 {vdd} ac 0

* BIAS SOURCES
* The harness's cascoded sources: 1 TOhm with 1 pF, and the PTAT bias
* follows the simulation temperature.
bbias 0 ibiasm i={ibias27}*(temper+273.15)/300.15
vmbias ibiasm ibias 0
rbias ibias 0 1t
cbias ibias 0 1p
bdc 0 idcm i={idc}
vmdc idcm idc 0
rdc idc 0 1t
cdc idc 0 1p

xdut vdd 0 ibias idc ib_l1 ib_a2 ib_6 ib_l2 ib_a3 ib_9 idc_off idc_a1 idc_p idc_a4 idc_cas itm
+ ia_1 iq_1 ia_2 ngate_sink vwell flonda_bias

* SOURCE OUTPUTS
* Each ammeter reads positive for current out of the tree.
vhib_l1 hib_l1 0 {ib_l1_v}
vmib_l1 ib_l1 hib_l1 0
vhib_a2 hib_a2 0 {ib_a2_v}
vmib_a2 ib_a2 hib_a2 0
vhib_6 hib_6 0 {ib_6_v}
vmib_6 ib_6 hib_6 0
vhib_l2 hib_l2 0 {ib_l2_v}
vmib_l2 ib_l2 hib_l2 0
vhib_a3 hib_a3 0 {ib_a3_v}
vmib_a3 ib_a3 hib_a3 0
vhib_9 hib_9 0 {ib_9_v}
vmib_9 ib_9 hib_9 0
vhidc_off hidc_off 0 {idc_off_v}
vmidc_off idc_off hidc_off 0
vhidc_a1 hidc_a1 0 {idc_a1_v}
vmidc_a1 idc_a1 hidc_a1 0
vhidc_p hidc_p 0 {idc_p_v}
vmidc_p idc_p hidc_p 0
vhidc_a4 hidc_a4 0 {idc_a4_v}
vmidc_a4 idc_a4 hidc_a4 0
vhidc_cas hidc_cas 0 {idc_cas_v}
vmidc_cas idc_cas hidc_cas 0

* SINK OUTPUTS
* Each ammeter reads positive for current into the tree.
vhitm hitm 0 {itm_v}
vmitm hitm itm 0
vhia_1 hia_1 0 {ia_1_v}
vmia_1 hia_1 ia_1 0
vhiq_1 hiq_1 0 {iq_1_v}
vmiq_1 hiq_1 iq_1 0
vhia_2 hia_2 0 {ia_2_v}
vmia_2 hia_2 ia_2 0

.control
set num_threads=1
set numdgt=8

* 8 KHZ SETTING
op
echo "ibias $&i(vmbias)" > currents_8k.txt
echo "idc $&i(vmdc)" >> currents_8k.txt
echo "vwell $&v(vwell)" >> currents_8k.txt
echo "ngate_sink $&v(ngate_sink)" >> currents_8k.txt
foreach out ib_l1 ib_a2 ib_6 ib_l2 ib_a3 ib_9 idc_off idc_a1 idc_p idc_a4 idc_cas itm ia_1 iq_1 ia_2
  let current = i(vm$out)
  echo "$out $&current" >> currents_8k.txt
end

* ripple on vdd at f0, 7.4 kHz
alter vdd acmag = 1
ac lin 1 7.4k 7.4k
echo "frequency $&frequency" > ripple_8k.txt
foreach out ib_l1 ib_a2 ib_6 ib_l2 ib_a3 ib_9 idc_off idc_a1 idc_p idc_a4 idc_cas itm ia_1 iq_1 ia_2
  let re = real(i(vm$out))
  let im = imag(i(vm$out))
  echo "$out $&re $&im" >> ripple_8k.txt
end
alter vdd acmag = 0

* 1 KHZ SETTING
alterparam ibias27 = 2.113n
alterparam ib_l1_v = 0.7738
alterparam ib_a2_v = 1.1475
alterparam ib_6_v = 0.7517
alterparam ib_l2_v = 0.7422
alterparam ib_a3_v = 1.0608
alterparam ib_9_v = 0.7602
alterparam ia_1_v = 0.4891
alterparam iq_1_v = 0.4891
alterparam ia_2_v = 0.4574
reset
op
echo "ibias $&i(vmbias)" > currents_1k.txt
echo "idc $&i(vmdc)" >> currents_1k.txt
echo "vwell $&v(vwell)" >> currents_1k.txt
echo "ngate_sink $&v(ngate_sink)" >> currents_1k.txt
foreach out ib_l1 ib_a2 ib_6 ib_l2 ib_a3 ib_9 idc_off idc_a1 idc_p idc_a4 idc_cas itm ia_1 iq_1 ia_2
  let current = i(vm$out)
  echo "$out $&current" >> currents_1k.txt
end

* ripple on vdd at f0, 1.0 kHz
alter vdd acmag = 1
ac lin 1 1k 1k
echo "frequency $&frequency" > ripple_1k.txt
foreach out ib_l1 ib_a2 ib_6 ib_l2 ib_a3 ib_9 idc_off idc_a1 idc_p idc_a4 idc_cas itm ia_1 iq_1 ia_2
  let re = real(i(vm$out))
  let im = imag(i(vm$out))
  echo "$out $&re $&im" >> ripple_1k.txt
end
alter vdd acmag = 0
.endc
.end
