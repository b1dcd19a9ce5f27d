* Gostrel comparator delay at the triangle slope

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_idle vdd_idle 0 {vdd}

* Drive a differential triangle of 0.5 VDD peak through 50 ohm
Vtrip trip_source 0 PULSE({vdd/4} {3*vdd/4} 0 100n 100n 1p 200n)
Vtrin trin_source 0 PULSE({3*vdd/4} {vdd/4} 0 100n 100n 1p 200n)
Rtrip trip_source trip 50
Rtrin trin_source trin 50

* Hold the loop filter outputs at idle and at plus and minus full scale
.param full = {0.4*vdd}
Vlfp_idle lfp_idle 0 {vdd/2}
Vlfn_idle lfn_idle 0 {vdd/2}
Vlfp_high lfp_high 0 {vdd/2 + full/2}
Vlfn_high lfn_high 0 {vdd/2 - full/2}
Vlfp_low lfp_low 0 {vdd/2 - full/2}
Vlfn_low lfn_low 0 {vdd/2 + full/2}

* Feed each comparator its own 10 uA bias
Ibias_idle vdd ib_idle 10u
Ibias_high vdd ib_high 10u
Ibias_low vdd ib_low 10u

* Place comparators wired as comparator A
Xidle lfp_idle lfn_idle trip trin out_idle ib_idle vdd_idle vss gostrel_comparator
Xhigh lfp_high lfn_high trip trin out_high ib_high vdd vss gostrel_comparator
Xlow lfp_low lfn_low trip trin out_low ib_low vdd vss gostrel_comparator

* Load each output with a bridge input inverter
.subckt load_inverter in vdd vss
XN out in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
Xload_idle out_idle vdd vss load_inverter
Xload_high out_high vdd vss load_inverter
Xload_low out_low vdd vss load_inverter

.tran 0.5n 420n

.control
save vdd trip trin out_idle out_high out_low vdd_idle#branch
run

let supply = v(vdd)[0]
let half = supply/2
let full = 0.4*supply
let minus = -full
let tri = v(trip) - v(trin)

* Measure the second triangle period so start-up has settled
* The output rises when the falling triangle crosses the filter level.
meas tran idle_rise trig tri val=0 fall=2 targ v(out_idle) val=$&half rise=2
meas tran idle_fall trig tri val=0 rise=2 targ v(out_idle) val=$&half fall=2
meas tran high_rise trig tri val=$&full fall=2 targ v(out_high) val=$&half rise=2
meas tran high_fall trig tri val=$&full rise=2 targ v(out_high) val=$&half fall=2
meas tran low_rise trig tri val=$&minus fall=2 targ v(out_low) val=$&half rise=2
meas tran low_fall trig tri val=$&minus rise=2 targ v(out_low) val=$&half fall=2
meas tran idle_current avg i(vdd_idle) from=200n to=400n

let idle_rise_ns = idle_rise*1e9
let idle_fall_ns = idle_fall*1e9
let full_rise_ns = max(high_rise, low_rise)*1e9
let full_fall_ns = max(high_fall, low_fall)*1e9
let current_ua = -idle_current*1e6
echo "idle_rise_ns = $&idle_rise_ns"
echo "idle_fall_ns = $&idle_fall_ns"
echo "full_rise_ns = $&full_rise_ns"
echo "full_fall_ns = $&full_fall_ns"
echo "current_ua = $&current_ua"
quit
.endc
.end
