cap_y capacitance of each side at codes 0 and 15, extracted
.include cells/cap_y.spice

* Each side is driven with half of a differential signal about vcm, so the floating part counts twice on
* each side, as in the filter. Each copy takes vcm through a reference resistor of its own, which carries
* no signal while the sides balance.
vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rcodehigh codehigh vdd 10k
rcodelow codelow 0 10k

* code 0
vp0 p0 0 dc {vcm} ac 0.5
vn0 n0 0 dc {vcm} ac 0.5 180
rreference0 reference vcm0 1meg
xarray0 p0 n0 vcm0 codelow codelow codelow codelow vdd 0 cap_y

* code 15
vp15 p15 0 dc {vcm} ac 0.5
vn15 n15 0 dc {vcm} ac 0.5 180
rreference15 reference vcm15 1meg
xarray15 p15 n15 vcm15 codehigh codehigh codehigh codehigh vdd 0 cap_y

* one unit of the array's size, so that Cnom follows the corner's capacitance
vunit unit 0 dc {vcm} ac 1
xunit unit 0 cap_cmim w=18.805u l=18.805u

* The converter's 2 pF on each side is counted as 0.125 Cnom, its share at typical, so that the law is
* judged on the array alone. A fixed 2 pF would move the figure by a tenth of its share of the node at the
* capacitor corners, a ratio that the converter's own capacitor brings to node y.

.control
set num_threads=1
ac lin 1 150 150
let omega = 2*pi*150
let nominal = 30*imag(-i(vunit)/v(unit))/omega
let cap_p0 = imag(-i(vp0)/v(p0))/omega
let cap_n0 = imag(-i(vn0)/v(n0))/omega
let cap_p15 = imag(-i(vp15)/v(p15))/omega
let cap_n15 = imag(-i(vn15)/v(n15))/omega
let cnom_pf = nominal*1e12
let cap_p0_pf = cap_p0*1e12
let cap_n0_pf = cap_n0*1e12
let cap_p15_pf = cap_p15*1e12
let cap_n15_pf = cap_n15*1e12
let law_p0 = 100*((cap_p0 + 0.125*nominal)/(0.75*nominal) - 1)
let law_n0 = 100*((cap_n0 + 0.125*nominal)/(0.75*nominal) - 1)
let law_p15 = 100*((cap_p15 + 0.125*nominal)/(1.25*nominal) - 1)
let law_n15 = 100*((cap_n15 + 0.125*nominal)/(1.25*nominal) - 1)
let balance0 = 200*(cap_p0 - cap_n0)/(cap_p0 + cap_n0)
let balance15 = 200*(cap_p15 - cap_n15)/(cap_p15 + cap_n15)
echo "cnom_pf = $&cnom_pf"
echo "cap_pf = $&cap_p0_pf"
echo "cap_pf = $&cap_n0_pf"
echo "cap_pf = $&cap_p15_pf"
echo "cap_pf = $&cap_n15_pf"
echo "law_pct = $&law_p0"
echo "law_pct = $&law_n0"
echo "law_pct = $&law_p15"
echo "law_pct = $&law_n15"
echo "balance_pct = $&balance0"
echo "balance_pct = $&balance15"
.endc
.end
