gds readonly true
gds read ../layout/durabiquad.gds
load durabiquad
select top cell
extract all
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o durabiquad.spice
quit -noprompt
