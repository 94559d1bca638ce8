# node y: Cnom of 16 pF a side, 2 pF of it the converter's, in units of 0.53345 pF
set cell cap_y
set unit 18.805
# the floating and fixed parts, sized in cells/cap_y.spice
set parts {a 6.61 b 6.61 f+ 4.0 f- 4.0}

# left half from the top, outermost column first, p above the bank and n below it
set placement {
    {3+ 3+ f+ A }
    {3+ 2+ F+ A }
    {3+ 2+ 1+ 0+}
    bank
    {3- 2- 1- b }
    {3- 2- F- B }
    {3- 3- D  B }
}

# bits of the switch bank from the left
set order {3 1 0 2}

source layout/array.tcl
