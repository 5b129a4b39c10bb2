* ============================================================================
* switch_slice.spice  one bit of ideal first-order bottom-plate switches
* ============================================================================
* The levels are the deck's vref and vcm parameters, not the pins, so that
* the reference current drawn here moves vref alone. tau_up belongs to a
* dac_hi request and tau_down to a dac_lo request.

.subckt switch_slice vdd vss vref vcm hi lo bp_p bp_n
+ tau_up=5n tau_down=8n load_up=0 load_down=0 follow=0

* A move starts at the mid-supply crossing of its request and ramps in
* 5 % of the supply, 50 ps on the bench's 1 ns edge. With follow=1 it starts
* with the request instead and follows it over the whole edge.
bhi      hi_level  vss  v = {follow} > 0.5 ? min(max(v(hi, vss) / v(vdd, vss), 0), 1) : min(max(20 * v(hi, vss) / v(vdd, vss) - 10, 0), 1)
blo      lo_level  vss  v = {follow} > 0.5 ? min(max(v(lo, vss) / v(vdd, vss), 0), 1) : min(max(20 * v(lo, vss) / v(vdd, vss) - 10, 0), 1)

* first-order moves
rup      hi_level  up       1k
cup      up        vss      {tau_up / 1k}
rdown    lo_level  down     1k
cdown    down      vss      {tau_down / 1k}

* bottom plates
bplatep  bp_p      vss  v = {vcm} + ({vref} - {vcm}) * v(up, vss) - {vcm} * v(down, vss)
bplaten  bp_n      vss  v = {vcm} - {vcm} * v(up, vss) + ({vref} - {vcm}) * v(down, vss)

* reference current
bload    vref      vss  i = {load_up} * v(hi_level, vss) + {load_down} * v(lo_level, vss)
.ends switch_slice
