# devices of the schematic: name, w and l in um, drain, gate, source
set devices {
    XND1    2    150   tap0    ibias   vss
    XND2    16   6     ibias   ibias   tap0
    XN11    2    150   tap1    ibias   vss
    XN12    16   6     ib1     ibias   tap1
    XN21    2    150   tap2    ibias   vss
    XN22    16   6     ib2     ibias   tap2
    XN31    2    150   tap3    ibias   vss
    XN32    16   6     ib3     ibias   tap3
    XN41    2    150   tap4    ibias   vss
    XN42    16   6     ib4     ibias   tap4
}

# Every device is drawn as two equal halves placed about the centre of its row, so that the centroid
# of the diode and of each copy coincide and a linear gradient moves them all alike. The diode's halves
# sit second from each end, where a quadratic gradient leaves it about midway between the copies.
# -NAME is a dummy of NAME's unit, a gate on vss with no diffusion under it.
set rails {-XN11 XN11 XND1 XN21 XN31 XN41 XN41 XN31 XN21 XND1 XN11 -XN11}
set cascodes {-XN12 XN12 XND2 XN22 XN32 XN42 XN42 XN32 XN22 XND2 XN12 -XN12}

set pitch 0.8
set tapheight 1.0
set cascodepitch 8.0

source layout/draw.tcl

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

proc device_cell {w l} {
    global cells
    set key "$w $l"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::sg13_lv_nmos \
            w $w l $l nf 1 guard 0 doports 0 topc 1 botc 0 polycov 20 viagate 20]
    }
    return $cells($key)
}

foreach {name w l drain gate source} $devices {
    set device($name) [list $w $l $drain $gate $source]
}

# units of a row, w split evenly among the entries of a name, nets of "-" for a dummy
proc halves {order} {
    global device
    foreach entry $order {
        if {[string index $entry 0] ne "-"} {
            dict incr count $entry
        }
    }
    set units {}
    foreach entry $order {
        set name [string trimleft $entry -]
        lassign $device($name) w l drain gate source
        set w [snap [expr {double($w) / [dict get $count $name]}]]
        if {$entry ne $name} {
            set drain -
            set gate -
            set source -
        }
        lappend units [list $w $l $drain $gate $source]
    }
    return $units
}

# A dummy's gate reaches the tie above it through a contact on top. A floating gate, or a dummy with
# diffusion and all its terminals on one net, stalls ngspice's Newton iterations, as found in the OTA.
proc dummy {x cy w l tie} {
    set top [expr {$cy + $w / 2.0 + 0.22}]
    rect poly [expr {$x - $l / 2.0}] [expr {$cy - $w / 2.0 - 0.18}] [expr {$x + $l / 2.0}] [expr {$cy + $w / 2.0 + 0.18}]
    rect poly [expr {$x - 0.25}] [expr {$cy + $w / 2.0}] [expr {$x + 0.25}] [expr {$top + 0.25}]
    rect pc [expr {$x - 0.18}] [expr {$top - 0.18}] [expr {$x + 0.18}] [expr {$top + 0.18}]
    rect m1 [expr {$x - 0.18}] [expr {$top - 0.18}] [expr {$x + 0.18}] [expr {$tie + 0.2}]
}

proc place {x cy w l} {
    # with its gate contact on top only, the cell's channel sits 0.095 um below its origin
    getcell [device_cell $w $l] child 0 0 parent [snap $x]um [snap [expr {$cy + 0.095}]]um
}

proc tie {x1 y x2} {
    rect psd $x1 $y $x2 [expr {$y + $::tapheight}]
    rect m1 $x1 $y $x2 [expr {$y + $::tapheight}]
    rect psc [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + $::tapheight - 0.07}]
}

# device cells, then the top cell
set railunits [halves $rails]
set cascodeunits [halves $cascodes]
foreach entry [concat $railunits $cascodeunits] {
    lassign $entry w l drain
    if {$drain ne "-"} {
        device_cell $w $l
    }
}
load bias

# Outputs and taps meet on a bus of metal3 below the cascode row. The outputs leave it downwards on
# metal4 and the taps on the right, where their tracks climb to the rail rows.
set bus {ib1 ib2 ib3 ib4 tap0 tap1 tap2 tap3 tap4}
proc busline {net} {
    return [expr {1.5 + [lsearch $::bus $net] * $::pitch}]
}

# the rail rows span the width, the cascode row sits centred below them
set railwidth [expr {[lindex $railunits 0 1] + 1.4}]
set centre [expr {$railwidth / 2.0}]
set cascodew [lindex $cascodeunits 0 0]
set cascodel [lindex $cascodeunits 0 1]
set lowertie [expr {[busline [lindex $bus end]] + 1.0}]
set cascodey [expr {$lowertie + $tapheight + 0.5 + $cascodew / 2.0 + 0.45}]
set gatey [expr {$cascodey + $cascodew / 2.0 + 0.22}]
set railtie [expr {$cascodey + $cascodew / 2.0 + 0.95}]
proc track {net} {
    return [expr {$::railwidth + 1.5 + [lsearch {tap0 tap1 tap2 tap3 tap4} $net] * $::pitch}]
}

# cascode row
tie 0 $lowertie $railwidth
set count [llength $cascodeunits]
set reach [expr {$cascodel / 2.0 + 0.19}]
set lands {}
set gates {}
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $cascodeunits $k] w l drain gate source
    set x [expr {$centre + ($k - ($count - 1) / 2.0) * $cascodepitch}]
    if {$drain eq "-"} {
        dummy $x $cascodey $w $l $railtie
        continue
    }
    place $x $cascodey $w $l
    lappend gates $x
    pads via2 $x $gatey
    foreach {net side} [list $source -1 $drain 1] {
        set xs [expr {$x + $side * $reach}]
        if {$net eq "ibias"} {
            # the diode's drain climbs to the gate line above the row
            rect m2 [expr {$xs - 0.15}] $cascodey [expr {$xs + 0.15}] $gatey
            pads via2 $xs $gatey
        } else {
            rect m2 [expr {$xs - 0.15}] [expr {[busline $net] - 0.2}] [expr {$xs + 0.15}] $cascodey
            pads via2 $xs [busline $net]
            dict lappend lands $net $xs
        }
    }
}
rect m3 [expr {[tcl::mathfunc::min {*}$gates] - 0.2}] [expr {$gatey - 0.15}] [expr {[tcl::mathfunc::max {*}$gates] + 0.2}] [expr {$gatey + 0.15}]

# rail rows, each between two ties
set y $railtie
set railgates {}
set climbs {}
foreach entry $railunits {
    lassign $entry w l drain gate source
    tie 0 $y $railwidth
    set cy [expr {$y + $tapheight + 0.5 + $w / 2.0 + 0.45}]
    set y [expr {$cy + $w / 2.0 + 0.95}]
    if {$drain eq "-"} {
        dummy $centre $cy $w $l $y
        continue
    }
    place $centre $cy $w $l
    lappend railgates [expr {$cy + $w / 2.0 + 0.22}]
    set xd [expr {$centre + $l / 2.0 + 0.19}]
    set xt [track $drain]
    rect m2 $xd [expr {$cy - 0.25}] $xt [expr {$cy + 0.05}]
    pads {via2 via3} $xt [expr {$cy - 0.1}]
    dict lappend climbs $drain [expr {$cy - 0.1}]
}
tie 0 $y $railwidth
set top [expr {$y + $tapheight}]

# Every source of the rail rows sits at the left end of its row, where one strip of metal1 joins it to
# all ties.
rect m1 0 $lowertie 0.66 $top

# gate line of the rail rows down the centre, met by the cascode gate line
foreach gy $railgates {
    pads via2 $centre $gy
}
rect m3 [expr {$centre - 0.15}] [expr {$gatey - 0.15}] [expr {$centre + 0.15}] [expr {$top + 1.0}]

# bus lines, and the tap tracks on the right
foreach net $bus {
    set yb [busline $net]
    set xs [dict get $lands $net]
    if {[string match tap* $net]} {
        lappend xs [track $net]
        pads via3 [track $net] $yb
        set ys [concat $yb [dict get $climbs $net]]
        rect m4 [expr {[track $net] - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[track $net] + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yb - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yb + 0.15}]
}

# pins on metal4, outputs and vss on the bottom edge, ibias and vdd on the top edge
foreach net {ib1 ib2 ib3 ib4} {
    set x [tcl::mathfunc::max {*}[dict get $lands $net]]
    pads via3 $x [busline $net]
    rect m4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {[busline $net] + 0.2}]
    pin $net m4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}
pads {via1 via2 via3} 0.35 [expr {$lowertie + 0.5}]
rect m4 0.1 0 0.6 [expr {$lowertie + 0.7}]
pin vss m4 0.1 0 0.6 0.5
pads via3 $centre [expr {$top + 0.8}]
rect m4 [expr {$centre - 0.25}] [expr {$top + 0.6}] [expr {$centre + 0.25}] [expr {$top + 1.5}]
pin ibias m4 [expr {$centre - 0.25}] [expr {$top + 1.0}] [expr {$centre + 0.25}] [expr {$top + 1.5}]
# vdd is a port of the schematic that no device uses, drawn as a piece of metal4 on its own
pin vdd m4 [expr {$centre - 20.25}] [expr {$top + 0.5}] [expr {$centre - 19.75}] [expr {$top + 1.5}]

file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
