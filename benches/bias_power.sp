Gostrel bias supply current

Vdd vdd 0 {vdd}
Vpd pdsrc 0 pwl(0 0 20u 0 20.0005u {vdd})
Rpd pdsrc pd 50
Xbias pd ib_ccca ib_op1 ib_op2 ib_op3 ib_cmpa ib_cmpb vcm vdd 0 gostrel_bias
XMload1 ib_ccca ib_ccca 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMload2 ib_op1 ib_op1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMload3 ib_op2 ib_op2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMload4 ib_op3 ib_op3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Vsense ib_cmpa load5 0
XMload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMload6 ib_cmpb ib_cmpb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.tran 10n 40u
.save i(Vdd) i(Vsense) v(vcm) v(vdd)

.control
run

* Read the currents at the end of each phase
meas tran idd_on avg i(Vdd) from=18u to=19u
meas tran iout_on avg i(Vsense) from=18u to=19u
meas tran vcm_on avg v(vcm) from=18u to=19u
meas tran vdd_on avg v(vdd) from=18u to=19u
meas tran idd_off avg i(Vdd) from=39u to=40u
let idd_ua = -1e6 * idd_on
let iout_ua = 1e6 * iout_on
let vcm_error_mv = 1e3 * (vcm_on - vdd_on / 2)
let pd_ua = -1e6 * idd_off
echo "idd_ua = $&idd_ua"
echo "iout_ua = $&iout_ua"
echo "vcm_error_mv = $&vcm_error_mv"
echo "pd_ua = $&pd_ua"
quit
.endc
.end
