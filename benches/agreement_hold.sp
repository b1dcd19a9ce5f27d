Gostrel channel blocks at a held +0.5 FS code, logic timing from sources

.include benches/channel_speed.inc
.include spice/gostrel_filter.spice
.include spice/gostrel_triangle.spice

* Frame timing
* Frame 0 starts 40 ns after PD falls, as the logic's synchroniser allows. Reset
* falls at frame 2 and the code arrives at frame 3, one frame later, as in the
* logic. The logic holds reset for 8 frames, and a reset to frame 8 read the same
* window mean within 0.01 mV at ss_cold, so the deck saves those six frames. The
* window opens 4 us and one frame after the code arrives, because the window one
* frame earlier, against which settling is judged, must not hold the step's tail.
.param cycle=20.032n frame={65*cycle} lag=2n edge=0.2n
.param f0=240.384n
.param t0={f0+lag} t1={f0+frame+lag} t2={f0+2*frame+lag} t3={f0+3*frame+lag}
.param t4={f0+4*frame+lag} t5={f0+5*frame+lag} t6={f0+6*frame+lag} t7={f0+7*frame+lag}
.param t8={f0+8*frame+lag} t9={f0+9*frame+lag} t10={f0+10*frame+lag} t11={f0+11*frame+lag}

* Supply and power-down through 50 ohm
Vdd vdd 0 {vdd}
Vpd pd_source 0 PWL(0 {vdd} 200n {vdd} 201n 0)
Rpd pd_source pd 50

* Logic outputs through 50 ohm with 0.2 ns edges
* Hold rises on the undelayed clock and the bits and chop 2 ns after it. The
* elements do not rotate: without mismatch the rotation moves no charge and only
* adds an edge a cycle, which the model leaves out too.
Vhold hold_source 0 PULSE(0 {vdd} {f0} {edge} {edge} {cycle-edge} {frame})
Rhold hold_source hold 50
Vchop chop_source 0 PULSE(0 {vdd} {t0} {edge} {edge} {frame-edge} {2*frame})
Rchop chop_source chop 50
Vreset reset_source 0 PWL(0 {vdd} {t2} {vdd} {t2+edge} 0)
Rreset reset_source reset 50
Vmute mute_source 0 PWL(0 {vdd} {t2} {vdd} {t2+edge} 0)
Rmute mute_source mute 50
Vtriclk triclk_source 0 PULSE(0 {vdd} {t0+4*cycle} {edge} {edge} {5*cycle-edge} {10*cycle})
Rtriclk triclk_source triclk 50

* Element bits, register bit XOR chop
* Coarse 0-15 and fine 32-47 hold ones, coarse 24-31 and fine 48-63 zeros.
* Coarse 16-23 hold zeros until the code arrives and ones after it. Their pattern
* ends at frame 11, so a run past frame 12 (15.9 us) needs more points.
Vone one_source 0 PULSE({vdd} 0 {t0} {edge} {edge} {frame-edge} {2*frame})
Rone one_source one 50
Vzero zero_source 0 PULSE(0 {vdd} {t0} {edge} {edge} {frame-edge} {2*frame})
Rzero zero_source zero 50
Vstep step_source 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd}
+ {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd}
+ {t8} {vdd} {t8+edge} 0 {t9} 0 {t9+edge} {vdd} {t10} {vdd} {t10+edge} 0 {t11} 0 {t11+edge} {vdd})
Rstep step_source step 50

* Estimated wire loads of the logic's outputs
Cwire_chop chop 0 60f $ chop line across the CCCA
Cwire_hold hold 0 60f $ hold line across the CCCA
Cwire_reset reset 0 100f $ reset runs to the CCCA and the filter
Cwire_mute mute 0 40f
Cwire_triclk triclk 0 40f

* Bias and references
Xbias pd ib_ccca ib_op1 ib_op2 ib_op3 ib_cmpa ib_cmpb vcm vdd 0 gostrel_bias
Cwire_vcm vcm 0 150f $ VCM runs to every block

* Capacitive DAC and CCCA
Xcdac one one one one one one one one one one one one one one one one
+ step step step step step step step step zero zero zero zero zero zero zero zero
+ one one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sump sumn vdd 0 gostrel_cdac
Xccca sump sumn ccp ccn chop hold reset ib_ccca vcm vdd 0 gostrel_ccca

* Loop filter, triangle and comparators
Xfilter ccp ccn outp outn lfp lfn reset ib_op1 ib_op2 vcm vdd 0 gostrel_filter
Xtriangle triclk trip trin ib_op3 vcm vdd 0 gostrel_triangle
Xcmpa lfp lfn trip trin pwma ib_cmpa vdd 0 gostrel_comparator
Xcmpb lfn lfp trip trin pwmb ib_cmpb vdd 0 gostrel_comparator
Cwire_ccp ccp 0 80f $ CCCA output to the filter
Cwire_ccn ccn 0 80f
Cwire_lfp lfp 0 60f $ filter output to both comparators
Cwire_lfn lfn 0 60f
Cwire_trip trip 0 60f $ triangle to both comparators
Cwire_trin trin 0 60f

* H-bridge and receiver
Xbridge pwma pwmb mute outp outn vdd 0 gostrel_bridge
Cwire_outp outp 0 150f $ bridge output back to R_fb
Cwire_outn outn 0 150f
Rreceiver outp receiver 100
Lreceiver receiver outn 2m

.control
let cycle = 20.032e-9
let frame = 65*cycle
let arrival = 240.384e-9 + 3*frame + 2e-9
let window = 260*cycle
let stop = arrival + 4e-6 + frame + window
save outp outn vdd

* Cap the time step at 1 ns
* At 5 ns the step error at the PWM edges kept the first integrator wandering, and
* the 26-period mean moved by 0.1 to 0.2 % of full scale from frame to frame
* however long the code was held.
tran 1n $&stop uic

* Window means over 26 PWM periods, and one frame earlier
let supply = v(vdd)[0]
let half = supply/2
let vout = v(outp) - v(outn)
let from = stop - window
let from_earlier = from - frame
let to_earlier = stop - frame
meas tran hold_v avg vout from=$&from to=$&stop
meas tran earlier_v avg vout from=$&from_earlier to=$&to_earlier

* Check that the bridge runs through the window
meas tran last_edge when v(outp)=$&half rise=26 td=$&from
let common_mode = (v(outp) + v(outn))/2
meas tran common avg common_mode from=$&from to=$&stop
let common_share = common/supply
let hold_mv = 1e3*hold_v
let earlier_mv = 1e3*earlier_v
let expected_mv = 1e3*0.8*0.5*supply
let moved_pct = 100*(hold_v - earlier_v)/(0.8*supply)
echo "transistor_hold_mv = $&hold_mv"
echo "transistor_earlier_mv = $&earlier_mv"
echo "transistor_moved_pct = $&moved_pct"
echo "expected_mv = $&expected_mv"
echo "output_common_share = $&common_share"

* Report the simulator's CPU time
shell sh $ROOT/measure/cpu_time.sh
quit
.endc
.end
