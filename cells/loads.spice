* The benches simulate the drawn macro with the capacitance of its routes and the junctions of the input
* wells, which no extraction of a leaf holds. durabiquad itself holds only what is drawn, since LVS refuses
* an ideal element.
.subckt durabiquad_loaded inp inn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn xp xn xp xn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd vss ib_in ib_fb ib_fwd ib_q durabiquad_core
xroutes inp inn outp outn xp xn vcm ibias ib_in ib_fb ib_fwd ib_q vss routes
xwells inp inn outp outn xp xn vss wells
.ends durabiquad_loaded

.subckt durabiquad_core_loaded inp inn outp outn xp xn sensexp sensexn senseyp senseyn vcm ibias trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn xp xn sensexp sensexn senseyp senseyn vcm ibias trim3 trim2 trim1 trim0 vdd vss ib_in ib_fb ib_fwd ib_q durabiquad_core
xroutes inp inn outp outn xp xn vcm ibias ib_in ib_fb ib_fwd ib_q vss routes
xwells inp inn outp outn xp xn vss wells
.ends durabiquad_core_loaded

* Estimated wire loads of the nets between blocks, until the top is drawn and extracted.
* Each value is about 0.1 fF/um of Metal2 over a route of the length the floorplan gives the net.
.subckt routes inp inn outp outn xp xn vcm ibias ib_in ib_fb ib_fwd ib_q vss
cinp inp vss 20f $ pad side to two wells of ota_in
cinn inn vss 20f $ as cinp
cxp xp vss 60f $ ota_in, ota_fb, ota_fwd wells and cap_x, about 600 um
cxn xn vss 60f $ as cxp
coutp outp vss 60f $ ota_fwd, ota_q, ota_fb wells, cap_y and the output pin
coutn outn vss 60f $ as coutp
cvcm vcm vss 100f $ pin to the four OTAs and the 16 switch pairs of both arrays, about 1000 um
cibias ibias vss 20f $ bias pin to the bank
cib_in ib_in vss 40f $ bank to ota_in, about 400 um
cib_fb ib_fb vss 40f $ as cib_in
cib_fwd ib_fwd vss 40f $ as cib_in
cib_q ib_q vss 40f $ as cib_in
.ends routes

* The extraction of a drawn OTA holds no n-well junction, so each input well gets the kit's n-well to
* substrate diode here. A well is two islands of 22.7 by 18.4 um in the drawn OTA, and w, l and mf give its
* drawn area of 835.36 um2 and perimeter of 164.4 um.
.subckt wells inp inn outp outn xp xn vss
xwell_inp inp vss ddnwpsub w=22.7u l=18.4u mf=2 $ ota_in's inp well, 116 fF at 0.5 V and 27 C, 3 pA at 70 C
xwell_inn inn vss ddnwpsub w=22.7u l=18.4u mf=2 $ ota_in's inn well, as xwell_inp
xwell_xp xp vss ddnwpsub w=22.7u l=18.4u mf=2 $ ota_fwd's inp well, as xwell_inp
xwell_xn xn vss ddnwpsub w=22.7u l=18.4u mf=2 $ ota_fwd's inn well, as xwell_inp
xwell_outp_fb outp vss ddnwpsub w=22.7u l=18.4u mf=2 $ ota_fb's inp well, as xwell_inp
xwell_outn_fb outn vss ddnwpsub w=22.7u l=18.4u mf=2 $ ota_fb's inn well, as xwell_inp
xwell_outp_q outp vss ddnwpsub w=22.7u l=18.4u mf=2 $ ota_q's inp well, as xwell_inp
xwell_outn_q outn vss ddnwpsub w=22.7u l=18.4u mf=2 $ ota_q's inn well, as xwell_inp
.ends wells
