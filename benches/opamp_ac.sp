Gostrel loop amplifier open-loop response

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ib 10u
Xamp inp inn outp outn ib vcm vdd 0 gostrel_opamp

* Drive the inputs open loop, which holds because the deck has no mismatch
Vdrvp inp vcm dc 0 ac 0.5
Vdrvn inn vcm dc 0 ac -0.5

* Load like integrator 2 input and wiring
XRlp outp loadp 0 sky130_fd_pr__res_high_po w=0.35 l=480
XRln outn loadn 0 sky130_fd_pr__res_high_po w=0.35 l=480
Vloadp loadp vcm 0
Vloadn loadn vcm 0
Clp outp 0 1p
Cln outn 0 1p

.ac dec 20 10 1g
.noise v(outp,outn) Vdrvp lin 1 1k 1k

.control
op
let idd_ua = -1e6 * i(Vdd)
let vout_cm = (v(outp) + v(outn)) / 2
let x1_cm = (v(xamp.x1p) + v(xamp.x1n)) / 2
let tail_v = v(xamp.tail)
echo "idd_ua = $&idd_ua"
echo "vout_cm = $&vout_cm"
echo "x1_cm = $&x1_cm"
echo "tail_v = $&tail_v"
let vin_cm = v(inp)
echo "vin_cm = $&vin_cm"
run
setplot ac1
let gain = v(outp) - v(outn)
let gdb = db(gain)
let dc_gain_db = gdb[0]
meas ac gain_1meg find gdb at=1meg
let gbw_mhz = 10 ^ (gain_1meg / 20)
echo "dc_gain_db = $&dc_gain_db"
let g1 = db(v(xamp.x1p) - v(xamp.x1n))
let g1dc = g1[0]
echo "stage1_db = $&g1dc"
echo "gbw_mhz = $&gbw_mhz"
setplot noise1
let noise_nv = 1e9 * inoise_spectrum
echo "noise_nv = $&noise_nv"
quit
.endc
.end
