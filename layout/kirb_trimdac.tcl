# Run from a scratch folder with batch Magic and the kit's magicrc; KIRB_GDS names the output file.

# sizes in um, per finger
# Each unit source is two fingers of half the schematic's 3.1 um with its drain between them, so that
# units of different bits can share their sources in one diffusion.
set unit_w 1.55; set unit_l 8
set ref_w 2;     set ref_l 8
set inv_n_w 0.42; set inv_p_w 0.84; set switch_w 0.42; set switch_l 0.15

set ports {trim4 trim3 trim2 trim1 trim0 {foldp right} {foldn right} {ibdac right top} vdd vss}

# vertical wires, from the axis outwards
set columns(left) {vss vdd trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4}
set columns(right) {vss vdd ibdac bit0 bit1 bit2 bit3 foldp foldn}

source [file join [file dirname [info script]] kirb_draw.tcl]

# width of a row's entries in internal units
proc span {entries} {
    set total 0
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            incr total [u [lindex $entry 1]]
        } else {
            lassign [device {*}[lrange $entry 0 3]] cell hw h
            incr total [expr {2 * $hw}]
        }
    }
    return $total
}

file delete -force kirb_trimdac.mag
load kirb_trimdac
units internal
set cursor 0
set reach 0

# unit sources, common centroid about the middle unit, a dummy finger at each end
set order {3 3 3 2 3 2 1 0 1 2 3 2 3 3 3}
set stripes {vdd vdd}
foreach bit $order {lappend stripes bit$bit vdd}
lappend stripes vdd
set gates [concat vdd [lrepeat [expr {2 * [llength $order]}] ibdac] vdd]
set nf [llength $gates]
set ref [list pfet_01v8_lvt $ref_w $ref_l 2 vdd {vdd ibdac vdd} ibdac]
set sources [list $ref [list pfet_01v8_lvt $unit_w $unit_l $nf vdd $stripes $gates] $ref]
row $sources

# complements, then magnitude and sign steering
# At l = 0.15 the generator alternates the gate contacts of a multi-finger device between top and
# bottom, so every small device is a cell of its own.
set complements {}
foreach type {pfet nfet} w [list $inv_p_w $inv_n_w] rail {vdd vss} {
    foreach bit {0 1 2 3 4} {
        lappend complements [list $type $w $switch_l 1 $rail [list trimb$bit $rail] trim$bit]
    }
    if {$type eq "pfet"} {lappend complements {gap 1.5}}
}
set steering {}
foreach bit {0 1 2 3} {
    lappend steering [list nfet $switch_w $switch_l 1 vss [list bit$bit bus] trim$bit]
    lappend steering [list nfet $switch_w $switch_l 1 vss [list bit$bit vss] trimb$bit]
}
lappend steering [list nfet $switch_w $switch_l 1 vss {bus foldp} trimb4]
lappend steering [list nfet $switch_w $switch_l 1 vss {bus foldn} trim4]

# the complements under the first units, the steering under the last, near the folding node columns
set spread [expr {([span $sources] - [span $complements] - [span $steering]) / 200.0}]
row [concat $complements [list [list gap $spread]] $steering]

channels [list left $columns(left) right $columns(right)]
straps {vdd vss}
label_ports $ports
finish kirb_trimdac
