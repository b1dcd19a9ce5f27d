* Gostrel clock buffer and register delay
.subckt gostrel_clock mclk mclk_i mclk_late vdd vss

* Input buffer
XMn_in mclk_b mclk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load on the clock pin
XMp_in mclk_b mclk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a centred threshold
XMn_out mclk_i mclk_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic's clock tree and the delay
XMp_out mclk_i mclk_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* Register clock delay
* The element and chop registers run on this copy of the clock, so every element
* flip and chopper edge lands 1 to 3 ns inside the hold that the undelayed clock
* asserts. One stage here replaces a slow stage in each of the 64 elements.
XMn_slow mclk_slow mclk_i vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long low-threshold pull-down sets the rising delay with little corner spread
XMp_slow mclk_slow mclk_i vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast pull-up, because no register uses the falling edge and a slow one costs simulation time
XMn_late mclk_late mclk_slow vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small to limit crowbar on the slow edge
XMp_late mclk_late mclk_slow vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to limit crowbar on the slow edge
Cwire_late mclk_late vss 20f $ route to the register clock
.ends gostrel_clock
