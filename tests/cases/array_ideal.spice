* ============================================================================
* array_ideal.spice  split array of ideal capacitors
* ============================================================================
* Units are the kit's lone 4 um MIM at typical, 2 fF/um2 x 4.15 um x 4.15 um,
* because bench nodes takes the charge of its steps from a kit unit.

.subckt array_ideal vdd vss vcm xp xn yp yn
+ bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ reset_lower reset_top
+ unit=34.445f bridge=61f top=40f lower=70f

* upper segment
cup9     xp       bp_p9    {8 * unit}
cup8     xp       bp_p8    {4 * unit}
cup7     xp       bp_p7    {2 * unit}
cup6     xp       bp_p6    {unit}
cun9     xn       bp_n9    {8 * unit}
cun8     xn       bp_n8    {4 * unit}
cun7     xn       bp_n7    {2 * unit}
cun6     xn       bp_n6    {unit}

* bridges
cbp      yp       xp       {bridge}
cbn      yn       xn       {bridge}

* lower segment
clp5     yp       bp_p5    {16 * unit}
clp4     yp       bp_p4    {8 * unit}
clp3     yp       bp_p3    {4 * unit}
clp2     yp       bp_p2    {2 * unit}
clp1     yp       bp_p1    {unit}
clp0     yp       bp_p0    {unit}
cln5     yn       bp_n5    {16 * unit}
cln4     yn       bp_n4    {8 * unit}
cln3     yn       bp_n3    {4 * unit}
cln2     yn       bp_n2    {2 * unit}
cln1     yn       bp_n1    {unit}
cln0     yn       bp_n0    {unit}

* own parasitics
cxp      xp       vss      {top}
cxn      xn       vss      {top}
cyp      yp       vss      {lower}
cyn      yn       vss      {lower}

* resets to vcm
slowerp  yp vcm reset_lower vss reset
slowern  yn vcm reset_lower vss reset
stopp    xp vcm reset_top   vss reset
stopn    xn vcm reset_top   vss reset
.model reset sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.ends array_ideal
