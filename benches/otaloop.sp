durabiquad one OTA's common-mode loop, loaded as on node x and on node y at codes 0 and 15
.include cells/bias.spice
.include cells/cap_x.spice
.include cells/cap_y.spice

* Each OTA drives the capacitor array of one node at one code, and node y also carries the
* converter's 2 pF. The loop is open: a source drives the sense inputs at vcm with the test voltage,
* and the loop gain is the outputs over the sense side. The bias bank feeds one OTA from each of its
* first four outputs.
* Each copy takes vcm through a reference resistor of its own. Through one shared resistor the selected
* plates of the code 15 copies moved the reference of the others, and each copy's test source reached
* the other copies' loops.
* An inductor of 1e15 H holds each output at vcm for the operating point and is open from 0.1 Hz up.
* The operating point is then the one that the loop is meant to hold, even where the loop feeds back
* positively and would latch at a rail with no gain to measure.

vsupply vdd 0 {vdd}
vcommon common 0 {vcm}
bbias vdd ibias i=10n*(temper+273.15)/300.15
xbias ibias ib_x0 ib_x15 ib_y0 ib_y15 vdd 0 bias
rcodelow codelow 0 10k
rcodehigh codehigh vdd 10k
vhold hold 0 {vcm}

* node x, code 0
xotax0 inpx0 innx0 outpx0 outnx0 sensepx0 sensenx0 vcmx0 ib_x0 vdd 0 ota
rinputpx0 common inpx0 10k
rinputnx0 common innx0 10k
rreferencex0 common vcmx0 1meg
vsensepx0 sensepx0 hold dc 0 ac 1
vsensenx0 sensenx0 hold dc 0 ac 1
lholdpx0 outpx0 hold 1e15
lholdnx0 outnx0 hold 1e15
xcapx0 outpx0 outnx0 vcmx0 codelow codelow codelow codelow vdd 0 cap_x

* node x, code 15
xotax15 inpx15 innx15 outpx15 outnx15 sensepx15 sensenx15 vcmx15 ib_x15 vdd 0 ota
rinputpx15 common inpx15 10k
rinputnx15 common innx15 10k
rreferencex15 common vcmx15 1meg
vsensepx15 sensepx15 hold dc 0 ac 1
vsensenx15 sensenx15 hold dc 0 ac 1
lholdpx15 outpx15 hold 1e15
lholdnx15 outnx15 hold 1e15
xcapx15 outpx15 outnx15 vcmx15 codehigh codehigh codehigh codehigh vdd 0 cap_x

* node y, code 0
xotay0 inpy0 inny0 outpy0 outny0 sensepy0 senseny0 vcmy0 ib_y0 vdd 0 ota
rinputpy0 common inpy0 10k
rinputny0 common inny0 10k
rreferencey0 common vcmy0 1meg
vsensepy0 sensepy0 hold dc 0 ac 1
vsenseny0 senseny0 hold dc 0 ac 1
lholdpy0 outpy0 hold 1e15
lholdny0 outny0 hold 1e15
xcapy0 outpy0 outny0 vcmy0 codelow codelow codelow codelow vdd 0 cap_y
cloadpy0 outpy0 0 2p
cloadny0 outny0 0 2p

* node y, code 15
xotay15 inpy15 inny15 outpy15 outny15 sensepy15 senseny15 vcmy15 ib_y15 vdd 0 ota
rinputpy15 common inpy15 10k
rinputny15 common inny15 10k
rreferencey15 common vcmy15 1meg
vsensepy15 sensepy15 hold dc 0 ac 1
vsenseny15 senseny15 hold dc 0 ac 1
lholdpy15 outpy15 hold 1e15
lholdny15 outny15 hold 1e15
xcapy15 outpy15 outny15 vcmy15 codehigh codehigh codehigh codehigh vdd 0 cap_y
cloadpy15 outpy15 0 2p
cloadny15 outny15 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outpx0 outnx0 sensepx0 sensenx0 outpx15 outnx15 sensepx15 sensenx15 outpy0 outny0 sensepy0 senseny0 outpy15 outny15 sensepy15 senseny15
ac dec 40 0.1 1meg
wrdata otaloop.txt v(outpx0) v(outnx0) v(sensepx0) v(sensenx0) v(outpx15) v(outnx15) v(sensepx15) v(sensenx15) v(outpy0) v(outny0) v(sensepy0) v(senseny0) v(outpy15) v(outny15) v(sensepy15) v(senseny15)
.endc
.end
