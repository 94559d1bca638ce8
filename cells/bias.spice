.subckt bias ibias ib1 ib2 ib3 ib4 vdd vss

* Each branch is a self-cascode pair with a shared gate. The upper device, 200 times the W/L,
* holds the rail device's drain at 4 kT/q or more, so the rail device stays saturated and the
* output current barely moves with the output voltage. vdd is not used inside the cell.
* The rail devices stop near 300 um2 of gate because their gate current at ff and 70 C already
* takes about 0.55% of the bias current each, 2.7% for the five, which the diode does not see, so
* every copy runs 1.5 to 1.9% low there (signoff run signoff/bias.toml, fast_hot).

* diode
XND1 tap0 ibias vss vss sg13_lv_nmos w=2u l=150u $ 300 um2 for matching, W/L 1/75 lifts the gate so the tap reaches 4 kT/q
XND2 ibias ibias tap0 vss sg13_lv_nmos w=16u l=6u $ W/L 200 times XND1 sets the tap near 0.14 V

* outputs
XN11 tap1 ibias vss vss sg13_lv_nmos w=2u l=150u $ as XND1, 1:1 copy
XN12 ib1 ibias tap1 vss sg13_lv_nmos w=16u l=6u $ as XND2
XN21 tap2 ibias vss vss sg13_lv_nmos w=2u l=150u $ as XND1
XN22 ib2 ibias tap2 vss sg13_lv_nmos w=16u l=6u $ as XND2
XN31 tap3 ibias vss vss sg13_lv_nmos w=2u l=150u $ as XND1
XN32 ib3 ibias tap3 vss sg13_lv_nmos w=16u l=6u $ as XND2
XN41 tap4 ibias vss vss sg13_lv_nmos w=2u l=150u $ as XND1
XN42 ib4 ibias tap4 vss sg13_lv_nmos w=16u l=6u $ as XND2

.ends bias
