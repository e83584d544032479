set snapsave [snap]
snap internal
source [file join [file dirname [info script]] lib.tcl]

# SHORT-CHANNEL ROWS
# The switches' drain and source contacts sit only l + 0.29 um apart, too
# close for the 0.4 um stubs of the row in lib.tcl. These rows take drains
# and sources down on narrow vias to tracks under the devices, and gates up
# to tracks above them. The tap strip runs under the lower tracks.
proc via1_narrow {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Slots as for row in lib.tcl, from x0, with the tap strip's lower edge at
# ybase. Returns the row's box, up to the top of its last track.
proc switch_row {body ybase x0 slots} {
    global TRACK
    set ptype [string match pfet* [lindex $slots 0 1]]
    set wmax 0
    set x $x0
    set places {}
    foreach s $slots {
        lassign $s inst dev w l
        if {[string match pfet* $dev] != $ptype} { error "row of $inst mixes nfet and pfet" }
        set wmax [expr {max($wmax, $w)}]
        set half [expr {$l/2.0 + 0.29}]
        set gap [slot_gap $dev]
        set xc [expr {$x + $half}]
        lappend places [list $xc $s]
        set x [expr {$xc + $half + $gap}]
    }
    set xend [expr {$x - $gap}]

    # drain and source nets below, gate nets above, the body first
    set below {}
    set above {}
    foreach s $slots {
        lassign $s inst dev w l d g src
        foreach n [list $d $src] {
            if {$n ni $below} { lappend below $n }
        }
        if {$g ni $above} { lappend above $g }
    }
    foreach side {below above} {
        set nets [set $side]
        set at [lsearch -exact $nets $body]
        if {$at > 0} { set $side [linsert [lreplace $nets $at $at] 0 $body] }
    }
    set ytap [expr {$ybase + 0.25}]
    set i 0
    foreach n $below {
        set yb($n) [expr {$ytap + ([llength $below] - $i) * $TRACK}]
        incr i
    }
    set y [expr {$ytap + [llength $below] * $TRACK + 1.0 + $wmax / 2.0}]
    set i 0
    foreach n $above {
        set ya($n) [expr {$y + $wmax / 2.0 + 1.3 + $i * $TRACK}]
        incr i
    }

    # devices and their stubs
    foreach p $places {
        lassign $p xc s
        lassign $s inst dev w l d g src
        mos $inst $dev $w $l $xc $y
        foreach {n xx} [list $d [expr {$xc - $l/2.0 - 0.145}] $src [expr {$xc + $l/2.0 + 0.145}]] {
            via1_narrow $xx $y
            rect metal2 [expr {$xx - 0.13}] $yb($n) [expr {$xx + 0.13}] $y
            via1_narrow $xx $yb($n)
            if {![info exists xfirst(b$n)] || $xx < $xfirst(b$n)} { set xfirst(b$n) $xx }
        }
        # the lower gate contact's metal1 alone is under the minimum area
        set ygb [expr {$y - $w / 2.0 - ($ptype ? 0.32 : 0.275)}]
        rect metal1 [expr {$xc - 0.145}] [expr {$ygb - 0.215}] [expr {$xc + 0.145}] [expr {$ygb + 0.115}]
        set yg [expr {$y + $w / 2.0 + ($ptype ? 0.32 : 0.275)}]
        set yv [expr {$y + $w / 2.0 + 0.5}]
        rect metal1 [expr {$xc - 0.145}] $yg [expr {$xc + 0.145}] $yv
        via1 $xc $yv
        rect metal2 [expr {$xc - 0.2}] $yv [expr {$xc + 0.2}] $ya($g)
        via1 $xc $ya($g)
        if {![info exists xfirst(a$g)] || $xc < $xfirst(a$g)} { set xfirst(a$g) $xc }
    }

    # tracks from their first stub to the net's spine
    foreach {side tag} {below b above a} {
        foreach n [set $side] {
            set yt [expr {$tag eq "b" ? $yb($n) : $ya($n)}]
            set xsp [spine_x $n]
            rect metal1 [expr {$xfirst($tag$n) - 0.15}] [expr {$yt - 0.15}] [expr {$xsp + 0.15}] [expr {$yt + 0.15}]
            via1 $xsp $yt
            spine_reach $n $yt
        }
    }

    # body taps, and a pfet row's n-well over its taps and devices
    set tdiff [expr {$ptype ? "nsd" : "psd"}]
    set tcont [expr {$ptype ? "nsc" : "psc"}]
    tap_strip $tdiff $tcont $body [expr {$x0 - 0.2}] [expr {$xend + 0.2}] $ytap
    if {$ptype} {
        rect nwell [expr {$x0 - 0.6}] [expr {$ytap - 0.65}] [expr {$xend + 0.6}] [expr {$y + $wmax / 2.0 + 0.84}]
    }
    return [list $x0 [expr {$ytap - 0.3}] $xend [expr {$ya([lindex $above end]) + 0.15}]]
}

# FLONDA_INSW
# Each matched pair sits between two dummies, and every row's pair is
# centred on one axis. The inverter's devices follow the right-hand dummies.
# The parking diode has its own n-well on park, drawn by lib.tcl's row.
set rows {
    {switch vss {
        {DN1L nfet_01v8_lvt 2 0.15 vss vss vss} {M3 nfet_01v8_lvt 2 0.15 in tb iin}
        {M7 nfet_01v8_lvt 2 0.15 in test itst} {DN1R nfet_01v8_lvt 2 0.15 vss vss vss}} {}}
    {switch vss {
        {DN2L nfet_01v8 0.42 0.15 vss vss vss} {M5 nfet_01v8 0.42 0.15 park test iin}
        {M9 nfet_01v8 0.42 0.15 park tb itst} {DN2R nfet_01v8 0.42 0.15 vss vss vss}}
        {{M2 nfet_01v8 0.5 0.5 tb test vss}}}
    {switch vdd {
        {DP1L pfet_01v8_lvt 2 0.35 vdd vdd vdd} {M4 pfet_01v8_lvt 2 0.35 iin test in}
        {M8 pfet_01v8_lvt 2 0.35 itst tb in} {DP1R pfet_01v8_lvt 2 0.35 vdd vdd vdd}} {}}
    {switch vdd {
        {DP2L pfet_01v8 0.42 0.15 vdd vdd vdd} {M6 pfet_01v8 0.42 0.15 iin tb park}
        {M10 pfet_01v8 0.42 0.15 itst test park} {DP2R pfet_01v8 0.42 0.15 vdd vdd vdd}}
        {{M1 pfet_01v8 1 0.5 tb test vdd}}}
    {lib park {{M11 pfet_01v8 2 4 vss vss park}} {}}
}

file delete -force flonda_insw.mag
load flonda_insw -silent

set axis 0
set xmax 0
foreach r $rows {
    lassign $r kind body pair extra
    set axis [expr {max($axis, [row_length $pair] / 2.0)}]
}
foreach r $rows {
    lassign $r kind body pair extra
    set len [row_length [concat $pair $extra]]
    set xmax [expr {max($xmax, $axis - [row_length $pair] / 2.0 + $len)}]
}
set xch [expr {$xmax + 0.2 + 0.6 + 2.0}]
assign_spines {park in iin itst tb test vdd vss} $xch

# rows bottom to top, 1 um further apart where the body net changes
set y 0
set last vss
foreach r $rows {
    lassign $r kind body pair extra
    if {$body ne $last} { set y [expr {$y + 1.0}] }
    set x0 [expr {$axis - [row_length $pair] / 2.0}]
    set slots [concat $pair $extra]
    if {$kind eq "switch"} {
        set b [switch_row $body $y $x0 $slots]
    } else {
        set wmax [lindex $slots 0 2]
        set b [row park $body [expr {$y + 0.25 + 0.99 + $wmax / 2.0}] $x0 $slots]
    }
    set y [expr {[lindex $b 3] + $ROWGAP}]
    set last $body
}
paint_taps

section_done {vdd vss iin itst in test tb}
save flonda_insw
gds write flonda_insw

snap $snapsave
quit -noprompt
