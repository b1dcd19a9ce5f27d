* Gostrel CDAC element delay and edge

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}

* Toggle one coarse and one fine element through 50 ohm
Vcoarse coarse_source 0 PULSE(0 {vdd} 5n 0.2n 0.2n 19.8n 40n)
Rcoarse coarse_source b0 50
Vfine fine_source 0 PULSE(0 {vdd} 5n 0.2n 0.2n 19.8n 40n)
Rfine fine_source b32 50

* Hold the other elements at half code
Rone vdd one 50
Rzero zero 0 50

* Hold the summing nodes near VCM
Chold_p sump 0 20p
Chold_n sumn 0 20p
Rhold_p sump vcm 1meg
Rhold_n sumn vcm 1meg

Xdac b0 one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ b32 one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sump sumn vdd vss gostrel_cdac

.ic v(sump)={vdd/2} v(sumn)={vdd/2}
.tran 0.02n 45n

.control
save vdd b0 b32 xdac.platep0 xdac.platen0 xdac.platep32 xdac.platen32 vdd#branch
run

* Thresholds from the supply
let supply = v(vdd)[0]
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* Measure the coarse element in both directions
meas tran p_rise trig v(b0) val=$&half rise=1 targ v(xdac.platep0) val=$&half rise=1
meas tran n_fall trig v(b0) val=$&half rise=1 targ v(xdac.platen0) val=$&half fall=1
meas tran p_fall trig v(b0) val=$&half fall=1 targ v(xdac.platep0) val=$&half fall=1
meas tran n_rise trig v(b0) val=$&half fall=1 targ v(xdac.platen0) val=$&half rise=1
meas tran p_edge_rise trig v(xdac.platep0) val=$&low rise=1 targ v(xdac.platep0) val=$&high rise=1
meas tran p_edge_fall trig v(xdac.platep0) val=$&high fall=1 targ v(xdac.platep0) val=$&low fall=1
meas tran n_edge_rise trig v(xdac.platen0) val=$&low rise=1 targ v(xdac.platen0) val=$&high rise=1
meas tran n_edge_fall trig v(xdac.platen0) val=$&high fall=1 targ v(xdac.platen0) val=$&low fall=1
let delay_min = min(min(p_rise, n_fall), min(p_fall, n_rise))*1e9
let delay_max = max(max(p_rise, n_fall), max(p_fall, n_rise))*1e9
let edge = max(max(p_edge_rise, p_edge_fall), max(n_edge_rise, n_edge_fall))*1e12
let skew = max(abs(p_rise - n_fall), abs(p_fall - n_rise))*1e12
echo "coarse_delay_min_ns = $&delay_min"
echo "coarse_delay_max_ns = $&delay_max"
echo "coarse_edge_ps = $&edge"
echo "coarse_skew_ps = $&skew"

* Measure the fine element in both directions
meas tran p_rise trig v(b32) val=$&half rise=1 targ v(xdac.platep32) val=$&half rise=1
meas tran n_fall trig v(b32) val=$&half rise=1 targ v(xdac.platen32) val=$&half fall=1
meas tran p_fall trig v(b32) val=$&half fall=1 targ v(xdac.platep32) val=$&half fall=1
meas tran n_rise trig v(b32) val=$&half fall=1 targ v(xdac.platen32) val=$&half rise=1
meas tran p_edge_rise trig v(xdac.platep32) val=$&low rise=1 targ v(xdac.platep32) val=$&high rise=1
meas tran p_edge_fall trig v(xdac.platep32) val=$&high fall=1 targ v(xdac.platep32) val=$&low fall=1
meas tran n_edge_rise trig v(xdac.platen32) val=$&low rise=1 targ v(xdac.platen32) val=$&high rise=1
meas tran n_edge_fall trig v(xdac.platen32) val=$&high fall=1 targ v(xdac.platen32) val=$&low fall=1
let delay_min = min(min(p_rise, n_fall), min(p_fall, n_rise))*1e9
let delay_max = max(max(p_rise, n_fall), max(p_fall, n_rise))*1e9
let edge = max(max(p_edge_rise, p_edge_fall), max(n_edge_rise, n_edge_fall))*1e12
let skew = max(abs(p_rise - n_fall), abs(p_fall - n_rise))*1e12
echo "fine_delay_min_ns = $&delay_min"
echo "fine_delay_max_ns = $&delay_max"
echo "fine_edge_ps = $&edge"
echo "fine_skew_ps = $&skew"
* Measure leakage and idle rotation current
* One bench period toggles each element once each way, which is the activity
* of one 20 ns master-clock cycle at half code.
meas tran leakage avg i(vdd) from=40n to=45n
meas tran charge integ i(vdd) from=5n to=45n
let leakage = -leakage
let rotation = (-charge - leakage*40n)/20n + leakage
let leakage = leakage*1e6
let rotation = rotation*1e6
echo "leakage_ua = $&leakage"
echo "rotation_ua = $&rotation"
quit
.endc
.end
