# Run from a scratch folder with batch Magic and the kit's magicrc; KIRB_GDS names the output file.

# sizes in um, per finger
set src_w 10;     set src_l 1
set casp_w 6.65;  set casp_l 0.35
set mirror_w 10;  set mirror_l 1
set sink_w 15;    set sink_l 2
set casn_l 0.5
set switch_l 0.15

set ports {
    iref en {vcmo right} {vcmi right} {cmref right} {ibdac right bottom} {vbn right} {vbp right}
    {vcn right} {vcp right} {cmc right} {bnp right} {bnn right} {bpp right} {bpn right} vdd vss
}

# vertical wires, from the axis outwards, the ports outermost
set columns(left) {vss vdd vbi enb svcn svbn scmr bpx rcp rci rcitop bnx crx rcn sup suen dtop dbot iref en}
set columns(right) {vss vdd ibdac vbp vcp vbn vcn cmref vcmi vcmo cmc bnp bnn bpp bpn}

source [file join [file dirname [info script]] kirb_draw.tcl]

# One row of res_high_po_0p35 cells and MIM capacitors, tops aligned, centred on the axis. Each entry is
# {res l bars}, {cap net w} or {gap um}, and each bar is {top bottom}, the nets at its ends.
# Bars sit at a pitch of 0.83 um, and each end's contact is 1.91 um inside the cell's edge. The guard
# rings go to vss below the row. Both plates of a capacitor leave upwards on met4, its bottom plate to
# vss, as in cap_row.
proc passive_row {entries} {
    global cursor reach trackx
    set placed {}
    set total 0
    set above {}
    set below {}
    set depth 0
    foreach entry $entries {
        lassign $entry kind
        if {$kind eq "gap"} {
            set g [u [lindex $entry 1]]
            lappend placed [list gap $g]
            incr total $g
            continue
        }
        if {$kind eq "res"} {
            lassign $entry kind l bars
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $l nx [llength $bars] viagl 100]
            foreach bar $bars {
                lappend above [lindex $bar 0]
                lappend below [lindex $bar 1]
            }
        } else {
            lassign $entry kind net w
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w nx 1 ny 1]
            set bars $net
            lappend above $net vss
        }
        getcell $cell child 0 0 parent 0 0
        lassign [box values] x1 y1 hw h
        delete
        lappend placed [list $kind $cell $hw $h $bars]
        incr total [expr {2 * $hw}]
        set depth [expr {max($depth, 2 * $h)}]
    }
    lappend below vss

    lassign [stack [uniq $above] $cursor] top up
    set ytop [expr {$top - [u 2]}]
    lassign [stack [uniq $below] [expr {$ytop - $depth - 120}]] bottom down
    set cursor [expr {$bottom - 100}]

    set x [expr {-$total / 2}]
    foreach p $placed {
        if {[lindex $p 0] eq "gap"} {
            incr x [lindex $p 1]
            continue
        }
        lassign $p kind cell hw h bars
        set xc [expr {$x + $hw}]
        set yc [expr {$ytop - $h}]
        incr x [expr {2 * $hw}]
        getcell $cell child 0 0 parent $xc $yc

        if {$kind eq "cap"} {
            plates $xc $yc $hw $h $bars vss $up 1
            continue
        }

        set n [llength $bars]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $bars $i] upper lower
            set bx [expr {$xc + (2 * $i - $n + 1) * 83}]
            set ty [expr {$yc + $h - 382}]
            set by [expr {$yc - $h + 382}]
            via 1 $bx $ty
            stub $upper $bx $ty [dict get $up $upper]
            via 1 $bx $by
            stub $lower $bx $by [dict get $down $lower]
        }
        set rx [expr {$xc - $hw + 53}]
        via 1 $rx [expr {$yc - $h + 89}]
        stub vss $rx [expr {$yc - $h + 89}] [dict get $down vss]
    }
    set reach [expr {max($reach, $total / 2)}]
}

file delete -force kirb_bias.mag
load kirb_bias
units internal
set cursor 0
set reach 0

# pmos sources from vbp, 10 um fingers as the core's sources and tail
# The vbn branch (a), the cmref branch (b) and the vbp diode (d) are interdigitated a b b d d a a b.
row [list \
    [list pfet 7.5 $src_l 1 vdd {vdd svcn} vbp] \
    [list pfet $src_w $src_l 8 vdd {svbn vdd scmr vdd bpx vdd svbn vdd scmr} vbp]]

# pmos cascodes, the vbp diode's in the finger width of the core's; vcmi's diode in a well of its own
row [list \
    [list pfet 5 $casp_l 1 vdd {vcp rcp} vcp] \
    [list pfet 5 $casp_l 1 vdd {vcn svcn} vcp] \
    [list pfet $casp_w $casp_l 2 vdd {vbp bpx vbp} vcp] \
    [list pfet 10 $casp_l 2 vdd {vbn svbn vbn} vcp] \
    [list pfet 10 $casp_l 2 vdd {cmref scmr cmref} vcp] {gap 1.4} \
    [list pfet 10 0.25 1 rci {vcmi rci} vcmi]]

# enable, start-up pull-up, switches and holds, pmos
row [list \
    [list pfet 0.84 $switch_l 1 vdd {enb vdd} en] \
    [list pfet 0.42 8 1 vdd {sup vdd} vss] \
    [list pfet 2 $switch_l 1 vdd {rcitop vdd} enb] \
    [list pfet 8 $switch_l 1 vdd {dtop vdd} enb] \
    [list pfet 0.42 $switch_l 1 vdd {vcp vdd} en] \
    [list pfet 0.42 $switch_l 1 vdd {vbp vdd} en] \
    [list pfet 0.42 $switch_l 1 vdd {vcmo vdd} en] \
    [list pfet 0.42 $switch_l 1 vdd {bpp vdd} en] \
    [list pfet 0.42 $switch_l 1 vdd {bpn vdd} en]]

# nmos mirrors from vbi, the reference and the vbp branch in one diffusion of 10 um fingers
row [list \
    [list nfet 7.5 $mirror_l 2 vss {vcp vss vcmi} vbi] \
    [list nfet $mirror_w $mirror_l 3 vss {iref vss vbp vss} vbi] \
    [list nfet 4 $mirror_l 1 vss {vss ibdac} vbi]]

# vbn and cmref diodes side by side, their cascodes, vcn's diode and the start-up pull-down and kick
row [list \
    [list nfet 8 $casn_l 1 vss {vbn bnx} vcn] \
    [list nfet $sink_w $sink_l 2 vss {bnx vss crx} {vbn cmref}] \
    [list nfet 8 $casn_l 1 vss {crx cmref} vcn] \
    [list nfet 2 $casn_l 1 vss {vcn rcn} vcn] \
    [list nfet 1.5 2 1 vss {sup vss} vbn] \
    [list nfet 0.42 2 1 vss {vbp suen} sup]]

# enable, reference switches, start-up enable, divider switch and holds, nmos
set holds {}
foreach net {vcmi vcn vbn cmref bnx crx cmc bnp bnn} {
    lappend holds [list nfet 0.42 $switch_l 1 vss [list $net vss] enb]
}
row [concat [list \
    [list nfet 0.42 $switch_l 1 vss {enb vss} en] \
    [list nfet 1 $switch_l 1 vss {iref vbi} en] \
    [list nfet 0.42 $switch_l 1 vss {vbi vss} enb] \
    [list nfet 0.42 $switch_l 1 vss {suen vss} en] \
    [list nfet 3 $switch_l 1 vss {dbot vss} en]] $holds]

# res_high_po for vcp's and vcmi's drops, vcn's between dummies, and decoupling
# Each half of the vcmo divider is two units in series, placed a b b a between dummies.
passive_row [list \
    {res 28.8 {{vdd rcp}}} {gap 1} \
    {res 47.4 {{rcitop rci}}} {gap 1} \
    {res 32 {{vss vss} {rcn vss} {vss vss}}} {gap 1} \
    {res 40.2 {{vss vss} {dtop upper} {vcmo lower} {dbot lower} {vcmo upper} {vss vss}}} {gap 2} \
    {cap vbi 4.9} {gap 2} {cap vcmi 22} {gap 2} {cap vcmo 22}]

channels [list left $columns(left) right $columns(right)]
straps {vdd vss}
label_ports $ports
finish kirb_bias
