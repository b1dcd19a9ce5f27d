Gostrel CCCA summing-node common mode with full scale held

* Supply, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 10u

* Frame timing: MCLK 49.92 MHz, 65 cycles a frame
.param cycle=20.032n frame={65*cycle} start=100n edge=0.2n
.param frame1={start+frame} frame2={start+2*frame}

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
* Idle in frame 0, then m_c 32 and m_f 16 (code 1) for 20 frames.
Vone one_source 0 PULSE({vdd} 0 {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rone one_source one 50
Vzero zero_source 0 PULSE(0 {vdd} {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rzero zero_source zero 50
Vstep step_source 0 PULSE(0 {vdd} {frame2+lag} {edge} {edge} {frame-edge} {2*frame})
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
* Speed up the summing-node bias by a threshold shift
* The bias element's time constant is near a second, so 20 frames would show no
* walk. Shifting the sixteen bias devices by 0.8 V raises their conductance about
* ten thousand times (to about 0.5 uS at ss_hot) and puts the time constant near
* ten frames. The faster return also understates a walk that forward-biased
* junctions set, by about the thermal voltage times the log of that factor
* (0.3 V), so this run shows the level and the tail's room, not that bound.
let shift = 0.8
let base = @m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let shifted = base + shift
foreach side a b
  foreach dev 1 2 3 4 5 6 7 8
    alter @m.xccca.xmr{$side}{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = shifted
  end
end

* Series conductance of the four-stage element at zero bias
* Each stage's two devices sit in parallel, and each device's gate and source
* stay together, so each stage conducts the sum of its two devices' gds.
define stages(g1, g2, g3, g4, g5, g6, g7, g8) 1/(1/(g1 + g2) + 1/(g3 + g4) + 1/(g5 + g6) + 1/(g7 + g8))

* Record the tail's saturation voltage at the operating point
op
let tail_vdsat = @m.xccca.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let bias_g = stages(@m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra2.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra3.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra4.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra5.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra6.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra7.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra8.msky130_fd_pr__pfet_01v8_lvt[gds])
let sum_cm_op = (v(sump) + v(sumn))/2
echo "tail_vdsat = $&tail_vdsat"
echo "bias_conductance_s = $&bias_g"
echo "sum_cm_op = $&sum_cm_op"
set tail_vdsat = "$&tail_vdsat"

save sump sumn xccca.tail vdd
tran 0.1n 28.1u 0 1n
linearize sump sumn xccca.tail vdd

* Summing-node common mode and tail at the end of every frame
let cycle = 20.032e-9
let frame = 65*cycle
let start = 100e-9
let dt = time[1] - time[0]
let cm = (v(sump) + v(sumn))/2
let tail = v(xccca.tail)
let worst_margin = 1
let k = 1
while k <= 20
  let last = floor((start + (k + 1)*frame - 1e-9)/dt)
  let cm_end = cm[last]
  let tail_end = tail[last]
  let begin = floor((start + k*frame)/dt)
  let tail_low = vecmin(tail[begin,last])
  let margin = tail_end - $tail_vdsat
  let low_margin = tail_low - $tail_vdsat
  echo "frame $&k: summing-node cm $&cm_end V, tail $&tail_end V (lowest $&tail_low V)"
  if margin < worst_margin
    let worst_margin = margin
  end
  let k = k + 1
end

* Drift between the first and the last pair of frames
* The common mode alternates by about a millivolt between chop phases, so each
* end is the mean of two frames.
let early = (cm[floor((start + 2*frame - 1e-9)/dt)] + cm[floor((start + 3*frame - 1e-9)/dt)])/2
let late = (cm[floor((start + 20*frame - 1e-9)/dt)] + cm[floor((start + 21*frame - 1e-9)/dt)])/2
let cm_drift_mv = (late - early)*1e3
let tail_margin_mv = worst_margin*1e3
echo "cm_drift_mv = $&cm_drift_mv"
echo "tail_margin_mv = $&tail_margin_mv"
quit
.endc
.end
