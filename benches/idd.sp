durabiquad supply current at code 8
.include cells/durabiquad.spice
.include cells/loads.spice

xfilter inp inn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd 0 durabiquad_loaded

* supplies and references
vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vcm 1meg
* The PTAT bias current is drawn from vdd, so it counts in the supply current.
bbias vdd ibias i=10n*(temper+273.15)/300.15

* inputs at the common mode through the source resistance
vcommon common 0 {vcm}
rinputp common inp 10k
rinputn common inn 10k

* trim code 8
rtrim3 trim3 vdd 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* sampling capacitors of the converter
cloadp outp 0 2p
cloadn outn 0 2p

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vsupply)
tran 50u 20m
meas tran supply avg i(vsupply) from=15m to=20m
let idd_ua = -supply*1e6
print idd_ua
.endc
.end
