Gostrel frame-edge timing of hold, elements and chopper

* Edge timing needs ngspice's default tolerances, so only KLU is set here
.option klu
.include spice/gostrel_filter.spice
.include spice/gostrel_triangle.spice
.include spice/gostrel_channel.spice

* Supply and control
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 200n {vdd} 201n 0)

* MCLK through 50 ohm with 1 ns edges
Vmclk mclk_source 0 pulse(0 {vdd} 0 1n 1n 9.016n 20.032n)
Rmclk mclk_source mclk 50
Cpin_mclk mclk 0 100f $ pin and routing

* Idle code, m_c = m_f = 16
Vc4 c4 0 {vdd}
Vf4 f4 0 {vdd}
Vcode_low code_low 0 0

Xchannel pd mclk code_low c4 code_low code_low code_low code_low code_low f4 code_low code_low code_low code_low
+ frame outp outn vdd 0 gostrel_channel
Rreceiver outp receiver 100
Lreceiver receiver outn 2m

.control
save mclk vdd xchannel.hold xchannel.chop xchannel.xccca.holdb xchannel.xccca.holdd
+ xchannel.xccca.phase0 xchannel.xccca.phase1 xchannel.xcdac.platep0 xchannel.xcdac.platen0
+ xchannel.xcdac.platep32 xchannel.xcdac.platen32
tran 0.1n 330n uic

* Thresholds from the supply
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* Frame edge, the MCLK pin rising as hold rises
* At the first frame start after PD release every element flips with chop.
meas tran hold_at when v(xchannel.hold)=$&half rise=1
let search = hold_at - 15n
meas tran frame_at when v(mclk)=$&half rise=1 from=$&search
meas tran hold_n_at when v(xchannel.xccca.holdb)=$&half fall=1 from=$&frame_at
meas tran hold_p_at when v(xchannel.xccca.holdd)=$&half rise=1 from=$&frame_at
let hold_open = max(hold_n_at, hold_p_at)

* Element and chopper edges after the frame edge
meas tran coarse_p when v(xchannel.xcdac.platep0)=$&half cross=1 from=$&frame_at
meas tran coarse_n when v(xchannel.xcdac.platen0)=$&half cross=1 from=$&frame_at
meas tran fine_p when v(xchannel.xcdac.platep32)=$&half cross=1 from=$&frame_at
meas tran fine_n when v(xchannel.xcdac.platen32)=$&half cross=1 from=$&frame_at
meas tran phase0_at when v(xchannel.xccca.phase0)=$&half cross=1 from=$&frame_at
meas tran phase1_at when v(xchannel.xccca.phase1)=$&half cross=1 from=$&frame_at
let first = min(min(min(coarse_p, coarse_n), min(fine_p, fine_n)), min(phase0_at, phase1_at))
let last = max(max(max(coarse_p, coarse_n), max(fine_p, fine_n)), max(phase0_at, phase1_at))

* Plate edges of the coarse element
meas tran edge_p trig v(xchannel.xcdac.platep0) val=$&high fall=1 from=$&frame_at targ v(xchannel.xcdac.platep0) val=$&low fall=1 from=$&frame_at
meas tran edge_n trig v(xchannel.xcdac.platen0) val=$&low rise=1 from=$&frame_at targ v(xchannel.xcdac.platen0) val=$&high rise=1 from=$&frame_at

* Report against the hold opening
let hold_ns = (hold_open - frame_at)*1e9
let lead_min_ns = (first - hold_open)*1e9
let lead_max_ns = (last - hold_open)*1e9
let skew_ns = (last - first)*1e9
let chop_skew_ns = (max(phase0_at, phase1_at) - max(max(coarse_p, coarse_n), max(fine_p, fine_n)))*1e9
let edge_ps = max(edge_p, edge_n)*1e12
echo "frame_timing: frame edge at $&frame_at s, hold open $&hold_ns ns after it"
echo "frame_timing: coarse P $&coarse_p, N $&coarse_n, fine P $&fine_p, N $&fine_n, phases $&phase0_at $&phase1_at"
echo "hold_ns = $&hold_ns"
echo "lead_min_ns = $&lead_min_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "skew_ns = $&skew_ns"
echo "chop_skew_ns = $&chop_skew_ns"
echo "edge_ps = $&edge_ps"

* Report the simulator's CPU time
shell sh $ROOT/measure/cpu_time.sh
quit
.endc
.end
