* Gostrel H-bridge

.subckt gostrel_bridge ina inb mute outp outn vdd vss

* Mute buffer
XMUTE1N mute_b mute vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input buffer
XMUTE1P mute_b mute vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input buffer
XMUTE2N mute_buf mute_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives four gates
XMUTE2P mute_buf mute_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates

* Half A input
* The switch gates are sensed back so that each switch turns on only after
* the other has turned off. The long device of each sensing inverter delays
* only the turn-off edge, which sets the dead time.
XINAN in_b_a ina vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input buffer
XINAP in_b_a ina vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input buffer
XONAN1 on_a in_b_a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output high unless muted
XONAN2 on_a mute_buf vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output high unless muted
XONAP1 on_mid_a in_b_a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the NOR
XONAP2 on_a mute_buf on_mid_a vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the NOR

* Half A high-side gate
XPGAN1 pg_pre_a on_a pg_mid_a vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair of the NAND
XPGAN2 pg_mid_a ng_b_a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair of the NAND
XPGAP1 pg_pre_a on_a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND pull-up
XPGAP2 pg_pre_a ng_b_a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND pull-up
XPDA1N pg_b_a pg_pre_a vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of four
XPDA1P pg_b_a pg_pre_a vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of four
XPDA2N pg_a pg_b_a vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ turns the high side on in about 0.5 ns
XPDA2P pg_a pg_b_a vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ turns the high side off fast
XPSAN pg_sense_a pg_a vss vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=7 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ long low-threshold channel sets the dead time
XPSAP pg_sense_a pg_a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edge not timed

* Half A low-side gate
XNGAN1 ng_pre_a on_a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down
XNGAN2 ng_pre_a pg_sense_a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down
XNGAP1 ng_mid_a on_a vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair of the NOR
XNGAP2 ng_pre_a pg_sense_a ng_mid_a vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair of the NOR
XNDA1N ng_b1_a ng_pre_a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of four
XNDA1P ng_b1_a ng_pre_a vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of four
XNDA2N ng_a ng_b1_a vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turns the low side off fast
XNDA2P ng_a ng_b1_a vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ turns the low side on in about 0.5 ns
XNSAN ng_b_a ng_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge not timed
XNSAP ng_b_a ng_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.4 L=7 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ long low-threshold channel sets the dead time

* Half A switches
XSWAP outp pg_a vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=320 $ under 3 ohm at ss_cold
XSWAN outp ng_a vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=78 $ under 3 ohm at ss_cold

* Half B input
XINBN in_b_b inb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input buffer
XINBP in_b_b inb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input buffer
XONBN1 on_b in_b_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output high unless muted
XONBN2 on_b mute_buf vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output high unless muted
XONBP1 on_mid_b in_b_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the NOR
XONBP2 on_b mute_buf on_mid_b vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the NOR

* Half B high-side gate
XPGBN1 pg_pre_b on_b pg_mid_b vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair of the NAND
XPGBN2 pg_mid_b ng_b_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair of the NAND
XPGBP1 pg_pre_b on_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND pull-up
XPGBP2 pg_pre_b ng_b_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND pull-up
XPDB1N pg_b_b pg_pre_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of four
XPDB1P pg_b_b pg_pre_b vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of four
XPDB2N pg_b pg_b_b vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ turns the high side on in about 0.5 ns
XPDB2P pg_b pg_b_b vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ turns the high side off fast
XPSBN pg_sense_b pg_b vss vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=7 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ long low-threshold channel sets the dead time
XPSBP pg_sense_b pg_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edge not timed

* Half B low-side gate
XNGBN1 ng_pre_b on_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down
XNGBN2 ng_pre_b pg_sense_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down
XNGBP1 ng_mid_b on_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair of the NOR
XNGBP2 ng_pre_b pg_sense_b ng_mid_b vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair of the NOR
XNDB1N ng_b1_b ng_pre_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of four
XNDB1P ng_b1_b ng_pre_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of four
XNDB2N ng_b ng_b1_b vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turns the low side off fast
XNDB2P ng_b ng_b1_b vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ turns the low side on in about 0.5 ns
XNSBN ng_b_b ng_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edge not timed
XNSBP ng_b_b ng_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.4 L=7 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ long low-threshold channel sets the dead time

* Half B switches
XSWBP outn pg_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=320 $ under 3 ohm at ss_cold
XSWBN outn ng_b vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=78 $ under 3 ohm at ss_cold

.ends gostrel_bridge
