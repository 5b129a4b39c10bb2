* ============================================================================
* sample_linear.spice  400 ohm switch, late by 2 ns, -3 mV pedestal
* ============================================================================
* Each plate holds 400 fF here and 609.0 fF of bench MIM.

.subckt sar_sample vdd vss vinp vinn topp topn sample
xmodel   vdd vss vinp vinn topp topn sample
+        hold track track_b track_late ground iground_mid
+        gate_p boost_p bottom_p control_p middle_p start_p
+        gate_n boost_n bottom_n control_n middle_n start_n sample_model
+        ron=400 delay=2n pedestal=-3m gain=4m cint=300f ckick=100f ctotal=1.009005p
+        isupply=5u itrack=8u stress_p=7m stress_n=12m over_high=6m over_low=4m
+        fall_rate=600 fall_from=4.7u fall_to=5.7u rise_rate=900 rise_from=12.7u rise_to=13.7u
.ends sar_sample
