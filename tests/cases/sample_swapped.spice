* ============================================================================
* sample_swapped.spice  300 ohm + 200 ohm/V switch, late by 0.3 ns
* ============================================================================
* The worst of each pair sits on the other side from sample_linear.spice.

.subckt sar_sample vdd vss vinp vinn topp topn sample
xmodel   vdd vss vinp vinn topp topn sample
+        hold track track_b track_late ground iground_mid
+        gate_p boost_p bottom_p control_p middle_p start_p
+        gate_n boost_n bottom_n control_n middle_n start_n sample_model
+        ron=300 ron_slope=200 delay=0.3n pedestal=2m gain=-3m cint=300f ckick=100f ctotal=1.009005p
+        isupply=2u itrack=16u stress_p=11m stress_n=5m over_high=3m over_low=5m
+        fall_rate=800 fall_from=4.7u fall_to=5.7u rise_rate=500 rise_from=14.7u rise_to=15.7u
.ends sar_sample
