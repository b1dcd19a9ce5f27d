Gostrel triangle, comparator and bridge figures for the channel model

.include spice/gostrel_triangle.spice

* Supply and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias_tri vdd ib_tri 10u

* Triangle clock at MCLK/10 through 50 ohm
* The triangle starts at zero, and the clock's first phase lasts a quarter
* period, so the run starts centred instead of settling from a rail through the
* DC-holding resistors for several microseconds.
Vclk clk_source 0 PWL(0 0 50.08n 0 50.58n {vdd} 150.24n {vdd} 150.74n 0 250.4n 0) r=50.08n
.ic v(trip)={vdd/2} v(trin)={vdd/2} v(xtri.tsp)={vdd/2} v(xtri.tsn)={vdd/2}
Rclk clk_source triclk 50
Cwire_triclk triclk vss 40f
Xtri triclk trip trin ib_tri vcm vdd vss gostrel_triangle
Cwire_trip trip vss 60f
Cwire_trin trin vss 60f

* Comparators and bridge of one channel, the filter outputs held by sources
.subckt pwm_slice lfp lfn trip trin mute outp outn pwma pwmb vdd vss
Ibiasa vdd iba 10u
Ibiasb vdd ibb 10u
Xcmpa lfp lfn trip trin pwma iba vdd vss gostrel_comparator
Xcmpb lfn lfp trip trin pwmb ibb vdd vss gostrel_comparator
Cwire_lfp lfp vss 60f
Cwire_lfn lfn vss 60f
Xbridge pwma pwmb mute outp outn vdd vss gostrel_bridge
Cwire_outp outp vss 150f
Cwire_outn outn vss 150f
Rreceiver outp receiver 100
Lreceiver receiver outn 2m
.ends pwm_slice

* Idle, where both halves switch together at the triangle's zero crossing,
* the point about which the loop's small-signal gain and delay are taken
Vlfp_idle lfp_idle_source 0 {vdd/2}
Vlfn_idle lfn_idle_source 0 {vdd/2}
Rlfp_idle lfp_idle_source lfp_idle 50
Rlfn_idle lfn_idle_source lfn_idle 50
Rmute_idle vss mute_idle 50
Xidle lfp_idle lfn_idle trip trin mute_idle outp_idle outn_idle pwma_idle pwmb_idle vdd vss pwm_slice

* Static bridges for the switch resistance
* Half A high and half B low in the first, swapped in the second, each into the receiver.
Rhigh vdd high 50
Rlow vss low 50
Rmute_static vss mute_static 50
Xstatic_ab high low mute_static outp_ab outn_ab vdd vss gostrel_bridge
Rreceiver_ab outp_ab receiver_ab 100
Lreceiver_ab receiver_ab outn_ab 2m
Xstatic_ba low high mute_static outp_ba outn_ba vdd vss gostrel_bridge
Rreceiver_ba outp_ba receiver_ba 100
Lreceiver_ba receiver_ba outn_ba 2m

.control
save vdd trip trin pwma_idle pwmb_idle outp_idle outn_idle outp_ab outn_ab outp_ba outn_ba
tran 1n 2.2u 0 1n
rusage totiter

let supply = v(vdd)[0]
let half = supply/2
let tri = v(trip) - v(trin)

* Triangle amplitude from a peak and the troughs either side of it
* The offset still settles through the DC-holding resistors with a 1 us time
* constant, and averaging the two troughs cancels that drift. Clock edge k sits
* at 50.08 ns + k x 100.16 ns, and odd edges turn the triangle down.
let k = 9
let amplitude = vector(2)
let offset = vector(2)
let index = 0
while index < 2
  let first = 50.08e-9 + k*100.16e-9
  let second = first + 100.16e-9
  let third = second + 100.16e-9
  let from1 = first - 45e-9
  let to1 = first + 45e-9
  let from2 = second - 45e-9
  let to2 = second + 45e-9
  let from3 = third - 45e-9
  let to3 = third + 45e-9
  meas tran peak_first max tri from=$&from1 to=$&to1
  meas tran trough min tri from=$&from2 to=$&to2
  meas tran peak_third max tri from=$&from3 to=$&to3
  let amplitude[index] = ((peak_first + peak_third)/2 - trough)/2
  let offset[index] = ((peak_first + peak_third)/2 + trough)/2
  let peak_first = 1e9
  let trough = 1e9
  let peak_third = 1e9
  let k = k + 10
  let index = index + 1
end
let tri_amp_v = amplitude[1]
let tri_offset_mv = 1e3*offset[1]
let tri_amp_change_pct = 100*(amplitude[1]/amplitude[0] - 1)
echo "tri_amp_v = $&tri_amp_v"
echo "tri_offset_mv = $&tri_offset_mv"
echo "tri_amp_change_pct = $&tri_amp_change_pct"

* Comparator delays after 1.7 us
* Comparator A's output rises as the falling triangle crosses the filter level.
* The comparator's own offset moves one edge early and the other late, so the
* mean of the two is the delay. Each edge is searched from 20 ns before the
* triangle's crossing to 50 ns after it, so an early edge still pairs with its
* own crossing. A search that starts at td found an earlier edge at ff_hot.
meas tran tri_fall when tri=0 fall=1 from=1.7u to=2.0u
meas tran tri_rise when tri=0 rise=1 from=1.7u to=2.0u
let fall_from = tri_fall - 20e-9
let fall_to = tri_fall + 50e-9
let rise_from = tri_rise - 20e-9
let rise_to = tri_rise + 50e-9
meas tran pwma_rise when v(pwma_idle)=$&half rise=1 from=$&fall_from to=$&fall_to
meas tran pwma_fall when v(pwma_idle)=$&half fall=1 from=$&rise_from to=$&rise_to
meas tran pwmb_rise when v(pwmb_idle)=$&half rise=1 from=$&fall_from to=$&fall_to
meas tran pwmb_fall when v(pwmb_idle)=$&half fall=1 from=$&rise_from to=$&rise_to
meas tran outp_rise when v(outp_idle)=$&half rise=1 from=$&fall_from to=$&fall_to
meas tran outp_fall when v(outp_idle)=$&half fall=1 from=$&rise_from to=$&rise_to
meas tran outn_rise when v(outn_idle)=$&half rise=1 from=$&fall_from to=$&fall_to
meas tran outn_fall when v(outn_idle)=$&half fall=1 from=$&rise_from to=$&rise_to
let cmp_a_rise = pwma_rise - tri_fall
let cmp_a_fall = pwma_fall - tri_rise
let cmp_b_rise = pwmb_rise - tri_fall
let cmp_b_fall = pwmb_fall - tri_rise
echo "cmp_delays_s = $&cmp_a_rise $&cmp_a_fall $&cmp_b_rise $&cmp_b_fall"
let cmp_delay_s = (cmp_a_rise + cmp_a_fall + cmp_b_rise + cmp_b_fall)/4
echo "cmp_delay_s = $&cmp_delay_s"
let bridge_a_rise = outp_rise - pwma_rise
let bridge_a_fall = outp_fall - pwma_fall
let bridge_b_rise = outn_rise - pwmb_rise
let bridge_b_fall = outn_fall - pwmb_fall
echo "bridge_delays_s = $&bridge_a_rise $&bridge_a_fall $&bridge_b_rise $&bridge_b_fall"
let bridge_delay_s = (bridge_a_rise + bridge_a_fall + bridge_b_rise + bridge_b_fall)/4
echo "bridge_delay_s = $&bridge_delay_s"

* Switch resistance from the static bridges at the end of the run
meas tran outp_ab avg v(outp_ab) from=2.1u to=2.2u
meas tran outn_ab avg v(outn_ab) from=2.1u to=2.2u
meas tran outp_ba avg v(outp_ba) from=2.1u to=2.2u
meas tran outn_ba avg v(outn_ba) from=2.1u to=2.2u
let current_ab = (outp_ab - outn_ab)/100
let current_ba = (outn_ba - outp_ba)/100
let ron_pa = (supply - outp_ab)/current_ab
let ron_nb = outn_ab/current_ab
let ron_pb = (supply - outn_ba)/current_ba
let ron_na = outp_ba/current_ba
echo "bridge_ron_sides_ohm = $&ron_pa $&ron_nb $&ron_pb $&ron_na"
let bridge_ron_ohm = (ron_pa + ron_nb + ron_pb + ron_na)/4
echo "bridge_ron_ohm = $&bridge_ron_ohm"
echo "supply_v = $&supply"
quit
.endc
.end
