.subckt ota inp inn outp outn senp senn vcm ib vdd vss

* bias diodes
* The bias bank sinks 10 nA from ib. Every pMOS current source hangs on that diode, and a
* copy of it sets the gate of the input devices.
XPD ib ib vdd vdd sg13_lv_pmos w=2u l=50u $ 100 um2, W/L 0.04 is the unit every pMOS source is scaled from
XPG gate ib vdd vdd sg13_lv_pmos w=2u l=50u $ 1:1 copy feeding the gate diode
XNG1 gate_tap gate vss vss sg13_lv_nmos w=4u l=100u $ self-cascode diode, as the loads, so the input gates sit near 0.15 V
XNG2 gate gate gate_tap vss sg13_lv_nmos w=20u l=10u $ W/L 50 times XNG1

* split tails
* Each input device has a tail of its own, and the degeneration resistor joins the two sources of a pair.
XT1P source1p ib vdd vdd sg13_lv_pmos w=0.86u l=140u $ W/L 0.15 of XPD for 1.7 nA, 120 um2 for matching
XT1N source1n ib vdd vdd sg13_lv_pmos w=0.86u l=140u $ as XT1P
XT2P source2p ib vdd vdd sg13_lv_pmos w=0.86u l=140u $ as XT1P
XT2N source2n ib vdd vdd sg13_lv_pmos w=0.86u l=140u $ as XT1P

* bulk-driven input
* Pair 1 has the small device on inp, pair 2 the large one, so the two pairs are offset in opposite
* directions and their third-order terms cancel. The devices on inp share the n-well inp, those on inn
* the n-well inn.
XM1P drainp gate source1p inp sg13_lv_pmos w=2u l=15u $ small device, 30 um2, long for matching and low flicker noise
XM1N drainn gate source1n inn sg13_lv_pmos w=10u l=15u $ large device, width ratio 5 sets the cancellation with the degeneration
XM2P drainp gate source2p inp sg13_lv_pmos w=10u l=15u $ as XM1N
XM2N drainn gate source2n inn sg13_lv_pmos w=2u l=15u $ as XM1P

* degeneration
XR1 source1p source1n vss rhigh w=0.5u l=507u $ 1.5 Mohm, with the width ratio 5 it places the cancellation at 200 mVpp
XR2 source2p source2n vss rhigh w=0.5u l=507u $ as XR1

* nMOS loads
* In every self-cascode the rail device is the long one and the upper device, 50 times its W/L,
* holds the rail device's drain near 0.1 V.
XNDP1 drainp_tap drainp vss vss sg13_lv_nmos w=4u l=100u $ 400 um2, a 1% mirror error is 1.9 mV at the input
XNDP2 drainp drainp drainp_tap vss sg13_lv_nmos w=20u l=10u $ W/L 50 times the rail device
XNDN1 drainn_tap drainn vss vss sg13_lv_nmos w=4u l=100u $ as XNDP1
XNDN2 drainn drainn drainn_tap vss sg13_lv_nmos w=20u l=10u $ as XNDP2

* direct outputs
XNOP1 sinkp_tap drainp vss vss sg13_lv_nmos w=4u l=100u $ 1:1 copy of the load
XNOP2 outp drainp sinkp_tap vss sg13_lv_nmos w=20u l=10u $ as XNDP2
XNON1 sinkn_tap drainn vss vss sg13_lv_nmos w=4u l=100u $ as XNOP1
XNON2 outn drainn sinkn_tap vss sg13_lv_nmos w=20u l=10u $ as XNDP2

* copies to the pMOS mirrors
XNCP1 copyp_tap drainp vss vss sg13_lv_nmos w=4u l=100u $ as XNOP1
XNCP2 mirrorp drainp copyp_tap vss sg13_lv_nmos w=20u l=10u $ as XNDP2
XNCN1 copyn_tap drainn vss vss sg13_lv_nmos w=4u l=100u $ as XNOP1
XNCN2 mirrorn drainn copyn_tap vss sg13_lv_nmos w=20u l=10u $ as XNDP2

* pMOS mirrors
XPMP1 mirrorp_tap mirrorp vdd vdd sg13_lv_pmos w=4u l=100u $ 400 um2, as the nMOS loads
XPMP2 mirrorp mirrorp mirrorp_tap vdd sg13_lv_pmos w=20u l=10u $ W/L 50 times the rail device
XPMN1 mirrorn_tap mirrorn vdd vdd sg13_lv_pmos w=4u l=100u $ as XPMP1
XPMN2 mirrorn mirrorn mirrorn_tap vdd sg13_lv_pmos w=20u l=10u $ as XPMP2

* crossed outputs
* The pMOS outputs copy 0.85 of the current, so the common-mode loop supplies the other 15%
* and can move the output either way.
XPOP1 sourcep_tap mirrorn vdd vdd sg13_lv_pmos w=3.4u l=100u $ 0.85 of XPMN1
XPOP2 outp mirrorn sourcep_tap vdd sg13_lv_pmos w=17u l=10u $ 0.85 of XPMN2
XPON1 sourcen_tap mirrorp vdd vdd sg13_lv_pmos w=3.4u l=100u $ as XPOP1
XPON2 outn mirrorp sourcen_tap vdd sg13_lv_pmos w=17u l=10u $ as XPOP2

* common-mode loop
* Two nMOS pairs compare senp and senn each with vcm. The vcm halves feed the diode cm_control, whose
* copies source the missing 15% into the outputs and at most 30% with the whole tail current.
XCSP cm_sense senp cm_tail1 vss sg13_lv_nmos w=1u l=10u $ short for a pole far above the loop's crossover
XCVP cm_control vcm cm_tail1 vss sg13_lv_nmos w=1u l=10u $ as XCSP
XCT1 cm_tail1 gate vss vss sg13_lv_nmos w=0.9u l=100u $ about 2 nA from the gate diode
XCSN cm_sense senn cm_tail2 vss sg13_lv_nmos w=1u l=10u $ as XCSP
XCVN cm_control vcm cm_tail2 vss sg13_lv_nmos w=1u l=10u $ as XCSP
XCT2 cm_tail2 gate vss vss sg13_lv_nmos w=0.9u l=100u $ as XCT1
XPCS cm_sense cm_sense vdd vdd sg13_lv_pmos w=2u l=50u $ load of the sense halves, matches XPCC
XPCC cm_control cm_control vdd vdd sg13_lv_pmos w=2u l=50u $ diode, no integrating node in the loop
XPCP outp cm_control vdd vdd sg13_lv_pmos w=0.5u l=50u $ 0.25 of the diode, 0.5 nA at balance
XPCN outn cm_control vdd vdd sg13_lv_pmos w=0.5u l=50u $ as XPCP

.ends ota
