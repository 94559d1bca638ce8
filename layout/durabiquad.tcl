source layout/draw.tcl

# leaves as drawn
# The leaves are read without conversion, so the layers that rhigh_layers.py added to the OTA stay in it.
gds readonly true
foreach leaf {ota bias} {
    gds read build/layout/$leaf.gds
}

# the box of a pin's label in a leaf, in the leaf's own um
proc label_box {cell pin} {
    load $cell
    select top cell
    findlabel $pin
    return [box values]
}
foreach {cell pin} {bias ib1 bias ib2 bias ib3 bias ib4 bias ibias bias vdd bias vss} {
    set label($cell,$pin) [label_box $cell $pin]
}
load durabiquad -silent

# The pins of the macro lie this far outside the blocks, beyond the supply rings.
set edge 26

# placement: instance, cell and the place of the cell's origin, in um
# The upper OTAs sit 5 um right of the lower ones, so that no route of an upper OTA runs within 4 um of
# a route of the OTA below it on the same TopMetal1 track.
set placement {
    ota_in   ota     0    0
    ota_fb   ota     5  240
    ota_fwd  ota   780    0
    ota_q    ota   785  240
    bias     bias -190    0
}
foreach {name cell x y} $placement {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
    set origin($name) [list $x $y]
}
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

# a route from a pad up or down to a line, and along the line
proc drop {x y line} {
    vertical $x $y $line
    junction $x $line
}

# a leaf's Metal4 pin up to TopMetal1, at the end of the pin nearer the given edge
proc leaf_stack {instance cell pin edge} {
    lassign $::origin($instance) ox oy
    lassign $::label($cell,$pin) x1 y1 x2 y2
    set x [expr {$ox + ($x1 + $x2) / 2}]
    set y [expr {$oy + ($edge eq "bottom" ? $y1 + 0.3 : $y2 - 0.3)}]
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

# The two nets of a pair get one extent, so that their trunks are mirror images.
foreach pair $pairs {
    set ends [concat {*}[lmap net $pair {set extent($net)}]]
    foreach net $pair {
        set extent($net) [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
}

# Inputs come in on the left edge and outputs leave on the right, each on a line of TopMetal2.
set outer [expr {$left - $edge}]
set far [expr {$right + $edge}]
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
lassign [leaf_stack bias bias ibias top] x y
drop $x $y 100
horizontal 100 $outer $x
set pins(ibias) [list [list $outer 100]]

# bias currents
# Each output of the bank falls to a line of its own below the bank, which runs across to its OTA's pin.
set bank {
    ib1  ib_in   -10
    ib2  ib_fb   -22
    ib3  ib_fwd  -16
    ib4  ib_q    -28
}
foreach {pin net line} $bank {
    lassign [leaf_stack bias bias $pin bottom] x y
    drop $x $y $line
    lassign [lindex $pins($net) 0] to pin_y
    drop $to $pin_y $line
    horizontal $line $x $to
}

# supplies
# Two rings around the blocks, vss inside vdd, with TopMetal2 across and TopMetal1 up the sides.
set ring {vss 12 vdd 20}
foreach {net offset} $ring {
    set x1 [expr {$left - $offset}]
    set x2 [expr {$right + $offset}]
    set y1 [expr {$bottom - $offset}]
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

# Each OTA's supplies fall to the ring on its own side of the channel.
foreach net {vdd vss} {
    lassign $rail($net) x1 y1 x2 y2
    foreach pin $pins($net) {
        lassign $pin x y
        drop $x $y [expr {$y < 150 ? $y1 : $y2}]
    }
}

# The bank's vss falls to the ring below it, and its vdd, which no device uses, rises to the ring above.
lassign [leaf_stack bias bias vss bottom] x y
drop $x $y [lindex $rail(vss) 1]
lassign [leaf_stack bias bias vdd top] x y
drop $x $y [lindex $rail(vdd) 3]

# The shields run from side to side of the vss ring.
lassign $rail(vss) x1 y1 x2 y2
foreach {net y} $channel {
    if {$net eq "shield"} {
        horizontal $y $x1 $x2
        junction $x1 $y
        junction $x2 $y
    }
}

# pins of the macro, labelled on TopMetal2 at the edges
# Inputs and the references sit on the left edge, outputs on the right, and the supplies at the lower
# left corner of their rings.
proc pin {net x y} {
    box values [snap [expr {$x - 0.5}]]um [snap [expr {$y - 0.5}]]um [snap [expr {$x + 0.5}]]um [snap [expr {$y + 0.5}]]um
    label $net c m7
    port make
}
foreach net {inp inn ibias} {
    pin $net [expr {$outer + 0.5}] [lindex $pins($net) 0 1]
}
pin vcm [expr {$outer + 0.5}] [dict get $channel vcm]
foreach net {outp outn} {
    pin $net [expr {$far - 0.5}] [dict get $channel $net]
}
foreach net {vdd vss} {
    lassign $rail($net) x1 y1
    pin $net [expr {$x1 + 2}] $y1
    port use [expr {$net eq "vdd" ? "power" : "ground"}]
}

file mkdir build/layout
gds write build/layout/durabiquad.gds

# abstract for a chip's placement, every shape but the pins hidden under obstructions
lef write build/layout/durabiquad.lef -hide
quit -noprompt
