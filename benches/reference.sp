durabiquad current of the vcm pin at codes 0 and 15
.include cells/durabiquad.spice
.include cells/loads.spice

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
bbias0 vdd ibias0 i=10n*(temper+273.15)/300.15
bbias15 vdd ibias15 i=10n*(temper+273.15)/300.15

* code 0
xfilter0 inp0 inn0 outp0 outn0 vcm0 ibias0 low low low low vdd 0 durabiquad_loaded
rreference0 reference pin0 1meg
vpin0 pin0 vcm0 0
rinputp0 reference inp0 10k
rinputn0 reference inn0 10k
rlow low 0 10k
cloadp0 outp0 0 2p
cloadn0 outn0 0 2p

* code 15
xfilter15 inp15 inn15 outp15 outn15 vcm15 ibias15 high high high high vdd 0 durabiquad_loaded
rreference15 reference pin15 1meg
vpin15 pin15 vcm15 0
rinputp15 reference inp15 10k
rinputn15 reference inn15 10k
rhigh high vdd 10k
cloadp15 outp15 0 2p
cloadn15 outn15 0 2p

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vpin0) i(vpin15) vcm0 vcm15
tran 50u 20m
meas tran pin0 avg i(vpin0) from=15m to=20m
meas tran pin15 avg i(vpin15) from=15m to=20m
let pin_na = -pin0*1e9
echo "* code 0, current out of the pin"
print pin_na
let pin_na = -pin15*1e9
echo "* code 15"
print pin_na
.endc
.end
