durabiquad common-mode loops of nodes x and y at codes 0 and 15, node y with and without the converter
.include cells/durabiquad.spice
.include cells/loads.spice

* Each filter breaks the two loops of one node. A common-mode source between the node and the sense
* inputs of its two OTAs injects the test voltage, and the loop gain is the node over the sense side.

vsupply vdd 0 {vdd}
vcommon common 0 {vcm}

* node x, code 0
xx0 inpx0 innx0 outpx0 outnx0 xpx0 xnx0 sensepx0 sensenx0 outpx0 outnx0 vcmx0 ibiasx0 trimx0 trimx0 trimx0 trimx0 vdd 0 durabiquad_core_loaded
rtrimx0 trimx0 0 10k
vinjectpx0 sensepx0 xpx0 dc 0 ac 1
vinjectnx0 sensenx0 xnx0 dc 0 ac 1
rreferencex0 common vcmx0 1meg
bbiasx0 vdd ibiasx0 i=10n*(temper+273.15)/300.15
rinputpx0 common inpx0 10k
rinputnx0 common innx0 10k
cloadpx0 outpx0 0 2p
cloadnx0 outnx0 0 2p

* node x, code 15
xx15 inpx15 innx15 outpx15 outnx15 xpx15 xnx15 sensepx15 sensenx15 outpx15 outnx15 vcmx15 ibiasx15 trimx15 trimx15 trimx15 trimx15 vdd 0 durabiquad_core_loaded
rtrimx15 trimx15 vdd 10k
vinjectpx15 sensepx15 xpx15 dc 0 ac 1
vinjectnx15 sensenx15 xnx15 dc 0 ac 1
rreferencex15 common vcmx15 1meg
bbiasx15 vdd ibiasx15 i=10n*(temper+273.15)/300.15
rinputpx15 common inpx15 10k
rinputnx15 common innx15 10k
cloadpx15 outpx15 0 2p
cloadnx15 outnx15 0 2p

* node y, code 0
xy0 inpy0 inny0 outpy0 outny0 xpy0 xny0 xpy0 xny0 sensepy0 senseny0 vcmy0 ibiasy0 trimy0 trimy0 trimy0 trimy0 vdd 0 durabiquad_core_loaded
rtrimy0 trimy0 0 10k
vinjectpy0 sensepy0 outpy0 dc 0 ac 1
vinjectny0 senseny0 outny0 dc 0 ac 1
rreferencey0 common vcmy0 1meg
bbiasy0 vdd ibiasy0 i=10n*(temper+273.15)/300.15
rinputpy0 common inpy0 10k
rinputny0 common inny0 10k
cloadpy0 outpy0 0 2p
cloadny0 outny0 0 2p

* node y, code 15
xy15 inpy15 inny15 outpy15 outny15 xpy15 xny15 xpy15 xny15 sensepy15 senseny15 vcmy15 ibiasy15 trimy15 trimy15 trimy15 trimy15 vdd 0 durabiquad_core_loaded
rtrimy15 trimy15 vdd 10k
vinjectpy15 sensepy15 outpy15 dc 0 ac 1
vinjectny15 senseny15 outny15 dc 0 ac 1
rreferencey15 common vcmy15 1meg
bbiasy15 vdd ibiasy15 i=10n*(temper+273.15)/300.15
rinputpy15 common inpy15 10k
rinputny15 common inny15 10k
cloadpy15 outpy15 0 2p
cloadny15 outny15 0 2p

* The converter's sampling capacitor is connected to the output only during its acquisitions, so node y's
* loops must also hold without it.

* node y, code 0, converter disconnected
xyopen0 inpyopen0 innyopen0 outpyopen0 outnyopen0 xpyopen0 xnyopen0 xpyopen0 xnyopen0 sensepyopen0 sensenyopen0 vcmyopen0 ibiasyopen0 trimyopen0 trimyopen0 trimyopen0 trimyopen0 vdd 0 durabiquad_core_loaded
rtrimyopen0 trimyopen0 0 10k
vinjectpyopen0 sensepyopen0 outpyopen0 dc 0 ac 1
vinjectnyopen0 sensenyopen0 outnyopen0 dc 0 ac 1
rreferenceyopen0 common vcmyopen0 1meg
bbiasyopen0 vdd ibiasyopen0 i=10n*(temper+273.15)/300.15
rinputpyopen0 common inpyopen0 10k
rinputnyopen0 common innyopen0 10k

* node y, code 15, converter disconnected
xyopen15 inpyopen15 innyopen15 outpyopen15 outnyopen15 xpyopen15 xnyopen15 xpyopen15 xnyopen15 sensepyopen15 sensenyopen15 vcmyopen15 ibiasyopen15 trimyopen15 trimyopen15 trimyopen15 trimyopen15 vdd 0 durabiquad_core_loaded
rtrimyopen15 trimyopen15 vdd 10k
vinjectpyopen15 sensepyopen15 outpyopen15 dc 0 ac 1
vinjectnyopen15 sensenyopen15 outnyopen15 dc 0 ac 1
rreferenceyopen15 common vcmyopen15 1meg
bbiasyopen15 vdd ibiasyopen15 i=10n*(temper+273.15)/300.15
rinputpyopen15 common inpyopen15 10k
rinputnyopen15 common innyopen15 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xpx0 xnx0 sensepx0 sensenx0 xpx15 xnx15 sensepx15 sensenx15
+ outpy0 outny0 sensepy0 senseny0 outpy15 outny15 sensepy15 senseny15
+ outpyopen0 outnyopen0 sensepyopen0 sensenyopen0 outpyopen15 outnyopen15 sensepyopen15 sensenyopen15
ac dec 40 0.1 1meg
wrdata cmloop.txt
+ v(xpx0) v(xnx0) v(sensepx0) v(sensenx0) v(xpx15) v(xnx15) v(sensepx15) v(sensenx15)
+ v(outpy0) v(outny0) v(sensepy0) v(senseny0) v(outpy15) v(outny15) v(sensepy15) v(senseny15)
+ v(outpyopen0) v(outnyopen0) v(sensepyopen0) v(sensenyopen0) v(outpyopen15) v(outnyopen15) v(sensepyopen15) v(sensenyopen15)
.endc
.end
