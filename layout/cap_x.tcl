# node x: 32 pF a side at code 15 in units of 1.0668 pF, Cnom/30
set cell cap_x
set unit 26.615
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
