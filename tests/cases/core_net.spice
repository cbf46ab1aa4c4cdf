* a small core for the capacitor reader: hierarchical array, one flat wire, a filter capacitor
.subckt core vdd vss ibias vcm_q j x d r oa out s1
xcap j x d r out s1 vss arr
cw1 j r 15f
cw2 j vss 30f
cw3 x j 0.15p
cw4 j s1
+ 1.5e-14
xf fg vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends core
.subckt arr j x d r out s1 vss
xc1 j s1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=8
xcb j r sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xca1 d r sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=7
xca2 out d sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xco1 x j sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=4
xco2 j x sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=4
xcm r out sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=3
xd vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=28
.ends arr
