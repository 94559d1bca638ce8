# node x: Cnom of 32 pF a side, in units of 1.0668 pF
set cell cap_x
set unit 26.615
# the floating parts, sized in cells/cap_x.spice
set parts {a 7.49 b 7.49}

# left half from the top, outermost column first, p above the bank and n below it
set placement {
    {D  D  F+ F+ A }
    {3+ 3+ 2+ F+ A }
    {3+ 3+ 2+ 1+ 0+}
    bank
    {3- 3- 2- 1- b }
    {3- 3- 2- F- B }
    {D  D  F- F- B }
}

# bits of the switch bank from the left
set order {3 1 0 2}

source layout/array.tcl
