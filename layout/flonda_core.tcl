# Layout of the two log-domain sections, flonda_damped and flonda_lossless.
#
# Run headless from the folder that gets the output (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flonda_core.tcl
# It writes flonda_damped.mag/.gds and flonda_lossless.mag/.gds, with the
# kit's device cells, into the current folder.
#
# Every device comes from the kit's generators (sky130::*_draw through
# magic::gencell). Devices sit on a fixed grid in rows, all in one
# orientation (drain on the left). Wiring is straight metal on assigned
# tracks:
#   metal1  horizontal tracks above each row, and the tap strips below it
#   metal2  vertical stubs from each terminal up to its track, and one vertical
#           spine a net in the channel on the right of the rows
#   metal3  capacitor bottom plates (one sheet an array) and horizontal feeds
#           from the capacitors to the channel
#   metal5  straps over the capacitor top plates
# A net's tracks, taps and capacitor feeds all end on its spine, and each
# port is labelled on its spine.
#
# Wells: substrate devices (body vss) sit in the p substrate with a vss tap
# strip under their row. Everything else sits in one deep n-well, tied to
# the well bias (vwell) through n taps in its n-well ring, split by n-well
# strips into one p-well pocket for each body net of the schematic (vp, z1
# and n1 in the damped section; z2, n2 and z1 in the lossless one). Each
# pocket is tapped to its net under every row, which names it.

set snapsave [snap]
snap internal
source [file join [file dirname [info script]] lib.tcl]
set WELL vwell

# FLONDA_DAMPED
# Pedestal, the input cascode's bias and the regulation switch sit on the
# substrate. The vp pocket holds one array of the input diode, the pin and
# test copies and the DC reference diode, so that the devices that set the
# pin's level share a centroid, and above it the copies' cascodes with their
# bias. The translinear input, the level shift and the subtraction cascode
# sit in the z1 pocket, the subtraction pair in the n1 pocket.
#
# MK2 closes the longest row, against the channel, with iout on its right
# terminal and the first spine, so that the iout track is a few um long.
# Every femtofarad from iout to a net other than pd adds 0.05 nA/V of the
# next stage's ripple at 8 kHz.
set sub {
    {MP1 nfet_01v8 20 1 vp vp vss}
    {MP2 nfet_01v8 20 1 vp vp vss}
    {MB2 nfet_01v8 2.5 1 e4a e4c cm}
    {MK1 nfet_01v8 5 1 vdd e4c c1}
    {MZ1a nfet_01v8_lvt 8 1 r1 idc vss}
    {MZ1b nfet_01v8_lvt 8 1 r1 idc vss}
    {MR1 nfet_g5v0d10v5 1 4 n1 g7 r1}
}
set n1rows [array_rows {{A MSA 6 s6 b1 n1} {B MSB 6 z1 b2 n1}} 1 12 n1 5 4]
set z1rows [list [list {MC2 nfet_01v8 5 1 b1 e2c l1d} {MA2 nfet_01v8_lvt 10 1 e2a l1d z1}]]
lappend z1rows {*}[array_rows {{I MI 3 c1 in z1} {L ML 24 l1d b1 z1} {Q MQ 24 d6 b1 s6}} 3 17 z1 5 4]
set vprows [array_rows {{D MD 6 d1d in vp} {O MO 6 pd b1 vp} {T MT 30 td b1 vp} {V MV 15 dcd vdc vp}} 3 19 vp 5 4]
lset vprows end [linsert [lindex $vprows end] end {MK2 nfet_01v8 5 1 pd vcas iout}]
lappend vprows [list {MB1 nfet_01v8_lvt 5 1 cm cm vp} {MC1 nfet_01v8 5 1 in e1c d1d} \
        {MA1 nfet_01v8_lvt 10 1 e1a d1d vp} {MC3 nfet_01v8 5 1 vdc vcas dcd}]
lappend vprows [list {MB4 nfet_01v8 0.42 15 cm2 vcas vp} {MB3 nfet_01v8 5 1 vcas vcas cm2} \
        {MK3a nfet_01v8 5 1 itc vtc td} {MK3b nfet_01v8 5 1 itc vtc td} {MK3c nfet_01v8 5 1 itc vtc td} \
        {MK3d nfet_01v8 5 1 itc vtc td} {MK3e nfet_01v8 5 1 itc vtc td}]
section flonda_damped \
    {vdd vss vp in z1 b1 b2 d6 g7 e1a e1c e2a e2c vcas vtc iout itc idc vdc e4a e4c vwell} \
    $sub [list [list n1 $n1rows] [list z1 $z1rows] [list vp $vprows]] \
    [list {one CC1 e1c vss 10 10} {one CC2 e2c vss 10 10} {one CC3 g7 vss 25 25} {one CC4 e4c vss 10 10} \
         [list array C z1 vp 20 20 [ring_keys 4 4 {}]]] \
    {iout pd cm cm2 d1d dcd c1 l1d s6 n1 r1 td in b1 b2 d6 e1a e2a e4a vcas vtc vdc itc idc vdd vwell g7 e2c e1c e4c vss vp z1}

# FLONDA_LOSSLESS
# The regulation switch on the substrate; the subtraction units in the n2
# pocket; the z2 clamp stack in a z1 pocket of its own; the lossless input
# with its cascode, level shift and the replica cascode in the z2 pocket.
set sub {
    {MZ1 nfet_01v8_lvt 8 1 r1 gsink vss}
    {MR1 nfet_g5v0d10v5 1 4 n2 g10 r1}
}
set n2rows [array_rows {{A MSA 6 s9 b2 n2} {B MSB 6 z2 vdc n2}} 2 6 n2 5 4]
set z1rows [list [list {MX1 nfet_01v8 1 4 z2 b2 x1} {MX2 nfet_01v8 1 4 x1 b2 z1}]]
set z2rows [list [list {MK1 nfet_01v8 5 1 vdd e3c c2} {MC1 nfet_01v8 5 1 b2 e3c l2d} {MA3 nfet_01v8_lvt 10 1 e3a l2d z2}]]
lappend z2rows {*}[array_rows {{I MI 6 c2 b1 z2} {L ML 12 l2d b2 z2} {Q MQ 15 d9 b2 s9}} 3 11 z2 5 4]
section flonda_lossless \
    {vdd vss vp b1 z2 b2 vdc d9 g10 e3a e3c z1 gsink vwell} \
    $sub [list [list n2 $n2rows] [list z1 $z1rows] [list z2 $z2rows]] \
    [list {one CC1 e3c vss 10 10} {one CC2 g10 vss 20 20} \
         [list array C z2 vp 20 20 [ring_keys 4 5 {}]]] \
    {c2 l2d s9 n2 r1 x1 b1 b2 vdc d9 e3a gsink g10 vdd vwell e3c vss z1 vp z2}

snap $snapsave
quit -noprompt
