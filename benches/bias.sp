bias bank, each output current over ibias, with the outputs on OTA bias diodes and at both ends of their range

* supply and one PTAT bias current for each bank
vsupply vdd 0 {vdd}
bbiasdiode vdd feeddiode i=10n*(temper+273.15)/300.15
vsensediode feeddiode ibiasdiode 0
bbiaslow vdd feedlow i=10n*(temper+273.15)/300.15
vsenselow feedlow ibiaslow 0
bbiashigh vdd feedhigh i=10n*(temper+273.15)/300.15
vsensehigh feedhigh ibiashigh 0

xdiode ibiasdiode diode1 diode2 diode3 diode4 vdd 0 bias
xlow ibiaslow low1 low2 low3 low4 vdd 0 bias
xhigh ibiashigh high1 high2 high3 high4 vdd 0 bias

* the bias diode XPD of each OTA
vdiode1 diode1 load1 0
vdiode2 diode2 load2 0
vdiode3 diode3 load3 0
vdiode4 diode4 load4 0
xpd1 load1 load1 vdd vdd sg13_lv_pmos w=2u l=50u
xpd2 load2 load2 vdd vdd sg13_lv_pmos w=2u l=50u
xpd3 load3 load3 vdd vdd sg13_lv_pmos w=2u l=50u
xpd4 load4 load4 vdd vdd sg13_lv_pmos w=2u l=50u

* The diodes sit at 0.454 V at slow_cold and 0.782 V at fast_hot (diode_v of this bench, signoff run
* signoff/bias.toml), so the outputs are also held just beyond those ends at every corner.
vlow1 low1 0 0.45
vlow2 low2 0 0.45
vlow3 low3 0 0.45
vlow4 low4 0 0.45
vhigh1 high1 0 0.79
vhigh2 high2 0 0.79
vhigh3 high3 0 0.79
vhigh4 high4 0 0.79

.control
set num_threads=1
op
let diode_v = v(diode1)
print diode_v
foreach bank diode low high
    foreach output 1 2 3 4
        let copy = -i(v$bank$output)/i(vsense$bank)
        print copy
    end
end
.endc
.end
