* ============================================================================
* sample_model.spice  behavioural sampling switch pair with set errors
* ============================================================================
* Each plate tracks its pin through ron + ron_slope * v(pin) and holds from
* delay after the mid-supply crossing of sample. 0.2 ns later a charge of
* ctotal * (pedestal + gain * v(plate)) lands on the plate through ckick.
* With ctotal equal to the whole plate capacitance, the held error is
* (pedestal + gain * pin) / (1 - gain), because the step reads the plate
* that it moves. The p plate slews at rise_rate and fall_rate (V/s) inside
* its windows. The bootstrap nets are fixed levels with the gates stress_p
* and stress_n above vdd. The internal nets are ports, so that a wrapper
* names them as the bench probes them.

.subckt sample_model vdd vss vinp vinn topp topn sample
+ hold track track_b track_late ground iground_mid
+ gate_p boost_p bottom_p control_p middle_p start_p
+ gate_n boost_n bottom_n control_n middle_n start_n
+ ron=400 ron_slope=0 delay=2n pedestal=0 gain=0 cint=300f ckick=100f ctotal=1.009005p
+ isupply=0 itrack=0 stress_p=0 stress_n=0 over_high=0 over_low=0
+ rise_rate=0 rise_from=0 rise_to=0 fall_rate=0 fall_from=0 fall_to=0

* sampling instant
bsense   sensed    vss  v = 0.5 * (1 + tanh((v(sample, vss) - 0.5 * v(vdd, vss)) / 5m))
tdelay   sensed vss late   vss z0=1k td={delay}
rdelay   late      vss  1k
bbuffer  buffered  vss  v = v(late, vss)
tpulse   buffered vss after vss z0=1k td=0.2n
rpulse   after     vss  1k

* switches and plates
bswitchp vinp topp  i = v(late, vss) * v(vinp, topp) / ({ron} + {ron_slope} * v(vinp, vss))
bswitchn vinn topn  i = v(late, vss) * v(vinn, topn) / ({ron} + {ron_slope} * v(vinn, vss))
cintp    topp      vss  {cint}
cintn    topn      vss  {cint}
roffp    vinp      topp 1e13
roffn    vinn      topn 1e13

* hold step, once the switch is fully open
bkickp   kick_p    vss  v = (1 - v(after, vss)) * {ctotal / ckick} * ({pedestal} + {gain} * v(topp, vss))
bkickn   kick_n    vss  v = (1 - v(after, vss)) * {ctotal / ckick} * ({pedestal} + {gain} * v(topn, vss))
ckickp   kick_p    topp {ckick}
ckickn   kick_n    topn {ckick}

* droop windows
bdroop   vss topp   i = {ctotal} * ({rise_rate} * (time >= {rise_from} && time < {rise_to}) - {fall_rate} * (time >= {fall_from} && time < {fall_to}))

* supply
bsupply  vdd vss    i = {isupply} + {itrack} * v(sensed, vss)

* phase nets
bhold    hold      vss  v = v(vdd, vss) * (1 - v(sensed, vss))
btrack   track     vss  v = v(vdd, vss) * v(sensed, vss)
btrackb  track_b   vss  v = v(vdd, vss) * (1 - v(sensed, vss))
blate    track_late vss v = v(vdd, vss) + {over_high}
bground  ground    vss  v = -{over_low}
rmid     iground_mid vss 1k

* bootstrap nets
bgatep   gate_p    vss  v = v(vdd, vss) + {stress_p}
bgaten   gate_n    vss  v = v(vdd, vss) + {stress_n}
rboostp  boost_p   vss  1k
rboostn  boost_n   vss  1k
rbottomp bottom_p  vss  1k
rbottomn bottom_n  vss  1k
rcontrolp control_p vss 1k
rcontroln control_n vss 1k
rmiddlep middle_p  vss  1k
rmiddlen middle_n  vss  1k
rstartp  start_p   vss  1k
rstartn  start_n   vss  1k
.ends sample_model
