.subckt durabiquad inp inn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd vss
xcore inp inn outp outn xp xn xp xn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd vss ib_in ib_fb ib_fwd ib_q durabiquad_core
.ends durabiquad

* The common-mode sense inputs of the two OTAs on each node come out as pins of their own, so a bench
* can break both loops of a node at one place. durabiquad ties them to the nodes. The four bias currents
* come out too, so that the benches' view can load their routes.
.subckt durabiquad_core inp inn outp outn xp xn sensexp sensexn senseyp senseyn vcm ibias trim3 trim2 trim1 trim0 vdd vss ib_in ib_fb ib_fwd ib_q

* bias
xbias ibias ib_in ib_fb ib_fwd ib_q vdd vss bias

* node x
xota_in inp inn xp xn sensexp sensexn vcm ib_in vdd vss ota
xota_fb outp outn xn xp sensexn sensexp vcm ib_fb vdd vss ota
xcap_x xp xn vcm trim3 trim2 trim1 trim0 vdd vss cap_x

* node y
xota_fwd xp xn outp outn senseyp senseyn vcm ib_fwd vdd vss ota
xota_q outp outn outn outp senseyn senseyp vcm ib_q vdd vss ota
xcap_y outp outn vcm trim3 trim2 trim1 trim0 vdd vss cap_y

.ends durabiquad_core
