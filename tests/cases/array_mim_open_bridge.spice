* ============================================================================
* array_mim_open_bridge.spice  the MIM array with no bridge
* ============================================================================
* The units of array_mim.spice with the bridges left out.

.subckt sar_array vdd vss vcm xp xn yp yn
+ bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ reset_lower reset_top

* p side
xup9     xp       bp_p9    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=8 m=8
xup8     xp       bp_p8    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=4 m=4
xup7     xp       bp_p7    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=2 m=2
xup6     xp       bp_p6    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xup5     yp       bp_p5    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=16 m=16
xup4     yp       bp_p4    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=8 m=8
xup3     yp       bp_p3    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=4 m=4
xup2     yp       bp_p2    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=2 m=2
xup1     yp       bp_p1    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xup0     yp       bp_p0    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

* n side
xun9     xn       bp_n9    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=8 m=8
xun8     xn       bp_n8    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=4 m=4
xun7     xn       bp_n7    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=2 m=2
xun6     xn       bp_n6    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xun5     yn       bp_n5    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=16 m=16
xun4     yn       bp_n4    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=8 m=8
xun3     yn       bp_n3    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=4 m=4
xun2     yn       bp_n2    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=2 m=2
xun1     yn       bp_n1    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xun0     yn       bp_n0    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

* own parasitics and one wire
cxp      xp       vss      40e-15
cxn      xn       vss      46e-15
cyp      yp       vss      70e-15
cyn      yn       vss      70e-15
cwire    bp_p9    xp       2e-15

* resets to vcm
slowerp  yp vcm reset_lower vss reset
slowern  yn vcm reset_lower vss reset
stopp    xp vcm reset_top   vss reset
stopn    xn vcm reset_top   vss reset
.model reset sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.ends sar_array
