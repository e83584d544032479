# Layout of the test-mode mirror, flonda_tmirror.
#
# Run headless from the folder that gets the output (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flonda_tmirror.tcl
# It writes flonda_tmirror.mag and flonda_tmirror.gds into the current folder.
#
# The block has no deep n-well. The enable's nfets sit on the substrate with a
# vss tap strip, and every pfet row has its own n-well tied to vdd. Rows stack
# upwards: the enable's nfets, its pfets with the cascode bias pair, the
# cascodes, and the mirror array. Each 50/2 mirror unit is drawn as two
# parallel 25/2 fingers, which LVS merges.

set snapsave [snap]
snap internal
source [file join [file dirname [info script]] lib.tcl]

# Dummy names from array_rows carry only the row and the body net, so a second
# array on the same body gets a prefix to keep its instances apart.
proc renamed_dummies {rows prefix} {
    set out {}
    foreach slots $rows {
        set line {}
        foreach s $slots {
            if {[string match {D[LR]*} [lindex $s 0]]} { lset s 0 $prefix[lindex $s 0] }
            lappend line $s
        }
        lappend out $line
    }
    return $out
}

# A row as drawn by row, for short devices that share one gate net. At
# L = 0.5 the drain and source stubs leave no room for a gate stub between
# them, so the shared gate takes the lowest track and each gate contact
# reaches it in metal1 straight up. Dummies, with every terminal on the body
# net, keep their three stubs, with the gate's via 0.08 um above its contact
# to clear the drain and source contacts' metal1. Returns the top of the last
# track.
proc strap_row {body gate y x0 slots} {
    global TRACK
    set wmax 0
    set x $x0
    set places {}
    foreach s $slots {
        lassign $s inst dev w l d g src
        if {$w > 10} { error "strap_row: $inst is too tall for one tap strip" }
        if {$w > $wmax} { set wmax $w }
        set half [expr {$l/2.0 + 0.29}]
        set gap [slot_gap $dev]
        set xc [expr {$x + $half}]
        lappend places [list $xc $s]
        set x [expr {$xc + $half + $gap}]
    }
    set xend [expr {$x - $gap}]

    set nets [list $gate $body]
    foreach s $slots {
        foreach n [lrange $s 4 6] {
            if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
        }
    }
    set ytrack0 [expr {$y + $wmax/2.0 + 0.9}]
    set i 0
    foreach n $nets {
        set yt($n) [expr {$ytrack0 + $i * $TRACK}]
        set xfirst($n) 1e9
        incr i
    }

    foreach p $places {
        lassign $p xc s
        lassign $s inst dev w l d g src
        mos $inst $dev $w $l $xc $y
        set xd [expr {$xc - $l/2.0 - 0.145}]
        set xs [expr {$xc + $l/2.0 + 0.145}]
        set yg [expr {$y + $w/2.0 + [gate_reach $dev]}]
        set stubs [list $d $xd $y $src $xs $y]
        if {$g eq $gate} {
            rect metal1 [expr {$xc - 0.15}] [expr {$yg - 0.1}] [expr {$xc + 0.15}] $yt($gate)
            if {$xc < $xfirst($gate)} { set xfirst($gate) $xc }
        } elseif {$d eq $body && $g eq $body && $src eq $body} {
            lappend stubs $g $xc [expr {$yg + 0.08}]
        } else {
            error "strap_row: $inst has its gate off $gate"
        }
        foreach {net xx yy} $stubs {
            via1 $xx $yy
            rect metal2 [expr {$xx - 0.2}] $yy [expr {$xx + 0.2}] $yt($net)
            via1 $xx $yt($net)
            if {$xx < $xfirst($net)} { set xfirst($net) $xx }
        }
    }

    foreach n $nets {
        set xsp [spine_x $n]
        rect metal1 [expr {$xfirst($n) - 0.15}] [expr {$yt($n) - 0.15}] \
                    [expr {$xsp + 0.15}] [expr {$yt($n) + 0.15}]
        via1 $xsp $yt($n)
        spine_reach $n $yt($n)
    }

    set ytap [expr {$y - $wmax/2.0 - 0.44 - 0.55}]
    tap_strip nsd nsc $body [expr {$x0 - 0.2}] [expr {$xend + 0.2}] $ytap
    rect nwell [expr {$x0 - 0.6}] [expr {$ytap - 0.65}] [expr {$xend + 0.6}] [expr {$y + $wmax/2.0 + 0.84}]
    return [expr {$ytrack0 + ([llength $nets] - 1) * $TRACK + 0.15}]
}

# Strap rows stacked upwards from ystart as stack_rows stacks rows; returns
# the y where the next row's tap strip may start.
proc stack_strap_rows {body gate rows ystart} {
    global ROWGAP
    set y $ystart
    foreach slots $rows {
        set wmax 0
        foreach s $slots { if {[lindex $s 2] > $wmax} { set wmax [lindex $s 2] } }
        set yc [expr {$y + 0.25 + 0.99 + $wmax / 2.0}]
        set y [expr {[strap_row $body $gate $yc 0 $slots] + $ROWGAP}]
    }
    return $y
}

# TEST ENABLE AND CASCODE BIAS
set nrow {
    {M47 nfet_01v8 0.42 1 itm test cascode_gate}
    {M49 nfet_01v8 0.42 1 vcas test vtc}
    {M51 nfet_01v8 0.42 2 vtc tb vss}
}
set prow {
    {M43 pfet_01v8 0.5 20 bias_mid itm vdd}
    {M44 pfet_01v8 0.5 20 itm itm bias_mid}
    {M45 pfet_01v8 0.42 1 itc test vdd}
    {M46 pfet_01v8 0.42 1 cascode_gate test vdd}
    {M48 pfet_01v8 0.42 1 cascode_gate tb itm}
    {M50 pfet_01v8 0.42 1 vtc tb vcas}
}

# CASCODES
set casrows [renamed_dummies [array_rows \
        {{I MCI 2 itc cascode_gate drain_in} {O MCO 40 ipad cascode_gate drain_out}} \
        2 21 vdd 4 0.5 pfet_01v8] C]

# MIRROR
# The 2 input and 40 output units as 84 fingers in one common-centroid array.
set mirrows [renamed_dummies [array_rows \
        {{I MI 4 drain_in itc vdd} {O MO 80 drain_out itc vdd}} \
        4 21 vdd 25 2 pfet_01v8] M]

# FLONDA_TMIRROR
# As block draws it, with the cascodes in strap rows.
set cell flonda_tmirror
file delete -force $cell.mag
load $cell -silent
set xmax 0
foreach slots [list $nrow $prow {*}$casrows {*}$mirrows] {
    set xmax [expr {max($xmax, [row_length $slots])}]
}
assign_spines {bias_mid drain_in drain_out cascode_gate itc ipad vtc vcas itm test tb vdd vss} \
    [expr {$xmax + 0.2 + 0.6 + 2.0}]
set y [stack_rows n vss [list $nrow] 0 0]
set y [stack_rows p vdd [list $prow] 0 [expr {$y + 1.0}]]
set y [stack_strap_rows vdd cascode_gate $casrows [expr {$y + 1.0}]]
set y [stack_rows m vdd $mirrows 0 [expr {$y + 1.0}]]
paint_taps
section_done {vdd vss itc ipad vtc vcas itm test tb}
save $cell
gds write $cell

snap $snapsave
quit -noprompt
