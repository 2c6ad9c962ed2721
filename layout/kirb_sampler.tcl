# Run from a scratch folder with batch Magic and the kit's magicrc; KIRB_GDS names the output file.

# sizes in um, per finger; the schematic's W is nf times w over every device of a group
set in_p_w 9;     set in_p_l 0.35;  set in_p_nf 6
set in_n_w 11;    set in_n_l 0.15
set short_p_w 9;  set short_p_l 0.35; set short_p_nf 3
set short_n_w 6.75; set short_n_l 0.15
set reset_p_w 8;  set reset_p_l 0.35
set reset_n_w 4;  set reset_n_l 0.15
set top_w 12;     set top_l 0.15
set unit_w 15.66

set ports {
    {vinp right bottom} {vinn left bottom} {topp right top} {topn left top} {voutp left top} {voutn right top}
    vcmi p1 p1b p1e p1eb p2 p2b vdd vss
}

# vertical wires, from the axis outwards
# The top-plate switches sit outside the top-plate trunks, and p1e, p1eb and
# vcmi reach the east one through bridges under the array, so that no clock
# track crosses topn or topp.
set columns(left) {vss vdd vinn p1 p1b p2 p2b vcmi p1eb p1e}
set columns(right) {vss vdd vinp vcmi p1eb p1e}
set sided {vss vcmi p1e p1eb}

source [file join [file dirname [info script]] kirb_draw.tcl]

proc mirror {entries} {
    set swap {vinn vinp vinp vinn botn botp botp botn voutp voutn voutn voutp topn topp topp topn}
    set out {}
    foreach entry [lreverse $entries] {
        if {[lindex $entry 0] eq "gap"} {
            lappend out $entry
            continue
        }
        lassign $entry type w l nf bulk stripes gates
        set flipped {}
        foreach net [lreverse $stripes] {lappend flipped [expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}]}
        lappend out [list $type $w $l $nf $bulk $flipped [lreverse $gates]]
    }
    return $out
}

# Like channels in kirb_draw.tcl, except that the tracks of a sided net run
# only to the column on their own side, and each bridge {net y} joins a net's
# columns on both sides at y. The caller wires the levels of a joined net.
proc sided_channels {columns sided bridges {joined {}}} {
    global trackx colx levels
    dict for {key x} [column_places $columns] {set column([join $key ,]) $x}

    set runs {}
    foreach key [array names trackx] {
        lassign [split $key ,] net y
        set all [expr {[info exists colx($net)] ? $colx($net) : {}}]
        if {$net ni $sided} {
            lappend runs [list $net $y $trackx($key) $all]
            continue
        }
        foreach side {left right} {
            set group {}
            foreach x $trackx($key) {
                if {($x < 0) == ($side eq "left")} {lappend group $x}
            }
            if {$group eq ""} continue
            set targets [expr {[info exists column($net,$side)] ? $column($net,$side) : $all}]
            lappend runs [list $net $y $group $targets]
        }
    }
    foreach bridge $bridges {
        lassign $bridge net y
        lappend runs [list $net $y {} $colx($net)]
    }

    foreach run $runs {
        lassign $run net y xs targets
        set xs [lsort -integer [concat $xs $targets]]
        set w [wide $net]
        rect metal3 [expr {[lindex $xs 0] - 60}] [expr {$y - $w / 2}] [expr {[lindex $xs end] + 60}] [expr {$y + $w / 2}]
        lappend levels($net) $y
        foreach x $targets {lappend drops($net,$x) $y}
    }

    foreach net [array names levels] {
        if {[llength [uniq $levels($net)]] > 1 && ![info exists colx($net)] && $net ni $joined} {error "net $net has no column"}
    }

    foreach key [array names drops] {
        lassign [split $key ,] net x
        set ys [lsort -integer -unique $drops($key)]
        set w [wide $net]
        rect metal4 [expr {$x - $w / 2}] [expr {[lindex $ys 0] - 100}] [expr {$x + $w / 2}] [expr {[lindex $ys end] + 100}]
        foreach y $ys {via 3 $x $y}
    }
}

# MIM unit, as the generator draws it about its origin: capm 0.73 um left of
# centre with the top plate's met4 over it, the bottom plate's via strip on
# the right edge, met3 1.66 um beyond capm on that side and 0.2 um elsewhere
set unit_plate {-1673 -1527 1381 1527}
set unit_strip {1652 -1594 1748 1594}
set half_w 1752
set half_h 1606
set pitch_y 3500

proc at {box cx cy flip} {
    lassign $box x1 y1 x2 y2
    if {$flip eq "h"} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
    list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
}

# layout
file delete -force kirb_sampler.mag
load kirb_sampler
units internal
set reach 0

# top-plate switches at the top corners, 1 um outside the top-plate trunks,
# half-size dummies between the two halves
set trunk(topn) -7944
set trunk(topp) 7944
set west [list \
    [list nfet $top_w $top_l 1 vss {vcmi topn} p1e] \
    [list nfet $top_w $top_l 1 vss {topn topn} p1eb] \
    [list nfet $top_w $top_l 1 vss {topn vcmi} p1e]]
set cursor 0
# The topn and topp tracks share a level, each on its own half, so that the
# vcmi track runs as near to both. Otherwise only topp runs beside vcmi, with
# 0.4 fF more to it, and an input common-mode step leaves 0.13 mV at the output.
set levels_given {{topn topp} vcmi vss}
row [concat $west [list [list gap [expr {($trunk(topp) + 60 + [u 1]) / 100.0}]]] [mirror $west]]
unset levels_given

# unit columns: ring, west, east, ring
# The inner columns face each other with their strips, the ring with the
# plain side, so the centre channel is 2.2 um and the side channels keep
# unrelated met3 exactly 1.34 um from capm.
set cxs {-6032 -1972 1972 6032}
set flips {h n h n}
set ytop -300
for {set j 0} {$j < 7} {incr j} {lappend cys [expr {$ytop - $half_h - $j * $pitch_y}]}

# inner units by row from the north, {top bottom}: Cs of both sides
# interleaved about a common centroid, Cf in the middle row
set inner {
    {{topp botp} {topn botn}}
    {{topn botn} {topp botp}}
    {{topp voutp} {topn voutn}}
    {{topn botn} {topp botp}}
    {{topp botp} {topn botn}}
}

set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_w nx 1 ny 1]
for {set j 0} {$j < 7} {incr j} {
    for {set i 0} {$i < 4} {incr i} {
        set cx [lindex $cxs $i]
        set cy [lindex $cys $j]
        set flip [lindex $flips $i]
        if {$flip eq "h"} {
            getcell $unit h child 0 0 parent $cx $cy
        } else {
            getcell $unit child 0 0 parent $cx $cy
        }
        if {$j == 0 || $j == 6 || $i == 0 || $i == 3} {
            # dummy, top plate on its own strip
            lassign [at $unit_plate $cx $cy $flip] px1 py1 px2 py2
            lassign [at $unit_strip $cx $cy $flip] sx1 sy1 sx2 sy2
            if {$flip eq "h"} {rect metal4 $sx2 $py1 $px1 $py2} else {rect metal4 $px2 $py1 $sx1 $py2}
        } else {
            set nets([expr {$i - 1}],$j) [lindex $inner [expr {$j - 1}] [expr {$i - 1}]]
        }
    }
}

# ring columns joined on met3
foreach cx [list [lindex $cxs 0] [lindex $cxs 3]] {
    for {set j 0} {$j < 6} {incr j} {
        rect metal3 [expr {$cx - $half_w}] [expr {[lindex $cys $j] - $half_h}] [expr {$cx + $half_w}] [expr {[lindex $cys [expr {$j + 1}]] + $half_h}]
    }
}

# ring rows to the ring columns over the output trunks, and across the
# centre channel at the top, above the ends of the bottom-plate trunks
set inner_edge [expr {[lindex $cxs 2] - $half_w}]
foreach j {0 6} {
    set cy [lindex $cys $j]
    set x1 [lindex [at $unit_plate [lindex $cxs 0] $cy h] 2]
    set x2 [lindex [at $unit_plate [lindex $cxs 1] $cy n] 0]
    rect metal4 $x1 [expr {$cy - 200}] $x2 [expr {$cy + 200}]
    rect metal4 [expr {-$x2}] [expr {$cy - 200}] [expr {-$x1}] [expr {$cy + 200}]
}
set trunk_end [expr {[lindex $cys 0] - $pitch_y / 2 + 60 + [u 2]}]
rect metal3 -$inner_edge [expr {$trunk_end + 80}] $inner_edge [expr {[lindex $cys 0] + $half_h}]

# top plates on met4 buses between the rows, topn and topp alternating, so
# that every unit touches a bus of each; topn leaves west, topp east
# Every bus spans both inner columns and both output trunks, because a bus
# that passes more of one side's plates and trunk than of the other's moves
# its side's Cs/Cf by 0.1 %.
for {set k 0} {$k < 6} {incr k} {
    set net [expr {$k % 2 ? "topp" : "topn"}]
    set yb [expr {[lindex $cys $k] - $pitch_y / 2}]
    foreach j [list $k [expr {$k + 1}]] {
        for {set i 0} {$i < 2} {incr i} {
            if {![info exists nets($i,$j)] || [lindex $nets($i,$j) 0] ne $net} continue
            lassign [at $unit_plate [lindex $cxs [expr {$i + 1}]] [lindex $cys $j] [lindex $flips [expr {$i + 1}]]] px1 py1 px2 py2
            set sx [expr {($px1 + $px2) / 2}]
            set py [expr {$j == $k ? $py1 : $py2}]
            rect metal4 [expr {$sx - 200}] $py [expr {$sx + 200}] $yb
        }
    }
    if {$net eq "topp"} {
        rect metal4 -6032 [expr {$yb - 60}] [expr {$trunk(topp) + 60}] [expr {$yb + 60}]
    } else {
        rect metal4 [expr {$trunk(topn) - 60}] [expr {$yb - 60}] 6032 [expr {$yb + 60}]
    }
    lappend buses($net) $yb
}

# bottom plates on met3 trunks: botn and botp in the centre channel, reached
# from the far column by met4 jumpers, voutp and voutn in the side channels
# The botn and botp trunks run 2 um past the top bus, so that topn's buses
# cross them as often as topp's. With one crossing fewer, topn has 0.25 fF
# less to the two bottom plates than topp.
set trunk(botn) -90
set trunk(botp) 90
set trunk(voutp) -4002
set trunk(voutn) 4002
set outer_edge [expr {[lindex $cxs 2] + $half_w}]
for {set j 1} {$j < 6} {incr j} {
    set cy [lindex $cys $j]
    for {set i 0} {$i < 2} {incr i} {
        set net [lindex $nets($i,$j) 1]
        set sign [expr {$i ? 1 : -1}]
        if {$net in {voutp voutn}} {
            rect metal3 [expr {$sign * $outer_edge}] [expr {$cy - 100}] [expr {$sign * ($trunk(voutn) + 50)}] [expr {$cy + 100}]
        } elseif {($net eq "botn") == ($i == 0)} {
            rect metal3 [expr {$sign * $inner_edge}] [expr {$cy - 100}] [expr {$sign * ($trunk(botp) - 50)}] [expr {$cy + 100}]
        } else {
            set jy [expr {$cy - $sign * 300}]
            rect metal4 [expr {$sign * ($inner_edge + 100)}] [expr {$jy - 60}] [expr {-$sign * ($trunk(botp) + 32)}] [expr {$jy + 60}]
            via 3 [expr {-$sign * 90}] $jy
        }
    }
}
set below [expr {[lindex $cys 6] - $half_h - 100}]
set above [expr {$ytop + 100}]
foreach net {botn botp} {
    set x $trunk($net)
    rect metal3 [expr {$x - 50}] [expr {$below - 60}] [expr {$x + 50}] $trunk_end
}
foreach net {voutp voutn} {
    set x $trunk($net)
    rect metal3 [expr {$x - 50}] [expr {$below - 60}] [expr {$x + 50}] [expr {$above + 60}]
    via 3 $x $above
}

# top-plate trunks, both from the lowest bus
# A trunk couples to the ring column beside it by about 0.14 fF/um, so topn's
# runs on below its own buses to the length of topp's. Otherwise topn has
# 2.4 fF less to vss than topp, worth 0.12 mV of common-mode step error.
set lowest [lindex [lsort -integer [concat $buses(topn) $buses(topp)]] 0]
foreach net {topn topp} {
    set x $trunk($net)
    rect metal4 [expr {$x - 60}] [expr {$lowest - 60}] [expr {$x + 60}] 0
}

# top-plate switches to the trunks
foreach net {topn topp} {
    set key [lindex [array names trackx $net,*] 0]
    set y [lindex [split $key ,] 1]
    lappend trackx($key) $trunk($net)
    via 3 $trunk($net) $y
}

# ring to the vss columns
foreach j {3 6} {
    lappend trackx(vss,[lindex $cys $j]) [expr {[lindex $cxs 0] - $half_w}] [expr {[lindex $cxs 3] + $half_w}]
}

# bridges, vss next to the array
set cursor [expr {[lindex $cys 6] - $half_h - [u 1.6]}]
lassign [stack {vss p1e p1eb vcmi} $cursor] cursor level
set bridges {}
foreach net {vss p1e p1eb vcmi} {lappend bridges [list $net [dict get $level $net]]}

# output reset on p1
# The reset has a row of its own, so that no output track runs beside a
# bottom-plate track. The floating bottom plates in p2 otherwise pick up
# more of one output's swing than of the other's and pass it to both top plates.
set west [list \
    [list pfet_01v8_lvt $reset_p_w $reset_p_l 1 vdd {voutp voutn} p1b] \
    {gap 1.4} \
    [list nfet_01v8_lvt $reset_n_w $reset_n_l 1 vss {voutp voutn} p1]]
row [concat $west [mirror $west]]

# input switches on p1, bottom-plate short on p2
# The bottom-plate tracks change places at the axis, so that on both halves
# the input track runs beside its own side's bottom plate and the vdd track
# beside the other. Otherwise botp alone runs beside vdd, with 2.7 fF more to
# it than botn, and an input common-mode step leaves 25 uV at the output. The
# east half's stubs reach their levels under east names.
set west [list \
    [list pfet_01v8_lvt $in_p_w $in_p_l $in_p_nf vdd {vinn botn vinn botn vinn botn vinn} p1b] \
    [list pfet_01v8_lvt $short_p_w $short_p_l $short_p_nf vdd {botn botp botn botp} p2b] \
    {gap 1.4} \
    [list nfet_01v8_lvt $in_n_w $in_n_l 1 vss {vinn botn} p1] \
    [list nfet_01v8_lvt $in_n_w $in_n_l 1 vss {botn vinn} p1] \
    [list nfet_01v8_lvt $short_n_w $short_n_l 1 vss {botn botp} p2] \
    [list nfet_01v8_lvt $short_n_w $short_n_l 1 vss {botp botn} p2]]
set east {}
foreach entry [mirror $west] {
    if {[lindex $entry 0] ne "gap"} {lset entry 5 [string map {botn botn_east botp botp_east} [lindex $entry 5]]}
    lappend east $entry
}
set levels_given {{vinn vinp} {botn botp_east} {botp botn_east} vdd vss}
row [concat $west $east]
unset levels_given

set upper [lindex [split [array names trackx botn,*] ,] 1]
set lower [lindex [split [array names trackx botn_east,*] ,] 1]
set trackx(botn,$lower) [lsort -integer $trackx(botn_east,$lower)]
set trackx(botp,$upper) [lsort -integer $trackx(botp_east,$upper)]
unset trackx(botn_east,$lower) trackx(botp_east,$upper)

# crossing at the axis: botn's trunk on down to its east track on met4, the
# innermost botp stubs joined on met2 beneath
set landing [expr {([lindex $trackx(botn,$lower) 0] + [lindex $trackx(botn,$lower) 1]) / 2}]
rect metal4 [expr {$trunk(botn) - 50}] [expr {$lower - 30}] [expr {$trunk(botn) + 50}] $upper
rect metal4 [expr {$trunk(botn) - 50}] [expr {$lower - 30}] $landing [expr {$lower + 30}]
via 3 $landing $lower
set west_stub [lindex [lsort -integer $trackx(botp,$lower)] end]
set east_stub [lindex $trackx(botp,$upper) 0]
rect metal2 [expr {$east_stub - 26}] [expr {$lower - 26}] [expr {$east_stub + 26}] $upper
rect metal2 [expr {$west_stub - 26}] [expr {$lower - 26}] [expr {$east_stub + 26}] [expr {$lower + 26}]

# bottom-plate and output trunks down to the switches
foreach net {botn botp voutp voutn} {
    if {$net in {botn botp}} {
        set y $upper
    } else {
        set y [lindex [split [array names trackx $net,*] ,] 1]
    }
    set x $trunk($net)
    via 3 $x $below
    rect metal4 [expr {$x - 50}] $y [expr {$x + 50}] $below
    via 3 $x $y
    lappend trackx($net,$y) $x
}

sided_channels [list left $columns(left) right $columns(right)] $sided $bridges {botn botp}

# the array's trunks as the ports' columns
foreach net {topn topp} {
    set colx($net) $trunk($net)
    set levels($net) [list [lindex [lsort -integer $buses($net)] 0] -200]
}
foreach net {voutp voutn} {
    set colx($net) $trunk($net)
    set levels($net) $above
}
label_ports $ports

# net names for probes
foreach net {botn botp} {
    box values [expr {$trunk($net) - 20}] [expr {$below - 20}] [expr {$trunk($net) + 20}] [expr {$below + 20}]
    label $net c metal3
}
finish kirb_sampler
