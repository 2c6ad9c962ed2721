# Run from a scratch folder with batch Magic and the kit's magicrc; KIRB_GDS names the output file.

set ports {{clk1 left} {clk2 left} {en left} {p1 right} {p1b right} {p1e right} {p1eb right} {p2 right} {p2b right} {vdd left top} {vss left top}}

# vertical wires, from the axis outwards
# The clocks and en end on the west edge, facing the macro's pins, and the phases on the east
# edge, facing the sampler.
set columns(left) {vss vdd en clk2 clk1}
set columns(right) {vss vdd p2b p2 p1eb p1b p1 p1e}

source [file join [file dirname [info script]] kirb_draw.tcl]

# At l = 0.15 the generator alternates the gate contacts of a multi-finger device between top
# and bottom, so every device is drawn as single-finger cells, wide ones as several in parallel.
proc fet {type w l source gate drain} {
    set bulk [expr {$type eq "nfet" ? "vss" : "vdd"}]
    list $type $w $l 1 $bulk [list $source $drain] $gate
}

proc fingers {type w count source gate drain} {
    lrepeat $count [fet $type $w 0.15 $source $gate $drain]
}

proc inverter {in out wn wp {l 0.15}} {
    list [fet nfet $wn $l vss $in $out] [fet pfet $wp $l $out $in vdd]
}

# Inner nets join their tracks through a met4 jumper among their own stubs, not through a channel
# column, because every femtofarad of wire slows the weak inverters of the delay line and the
# guards.
set jumpers {}

proc jumper {nets} {
    global trackx colx jumpers
    foreach net $nets {
        set xs {}
        set ys {}
        foreach key [array names trackx $net,*] {
            lappend xs {*}$trackx($key)
            lappend ys [lindex [split $key ,] 1]
        }
        set xs [lsort -integer $xs]
        set mid [lindex $xs [expr {[llength $xs] / 2}]]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 240}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 240}]

        # nearest free place, stepping outwards by the met4 pitch
        for {set step 0} {$step < 100} {incr step} {
            set x [expr {$mid + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 140}]
            set free 1
            foreach placed $jumpers {
                lassign $placed px py1 py2
                if {abs($px - $x) < 140 && $py1 < $y2 && $y1 < $py2} {set free 0}
            }
            if {$free} break
        }
        if {!$free} {error "no place for the jumper of $net"}
        lappend jumpers [list $x $y1 $y2]
        lappend colx($net) $x
    }
}

file delete -force kirb_clkgen.mag
load kirb_clkgen
units internal
set cursor 0
set reach 0

# phase requests, nand2 gated by en
row [list \
    [fet nfet 1.3 0.15 vss en request1mid] [fet nfet 1.3 0.15 request1mid clk1 request1] \
    [fet pfet 1.3 0.15 request1 clk1 vdd] [fet pfet 1.3 0.15 vdd en request1] \
    [fet pfet 1.3 0.15 request2 en vdd] [fet pfet 1.3 0.15 vdd clk2 request2] \
    [fet nfet 1.3 0.15 request2 clk2 request2mid] [fet nfet 1.3 0.15 request2mid en vss]]

# cross-coupled nor gates
row [list \
    [fet nfet 1 0.15 vss request1 on1] [fet nfet 1 0.15 on1 hold2 vss] \
    [fet pfet 3 0.15 on1 request1 on1mid] [fet pfet 3 0.15 on1mid hold2 vdd] \
    [fet pfet 3 0.15 vdd hold1 on2mid] [fet pfet 3 0.15 on2mid request2 on2] \
    [fet nfet 1 0.15 vss hold1 on2] [fet nfet 1 0.15 on2 request2 vss]]
jumper {request1 request2}

# release detectors
row [concat [inverter p1b p1copy 0.42 0.84] [list \
    [fet nfet 0.42 0.15 vss p1e release1] [fet nfet 0.42 0.15 release1 p1 vss] \
    [fet nfet 0.42 0.15 vss p1copy release1] \
    [fet pfet 1.26 0.15 vdd p1e release1mid1] [fet pfet 1.26 0.15 release1mid1 p1 release1mid2] \
    [fet pfet 1.26 0.15 release1mid2 p1copy release1] {gap 0.5}] \
    [inverter p2b p2copy 0.42 0.84] [list \
    [fet nfet 0.42 0.15 vss p2 release2] [fet nfet 0.42 0.15 release2 p2copy vss] \
    [fet pfet 0.84 0.15 vdd p2 release2mid] [fet pfet 0.84 0.15 release2mid p2copy release2]]]
jumper {p1copy p2copy}

# guard delays
row [concat \
    [inverter release1 guard1a 0.42 0.42 0.35] [inverter guard1a guard1b 0.42 0.42 0.35] \
    [inverter guard1b hold1 0.42 0.84] {{gap 0.5}} \
    [inverter release2 guard2a 0.42 0.42 0.8] [inverter guard2a guard2b 0.42 0.42 0.8] \
    [inverter guard2b hold2 0.42 0.84]]
jumper {release1 release2 guard1a guard1b guard2a guard2b hold1 hold2}

# early phase
row [concat \
    [inverter on1 on1b 1 2] [fingers nfet 3 2 vss on1b p1e] [fingers pfet 3 4 p1e on1b vdd] \
    [inverter p1e p1eb 1.5 3]]
jumper {on1 on1b}

# head of the p1 delay line
row [concat [inverter p1e delay1 0.42 0.42 0.35] [inverter delay1 delay2 0.42 0.42 0.35]]
jumper delay1

# p1 drivers
row [concat \
    [inverter delay2 delay3 1 2] [inverter delay3 delay4 1 2] \
    [fingers nfet 2 2 vss delay3 p1] [fingers pfet 4 2 p1 delay3 vdd] \
    [fingers nfet 3 2 vss delay4 p1b] [fingers pfet 4 3 p1b delay4 vdd]]
jumper {delay2 delay3 delay4}

# p2 drivers
row [concat \
    [inverter on2 on2b 1 2] [list [fet nfet 3 0.15 vss on2b p2]] [fingers pfet 3 2 p2 on2b vdd] \
    [inverter on2b on2c 1 2] [fingers nfet 2.5 2 vss on2c p2b] [fingers pfet 2.5 4 p2b on2c vdd]]
jumper {on2 on2b on2c}

channels [list left $columns(left) right $columns(right)]
label_ports $ports
finish kirb_clkgen
