sar_switch settling, break-before-make and driver current
* ============================================================================
* switch.sp  bottom-plate switch settling and non-overlap
* ============================================================================

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

vdd    vdd     0 {vdd}
vss    vss     0 0
vrefs  vrefs   0 {vref}
vcms   vcms    0 {vcm}
rref   vrefs   vref 1k
rcm    vcms    vcm  1k

* 4 pF of decoupling on each, in four kit MIM
xdecvref0 vref vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xdecvref1 vref vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xdecvref2 vref vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xdecvref3 vref vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xdecvcm0 vcm vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xdecvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xdecvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xdecvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* ----------------------------------------------------------------------------
* Controller pattern
* ----------------------------------------------------------------------------

* Bit k leaves vcm at the rising clock edge of cycle 15 - k and returns at the
* start of the next conversion, to the hi state in the first conversion and to
* the lo state in the second.
.param cycle = 125n
.param frame = 2u
.param edge  = 1n
.param move9 = {(15 - 9)*cycle - edge/2}
.param move8 = {(15 - 8)*cycle - edge/2}
.param move7 = {(15 - 7)*cycle - edge/2}
.param move6 = {(15 - 6)*cycle - edge/2}
.param move5 = {(15 - 5)*cycle - edge/2}
.param move4 = {(15 - 4)*cycle - edge/2}
.param move3 = {(15 - 3)*cycle - edge/2}
.param move2 = {(15 - 2)*cycle - edge/2}
.param move1 = {(15 - 1)*cycle - edge/2}
.param move0 = {(15 - 0)*cycle - edge/2}
vhi9 dhi9 0 pulse(0 {vdd} {move9} {edge} {edge} {frame - (15 - 9)*cycle - edge} {2*frame})
rhi9 dhi9 dac_hi9 50
vhi8 dhi8 0 pulse(0 {vdd} {move8} {edge} {edge} {frame - (15 - 8)*cycle - edge} {2*frame})
rhi8 dhi8 dac_hi8 50
vhi7 dhi7 0 pulse(0 {vdd} {move7} {edge} {edge} {frame - (15 - 7)*cycle - edge} {2*frame})
rhi7 dhi7 dac_hi7 50
vhi6 dhi6 0 pulse(0 {vdd} {move6} {edge} {edge} {frame - (15 - 6)*cycle - edge} {2*frame})
rhi6 dhi6 dac_hi6 50
vhi5 dhi5 0 pulse(0 {vdd} {move5} {edge} {edge} {frame - (15 - 5)*cycle - edge} {2*frame})
rhi5 dhi5 dac_hi5 50
vhi4 dhi4 0 pulse(0 {vdd} {move4} {edge} {edge} {frame - (15 - 4)*cycle - edge} {2*frame})
rhi4 dhi4 dac_hi4 50
vhi3 dhi3 0 pulse(0 {vdd} {move3} {edge} {edge} {frame - (15 - 3)*cycle - edge} {2*frame})
rhi3 dhi3 dac_hi3 50
vhi2 dhi2 0 pulse(0 {vdd} {move2} {edge} {edge} {frame - (15 - 2)*cycle - edge} {2*frame})
rhi2 dhi2 dac_hi2 50
vhi1 dhi1 0 pulse(0 {vdd} {move1} {edge} {edge} {frame - (15 - 1)*cycle - edge} {2*frame})
rhi1 dhi1 dac_hi1 50
vhi0 dhi0 0 pulse(0 {vdd} {move0} {edge} {edge} {frame - (15 - 0)*cycle - edge} {2*frame})
rhi0 dhi0 dac_hi0 50
vlo9 dlo9 0 pulse(0 {vdd} {frame + move9} {edge} {edge} {frame - (15 - 9)*cycle - edge} {2*frame})
rlo9 dlo9 dac_lo9 50
vlo8 dlo8 0 pulse(0 {vdd} {frame + move8} {edge} {edge} {frame - (15 - 8)*cycle - edge} {2*frame})
rlo8 dlo8 dac_lo8 50
vlo7 dlo7 0 pulse(0 {vdd} {frame + move7} {edge} {edge} {frame - (15 - 7)*cycle - edge} {2*frame})
rlo7 dlo7 dac_lo7 50
vlo6 dlo6 0 pulse(0 {vdd} {frame + move6} {edge} {edge} {frame - (15 - 6)*cycle - edge} {2*frame})
rlo6 dlo6 dac_lo6 50
vlo5 dlo5 0 pulse(0 {vdd} {frame + move5} {edge} {edge} {frame - (15 - 5)*cycle - edge} {2*frame})
rlo5 dlo5 dac_lo5 50
vlo4 dlo4 0 pulse(0 {vdd} {frame + move4} {edge} {edge} {frame - (15 - 4)*cycle - edge} {2*frame})
rlo4 dlo4 dac_lo4 50
vlo3 dlo3 0 pulse(0 {vdd} {frame + move3} {edge} {edge} {frame - (15 - 3)*cycle - edge} {2*frame})
rlo3 dlo3 dac_lo3 50
vlo2 dlo2 0 pulse(0 {vdd} {frame + move2} {edge} {edge} {frame - (15 - 2)*cycle - edge} {2*frame})
rlo2 dlo2 dac_lo2 50
vlo1 dlo1 0 pulse(0 {vdd} {frame + move1} {edge} {edge} {frame - (15 - 1)*cycle - edge} {2*frame})
rlo1 dlo1 dac_lo1 50
vlo0 dlo0 0 pulse(0 {vdd} {frame + move0} {edge} {edge} {frame - (15 - 0)*cycle - edge} {2*frame})
rlo0 dlo0 dac_lo0 50

* ----------------------------------------------------------------------------
* Switch bank with unit-cap loads
* ----------------------------------------------------------------------------

xdut vdd vss vref vcm
+ dac_hi9 dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+ dac_lo9 dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+ bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ sar_switch

* Top plates are on vss, which loads each bottom plate with its whole cap.
* p side
xup9_0 bp_p9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup9_1 bp_p9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup9_2 bp_p9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup9_3 bp_p9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup9_4 bp_p9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup9_5 bp_p9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup9_6 bp_p9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup9_7 bp_p9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup8_0 bp_p8 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup8_1 bp_p8 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup8_2 bp_p8 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup8_3 bp_p8 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup7_0 bp_p7 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup7_1 bp_p7 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup6_0 bp_p6 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_0 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_1 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_2 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_3 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_4 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_5 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_6 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_7 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_8 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_9 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_10 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_11 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_12 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_13 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_14 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup5_15 bp_p5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup4_0 bp_p4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup4_1 bp_p4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup4_2 bp_p4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup4_3 bp_p4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup4_4 bp_p4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup4_5 bp_p4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup4_6 bp_p4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup4_7 bp_p4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup3_0 bp_p3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup3_1 bp_p3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup3_2 bp_p3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup3_3 bp_p3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup2_0 bp_p2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup2_1 bp_p2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup1_0 bp_p1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xup0_0 bp_p0 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
* n side
xun9_0 bp_n9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun9_1 bp_n9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun9_2 bp_n9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun9_3 bp_n9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun9_4 bp_n9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun9_5 bp_n9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun9_6 bp_n9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun9_7 bp_n9 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun8_0 bp_n8 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun8_1 bp_n8 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun8_2 bp_n8 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun8_3 bp_n8 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun7_0 bp_n7 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun7_1 bp_n7 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun6_0 bp_n6 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_0 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_1 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_2 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_3 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_4 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_5 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_6 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_7 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_8 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_9 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_10 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_11 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_12 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_13 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_14 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun5_15 bp_n5 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun4_0 bp_n4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun4_1 bp_n4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun4_2 bp_n4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun4_3 bp_n4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun4_4 bp_n4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun4_5 bp_n4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun4_6 bp_n4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun4_7 bp_n4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun3_0 bp_n3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun3_1 bp_n3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun3_2 bp_n3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun3_3 bp_n3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun2_0 bp_n2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun2_1 bp_n2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun1_0 bp_n1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xun0_0 bp_n0 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

.control
set num_threads=1
save i(vdd) i(vrefs) i(vcms) v(vref) v(vcm) v(bp_p9) v(bp_n9) v(bp_p5) v(bp_n5)
+ v(xdut.mid9) v(xdut.mid8) v(xdut.mid7) v(xdut.mid6) v(xdut.mid5)
+ v(xdut.mid4) v(xdut.mid3) v(xdut.mid2) v(xdut.mid1) v(xdut.mid0)
+ v(xdut.mid_b9) v(xdut.mid_b8) v(xdut.mid_b7) v(xdut.mid_b6) v(xdut.mid_b5)
+ v(xdut.mid_b4) v(xdut.mid_b3) v(xdut.mid_b2) v(xdut.mid_b1) v(xdut.mid_b0)
+ v(xdut.high9) v(xdut.high8) v(xdut.high7) v(xdut.high6) v(xdut.high5)
+ v(xdut.high4) v(xdut.high3) v(xdut.high2) v(xdut.high1) v(xdut.high0)
+ v(xdut.high_b9) v(xdut.high_b8) v(xdut.high_b7) v(xdut.high_b6) v(xdut.high_b5)
+ v(xdut.high_b4) v(xdut.high_b3) v(xdut.high_b2) v(xdut.high_b1) v(xdut.high_b0)
+ v(xdut.low9) v(xdut.low8) v(xdut.low7) v(xdut.low6) v(xdut.low5)
+ v(xdut.low4) v(xdut.low3) v(xdut.low2) v(xdut.low1) v(xdut.low0)
+ v(xdut.low_b9) v(xdut.low_b8) v(xdut.low_b7) v(xdut.low_b6) v(xdut.low_b5)
+ v(xdut.low_b4) v(xdut.low_b3) v(xdut.low_b2) v(xdut.low_b1) v(xdut.low_b0)
+ v(bp_p8) v(bp_p7) v(bp_p6) v(bp_p4) v(bp_p3) v(bp_p2) v(bp_p1) v(bp_p0)
+ v(bp_n8) v(bp_n7) v(bp_n6) v(bp_n4) v(bp_n3) v(bp_n2) v(bp_n1) v(bp_n0)
* Truncation error is held tight so that the steps resolve the gate edges,
* which are tens of picoseconds long at ff, without a small step everywhere.
option trtol=1
tran 0.1n 4.2u

* ----------------------------------------------------------------------------
* Break before make
* ----------------------------------------------------------------------------

* A switch counts as closed while its gate is more than 0.3 V past the nearer
* of its channel terminals, which is below any threshold of the kit at any
* corner. The gap of a transition runs from the last instant the opening
* switch is closed to the first instant the closing switch is, both within
* 30 ns of the controller edge and interpolated between time points. A switch
* that never closes there gives -1000 ns.
let overdrive = 0.3
let reference = v(vref)
let common    = v(vcm)
let index     = vector(length(time))

* Switches 0 to 5 are p vref, p ground, p vcm, n vref, n ground and n vcm.
* The eight transitions of a bit are its entry to hi on both sides, its exit
* from hi, its entry to lo and its exit from lo.
let prevs = vector(8)
let nexts = vector(8)
let edges = vector(8)
compose prevs values 2 5 0 4 2 5 1 3
compose nexts values 0 4 2 5 1 3 2 5
let gaps = vector(80)
let count = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let move = (15 - $bit) * 125n
  let edges[0] = move
  let edges[1] = move
  let edges[2] = 2u
  let edges[3] = 2u
  let edges[4] = 2u + move
  let edges[5] = 2u + move
  let edges[6] = 4u
  let edges[7] = 4u
  let mid   = v(xdut.mid$bit)
  let mid_b = v(xdut.mid_b$bit)
  let pp    = v(bp_p$bit)
  let pn    = v(bp_n$bit)
  let top_p = (reference + pp + abs(reference - pp)) / 2
  let top_n = (reference + pn + abs(reference - pn)) / 2
  let cm_nmos_p = mid - (common + pp - abs(common - pp)) / 2
  let cm_pmos_p = (common + pp + abs(common - pp)) / 2 - mid_b
  let cm_nmos_n = mid - (common + pn - abs(common - pn)) / 2
  let cm_pmos_n = (common + pn + abs(common - pn)) / 2 - mid_b
  let drive0 = top_p - v(xdut.high_b$bit) - overdrive
  let drive1 = v(xdut.low$bit) - (pp - abs(pp)) / 2 - overdrive
  let drive2 = (cm_nmos_p + cm_pmos_p + abs(cm_nmos_p - cm_pmos_p)) / 2 - overdrive
  let drive3 = top_n - v(xdut.low_b$bit) - overdrive
  let drive4 = v(xdut.high$bit) - (pn - abs(pn)) / 2 - overdrive
  let drive5 = (cm_nmos_n + cm_pmos_n + abs(cm_nmos_n - cm_pmos_n)) / 2 - overdrive
  let j = 0
  while j < 8
    let window = (time gt (edges[j] - 2n)) * (time lt (edges[j] + 30n))
    let pick = prevs[j]
    let opening = (pick eq 0)*drive0 + (pick eq 1)*drive1 + (pick eq 2)*drive2 + (pick eq 3)*drive3 + (pick eq 4)*drive4 + (pick eq 5)*drive5
    let pick = nexts[j]
    let closing = (pick eq 0)*drive0 + (pick eq 1)*drive1 + (pick eq 2)*drive2 + (pick eq 3)*drive3 + (pick eq 4)*drive4 + (pick eq 5)*drive5
    let last  = vecmax(index * (opening gt 0) * window)
    let first = vecmin(index + length(time) * (1 - (closing gt 0) * window))
    if first < length(time)
      let opened = time[last] + (time[last + 1] - time[last]) * opening[last] / (opening[last] - opening[last + 1])
      let closed = time[first - 1] + (time[first] - time[first - 1]) * closing[first - 1] / (closing[first - 1] - closing[first])
      let gaps[count] = closed - opened
    else
      let gaps[count] = -1u
    end
    let count = count + 1
    let j = j + 1
  end
end
let nonoverlap_ns = vecmin(gaps) * 1e9
print nonoverlap_ns

* ----------------------------------------------------------------------------
* Settling of the largest bits
* ----------------------------------------------------------------------------

* Each step is settled once it stays within 0.1 % of its swing of the level
* held over the last 25 ns of its clock cycle, before the next bit moves.
let settles = vector(8)
let count = 0
foreach bit 9 5
  let move = (15 - $bit) * 125n
  foreach side p n
    let plate = v(bp_$side$bit)
    foreach frame 0 2u
      let start   = $frame + move
      let before  = (time gt (start - 50n)) * (time lt (start - 1n))
      let after   = (time gt (start + 99n)) * (time lt (start + 124n))
      let initial = mean(plate * before) / mean(before)
      let final   = mean(plate * after) / mean(after)
      let band    = 1m * abs(final - initial)
      let window  = (time gt start) * (time lt (start + 124n))
      let outside = abs(plate - final) gt band
      let settles[count] = vecmax(time * outside * window) - start
      let count = count + 1
    end
  end
end
let settle_ns       = vecmax(settles[0,3]) * 1e9
let settle_lower_ns = vecmax(settles[4,7]) * 1e9
print settle_ns settle_lower_ns

* Return of bit 9 to vcm at the start of the next conversion
let returns = vector(4)
let count = 0
foreach net bp_p9 bp_n9
  let plate = v($net)
  foreach edge 2u 4u
    let start   = $edge
    let before  = (time gt (start - 50n)) * (time lt (start - 1n))
    let after   = (time gt (start + 150n)) * (time lt (start + 200n))
    let initial = mean(plate * before) / mean(before)
    let final   = mean(plate * after) / mean(after)
    let band    = 1m * abs(final - initial)
    let window  = (time gt start) * (time lt (start + 200n))
    let outside = abs(plate - final) gt band
    let returns[count] = vecmax(time * outside * window) - start
    let count = count + 1
  end
end
let return_ns = vecmax(returns) * 1e9
print return_ns

* ----------------------------------------------------------------------------
* Current over two whole conversions
* ----------------------------------------------------------------------------

* Charge by the trapezoid rule on the raw time points
let last   = length(time) - 1
let span   = (time ge 0) * (time le 4u)
let weight = span[1, last] * (time[1, last] - time[0, last - 1]) / 2
foreach source vdd vrefs vcms
  let flow = i($source)
  let charge_$source = -mean((flow[1, last] + flow[0, last - 1]) * weight) * last
end
let supply_ua = charge_vdd / 4u * 1e6
let vref_ua   = charge_vrefs / 4u * 1e6
let vcm_ua    = charge_vcms / 4u * 1e6
print supply_ua vref_ua vcm_ua
.endc

.end
