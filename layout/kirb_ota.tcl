# Run from a scratch folder with batch Magic and the kit's magicrc; KIRB_GDS names the output file.

# sizes in um, per finger; the schematic's W is nf times w over every device of a group
set src_w 10;    set src_l 1;    set src_nf 40
set pair_w 6.25; set pair_l 0.25; set pair_unit 4
set casp_w 6.65; set casp_l 0.35; set casp_nf 10
set casn_w 6.75; set casn_l 0.5;  set casn_nf 4
set sink_w 10;   set sink_l 2;    set sink_nf 20
set load_w 14.6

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
# Every net that is not one of a p and n pair has a column on both sides, so that
# its tracks cross both halves alike.
# The tail column runs between each input column and its folding and output
# columns, because coupling from inp to outp (inn to outn) subtracts from Cf.
set columns(left) {vss vdd vbp vbn vcp vcn cmc inp tail foldp outp gpp gnp bpp bnp upp p_upp n_foldp p_cmx n_cmx p_cmy n_cmy p_tail n_tail}
set columns(right) {vss vdd vbp vbn vcp vcn cmc inn tail foldn outn gpn gnn bpn bnn upn p_upn n_foldn p_cmx n_cmx p_cmy n_cmy p_tail n_tail}

source [file join [file dirname [info script]] kirb_draw.tcl]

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
    lassign [stack {tail inp inn} $cursor as_given] top up
    set yc [expr {$top - 120 - $hh}]
    lassign [stack {inp inn tail} [expr {$yc - $hh - 120}] as_given] bottom down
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

# main pmos cascodes, p p n n
# Each row is drawn as the mirror image of itself with p and n exchanged, so both halves
# load their nets alike and a common-mode move leaves no difference signal.
set pside {}
set nside {}
for {set i 0} {$i <= $casp_nf} {incr i} {
    lappend pside [expr {$i % 2 ? "outp" : "upp"}]
    lappend nside [expr {$i % 2 ? "outn" : "upn"}]
}
set p [list pfet $casp_w $casp_l $casp_nf vdd $pside gpp]
set n [list pfet $casp_w $casp_l $casp_nf vdd $nside gpn]
row [list $p $p $n $n]

# boostp, pmos
row [list \
    [list pfet $bp_cm_w $bp_cm_l 2 p_cm1 {p_cmx p_cm1 p_cmy} {bpp vcp}] {gap 1.4} \
    [list pfet $bp_casp_w $bp_casp_l 2 vdd {p_upp bpp p_upp} vcp] \
    [list pfet $bp_src_w $bp_src_l 2 vdd {p_upp vdd p_upp} vbp] \
    [list pfet $bp_cmtail_w $bp_cmtail_l 2 vdd {p_cm1 vdd p_cm2} vbp] \
    [list pfet $bp_src_w $bp_src_l 2 vdd {p_upn vdd p_upn} vbp] \
    [list pfet $bp_casp_w $bp_casp_l 2 vdd {p_upn bpn p_upn} vcp] {gap 1.4} \
    [list pfet $bp_cm_w $bp_cm_l 2 p_cm2 {p_cmy p_cm2 p_cmx} {vcp bpn}]]

# boostp, nmos, the pair on the axis
row [list \
    [list nfet $bp_casn_w $bp_casn_l 2 vss {p_dnp bpp p_dnp} vcn] \
    [list nfet $bp_sink_w $bp_sink_l 1 vss {p_dnp vss} p_cmy] \
    [list nfet $bp_pair_w $bp_pair_l 4 vss {p_upn p_tail p_upp p_tail p_upn} {upn upp upp upn}] \
    [list nfet $bp_sink_w $bp_sink_l 1 vss {vss p_dnn} p_cmy] \
    [list nfet $bp_casn_w $bp_casn_l 2 vss {p_dnn bpn p_dnn} vcn]]
row [list \
    [list nfet $bp_tail_w $bp_tail_l 2 vss {p_tail vss p_tail} vbn] \
    [list nfet $bp_diode_w $bp_diode_l 2 vss {p_cmx vss p_cmy} {p_cmx p_cmy}]]

# main input pair, common centroid over two rows: a inp, b inn
pair_row {a b b a a b b a}
pair_row {b a a b b a a b}

# boostn, pmos, the pair on the axis
row [list \
    [list pfet $bn_casp_w $bn_casp_l 1 vdd {n_upp bnp} vcp] \
    [list pfet $bn_src_w $bn_src_l 1 vdd {n_upp vdd} n_cmy] {gap 1.4} \
    [list pfet $bn_pair_w $bn_pair_l 8 n_tail {n_foldn n_tail n_foldp n_tail n_foldn n_tail n_foldp n_tail n_foldn} {foldn foldp foldp foldn foldn foldp foldp foldn}] {gap 1.4} \
    [list pfet $bn_src_w $bn_src_l 1 vdd {vdd n_upn} n_cmy] \
    [list pfet $bn_casp_w $bn_casp_l 1 vdd {bnn n_upn} vcp]]
row [list \
    [list pfet $bn_tail_w $bn_tail_l 2 vdd {n_tail vdd n_tail} vbp] \
    [list pfet $bn_diode_w $bn_diode_l 2 vdd {n_cmx vdd n_cmy} {n_cmx n_cmy}]]

# main nmos cascodes, p p n n
set p [list nfet $casn_w $casn_l $casn_nf vss {foldp outp foldp outp foldp} gnp]
set n [list nfet $casn_w $casn_l $casn_nf vss {foldn outn foldn outn foldn} gnn]
row [list $p $p $n $n]

# boostn, nmos
row [list \
    [list nfet $bn_casn_w $bn_casn_l 1 vss {n_foldp bnp} vcn] \
    [list nfet $bn_sink_w $bn_sink_l 1 vss {n_foldp vss} vbn] \
    [list nfet $bn_cmtail_w $bn_cmtail_l 1 vss {n_cm1 vss} vbn] \
    [list nfet $bn_cm_w $bn_cm_l 4 vss {n_cmx n_cm1 n_cmy n_cm2 n_cmx} {bnp vcn vcn bnn}] \
    [list nfet $bn_cmtail_w $bn_cmtail_l 1 vss {vss n_cm2} vbn] \
    [list nfet $bn_sink_w $bn_sink_l 1 vss {vss n_foldn} vbn] \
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

channels [list left $columns(left) right $columns(right)]
label_ports $ports
finish kirb_ota
