source layout/draw.tcl

# spaces and shifts in um, and the TopMetal1 cover of dummies and floating plates in percent
set rowgap 1.2
set columngap 1.2
set axisgap 4.0
set strapshift 8.0
set crossshift 2.0
set bridgeshift 1.5
set rowpitch 0.7
set dummycover 30
set floatingcover 20
set bandspace 2.0
set ringgap 3.0
set floatinggap 2.0
set tabshift 4.0

# Shapes are drawn about the centre line and the middle of the lowest dummy row, and moved to the cell's
# own origin by the offsets that the plan gives.
proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2) + $::ox}]]
    set bottom [snap [expr {min($y1, $y2) + $::oy}]]
    set right [snap [expr {max($x1, $x2) + $::ox}]]
    set top [snap [expr {max($y1, $y2) + $::oy}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pads {layers x y {half 0.2}} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [snap [expr {$x + $::ox}]]um [snap [expr {$y + $::oy}]]um
}

# The cell scripts list the rows of the left half from the top, outermost column first, with the word bank
# where the switch bank crosses the array. The right half is the mirror image of the left with p and n
# exchanged, so every coupling of p has its mirror on n. A code names one slot:
#   F+ F-   fixed unit, top plate on p or n, bottom plate on vss
#   f+ f-   fixed part of the size that parts gives
#   N+ N-   unit of trim bit N, bottom plate on plate_pN or plate_nN
#   A a     floating unit or part, top plate on p, bottom plate on n
#   B b     as A and a with p and n exchanged
#   D       dummy, both plates on vss
proc mirrored {code} {
    switch -- $code {
        A { return B }
        B { return A }
        a { return b }
        b { return a }
        D { return D }
    }
    return [string map {+ - - +} $code]
}

# top and bottom net of a slot
proc nets {code} {
    switch -- $code {
        A - a { return {p n} }
        B - b { return {n p} }
        D { return {vss vss} }
    }
    set side [expr {[string index $code end] eq "+" ? "p" : "n"}]
    set kind [string range $code 0 end-1]
    if {$kind in {F f}} {
        return [list $side vss]
    }
    return [list $side plate_$side$kind]
}

proc size {code} {
    return [expr {[dict exists $::parts $code] ? [dict get $::parts $code] : $::unit}]
}

# cap_cmim cells, one for each size and cover, with the half width of their Metal5 plate. The cover is the
# share of the plate's width that its TopMetal1 and Vmim cover.
proc capacitor {side {cover 100}} {
    global capacitors
    if {![info exists capacitors($side,$cover)]} {
        set name [magic::gencell_makecell sg13g2::cap_cmim w $side l $side ccov $cover doports 0]
        load $name
        select top cell
        lassign [box values] left
        set capacitors($side,$cover) [list $name [expr {-$left}]]
        load $::cell
    }
    return $capacitors($side,$cover)
}

# cover and turn of a slot's cell, and the half extent of its TopMetal1 along x or y
proc look {r c} {
    set code $::slot($r,$c)
    set cover [expr {$code eq "D" ? $::dummycover : $code in {A B} ? $::floatingcover : 100}]
    set turn [expr {$code eq "D" && ($r == 0 || $r == $::toprow) && $c > 0 && $c < $::last ? 90 : 0}]
    return [list $cover $turn]
}
proc tophalf {r c axis} {
    lassign [look $r $c] cover turn
    set full [expr {[lindex [capacitor [size $::slot($r,$c)]] 1] - 0.8}]
    return [expr {($axis eq "x") == ($turn == 0) ? $full * $cover / 100.0 : $full}]
}

# slots, ring included: rows from the bottom, the bank between rows below and below + 1, columns from
# the left
# The top plates on p fill the upper left and lower right quarters and those on n the other two. Each side
# is then two blocks of one net joined on TopMetal1, with little of its plates' edges facing another net,
# and a part placed alike in both of its side's quarters has its centroid in the middle. The floating
# units face their antiparallel partners across the centre line, where each bottom plate meets the
# partner's top plate. The trim units touch the switch bank, which runs between the halves, so their
# bottom plates reach the switches directly.
set split [lsearch $placement bank]
set upper [lrange $placement 0 [expr {$split - 1}]]
set lower [lrange $placement [expr {$split + 1}] end]
set above [llength $upper]
set below [llength $lower]
set toprow [expr {$below + $above + 1}]
set half [llength [lindex $placement 0]]
set last [expr {2 * $half + 1}]
for {set r 0} {$r <= $toprow} {incr r} {
    for {set c 0} {$c <= $last} {incr c} {
        if {$r == 0 || $r == $toprow || $c == 0 || $c == $last} {
            set code D
        } elseif {$c <= $half} {
            set row [expr {$r <= $below ? [lindex $lower [expr {$below - $r}]] : [lindex $upper [expr {$toprow - 1 - $r}]]}]
            set code [lindex $row [expr {$c - 1}]]
        } else {
            set code [mirrored $slot($r,[expr {$last - $c}])]
        }
        set slot($r,$c) $code
    }
}

# Each part has as many units on p as on n, and the mirror gives p and n the same height, so p and n share
# a centroid where the p units balance about the centre line. A part of one unit a side cannot, and is
# small or sits beside the centre line.
foreach name [array names slot] {
    lassign [split $name ,] r c
    set code $slot($r,$c)
    if {$code ne "D"} {
        set kind [string map {+ "" - "" A X B X a x b x} $code]
        dict lappend columns "$kind [lindex [nets $code] 0]" [expr {$c - $half - 0.5}]
    }
}
dict for {key list} $columns {
    lassign $key kind net
    if {$net eq "n"} {
        continue
    }
    set other [dict get $columns "$kind n"]
    if {[llength $list] != [llength $other]} {
        error "part $kind has [llength $list] units on p and [llength $other] on n"
    }
    if {[llength $list] > 1 && abs([tcl::mathop::+ {*}$list] - [tcl::mathop::+ {*}$other]) > 1e-9} {
        error "part $kind is not common-centroid"
    }
}

load $cell
set ox 0.0
set oy 0.0
lassign [capacitor $unit] unitcell plate
set side [expr {2 * $plate}]

# switch bank: devices of each bit in slots, nMOS above the rows of the bank and pMOS below them
# name, model, w, l, left terminal, gate, right terminal
proc bank_slots {bit} {
    set b $bit
    return [list \
        [list [list XNS${b}P nmos 0.3 1 plate_p$b trim$b vcm] [list XPS${b}P pmos 0.15 1 plate_p$b trim${b}_bar vcm]] \
        [list [list XNI$b nmos 0.15 0.13 trim${b}_bar trim$b vss] [list XPI$b pmos 0.15 1 trim${b}_bar trim$b vdd]] \
        [list [list XNC$b nmos 0.15 0.13 trim${b}_copy trim${b}_bar vss] [list XPC$b pmos 0.15 1 trim${b}_copy trim${b}_bar vdd]] \
        [list [list XNK$b nmos 0.15 3 trim$b trim${b}_bar trim${b}_copy] {}] \
        [list [list XNS${b}N nmos 0.3 1 vcm trim$b plate_n$b] [list XPS${b}N pmos 0.15 1 vcm trim${b}_bar plate_n$b]]]
}

# Pad centres of the kit's generator for these sizes, nMOS with its gate contact below and pMOS above:
# source or drain x, their y, and the gate's y.
set padtable {
    {nmos 0.3 1}    {0.69 0.095 -0.275}
    {nmos 0.15 0.13} {0.285 0.135 -0.235}
    {nmos 0.15 3}   {1.72 0.1 -0.205}
    {pmos 0.15 1}   {0.72 -0.1 0.205}
}

proc device_cell {type w l} {
    global devices
    set key "$type $w $l"
    if {![info exists devices($key)]} {
        set gate [expr {$type eq "nmos" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        set devices($key) [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $w l $l nf 1 guard 0 doports 0 {*}$gate polycov 20 viagate 20 viasrc 0 viadrn 0]
        load $::cell
    }
    return $devices($key)
}

# Each row of the bank holds one net. The plates of p lie above the trim and common nets and those of n
# below them, so that no plate of p runs beside one of n, and the longest plates lie inside their band,
# beside plates of the same side, which move with them while deselected. A wider space, marked -, parts
# the bands. The gate of an nMOS lies above the gate of the pMOS below it in the same slot, so trim rows lie
# above the rows of their inverted copies, and vss lies above vdd. The wider space also parts trim0 from vcm,
# whose rise while the supply ramps coupled 7 fF a bank into the open pin and latched it near mid-rail at
# fast_hot.
set netrows {vss - plate_p0 plate_p3 plate_p2 plate_p1 - trim3 trim2 trim1 trim0 - vcm trim_copy trim_bar
    - plate_n1 plate_n2 plate_n3 plate_n0 - vdd}
set offset 0.0
foreach entry $netrows {
    if {$entry eq "-"} {
        set offset [expr {$offset + $bandspace - $rowpitch}]
    } else {
        set rowoffset($entry) $offset
        set offset [expr {$offset + $rowpitch}]
    }
}
set rowsdepth [expr {$offset - $rowpitch}]
proc row_y {net} {
    set generic [regsub {^trim[0-9]_} $net trim_]
    if {![info exists ::rowoffset($generic)]} {
        error "$net has no row in the bank"
    }
    return [expr {[bank_y $::firstrow] - $::rowoffset($generic)}]
}

set slotlist {}
set bankwidth 1.5
foreach bit $order {
    foreach pair [bank_slots $bit] {
        set reach 0.0
        set extent 0.0
        foreach device $pair {
            if {$device eq ""} {
                continue
            }
            lassign $device name type w l
            set reach [expr {max($reach, [lindex [dict get $padtable "$type $w $l"] 0] + 0.6)}]
            set extent [expr {max($extent, $type eq "pmos" ? 1.18 : $l / 2.0 + 0.37)}]
        }
        set slotwidth [expr {2 * max($reach + 0.1, $extent) + 0.8}]
        lappend slotlist [list [expr {$bankwidth + $slotwidth / 2.0}] $reach $pair]
        set bankwidth [expr {$bankwidth + $slotwidth}]
    }
    # a free lane between bits for the ties
    lappend slotlist [list [expr {$bankwidth + 0.75}] 0 {}]
    set bankwidth [expr {$bankwidth + 1.5}]
}
set bankleft [expr {-$bankwidth / 2.0}]
set bankright [expr {$bankleft + $bankwidth}]

# heights in the bank from its upper edge: room for the plates' Via4, the substrate ties, the nMOS, the
# rows, the pMOS, the well ties and room again
set ntop -2.6
set yn [expr {$ntop - 1.2}]
set firstrow [expr {$yn - 1.4}]
set lastrow [expr {$firstrow - $rowsdepth}]
set yp [expr {$lastrow - 1.4}]
set wellbottom [expr {$yp - 2.4}]
set bankheight [expr {-$wellbottom + 1.6}]

# column and row centres
# The ring and the floating column stand apart from their neighbours, which couple less to them across a
# wider space, and the centre line leaves room for the floating partners' links.
set x(0) 0.0
for {set c 1} {$c <= $last} {incr c} {
    if {$c == 1 || $c == $last} {
        set gap $ringgap
    } elseif {$c == $half + 1} {
        set gap $axisgap
    } elseif {$c == $half || $c == $half + 2} {
        set gap $floatinggap
    } else {
        set gap $columngap
    }
    set x($c) [expr {$x([expr {$c - 1}]) + $side + $gap}]
}
set middle [expr {($x($half) + $x([expr {$half + 1}])) / 2.0}]
for {set c 0} {$c <= $last} {incr c} {
    set x($c) [expr {$x($c) - $middle}]
}
set y(0) 0.0
for {set r 1} {$r <= $toprow} {incr r} {
    set gap [expr {$r == 1 || $r == $toprow ? $ringgap : $r == $below + 1 ? $bankheight : $rowgap}]
    set y($r) [expr {$y([expr {$r - 1}]) + $side + $gap}]
}
set banktop [expr {$y([expr {$below + 1}]) - $plate}]
proc bank_y {offset} {
    return [snap [expr {$::banktop + $offset}]]
}
set yn [bank_y $yn]
set yp [bank_y $yp]
set top [expr {$y($toprow) + $plate}]

set ox [expr {-($x(0) - $plate)}]
set oy [expr {-($y(0) - $plate)}]

# units and dummies
# The TopMetal1 of a plate couples across its edges to the plates beside it. Dummies and floating units keep
# it to a middle strip, away from the edges that face the array for dummies in the ring and from those that
# face the partner for floating units, so that p and n and p and vss see less of each other.
for {set r 0} {$r <= $toprow} {incr r} {
    for {set c 0} {$c <= $last} {incr c} {
        lassign [look $r $c] cover turn
        set name [lindex [capacitor [size $slot($r,$c)] $cover] 0]
        getcell $name $turn child 0 0 parent [snap [expr {$x($c) + $ox}]]um [snap [expr {$y($r) + $oy}]]um
    }
}

# Touching plates of one net are joined, top plates on TopMetal1 to one side of the middle of their edge
# and bottom plates on Metal5 to the other, so that no strap lies over one of the other plate. Dummies get a
# TopVia1 as well. Floating bottom plates are joined to their partners instead.
proc sign {c} {
    return [expr {$c <= $::half ? 1 : -1}]
}
proc strap {layer r c i j shift} {
    global x y
    set axis [expr {$i == $r ? "y" : "x"}]
    set reach [expr {min([tophalf $r $c $axis], [tophalf $i $j $axis])}]
    set width [expr {$reach > 10 ? 2.0 : 1.0}]
    set shift [expr {$shift > 0 ? min($shift, $reach - $width - 0.3) : -min(-$shift, $reach - $width - 0.3)}]
    if {$i == $r} {
        rect $layer $x($c) [expr {$y($r) + $shift - $width}] $x($j) [expr {$y($r) + $shift + $width}]
        return [list [expr {($x($c) + $x($j)) / 2.0}] [expr {$y($r) + $shift}]]
    }
    rect $layer [expr {$x($c) + $shift - $width}] $y($r) [expr {$x($c) + $shift + $width}] $y($i)
    return [list [expr {$x($c) + $shift}] [expr {($y($r) + $y($i)) / 2.0}]]
}
set links {}
for {set r 0} {$r <= $toprow} {incr r} {
    for {set c 0} {$c <= $last} {incr c} {
        lassign [nets $slot($r,$c)] upperplate lowerplate
        foreach {dr dc} {0 1 1 0} {
            set i [expr {$r + $dr}]
            set j [expr {$c + $dc}]
            if {![info exists slot($i,$j)] || $r == $below && $dr} {
                continue
            }
            lassign [nets $slot($i,$j)] otherupper otherlower
            set s [expr {$dr ? [sign $c] : ($r > $below ? 1 : -1)}]
            if {$lowerplate eq $otherlower && $lowerplate ni {p n}} {
                # Dummies are joined through their middles, where their narrow TopMetal1 lies.
                set dummies [expr {$upperplate eq "vss" && $otherupper eq "vss"}]
                set via [strap m5 $r $c $i $j [expr {$dummies ? 0 : -$strapshift * $s}]]
                if {$lowerplate eq "vss"} {
                    lappend links "$r,$c $i,$j"
                }
                if {$dummies} {
                    strap m6 $r $c $i $j 0
                    pads via5 {*}$via 0.5
                }
            }
            if {$upperplate eq $otherupper && $upperplate ne "vss"} {
                strap m6 $r $c $i $j [expr {$strapshift * $s}]
                dict lappend joined $upperplate "$r,$c $i,$j"
            }
        }
    }
}

# the slots that links join to those already reached
proc reach {reached links} {
    set changed 1
    while {$changed} {
        set changed 0
        foreach link $links {
            lassign $link a b
            if {[dict exists $reached $a] != [dict exists $reached $b]} {
                dict set reached $a 1
                dict set reached $b 1
                set changed 1
            }
        }
    }
    return $reached
}

# Every bottom plate on vss reaches a dummy beside the bank, which the bank ties to vss.
set reached [dict create]
foreach c [list 0 $last] {
    foreach r [list $below [expr {$below + 1}]] {
        dict set reached "$r,$c" 1
    }
}
set reached [reach $reached $links]
foreach name [array names slot] {
    if {[lindex [nets $slot($name)] 1] eq "vss" && ![dict exists $reached $name]} {
        error "slot $name does not reach vss"
    }
}

# floating partners across the centre line: the left bottom plate meets the right top plate above the
# middle of the row, and the right bottom plate meets the left top plate below it, each by Metal5, a
# TopVia1 and TopMetal1
set leftmiddle $half
set rightmiddle [expr {$half + 1}]
for {set r 1} {$r < $toprow} {incr r} {
    lassign [nets $slot($r,$leftmiddle)] leftupper leftlower
    lassign [nets $slot($r,$rightmiddle)] rightupper rightlower
    if {$leftlower ni {p n}} {
        continue
    }
    if {$leftlower ne $rightupper || $rightlower ne $leftupper} {
        error "the floating slots of row $r are not partners"
    }
    foreach from [list $leftmiddle $rightmiddle] to [list $rightmiddle $leftmiddle] s {1 -1} {
        set yc [expr {$y($r) + $crossshift * $s}]
        set xv [expr {0.5 * $s}]
        rect m5 $x($from) [expr {$yc - 0.4}] [expr {$xv + 0.4 * $s}] [expr {$yc + 0.4}]
        pads via5 $xv $yc 0.31
        rect m6 [expr {$xv - 0.82 * $s}] [expr {$yc - 0.82}] $x($to) [expr {$yc + 0.82}]
    }
}

# trim groups: each reaches the bank from its member beside the bank nearest the centre line, by Metal5
# into the bank and Metal4 to its row. A group above the bank and one below it in the same column reach it at
# different places, since on the right the rows of p lie beyond those of n.
set seen {}
foreach name [lsort -dictionary [array names slot]] {
    lassign [split $name ,] r c
    set bottom [lindex [nets $slot($r,$c)] 1]
    if {![string match plate_* $bottom] || [dict exists $seen $name]} {
        continue
    }
    set members {}
    set queue [list $name]
    dict set seen $name 1
    while {[llength $queue]} {
        set queue [lassign $queue here]
        lappend members $here
        lassign [split $here ,] i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set next "[expr {$i + $di}],[expr {$j + $dj}]"
            if {[info exists slot($next)] && ![dict exists $seen $next] && [lindex [nets $slot($next)] 1] eq $bottom
                    && !($i == $below && $di == 1) && !($i == $below + 1 && $di == -1)} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    set best ""
    foreach member $members {
        lassign [split $member ,] i j
        if {$i in [list $below [expr {$below + 1}]] && ($best eq "" || abs($x($j)) < abs($x([lindex [split $best ,] 1])))} {
            set best $member
        }
    }
    if {$best eq ""} {
        error "trim group of $bottom at $name does not touch the bank"
    }
    lassign [split $best ,] i j
    set toward [expr {$i == $below ? 1 : -1}]
    set ytab [expr {$y($i) + ($plate + 0.8) * $toward}]
    set yrow [row_y $bottom]
    set xt [expr {$x($j) - $tabshift * [sign $j] * $toward}]
    rect m5 [expr {$xt - 0.5}] $y($i) [expr {$xt + 0.5}] [expr {$ytab + 0.3 * $toward}]
    pads via4 $xt $ytab
    rect m4 [expr {$xt - 0.15}] $ytab [expr {$xt + 0.15}] $yrow
    pads via3 $xt $yrow
    dict lappend reaches $bottom $xt
}

# switches
foreach slotitem $slotlist {
    lassign $slotitem xs reach pair
    set xs [snap [expr {$bankleft + $xs}]]
    if {$pair eq ""} {
        lappend lanes $xs
        continue
    }
    foreach device $pair ytier [list $yn $yp] {
        if {$device eq ""} {
            continue
        }
        lassign $device name type w l left gate right
        lassign [dict get $padtable "$type $w $l"] padx pady gatey
        place [device_cell $type $w $l] $xs $ytier
        foreach net [list $left $gate $right] xstub [list [expr {$xs - $reach}] $xs [expr {$xs + $reach}]] \
                xpad [list [expr {$xs - $padx}] $xs [expr {$xs + $padx}]] ypad [list $pady $gatey $pady] {
            set ypad [expr {$ytier + $ypad}]
            set yrow [row_y $net]
            set toward [expr {$yrow > $ypad ? 1 : -1}]
            # The pads' Metal1 alone is under the minimum area, so each grows away from the gate.
            if {$xpad == $xstub} {
                rect m1 [expr {$xpad - 0.215}] $ypad [expr {$xpad + 0.215}] [expr {$ypad + 0.2 * $toward}]
            } else {
                # A source or drain takes its Via1 outside the device, where it keeps clear of the gate's.
                set out [expr {$xstub > $xpad ? 1 : -1}]
                set xvia [expr {$xpad + 0.45 * $out}]
                rect m1 $xpad [expr {$ypad - 0.08}] [expr {$xpad + 0.7 * $out}] [expr {$ypad + 0.08}]
                rect m1 [expr {$xvia - 0.25 * $out}] [expr {$ypad - 0.2}] [expr {$xpad + 0.7 * $out}] [expr {$ypad + 0.2}]
                pads {via1 m2} $xvia $ypad
                rect m2 $xvia [expr {$ypad - 0.1}] [expr {$xstub + 0.1 * $out}] [expr {$ypad + 0.1}]
            }
            rect m2 [expr {$xstub - 0.1}] [expr {$ypad - 0.1 * $toward}] [expr {$xstub + 0.1}] $yrow
            pads via2 $xstub $yrow
            dict lappend reaches $net $xstub
        }
    }
}

# ties: a substrate strip above the nMOS and an n-well strip below the pMOS, 1 um wide, each reaching its
# row in the lanes between bits
foreach {tie diffusion strip net} [list psc psd [bank_y $ntop] vss nsc nsd [expr {$yp - 2.0}] vdd] {
    foreach layer [list $diffusion m1] {
        rect $layer $bankleft $strip $bankright [expr {$strip + 1.0}]
    }
    rect $tie [expr {$bankleft + 0.07}] [expr {$strip + 0.07}] [expr {$bankright - 0.07}] [expr {$strip + 0.93}]
    set yrow [row_y $net]
    set toward [expr {$yrow > $strip ? 1 : -1}]
    set edge [expr {$toward > 0 ? $strip + 1.0 : $strip}]
    foreach lane $lanes {
        set yvia [expr {$edge + 0.4 * $toward}]
        rect m1 [expr {$lane - 0.2}] [expr {$edge - 0.3 * $toward}] [expr {$lane + 0.2}] [expr {$yvia + 0.2 * $toward}]
        pads via1 $lane $yvia
        rect m2 [expr {$lane - 0.1}] $yvia [expr {$lane + 0.1}] $yrow
        pads via2 $lane $yrow
        dict lappend reaches $net $lane
    }
}
rect nwell [expr {$bankleft - 0.5}] [bank_y $wellbottom] [expr {$bankright + 0.5}] [expr {$yp + 0.8}]

# the dummies beside the bank to vss, from under their middle
set yrow [row_y vss]
foreach c [list 0 $last] {
    foreach r [list $below [expr {$below + 1}]] {
        pads via4 $x($c) $y($r)
        rect m4 [expr {$x($c) - 0.15}] $y($r) [expr {$x($c) + 0.15}] $yrow
    }
    pads via3 $x($c) $yrow
    dict lappend reaches vss $x($c)
}

# pins on Metal4 where their rows meet the edges, vss and the trim inputs on the left, vcm and vdd on the
# right
set leftedge [expr {$x(0) - $plate}]
set rightedge [expr {$x($last) + $plate}]
foreach net {vss trim3 trim2 trim1 trim0 vcm vdd} {
    set yrow [row_y $net]
    set s [expr {$net in {vcm vdd} ? -1 : 1}]
    set edge [expr {$s > 0 ? $leftedge : $rightedge}]
    rect m4 $edge [expr {$yrow - 0.15}] [expr {$edge + 0.8 * $s}] [expr {$yrow + 0.15}]
    pads via3 [expr {$edge + 0.6 * $s}] $yrow
    label $net c m4
    dict lappend reaches $net $edge
}

# rows of the bank on Metal3, each over the span of what reaches it
dict for {net list} $reaches {
    set yrow [row_y $net]
    set from [expr {max([tcl::mathfunc::min {*}$list] - 0.3, $leftedge)}]
    set to [expr {min([tcl::mathfunc::max {*}$list] + 0.3, $rightedge)}]
    rect m3 $from [expr {$yrow - 0.15}] $to [expr {$yrow + 0.15}]
}

# The two blocks of each side meet across the bank, p on TopMetal2 and n on TopMetal1, so that the two
# crossings pass over each other.
set upperrow [expr {$below + 1}]
set xp [expr {$x($leftmiddle) + $bridgeshift}]
set ybridge [expr {$banktop - $bankheight / 4.0}]
pads via6 $xp $y($upperrow) 1.0
pads via6 [expr {-$xp}] $y($below) 1.0
rect m7 [expr {$xp - 1.0}] $y($upperrow) [expr {$xp + 1.0}] [expr {$ybridge - 1.0}]
rect m7 [expr {$xp - 1.0}] [expr {$ybridge - 1.0}] [expr {-$xp + 1.0}] [expr {$ybridge + 1.0}]
rect m7 [expr {-$xp - 1.0}] [expr {$ybridge + 1.0}] [expr {-$xp + 1.0}] $y($below)
set xn [expr {$x($rightmiddle) + $bridgeshift}]
set ybridge [expr {$banktop - 3.0 * $bankheight / 4.0}]
rect m6 [expr {$xn - 0.82}] $y($upperrow) [expr {$xn + 0.82}] [expr {$ybridge - 0.82}]
rect m6 [expr {-$xn - 0.82}] [expr {$ybridge - 0.82}] [expr {$xn + 0.82}] [expr {$ybridge + 0.82}]
rect m6 [expr {-$xn - 0.82}] [expr {$ybridge + 0.82}] [expr {-$xn + 0.82}] $y($below)

# p and n pins on TopMetal2 over the upper dummies, mirror images about the middle of the upper edge
set yfrom $y([expr {$toprow - 1}])
foreach net {p n} c [list $leftmiddle $rightmiddle] {
    pads via6 $x($c) $yfrom 1.0
    rect m7 [expr {$x($c) - 1.0}] $yfrom [expr {$x($c) + 1.0}] $top
    rect m7 [expr {$x($c) - 1.0}] [expr {$top - 2.0}] [expr {$x($c) + 1.0}] $top
    label $net c m7
}

# Each side's top plates must reach its pin through its blocks and the bridge.
foreach net {p n} c [list $leftmiddle $rightmiddle] {
    dict lappend joined $net "$upperrow,$c $below,[expr {$last - $c}]"
    set reached [reach [dict create "[expr {$toprow - 1}],$c" 1] [dict get $joined $net]]
    foreach name [array names slot] {
        if {[lindex [nets $slot($name)] 0] eq $net && ![dict exists $reached $name]} {
            error "the top plate of slot $name does not reach the $net pin"
        }
    }
}

# size and area for the report
set cellwidth [expr {$rightedge - $leftedge}]
set cellheight [expr {$top - $y(0) + $plate}]
puts [format "%s: %.2f by %.2f um, %.0f um2" $cell $cellwidth $cellheight [expr {$cellwidth * $cellheight}]]

file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
