# Drawing procedures shared by the block scripts: rows of the kit's generator
# cells on a vertical axis, met3 tracks above and below each row, met4 columns
# in the side channels.

# all coordinates below are in Magic's internal units of 5 nm
proc u {um} {expr {round($um * 200)}}

proc wide {net} {expr {$net in {vdd vss} ? 160 : 80}}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {n x y} {
    set h [dict get {1 26 2 28 3 32} $n]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::via${n}_draw
}

# via1 with its wider enclosure along the stripe it lands on, for the
# 0.44 um stripe pitch of l = 0.15 devices, where the kit's procedure's
# 0.36 um met1 pads leave 0.08 um between neighbours
proc via1_along {x y} {
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    paint via1
    box values [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    paint metal1
    paint metal2
}

proc uniq {list} {
    set out {}
    foreach item $list {
        if {$item ni $out} {lappend out $item}
    }
    return $out
}

# the generator's cell and its half width and height, measured by placing it once
# type nfet or pfet is the kit's 1.8 V device, nfet_01v8_lvt and the like name it whole
proc device {type w l nf} {
    if {$type in {nfet pfet}} {set type ${type}_01v8}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 1 viagl 100 viagr 100]
    getcell $cell child 0 0 parent 0 0
    lassign [box values] x1 y1 x2 y2
    delete
    return [list $cell $x2 $y2]
}

# a met2 stub from a device down or up to its met3 track
proc stub {net x y ty} {
    global trackx
    rect metal2 [expr {$x - 26}] $y [expr {$x + 26}] $ty
    via 2 $x $ty
    lappend trackx($net,$ty) $x
}

# the other half's net of a mirrored pair (outp and outn, crp_out and crn_out, p_cm1 and p_cm2), or
# none for a bias line that both halves share
proc partner {net} {
    if {$net in {vbp vbn vcp vcn}} {return ""}
    foreach {pattern swap} {{^(.*)p$} n {^(.*)n$} p} {
        if {[regexp $pattern $net -> stem]} {return $stem$swap}
    }
    foreach {from to} {crp crn crn crp cm1 cm2 cm2 cm1} {
        if {[string first $from $net] >= 0} {return [string map [list $from $to] $net]}
    }
    return ""
}

# Tracks stacked from top down; returns the new top and each track's centre line.
# The nets of a mirrored pair come first and side by side, and nets that cross
# both halves below them, so that the stubs of one half cross no more tracks
# than those of the other. A caller that orders its own tracks passes as_given.
# A row drawn while levels_given is set puts those levels first, the nets of
# one level sharing it, each on its own half.
proc stack {nets top {order paired}} {
    global levels_given
    set ys {}
    if {[info exists levels_given]} {
        foreach level $levels_given {
            set here [lmap net $level {expr {$net in $nets ? $net : [continue]}}]
            if {$here eq ""} continue
            set w [tcl::mathfunc::max {*}[lmap net $here {wide $net}]]
            foreach net $here {dict set ys $net [expr {$top - $w / 2}]}
            set top [expr {$top - $w - 80}]
        }
        set nets [lmap net $nets {expr {[dict exists $ys $net] ? [continue] : $net}}]
    }
    set pairs {}
    foreach net $nets {
        set other [partner $net]
        if {$order eq "paired" && $other in $nets && $net ni $pairs} {lappend pairs $net $other}
    }
    set nets [concat $pairs [lmap net $nets {expr {$net in $pairs ? [continue] : $net}}]]
    foreach net $nets {
        set w [wide $net]
        dict set ys $net [expr {$top - $w / 2}]
        set top [expr {$top - $w - 80}]
    }
    return [list $top $ys]
}

# One row of generator cells on a common centre line, centred on the axis.
# Each entry is {type w l nf bulk stripes gates} or {gap um}. Gate tracks run
# above the row, source, drain and bulk tracks below it.
proc row {entries} {
    global cursor reach
    set placed {}
    set total 0
    set hh 0
    set above {}
    set below {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set g [u [lindex $entry 1]]
            lappend placed [list gap $g]
            incr total $g
            continue
        }
        lassign $entry type w l nf bulk stripes gates
        if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
        if {[llength $stripes] != $nf + 1 || [llength $gates] != $nf} {error "bad entry $entry"}
        lassign [device $type $w $l $nf] cell hw h
        lappend placed [list $cell $hw $h $w $l $nf $bulk $stripes $gates]
        incr total [expr {2 * $hw}]
        set hh [expr {max($hh, $h)}]
        lappend above {*}$gates
        lappend below {*}$stripes $bulk
    }

    lassign [stack [uniq $above] $cursor] top up
    set yc [expr {$top - 120 - $hh}]
    lassign [stack [uniq $below] [expr {$yc - $hh - 120}]] bottom down
    set cursor [expr {$bottom - 100}]

    set x [expr {-$total / 2}]
    foreach p $placed {
        if {[lindex $p 0] eq "gap"} {
            incr x [lindex $p 1]
            continue
        }
        lassign $p cell hw h w l nf bulk stripes gates
        set xc [expr {$x + $hw}]
        incr x [expr {2 * $hw}]
        getcell $cell child 0 0 parent $xc $yc
        set pitch [expr {[u $l] + 58}]
        set half [expr {[u $w] / 2}]

        # sources and drains, on stripes at a pitch of l + 0.29 um
        for {set i 0} {$i <= $nf} {incr i} {
            set net [lindex $stripes $i]
            set sx [expr {$xc + ($i * 2 - $nf) * $pitch / 2}]
            set vy [expr {$yc - $half + 31}]
            if {$pitch < 100} {
                via1_along $sx [expr {$vy + 5}]
            } else {
                via 1 $sx $vy
            }
            stub $net $sx $vy [dict get $down $net]
        }

        # gate straps, one per run of equal gates
        # The generator's contact pads lie 0.16 to 0.435 um beyond the diffusion.
        # The bottom straps join nothing new, but a lone pad is under the met1 area rule.
        set pad [expr {max([u $l] / 2 - 4, 29)}]
        set j 0
        while {$j < $nf} {
            set net [lindex $gates $j]
            set k $j
            while {$k + 1 < $nf && [lindex $gates [expr {$k + 1}]] eq $net} {incr k}
            set x1 [expr {$xc + ($j * 2 - $nf + 1) * $pitch / 2}]
            set x2 [expr {$xc + ($k * 2 - $nf + 1) * $pitch / 2}]
            # a lone strap at l = 0.15 is 0.29 um wide and grows outwards to the met1 area rule
            set reachout [expr {max(87, 32 + (3320 + 2 * $pad + $x2 - $x1 - 1) / (2 * $pad + $x2 - $x1))}]
            rect metal1 [expr {$x1 - $pad}] [expr {$yc + $half + 32}] [expr {$x2 + $pad}] [expr {$yc + $half + $reachout}]
            rect metal1 [expr {$x1 - $pad}] [expr {$yc - $half - 32}] [expr {$x2 + $pad}] [expr {$yc - $half - $reachout}]
            set gx [expr {($x1 + $x2) / 2}]
            via 1 $gx [expr {$yc + $half + 60}]
            stub $net $gx [expr {$yc + $half + 60}] [dict get $up $net]
            set j [expr {$k + 1}]
        }

        # guard ring, tapped on the side away from the axis (both sides on it), its met1 0.265 um inside the well edge
        set sides [expr {$xc < 0 ? {-1} : ($xc > 0 ? {1} : {-1 1})}]
        foreach side $sides {
            set rx [expr {$xc + $side * ($hw - 53)}]
            via 1 $rx [expr {$yc - $h + 89}]
            stub $bulk $rx [expr {$yc - $h + 89}] [dict get $down $bulk]
        }
    }
    set reach [expr {max($reach, $total / 2)}]
}

# Both plates of a MIM unit placed at xc yc leave upwards on met4 to their met3 tracks in level: the top
# plate's contact 0.73 um from the centre, the bottom plate's strip on the edge, mirrored when side is -1.
proc plates {xc yc hw hh top bottom level side} {
    global trackx
    foreach plate [list $top $bottom] tx [list [expr {$xc - $side * 146}] [expr {$xc + $side * ($hw - 52)}]] y1 [list [expr {$yc + $hh - 120}] [expr {$yc - $hh + 20}]] {
        set ty [dict get $level $plate]
        rect metal4 [expr {$tx - 48}] $y1 [expr {$tx + 48}] [expr {$ty + 40}]
        via 3 $tx $ty
        lappend trackx($plate,$ty) $tx
    }
}

proc bottom_net {entry} {
    expr {[llength $entry] > 3 ? [lindex $entry 3] : "vss"}
}

# MIM capacitors in one row, tops aligned; each entry is {top w ny ?bottom?} or {gap um},
# the bottom plate on vss unless named.
# Both plates leave upwards on met4 to met3 tracks kept clear of the capacitors.
proc cap_row {entries} {
    global cursor trackx reach
    set tops {}
    set bottoms {}
    foreach entry $entries {
        if {[lindex $entry 0] ne "gap"} {
            lappend tops [lindex $entry 0]
            lappend bottoms [bottom_net $entry]
        }
    }
    lassign [stack [uniq [concat $tops $bottoms]] $cursor] top level
    set ytop [expr {$top - [u 2]}]
    set cells {}
    set total 0
    foreach entry $entries {
        lassign $entry net w ny
        if {$net eq "gap"} {
            lappend cells [list gap [u $w]]
            incr total [u $w]
            continue
        }
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w nx 1 ny $ny]
        getcell $cell child 0 0 parent 0 0
        lassign [box values] x1 y1 hw hh
        delete
        lappend cells [list $cell $hw $hh $net [bottom_net $entry]]
        incr total [expr {2 * $hw}]
    }
    set x [expr {-$total / 2}]
    set bottom $ytop
    foreach c $cells {
        if {[lindex $c 0] eq "gap"} {
            incr x [lindex $c 1]
            continue
        }
        lassign $c cell hw hh net lower
        set xc [expr {$x + $hw}]
        set yc [expr {$ytop - $hh}]
        incr x [expr {2 * $hw}]
        # units right of the axis are placed flipped, so both halves' plates leave alike
        set side [expr {$xc > 0 ? -1 : 1}]
        if {$side < 0} {
            getcell $cell h child 0 0 parent $xc $yc
        } else {
            getcell $cell child 0 0 parent $xc $yc
        }

        plates $xc $yc $hw $hh $net $lower $level $side
        set bottom [expr {min($bottom, $yc - $hh)}]
    }
    set reach [expr {max($reach, $total / 2)}]
    set cursor [expr {$bottom - [u 2]}]
}

# Places of the vertical met4 columns in the two side channels, from the inside
# out, added to colx; returns each one's x by {net side}.
proc column_places {columns} {
    global colx reach
    array set channel $columns
    set edge [expr {$reach + [u 2]}]
    set places {}
    foreach side {left right} sign {-1 1} {
        set x $edge
        foreach net $channel($side) {
            set w [wide $net]
            dict set places [list $net $side] [expr {$sign * ($x + $w / 2)}]
            lappend colx($net) [dict get $places [list $net $side]]
            set x [expr {$x + $w + 80}]
        }
    }
    return $places
}

# The columns, and each net's met3 tracks from its stubs to its columns.
proc channels {columns} {
    global trackx colx levels
    column_places $columns

    foreach key [array names trackx] {
        lassign [split $key ,] net y
        set xs $trackx($key)
        if {[info exists colx($net)]} {lappend xs {*}$colx($net)}
        set xs [lsort -integer $xs]
        set w [wide $net]
        rect metal3 [expr {[lindex $xs 0] - 60}] [expr {$y - $w / 2}] [expr {[lindex $xs end] + 60}] [expr {$y + $w / 2}]
        lappend levels($net) $y
    }

    foreach net [array names levels] {
        if {[llength $levels($net)] > 1 && ![info exists colx($net)]} {error "net $net has no column"}
    }

    foreach net [array names colx] {
        set ys [lsort -integer $levels($net)]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        set w [wide $net]
        foreach x $colx($net) {
            rect metal4 [expr {$x - $w / 2}] [expr {$y1 - 100}] [expr {$x + $w / 2}] [expr {$y2 + 100}]
            foreach y $ys {via 3 $x $y}
        }
    }
}

# Ports in the schematic's order. Each is labelled half way up its left column,
# or as {net side end}: on the left or right column, carried on met4 to the
# block's top or bottom edge and labelled there, facing the neighbour.
proc label_ports {ports} {
    global colx levels
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    foreach entry $ports {
        lassign $entry net side end
        if {![info exists colx($net)]} {error "port $net has no column"}
        set ys [lsort -integer $levels($net)]
        set x [lindex $colx($net) [expr {$side eq "right" ? "end" : 0}]]
        set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
        set w [wide $net]
        if {$end eq "top"} {
            rect metal4 [expr {$x - $w / 2}] [lindex $ys end] [expr {$x + $w / 2}] $by2
            set y [expr {$by2 - 20}]
        } elseif {$end eq "bottom"} {
            rect metal4 [expr {$x - $w / 2}] $by1 [expr {$x + $w / 2}] [lindex $ys 0]
            set y [expr {$by1 + 20}]
        } elseif {$end ne ""} {
            error "port $net: no edge $end"
        }
        box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        label $net c metal4
        port make
    }
}

# supply columns over the block's whole height, as straps for the assembly
proc straps {nets} {
    global colx
    select top cell
    lassign [box values] x1 y1 x2 y2
    foreach net $nets {
        set w [wide $net]
        foreach x $colx($net) {rect metal4 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
    }
}

proc finish {name} {
    global env
    select top cell
    puts "$name: [box values]"
    gds write $env(KIRB_GDS)
    quit -noprompt
}
