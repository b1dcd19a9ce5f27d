Gostrel CCCA loop stability

* Supply, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 10u

* Static logic through 50 ohm, chopper stopped, hold from a level source
* An .ac has no clock, so the chopper stays in one phase. The loop is judged in
* both hold states, because the CCCA settles with hold high, when the filter's
* input resistors are off its outputs and the loop is faster.
Rone vdd one 50
Rzero zero 0 50
Rchop zero chop 50
Rreset zero reset 50
Vhold hold_source 0 {hold_high*vdd}
Rhold hold_source hold 50

* DAC at idle code
Xdac one one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ one one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sump sumn vdd vss gostrel_cdac

Xccca sump sumn outp outn chop hold reset ibias vcm vdd vss gostrel_ccca

* Filter input resistors, five 48 kohm units a side, returned to VCM
XRP1 outp rp1 vss sky130_fd_pr__res_high_po W=0.35 L=47.4
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po W=0.35 L=47.4
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po W=0.35 L=47.4
XRP4 rp3 rp4 vss sky130_fd_pr__res_high_po W=0.35 L=47.4
XRP5 rp4 vcm vss sky130_fd_pr__res_high_po W=0.35 L=47.4
XRN1 outn rn1 vss sky130_fd_pr__res_high_po W=0.35 L=47.4
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po W=0.35 L=47.4
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po W=0.35 L=47.4
XRN4 rn3 rn4 vss sky130_fd_pr__res_high_po W=0.35 L=47.4
XRN5 rn4 vcm vss sky130_fd_pr__res_high_po W=0.35 L=47.4
Cload_p outp vss 0.3p
Cload_n outn vss 0.3p

* Test currents beside the input pair and beside the common-mode pair
* The loop has no series break point, so each loop gain is the return ratio of
* one transconductance. A test current is injected where that device's drain
* current goes, and T = -returned/(test + returned).
Itest_p xccca.folda 0 dc 0 ac {diff_ac}
Itest_n xccca.foldb 0 dc 0 ac {-diff_ac}
Itest_cm xccca.cma 0 dc 0 ac {cm_ac}
.param diff_ac=1 cm_ac=0 hold_high=0

.control
save sump sumn xccca.cms xccca.cmtail
let failed = 0
let pm_state = vector(2)
let ugf_state = vector(2)
let cm_pm_state = vector(2)
let cm_ugf_state = vector(2)

let state = 0
while state < 2
  set name = closed
  if state = 1
    set name = open
  end
  echo "hold $name: operating point"
  alterparam hold_high = $&state
  alterparam diff_ac = 1
  alterparam cm_ac = 0
  reset
  op

  * Check the hold state and the operating point
  * A failed op falls back to a transient one. The output common mode then
  * sits away from VCM, or a summing node away from its raw output. The default
  * gmin outweighs the summing-node bias here and pulls the nodes some 20 mV,
  * so the summing-node bound is loose; ccca_offset holds the tight one.
  let supply = v(vdd)
  let holdb_level = v(xccca.holdb)/supply
  let hold_ok = 1
  if state = 0 and holdb_level < 0.9
    let hold_ok = 0
  end
  if state = 1 and holdb_level > 0.1
    let hold_ok = 0
  end
  let cm_error = abs((v(xccca.rawp) + v(xccca.rawn))/2 - v(vcm))
  let sum_error = max(abs(v(sump) - v(xccca.rawp)), abs(v(sumn) - v(xccca.rawn)))
  echo "hold $name: holdb at $&holdb_level of the supply, output common mode $&cm_error V from VCM, summing nodes within $&sum_error V of the raw outputs"
  if hold_ok = 0
    echo "hold $name: the hold switches are not in the intended state"
    let failed = 1
  end
  if cm_error > 0.1 or sum_error > 0.1
    echo "hold $name: operating point out of regulation"
    let failed = 1
  end
  let gm_pair = @m.xccca.xmia0.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xccca.xmia1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xccca.xmia2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xccca.xmia3.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_cm = @m.xccca.xmfa.msky130_fd_pr__nfet_01v8_lvt[gm]
  set gm_pair = "$&gm_pair"
  set gm_cm = "$&gm_cm"

  * Differential loop
  ac dec 40 1k 10g
  let returned = $gm_pair*(v(sump) - v(sumn))/2
  let loop = -returned/(1 + returned)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let unity_hz = -1
  let loop_phase = 1e9
  meas ac unity_hz when loop_db=0 fall=1
  meas ac loop_phase find loop_deg at=unity_hz
  if unity_hz <= 0 or loop_phase > 1e8
    echo "hold $name: no differential unity-gain crossing"
    let failed = 1
  end

  * Wrap the phase at unity gain into one turn of lag
  let pm_state[state] = 180 + loop_phase - 360*ceil(loop_phase/360)
  let ugf_state[state] = unity_hz/1e6

  * Common-mode loop
  alterparam diff_ac = 0
  alterparam cm_ac = 1
  reset
  ac dec 40 1k 10g
  let cm_returned = $gm_cm*(v(xccca.cms) - v(xccca.cmtail))
  let cm_loop = -cm_returned/(1 + cm_returned)
  let cm_db = db(cm_loop)
  let cm_deg = 180*cph(cm_loop)/pi
  let cm_unity_hz = -1
  let cm_phase = 1e9
  meas ac cm_unity_hz when cm_db=0 fall=1
  meas ac cm_phase find cm_deg at=cm_unity_hz
  if cm_unity_hz <= 0 or cm_phase > 1e8
    echo "hold $name: no common-mode unity-gain crossing"
    let failed = 1
  end
  let cm_pm_state[state] = 180 + cm_phase - 360*ceil(cm_phase/360)
  let cm_ugf_state[state] = cm_unity_hz/1e6
  let state = state + 1
end

* Report each hold state and the worse of the two
let pm_closed = pm_state[0]
let pm_open = pm_state[1]
let ugf_closed = ugf_state[0]
let ugf_open = ugf_state[1]
let cm_pm_closed = cm_pm_state[0]
let cm_pm_open = cm_pm_state[1]
let cm_ugf_closed = cm_ugf_state[0]
let cm_ugf_open = cm_ugf_state[1]
let pm = min(pm_closed, pm_open)
let cm_pm = min(cm_pm_closed, cm_pm_open)
if failed > 0
  echo "a check failed, so both margins are printed as 0"
  let pm = 0
  let cm_pm = 0
end
echo "pm_hold_closed_deg = $&pm_closed"
echo "pm_hold_open_deg = $&pm_open"
echo "ugf_hold_closed_mhz = $&ugf_closed"
echo "ugf_hold_open_mhz = $&ugf_open"
echo "cm_pm_hold_closed_deg = $&cm_pm_closed"
echo "cm_pm_hold_open_deg = $&cm_pm_open"
echo "cm_ugf_hold_closed_mhz = $&cm_ugf_closed"
echo "cm_ugf_hold_open_mhz = $&cm_ugf_open"
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
quit
.endc
.end
