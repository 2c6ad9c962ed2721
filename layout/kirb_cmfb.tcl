# Run from a scratch folder with batch Magic and the kit's magicrc; KIRB_GDS names the output file.

set sw_n_w 1; set sw_n_l 0.15
set sw_p_w 1; set sw_p_l 0.35
set cc_w 6.92
set cr_w 9.8

set ports {voutp voutn cmc vcmo cmref p1 p1b p2 p2b vdd vss}

# vertical wires, from the axis outwards
set columns(left) {vss vdd crp_out crp_cmc cmc voutp vcmo cmref p1 p2 p1b p2b}
set columns(right) {vss vdd crn_out crn_cmc cmc voutn vcmo cmref p1 p2 p1b p2b}

source [file join [file dirname [info script]] kirb_draw.tcl]

file delete -force kirb_cmfb.mag
load kirb_cmfb
units internal
set cursor 0
set reach 0

# sensing and refresh capacitors, the two sides mirrored
cap_row [list [list cmc $cc_w 1 voutp] {gap 2} [list crp_cmc $cr_w 1 crp_out] {gap 4} \
    [list crn_cmc $cr_w 1 crn_out] {gap 2} [list cmc $cc_w 1 voutn]]

# switches, each capacitor plate's p1 refresh beside its p2 switch
# At l = 0.15 the generator alternates the gate contacts of a two-finger device
# between top and bottom, so every switch is its own single-finger device.
foreach type {nfet_01v8_lvt pfet_01v8_lvt} w [list $sw_n_w $sw_p_w] l [list $sw_n_l $sw_p_l] bulk {vss vdd} suffix {"" b} {
    set entries {}
    foreach {left right gate} {vcmo crp_out p1 crp_out voutp p2 cmref crp_cmc p1 crp_cmc cmc p2 gap 4 {}
            cmc crn_cmc p2 crn_cmc cmref p1 voutn crn_out p2 crn_out vcmo p1} {
        if {$left eq "gap"} {
            lappend entries [list gap $right]
            continue
        }
        lappend entries [list $type $w $l 1 $bulk [list $left $right] $gate$suffix]
    }
    row $entries

    # clear of cmc, the lowest track of the row above
    set cursor [expr {$cursor - [u 2]}]
}

channels [list left $columns(left) right $columns(right)]
label_ports {{voutp left bottom} {voutn right bottom} {cmc left bottom} vcmo cmref p1 p1b p2 p2b vdd vss}
finish kirb_cmfb
