set snapsave [snap]
snap internal
source [file join [file dirname [info script]] lib.tcl]

# Slots of array_rows with the row-end dummies renamed after the array,
# since several arrays here share a body net.
proc named_array {tag kinds rows cols body w l dev} {
    set out {}
    foreach slots [array_rows $kinds $rows $cols $body $w $l $dev] {
        set line {}
        foreach s $slots {
            if {[regexp {^D[LR]\d} [lindex $s 0]]} { lset s 0 $tag[lindex $s 0] }
            lappend line $s
        }
        lappend out $line
    }
    return $out
}

# n copies of one slot, numbered from 1.
proc copies {n prefix dev w l d g s} {
    set out {}
    for {set i 1} {$i <= $n} {incr i} { lappend out [list $prefix$i $dev $w $l $d $g $s] }
    return $out
}

# An nfet standing alone, for one too tall for any row: a p tap on each
# side and below, joined to the source, with its drain, gate and source
# taken up in metal2 and across in metal3 to their spines. x0, y0 is the
# lower left of the taps. Returns the box of the device and its feeds.
proc lone_nfet {inst w l d g s x0 y0} {
    set side [expr {$l/2.0 + 0.85}]
    set xc [expr {$x0 + 0.25 + $side}]
    set ytap [expr {$y0 + 0.25}]
    set yc [expr {$ytap + 0.99 + $w/2.0}]
    set ytop [expr {$yc + $w/2.0}]
    mos $inst nfet_01v8 $w $l $xc $yc

    # the side taps reach the drain and source diffusion within 15 um (LU.2)
    set xl [expr {$xc - $side}]
    set xr [expr {$xc + $side}]
    foreach {x1 y1 x2 y2} [list $xl $ytap $xr $ytap $xl $ytap $xl $ytop $xr $ytap $xr $ytop] {
        rect psd [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
        rect psc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect locali [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
        rect viali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    }
    set xs [expr {$xc + $l/2.0 + 0.145}]
    rect metal1 $xs [expr {$yc - 0.15}] $xr [expr {$yc + 0.15}]

    set yf $ytop
    foreach {net xx yy} [list $d [expr {$xc - $l/2.0 - 0.145}] $yc $g $xc [expr {$ytop + 0.275}] $s $xs $yc] {
        set yf [expr {$yf + 1.4}]
        via1 $xx $yy
        rect metal2 [expr {$xx - 0.2}] $yy [expr {$xx + 0.2}] $yf
        via2 $xx $yf
        feed3 $net $xx $yf
    }
    return [list [expr {$xl - 0.25}] [expr {$ytap - 0.25}] [expr {$xr + 0.25}] [expr {$yf + 0.5}]]
}

# An array of unit MIMs as a decoupling capacitor, like mim_array but fed
# from a metal5 bar on its right. The bar runs from the top plates' straps
# down to yfeed, where the feed leaves for the spine, so that an array further
# left can pass under this one's bar with a lower feed. Returns the box.
proc decap_array {name top bot w l x0 y0 cols rows {yfeed ""}} {
    set fw [expr {$w + 1.86}]
    set fh [expr {$l + 0.4}]
    set px [expr {$fw + 2.4}]
    set py [expr {$fh + 2.4}]
    set x1 [expr {$x0 + ($cols - 1) * $px + $fw}]
    set y1 [expr {$y0 + ($rows - 1) * $py + $fh}]
    # The bottom plates' sheet reaches 2 um past the plates, under the top
    # strap and past the bar, so that the fringe field of the top plates,
    # straps and bar ends on the rail and not on the substrate.
    rect metal3 [expr {$x0 - 2.0}] [expr {$y0 - 2.0}] [expr {$x1 + 5.0}] [expr {$y1 + 3.5}]
    set ys {}
    for {set r 0} {$r < $rows} {incr r} {
        set yl [expr {$y0 + $r * $py}]
        set yg [expr {$yl + $fh + 1.2}]
        for {set c 0} {$c < $cols} {incr c} {
            set xl [expr {$x0 + $c * $px}]
            mim ${name}_${r}_$c $w $l $xl $yl
            set xv [expr {($xl + 0.395 + $xl + $w - 1.065) / 2.0}]
            rect metal4 [expr {$xv - 0.8}] [expr {$yl + $l - 0.5}] [expr {$xv + 0.8}] [expr {$yg + 0.8}]
            via4 $xv $yg
        }
        rect metal5 [expr {$x0 + 1.5}] [expr {$yg - 0.8}] [expr {$x1 + 3.0}] [expr {$yg + 0.8}]
        lappend ys $yg
    }
    set ylo [lindex $ys 0]
    if {$yfeed eq ""} { set yfeed $ylo }
    rect metal5 [expr {$x1 + 1.4}] [expr {min($yfeed, $ylo) - 0.8}] [expr {$x1 + 3.0}] [expr {[lindex $ys end] + 0.8}]
    feed5 $top [expr {$x1 + 1.4}] $yfeed
    feed3 $bot $x1 [expr {$y0 + 1.0}]
    return [list $x0 $y0 [expr {$x1 + 3.0}] $y1]
}

# N-well on vdd under the tracks of the nets that follow vdd, so that their
# wiring capacitance goes to vdd and not to the substrate. Each entry of
# bands is {inst net}: the row whose first instance is inst gets n-well from
# its body's track up to net's track, "top" being its top track, and on to
# the end of the spines of those nets (xhi). The island entry {inst low high}
# covers a run of tracks of an nfet row. Strips under the spines of those
# nets, from xlo to xhi, join the bands wherever ys lists a span of y.
proc vdd_wells {bands island xlo xhi ys} {
    global row_tracks TRACK
    foreach band $bands {
        lassign $band inst net
        lassign $row_tracks($inst) yts x0
        set yt [dict create {*}$yts]
        set ybody [lindex [lsort -real [dict values $yt]] 0]
        set ytop [expr {$net eq "top" ? [lindex [lsort -real [dict values $yt]] end] : [dict get $yt $net]}]
        rect nwell [expr {$x0 - 0.6}] [expr {$ybody - 0.1}] $xhi [expr {$ytop + 0.35}]
    }
    lassign $island inst low high
    lassign $row_tracks($inst) yts x0
    set yt [dict create {*}$yts]
    rect nwell [expr {$x0 - 0.6}] [expr {[dict get $yt $low] - 0.35}] $xhi [expr {[dict get $yt $high] + 0.35}]
    foreach span $ys {
        lassign $span y1 y2
        rect nwell $xlo $y1 $xhi $y2
    }
}

# The height of a row's track: {inst net}, "top" for its top track.
proc track_y {inst net} {
    global row_tracks
    set yt [dict create {*}[lindex $row_tracks($inst) 0]]
    if {$net eq "top"} { return [lindex [lsort -real [dict values $yt]] end] }
    return [dict get $yt $net]
}

# A block without deep n-well: groups of rows, the vdd wells under the
# tracks, decoupling arrays and single capacitors placed over the rows, and
# lone nfets at the foot of the channel's right end, where only the spines
# of the upper rows' nets run.
# decaps: list of {name top bot w l group row dx dy cols rows feed}, the
# array's corner dx, dy from the lower left of that row of the group (from
# the group's left edge and top for row "top"), feed
# the height of its metal5 feed over the corner ("" for its straps); caps:
# list of {name top bot w l group dx dy} from the lower left of that
# group's rows; lone: list of {inst w l d g s}, placed right to left; wells:
# a script run after the rows, before the taps are painted.
proc block_over {cell ports groups decaps caps lone spinenets wells} {
    global spines spine_lo rowbox
    array unset rowbox
    file delete -force $cell.mag
    load $cell -silent
    set xmax 0
    foreach g $groups {
        foreach slots [lindex $g 1] {
            set len [row_length $slots]
            if {$len > $xmax} { set xmax $len }
        }
    }
    set xch [expr {$xmax + 0.2 + 0.6 + 2.0}]
    assign_spines $spinenets $xch
    set y 0
    set i 0
    foreach g $groups {
        lassign $g body rows
        set y [stack_rows g$i $body $rows 0 $y]
        set y [expr {$y + 1.0}]
        incr i
    }
    uplevel #0 $wells
    paint_taps
    foreach d $decaps {
        lassign $d name top bot w l group row dx dy cols rows feed
        if {$row eq "top"} {
            lassign [bbox $rowbox(g$group)] x1 - - y1
        } else {
            lassign [lindex $rowbox(g$group) $row] x1 y1
        }
        set yfeed [expr {$feed eq "" ? "" : $y1 + $dy + $feed}]
        decap_array $name $top $bot $w $l [expr {$x1 + $dx}] [expr {$y1 + $dy}] $cols $rows $yfeed
    }
    foreach c $caps {
        lassign $c name top bot w l group dx dy
        lassign [bbox $rowbox(g$group)] x1 y1
        mim_one $name $top $bot $w $l [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
    set xr [expr {[lindex [dict values $spines] end] + 0.2}]
    foreach device $lone {
        lassign $device inst w l d g s
        set frame [lone_nfet $inst $w $l $d $g $s [expr {$xr - $l - 2.2}] 0]
        lassign $frame x1 y1 x2 y2
        dict for {net x} $spines {
            if {$x > $x1 - 0.6 && $x < $x2 + 0.6 && [info exists spine_lo($net)] && $spine_lo($net) < $y2 + 0.6} {
                error "spine of $net runs through $inst"
            }
        }
        set xr [expr {$x1 - 1.0}]
    }
    section_done $ports
    save $cell
    gds write $cell
}

# MIRROR ARRAYS
set pbias [named_array PB {
    {R MRB 4 ib_ref_mid pgate_bias vdd} {F MFB 4 sink_feed_mid pgate_bias vdd}
    {L1 ML1B 8 ib_l1_mid pgate_bias vdd} {A2 MA2B 2 ib_a2_mid pgate_bias vdd}
    {S6 MS6B 8 ib_6_mid pgate_bias vdd} {L2 ML2B 4 ib_l2_mid pgate_bias vdd}
    {A3 MA3B 1 ib_a3_mid pgate_bias vdd} {S9 MS9B 5 ib_9_mid pgate_bias vdd}
} 4 9 vdd 19.5 19.5 pfet_01v8]

# 33 units and three inner dummies make two rows of 18.
set pdc [named_array PD {
    {R MRD 4 dc_ref_mid pgate_dc vdd} {P MPD 4 idc_p_mid pgate_dc vdd}
    {O MOD 18 idc_off_mid pgate_dc vdd} {A1 MA1D 3 idc_a1_mid pgate_dc vdd}
    {A4 MA4D 1 idc_a4_mid pgate_dc vdd} {C MCD 2 idc_cas_mid pgate_dc vdd}
    {W MWD 1 well_mid pgate_dc vdd}
    {X MXD 3 vdd vdd vdd}
} 2 18 vdd 10 10 pfet_01v8]

# 19 units and one inner dummy make two rows of 10.
set nsink [named_array NS {
    {R MRS 4 sink_ref_mid ngate_sink vss} {A1 MA1S 10 ia_1_mid ngate_sink vss}
    {A2 MA2S 5 ia_2_mid ngate_sink vss} {X MXS 1 vss vss vss}
} 2 10 vss 24 20 nfet_01v8]

set nbias [named_array NB {
    {I MIB 4 bias_in_mid ibias vss} {K MKB 10 kb_mid ibias vss}
} 2 7 vss 4 20 nfet_01v8]

set ndc [named_array ND {
    {I MID 4 dc_in_mid idc vss} {F MFD 4 dc_feed_mid idc vss} {T MTD 2 itm_mid idc vss}
} 1 10 vss 4 20 nfet_01v8]

# CASCODES AND CHAINS
# Cascodes are 2 um wide: a pfet cascode's drain junction sits on the n-well
# at vdd, and an nfet cascode on pgate_bias or pgate_dc loads that line
# against vss. The schematic's 3.467 um cascodes of iq_1 are drawn at 3.465,
# on the grid.
set ncas [concat \
    [copies 4 MCIB nfet_01v8 2 1.5 ibias vcn_bias bias_in_mid] \
    [copies 10 MCKB nfet_01v8 2 1.5 pgate_bias vcn_bias kb_mid] \
    [copies 4 MCRS nfet_01v8 4 1.5 ngate_sink vcn_bias sink_ref_mid] \
    [copies 10 MCA1 nfet_01v8 4 1.5 ia_1 vcn_bias ia_1_mid] \
    [copies 5 MCA2 nfet_01v8 4 1.5 ia_2 vcn_bias ia_2_mid] \
    [copies 3 MCIQ nfet_01v8 3.465 1.5 iq_1 vcn_bias iq_1_mid] \
    [list {MNTB nfet_01v8 4 1.5 vcn_bias vcn_bias vcn_bias_mid1}] \
    [copies 4 MCID nfet_01v8 2 1.5 idc vcn_dc dc_in_mid] \
    [copies 4 MCFD nfet_01v8 2 1.5 pgate_dc vcn_dc dc_feed_mid] \
    [copies 2 MCTD nfet_01v8 2 1.5 itm vcn_dc itm_mid] \
    [list {MNTD nfet_01v8 4 1.5 vcn_dc vcn_dc vcn_dc_mid1}] \
    [list {MWT nfet_01v8 1 4 vwell vwell well_diode} {MWB nfet_01v8 1 4 well_diode well_diode vss}]]

# The long chain devices fill the ibias array's rows to the width of the
# others, one chain a row.
lset nbias 0 [concat [lindex $nbias 0] {
    {MSB nfet_01v8 8 20 vcp_bias ibias vss}
    {MNB1 nfet_01v8 1.2 20 vcn_bias_mid2 vcn_bias vss}
    {MNB2 nfet_01v8 1.2 20 vcn_bias_mid1 vcn_bias vcn_bias_mid2}}]
lset nbias 1 [concat [lindex $nbias 1] {
    {MSD nfet_01v8 8 20 vcp_dc idc vss}
    {MND1 nfet_01v8 1.2 20 vcn_dc_mid2 vcn_dc vss}
    {MND2 nfet_01v8 1.2 20 vcn_dc_mid1 vcn_dc vcn_dc_mid2}}]

set pcasb [concat \
    [copies 4 MCRB pfet_01v8 2 1.5 pgate_bias vcp_bias ib_ref_mid] \
    [copies 4 MCFB pfet_01v8 2 1.5 ngate_sink vcp_bias sink_feed_mid] \
    [copies 8 MCL1 pfet_01v8 2 1.5 ib_l1 vcp_bias ib_l1_mid] \
    [copies 2 MCA2B pfet_01v8 2 1.5 ib_a2 vcp_bias ib_a2_mid] \
    [copies 8 MCS6 pfet_01v8 2 1.5 ib_6 vcp_bias ib_6_mid] \
    [copies 4 MCL2 pfet_01v8 2 1.5 ib_l2 vcp_bias ib_l2_mid] \
    [copies 1 MCA3B pfet_01v8 2 1.5 ib_a3 vcp_bias ib_a3_mid] \
    [copies 5 MCS9 pfet_01v8 2 1.5 ib_9 vcp_bias ib_9_mid] \
    [list {MPBB pfet_01v8 0.5 20 vcp_bias_mid vcp_bias vdd} \
          {MPTB pfet_01v8 2 1.5 vcp_bias vcp_bias vcp_bias_mid} \
          {MRBB pfet_01v8 0.5 20 vcp_bias_replica vcp_bias vdd} \
          {MRTB pfet_01v8 2 1.5 vcn_bias vcp_bias vcp_bias_replica}]]

set pcasd [concat \
    [copies 4 MCRD pfet_01v8 2 1.5 pgate_dc vcp_dc dc_ref_mid] \
    [copies 4 MCPD pfet_01v8 2 1.5 idc_p vcp_dc idc_p_mid] \
    [copies 18 MCOD pfet_01v8 2 1.5 idc_off vcp_dc idc_off_mid] \
    [copies 3 MCA1D pfet_01v8 2 1.5 idc_a1 vcp_dc idc_a1_mid] \
    [copies 1 MCA4D pfet_01v8 2 1.5 idc_a4 vcp_dc idc_a4_mid] \
    [copies 2 MCCD pfet_01v8 2 1.5 idc_cas vcp_dc idc_cas_mid] \
    [copies 1 MCWD pfet_01v8 2 1.5 vwell vcp_dc well_mid] \
    [list {MPBD pfet_01v8 0.5 20 vcp_dc_mid vcp_dc vdd} \
          {MPTD pfet_01v8 2 1.5 vcp_dc vcp_dc vcp_dc_mid} \
          {MRBD pfet_01v8 0.5 20 vcp_dc_replica vcp_dc vdd} \
          {MRTD pfet_01v8 2 1.5 vcn_dc vcp_dc vcp_dc_replica}]]

# TRACK ORDER
# In the cascode rows the nets that follow vdd (gate lines, mids) take the
# lower tracks, over n-well, and the outputs the upper ones, over the
# substrate. Each output's lowest neighbour is its own mid, since a cascode's
# capacitance from source to drain carries no current out of the output. In
# the nfet cascode row pgate_bias and pgate_dc lie between their own
# cascodes' sources, kb_mid and dc_feed_mid. The chain sinks' drains, on
# vcp_bias and vcp_dc, take the top track of the ibias array's rows, one
# track clear of its gate.
set track_order(MCRB1) {vcp_bias vcp_bias_mid vcp_bias_replica pgate_bias ib_ref_mid sink_feed_mid
    ib_l1_mid ib_a2_mid ib_6_mid ib_l2_mid ib_a3_mid ib_9_mid
    ib_9 ib_a3 ib_l2 ib_6 ib_a2 ib_l1 ngate_sink vcn_bias}
set track_order(MCRD1) {vcp_dc vcp_dc_mid vcp_dc_replica pgate_dc dc_ref_mid well_mid
    idc_cas_mid idc_a4_mid idc_a1_mid idc_off_mid idc_p_mid
    idc_p idc_off idc_a1 idc_a4 idc_cas vwell vcn_dc}
set track_order(MCIB1) {ibias bias_in_mid vcn_bias vcn_bias_mid1 ngate_sink sink_ref_mid ia_1_mid ia_1
    ia_2 ia_2_mid iq_1_mid iq_1 idc dc_in_mid vcn_dc vcn_dc_mid1 itm_mid itm well_diode vwell
    dc_feed_mid pgate_dc pgate_bias kb_mid}
set track_order(NBDL1vss) {bias_in_mid kb_mid ibias vcn_bias_mid2 vcn_bias vcn_bias_mid1 - vcp_bias}
set track_order(NBDL2vss) {bias_in_mid kb_mid ibias idc vcn_dc_mid2 vcn_dc vcn_dc_mid1 - vcp_dc}

# FLONDA_BIAS
# Bottom to top: the nfet rows on the substrate (the ibias and idc input
# arrays, the sink array, the cascodes), then the pfet rows in their own
# n-wells (the cascodes with their bias chains, the pgate_dc array, the
# pgate_bias array). The decoupling capacitors lie over the arrays in metal3
# to metal5, above the rows' wiring, with their bottom plates on the rail
# that their line follows.
set ports {vdd vss ibias idc ib_l1 ib_a2 ib_6 ib_l2 ib_a3 ib_9 idc_off idc_a1 idc_p idc_a4 idc_cas
    itm ia_1 iq_1 ia_2 ngate_sink vwell}
# Spines, left to right: the nets of the nfet rows, the nfet gate lines and
# vss; then vdd, the nets that follow it, and the pfet outputs. iq_1 is one
# 58 um device as in the schematic, since the kit's model bins scale with 1/W
# and fingers would carry about 1% less, and it stands alone at the channel's
# right end, under spines that start above it.
set spinenets {
    bias_in_mid kb_mid dc_in_mid dc_feed_mid itm_mid sink_ref_mid ia_1_mid ia_2_mid iq_1_mid
    vcn_bias_mid1 vcn_bias_mid2 vcn_dc_mid1 vcn_dc_mid2 well_diode
    ibias idc itm ia_1 iq_1 ia_2 vwell ngate_sink vcn_dc vcn_bias vss
    vdd vcp_bias vcp_dc pgate_bias pgate_dc ib_ref_mid sink_feed_mid ib_l1_mid ib_a2_mid ib_6_mid ib_l2_mid
    ib_a3_mid ib_9_mid dc_ref_mid idc_p_mid idc_off_mid idc_a1_mid idc_a4_mid idc_cas_mid well_mid
    vcp_bias_mid vcp_bias_replica vcp_dc_mid vcp_dc_replica
    ib_l1 ib_a2 ib_6 ib_l2 ib_a3 ib_9 idc_off idc_a1 idc_p idc_a4 idc_cas
}

# The wells run under the pfet rows' lower tracks and the ncas row's gate
# lines, and strips under the spines of vdd to vcp_dc_replica join them
# everywhere but beside the cascode rows' output tracks. Above the cascode
# rows, where every track and feed follows vdd, the well covers the whole
# width up to the decoupling rows' feeds.
set wells {
    set xlo [expr {[spine_x vdd] - 0.4}]
    set xhi [expr {[spine_x vcp_dc_replica] + 0.6}]
    set bands {{MCRB1 ib_9_mid} {MCRD1 idc_p_mid} {PDDL1vdd top} {PDDL2vdd top}
        {PBDL1vdd top} {PBDL2vdd top} {PBDL3vdd top} {PBDL4vdd top}}
    set spans [list \
        [list [expr {[track_y MCIB1 pgate_dc] - 0.35}] [expr {[track_y MCRB1 ib_9_mid] + 0.35}]] \
        [list [expr {[track_y MCRB1 top] + 0.25}] [expr {[track_y MCRD1 idc_p_mid] + 0.35}]]]
    vdd_wells $bands {MCIB1 pgate_dc pgate_bias} $xlo $xhi $spans

    # the two decoupling rows reach 73 um over the top row
    set ytop [lindex [bbox $rowbox(g1)] 3]
    rect nwell -0.6 [expr {[track_y MCRD1 top] + 0.25}] $xhi [expr {$ytop + 78.0}]
}

# DECOUPLING
# pgate_bias over the pgate_bias array, pgate_dc over the pgate_dc array and
# in a row above, the nfet gate
# lines over the sink array. None lies over the cascode rows, where a plate
# on vdd would couple straight into the output tracks. Arrays side by side
# feed lower the further left they are, under the bars on their right. The
# sink array's feeds stay below those of iq_1, which leave it from 60 um up.
# The cascode gate lines vcp_bias and vcp_dc have none: in the channel their
# small lag behind vdd offsets part of the cascodes' drain junction current
# at the pin.
set decaps {
    {CPB pgate_bias vdd 30 30 1 4 3.0 0.5 6 2 ""}
    {CPD pgate_dc vdd 30 26 1 2 1.0 0.9 7 1 ""}
    {CPE pgate_dc vdd 30 30 1 top 1.0 38.8 7 1 ""}
    {CNS ngate_sink vss 30 26 0 3 1.0 0.4 3 2 3.0}
    {CVN vcn_bias vss 30 26 0 3 104.5 0.4 2 2 8.0}
    {CVC vcn_dc vss 30 26 0 3 173.8 0.4 2 2 13.0}
}
block_over flonda_bias $ports \
    [list [list vss [concat $nbias $ndc $nsink [list $ncas]]] \
         [list vdd [concat [list $pcasb $pcasd] $pdc $pbias]]] \
    $decaps {{CW vwell vss 30 30 0 3.0 0.2}} {{MIQ 58 20 iq_1_mid ngate_sink vss}} $spinenets $wells

snap $snapsave
quit -noprompt
