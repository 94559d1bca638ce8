.subckt array p n vcm trim0 vdd vss
XCP p vss cap_cmim w=10u l=10u
XCN n vss cap_cmim w=10u l=10u
XCF1 p n cap_cmim w=20u l=10u
XCF2 n p cap_cmim w=20u l=10u
XCU0P p plate_p0 cap_cmim w=5u l=4u
XCU0N n plate_n0 cap_cmim w=5u l=4u
XNS0P plate_p0 trim0 vcm vss sg13_lv_nmos w=0.3u l=1u
XNS0N plate_n0 trim0 vcm vss sg13_lv_nmos w=0.3u l=1u
.ends array
