* Gostrel loop filter
.subckt gostrel_filter_network inp inn fbp fbn s1p s1n o1p o1n s2p s2n lfp lfn reset vdd vss

* Reset buffer
XMrbp rstb reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMrbn rstb reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMrip rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMrin rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* Input resistors
XRinp0 inp Rinp_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRinp1 Rinp_1 Rinp_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRinp2 Rinp_2 Rinp_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRinp3 Rinp_3 Rinp_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRinp4 Rinp_4 s1p vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRinn0 inn Rinn_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRinn1 Rinn_1 Rinn_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRinn2 Rinn_2 Rinn_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRinn3 Rinn_3 Rinn_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRinn4 Rinn_4 s1n vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit

* Feedback resistors
* Cross the bridge feedback so the class-D loop is negative.
XRfbp0 fbp Rfbp_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbp1 Rfbp_1 Rfbp_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbp2 Rfbp_2 Rfbp_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbp3 Rfbp_3 Rfbp_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbp4 Rfbp_4 Rfbp_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbp5 Rfbp_5 Rfbp_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbp6 Rfbp_6 Rfbp_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbp7 Rfbp_7 s1n vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbn0 fbn Rfbn_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbn1 Rfbn_1 Rfbn_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbn2 Rfbn_2 Rfbn_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbn3 Rfbn_3 Rfbn_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbn4 Rfbn_4 Rfbn_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbn5 Rfbn_5 Rfbn_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbn6 Rfbn_6 Rfbn_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRfbn7 Rfbn_7 s1p vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
Cwire_s1p s1p vss 40f $ estimated wire load of the resistor rows
Cwire_s1n s1n vss 40f $ estimated wire load of the resistor rows

* First integrator
XC1p s1p o1n sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ sets the loop crossover with R_fb
XC1n s1n o1p sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ sets the loop crossover with R_fb
XS1pn s1p rst o1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset short across C1
XS1pp s1p rstb o1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset short across C1
XS1nn s1n rst o1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset short across C1
XS1np s1n rstb o1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset short across C1

* Second integrator
* Place the zero with a feedforward capacitor. A resistor in series with C2 would
* form a pole with the amplifier input capacitance well inside its own loop.
XR2p0 o1p R2p_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2p1 R2p_1 R2p_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2p2 R2p_2 R2p_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2p3 R2p_3 R2p_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2p4 R2p_4 R2p_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2p5 R2p_5 R2p_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2p6 R2p_6 R2p_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2p7 R2p_7 R2p_8 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2p8 R2p_8 R2p_9 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2p9 R2p_9 s2p vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n0 o1n R2n_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n1 R2n_1 R2n_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n2 R2n_2 R2n_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n3 R2n_3 R2n_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n4 R2n_4 R2n_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n5 R2n_5 R2n_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n6 R2n_6 R2n_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n7 R2n_7 R2n_8 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n8 R2n_8 R2n_9 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XR2n9 R2n_9 s2n vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
Cwire_s2p s2p vss 40f $ estimated wire load of the resistor rows
Cwire_s2n s2n vss 40f $ estimated wire load of the resistor rows
XCffp0 o1p s2p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffp1 o1p s2p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffp2 o1p s2p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffp3 o1p s2p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffp4 o1p s2p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffp5 o1p s2p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffp6 o1p s2p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffn0 o1n s2n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffn1 o1n s2n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffn2 o1n s2n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffn3 o1n s2n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffn4 o1n s2n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffn5 o1n s2n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XCffn6 o1n s2n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF, Cff over C2 sets the crossover
XC2p0 s2p lfn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF
XC2p1 s2p lfn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF
XC2n0 s2n lfp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF
XC2n1 s2n lfp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ unit of 0.2 pF
XS2pn s2p rst lfn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset short across C2
XS2pp s2p rstb lfn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset short across C2
XS2nn s2n rst lfp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset short across C2
XS2np s2n rstb lfp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset short across C2

.ends gostrel_filter_network

.subckt gostrel_filter inp inn fbp fbn lfp lfn reset ib1 ib2 vcm vdd vss

* Passive network and switches
Xnetwork inp inn fbp fbn s1p s1n o1p o1n s2p s2n lfp lfn reset vdd vss gostrel_filter_network

* Integrator amplifiers
Xamp1 s1p s1n o1p o1n ib1 vcm vdd vss gostrel_opamp
Xamp2 s2p s2n lfp lfn ib2 vcm vdd vss gostrel_opamp

.ends gostrel_filter
