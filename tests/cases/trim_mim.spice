* ============================================================================
* trim_mim.spice  binary trim bank of kit MIM cells
* ============================================================================
* An on cell is grounded rather than tied to vcm, which is the same AC
* ground for the node sums. Off cells float.

.subckt sar_trim vdd vss vcm yp yn reset_lower trim6 trim5 trim4 trim3 trim2 trim1 trim0

* p side
xtp6     yp       free_p6  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=64 m=64
xtp5     yp       free_p5  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=32 m=32
xtp4     yp       free_p4  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=16 m=16
xtp3     yp       free_p3  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=8 m=8
xtp2     yp       free_p2  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=4 m=4
xtp1     yp       free_p1  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=2 m=2
xtp0     yp       free_p0  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=1 m=1
sp6      free_p6  vss      trim6 vss on
sp5      free_p5  vss      trim5 vss on
sp4      free_p4  vss      trim4 vss on
sp3      free_p3  vss      trim3 vss on
sp2      free_p2  vss      trim2 vss on
sp1      free_p1  vss      trim1 vss on
sp0      free_p0  vss      trim0 vss on

* n side
xtn6     yn       free_n6  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=64 m=64
xtn5     yn       free_n5  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=32 m=32
xtn4     yn       free_n4  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=16 m=16
xtn3     yn       free_n3  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=8 m=8
xtn2     yn       free_n2  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=4 m=4
xtn1     yn       free_n1  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=2 m=2
xtn0     yn       free_n0  sky130_fd_pr__cap_mim_m3_1 W=1.83 L=1.83 MF=1 m=1
sn6      free_n6  vss      trim6 vss on
sn5      free_n5  vss      trim5 vss on
sn4      free_n4  vss      trim4 vss on
sn3      free_n3  vss      trim3 vss on
sn2      free_n2  vss      trim2 vss on
sn1      free_n1  vss      trim1 vss on
sn0      free_n0  vss      trim0 vss on

.model on sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.ends sar_trim
