source layout/draw.tcl

# leaves as drawn
# The leaves are read without conversion, so the layers that rhigh_layers.py added to the OTA stay in it.
gds readonly true
foreach leaf {ota bias cap_x cap_y} {
    gds read build/layout/$leaf.gds
}

# the box of a pin's label in a leaf, in the leaf's own um
proc label_box {cell pin} {
    load $cell
    select top cell
    findlabel $pin
    return [box values]
}
foreach {cell names} {
    ota    {}
    bias   {ib1 ib2 ib3 ib4 ibias vdd vss}
    cap_x  {p n vcm vdd vss trim3 trim2 trim1 trim0}
    cap_y  {p n vcm vdd vss trim3 trim2 trim1 trim0}
} {
    load $cell
    select top cell
    set size($cell) [box values]
    foreach pin $names {
        set label($cell,$pin) [label_box $cell $pin]
    }
}
load durabiquad -silent

# placement
# The upper OTAs sit 5 um right of the lower ones, so that no route of an upper OTA runs within 4 um of
# a route of the OTA below it on the same TopMetal1 track. Both arrays end just below the channel
# between the rows of OTAs, with their p and n pins on their upper edges, and the bias bank sits above
# the channel. The gaps beside the arrays hold the columns of their trim and supply pins.
set channel_floor 132
proc place {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
    set ::origin($name) [list $x $y]
    set ::master($name) $cell
}
proc extent_of {cell side} {
    return [lindex $::size($cell) [lsearch {left bottom right top} $side]]
}
place ota_in ota 0 0
place ota_fb ota 5 240
set x [expr {470 - [extent_of cap_x left]}]
place cap_x cap_x $x [expr {$channel_floor - [extent_of cap_x top]}]
set x [expr {$x + [extent_of cap_x right] + 40 - [extent_of cap_y left]}]
place cap_y cap_y $x [expr {$channel_floor - [extent_of cap_y top]}]
set x [expr {$x + [extent_of cap_y right] + 30 - [extent_of ota left]}]
place ota_fwd ota $x 0
place ota_q ota [expr {$x + 5}] 240
set middle [expr {([lindex $origin(cap_x) 0] + [extent_of cap_x left] + [lindex $origin(cap_y) 0] + [extent_of cap_y right]) / 2}]
place bias bias [expr {$middle - ([extent_of bias left] + [extent_of bias right]) / 2}] 230

select top cell
lassign [box values] left bottom right top

# where a route meets an OTA pin, in the OTA's own um
# Each point lies on the pin's Metal4 track above the OTA's Metal5 bus, where Metal5 is free for a via.
set access {
    inp   {265.9 120}
    inn   {286.3 130}
    outp  {349.5 80}
    outn  {364.5 70}
    vcm   {325.7 47.2}
    ib    {9.0 70}
    vdd   {156.0 60}
    vss   {165.2 60}
}

# The common-mode sense pins of every OTA join its own outputs on Metal5: sense pad, then output track.
set ties {
    {327.3 39.87 349.5}
    {324.9 54.57 364.5}
}

set otas {
    ota_in   {inp inp  inn inn   outp xp    outn xn    vcm vcm  ib ib_in   vdd vdd  vss vss}
    ota_fb   {inp outp inn outn  outp xn    outn xp    vcm vcm  ib ib_fb   vdd vdd  vss vss}
    ota_fwd  {inp xp   inn xn    outp outp  outn outn  vcm vcm  ib ib_fwd  vdd vdd  vss vss}
    ota_q    {inp outp inn outn  outp outn  outn outp  vcm vcm  ib ib_q    vdd vdd  vss vss}
}

# TopMetal1 runs up and down and TopMetal2 across, so two routes meet only where a via joins them.
# Neither crosses an array, whose plates and columns take both.
set half 1.0

proc stack {x y} {
    rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - $::half}] [expr {$y - $::half}] [expr {$x + $::half}] [expr {$y + $::half}]
}

proc junction {x y} {
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m6 [expr {$x - $::half}] [expr {$y - $::half}] [expr {$x + $::half}] [expr {$y + $::half}]
    rect m7 [expr {$x - $::half}] [expr {$y - $::half}] [expr {$x + $::half}] [expr {$y + $::half}]
}

proc vertical {x y1 y2} {
    rect m6 [expr {$x - $::half}] [expr {min($y1, $y2) - $::half}] [expr {$x + $::half}] [expr {max($y1, $y2) + $::half}]
}

proc horizontal {y x1 x2} {
    rect m7 [expr {min($x1, $x2) - $::half}] [expr {$y - $::half}] [expr {max($x1, $x2) + $::half}] [expr {$y + $::half}]
}

proc tie {x1 y x2} {
    foreach x [list $x1 $x2] {
        rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect m5 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# a route from a pad up or down to a line
proc drop {x y line} {
    vertical $x $y $line
    junction $x $line
}

# centre of a leaf's pin label, in the top's um
proc pin_at {instance pin} {
    lassign $::origin($instance) ox oy
    lassign $::label($::master($instance),$pin) x1 y1 x2 y2
    return [list [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + ($y1 + $y2) / 2}]]
}

# a leaf's Metal4 pin at its lower or upper end, up to TopMetal1
proc pin_stack {instance pin end} {
    lassign $::origin($instance) ox oy
    lassign $::label($::master($instance),$pin) x1 y1 x2 y2
    set x [expr {$ox + ($x1 + $x2) / 2}]
    set y [expr {$oy + ($end eq "lower" ? $y1 + 0.3 : $y2 - 0.3)}]
    stack $x $y
    return [list $x $y]
}

# a Metal4 pin on an array's side, led out sideways to x on Metal4 and up to TopMetal1 there
proc pin_out {instance pin x} {
    lassign [pin_at $instance $pin] from y
    rect m4 [expr {min($from, $x)}] [expr {$y - 0.15}] [expr {max($from, $x)}] [expr {$y + 0.15}]
    stack $x $y
    return [list $x $y]
}

# pins of the OTAs
foreach {name nets} $otas {
    lassign $origin($name) ox oy
    foreach {pin net} $nets {
        lassign [dict get $access $pin] x y
        set x [expr {$ox + $x}]
        set y [expr {$oy + $y}]
        stack $x $y
        lappend pins($net) [list $x $y]
    }
    foreach sense $ties {
        lassign $sense x1 y x2
        tie [expr {$ox + $x1}] [expr {$oy + $y}] [expr {$ox + $x2}]
    }
}

# pins of the arrays
# The p and n pins are TopMetal2 on each array's upper edge. Each leaves it upward, falls to TopMetal1
# clear of the array's plates, and rises to its node's line in the channel.
foreach {name nets} {cap_x {p xp n xn} cap_y {p outp n outn}} {
    foreach {pin net} $nets {
        lassign [pin_at $name $pin] x y
        set y [expr {$channel_floor + 3.5}]
        rect m7 [expr {$x - $half}] [expr {$channel_floor - 1}] [expr {$x + $half}] $y
        junction $x $y
        lappend pins($net) [list $x $y]
    }
}

# channel between the rows of OTAs
# Each pair of nodes lies between two vss shields at equal spaces, so that p and n see the same neighbours.
set channel {
    shield  141
    xp      146.5
    xn      151.5
    shield  157
    outp    162.5
    outn    167.5
    shield  173
    vcm     179
}
set pairs {{xp xn} {outp outn}}

# The arrays' vcm pins on their right sides are led out 3 um and rise to the channel.
foreach name {cap_x cap_y} {
    lassign [pin_at $name vcm] x
    lappend pins(vcm) [pin_out $name vcm [expr {$x + 3.3}]]
}

foreach {net y} $channel {
    if {$net eq "shield"} {
        continue
    }
    set xs {}
    foreach pin $pins($net) {
        lassign $pin x py
        drop $x $py $y
        lappend xs $x
    }
    set extent($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# The two nets of a pair get one extent, so that their lines are mirror images.
foreach pair $pairs {
    set ends [concat {*}[lmap net $pair {set extent($net)}]]
    foreach net $pair {
        set extent($net) [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
}

# supplies
# Two rings around the blocks, vss inside vdd, with TopMetal2 across and TopMetal1 up the sides. The lower
# side leaves room below the arrays for the trim lines. The pins of the macro lie outside the rings.
set ring {vss 12 vdd 20}
set below 18
set edge 26
foreach {net offset} $ring {
    set x1 [expr {$left - $offset}]
    set x2 [expr {$right + $offset}]
    set y1 [expr {$bottom - $offset - $below}]
    set y2 [expr {$top + $offset}]
    set rail($net) [list $x1 $y1 $x2 $y2]
    horizontal $y1 $x1 $x2
    horizontal $y2 $x1 $x2
    vertical $x1 $y1 $y2
    vertical $x2 $y1 $y2
    foreach x [list $x1 $x2] {
        foreach y [list $y1 $y2] {
            junction $x $y
        }
    }
}
set outer [expr {$left - $edge}]
set far [expr {$right + $edge}]
set base [expr {$bottom - $below - $edge}]

# Inputs come in on the left edge and outputs leave on the right, each on a line of TopMetal2.
set extent(vcm) [list $outer [lindex $extent(vcm) 1]]
foreach net {outp outn} {
    set extent($net) [list [lindex $extent($net) 0] $far]
}
foreach {net y} $channel {
    if {$net ne "shield"} {
        horizontal $y {*}$extent($net)
    }
}
foreach net {inp inn} {
    lassign [lindex $pins($net) 0] x y
    junction $x $y
    horizontal $y $outer $x
}

# bias currents
# Each output of the bank falls to a line of its own below it, which runs across the upper OTAs to the
# Metal4 track of its OTA's bias pin.
set bank {
    ib1  ib_in   196
    ib2  ib_fb   201
    ib3  ib_fwd  206
    ib4  ib_q    211
}
foreach {pin net line} $bank {
    lassign [pin_stack bias $pin lower] x y
    drop $x $y $line
    lassign [lindex $pins($net) 0] to pin_y
    drop $to $pin_y $line
    horizontal $line $x $to
}
lassign [pin_stack bias ibias upper] x y
drop $x $y 330
horizontal 330 $outer $x
set pins(ibias) [list [list $outer 330]]

# Each OTA's supplies fall to the ring on its own side of the channel.
foreach net {vdd vss} {
    lassign $rail($net) x1 y1 x2 y2
    foreach pin $pins($net) {
        lassign $pin x y
        drop $x $y [expr {$y < 150 ? $y1 : $y2}]
    }
}

# The bank's vss and its vdd, which no device uses, rise over the bank to the rings above it.
lassign [pin_stack bias vss upper] x y
drop $x $y [lindex $rail(vss) 3]
lassign [pin_stack bias vdd upper] x y
drop $x $y [lindex $rail(vdd) 3]

# The arrays' vdd pins are led out beside their vcm pins and fall to the ring below.
foreach name {cap_x cap_y} {
    lassign [pin_at $name vdd] x
    lassign [pin_out $name vdd [expr {$x + 3.3}]] x y
    drop $x $y [lindex $rail(vdd) 1]
}

# trim code
# The trim and vss pins on each array's left side fan out on Metal4 to their own columns of TopMetal1.
# vss falls to the ring, and each trim bit to a line below the arrays that joins both arrays to the
# bit's pin on the lower edge of the macro.
set fans {}
foreach name {cap_x cap_y} {
    set x [expr {[lindex $origin($name) 0] + [extent_of $name left] - 30}]
    lappend fans $name [list vss $x trim3 [expr {$x + 6}] trim2 [expr {$x + 12}] trim1 [expr {$x + 18}] trim0 [expr {$x + 24}]]
}
set lines {}
foreach pin {trim3 trim2 trim1 trim0} step {6 11 16 21} {
    lappend lines $pin [expr {$bottom - $step}]
}
foreach {name fan} $fans {
    foreach {pin x} $fan {
        lassign [pin_out $name $pin $x] x y
        if {$pin eq "vss"} {
            drop $x $y [lindex $rail(vss) 1]
        } else {
            drop $x $y [dict get $lines $pin]
            lappend columns($pin) $x
        }
    }
}
foreach {pin y} $lines {
    horizontal $y {*}$columns($pin)
    vertical [lindex $columns($pin) 0] $y $base
}

# The shields run from side to side of the vss ring.
lassign $rail(vss) x1 y1 x2 y2
foreach {net y} $channel {
    if {$net eq "shield"} {
        horizontal $y $x1 $x2
        junction $x1 $y
        junction $x2 $y
    }
}

# pins of the macro, labelled at the edges
# Inputs and the references sit on the left edge, outputs on the right, the trim bits on the lower edge
# and the supplies at the lower left corner of their rings.
proc pin {net layer x y} {
    box values [snap [expr {$x - 0.5}]]um [snap [expr {$y - 0.5}]]um [snap [expr {$x + 0.5}]]um [snap [expr {$y + 0.5}]]um
    label $net c $layer
    port make
}
foreach net {inp inn ibias} {
    pin $net m7 [expr {$outer + 0.5}] [lindex $pins($net) 0 1]
}
pin vcm m7 [expr {$outer + 0.5}] [dict get $channel vcm]
foreach net {outp outn} {
    pin $net m7 [expr {$far - 0.5}] [dict get $channel $net]
}
foreach {net y} $lines {
    pin $net m6 [lindex $columns($net) 0] [expr {$base - $half + 0.5}]
}
foreach net {vdd vss} {
    lassign $rail($net) x1 y1
    pin $net m7 [expr {$x1 + 2}] $y1
    port use [expr {$net eq "vdd" ? "power" : "ground"}]
}

# The nets between blocks are labelled too, though not pins, so that an extraction of the routes names them.
foreach net {xp xn} {
    set x [lindex $extent($net) 0]
    set y [dict get $channel $net]
    box values [snap [expr {$x - 0.5}]]um [snap [expr {$y - 0.5}]]um [snap [expr {$x + 0.5}]]um [snap [expr {$y + 0.5}]]um
    label $net c m7
}
foreach {pin net line} $bank {
    lassign [lindex $pins($net) 0] x
    box values [snap [expr {$x - 0.5}]]um [snap [expr {$line - 0.5}]]um [snap [expr {$x + 0.5}]]um [snap [expr {$line + 0.5}]]um
    label $net c m7
}

file mkdir build/layout
gds write build/layout/durabiquad.gds

# abstract for a chip's placement, every shape but the pins hidden under obstructions
lef write build/layout/durabiquad.lef -hide
quit -noprompt
