.subckt durabiquad inp inn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn xp xn xp xn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd vss durabiquad_core
xwires inp inn outp outn xp xn ibias vcm vss wires
.ends durabiquad

* The common-mode sense inputs of the two OTAs on each node come out as pins of their own, so a bench
* can break both loops of a node at one place. durabiquad ties them to the nodes.
.subckt durabiquad_core inp inn outp outn xp xn sensexp sensexn senseyp senseyn vcm ibias trim3 trim2 trim1 trim0 vdd vss

* bias
xbias ibias ib_in ib_fb ib_fwd ib_q vdd vss bias
xbias_wires ib_in ib_fb ib_fwd ib_q vss bias_wires

* node x
xota_in inp inn xp xn sensexp sensexn vcm ib_in vdd vss ota
xota_fb outp outn xn xp sensexn sensexp vcm ib_fb vdd vss ota
xcap_x xp xn vcm trim3 trim2 trim1 trim0 vdd vss cap_x

* node y
xota_fwd xp xn outp outn senseyp senseyn vcm ib_fwd vdd vss ota
xota_q outp outn outn outp senseyn senseyp vcm ib_q vdd vss ota
xcap_y outp outn vcm trim3 trim2 trim1 trim0 vdd vss cap_y

.ends durabiquad_core

* Estimated wire loads of the nets between blocks, to be dropped where a block is drawn and extracted.
* Each value is about 0.1 fF/um of Metal2 over a route of the length the floorplan gives the net.
.subckt wires inp inn outp outn xp xn ibias vcm vss
cinp inp vss 20f $ pad side to two wells of ota_in
cinn inn vss 20f $ as cinp
cxp xp vss 60f $ ota_in, ota_fb, ota_fwd wells and cap_x, about 600 um
cxn xn vss 60f $ as cxp
coutp outp vss 60f $ ota_fwd, ota_q, ota_fb wells, cap_y and the output pin
coutn outn vss 60f $ as coutp
cibias ibias vss 20f $ bias pin to the bank
cvcm vcm vss 100f $ pin to the four OTAs and the 16 switch pairs of both arrays, about 1000 um
.ends wires

* The four bias currents run inside the core, so their loads sit in it and are dropped with the others.
.subckt bias_wires ib_in ib_fb ib_fwd ib_q vss
cib_in ib_in vss 40f $ bank to ota_in, about 400 um
cib_fb ib_fb vss 40f $ as cib_in
cib_fwd ib_fwd vss 40f $ as cib_in
cib_q ib_q vss 40f $ as cib_in
.ends bias_wires
