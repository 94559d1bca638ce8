durabiquad rejection of input common mode at 60 Hz, codes 0 and 15
.include cells/durabiquad.spice
.include cells/loads.spice

* Codes 0 and 15 bracket every code that the trim search holds, and the code sets the capacitance
* on both nodes that the common mode sees.

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
bbias0 vdd ibias0 i=10n*(temper+273.15)/300.15
bbias15 vdd ibias15 i=10n*(temper+273.15)/300.15

* inputs driven in phase through the source resistance
vinputp common_p 0 dc {vcm} ac 1
vinputn common_n 0 dc {vcm} ac 1

* code 0
xfilter0 inp0 inn0 outp0 outn0 vcm0 ibias0 low low low low vdd 0 durabiquad_loaded
rreference0 reference vcm0 1meg
rinputp0 common_p inp0 10k
rinputn0 common_n inn0 10k
rlow low 0 10k
cloadp0 outp0 0 2p
cloadn0 outn0 0 2p

* code 15
xfilter15 inp15 inn15 outp15 outn15 vcm15 ibias15 high high high high vdd 0 durabiquad_loaded
rreference15 reference vcm15 1meg
rinputp15 common_p inp15 10k
rinputn15 common_n inn15 10k
rhigh high vdd 10k
cloadp15 outp15 0 2p
cloadn15 outn15 0 2p

.control
set num_threads=1
save outp0 outn0 outp15 outn15 xfilter0.xp xfilter0.xn xfilter15.xp xfilter15.xn vcm0 vcm15

* A run that rhigh's wild iterations took to a false operating point still gives an AC answer, so the
* figures are printed only where nodes x and y of both filters hold their common mode within 25 mV of
* vcm and their difference within 100 mV.
op
let common_x0 = (v(xfilter0.xp) + v(xfilter0.xn)) / 2 - v(vcm0)
let common_y0 = (v(outp0) + v(outn0)) / 2 - v(vcm0)
let common_x15 = (v(xfilter15.xp) + v(xfilter15.xn)) / 2 - v(vcm15)
let common_y15 = (v(outp15) + v(outn15)) / 2 - v(vcm15)
let held_common = (abs(common_x0) lt 0.025) + (abs(common_y0) lt 0.025) + (abs(common_x15) lt 0.025) + (abs(common_y15) lt 0.025)
let difference_x0 = v(xfilter0.xp) - v(xfilter0.xn)
let difference_y0 = v(outp0) - v(outn0)
let difference_x15 = v(xfilter15.xp) - v(xfilter15.xn)
let difference_y15 = v(outp15) - v(outn15)
let held_difference = (abs(difference_x0) lt 0.1) + (abs(difference_y0) lt 0.1) + (abs(difference_x15) lt 0.1) + (abs(difference_y15) lt 0.1)

if held_common + held_difference eq 8
  ac lin 1 60 60
  let rejection_db = -db(v(outp0) - v(outn0))
  echo "* code 0, 1 V of input common mode over the differential output"
  print rejection_db
  let rejection_db = -db(v(outp15) - v(outn15))
  echo "* code 15"
  print rejection_db
else
  echo "operating point off balance, no figure"
end
.endc
.end
