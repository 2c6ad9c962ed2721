# Run from a scratch folder with batch Magic and the kit's magicrc; KIRB_GDS names the output file.

# sizes in um, per finger; the schematic's W is nf times w over every device of a group
set src_w 10;    set src_l 1;    set src_nf 40
set pair_w 6.25; set pair_l 0.25; set pair_unit 4
set casp_w 6.65; set casp_l 0.35; set casp_nf 10
set casn_w 6.75; set casn_l 0.5;  set casn_nf 4
set sink_w 10;   set sink_l 2;    set sink_nf 20
set load_w 15.66

set bp_src_w 9;     set bp_src_l 1
set bp_cmtail_w 6;  set bp_cmtail_l 1
set bp_casp_w 3;    set bp_casp_l 0.35
set bp_cm_w 4;      set bp_cm_l 0.5
set bp_casn_w 1.2;  set bp_casn_l 0.5
set bp_sink_w 3;    set bp_sink_l 1
set bp_pair_w 4;    set bp_pair_l 0.5
set bp_tail_w 4.5;  set bp_tail_l 2
set bp_diode_w 2;   set bp_diode_l 1
set bp_comp_w 8.47

set bn_casp_w 3;    set bn_casp_l 0.35
set bn_src_w 4.5;   set bn_src_l 1
set bn_tail_w 9;    set bn_tail_l 1
set bn_diode_w 6;   set bn_diode_l 1
set bn_pair_w 6;    set bn_pair_l 0.5
set bn_casn_w 1.2;  set bn_casn_l 0.5
set bn_sink_w 6.75; set bn_sink_l 2
set bn_cmtail_w 3;  set bn_cmtail_l 2
set bn_cm_w 2;      set bn_cm_l 0.5
set bn_comp_w 6.92

set ports {inp inn outp outn foldp foldn cmc bnp bnn gnp gnn bpp bpn gpp gpn vbn vbp vcn vcp vdd vss}

# vertical wires, from the axis outwards
# The tail column runs between each input column and its folding and output
# columns, because coupling from inp to outp (inn to outn) subtracts from Cf.
set columns(left) {vss vdd vbp vbn vcp vcn cmc inp tail foldp outp gpp gnp bpp bnp upp p_upp n_foldp p_cmx n_cmx}
set columns(right) {vss vdd vbp vbn vcp vcn cmc inn tail foldn outn gpn gnn bpn bnn upn p_upn n_foldn p_cmy n_cmy}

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

proc uniq {list} {
    set out {}
    foreach item $list {
        if {$item ni $out} {lappend out $item}
    }
    return $out
}

# the generator's cell and its half width and height, measured by placing it once
proc device {type w l nf} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l $l nf $nf guard 1 viagl 100]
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

# tracks stacked from top down; returns the new top and each track's centre line
proc stack {nets top} {
    set ys {}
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
            via 1 $sx $vy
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
            rect metal1 [expr {$x1 - $pad}] [expr {$yc + $half + 32}] [expr {$x2 + $pad}] [expr {$yc + $half + 87}]
            rect metal1 [expr {$x1 - $pad}] [expr {$yc - $half - 32}] [expr {$x2 + $pad}] [expr {$yc - $half - 87}]
            set gx [expr {($x1 + $x2) / 2}]
            via 1 $gx [expr {$yc + $half + 60}]
            stub $net $gx [expr {$yc + $half + 60}] [dict get $up $net]
            set j [expr {$k + 1}]
        }

        # guard ring, its left side's met1 0.265 um inside the well edge
        set rx [expr {$xc - $hw + 53}]
        via 1 $rx [expr {$yc - $h + 89}]
        stub $bulk $rx [expr {$yc - $h + 89}] [dict get $down $bulk]
    }
    set reach [expr {max($reach, $total / 2)}]
}

# The input pair: one diffusion of units of four fingers, a dummy finger at
# each end with its gate on the source. At l = 0.25 the generator puts the gate
# contacts alternately at the bottom (even fingers) and the top (odd fingers),
# so both sides are strapped, and source and drains run on met2 across the fingers.
# Tail tracks shield the gate tracks from the neighbouring rows. Above the row
# inp runs outermost and below it inn does, and both gate tracks reach the
# outermost gate contact, to give the two inputs mirrored surroundings.
proc pair_row {units} {
    global cursor pair_w pair_l pair_unit trackx reach
    set nf [expr {[llength $units] * $pair_unit + 2}]
    lassign [device pfet $pair_w $pair_l $nf] cell hw hh
    lassign [stack {tail inp inn} $cursor] top up
    set yc [expr {$top - 120 - $hh}]
    lassign [stack {inp inn tail} [expr {$yc - $hh - 120}]] bottom down
    set cursor [expr {$bottom - 100}]
    getcell $cell child 0 0 parent 0 $yc
    set pitch [expr {[u $pair_l] + 58}]
    set half [expr {[u $pair_w] / 2}]
    set drain {a foldn b foldp}
    set gate {a inp b inn}
    array set inner [list tail $yc foldn [expr {$yc + 140}] foldp [expr {$yc - 140}]]

    # sources and drains
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {($i * 2 - $nf) * $pitch / 2}]
        set net tail
        if {$i % 2 == 0 && $i > 0 && $i < $nf} {
            set net [dict get $drain [lindex $units [expr {($i - 2) / $pair_unit}]]]
        }
        via 1 $sx $inner($net)
    }
    set end [expr {$hw + 200}]
    foreach net {tail foldn foldp} ends [list [list -$end $end] $end -$end] {
        rect metal2 -$end [expr {$inner($net) - 40}] $end [expr {$inner($net) + 40}]
        foreach x $ends {
            via 2 $x $inner($net)
            lappend trackx($net,$inner($net)) $x
        }
    }

    # well ring on the tail, through its left side
    via 1 [expr {53 - $hw}] $yc

    # gates, top and bottom
    set k 0
    set outer 0
    foreach unit $units {
        set first [expr {$k * $pair_unit + 1}]
        set last [expr {$first + $pair_unit - 1}]
        set net [dict get $gate $unit]
        foreach side {1 -1} start [list $first [expr {$first + 1}]] stop [list [expr {$last - 1}] $last] {
            set x1 [expr {($start * 2 - $nf + 1) * $pitch / 2}]
            set x2 [expr {($stop * 2 - $nf + 1) * $pitch / 2}]
            rect metal1 [expr {$x1 - 29}] [expr {$yc + $side * ($half + 32)}] [expr {$x2 + 29}] [expr {$yc + $side * ($half + 87)}]
            set gx [expr {($x1 + $x2) / 2}]
            set gy [expr {$yc + $side * ($half + 60)}]
            via 1 $gx $gy
            stub $net $gx $gy [dict get [expr {$side > 0 ? $up : $down}] $net]
            set outer [expr {max($outer, abs($gx))}]
        }
        incr k
    }

    # shields and mirrored gate track ends
    foreach level [list $up $down] {
        lappend trackx(tail,[dict get $level tail]) 0
        lappend trackx(inp,[dict get $level inp]) $outer
        lappend trackx(inn,[dict get $level inn]) -$outer
    }

    # dummies: gate contact joined to both stripes of the finger
    set s0 [expr {-$nf * $pitch / 2}]
    rect metal1 [expr {$s0 - 23}] [expr {$yc - $half + 10}] [expr {$s0 + $pitch + 23}] [expr {$yc - $half - 87}]
    rect metal1 [expr {-$s0 + 23}] [expr {$yc + $half - 10}] [expr {-$s0 - $pitch - 23}] [expr {$yc + $half + 87}]
    set reach [expr {max($reach, $end)}]
}

# MIM capacitors in one row, tops aligned; each entry is {top w ny} or {gap um}.
# Both plates leave upwards on met4 to met3 tracks kept clear of the capacitors.
proc cap_row {entries} {
    global cursor trackx reach
    set nets {}
    foreach entry $entries {
        if {[lindex $entry 0] ne "gap"} {lappend nets [lindex $entry 0]}
    }
    lassign [stack [uniq [lappend nets vss]] $cursor] top level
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
        lappend cells [list $cell $hw $hh $net]
        incr total [expr {2 * $hw}]
    }
    set x [expr {-$total / 2}]
    set bottom $ytop
    foreach c $cells {
        if {[lindex $c 0] eq "gap"} {
            incr x [lindex $c 1]
            continue
        }
        lassign $c cell hw hh net
        set xc [expr {$x + $hw}]
        set yc [expr {$ytop - $hh}]
        incr x [expr {2 * $hw}]
        getcell $cell child 0 0 parent $xc $yc

        # top plate's contact 0.73 um left of centre, bottom plate's met4 strip on the right edge
        foreach plate [list $net vss] tx [list [expr {$xc - 146}] [expr {$xc + $hw - 52}]] y1 [list [expr {$yc + $hh - 120}] [expr {$yc - $hh + 20}]] {
            set ty [dict get $level $plate]
            rect metal4 [expr {$tx - 48}] $y1 [expr {$tx + 48}] [expr {$ty + 40}]
            via 3 $tx $ty
            lappend trackx($plate,$ty) $tx
        }
        set bottom [expr {min($bottom, $yc - $hh)}]
    }
    set reach [expr {max($reach, $total / 2)}]
    set cursor [expr {$bottom - [u 2]}]
}

# layout
file delete -force kirb_ota.mag
load kirb_ota
units internal
set cursor 0
set reach 0

# main sources and tail, units of two fingers: t tail, p upp, n upn
foreach pattern {{t p t n t p t n t p n t p t n t p t n t} {t n t p t n t p t n p t n t p t n t p t}} {
    set stripes {}
    foreach unit $pattern {lappend stripes vdd [dict get {t tail p upp n upn} $unit]}
    row [list [list pfet $src_w $src_l $src_nf vdd [lappend stripes vdd] vbp]]
}

# main pmos cascodes, p n n p
set pside {}
set nside {}
for {set i 0} {$i <= $casp_nf} {incr i} {
    lappend pside [expr {$i % 2 ? "outp" : "upp"}]
    lappend nside [expr {$i % 2 ? "outn" : "upn"}]
}
set p [list pfet $casp_w $casp_l $casp_nf vdd $pside gpp]
set n [list pfet $casp_w $casp_l $casp_nf vdd $nside gpn]
row [list $p $n $n $p]

# boostp, pmos
row [list \
    [list pfet $bp_cm_w $bp_cm_l 2 p_cm1 {p_cmx p_cm1 p_cmy} {bpp vcp}] {gap 1.4} \
    [list pfet $bp_casp_w $bp_casp_l 2 vdd {p_upp bpp p_upp} vcp] \
    [list pfet $bp_src_w $bp_src_l 4 vdd {p_upp vdd p_upn vdd p_upp} vbp] \
    [list pfet $bp_cmtail_w $bp_cmtail_l 2 vdd {p_cm1 vdd p_cm2} vbp] \
    [list pfet $bp_casp_w $bp_casp_l 2 vdd {p_upn bpn p_upn} vcp] {gap 1.4} \
    [list pfet $bp_cm_w $bp_cm_l 2 p_cm2 {p_cmx p_cm2 p_cmy} {bpn vcp}]]

# boostp, nmos
row [list \
    [list nfet $bp_casn_w $bp_casn_l 2 vss {p_dnp bpp p_dnp} vcn] \
    [list nfet $bp_sink_w $bp_sink_l 2 vss {p_dnp vss p_dnn} p_cmy] \
    [list nfet $bp_pair_w $bp_pair_l 4 vss {p_upn p_tail p_upp p_tail p_upn} {upn upp upp upn}] \
    [list nfet $bp_tail_w $bp_tail_l 2 vss {p_tail vss p_tail} vbn] \
    [list nfet $bp_diode_w $bp_diode_l 2 vss {p_cmx vss p_cmy} {p_cmx p_cmy}] \
    [list nfet $bp_casn_w $bp_casn_l 2 vss {p_dnn bpn p_dnn} vcn]]

# main input pair, common centroid over two rows: a inp, b inn
pair_row {a b b a a b b a}
pair_row {b a a b b a a b}

# boostn, pmos
row [list \
    [list pfet $bn_casp_w $bn_casp_l 1 vdd {n_upp bnp} vcp] \
    [list pfet $bn_src_w $bn_src_l 2 vdd {n_upp vdd n_upn} n_cmy] {gap 1.4} \
    [list pfet $bn_pair_w $bn_pair_l 8 n_tail {n_foldn n_tail n_foldp n_tail n_foldn n_tail n_foldp n_tail n_foldn} {foldn foldp foldp foldn foldn foldp foldp foldn}] {gap 1.4} \
    [list pfet $bn_tail_w $bn_tail_l 2 vdd {n_tail vdd n_tail} vbp] \
    [list pfet $bn_diode_w $bn_diode_l 2 vdd {n_cmx vdd n_cmy} {n_cmx n_cmy}] \
    [list pfet $bn_casp_w $bn_casp_l 1 vdd {bnn n_upn} vcp]]

# main nmos cascodes, p n n p
set p [list nfet $casn_w $casn_l $casn_nf vss {foldp outp foldp outp foldp} gnp]
set n [list nfet $casn_w $casn_l $casn_nf vss {foldn outn foldn outn foldn} gnn]
row [list $p $n $n $p]

# boostn, nmos
row [list \
    [list nfet $bn_casn_w $bn_casn_l 1 vss {n_foldp bnp} vcn] \
    [list nfet $bn_sink_w $bn_sink_l 2 vss {n_foldp vss n_foldn} vbn] \
    [list nfet $bn_cmtail_w $bn_cmtail_l 2 vss {n_cm1 vss n_cm2} vbn] \
    [list nfet $bn_cm_w $bn_cm_l 4 vss {n_cmx n_cm1 n_cmy n_cm2 n_cmx} {bnp vcn vcn bnn}] \
    [list nfet $bn_casn_w $bn_casn_l 1 vss {bnn n_foldn} vcn]]

# main sinks (s, vbn) and common-mode steering (c, cmc), units of two fingers
foreach pattern {{sp cp sn cn sp sn cp sp cn sn} {sn cn sp cp sn sp cn sn cp sp}} {
    set stripes vss
    set gates {}
    foreach unit $pattern {
        lappend stripes [dict get {p foldp n foldn} [string index $unit 1]] vss
        set g [dict get {s vbn c cmc} [string index $unit 0]]
        lappend gates $g $g
    }
    row [list [list nfet $sink_w $sink_l $sink_nf vss $stripes $gates]]
}

# compensation and load capacitors
cap_row [list [list bpp $bp_comp_w 1] {gap 1.5} [list bnp $bn_comp_w 1] {gap 2} [list bnn $bn_comp_w 1] {gap 1.5} [list bpn $bp_comp_w 1]]
cap_row [list [list outp $load_w 4] {gap 2} [list outn $load_w 4]]

# columns in the two channels, from the inside out
set edge [expr {$reach + [u 2]}]
foreach side {left right} sign {-1 1} {
    set x $edge
    foreach net $columns($side) {
        set w [wide $net]
        lappend colx($net) [expr {$sign * ($x + $w / 2)}]
        set x [expr {$x + $w + 80}]
    }
}

# tracks, from their stubs to the columns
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
foreach net $ports {
    if {![info exists colx($net)]} {error "port $net has no column"}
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

# ports, in the schematic's order, on their left columns
foreach net $ports {
    set ys [lsort -integer $levels($net)]
    set x [lindex $colx($net) 0]
    set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c metal4
    port make
}

select top cell
puts "kirb_ota: [box values]"
gds write $env(KIRB_GDS)
quit -noprompt
