* ============================================================================
* switch_gates.spice  one bit of switches with set gate delays
* ============================================================================
* Each of the five switches conducts on_X after its request reaches
* mid-supply and stops off_X after the request is withdrawn. The gate nets
* follow the conduction rail to rail, the vcm pair sharing mid and mid_b.
* A plate leaves vcm and returns to it as a first-order lag of its vref or
* ground switch's conduction, with that switch's time constant. While a
* vcm switch and another overlap, ishoot flows from vref or vcm through
* them. The levels are the deck's parameters.

.subckt switch_gate_slice vdd vss vref vcm hi lo bp_p bp_n
+ mid mid_b high high_b low low_b
+ on_ref_p=0.9n off_ref_p=0.3n on_gnd_p=1.1n off_gnd_p=0.4n on_cm=1.5n off_cm=0.2n
+ on_ref_n=1.3n off_ref_n=0.25n on_gnd_n=0.7n off_gnd_n=0.35n
+ tau_ref_p=1n tau_gnd_p=1n tau_ref_n=1n tau_gnd_n=1n
+ isupply=1u iref=0.5u icm=0.2u ishoot=0

* requests
bhi      hi_level  vss  v = min(max(20 * v(hi, vss) / v(vdd, vss) - 10, 0), 1)
blo      lo_level  vss  v = min(max(20 * v(lo, vss) / v(vdd, vss) - 10, 0), 1)
bmid     mid_level vss  v = (1 - v(hi_level, vss)) * (1 - v(lo_level, vss))

* delays, each an RC of on_X / ln 2 from the request level, so that it
* reaches half the level on_X after the middle of the request ramp
rref_p_on   hi_level  ref_p_on   1k
cref_p_on   ref_p_on  vss  {on_ref_p / ln(2) / 1k}
rref_p_off  hi_level  ref_p_off  1k
cref_p_off  ref_p_off vss  {off_ref_p / ln(2) / 1k}
rgnd_n_on   hi_level  gnd_n_on   1k
cgnd_n_on   gnd_n_on  vss  {on_gnd_n / ln(2) / 1k}
rgnd_n_off  hi_level  gnd_n_off  1k
cgnd_n_off  gnd_n_off vss  {off_gnd_n / ln(2) / 1k}
rgnd_p_on   lo_level  gnd_p_on   1k
cgnd_p_on   gnd_p_on  vss  {on_gnd_p / ln(2) / 1k}
rgnd_p_off  lo_level  gnd_p_off  1k
cgnd_p_off  gnd_p_off vss  {off_gnd_p / ln(2) / 1k}
rref_n_on   lo_level  ref_n_on   1k
cref_n_on   ref_n_on  vss  {on_ref_n / ln(2) / 1k}
rref_n_off  lo_level  ref_n_off  1k
cref_n_off  ref_n_off vss  {off_ref_n / ln(2) / 1k}
rcm_on      mid_level cm_on      1k
ccm_on      cm_on     vss  {on_cm / ln(2) / 1k}
rcm_off     mid_level cm_off     1k
ccm_off     cm_off    vss  {off_cm / ln(2) / 1k}

* conduction, the slower copy on the rising edge and the faster on the falling
bref_p   r_ref_p   vss  v = {on_ref_p} > {off_ref_p} ? min(v(ref_p_on, vss), v(ref_p_off, vss)) : max(v(ref_p_on, vss), v(ref_p_off, vss))
bgnd_p   r_gnd_p   vss  v = {on_gnd_p} > {off_gnd_p} ? min(v(gnd_p_on, vss), v(gnd_p_off, vss)) : max(v(gnd_p_on, vss), v(gnd_p_off, vss))
bref_n   r_ref_n   vss  v = {on_ref_n} > {off_ref_n} ? min(v(ref_n_on, vss), v(ref_n_off, vss)) : max(v(ref_n_on, vss), v(ref_n_off, vss))
bgnd_n   r_gnd_n   vss  v = {on_gnd_n} > {off_gnd_n} ? min(v(gnd_n_on, vss), v(gnd_n_off, vss)) : max(v(gnd_n_on, vss), v(gnd_n_off, vss))
bcm      r_cm      vss  v = {on_cm} > {off_cm} ? min(v(cm_on, vss), v(cm_off, vss)) : max(v(cm_on, vss), v(cm_off, vss))

bcref_p  c_ref_p   vss  v = 0.5 * (1 + tanh((v(r_ref_p, vss) - 0.5) / 25m))
bcgnd_p  c_gnd_p   vss  v = 0.5 * (1 + tanh((v(r_gnd_p, vss) - 0.5) / 25m))
bcref_n  c_ref_n   vss  v = 0.5 * (1 + tanh((v(r_ref_n, vss) - 0.5) / 25m))
bcgnd_n  c_gnd_n   vss  v = 0.5 * (1 + tanh((v(r_gnd_n, vss) - 0.5) / 25m))
bccm     c_cm      vss  v = 0.5 * (1 + tanh((v(r_cm, vss) - 0.5) / 25m))

* gates
bhighb   high_b    vss  v = v(vdd, vss) * (1 - v(c_ref_p, vss))
blow     low       vss  v = v(vdd, vss) * v(c_gnd_p, vss)
blowb    low_b     vss  v = v(vdd, vss) * (1 - v(c_ref_n, vss))
bhigh    high      vss  v = v(vdd, vss) * v(c_gnd_n, vss)
bmidg    mid       vss  v = v(vdd, vss) * v(c_cm, vss)
bmidbg   mid_b     vss  v = v(vdd, vss) * (1 - v(c_cm, vss))

* plates, each move a first-order lag of its switch's conduction
bcopy_ref_p  d_ref_p  vss  v = v(c_ref_p, vss)
bcopy_gnd_p  d_gnd_p  vss  v = v(c_gnd_p, vss)
bcopy_ref_n  d_ref_n  vss  v = v(c_ref_n, vss)
bcopy_gnd_n  d_gnd_n  vss  v = v(c_gnd_n, vss)
rlag_ref_p   d_ref_p  lag_ref_p  1k
clag_ref_p   lag_ref_p vss  {tau_ref_p / 1k}
rlag_gnd_p   d_gnd_p  lag_gnd_p  1k
clag_gnd_p   lag_gnd_p vss  {tau_gnd_p / 1k}
rlag_ref_n   d_ref_n  lag_ref_n  1k
clag_ref_n   lag_ref_n vss  {tau_ref_n / 1k}
rlag_gnd_n   d_gnd_n  lag_gnd_n  1k
clag_gnd_n   lag_gnd_n vss  {tau_gnd_n / 1k}
bplatep  bp_p      vss  v = {vcm} + ({vref} - {vcm}) * v(lag_ref_p, vss) - {vcm} * v(lag_gnd_p, vss)
bplaten  bp_n      vss  v = {vcm} + ({vref} - {vcm}) * v(lag_ref_n, vss) - {vcm} * v(lag_gnd_n, vss)

* supply, reference loads and shoot-through
bsupply  vdd  vss   i = {isupply}
bref     vref vss   i = {iref} + {ishoot} * (v(c_ref_p, vss) + v(c_ref_n, vss)) * v(c_cm, vss)
bcmload  vss  vcm   i = {icm} + {ishoot} * (v(c_ref_p, vss) + v(c_ref_n, vss)) * v(c_cm, vss)
+                       - {ishoot} * (v(c_gnd_p, vss) + v(c_gnd_n, vss)) * v(c_cm, vss)
.ends switch_gate_slice
