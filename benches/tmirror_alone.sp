* Flonda test mirror alone, ratio in test mode and pad current in normal mode
.param itc_test=100n itm_sink=10n vcas_level=0.97

vdd vdd 0 {vdd}
xdut vdd 0 itc ipad vtc vcas itm test tb flonda_tmirror

* TEST PIN AND ITS COMPLEMENT
* Test mode first, normal mode from 200 us. Both driven through 1 kOhm with
* 10 ns edges.
vtest testd 0 pwl(0 {vdd} 200u {vdd} 200.01u 0)
rtest testd test 1k
vtb tbd 0 pwl(0 0 200u 0 200.01u {vdd})
rtb tbd tb 1k

* TEST COPY AT ITC
iitc itcm 0 dc {itc_test}
vmitc itc itcm 0
ritc itc 0 1t
citc itc 0 1p

* BIAS TREE
* The itm sink is two I_DC units of the bias tree, I_DC/2 with I_DC = 20 nA.
* The cascode bias for the output copies is taken at 0.97 V, its level at tt
* in the closed channel (0.86 V at ff_hot, 1.06 V at ss_cold), at every corner.
iitm itmm 0 dc {itm_sink}
vmitm itm itmm 0
ritm itm 0 1t
citm itm 0 1p
vvcas vcas 0 {vcas_level}

* TEST COPY CASCODE GATE
* The gates of the test copy's cascode, five 5/1 units, with their wire.
cvtc vtc 0 0.2p

* TESTER AT THE PAD
vmpad ipad padn 0
rpad padn padv 1k
cpad padn 0 5p
vpad padv 0 {vdd/2}

.control
set num_threads=1
tran 0.5u 400u
meas tran pad_test avg i(vmpad) from=150u to=200u
meas tran itc_sunk avg i(vmitc) from=150u to=200u
meas tran pad_normal avg i(vmpad) from=300u to=400u
meas tran vtc_test avg v(vtc) from=150u to=200u
meas tran vtc_normal avg v(vtc) from=300u to=400u
let ratio = pad_test / itc_sunk
echo "ratio = $&ratio"
* ngspice's gmin of 1 pS on each of the 40 cascode drains sets most of the
* normal-mode pad current, about 35 pA at tt.
let ipad_normal_pa = 1e12 * pad_normal
echo "ipad_normal_pa = $&ipad_normal_pa"
.endc
.end
