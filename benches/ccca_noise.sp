Gostrel CCCA noise with the chopper stopped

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

* DAC at m_c 32 and m_f 16 on its own rails
* The test signal rides on both DAC rails in antiphase. With every coarse bit
* high the coarse P plates follow the upper rail and the coarse N plates the
* lower one, while the fine plates cancel, so the gain is 256/512.
Vdac_high dac_high 0 DC {vdd} AC 0.5
Vdac_low dac_low 0 DC 0 AC 0.5 180
Xdac one one one one one one one one one one one one one one one one
+ one one one one one one one one one one one one one one one one
+ one one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sump sumn dac_high dac_low gostrel_cdac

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

* Gain from the DAC plates at the chopping frequency
ac lin 3 383k 385k
let gain = mag(v(outp) - v(outn))
let dac_gain = gain[1]
echo "dac_gain = $&dac_gain"
set dac_gain = "$&dac_gain"

* Output noise at the chopping frequency, referred to the DAC
noise v(outp,outn) Vdac_high lin 3 383k 385k
setplot noise1
let output_density = onoise_spectrum[1]
let noise_nv = output_density/$dac_gain*1e9
let output_nv = output_density*1e9
echo "output_noise_nv = $&output_nv"
echo "noise_nv = $&noise_nv"
quit
.endc
.end
