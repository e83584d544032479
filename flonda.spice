* Flonda channel top level

.subckt flonda_open vdd vss iin itst ibias idc test iout ipad e1a e1c e2a e2c d6 g7 e3a e3c e4a e4c d9 g10
xinsw vdd vss iin itst in test tb flonda_insw
xbias vdd vss ibias idc b1 e2a d6 b2 e3a d9 in e1a vdc e4a vcas itm z1 z1 z2 gsink vwell flonda_bias
xdamped vdd vss vp in z1 b1 b2 d6 g7 e1a e1c e2a e2c vcas vtc iout itc idc vdc e4a e4c vwell flonda_damped
xlossless vdd vss vp b1 z2 b2 vdc d9 g10 e3a e3c z1 gsink vwell flonda_lossless
xtmirror vdd vss itc ipad vtc vcas itm test tb flonda_tmirror

* WIRE LOADS
* Estimated from a floorplan with the bias tree beside the two sections: about
* 0.1 fF/um of metal 2, so 5 to 20 fF a net.
cwin in vss 10f
cwvp vp vss 20f
cwz1 z1 vss 10f
cwz2 z2 vss 10f
cwb1 b1 vss 15f
cwb2 b2 vss 15f
cwvdc vdc vss 10f
cwd6 d6 vss 5f
cwd9 d9 vss 5f
cwe1 e1a vss 5f
cwe2 e2a vss 5f
cwe3 e3a vss 5f
cwe4 e4a vss 5f
cwvcas vcas vss 20f
cwvwell vwell vss 30f
cwitm itm vss 10f
cwitc itc vss 10f
cwvtc vtc vss 10f
cwtb tb vss 10f
cwgs gsink vss 20f
.ends

* Closed loops, as built
.subckt flonda vdd vss iin itst ibias idc test iout ipad
xchannel vdd vss iin itst ibias idc test iout ipad e1 e1 e2 e2 d6 d6 e3 e3 e4 e4 d9 d9 flonda_open
.ends
