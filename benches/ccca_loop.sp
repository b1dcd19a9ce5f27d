Gostrel CCCA loop stability

* Supply, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 10u

* Static logic through 50 ohm, chopper stopped, hold switches closed
Rone vdd one 50
Rzero zero 0 50
Rchop zero chop 50
Rhold zero hold 50
Rreset zero reset 50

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
.param diff_ac=1 cm_ac=0

.control
save sump sumn xccca.cms xccca.cmtail
op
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
meas ac unity_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=unity_hz
meas ac dc_gain_db find loop_db at=1e3

* Wrap the phase at unity gain into one turn of lag
let pm = 180 + loop_phase - 360*ceil(loop_phase/360)
let ugf_mhz = unity_hz/1e6
echo "pm_deg = $&pm"
echo "loop_ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_gain_db"

* Common-mode loop
alterparam diff_ac=0
alterparam cm_ac=1
reset
ac dec 40 1k 10g
let cm_returned = $gm_cm*(v(xccca.cms) - v(xccca.cmtail))
let cm_loop = -cm_returned/(1 + cm_returned)
let cm_db = db(cm_loop)
let cm_deg = 180*cph(cm_loop)/pi
meas ac cm_unity_hz when cm_db=0 fall=1
meas ac cm_phase find cm_deg at=cm_unity_hz
let cm_pm = 180 + cm_phase - 360*ceil(cm_phase/360)
let cm_ugf_mhz = cm_unity_hz/1e6
echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
quit
.endc
.end
