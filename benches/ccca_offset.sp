Gostrel CCCA offset with the chopper stopped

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

* Wells of the summing-node bias element, which no extraction holds
.include build/extracted/gostrel_ccca_wells.spice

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

* Keep gmin far below the summing-node bias conductance
* The bias element falls to about 6e-15 S at ss_cold, where the default gmin
* and even 1e-15 S on every junction would set the summing-node level.
.option gmin=1e-18

.control
* Shift the threshold of one half of the input pair by 5 mV
* The process corners already set delvto, so the shift is added to it.
let shift = 0.005
let base = @m.xccca.xmia0.msky130_fd_pr__nfet_01v8_lvt[delvto]
let shifted = base + shift
alter @m.xccca.xmia0.msky130_fd_pr__nfet_01v8_lvt[delvto] = shifted
alter @m.xccca.xmia1.msky130_fd_pr__nfet_01v8_lvt[delvto] = shifted
alter @m.xccca.xmia2.msky130_fd_pr__nfet_01v8_lvt[delvto] = shifted
alter @m.xccca.xmia3.msky130_fd_pr__nfet_01v8_lvt[delvto] = shifted
op

* Check that each summing node agrees with its raw output
* A failed op falls back to a short transient, after which the summing nodes,
* with time constants near a second, still disagree with their raw outputs, as
* they do when the bias path is broken. Either way the offset is printed as
* 1 V so that the row fails.
let offset_in_mv = shift*1e3
let raw_offset_mv = (v(xccca.rawp) - v(xccca.rawn))*1e3
let sum_offset_mv = (v(sump) - v(sumn))*1e3
let dc_residual_mv = abs(sum_offset_mv - raw_offset_mv)
echo "dc_residual_mv = $&dc_residual_mv"
if dc_residual_mv > 1
  echo "summing nodes disagree with the raw outputs: no DC solution or no DC feedback"
  let raw_offset_mv = 1000
end

* Report the raw outputs and the summing nodes
let raw_cm_mv = (v(xccca.rawp) + v(xccca.rawn))/2*1e3 - v(vcm)*1e3
let sum_cm_shift_mv = (v(sump) + v(sumn) - v(xccca.rawp) - v(xccca.rawn))/2*1e3
let fold_margin_mv = (v(vdd) - v(xccca.folda))*1e3
let tail_vdsat = @m.xccca.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = (v(xccca.tail) - tail_vdsat)*1e3
echo "offset_in_mv = $&offset_in_mv"
echo "raw_offset_mv = $&raw_offset_mv"
echo "sum_offset_mv = $&sum_offset_mv"
echo "raw_cm_error_mv = $&raw_cm_mv"
echo "sum_cm_shift_mv = $&sum_cm_shift_mv"
echo "source_headroom_mv = $&fold_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* Compare the bias element with the summing node's junction leakage
* The element's four stages sit near zero bias, so their series conductance
* sets the DC return; in each stage the two devices conduct in parallel, each
* with its gate and source together. The reset switches put one n+ and one p+
* drain on each summing node, and XMRA2 its n-well. The sum of the three is the
* offset if none cancelled, while sum_cm_shift_mv is what they leave together.
define stages(g1, g2, g3, g4, g5, g6, g7, g8) 1/(1/(g1 + g2) + 1/(g3 + g4) + 1/(g5 + g6) + 1/(g7 + g8))
let bias_g = stages(@m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra2.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra3.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra4.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra5.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra6.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra7.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra8.msky130_fd_pr__pfet_01v8_lvt[gds])
let leak_n = @m.xccca.xmzan.msky130_fd_pr__nfet_01v8[ibd]
let leak_p = @m.xccca.xmzap.msky130_fd_pr__pfet_01v8_hvt[ibd]
* Reading the summing node's well diode stops the run if the wells are missing
let leak_well = @d.xdwa2.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]
let leak = abs(leak_n) + abs(leak_p) + abs(leak_well)
echo "reset_n_leakage_a = $&leak_n"
echo "reset_p_leakage_a = $&leak_p"
echo "well_leakage_a = $&leak_well"
let leak_offset_mv = leak/bias_g*1e3
echo "bias_conductance_s = $&bias_g"
echo "junction_leakage_a = $&leak"
echo "leakage_offset_mv = $&leak_offset_mv"
quit
.endc
.end
