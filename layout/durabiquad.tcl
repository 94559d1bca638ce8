source layout/draw.tcl

# leaves as drawn
# The leaves are read without conversion, so the layers that rhigh_layers.py added to the OTA stay in it.
gds readonly true
foreach leaf {ota} {
    gds read build/layout/$leaf.gds
}
load durabiquad -silent

# placement: instance, cell and the place of the cell's origin, in um
# The upper OTAs sit 5 um right of the lower ones, so that no route of an upper OTA runs within 4 um of
# a route of the OTA below it on the same TopMetal1 track.
set placement {
    ota_in   ota     0    0
    ota_fb   ota     5  240
    ota_fwd  ota   780    0
    ota_q    ota   785  240
}
foreach {name cell x y} $placement {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
    set origin($name) [list $x $y]
}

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

# pins of the OTAs
# Every net's pins are listed as x and y of the TopMetal1 pad.
foreach {name nets} $otas {
    lassign $origin($name) ox oy
    foreach {pin net} $nets {
        lassign [dict get $access $pin] x y
        stack [expr {$ox + $x}] [expr {$oy + $y}]
        lappend pins($net) [list [expr {$ox + $x}] [expr {$oy + $y}]]
    }
    foreach sense $ties {
        lassign $sense x1 y x2
        tie [expr {$ox + $x1}] [expr {$oy + $y}] [expr {$ox + $x2}]
    }
}

# channel between the rows of OTAs
# Each pair of nodes lies between two vss shields at equal spaces, so that p and n see the same neighbours.
set channel {
    vss   141
    xp    146.5
    xn    151.5
    vss   157
    outp  162.5
    outn  167.5
    vss   173
    vcm   179
}
set pairs {{xp xn} {outp outn}}

# the nets of the channel, each from its pins to its trunk
foreach {net y} $channel {
    if {$net eq "vss"} {
        continue
    }
    set xs {}
    foreach pin $pins($net) {
        lassign $pin x py
        vertical $x $py $y
        junction $x $y
        lappend xs $x
    }
    set extent($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    set trunk($net) $y
}

# The two nets of a pair get one extent, so that their trunks are mirror images.
foreach pair $pairs {
    set ends [concat {*}[lmap net $pair {set extent($net)}]]
    foreach net $pair {
        set extent($net) [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
}
foreach {net y} $channel {
    if {$net ne "vss"} {
        horizontal $y {*}$extent($net)
    }
}

file mkdir build/layout
gds write build/layout/durabiquad.gds
quit -noprompt
