* Gostrel triangle generator

* Integrator network
.subckt gostrel_triangle_network ckp ckn tsp tsn trip trin vss

* Integrating resistors
XRtp0 ckp Rtp_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtp1 Rtp_1 tsp vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtn0 ckn Rtn_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRtn1 Rtn_1 tsn vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
Cwire_tsp tsp vss 20f $ estimated wire load of the resistor rows
Cwire_tsn tsn vss 20f $ estimated wire load of the resistor rows

* Integrating capacitors
XCtp tsp trin sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4 $ R_T C_T of 100 ns
XCtn tsn trip sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4 $ R_T C_T of 100 ns

* DC hold
XRhp0 tsp Rhp_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp1 Rhp_1 Rhp_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp2 Rhp_2 Rhp_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp3 Rhp_3 Rhp_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp4 Rhp_4 Rhp_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp5 Rhp_5 Rhp_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp6 Rhp_6 Rhp_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp7 Rhp_7 Rhp_8 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp8 Rhp_8 Rhp_9 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp9 Rhp_9 Rhp_10 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp10 Rhp_10 Rhp_11 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp11 Rhp_11 Rhp_12 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp12 Rhp_12 Rhp_13 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp13 Rhp_13 Rhp_14 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp14 Rhp_14 Rhp_15 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp15 Rhp_15 Rhp_16 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp16 Rhp_16 Rhp_17 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp17 Rhp_17 Rhp_18 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp18 Rhp_18 Rhp_19 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhp19 Rhp_19 trin vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn0 tsn Rhn_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn1 Rhn_1 Rhn_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn2 Rhn_2 Rhn_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn3 Rhn_3 Rhn_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn4 Rhn_4 Rhn_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn5 Rhn_5 Rhn_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn6 Rhn_6 Rhn_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn7 Rhn_7 Rhn_8 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn8 Rhn_8 Rhn_9 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn9 Rhn_9 Rhn_10 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn10 Rhn_10 Rhn_11 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn11 Rhn_11 Rhn_12 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn12 Rhn_12 Rhn_13 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn13 Rhn_13 Rhn_14 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn14 Rhn_14 Rhn_15 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn15 Rhn_15 Rhn_16 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn16 Rhn_16 Rhn_17 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn17 Rhn_17 Rhn_18 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn18 Rhn_18 Rhn_19 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
XRhn19 Rhn_19 trip vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit, ten times R_T
.ends gostrel_triangle_network

.subckt gostrel_triangle triclk trip trin ibias vcm vdd vss

* Clock buffers
XMb1p cka triclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input inverter
XMb1n cka triclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
XMb2p ckp cka vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives R_T, well under 1% of it
XMb2n ckp cka vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives R_T, well under 1% of it
XMb3p ckb cka vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phase splitter
XMb3n ckb cka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase splitter
XMb4p ckn ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives R_T, well under 1% of it
XMb4n ckn ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives R_T, well under 1% of it

* Integrator and its network
Xnetwork ckp ckn tsp tsn trip trin vss gostrel_triangle_network
Xamp tsp tsn trip trin ibias vcm vdd vss gostrel_opamp
.ends gostrel_triangle
