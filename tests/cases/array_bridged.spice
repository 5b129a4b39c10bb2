* ============================================================================
* array_bridged.spice  array with a 61 fF bridge
* ============================================================================

.subckt sar_array vdd vss vcm xp xn yp yn
+ bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ reset_lower reset_top
xideal   vdd vss vcm xp xn yp yn
+        bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+        bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+        reset_lower reset_top
+        array_ideal bridge=61f top=40f lower=70f
.ends sar_array
