Gostrel bias start-up

* Release power-down with the supply up
Vdda vdda 0 {vdd}
Vpda pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
Rpda pdsrc pda 50
Xbiasa pda iba_ccca iba_op1 iba_op2 iba_op3 iba_cmpa iba_cmpb vcma vdda 0 gostrel_bias
Vsensea iba_op1 loada 0
XMloada loada loada 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummya1 iba_ccca iba_ccca 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummya2 iba_op2 iba_op2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummya3 iba_op3 iba_op3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummya4 iba_cmpa iba_cmpa 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummya5 iba_cmpb iba_cmpb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Ramp the supply with power-down low
Vddb vddb 0 pwl(0 0 1u 0 11u {vdd})
Vpdb pdb 0 0
Xbiasb pdb ibb_ccca ibb_op1 ibb_op2 ibb_op3 ibb_cmpa ibb_cmpb vcmb vddb 0 gostrel_bias
Vsenseb ibb_op1 loadb 0
XMloadb loadb loadb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummyb1 ibb_ccca ibb_ccca 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummyb2 ibb_op2 ibb_op2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummyb3 ibb_op3 ibb_op3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummyb4 ibb_cmpa ibb_cmpa 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdummyb5 ibb_cmpb ibb_cmpb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.tran 5n 30u
.save i(Vsensea) i(Vsenseb)

.control
run

* Find the last time each output is outside 5% of its final value
let ia = i(Vsensea)
let ib = i(Vsenseb)
let finala = ia[length(ia) - 1]
let finalb = ib[length(ib) - 1]
let outa = abs(ia - finala) gt (0.05 * finala)
let outb = abs(ib - finalb) gt (0.05 * finalb)
let starta = vecmax(time * outa) - 1u
let startb = vecmax(time * outb) - 11u
if startb < 0
  let startb = 0
end
let start_us = 1e6 * max(starta, startb)

* Count a core that never started as a run-length failure
if min(finala, finalb) < 2u
  let start_us = 30
end
let ia_ua = 1e6 * finala
let ib_ua = 1e6 * finalb
echo "final_ua = $&ia_ua"
echo "ramp_final_ua = $&ib_ua"
let pd_start_us = 1e6 * starta
echo "pd_start_us = $&pd_start_us"
echo "start_us = $&start_us"
quit
.endc
.end
