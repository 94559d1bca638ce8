nmos output characteristic
.lib cornerMOSlv.lib mos_tt
.temp 27
vd d 0 0.5
vg g 0 0.4
xn d g 0 0 sg13_lv_nmos w=1u l=1u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vd 0 1 0.1
wrdata nmos.txt i(vd)
.endc
.end
