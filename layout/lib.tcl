# GRID (um)
set PITCH_GAP 0.62  ;# diffusion gap between neighbouring units; keeps two stubs 0.9 um apart
set TRACK 0.7       ;# metal1 track pitch (0.3 wide, 0.4 apart)
set SPINE 0.8       ;# metal2 spine pitch in the channel (0.4 wide, 0.4 apart)
set ROWGAP 0.5      ;# metal1 space between the top track of a row and the next tap strip

# DRAWING PRIMITIVES
proc bx {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}
proc rect {layer x1 y1 x2 y2} {
    bx [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
proc unrect {layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    erase $layer
}
# A square via with its two metal pads; h is the pad half-size.
proc via {cut lower upper x y hcut hlow hup} {
    rect $lower [expr {$x-$hlow}] [expr {$y-$hlow}] [expr {$x+$hlow}] [expr {$y+$hlow}]
    rect $upper [expr {$x-$hup}] [expr {$y-$hup}] [expr {$x+$hup}] [expr {$y+$hup}]
    rect $cut [expr {$x-$hcut}] [expr {$y-$hcut}] [expr {$x+$hcut}] [expr {$y+$hcut}]
}
proc via1 {x y} { via via1 metal1 metal2 $x $y 0.13 0.2 0.2 }
proc via2 {x y} { via via2 metal2 metal3 $x $y 0.14 0.22 0.22 }
proc via3 {x y} { via via3 metal3 metal4 $x $y 0.16 0.25 0.25 }
proc via4 {x y} { via via4 metal4 metal5 $x $y 0.59 0.8 0.8 }

# NETS AND SPINES
# Each net gets a spine x in the channel; the span of y it must reach grows as
# tracks, taps and feeds are drawn, and the spine is painted at the end.
proc spine_x {net} {
    global spines spine_lo spine_hi
    if {![dict exists $spines $net]} {
        error "net $net has no spine"
    }
    return [dict get $spines $net]
}
proc spine_reach {net y} {
    global spine_lo spine_hi
    if {![info exists spine_lo($net)] || $y < $spine_lo($net)} { set spine_lo($net) $y }
    if {![info exists spine_hi($net)] || $y > $spine_hi($net)} { set spine_hi($net) $y }
}

# DEVICES
# A generated nfet of width w and length l has its diffusion 0.29 um past
# the gate, its drain contact on the left at l/2 + 0.145 from the centre, its
# source on the right, and gate contacts w/2 + 0.275 above and below. The
# generator puts a pfet's gate contacts at w/2 + 0.32, and a pfet's cell
# holds its n-well, 0.18 um further out in x, so its corner moves out too and
# every device is centred on (x, y).
proc gate_reach {dev} {
    return [expr {[string match pfet* $dev] ? 0.32 : 0.275}]
}
proc mos {inst dev w l x y} {
    set p [dict merge [sky130::sky130_fd_pr__${dev}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0]]
    set xb [expr {$x - $l/2.0 - ([string match pfet* $dev] ? 0.47 : 0.29)}]
    set yb [expr {$y - $w/2.0 - [gate_reach $dev] - 0.165}]
    bx $xb $yb $xb $yb
    magic::gencell sky130::sky130_fd_pr__$dev $inst {*}$p
}

# A row: slots of {inst dev w l drain gate source}, left to right, centred
# on y. Tracks above the row carry its nets, the body's first. Below the row
# runs a tap strip of the body net. Returns the row's box, up to the top of
# its last track.
# track_order(INST), keyed by the row's first instance, lists the nets above
# the body's track from the bottom up, with "-" for an empty track, and must
# name each net of the row once. Each row leaves its tracks' heights and its
# x extent in row_tracks(INST).
array set track_order {}
array set row_tracks {}
proc row {name body y x0 slots} {
    global TRACK track_order row_tracks
    # the tallest device, and each device's centre
    set wmax 0
    set x $x0
    set places {}
    foreach s $slots {
        lassign $s inst dev w l d g src
        if {$w > $wmax} { set wmax $w }
        set half [expr {$l/2.0 + 0.29}]
        set gap [slot_gap $dev]
        set xc [expr {$x + $half}]
        lappend places [list $xc $s]
        set x [expr {$xc + $half + $gap}]
    }
    set xend [expr {$x - $gap}]
    # nets on tracks, the body first, then in first-use order
    set nets [list $body]
    foreach s $slots {
        foreach n [lrange $s 4 6] {
            if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
        }
    }
    set first [lindex $slots 0 0]
    if {[info exists track_order($first)]} {
        set order [concat [list $body] $track_order($first)]
        set named [lsearch -all -inline -not -exact $order -]
        if {[lsort $named] ne [lsort -unique $named] || [lsort $named] ne [lsort $nets]} {
            error "row $name: track order $order does not hold the nets $nets once each"
        }
    } else {
        set order $nets
    }
    set ytrack0 [expr {$y + $wmax/2.0 + 0.9}]
    set i 0
    foreach n $order {
        if {$n ne "-"} {
            set yt($n) [expr {$ytrack0 + $i * $TRACK}]
            set xfirst($n) 1e9
        }
        incr i
    }
    # devices and their stubs
    foreach p $places {
        lassign $p xc s
        lassign $s inst dev w l d g src
        mos $inst $dev $w $l $xc $y
        set xd [expr {$xc - $l/2.0 - 0.145}]
        set xs [expr {$xc + $l/2.0 + 0.145}]
        set yg [expr {$y + $w/2.0 + [gate_reach $dev]}]
        foreach {net xx yy} [list $d $xd $y $src $xs $y $g $xc $yg] {
            via1 $xx $yy
            rect metal2 [expr {$xx - 0.2}] $yy [expr {$xx + 0.2}] $yt($net)
            via1 $xx $yt($net)
            if {$xx < $xfirst($net)} { set xfirst($net) $xx }
        }
    }
    # tracks run from their first stub to the net's spine
    foreach n $nets {
        set xsp [spine_x $n]
        rect metal1 [expr {$xfirst($n) - 0.15}] [expr {$yt($n) - 0.15}] \
                    [expr {$xsp + 0.15}] [expr {$yt($n) + 0.15}]
        via1 $xsp $yt($n)
        spine_reach $n $yt($n)
    }
    # body tap strip below the row, and under the body's track when the
    # devices are tall enough that their far end would be over 15 um from
    # the lower strip (LU.2)
    # a pfet row gets n taps and its own n-well, over the devices and both
    # tap strips
    set ptype [string match pfet* [lindex $slots 0 1]]
    foreach s $slots {
        if {[string match pfet* [lindex $s 1]] != $ptype} { error "row $name mixes nfet and pfet" }
    }
    set tdiff [expr {$ptype ? "nsd" : "psd"}]
    set tcont [expr {$ptype ? "nsc" : "psc"}]
    set ytap [expr {$y - $wmax/2.0 - 0.44 - 0.55}]
    tap_strip $tdiff $tcont $body [expr {$x0 - 0.2}] [expr {$xend + 0.2}] $ytap
    set ywell [expr {$y + $wmax/2.0 + 0.44}]
    if {$wmax > 10} {
        tap_strip $tdiff $tcont $body [expr {$x0 - 0.2}] [expr {$xend + 0.2}] $yt($body)
        set ywell [expr {$yt($body) + 0.25}]
    }
    if {$ptype} {
        rect nwell [expr {$x0 - 0.6}] [expr {$ytap - 0.65}] [expr {$xend + 0.6}] [expr {$ywell + 0.4}]
    }
    set top [expr {$ytrack0 + ([llength $order] - 1) * $TRACK + 0.15}]
    set row_tracks($first) [list [array get yt] $x0 $xend]
    return [list $x0 [expr {$ytap - 0.3}] $xend $top]
}

# A tap strip centred on yc, x1..x2, of diffusion type tdiff with contact
# type tcont, strapped in locali and metal1 and taken to the net's spine. The
# diffusion is painted by paint_taps once the wells are in, since painting
# n-well over a p tap turns it into an n tap.
set taps {}
proc tap_strip {tdiff tcont net x1 x2 yc} {
    global taps
    lappend taps [list $tdiff $tcont $x1 $x2 $yc]
    rect locali $x1 [expr {$yc - 0.17}] $x2 [expr {$yc + 0.17}]
    rect metal1 $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
    rect viali [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    set xsp [spine_x $net]
    rect metal1 $x2 [expr {$yc - 0.15}] [expr {$xsp + 0.15}] [expr {$yc + 0.15}]
    via1 $xsp $yc
    spine_reach $net $yc
}

proc paint_taps {} {
    global taps
    foreach t $taps {
        lassign $t tdiff tcont x1 x2 yc
        rect $tdiff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
        rect $tcont [expr {$x1 + 0.1}] [expr {$yc - 0.085}] [expr {$x2 - 0.1}] [expr {$yc + 0.085}]
    }
    set taps {}
}

# COMMON CENTROID
# Fills rows x cols cells with units of several kinds, point-symmetric about
# the array centre: cells are taken in pairs (cell, its mirror), nearest the
# centre first, and each pair goes to the kind furthest behind its share.
# A kind with an odd count takes the centre cell when there is one, and two
# kinds with odd counts split a pair. kinds is
# a list of {key count}; returns a list of rows of keys.
proc centroid {kinds rows cols} {
    set n [expr {$rows * $cols}]
    set total 0
    foreach k $kinds { incr total [lindex $k 1] }
    if {$total != $n} { error "centroid: $total units for $n cells" }
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set dr [expr {$r - ($rows - 1) / 2.0}]
            set dc [expr {$c - ($cols - 1) / 2.0}]
            lappend cells [list [expr {$dr*$dr*4 + $dc*$dc}] $r $c]
        }
    }
    set cells [lsort -real -index 0 $cells]
    foreach k $kinds { set left([lindex $k 0]) [lindex $k 1]; set share([lindex $k 0]) [lindex $k 1] }
    array set grid {}
    foreach cell $cells {
        lassign $cell dist r c
        if {[info exists grid($r,$c)]} continue
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$cols - 1 - $c}]
        set single [expr {$mr == $r && $mc == $c}]
        # two kinds with odd counts left share a pair, one unit each side,
        # so that their odd units sit near the centre too
        set odd {}
        foreach k $kinds {
            set key [lindex $k 0]
            if {$left($key) % 2 == 1} { lappend odd [list $key [expr {double($left($key)) / $share($key)}]] }
        }
        if {!$single && [llength $odd] >= 2} {
            set odd [lsort -real -decreasing -index 1 $odd]
            set ka [lindex $odd 0 0]
            set kb [lindex $odd 1 0]
            set grid($r,$c) $ka
            set grid($mr,$mc) $kb
            incr left($ka) -1
            incr left($kb) -1
            continue
        }
        set best ""
        set bestv -1e9
        foreach k $kinds {
            set key [lindex $k 0]
            set need [expr {$single ? 1 : 2}]
            if {$left($key) < $need} continue
            if {$single && $left($key) % 2 == 0} continue
            set v [expr {double($left($key)) / $share($key)}]
            if {$v > $bestv} { set bestv $v; set best $key }
        }
        if {$best eq ""} { error "centroid: no kind fits cell $r $c" }
        set grid($r,$c) $best
        incr left($best) -1
        if {!$single} {
            set grid($mr,$mc) $best
            incr left($best) -1
        }
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $cols} {incr c} { lappend line $grid($r,$c) }
        lappend out $line
    }
    return $out
}

# Slots of a matched array: unit kinds are {key prefix count d g s}; every row
# gets a dummy at each end, with all its terminals on the body net.
proc array_rows {kinds rows cols body w l {dev nfet_01v8}} {
    set keys {}
    foreach k $kinds { lappend keys [list [lindex $k 0] [lindex $k 2]] }
    set grid [centroid $keys $rows $cols]
    foreach k $kinds { set next([lindex $k 0]) 1 }
    set out {}
    set rn 0
    foreach line $grid {
        incr rn
        set slots [list [list DL$rn$body $dev $w $l $body $body $body]]
        foreach key $line {
            foreach k $kinds {
                if {[lindex $k 0] eq $key} {
                    lassign $k key prefix count d g s
                    lappend slots [list $prefix$next($key) $dev $w $l $d $g $s]
                    incr next($key)
                }
            }
        }
        lappend slots [list DR$rn$body $dev $w $l $body $body $body]
        lappend out $slots
    }
    return $out
}

# The box around a list of {x1 y1 x2 y2} boxes.
proc bbox {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a c d e
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $c)}]
        set x2 [expr {max($x2, $d)}]
        set y2 [expr {max($y2, $e)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# WELLS
# pockets: list of {net x1 y1 x2 y2} p-well regions, stacked in y. The deep
# n-well covers them grown by 1.03 um, by 3 um below and up to the rows'
# top tracks (ytop) above. The n-well ring reaches 0.4 um past it, and n-well
# fills the strips between pockets. The n tap strips for the well bias (WELL)
# sit in the ring under the lowest pocket and over the top tracks.
set WELL vdd
proc wells {pockets ytop} {
    global WELL
    set boxes {}
    foreach p $pockets { lappend boxes [lrange $p 1 4] }
    lassign [bbox $boxes] x1 y1 x2 y2
    set dx1 [expr {$x1 - 1.03}]
    set dy1 [expr {$y1 - 3.0}]
    set dx2 [expr {$x2 + 1.03}]
    set dy2 [expr {$ytop + 1.75}]
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    foreach p $pockets {
        lassign $p net px1 py1 px2 py2
        unrect nwell $px1 $py1 $px2 $py2
    }
    tap_strip nsd nsc $WELL [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {$dy1 + 1.5}]
    tap_strip nsd nsc $WELL [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {$ytop + 0.25}]
    return [list [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]]
}

# CAPACITORS
# A generated cap_mim_m3_1 of w x l has a metal3 plate of w + 1.86 by l + 0.4,
# the capacitor 0.2 um in from the plate's left, bottom and top edges, its top
# plate (metal4 over the contact) from x = 0.395 to w - 1.065 and y = 0.395 to
# l + 0.005 of the plate, and a metal4 strap of the bottom plate at
# x = w + 1.36 .. w + 1.84. Units sit 2.4 um apart.
proc mim {inst w l xl yl} {
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $w l $l nx 1 ny 1]]
    bx $xl $yl $xl $yl
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst {*}$p
}

# A feed on layer from (x, y) to the spine of net, hw wide each side of y,
# ending `over` past the spine and dropping onto it through vias. Feeds run
# left or right, at a height of their own.
proc feed {net layer hw over vias x y} {
    set xs [spine_x $net]
    if {$x > $xs} { set over [expr {-$over}] }
    rect $layer [expr {$xs + $over}] [expr {$y - $hw}] $x [expr {$y + $hw}]
    foreach v $vias { $v $xs $y }
    spine_reach $net $y
}
# capacitor top plates: metal5, through via4, via3 and via2
proc feed5 {net x y} { feed $net metal5 0.8 0.8 {via4 via3 via2} $x $y }
# capacitor bottom plates: metal3, through via2
proc feed3 {net x y} { feed $net metal3 0.5 0.25 {via2} $x $y }

# An array of unit MIMs: keys is a list of rows (bottom first) of "a"
# (active) or "d" (dummy). Bottom plates become one metal3 sheet, fed to the
# bot net's spine. Each active top plate reaches up into the gap above its
# unit in metal4, to a via4 under a metal5 strap along the gap; the straps
# join in a metal5 bar on the array's left that feeds the top net's spine. A
# dummy's top plate is tied to its own bottom-plate strap in metal4 over the
# gap above it. Returns the bounding box.
proc mim_array {name top bot w l x0 y0 keys} {
    set fw [expr {$w + 1.86}]
    set fh [expr {$l + 0.4}]
    set px [expr {$fw + 2.4}]
    set py [expr {$fh + 2.4}]
    set nrows [llength $keys]
    set ncols [llength [lindex $keys 0]]
    set x1 [expr {$x0 + ($ncols - 1) * $px + $fw}]
    set y1 [expr {$y0 + ($nrows - 1) * $py + $fh}]
    rect metal3 $x0 $y0 $x1 $y1
    set rn 0
    foreach line $keys {
        set cn 0
        set yl [expr {$y0 + $rn * $py}]
        foreach k $line {
            set xl [expr {$x0 + $cn * $px}]
            mim ${name}_${rn}_$cn $w $l $xl $yl
            set tx1 [expr {$xl + 0.395}]
            set tx2 [expr {$xl + $w - 1.065}]
            set yg [expr {$yl + $fh + 1.2}]
            if {$k eq "a"} {
                # a via4 cannot sit on the capacitor contact
                set xv [expr {($tx1 + $tx2) / 2.0}]
                rect metal4 [expr {$xv - 0.8}] [expr {$yl + $l - 0.5}] [expr {$xv + 0.8}] [expr {$yg + 0.8}]
                via4 $xv $yg
            } else {
                # top plate up into the gap, across to the bottom-plate strap
                set ty [expr {$yl + $l + 0.005}]
                rect metal4 [expr {$tx1 + 1}] [expr {$ty - 0.5}] [expr {$tx1 + 1.6}] [expr {$yl + $fh + 1.0}]
                rect metal4 [expr {$xl + $w + 1.36}] [expr {$yl + $fh - 0.5}] [expr {$xl + $w + 1.84}] [expr {$yl + $fh + 1.0}]
                rect metal4 [expr {$tx1 + 1}] [expr {$yl + $fh + 0.4}] [expr {$xl + $w + 1.84}] [expr {$yl + $fh + 1.0}]
            }
            incr cn
        }
        set has_active [expr {[lsearch -exact $line a] >= 0}]
        if {$has_active} {
            rect metal5 [expr {$x0 - 3.0}] [expr {$yg - 0.8}] [expr {$x1 - 1.5}] [expr {$yg + 0.8}]
            lappend ys $yg
        }
        incr rn
    }
    set ylo [lindex [lsort -real $ys] 0]
    set yhi [lindex [lsort -real $ys] end]
    rect metal5 [expr {$x0 - 3.0}] [expr {$ylo - 0.8}] [expr {$x0 - 1.4}] [expr {$yhi + 0.8}]
    feed5 $top [expr {$x0 - 1.4}] $ylo
    feed3 $bot $x0 [expr {$y0 + 1.0}]
    return [list $x0 $y0 $x1 $y1]
}

# A single capacitor with its own plate, top and bottom each fed to a spine
# from the plate's side nearer the channel.
proc mim_one {name top bot w l x0 y0} {
    mim $name $w $l $x0 $y0
    set tx1 [expr {$x0 + 0.395}]
    set tx2 [expr {$x0 + $w - 1.065}]
    set xv [expr {($tx1 + $tx2) / 2.0}]
    set yg [expr {$y0 + $l + 0.4 + 1.2}]
    rect metal4 [expr {$xv - 0.8}] [expr {$y0 + $l - 0.5}] [expr {$xv + 0.8}] [expr {$yg + 0.8}]
    via4 $xv $yg
    feed5 $top $xv $yg
    set xe [expr {$x0 < [spine_x $bot] ? $x0 + $w + 1.86 : $x0}]
    feed3 $bot $xe [expr {$y0 + 0.6}]
    return [list $x0 $y0 [expr {$x0 + $w + 1.86}] [expr {$y0 + $l + 0.4}]]
}

# SECTIONS
# Rows stack upwards from y0; returns the y where the next row's tap strip
# may start and records each row's device box in the global rowbox.
proc stack_rows {tag body rows x0 ystart} {
    global ROWGAP rowbox
    set y $ystart
    set i 0
    foreach slots $rows {
        set wmax 0
        foreach s $slots { if {[lindex $s 2] > $wmax} { set wmax [lindex $s 2] } }
        set yc [expr {$y + 0.25 + 0.99 + $wmax / 2.0}]
        set b [row $tag$i $body $yc $x0 $slots]
        lassign $b bx1 by1 bx2 btop
        # a tall row's second tap strip, on its body track, must stay in the
        # row's pocket
        set ytop [expr {$yc + $wmax / 2.0 + ($wmax > 10 ? 1.3 : 0.44)}]
        lappend rowbox($tag) [list [expr {$bx1 - 0.2}] $by1 [expr {$bx2 + 0.2}] $ytop]
        set y [expr {$btop + $ROWGAP}]
        incr i
    }
    return $y
}
proc pocket_box {tag margin} {
    global rowbox
    lassign [bbox $rowbox($tag)] x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# Assign spines to nets, left to right from x.
proc assign_spines {nets x} {
    global spines SPINE spine_lo spine_hi
    set spines [dict create]
    array unset spine_lo
    array unset spine_hi
    foreach n $nets {
        dict set spines $n $x
        set x [expr {$x + $SPINE}]
    }
    return $x
}

proc section_done {ports} {
    global spines spine_lo spine_hi
    foreach net [dict keys $spines] {
        if {![info exists spine_lo($net)]} continue
        set x [dict get $spines $net]
        rect metal2 [expr {$x - 0.2}] [expr {$spine_lo($net) - 0.2}] \
                    [expr {$x + 0.2}] [expr {$spine_hi($net) + 0.2}]
    }
    set i 1
    foreach net $ports {
        set x [spine_x $net]
        if {![info exists spine_lo($net)]} { error "port $net is not connected" }
        set y $spine_lo($net)
        bx [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        label $net c metal2
        port make $i
        incr i
    }
}


# The gap after a device: lvt and thick-oxide devices keep their implant
# and oxide edges clear of the neighbours.
proc slot_gap {dev} {
    global PITCH_GAP
    if {$dev eq "nfet_g5v0d10v5"} { return 2.0 }
    if {$dev ne "nfet_01v8"} { return 1.4 }
    return $PITCH_GAP
}
# Length of a row of slots, with the gaps that row uses.
proc row_length {slots} {
    set x 0
    foreach s $slots {
        lassign $s inst dev w l
        set gap [slot_gap $dev]
        set x [expr {$x + $l + 0.58 + $gap}]
    }
    return [expr {$x - $gap}]
}

# Draws one section: the substrate row, the pockets bottom to top with their
# wells, the channel right of them, and the capacitors right of the channel,
# smallest at the bottom.
# pockets: list of {net rows}, bottom first; caps: list of
# {one name top bot w l} or {array name top bot w l keys};
# spinenets: every net, left to right in the channel.
proc section {cell ports subrow pockets caps spinenets} {
    global rowbox
    array unset rowbox
    # a cell of this name left in the folder by an earlier run is not read
    file delete -force $cell.mag
    load $cell -silent
    set xmax [row_length $subrow]
    foreach p $pockets {
        foreach slots [lindex $p 1] {
            set len [row_length $slots]
            if {$len > $xmax} { set xmax $len }
        }
    }
    set xch [expr {$xmax + 0.2 + 0.6 + 1.03 + 0.4 + 2.0}]
    set xend [assign_spines $spinenets $xch]
    set y [stack_rows sub vss [list $subrow] 0 0]
    set y [expr {$y + 1.5 + 3.0 + 0.6}]
    set pks {}
    foreach p $pockets {
        lassign $p net rows
        set y [stack_rows $net $net $rows 0 $y]
        set b [pocket_box $net 0.6]
        lappend pks [list $net {*}$b]
        # the next pocket clears this one by an n-well strip, and its first
        # tap strip clears this pocket's top tracks
        set y [expr {max($y, [lindex $b 3] + 2.0 + 0.6)}]
    }
    wells $pks $y
    paint_taps
    # the main array right of the channel; the small capacitors in a column
    # above the rows, against the channel, each feeding it at its own height
    set yc [expr {$y + 4.0}]
    foreach c $caps {
        lassign $c kind name top bot w l keys
        if {$kind eq "one"} {
            set b [mim_one $name $top $bot $w $l [expr {$xch - 4.0 - $w - 1.86}] $yc]
            set yc [expr {[lindex $b 3] + 4.0}]
        } else {
            mim_array $name $top $bot $w $l [expr {$xend + 4.0}] 0 $keys
        }
    }
    section_done $ports
    save $cell
    gds write $cell
}

# Dummy ring around an inner grid of rows x cols; holes lists inner cells
# {r c} that are dummies too.
proc ring_keys {rows cols holes} {
    set out {}
    for {set r -1} {$r <= $rows} {incr r} {
        set line {}
        for {set c -1} {$c <= $cols} {incr c} {
            if {$r < 0 || $c < 0 || $r == $rows || $c == $cols || [lsearch -exact $holes [list $r $c]] >= 0} {
                lappend line d
            } else {
                lappend line a
            }
        }
        lappend out $line
    }
    return $out
}
