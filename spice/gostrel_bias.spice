* Gostrel bias generator
.subckt gostrel_bias pd ib_ccca ib_op1 ib_op2 ib_op3 ib_cmpa ib_cmpb vcm vdd vss

* Power-down buffer
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMpip pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMpin pdi pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* Beta multiplier core
XMpa na vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, long for output resistance
XMpb vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, long for output resistance
XMn1 na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference device
XMn2 vp na nr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four units set K = 4
XRcore nr vss vss sky130_fd_pr__res_high_po w=0.35 l=17.1 $ sets 5 uA and gm = 1/R in the reference

* Start-up
XMs1 ns pdi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, off in power-down
XMs2 ns na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the start node once the core runs
XMs3 vp ns na vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the core out of the zero-current state
XMs4 ns pdi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds start-up off in power-down

* Power-down clamps
XMoffp vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns every pfet mirror off
XMoffn na pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the reference off

* Bias outputs
XMccca ib_ccca vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units give 10 uA
XMop1 ib_op1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units give 10 uA
XMop2 ib_op2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units give 10 uA
XMop3 ib_op3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units give 10 uA
XMcmpa ib_cmpa vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units give 10 uA
XMcmpb ib_cmpb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units give 10 uA

* Common-mode reference
XMvcmp dtop pdi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch drop well under a millivolt
XRtop0 dtop dt1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtop1 dt1 dt2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtop2 dt2 dt3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtop3 dt3 dt4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtop4 dt4 dt5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtop5 dt5 dt6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtop6 dt6 dt7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtop7 dt7 dt8 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtop8 dt8 dt9 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtop9 dt9 vcm vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot0 vcm db1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot1 db1 db2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot2 db2 db3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot3 db3 db4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot4 db4 db5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot5 db5 db6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot6 db6 db7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot7 db7 db8 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot8 db8 db9 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRbot9 db9 dbot vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XMvcmn dbot pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch drop well under a millivolt
XCvcmp vcm vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ half the decoupling to each rail so vcm follows VDD/2
XCvcmn vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ half the decoupling to each rail so vcm follows VDD/2

.ends gostrel_bias
