.subckt cap_y p n vcm trim3 trim2 trim1 trim0 vdd vss

* fixed grounded part
* The ADC's 2 pF sampling capacitor outside the cell completes the 0.2 Cnom of 3.2 pF per side, so by the
* law the cell holds 1.2 pF, two units and a quarter. The drawn array's plates and routes add 1.63% of the
* law to each side at code 0 and 0.65% at code 15 (signoff sim signoff/cap_y.toml array at tt, with a
* quarter-unit part). That capacitance stays at every code, as the part's does, so the part is 109 fF
* smaller, which takes 0.91% and 0.54% off each side. The bottom plates are on vss, which shorts their
* parasitic.
XCP1 p vss cap_cmim w=18.805u l=18.805u $ one unit of 0.53345 pF, Cnom/30 with the kit's 1.5 fF/um2 and 40 aF/um of perimeter
XCP2 p vss cap_cmim w=18.805u l=18.805u
XCPS p vss cap_cmim w=4u l=4u $ a quarter of a unit less 109 fF
XCN1 n vss cap_cmim w=18.805u l=18.805u
XCN2 n vss cap_cmim w=18.805u l=18.805u
XCNS n vss cap_cmim w=4u l=4u $ as XCPS

* floating part
* Two antiparallel halves give p and n the same plate parasitics. Each half is four units and an eighth.
XCF1U1 p n cap_cmim w=18.805u l=18.805u $ one unit of half of Cf, top plate on p
XCF1U2 p n cap_cmim w=18.805u l=18.805u
XCF1U3 p n cap_cmim w=18.805u l=18.805u
XCF1U4 p n cap_cmim w=18.805u l=18.805u
XCF1S p n cap_cmim w=6.61u l=6.61u $ an eighth of a unit
XCF2U1 n p cap_cmim w=18.805u l=18.805u $ as XCF1U1 with its top plate on n
XCF2U2 n p cap_cmim w=18.805u l=18.805u
XCF2U3 n p cap_cmim w=18.805u l=18.805u
XCF2U4 n p cap_cmim w=18.805u l=18.805u
XCF2S n p cap_cmim w=6.61u l=6.61u $ as XCF1S

* trim inverters
* The lv nMOS threshold falls with length, so the inverter nMOS is the short device here.
XNI3 trim3_bar trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length has the highest threshold and the least leakage
XPI3 trim3_bar trim3 vdd vdd sg13_lv_pmos w=0.15u l=1u $ long and narrow for low leakage
XNI2 trim2_bar trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as XNI3
XPI2 trim2_bar trim2 vdd vdd sg13_lv_pmos w=0.15u l=1u $ as XPI3
XNI1 trim1_bar trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as XNI3
XPI1 trim1_bar trim1 vdd vdd sg13_lv_pmos w=0.15u l=1u $ as XPI3
XNI0 trim0_bar trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u $ as XNI3
XPI0 trim0_bar trim0 vdd vdd sg13_lv_pmos w=0.15u l=1u $ as XPI3

* pull-downs
* An open pin is held at 0 by a keeper that the pin's own inverted level turns on. An lv nMOS of any length
* leaks 0.3 to 3 nA at ff and 70 C with its gate on its source, so the keeper returns to a copy of the pin
* from a second inverter rather than to vss. With the pin driven high both its ends then sit at vdd.
XNK3 trim3 trim3_bar trim3_copy vss sg13_lv_nmos w=0.15u l=3u $ at most 6.4 uA against the pin's driver at ff, and short enough that its gate leaks under 1 nA there
XNC3 trim3_copy trim3_bar vss vss sg13_lv_nmos w=0.15u l=0.13u $ as XNI3
XPC3 trim3_copy trim3_bar vdd vdd sg13_lv_pmos w=0.15u l=1u $ as XPI3
XNK2 trim2 trim2_bar trim2_copy vss sg13_lv_nmos w=0.15u l=3u $ as XNK3
XNC2 trim2_copy trim2_bar vss vss sg13_lv_nmos w=0.15u l=0.13u $ as XNI3
XPC2 trim2_copy trim2_bar vdd vdd sg13_lv_pmos w=0.15u l=1u $ as XPI3
XNK1 trim1 trim1_bar trim1_copy vss sg13_lv_nmos w=0.15u l=3u $ as XNK3
XNC1 trim1_copy trim1_bar vss vss sg13_lv_nmos w=0.15u l=0.13u $ as XNI3
XPC1 trim1_copy trim1_bar vdd vdd sg13_lv_pmos w=0.15u l=1u $ as XPI3
XNK0 trim0 trim0_bar trim0_copy vss sg13_lv_nmos w=0.15u l=3u $ as XNK3
XNC0 trim0_copy trim0_bar vss vss sg13_lv_nmos w=0.15u l=0.13u $ as XNI3
XPC0 trim0_copy trim0_bar vdd vdd sg13_lv_pmos w=0.15u l=1u $ as XPI3

* trim array
* Each unit's top plate is on the node and its bottom plate on the switch. A deselected unit adds to its
* node only what its switched plate carries, in series with the unit, and a selected one returns that plate
* to vcm. The bottom plate's parasitic to substrate is the larger, since the top plate lies over its own
* bottom plate, so the node carries it only while the unit is off. The other way round, every unit's
* bottom plate would load the node at every code.
* A selected unit's bottom plate goes to vcm through a transmission gate. A deselected plate floats
* behind gates held 0.4 V or more beyond both terminals, so it follows the node.
* The transmission gates are those of cap_x, whose units are twice as large.

* bit 0
XCU0P p plate_p0 cap_cmim w=18.805u l=18.805u $ one unit, Cnom/30
XCU0N n plate_n0 cap_cmim w=18.805u l=18.805u
XNS0P plate_p0 trim0 vcm vss sg13_lv_nmos w=0.3u l=1u $ 1 um long where the lv threshold is lowest, 0.3 um wide for 0.3 Mohm at 0.4 V drive
XPS0P plate_p0 trim0_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ minimum width since its gate and well leak into the plate
XNS0N plate_n0 trim0 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS0N plate_n0 trim0_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P

* bit 1
XCU1P1 p plate_p1 cap_cmim w=18.805u l=18.805u $ one of 2 units
XCU1P2 p plate_p1 cap_cmim w=18.805u l=18.805u
XCU1N1 n plate_n1 cap_cmim w=18.805u l=18.805u
XCU1N2 n plate_n1 cap_cmim w=18.805u l=18.805u
XNS1P plate_p1 trim1 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS1P plate_p1 trim1_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P
XNS1N plate_n1 trim1 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS1N plate_n1 trim1_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P

* bit 2
XCU2P1 p plate_p2 cap_cmim w=18.805u l=18.805u $ one of 4 units
XCU2P2 p plate_p2 cap_cmim w=18.805u l=18.805u
XCU2P3 p plate_p2 cap_cmim w=18.805u l=18.805u
XCU2P4 p plate_p2 cap_cmim w=18.805u l=18.805u
XCU2N1 n plate_n2 cap_cmim w=18.805u l=18.805u
XCU2N2 n plate_n2 cap_cmim w=18.805u l=18.805u
XCU2N3 n plate_n2 cap_cmim w=18.805u l=18.805u
XCU2N4 n plate_n2 cap_cmim w=18.805u l=18.805u
XNS2P plate_p2 trim2 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS2P plate_p2 trim2_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P
XNS2N plate_n2 trim2 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS2N plate_n2 trim2_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P

* bit 3
XCU3P1 p plate_p3 cap_cmim w=18.805u l=18.805u $ one of 8 units
XCU3P2 p plate_p3 cap_cmim w=18.805u l=18.805u
XCU3P3 p plate_p3 cap_cmim w=18.805u l=18.805u
XCU3P4 p plate_p3 cap_cmim w=18.805u l=18.805u
XCU3P5 p plate_p3 cap_cmim w=18.805u l=18.805u
XCU3P6 p plate_p3 cap_cmim w=18.805u l=18.805u
XCU3P7 p plate_p3 cap_cmim w=18.805u l=18.805u
XCU3P8 p plate_p3 cap_cmim w=18.805u l=18.805u
XCU3N1 n plate_n3 cap_cmim w=18.805u l=18.805u
XCU3N2 n plate_n3 cap_cmim w=18.805u l=18.805u
XCU3N3 n plate_n3 cap_cmim w=18.805u l=18.805u
XCU3N4 n plate_n3 cap_cmim w=18.805u l=18.805u
XCU3N5 n plate_n3 cap_cmim w=18.805u l=18.805u
XCU3N6 n plate_n3 cap_cmim w=18.805u l=18.805u
XCU3N7 n plate_n3 cap_cmim w=18.805u l=18.805u
XCU3N8 n plate_n3 cap_cmim w=18.805u l=18.805u
XNS3P plate_p3 trim3 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS3P plate_p3 trim3_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P
XNS3N plate_n3 trim3 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS3N plate_n3 trim3_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P

.ends cap_y
