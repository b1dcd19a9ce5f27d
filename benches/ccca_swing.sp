Gostrel CCCA output swing at code 1.125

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
* Idle in frame 0, then m_c 32 and m_f 32 (code 1.125), the largest code the logic passes.
Vone one_source 0 PULSE({vdd} 0 {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rone one_source one 50
Vzero zero_source 0 PULSE(0 {vdd} {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rzero zero_source zero 50
Vstep step_source 0 PULSE(0 {vdd} {frame2+lag} {edge} {edge} {frame-edge} {2*frame})
Rstep step_source step 50

Xdac one one one one one one one one one one one one one one one one
+ step step step step step step step step step step step step step step step step
+ one one one one one one one one one one one one one one one one
+ step step step step step step step step step step step step step step step step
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
* Record each cascode's and current source's saturation voltage
op
let sat_pa = @m.xccca.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_pb = @m.xccca.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_na = @m.xccca.xmna.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_nb = @m.xccca.xmnb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_sa = @m.xccca.xmsa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_sb = @m.xccca.xmsb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_ka = @m.xccca.xmka.msky130_fd_pr__nfet_01v8[vdsat]
let sat_kb = @m.xccca.xmkb.msky130_fd_pr__nfet_01v8[vdsat]
echo "vdsat: pmos cascodes $&sat_pa $&sat_pb, nmos cascodes $&sat_na $&sat_nb, sources $&sat_sa $&sat_sb, sinks $&sat_ka $&sat_kb"
set sat_pa = "$&sat_pa"
set sat_pb = "$&sat_pb"
set sat_na = "$&sat_na"
set sat_nb = "$&sat_nb"
set sat_sa = "$&sat_sa"
set sat_sb = "$&sat_sb"
set sat_ka = "$&sat_ka"
set sat_kb = "$&sat_kb"

save outp outn vdd xccca.rawp xccca.rawn xccca.folda xccca.foldb xccca.sinka xccca.sinkb
tran 0.1n 5.4u 0 1n
linearize outp outn vdd xccca.rawp xccca.rawn xccca.folda xccca.foldb xccca.sinka xccca.sinkb

* Held output against half of code times supply
let supply = v(vdd)
let expected = 0.5*1.125*supply[0]
let cycle = 20.032e-9
let frame = 65*cycle
let start = 100e-9
let dt = time[1] - time[0]
let diff = v(outp) - v(outn)
let worst_error = 0
let worst_margin = 1
let k = 2
while k <= 3
  let last = floor((start + (k + 1)*frame - 1e-9)/dt)
  let held = diff[last]
  let error_pct = (held - expected)/expected*100
  if abs(error_pct) > abs(worst_error)
    let worst_error = error_pct
  end

  * Compare each cascode's and current source's vds with its saturation voltage at the frame end
  let m_pa = abs(v(xccca.folda)[last] - v(xccca.rawp)[last]) - abs($sat_pa)
  let m_pb = abs(v(xccca.foldb)[last] - v(xccca.rawn)[last]) - abs($sat_pb)
  let m_na = v(xccca.rawp)[last] - v(xccca.sinka)[last] - $sat_na
  let m_nb = v(xccca.rawn)[last] - v(xccca.sinkb)[last] - $sat_nb
  let m_sa = supply[last] - v(xccca.folda)[last] - abs($sat_sa)
  let m_sb = supply[last] - v(xccca.foldb)[last] - abs($sat_sb)
  let m_ka = v(xccca.sinka)[last] - $sat_ka
  let m_kb = v(xccca.sinkb)[last] - $sat_kb
  let raw_p = v(xccca.rawp)[last]
  let raw_n = v(xccca.rawn)[last]
  echo "frame $&k: held $&held V against $&expected V ($&error_pct %), raw outputs $&raw_p and $&raw_n V"
  echo "frame $&k: vds - vdsat, pmos cascodes $&m_pa and $&m_pb V, nmos cascodes $&m_na and $&m_nb V, sources $&m_sa and $&m_sb V, sinks $&m_ka and $&m_kb V"
  let least = m_pa
  if m_pb < least
    let least = m_pb
  end
  if m_na < least
    let least = m_na
  end
  if m_nb < least
    let least = m_nb
  end
  if m_sa < least
    let least = m_sa
  end
  if m_sb < least
    let least = m_sb
  end
  if m_ka < least
    let least = m_ka
  end
  if m_kb < least
    let least = m_kb
  end
  if least < worst_margin
    let worst_margin = least
  end
  let k = k + 1
end

let swing_error_pct = worst_error
let stage_margin_mv = worst_margin*1e3
echo "swing_error_pct = $&swing_error_pct"
echo "stage_margin_mv = $&stage_margin_mv"
quit
.endc
.end
