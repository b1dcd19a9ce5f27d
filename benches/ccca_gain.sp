Gostrel CCCA closed-loop gain with the chopper stopped

* Supply, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 10u

* Static logic through 50 ohm, chopper stopped, hold switches closed
Rzero zero 0 50
Rchop zero chop 50
Rhold zero hold 50
Rreset zero reset 50

* Differential drive on half the gain capacitance, as the coarse DAC gives
Vinp inp 0 {vdd/2} ac 0.5
Vinn inn 0 {vdd/2} ac -0.5
XCIP0 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP1 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP2 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP3 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP4 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP5 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP6 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP7 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP8 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP9 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP10 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP11 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP12 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP13 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP14 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP15 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP16 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP17 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP18 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP19 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP20 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP21 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP22 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP23 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP24 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP25 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP26 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP27 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP28 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP29 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP30 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIP31 sump inp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
Ccontact_p sump inp 54.4f $ top-plate contacts of 32 drawn units, 1.7 fF each as on the C_GAIN array
XCIN0 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN1 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN2 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN3 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN4 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN5 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN6 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN7 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN8 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN9 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN10 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN11 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN12 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN13 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN14 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN15 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN16 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN17 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN18 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN19 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN20 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN21 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN22 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN23 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN24 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN25 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN26 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN27 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN28 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN29 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN30 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
XCIN31 sumn inn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93
Ccontact_n sumn inn 54.4f $ top-plate contacts of 32 drawn units, 1.7 fF each as on the C_GAIN array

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

.control
* Operating point, so a collapsed bias cannot pass
op
let out_cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let out_offset_mv = (v(outp) - v(outn))*1e3
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "out_offset_mv = $&out_offset_mv"

* Gain at 20 kHz against the ideal 1/2 of the capacitor ratio
* The summing-node bias corner reaches hundreds of hertz when hot, so stay well above it.
ac lin 1 20k 20k
let out = v(outp) - v(outn)
let gain = mag(out)
let phase_deg = cph(out)*180/pi
let gain_error_pct = (gain/0.5 - 1)*100
echo "gain = $&gain"
echo "phase_deg = $&phase_deg"
echo "gain_error_pct = $&gain_error_pct"
quit
.endc
.end
