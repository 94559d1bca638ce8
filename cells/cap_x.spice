.subckt cap_x p n vcm trim3 trim2 trim1 trim0 vdd vss

* fixed grounded part
XCP p vss cap_cmim w=65.265u l=65.265u $ 6.4 pF, 0.2 Cnom kept for the common-mode loop at every code
XCN n vss cap_cmim w=65.265u l=65.265u $ 6.4 pF, as XCP

* floating part
* Two antiparallel halves give p and n the same plate parasitics.
XCF1 p n cap_cmim w=54.105u l=54.105u $ 4.4 pF, half of Cf with its top plate on p
XCF2 n p cap_cmim w=54.105u l=54.105u $ 4.4 pF, half of Cf with its top plate on n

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
* A selected unit's bottom plate goes to vcm through a transmission gate. A deselected plate floats
* behind gates held 0.4 V or more beyond both terminals, so it follows the node and adds almost nothing.
* The transmission gates are the same in every bit because 0.3 Mohm is negligible even against 8 units.

* bit 0
XCU0P p plate_p0 cap_cmim w=26.615u l=26.615u $ 1.0667 pF, one unit of Cnom/30
XCU0N n plate_n0 cap_cmim w=26.615u l=26.615u $ as XCU0P
XNS0P plate_p0 trim0 vcm vss sg13_lv_nmos w=0.3u l=1u $ 1 um long where the lv threshold is lowest, 0.3 um wide for 0.3 Mohm at 0.4 V drive
XPS0P plate_p0 trim0_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ minimum width since its gate and well leak into the plate
XNS0N plate_n0 trim0 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS0N plate_n0 trim0_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P

* bit 1
XCU1P p plate_p1 cap_cmim w=37.66u l=37.66u $ 2.1333 pF, two units
XCU1N n plate_n1 cap_cmim w=37.66u l=37.66u $ as XCU1P
XNS1P plate_p1 trim1 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS1P plate_p1 trim1_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P
XNS1N plate_n1 trim1 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS1N plate_n1 trim1_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P

* bit 2
XCU2P p plate_p2 cap_cmim w=53.28u l=53.28u $ 4.2667 pF, four units
XCU2N n plate_n2 cap_cmim w=53.28u l=53.28u $ as XCU2P
XNS2P plate_p2 trim2 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS2P plate_p2 trim2_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P
XNS2N plate_n2 trim2 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS2N plate_n2 trim2_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P

* bit 3
* Eight units exceed the 8 pF that one cap_cmim may hold, so the bit is two four-unit capacitors.
XCU3P1 p plate_p3 cap_cmim w=53.28u l=53.28u $ 4.2667 pF, half of eight units
XCU3P2 p plate_p3 cap_cmim w=53.28u l=53.28u $ as XCU3P1
XCU3N1 n plate_n3 cap_cmim w=53.28u l=53.28u $ as XCU3P1
XCU3N2 n plate_n3 cap_cmim w=53.28u l=53.28u $ as XCU3P1
XNS3P plate_p3 trim3 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS3P plate_p3 trim3_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P
XNS3N plate_n3 trim3 vcm vss sg13_lv_nmos w=0.3u l=1u $ as XNS0P
XPS3N plate_n3 trim3_bar vcm vdd sg13_lv_pmos w=0.15u l=1u $ as XPS0P

.ends cap_x
