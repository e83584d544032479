* SUPPLY
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd}) ac {vdd_ac}
.param vdd_ac=0 load_ac=0

* TEMPERATURE AS A VOLTAGE
btemp tempc 0 v=temper
rtemp tempc 0 1meg

* BIAS SOURCES
* Cascoded current sources: 1 TOhm with 1 pF. The PTAT bias follows the
* simulation temperature. With ramp=1 the supply and these sources rise
* together from zero. Each source is absent between its _off and _on times
* (ibias_off, ibias_on), with 10 us edges, while its source impedance stays.
* The defaults never remove a source. A deck sets its own windows after
* including this file, because ngspice takes the last .param of a name.
.param ibias_off=1e3 ibias_on=1e3 idc_off=1e3 idc_on=1e3
bbias 0 ibiasm i={ibias27}*(temper+273.15)/300.15*(1-{ramp}+{ramp}*min(1, time/{tramp}))*(1-min(1, max(0, (time-{ibias_off})/10u))+min(1, max(0, (time-{ibias_on})/10u)))
vmbias ibiasm ibias 0
rbias ibias 0 1t
cbias ibias 0 1p
bdc 0 idcm i={idc}*(1-{ramp}+{ramp}*min(1, time/{tramp}))*(1-min(1, max(0, (time-{idc_off})/10u))+min(1, max(0, (time-{idc_on})/10u)))
vmdc idcm idc 0
rdc idc 0 1t
cdc idc 0 1p

* SENSOR AND TESTER
* Sensor: 100 GOhm with 2 pF. Tester: 100 GOhm with 5 pF. Both carry the
* same three tones, whose parameters every deck sets before including this
* file (tone_amp, tone_freq, tone2_..., tone3_... and tone_delay).
isen 0 iinm dc {idc} ac {sensor_ac} sin({idc} {tone_amp} {tone_freq} {tone_delay})
isen2 0 iinm dc 0 sin(0 {tone2_amp} {tone2_freq} {tone_delay})
isen3 0 iinm dc 0 sin(0 {tone3_amp} {tone3_freq} {tone_delay})
vmsen iinm iin 0
rsen iin 0 100g
csen iin 0 2p
itst 0 itstm dc {idc} ac {tester_ac} sin({idc} {tone_amp} {tone_freq} {tone_delay})
itst2 0 itstm dc 0 sin(0 {tone2_amp} {tone2_freq} {tone_delay})
itst3 0 itstm dc 0 sin(0 {tone3_amp} {tone3_freq} {tone_delay})
vmtst itstm itst 0
rtst itst 0 100g
ctst itst 0 5p

* TEST PIN
* 10 ns edges through 1 kOhm.
vtest testd 0 pwl(0 {test_start*vdd} {test_time} {test_start*vdd} {test_time+10n} {test_end*vdd})
rtest testd test 1k

* NEXT STAGE
* Diode-connected pfet with 0.1 pF of wiring, on its own supply. The wiring
* sits on the pin's side of the ammeter: with it on the other side, the
* ammeter read the trapezoidal ringing of the pin's capacitance in long
* transients. The psrr bench takes the wiring's current out itself.
vload vload 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd}) ac {load_ac}
vmout iload iout 0
xload iload iload vload vload sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload iout 0 0.1p

* TESTER AT THE PAD
vmpad ipad padn 0
rpad padn padv 1k
cpad padn 0 5p
vpad padv 0 {vdd/2}
