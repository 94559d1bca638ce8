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

* Route capacitances of the drawn top: the flat extraction of the macro less each leaf's own, from
* layout/routes.py. A route's coupling to a leaf's inner net or to a quiet net counts as a load to vss, and
* the couplings between the nodes stay.
.subckt routes inp inn outp outn xp xn vcm ibias ib_in ib_fb ib_fwd ib_q vss
cvcm_vss vcm vss 211.586f $ make routes on the layout of 0c76386
coutn_vss outn vss 156.204f $ make routes on the layout of 0c76386
coutp_vss outp vss 151.950f $ make routes on the layout of 0c76386
cxn_vss xn vss 97.837f $ make routes on the layout of 0c76386
cxp_vss xp vss 94.801f $ make routes on the layout of 0c76386
cib_in_vss ib_in vss 90.676f $ make routes on the layout of 0c76386
cib_fb_vss ib_fb vss 88.101f $ make routes on the layout of 0c76386
coutn_outp outn outp 65.554f $ make routes on the layout of 0c76386
cibias_vss ibias vss 61.656f $ make routes on the layout of 0c76386
cxn_xp xn xp 51.596f $ make routes on the layout of 0c76386
cib_fwd_vss ib_fwd vss 47.652f $ make routes on the layout of 0c76386
cib_q_vss ib_q vss 44.780f $ make routes on the layout of 0c76386
cinn_vss inn vss 22.695f $ make routes on the layout of 0c76386
cinp_vss inp vss 21.553f $ make routes on the layout of 0c76386
coutn_xn outn xn 0.497f $ make routes on the layout of 0c76386
coutn_xp outn xp 0.475f $ make routes on the layout of 0c76386
coutp_xn outp xn 0.452f $ make routes on the layout of 0c76386
coutp_xp outp xp 0.452f $ make routes on the layout of 0c76386
cinn_inp inn inp 0.269f $ make routes on the layout of 0c76386
* 1 couplings below 0.01 fF left out, 0.0000 fF in all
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
