Gostrel CCCA settling after a full-scale code step

* Supply, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 10u

* Frame timing: MCLK 49.92 MHz, 65 cycles a frame
.param cycle=20.032n frame={65*cycle} start=100n edge=0.2n
.param frame1={start+frame} frame2={start+2*frame} frame3={start+3*frame}
.param frame4={start+4*frame} frame5={start+5*frame} frame6={start+6*frame}

* Bits and chop leave the logic's registers 2 ns after the edge that asserts hold
.param lag=2n

* Reset through frame 0, chop toggles at every frame start from frame 1
Vreset reset_source 0 PWL(0 {vdd} {frame1} {vdd} {frame1+edge} 0)
Rreset reset_source reset 50
Vchop chop_source 0 PULSE(0 {vdd} {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rchop chop_source chop 50
Vhold hold_source 0 PULSE(0 {vdd} {start} {edge} {edge} {cycle-edge} {frame})
Rhold hold_source hold 50

* Element bits, register bit XOR chop
* Coarse 0-15 and fine 32-47 are ones at idle and at full scale, fine 48-63 are zeros.
* Coarse 16-31 are zeros at idle and ones from frame 2 on (m_c 16 to 32, m_f 16).
Vone one_source 0 PULSE({vdd} 0 {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rone one_source one 50
Vzero zero_source 0 PULSE(0 {vdd} {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rzero zero_source zero 50
Vstep step_source 0 PWL(0 0 {frame1+lag} 0 {frame1+lag+edge} {vdd} {frame3+lag} {vdd} {frame3+lag+edge} 0
+ {frame4+lag} 0 {frame4+lag+edge} {vdd} {frame5+lag} {vdd} {frame5+lag+edge} 0)
Rstep step_source step 50

Xdac one one one one one one one one one one one one one one one one
+ step step step step step step step step step step step step step step step step
+ one one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sump sumn vdd vss gostrel_cdac

Xccca sump sumn outp outn chop hold reset ibias vcm vdd vss gostrel_ccca

* Loop filter with its integrators held in reset, bridge inputs at VCM
.include spice/gostrel_filter.spice
Ifilter1 vdd ib1 10u
Ifilter2 vdd ib2 10u
Rfilter_reset vdd filter_reset 50
Rbridge_p vcm bridge_p 50
Rbridge_n vcm bridge_n 50
Xfilter outp outn bridge_p bridge_n lfp lfn filter_reset ib1 ib2 vcm vdd vss gostrel_filter

.control
save outp outn sump sumn vdd
tran 0.1n 7.95u 0 1n

* Keep every junction on the summing nodes reverse-biased
* The reset switches put an n+ drain to the substrate and a p+ drain in a well at
* VDD on each summing node, and the bias element's well sits on it, so each node
* must stay between the rails at every chop edge with full scale held. The search
* runs on the simulator's own time points, before linearize, so a kick of a
* hundred picoseconds is not stepped over.
let after_reset = time ge 100e-9 + 65*20.032e-9
let sum_low = vecmin(v(sump) + 10*(1 - after_reset))
let sum_low_n = vecmin(v(sumn) + 10*(1 - after_reset))
if sum_low_n < sum_low
  let sum_low = sum_low_n
end
let sum_high = vecmax(v(sump)*after_reset)
let sum_high_n = vecmax(v(sumn)*after_reset)
if sum_high_n > sum_high
  let sum_high = sum_high_n
end
let supply_end = v(vdd)[length(v(vdd)) - 1]
let sum_low_mv = sum_low*1e3
let sum_high_margin_mv = (supply_end - sum_high)*1e3
let sum_junction_margin_mv = sum_low_mv
if sum_high_margin_mv < sum_junction_margin_mv
  let sum_junction_margin_mv = sum_high_margin_mv
end
echo "sum_low_mv = $&sum_low_mv"
echo "sum_high_margin_mv = $&sum_high_margin_mv"
echo "sum_junction_margin_mv = $&sum_junction_margin_mv"

linearize outp outn sump sumn vdd

* Timing and band from the supply
let supply = v(vdd)
let step_size = 0.5*supply[0]
let band = 0.005*step_size
let cycle = 20.032e-9
let frame = 65*cycle
let start = 100e-9
let dt = time[1] - time[0]
let diff = v(outp) - v(outn)

* Common mode of the summing nodes at the end of the idle frame
let idle_end = floor((start + 2*frame - 1e-9)/dt)
let sum_cm = (v(sump)[idle_end] + v(sumn)[idle_end])/2

* Settling in the step frame and the three frames after it
let worst = 0
let excursion = 0
let k = 2
while k <= 5
  let release = start + k*frame + cycle
  let first = floor(release/dt)
  let last = floor((start + (k + 1)*frame - 1e-9)/dt)
  let window = diff[first,last]
  let times = time[first,last]
  let final = diff[last]
  let outside = abs(window - final) gt band
  let settle = vecmax(outside*(times - release))
  if settle > worst
    let worst = settle
  end
  let begin = floor((start + k*frame)/dt)
  let swing = vecmax(abs(v(sump)[begin,last] - sum_cm))
  let swing_n = vecmax(abs(v(sumn)[begin,last] - sum_cm))
  if swing_n > swing
    let swing = swing_n
  end
  echo "frame $&k: final $&final V, settles $&settle s after hold release, summing node swing $&swing V"
  if swing > excursion
    let excursion = swing
  end
  let k = k + 1
end

let settle_ns = worst*1e9
let sum_excursion_mv = excursion*1e3
echo "settle_ns = $&settle_ns"
echo "sum_excursion_mv = $&sum_excursion_mv"
quit
.endc
.end
