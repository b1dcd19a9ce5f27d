Gostrel noise densities and loop amplifier figures for the channel model

.include spice/gostrel_filter.spice

* Supply, references and bias
* .noise solves the small-signal circuit at one operating point. The CCCA is
* clocked in the channel, so its density with the chopper stopped is an estimate.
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
* The test signal rides on both DAC rails in antiphase, so the coarse plates carry
* it and the fine plates cancel.
Vdac_high dac_high 0 DC {vdd} AC 0.5
Vdac_low dac_low 0 DC 0 AC 0.5 180
Xdac one one one one one one one one one one one one one one one one
+ one one one one one one one one one one one one one one one one
+ one one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sump sumn dac_high dac_low gostrel_cdac

Xccca sump sumn outp outn chop hold reset ibias vcm vdd vss gostrel_ccca

* Filter input resistors, five 48 kohm units a side, returned to VCM
XRP1 outp rp1 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRP4 rp3 rp4 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRP5 rp4 vcm vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN1 outn rn1 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN4 rn3 rn4 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN5 rn4 vcm vss sky130_fd_pr__res_high_po W=0.35 L=47.3
Cload_p outp vss 0.3p
Cload_n outn vss 0.3p

* Filter network with only its input strings connected
* The integrator outputs sit at VCM, so C1 shunts the summing nodes by under
* 0.01 % at 1 kHz, and the feedback strings float and carry no current.
Xinput vcm vcm open_fbp open_fbn s1ip s1in vcm vcm s2ip s2in vcm vcm vss vdd vss gostrel_filter_network

* Filter network with only its feedback strings connected
Xfeedback open_inp open_inn vcm vcm s1fp s1fn vcm vcm s2fp s2fn vcm vcm vss vdd vss gostrel_filter_network

* Integrator amplifier, open loop, loaded like integrator 2's input
Ibias_amp vdd ib_amp 10u
Xamp ainp ainn aoutp aoutn ib_amp vcm vdd vss gostrel_opamp
Vdrvp ainp vcm dc 0 ac 0.5
Vdrvn ainn vcm dc 0 ac -0.5
XRlp aoutp aloadp vss sky130_fd_pr__res_high_po w=0.35 l=480
XRln aoutn aloadn vss sky130_fd_pr__res_high_po w=0.35 l=480
Vloadp aloadp vcm 0
Vloadn aloadn vcm 0
Clp aoutp vss 1p
Cln aoutn vss 1p

* Keep gmin far below the summing-node bias conductance
.option gmin=1e-18

.control
op

* Check the operating point
* A failed operating point falls back to a short transient, which leaves the
* summing nodes away from their raw outputs and the amplifier off VCM.
let sum_residual_mv = 1e3*max(abs(v(sump) - v(xccca.rawp)), abs(v(sumn) - v(xccca.rawn)))
let amp_cm_mv = 1e3*((v(aoutp) + v(aoutn))/2 - v(vcm))
echo "sum_residual_mv = $&sum_residual_mv"
echo "amp_out_cm_mv = $&amp_cm_mv"

* CCCA gain from the DAC plates at the chopping frequency
ac lin 3 383k 385k
let ccca_gain = mag(v(outp) - v(outn))
let ccca_gain_384k = ccca_gain[1]
echo "ccca_gain_384k = $&ccca_gain_384k"

* CCCA output noise at the chopping frequency
* Each noise run leaves a spectrum plot and an integrated one, so the spectra
* are noise1, noise3, noise5 and noise7.
noise v(outp,outn) Vdac_high lin 3 383k 385k
setplot noise1
let ccca_noise_v = onoise_spectrum[1]
echo "ccca_noise_v = $&ccca_noise_v"

* Noise of the input and feedback strings
noise v(s1ip,s1in) Vdac_high lin 3 999 1001
setplot noise3
let rin_noise_v = onoise_spectrum[1]
echo "rin_noise_v = $&rin_noise_v"
noise v(s1fn,s1fp) Vdac_high lin 3 999 1001
setplot noise5
let rfb_noise_v = onoise_spectrum[1]
echo "rfb_noise_v = $&rfb_noise_v"

* Amplifier gain and unity-gain frequency
* The gain-bandwidth product is read at 1 MHz, on the single-pole slope.
ac dec 20 10 1g
let amp_gain = v(aoutp) - v(aoutn)
let amp_gain_db_vec = db(amp_gain)
let amp_gain_db = amp_gain_db_vec[0]
meas ac amp_gain_1meg find amp_gain_db_vec at=1meg
let amp_gbw_hz = 1e6*10^(amp_gain_1meg/20)
meas ac amp_unity_hz when amp_gain_db_vec=0 fall=1
echo "amp_gain_db = $&amp_gain_db"
echo "amp_gbw_hz = $&amp_gbw_hz"
echo "amp_unity_hz = $&amp_unity_hz"

* Amplifier input noise at 1 kHz
noise v(aoutp,aoutn) Vdrvp lin 3 999 1001
setplot noise7
let amp1_noise_v = inoise_spectrum[1]
echo "amp1_noise_v = $&amp1_noise_v"
quit
.endc
.end
