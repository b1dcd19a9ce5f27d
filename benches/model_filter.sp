Gostrel loop filter resistors and capacitors for the channel model

.include spice/gostrel_filter.spice

* Supply and reset
Vdd vdd 0 {vdd}
Vss vss 0 0
Rreset vss reset 50

* Resistors from the DC currents
* Every node of the network sits on a source, so each current below flows
* through one string alone.
.param step=0.1
Vinp inp 0 {vdd/2+step}
Vinn inn 0 {vdd/2-step}
Vfbp fbp 0 {vdd/2+step}
Vfbn fbn 0 {vdd/2-step}
Vs1p s1p 0 {vdd/2}
Vs1n s1n 0 {vdd/2}
Vo1p o1p 0 DC {vdd/2+step} AC 1
Vo1n o1n 0 {vdd/2-step}
Vs2p s2p 0 {vdd/2}
Vs2n s2n 0 {vdd/2}
Vlfp lfp 0 {vdd/2}
Vlfn lfn 0 {vdd/2}
Xnetwork inp inn fbp fbn s1p s1n o1p o1n s2p s2n lfp lfn reset vdd vss gostrel_filter_network

* Capacitors from the AC currents
* The first copy drives o1p, whose current reaches s1n through C1 and s2p
* through C_ff and R2. The second drives lfn, whose current reaches s2p through C2.
Vcinp cinp 0 {vdd/2}
Vcinn cinn 0 {vdd/2}
Vcfbp cfbp 0 {vdd/2}
Vcfbn cfbn 0 {vdd/2}
Vcs1p cs1p 0 {vdd/2}
Vcs1n cs1n 0 {vdd/2}
Vco1p co1p 0 {vdd/2}
Vco1n co1n 0 {vdd/2}
Vcs2p cs2p 0 {vdd/2}
Vcs2n cs2n 0 {vdd/2}
Vclfp clfp 0 {vdd/2}
Vclfn clfn 0 DC {vdd/2} AC 1
Xcopy cinp cinn cfbp cfbn cs1p cs1n co1p co1n cs2p cs2n clfp clfn reset vdd vss gostrel_filter_network

.control
op
let rin_p = (v(inp) - v(s1p))/(-i(Vinp))
let rin_n = (v(inn) - v(s1n))/(-i(Vinn))
let rfb_p = (v(fbp) - v(s1n))/(-i(Vfbp))
let rfb_n = (v(fbn) - v(s1p))/(-i(Vfbn))
let r2_p = (v(o1p) - v(s2p))/(-i(Vo1p))
let r2_n = (v(o1n) - v(s2n))/(-i(Vo1n))
echo "rin_sides_ohm = $&rin_p $&rin_n"
echo "rfb_sides_ohm = $&rfb_p $&rfb_n"
echo "r2_sides_ohm = $&r2_p $&r2_n"
let rin_ohm = (rin_p + rin_n)/2
let rfb_ohm = (rfb_p + rfb_n)/2
let r2_ohm = (r2_p + r2_n)/2
echo "rin_ohm = $&rin_ohm"
echo "rfb_ohm = $&rfb_ohm"
echo "r2_ohm = $&r2_ohm"

* Read each capacitance as the imaginary part of a transadmittance at 1 MHz
* R2's own body capacitance moves C_ff by about 0.3 % there.
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c1_f = imag(i(Vs1n))/omega
let cff_f = imag(i(Vs2p))/omega
let c2_f = imag(i(Vcs2p))/omega
echo "c1_f = $&c1_f"
echo "cff_f = $&cff_f"
echo "c2_f = $&c2_f"
quit
.endc
.end
