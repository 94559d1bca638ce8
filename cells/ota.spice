.subckt ota inp inn outp outn senp senn vcm ib vdd vss

* bias diodes
* The bias bank sinks 10 nA from ib. Every pMOS current source hangs on that diode, and a
* copy of it sets the gate of the input devices.
XPD ib ib vdd vdd sg13_lv_pmos w=2u l=50u $ 100 um2, W/L 0.04 is the unit every pMOS source is scaled from
XPG gate ib vdd vdd sg13_lv_pmos w=2u l=50u $ 1:1 copy feeding the gate diode
XNG1 gate_tap gate vss vss sg13_lv_nmos w=2u l=200u $ W/L 0.01 puts the gate near 0.15 V at ff and 70 C, so the tap clears 4 kT/q
XNG2 gate gate gate_tap vss sg13_lv_nmos w=20u l=10u $ W/L 200 times XNG1

* split tails
* Each input device has a tail of its own, and the degeneration resistor joins the two sources of a pair.
XT1P source1p ib vdd vdd sg13_lv_pmos w=0.9u l=140u $ W/L 0.16 of XPD for 1.7 nA, 126 um2 for matching
XT1N source1n ib vdd vdd sg13_lv_pmos w=0.9u l=140u $ as XT1P
XT2P source2p ib vdd vdd sg13_lv_pmos w=0.9u l=140u $ as XT1P
XT2N source2n ib vdd vdd sg13_lv_pmos w=0.9u l=140u $ as XT1P

* bulk-driven input
* Pair 1 has the small device on inp, pair 2 the large one, so the two pairs are offset in opposite
* directions and their third-order terms cancel. The devices on inp share the n-well inp, those on inn
* the n-well inn.
XM1P drainp gate source1p inp sg13_lv_pmos w=2u l=15u ng=2 $ small device, two 1 um fingers, 30 um2, long for matching and low flicker noise
XM1N drainn gate source1n inn sg13_lv_pmos w=10u l=15u ng=10 $ large device, ten 1 um fingers, ratio 5 sets the cancellation with the degeneration
XM2P drainp gate source2p inp sg13_lv_pmos w=10u l=15u ng=10 $ as XM1N
XM2N drainn gate source2n inn sg13_lv_pmos w=2u l=15u ng=2 $ as XM1P

* degeneration
XR1 source1p source1n vss rhigh w=0.5u l=507u $ 1.5 Mohm, with the width ratio 5 it places the cancellation at 200 mVpp
XR2 source2p source2n vss rhigh w=0.5u l=507u $ as XR1

* nMOS loads
* Every nMOS self-cascode below is the same unit. The rail device's W/L of 1/400 lifts the diode's
* gate near 0.16 V at ff and 70 C, and the upper device, 200 times its W/L, then holds the tap above 4 kT/q.
XNDP1 drainp_tap drainp vss vss sg13_lv_nmos w=1u l=400u $ 400 um2, a 1% mirror error is 1.9 mV at the input
XNDP2 drainp drainp drainp_tap vss sg13_lv_nmos w=5u l=10u $ W/L 200 times the rail device
XNDN1 drainn_tap drainn vss vss sg13_lv_nmos w=1u l=400u $ as XNDP1
XNDN2 drainn drainn drainn_tap vss sg13_lv_nmos w=5u l=10u $ as XNDP2

* direct outputs
XNOP1 sinkp_tap drainp vss vss sg13_lv_nmos w=1u l=400u $ 1:1 copy of the load
XNOP2 outp drainp sinkp_tap vss sg13_lv_nmos w=5u l=10u $ as XNDP2
XNON1 sinkn_tap drainn vss vss sg13_lv_nmos w=1u l=400u $ as XNOP1
XNON2 outn drainn sinkn_tap vss sg13_lv_nmos w=5u l=10u $ as XNDP2

* copies to the pMOS mirrors
XNCP1 copyp_tap drainp vss vss sg13_lv_nmos w=1u l=400u $ as XNOP1
XNCP2 mirrorp drainp copyp_tap vss sg13_lv_nmos w=5u l=10u $ as XNDP2
XNCN1 copyn_tap drainn vss vss sg13_lv_nmos w=1u l=400u $ as XNOP1
XNCN2 mirrorn drainn copyn_tap vss sg13_lv_nmos w=5u l=10u $ as XNDP2

* pMOS mirrors
* The pMOS gate sits far enough from the rail for a W/L of 0.04 to keep the tap above 4 kT/q.
XPMP1 mirrorp_tap mirrorp vdd vdd sg13_lv_pmos w=4u l=100u $ 400 um2, as the nMOS unit
XPMP2 mirrorp mirrorp mirrorp_tap vdd sg13_lv_pmos w=16u l=2u $ W/L 200 times the rail device
XPMN1 mirrorn_tap mirrorn vdd vdd sg13_lv_pmos w=4u l=100u $ as XPMP1
XPMN2 mirrorn mirrorn mirrorn_tap vdd sg13_lv_pmos w=16u l=2u $ as XPMP2

* crossed outputs
* The pMOS outputs copy 0.6 of the current, so the common-mode loop supplies the other 40% and can
* move the output either way. With the loop turned off an output sinks 0.4 of the branch current,
* which sets the slew from the high rail at start-up. The ratio is set by width, since the threshold
* of these devices moves with length differently from corner to corner.
XPOP1 sourcep_tap mirrorn vdd vdd sg13_lv_pmos w=2.4u l=100u $ 0.6 of XPMN1
XPOP2 outp mirrorn sourcep_tap vdd sg13_lv_pmos w=9.6u l=2u $ 0.6 of XPMN2
XPON1 sourcen_tap mirrorp vdd vdd sg13_lv_pmos w=2.4u l=100u $ as XPOP1
XPON2 outn mirrorp sourcen_tap vdd sg13_lv_pmos w=9.6u l=2u $ as XPOP2

* common-mode loop tails
* Each tail is one nMOS unit on drainp and one on drainn, so it follows the output branch at every
* corner and its sum does not move with the differential signal.
XCT1P tail1p_tap drainp vss vss sg13_lv_nmos w=1u l=400u $ the nMOS unit
XCT1P2 cm_tail1 drainp tail1p_tap vss sg13_lv_nmos w=5u l=10u $ as XNDP2
XCT1N tail1n_tap drainn vss vss sg13_lv_nmos w=1u l=400u $ the nMOS unit
XCT1N2 cm_tail1 drainn tail1n_tap vss sg13_lv_nmos w=5u l=10u $ as XNDP2
XCT2P tail2p_tap drainp vss vss sg13_lv_nmos w=1u l=400u $ the nMOS unit
XCT2P2 cm_tail2 drainp tail2p_tap vss sg13_lv_nmos w=5u l=10u $ as XNDP2
XCT2N tail2n_tap drainn vss vss sg13_lv_nmos w=1u l=400u $ the nMOS unit
XCT2N2 cm_tail2 drainn tail2n_tap vss sg13_lv_nmos w=5u l=10u $ as XNDP2

* common-mode pairs
* Two nMOS pairs compare senp and senn each with vcm. Each pair sits at balance, so the swing of
* one side adds nothing to the sum of the two sense halves.
XCSP cm_sense senp cm_tail1 vss sg13_lv_nmos w=2u l=10u $ short for a pole far above the loop's crossover
XCVP cm_control vcm cm_tail1 vss sg13_lv_nmos w=2u l=10u $ as XCSP
XCSN cm_sense senn cm_tail2 vss sg13_lv_nmos w=2u l=10u $ as XCSP
XCVN cm_control vcm cm_tail2 vss sg13_lv_nmos w=2u l=10u $ as XCSP

* common-mode load
* Each side is a diode with a cross-coupled device of 2/3 its size, which cancels 2/3 of the diodes'
* conductance to a difference between the sides. The outputs can then draw the share they need while
* the pairs move only a fifth as far from balance as with plain diodes. A rise of the common mode
* turns the outputs down. The devices are short to keep the pole at cm_control far above the crossover,
* and every ratio is a count of 0.5 um fingers, since the threshold of narrow devices moves with width
* differently from corner to corner.
XPCS cm_sense cm_sense vdd vdd sg13_lv_pmos w=3u l=10u ng=6 $ diode of the sense halves, six fingers
XPCC cm_control cm_control vdd vdd sg13_lv_pmos w=3u l=10u ng=6 $ diode of the vcm halves, as XPCS
XPXS cm_sense cm_control vdd vdd sg13_lv_pmos w=2u l=10u ng=4 $ cross-coupled, four fingers, 2/3 of the diode
XPXC cm_control cm_sense vdd vdd sg13_lv_pmos w=2u l=10u ng=4 $ as XPXS
XPCP outp cm_control vdd vdd sg13_lv_pmos w=1u l=10u ng=2 $ two fingers, 0.4 of the branch current at balance
XPCN outn cm_control vdd vdd sg13_lv_pmos w=1u l=10u ng=2 $ as XPCP

.ends ota
