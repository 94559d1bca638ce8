# devices of the schematic: name, type, w and l in um, drain, gate, source, bulk
# A resistor's two ends stand in the drain and source columns.
set devices {
    XPD     pmos   2     50    ib           ib          vdd          vdd
    XPG     pmos   2     50    gate         ib          vdd          vdd
    XNG1    nmos   2     200   gate_tap     gate        vss          vss
    XNG2    nmos   20    10    gate         gate        gate_tap     vss
    XT1P    pmos   0.9   140   source1p     ib          vdd          vdd
    XT1N    pmos   0.9   140   source1n     ib          vdd          vdd
    XT2P    pmos   0.9   140   source2p     ib          vdd          vdd
    XT2N    pmos   0.9   140   source2n     ib          vdd          vdd
    XM1P    pmos   2     15    drainp       gate        source1p     inp
    XM1N    pmos   10    15    drainn       gate        source1n     inn
    XM2P    pmos   10    15    drainp       gate        source2p     inp
    XM2N    pmos   2     15    drainn       gate        source2n     inn
    XR1     rhigh  0.5   507   source1p     -           source1n     vss
    XR2     rhigh  0.5   507   source2p     -           source2n     vss
    XNDP1   nmos   1     400   drainp_tap   drainp      vss          vss
    XNDP2   nmos   5     10    drainp       drainp      drainp_tap   vss
    XNDN1   nmos   1     400   drainn_tap   drainn      vss          vss
    XNDN2   nmos   5     10    drainn       drainn      drainn_tap   vss
    XNOP1   nmos   1     400   sinkp_tap    drainp      vss          vss
    XNOP2   nmos   5     10    outp         drainp      sinkp_tap    vss
    XNON1   nmos   1     400   sinkn_tap    drainn      vss          vss
    XNON2   nmos   5     10    outn         drainn      sinkn_tap    vss
    XNCP1   nmos   1     400   copyp_tap    drainp      vss          vss
    XNCP2   nmos   5     10    mirrorp      drainp      copyp_tap    vss
    XNCN1   nmos   1     400   copyn_tap    drainn      vss          vss
    XNCN2   nmos   5     10    mirrorn      drainn      copyn_tap    vss
    XPMP1   pmos   4     100   mirrorp_tap  mirrorp     vdd          vdd
    XPMP2   pmos   16    2     mirrorp      mirrorp     mirrorp_tap  vdd
    XPMN1   pmos   4     100   mirrorn_tap  mirrorn     vdd          vdd
    XPMN2   pmos   16    2     mirrorn      mirrorn     mirrorn_tap  vdd
    XPOP1   pmos   2.4   100   sourcep_tap  mirrorn     vdd          vdd
    XPOP2   pmos   9.6   2     outp         mirrorn     sourcep_tap  vdd
    XPON1   pmos   2.4   100   sourcen_tap  mirrorp     vdd          vdd
    XPON2   pmos   9.6   2     outn         mirrorp     sourcen_tap  vdd
    XCT1P   nmos   1     400   tail1p_tap   drainp      vss          vss
    XCT1P2  nmos   5     10    cm_tail1     drainp      tail1p_tap   vss
    XCT1N   nmos   1     400   tail1n_tap   drainn      vss          vss
    XCT1N2  nmos   5     10    cm_tail1     drainn      tail1n_tap   vss
    XCT2P   nmos   1     400   tail2p_tap   drainp      vss          vss
    XCT2P2  nmos   5     10    cm_tail2     drainp      tail2p_tap   vss
    XCT2N   nmos   1     400   tail2n_tap   drainn      vss          vss
    XCT2N2  nmos   5     10    cm_tail2     drainn      tail2n_tap   vss
    XCSP    nmos   2     10    cm_sense     senp        cm_tail1     vss
    XCVP    nmos   2     10    cm_control   vcm         cm_tail1     vss
    XCSN    nmos   2     10    cm_sense     senn        cm_tail2     vss
    XCVN    nmos   2     10    cm_control   vcm         cm_tail2     vss
    XPCS    pmos   3     10    cm_sense     cm_sense    vdd          vdd
    XPCC    pmos   3     10    cm_control   cm_control  vdd          vdd
    XPXS    pmos   2     10    cm_sense     cm_control  vdd          vdd
    XPXC    pmos   2     10    cm_control   cm_sense    vdd          vdd
    XPCP    pmos   1     10    outp         cm_control  vdd          vdd
    XPCN    pmos   1     10    outn         cm_control  vdd          vdd
}

# placement: blocks from left to right, rows from the bottom up
# A name given n times is drawn as n equal parallel fingers (MOS) or series segments
# (rhigh). -NAME is a dummy of NAME's unit: a resistor with both ends on its bulk, or for a
# MOS a gate of its size on its bulk rail with no diffusion under it. A MOS dummy with all four terminals on
# one net stalls ngspice's Newton iterations at the tolerances of the THD benches, and one
# with its gate on the other rail leaks about 175 nA an OTA through its thin oxide. A bar
# starts a new n-well on the same bulk. The first tier lies below the wiring bus
# and the second above it.
# Each input pair is common-centroid on its own, so a gradient moves neither pair's offset and
# the level at which their third-order terms cancel stays put. Each well is split into two equal
# islands in the order inp, inn, inn, inp, and every input device has half its fingers in each
# island of its well, mirrored about the centre of the column. The islands of one net are joined
# through their ties and are equal, so both wells have the same area and perimeter. The split tails
# lie so that the first and last source tracks of their channel, the only ones beside quiet nets, carry
# mirror images (source1p and source2n).
set tiers {
    {
        rails {-XCT1P XCT1P XCT2N XNCP1 XNON1 XNDP1 XNDN1 XNOP1 XNCN1 XCT2P XCT1N -XCT1N XNG1}
    }
    {
        sources {-XT1P XT1P XT1N XT2P XT2N -XT2N -XPMP1 XPMP1 XPON1 XPOP1 XPMN1 -XPMN1
            -XPD XPD XPG -XPG}
        degeneration {-XR1 XR1 XR2 XR2 XR1 XR1 XR2 XR2 XR1 XR1 XR2 XR2 XR1 -XR1}
        input {-XM2P XM2P XM2P XM1P XM2P XM2P XM2P -XM2P |
            -XM1N XM1N XM1N XM2N XM1N XM1N XM1N -XM1N |
            -XM1N XM1N XM1N XM1N XM2N XM1N XM1N -XM1N |
            -XM2P XM2P XM2P XM2P XM1P XM2P XM2P -XM2P}
        cascodes {-XCT1P2 XCT1P2 XCT2N2 XNCP2 XNON2 XNDP2 XNDN2 XNOP2 XNCN2 XCT2P2 XCT1N2 -XCT1N2}
        common {-XCSP XCSP XCVN XCVP XCSN -XCSN XNG2}
        mirrors {-XPMP2 XPMP2 XPON2 XPOP2 XPMN2 -XPMN2}
        loads {-XPCS XPCP XPCS XPXS XPCC XPCS XPXC XPCC XPXS XPCS XPXC XPCC XPCN
            XPCN XPCC XPXC XPCS XPXS XPCC XPXC XPCS XPCC XPXS XPCS XPCP -XPCC}
    }
}
set ports {inp inn outp outn senp senn vcm ib vdd vss}

# The input fingers are packed between ties at the ends of each island, so that each finger has a
# gate on either side, the dummies' or its neighbours'.
set packed {input}

# The rows on the inn well are drawn with their drains to the right, so that each channel of the input
# column holds one half of the pair and the two halves see mirror images of each other's routes. Every
# track of the column runs 1 um past both of its ends, since the inp islands reach the ends and the inn
# islands only the middle, and a track that stopped at an end would leave the next one open to the end
# island.
set mirrored {inn}
set balanced {input}

set pitch 0.8
set tapheight 1.0

source layout/draw.tcl

# One short gate contact on top keeps the long gates from adding a picofarad of wiring
# to drainp and drainn.
proc device_cell {type w l} {
    global cells
    set key "$type $w $l"
    if {![info exists cells($key)]} {
        if {$type eq "rhigh"} {
            set cells($key) [magic::gencell_makecell sg13g2::rhigh \
                w $w l $l bar 0 guard 0 doports 0]
        } else {
            set cells($key) [magic::gencell_makecell sg13g2::sg13_lv_$type \
                w $w l $l nf 1 guard 0 doports 0 topc 1 botc 0 polycov 20 viagate 20]
        }
    }
    return $cells($key)
}

foreach {name type w l drain gate source bulk} $devices {
    set device($name) [list $type $w $l $drain $gate $source $bulk]
}

# rows of a block with unit sizes and nets
proc block_rows {order} {
    global device
    foreach entry $order {
        if {$entry ne "|" && [string index $entry 0] ne "-"} {
            dict incr count $entry
        }
    }
    set rows {}
    foreach entry $order {
        if {$entry eq "|"} {
            lappend rows break
            continue
        }
        set name [string trimleft $entry -]
        lassign $device($name) type w l drain gate source bulk
        dict set ::seen $name 1
        set n [dict get $count $name]
        if {$type eq "rhigh"} {
            set l [snap [expr {double($l) / $n}]]
        } else {
            set w [snap [expr {double($w) / $n}]]
        }
        if {$entry ne $name && $type eq "rhigh"} {
            set drain $bulk
            set source $bulk
            set gate "-"
        } elseif {$entry ne $name} {
            set drain "-"
            set source "-"
            set gate $bulk
        } elseif {$type eq "rhigh"} {
            # series segments alternate their ends so that each link stays on one side
            dict incr segment $name
            set k [dict get $segment $name]
            set lower [expr {$k == 1 ? $drain : "${name}_[expr {$k - 1}]"}]
            set upper [expr {$k == $n ? $source : "${name}_$k"}]
            if {$k % 2} {
                set drain $lower
                set source $upper
            } else {
                set drain $upper
                set source $lower
            }
        }
        lappend rows [list $type $w $l $drain $gate $source $bulk]
    }
    return $rows
}

# rows stacked upwards with a substrate or well tie below and above each one, or with
# shared ties only at the ends of each well
proc block_plan {order shared} {
    set rows [block_rows $order]
    set width 0
    foreach row $rows {
        if {$row ne "break"} {
            set width [expr {max($width, [lindex $row 2] + 1.4)}]
        }
    }
    set y 0
    set items {}
    set groups {}
    set previous ""
    set split 0
    foreach row $rows {
        if {$row eq "break"} {
            set split 1
            continue
        }
        lassign $row type w l drain gate source bulk
        set tie [expr {$type eq "pmos" ? "nsc" : "psc"}]
        if {$previous ne "" && ($bulk ne $previous || $split)} {
            lappend items [list tie $tie $previous $y]
            set y [expr {$y + $::tapheight + 0.5}]
            lappend groups [list $previous $start [expr {$y - 0.5}]]
            # neighbouring wells stay 2 um apart, NW.b1 asks 1.8 between nets
            set y [expr {$y + 2.5}]
            # Two islands of one well stay 8 um apart, so that their facing ends see as much bare substrate
            # within the extraction's side halo of 8 um as the ends of the column do.
            if {$bulk eq $previous} {
                set y [expr {$y + 6.0}]
            }
        }
        if {$bulk ne $previous || $split || !$shared} {
            if {$bulk ne $previous || $split} {
                set start $y
            }
            lappend items [list tie $tie $bulk $y]
            set y [expr {$y + $::tapheight + 0.5}]
        }
        set split 0
        set half [expr {$w / 2.0 + 0.45}]
        lappend items [list row $row [expr {$l / 2.0 + 0.7}] [expr {$y + $half}]]
        set y [expr {$y + 2 * $half + 0.5}]
        set previous $bulk
    }
    lappend items [list tie $tie $previous $y]
    set y [expr {$y + $::tapheight + 0.5}]
    lappend groups [list $previous $start [expr {$y - 0.5}]]
    return [list $width [expr {$y - 0.5}] $items [expr {$type eq "pmos" ? $groups : {}}]]
}

# connections of a block to its two channels: side, net, y, kind, terminal x, and whether the
# stub is on its row's drain side
proc block_stubs {plan} {
    lassign $plan width height items
    set stubs {}
    foreach item $items {
        if {[lindex $item 0] eq "tie"} {
            lassign $item kind tie net y
            set near [expr {$net in $::mirrored ? "right" : "left"}]
            lappend stubs [list $near $net [expr {$y + $::tapheight / 2.0}] tie 0 1]
            continue
        }
        lassign $item kind row cx cy
        lassign $row type w l drain gate source bulk
        set reach [expr {$l / 2.0 + ($type eq "rhigh" ? 0.24 : 0.19)}]
        set sign [expr {$bulk in $::mirrored ? 1 : -1}]
        set near [expr {$sign > 0 ? "right" : "left"}]
        set far [expr {$sign > 0 ? "left" : "right"}]
        # the drain's pad sits low to keep clear of the gate stub above it
        if {$drain eq "-"} {
            lappend stubs [list $near $gate [expr {$cy + $w / 2.0 + 0.22}] gate $cx 1]
            continue
        }
        lappend stubs [list $near $drain [expr {$cy - ($type eq "rhigh" ? 0 : 0.1)}] terminal [expr {$cx + $sign * $reach}] 1]
        lappend stubs [list $far $source $cy terminal [expr {$cx - $sign * $reach}] 0]
        if {$gate ne "-"} {
            lappend stubs [list $near $gate [expr {$cy + $w / 2.0 + 0.22}] gate $cx 1]
        }
    }
    return $stubs
}

# plans, channels and the nets that need the bus
set seen {}
set blocks {}
foreach tier $tiers {
    foreach {name order} $tier {
        set plan [block_plan $order [expr {$name in $packed}]]
        set stubs [block_stubs $plan]
        set channel(left) {}
        set channel(right) {}
        # Each channel takes the nets of its rows' drain side first. In a balanced block the gates come
        # last, so that their tracks screen the sources from the next block's tracks.
        foreach pass {0 1 2} {
            foreach stub $stubs {
                lassign $stub side net y kind x near
                set order [expr {$kind eq "gate" && $name in $balanced ? 2 : 1 - $near}]
                if {$order == $pass && [lsearch $channel($side) $net] < 0} {
                    lappend channel($side) $net
                }
            }
        }
        foreach side {left right} {
            foreach net $channel($side) {
                dict lappend users $net "$name $side"
            }
        }
        lappend blocks [list $name [lsearch $tiers $tier] $plan $stubs $channel(left) $channel(right)]
    }
}
foreach name [array names device] {
    if {![dict exists $seen $name]} {
        error "$name has no place"
    }
}
set bus {}
dict for {net list} $users {
    if {[llength $list] > 1} {
        lappend bus $net
    }
}

# The sources of the input pairs follow the input common mode, so a coupling that one source has and its
# mirror lacks turns common mode into differential output. Their bus lines lie together in an order that
# is its own mirror and all span the same length. The mirror taps and then the mirror gates close the group
# on both sides, so that only its two end lines, on nets that barely follow the common mode, have
# neighbours unlike their mirrors'.
set busgroups {{mirrorp mirrorp_tap source1p source2p source1n source2n mirrorn_tap mirrorn}}
foreach group $busgroups {
    set at [tcl::mathfunc::min {*}[lmap net $group {lsearch $bus $net}]]
    set bus [linsert [lmap net $bus {expr {$net in $group ? [continue] : $net}}] $at {*}$group]
}

# placement of the blocks, the bus between the two tiers
proc busline {net} {
    return [expr {3.0 + [lsearch $::bus $net] * $::pitch}]
}
set bustop [expr {[busline [lindex $bus end]] + 1.0}]
# The lower tier starts right of the upper tier's first channel, so that no two tracks of the
# tiers share a column where they meet in the bus.
set first [lindex $blocks [lsearch -index 1 $blocks 1]]
set tierx [list [expr {([llength [lindex $first 4]] + 1) * $pitch}] 0]
set placed {}
foreach block $blocks {
    lassign $block name tier plan stubs left right
    lassign $plan width height
    set gapright 2.0
    set x0 [expr {[lindex $tierx $tier] + 1.0 + 2.0 + ([llength $left] - 1) * $pitch}]
    # The input column sits 2 um higher than the other blocks, which puts the bus lines beneath it beyond
    # the extraction's side halo of 8 um from its wells.
    set y0 [expr {$tier == 0 ? -$height : $bustop + ($name in $balanced ? 4.0 : 2.0)}]
    set x1 [expr {$x0 + $width}]
    lset tierx $tier [expr {$x1 + $gapright + [llength $right] * $pitch + 1.0}]
    lappend placed [list $name $x0 $y0 $x1 $plan $stubs $left $right $gapright]
}

# device cells, then the top cell
foreach block $placed {
    foreach item [lindex $block 4 2] {
        if {[lindex $item 0] eq "row"} {
            lassign [lindex $item 1] type w l
            device_cell $type $w $l
        }
    }
}
load ota

# tracks, one per net and channel
set tracks {}
foreach block $placed {
    lassign $block name x0 y0 x1 plan stubs left right gapright
    foreach side {left right} {
        set k 0
        foreach net [set $side] {
            set x [expr {$side eq "left" ? $x0 - 2.0 - $k * $pitch : $x1 + $gapright + $k * $pitch}]
            set ys {}
            foreach stub $stubs {
                if {[lindex $stub 0] eq $side && [lindex $stub 1] eq $net} {
                    lappend ys [expr {$y0 + [lindex $stub 2]}]
                }
            }
            if {[lsearch $bus $net] >= 0} {
                lappend ys [busline $net]
            }
            if {$name in $balanced} {
                lappend ys [expr {$y0 - 1.0}] [expr {$y0 + [lindex $plan 1] + 1.0}]
            }
            dict set tracks "$name $side $net" [list [snap $x] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
            incr k
        }
    }
}

set landings {}

# tracks of the two tiers meet in the bus and must not share a column there
dict for {key track} $tracks {
    dict for {other against} $tracks {
        lassign $track x bottom top
        lassign $against xo bottomo topo
        if {$key ne $other && abs($x - $xo) < $pitch - 0.01 && $bottom < $topo && $bottomo < $top} {
            error "tracks $key and $other overlap"
        }
    }
}

foreach block $placed {
    lassign $block name x0 y0 x1 plan stubs left right gapright
    lassign $plan width height items groups

    # devices and ties
    foreach item $items {
        if {[lindex $item 0] eq "tie"} {
            lassign $item kind tie net y
            foreach layer [list [dict get {psc psd nsc nsd} $tie] m1] {
                rect $layer $x0 [expr {$y0 + $y}] $x1 [expr {$y0 + $y + $tapheight}]
            }
            rect $tie [expr {$x0 + 0.07}] [expr {$y0 + $y + 0.07}] [expr {$x1 - 0.07}] [expr {$y0 + $y + $tapheight - 0.07}]
        } else {
            lassign $item kind row cx cy
            lassign $row type w l
            set cell [device_cell $type $w $l]
            set x [snap [expr {$x0 + $cx}]]
            set y [snap [expr {$y0 + $cy}]]
            if {$type eq "rhigh"} {
                getcell $cell 90 child 0 0 parent ${x}um ${y}um
            } elseif {[lindex $row 3] eq "-"} {
                # A floating gate would be a node of capacitors alone, which stalls the solver as badly,
                # so the dummy's gate reaches its rail through the same contact as a device's gate.
                set top [expr {$y + $w / 2.0 + 0.22}]
                rect poly [expr {$x - $l / 2.0}] [expr {$y - $w / 2.0 - 0.18}] [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0 + 0.18}]
                rect poly [expr {$x - 0.25}] [expr {$y + $w / 2.0}] [expr {$x + 0.25}] [expr {$top + 0.25}]
                rect pc [expr {$x - 0.18}] [expr {$top - 0.18}] [expr {$x + 0.18}] [expr {$top + 0.18}]
                pads via1 $x $top
            } else {
                # with its gate contact on top only, the cell's channel sits 0.095 um below its origin
                getcell $cell child 0 0 parent ${x}um [snap [expr {$y + 0.095}]]um
            }
        }
    }

    # n-wells, one for each run of rows on one bulk, each labelled where its net is a pin
    foreach group $groups {
        lassign $group net bottom top
        set bottom [expr {$y0 + $bottom - 0.5}]
        rect nwell [expr {$x0 - 1.0}] $bottom [expr {$x1 + 1.0}] [expr {$y0 + $top + 0.5}]
        if {[lsearch $ports $net] >= 0} {
            box values [snap [expr {$x0 - 0.8}]]um [snap $bottom]um [snap [expr {$x0 - 0.4}]]um [snap [expr {$bottom + 0.4}]]um
            label $net c nwell
            port make
        }
    }

    # stubs to the tracks
    foreach stub $stubs {
        lassign $stub side net y kind x
        set y [expr {$y0 + $y}]
        set x [expr {($kind eq "tie" ? ($side eq "left" ? $x0 : $x1) : $x0 + $x)}]
        set xt [lindex [dict get $tracks "$name $side $net"] 0]
        dict lappend landings "$name $side $net" [list $y [dict get {tie {m2 m3 m4} terminal {m2 m3 m4} gate {m3 m4}} $kind]]
        switch $kind {
            tie {
                rect m1 [expr {min($x, $xt) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $xt) + 0.2}] [expr {$y + 0.2}]
                pads {via1 via2 via3} $xt $y
            }
            terminal {
                rect m2 [expr {min($x, $xt)}] [expr {$y - 0.15}] [expr {max($x, $xt)}] [expr {$y + 0.15}]
                pads {via2 via3} $xt $y
            }
            gate {
                pads via2 $x $y
                rect m3 [expr {min($x, $xt)}] [expr {$y - 0.15}] [expr {max($x, $xt)}] [expr {$y + 0.15}]
                pads via3 $xt $y
            }
        }
    }
}

# Two landings on one track closer than the metal space leave a notch between their pads, which the
# narrow fingers of a diode bring about. The pads are joined on the metals that both have.
dict for {key list} $landings {
    set xt [lindex [dict get $tracks $key] 0]
    set list [lsort -real -index 0 $list]
    for {set i 1} {$i < [llength $list]} {incr i} {
        lassign [lindex $list [expr {$i - 1}]] below lower
        lassign [lindex $list $i] above upper
        if {$above - $below > 0.0 && $above - $below < 0.61} {
            foreach layer $upper {
                if {[lsearch $lower $layer] >= 0} {
                    rect $layer [expr {$xt - 0.2}] $below [expr {$xt + 0.2}] $above
                }
            }
        }
    }
}

# tracks on metal4, bus on metal5
dict for {key track} $tracks {
    lassign $track x bottom top
    rect m4 [expr {$x - 0.15}] [expr {$bottom - 0.2}] [expr {$x + 0.15}] [expr {$top + 0.2}]
}
foreach net $bus {
    set y [busline $net]
    set xs {}
    set group {}
    foreach members $busgroups {
        if {$net in $members} {
            set group $members
        }
    }
    dict for {key track} $tracks {
        if {[lindex $key 2] eq $net} {
            pads via4 [lindex $track 0] $y
        }
        if {[lindex $key 2] eq $net || [lindex $key 2] in $group} {
            lappend xs [lindex $track 0]
        }
    }
    rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# port labels on the bus, or on the track of a net that stays in one channel
foreach net $ports {
    if {[lsearch $bus $net] >= 0} {
        set y [busline $net]
        set x [tcl::mathfunc::min {*}[lmap {key track} $tracks {expr {[lindex $key 2] eq $net ? [lindex $track 0] : 1e9}}]]
        box values [snap [expr {$x - 0.2}]]um [snap [expr {$y - 0.2}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$y + 0.2}]]um
        label $net c m5
    } else {
        dict for {key track} $tracks {
            if {[lindex $key 2] eq $net} {
                lassign $track x bottom
                box values [snap [expr {$x - 0.15}]]um [snap [expr {$bottom - 0.2}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$bottom + 0.2}]]um
                label $net c m4
                break
            }
        }
    }
}

file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
