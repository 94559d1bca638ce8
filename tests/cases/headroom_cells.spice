* two stages of a small bulk-driven cell, each with a diode-connected self-cascode load

.subckt stage inp inn outp outn bias vdd vss
xtp sourcep bias vdd vdd sg13_lv_pmos w=1u l=50u
xtn sourcen bias vdd vdd sg13_lv_pmos w=1u l=50u
xinp drainp vss sourcep inp sg13_lv_pmos w=2u l=15u $ bulk-driven
xinn drainn vss sourcen inn sg13_lv_pmos w=2u l=15u
xr sourcep sourcen vss rhigh w=0.5u l=100u
xlp1 tapp drainp vss vss sg13_lv_nmos w=1u l=400u
xlp2 drainp drainp tapp vss sg13_lv_nmos w=5u l=10u $ upper device of the diode
xln1 tapn drainn vss vss
+ sg13_lv_nmos w=1u l=400u
xln2 drainn drainn tapn vss sg13_lv_nmos w=5u l=10u
xop1 sinkp drainp vss vss sg13_lv_nmos w=1u l=400u
xop2 outp drainp sinkp vss sg13_lv_nmos w=5u l=10u
xon1 sinkn drainn vss vss sg13_lv_nmos w=1u l=400u
xon2 outn drainn sinkn vss sg13_lv_nmos w=5u l=10u
xdummy vss vdd vss vss sg13_lv_nmos w=1u l=400u $ dummy, gate on the other rail
.ends stage

.subckt bank ibias bias vdd vss
xd bias bias vdd vdd sg13_lv_pmos w=2u l=50u $ diode on the rail, saturated
xn1 bias ibias vss vss sg13_lv_nmos w=2u l=50u
.ends bank

.subckt chain inp inn outp outn ibias vdd vss
xbank ibias bias vdd vss bank
xfirst inp inn midp midn bias vdd vss stage
xsecond midp midn outp outn bias vdd vss stage
.ends chain
