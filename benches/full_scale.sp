Gostrel whole channel, static transfer from -FS to +FS
* Eight levels in rising order from -FS, so after the first step from idle no
* step is larger than half of full scale and the bridge never clips. The live code reaches the DAC at frame 9 after
* the PD release, and each later code 8 frames after the one before it. Each
* level's 26-period window ends at the next arrival and opens at least 4 us
* after its own (record end 94.2 us).
.param level1_coarse=0 level1_fine=16
.param level2_coarse=4 level2_fine=16
.param level3_coarse=8 level3_fine=16
.param level4_coarse=12 level4_fine=16
.param level5_coarse=20 level5_fine=16
.param level6_coarse=24 level6_fine=16
.param level7_coarse=28 level7_fine=16
.param level8_coarse=32 level8_fine=16
.param change2=21.2000u change3=31.6167u change4=42.0333u change5=52.4500u change6=62.8667u change7=73.2833u change8=83.7000u

.include benches/channel_speed.inc
.include spice/gostrel_filter.spice
.include spice/gostrel_triangle.spice
.include spice/gostrel_channel.spice

* Supply and control
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 200n {vdd} 201n 0)

* MCLK through 50 ohm with 1 ns edges
Vmclk mclk_source 0 pulse(0 {vdd} 0 1n 1n 9.016n 20.032n)
Rmclk mclk_source mclk 50
Cpin_mclk mclk 0 100f $ pin and routing

* Code pins, one bit of each level's ones count
.func bit(count, k) {floor(count/pow(2, k)) - 2*floor(count/pow(2, k + 1))}
Vc5 c5 0 pwl(0 {vdd*bit(level1_coarse, 5)}
+ change2 {vdd*bit(level1_coarse, 5)} {change2+1n} {vdd*bit(level2_coarse, 5)}
+ change3 {vdd*bit(level2_coarse, 5)} {change3+1n} {vdd*bit(level3_coarse, 5)}
+ change4 {vdd*bit(level3_coarse, 5)} {change4+1n} {vdd*bit(level4_coarse, 5)}
+ change5 {vdd*bit(level4_coarse, 5)} {change5+1n} {vdd*bit(level5_coarse, 5)}
+ change6 {vdd*bit(level5_coarse, 5)} {change6+1n} {vdd*bit(level6_coarse, 5)}
+ change7 {vdd*bit(level6_coarse, 5)} {change7+1n} {vdd*bit(level7_coarse, 5)}
+ change8 {vdd*bit(level7_coarse, 5)} {change8+1n} {vdd*bit(level8_coarse, 5)})
Vc4 c4 0 pwl(0 {vdd*bit(level1_coarse, 4)}
+ change2 {vdd*bit(level1_coarse, 4)} {change2+1n} {vdd*bit(level2_coarse, 4)}
+ change3 {vdd*bit(level2_coarse, 4)} {change3+1n} {vdd*bit(level3_coarse, 4)}
+ change4 {vdd*bit(level3_coarse, 4)} {change4+1n} {vdd*bit(level4_coarse, 4)}
+ change5 {vdd*bit(level4_coarse, 4)} {change5+1n} {vdd*bit(level5_coarse, 4)}
+ change6 {vdd*bit(level5_coarse, 4)} {change6+1n} {vdd*bit(level6_coarse, 4)}
+ change7 {vdd*bit(level6_coarse, 4)} {change7+1n} {vdd*bit(level7_coarse, 4)}
+ change8 {vdd*bit(level7_coarse, 4)} {change8+1n} {vdd*bit(level8_coarse, 4)})
Vc3 c3 0 pwl(0 {vdd*bit(level1_coarse, 3)}
+ change2 {vdd*bit(level1_coarse, 3)} {change2+1n} {vdd*bit(level2_coarse, 3)}
+ change3 {vdd*bit(level2_coarse, 3)} {change3+1n} {vdd*bit(level3_coarse, 3)}
+ change4 {vdd*bit(level3_coarse, 3)} {change4+1n} {vdd*bit(level4_coarse, 3)}
+ change5 {vdd*bit(level4_coarse, 3)} {change5+1n} {vdd*bit(level5_coarse, 3)}
+ change6 {vdd*bit(level5_coarse, 3)} {change6+1n} {vdd*bit(level6_coarse, 3)}
+ change7 {vdd*bit(level6_coarse, 3)} {change7+1n} {vdd*bit(level7_coarse, 3)}
+ change8 {vdd*bit(level7_coarse, 3)} {change8+1n} {vdd*bit(level8_coarse, 3)})
Vc2 c2 0 pwl(0 {vdd*bit(level1_coarse, 2)}
+ change2 {vdd*bit(level1_coarse, 2)} {change2+1n} {vdd*bit(level2_coarse, 2)}
+ change3 {vdd*bit(level2_coarse, 2)} {change3+1n} {vdd*bit(level3_coarse, 2)}
+ change4 {vdd*bit(level3_coarse, 2)} {change4+1n} {vdd*bit(level4_coarse, 2)}
+ change5 {vdd*bit(level4_coarse, 2)} {change5+1n} {vdd*bit(level5_coarse, 2)}
+ change6 {vdd*bit(level5_coarse, 2)} {change6+1n} {vdd*bit(level6_coarse, 2)}
+ change7 {vdd*bit(level6_coarse, 2)} {change7+1n} {vdd*bit(level7_coarse, 2)}
+ change8 {vdd*bit(level7_coarse, 2)} {change8+1n} {vdd*bit(level8_coarse, 2)})
Vc1 c1 0 pwl(0 {vdd*bit(level1_coarse, 1)}
+ change2 {vdd*bit(level1_coarse, 1)} {change2+1n} {vdd*bit(level2_coarse, 1)}
+ change3 {vdd*bit(level2_coarse, 1)} {change3+1n} {vdd*bit(level3_coarse, 1)}
+ change4 {vdd*bit(level3_coarse, 1)} {change4+1n} {vdd*bit(level4_coarse, 1)}
+ change5 {vdd*bit(level4_coarse, 1)} {change5+1n} {vdd*bit(level5_coarse, 1)}
+ change6 {vdd*bit(level5_coarse, 1)} {change6+1n} {vdd*bit(level6_coarse, 1)}
+ change7 {vdd*bit(level6_coarse, 1)} {change7+1n} {vdd*bit(level7_coarse, 1)}
+ change8 {vdd*bit(level7_coarse, 1)} {change8+1n} {vdd*bit(level8_coarse, 1)})
Vc0 c0 0 pwl(0 {vdd*bit(level1_coarse, 0)}
+ change2 {vdd*bit(level1_coarse, 0)} {change2+1n} {vdd*bit(level2_coarse, 0)}
+ change3 {vdd*bit(level2_coarse, 0)} {change3+1n} {vdd*bit(level3_coarse, 0)}
+ change4 {vdd*bit(level3_coarse, 0)} {change4+1n} {vdd*bit(level4_coarse, 0)}
+ change5 {vdd*bit(level4_coarse, 0)} {change5+1n} {vdd*bit(level5_coarse, 0)}
+ change6 {vdd*bit(level5_coarse, 0)} {change6+1n} {vdd*bit(level6_coarse, 0)}
+ change7 {vdd*bit(level6_coarse, 0)} {change7+1n} {vdd*bit(level7_coarse, 0)}
+ change8 {vdd*bit(level7_coarse, 0)} {change8+1n} {vdd*bit(level8_coarse, 0)})
Vf5 f5 0 pwl(0 {vdd*bit(level1_fine, 5)}
+ change2 {vdd*bit(level1_fine, 5)} {change2+1n} {vdd*bit(level2_fine, 5)}
+ change3 {vdd*bit(level2_fine, 5)} {change3+1n} {vdd*bit(level3_fine, 5)}
+ change4 {vdd*bit(level3_fine, 5)} {change4+1n} {vdd*bit(level4_fine, 5)}
+ change5 {vdd*bit(level4_fine, 5)} {change5+1n} {vdd*bit(level5_fine, 5)}
+ change6 {vdd*bit(level5_fine, 5)} {change6+1n} {vdd*bit(level6_fine, 5)}
+ change7 {vdd*bit(level6_fine, 5)} {change7+1n} {vdd*bit(level7_fine, 5)}
+ change8 {vdd*bit(level7_fine, 5)} {change8+1n} {vdd*bit(level8_fine, 5)})
Vf4 f4 0 pwl(0 {vdd*bit(level1_fine, 4)}
+ change2 {vdd*bit(level1_fine, 4)} {change2+1n} {vdd*bit(level2_fine, 4)}
+ change3 {vdd*bit(level2_fine, 4)} {change3+1n} {vdd*bit(level3_fine, 4)}
+ change4 {vdd*bit(level3_fine, 4)} {change4+1n} {vdd*bit(level4_fine, 4)}
+ change5 {vdd*bit(level4_fine, 4)} {change5+1n} {vdd*bit(level5_fine, 4)}
+ change6 {vdd*bit(level5_fine, 4)} {change6+1n} {vdd*bit(level6_fine, 4)}
+ change7 {vdd*bit(level6_fine, 4)} {change7+1n} {vdd*bit(level7_fine, 4)}
+ change8 {vdd*bit(level7_fine, 4)} {change8+1n} {vdd*bit(level8_fine, 4)})
Vf3 f3 0 pwl(0 {vdd*bit(level1_fine, 3)}
+ change2 {vdd*bit(level1_fine, 3)} {change2+1n} {vdd*bit(level2_fine, 3)}
+ change3 {vdd*bit(level2_fine, 3)} {change3+1n} {vdd*bit(level3_fine, 3)}
+ change4 {vdd*bit(level3_fine, 3)} {change4+1n} {vdd*bit(level4_fine, 3)}
+ change5 {vdd*bit(level4_fine, 3)} {change5+1n} {vdd*bit(level5_fine, 3)}
+ change6 {vdd*bit(level5_fine, 3)} {change6+1n} {vdd*bit(level6_fine, 3)}
+ change7 {vdd*bit(level6_fine, 3)} {change7+1n} {vdd*bit(level7_fine, 3)}
+ change8 {vdd*bit(level7_fine, 3)} {change8+1n} {vdd*bit(level8_fine, 3)})
Vf2 f2 0 pwl(0 {vdd*bit(level1_fine, 2)}
+ change2 {vdd*bit(level1_fine, 2)} {change2+1n} {vdd*bit(level2_fine, 2)}
+ change3 {vdd*bit(level2_fine, 2)} {change3+1n} {vdd*bit(level3_fine, 2)}
+ change4 {vdd*bit(level3_fine, 2)} {change4+1n} {vdd*bit(level4_fine, 2)}
+ change5 {vdd*bit(level4_fine, 2)} {change5+1n} {vdd*bit(level5_fine, 2)}
+ change6 {vdd*bit(level5_fine, 2)} {change6+1n} {vdd*bit(level6_fine, 2)}
+ change7 {vdd*bit(level6_fine, 2)} {change7+1n} {vdd*bit(level7_fine, 2)}
+ change8 {vdd*bit(level7_fine, 2)} {change8+1n} {vdd*bit(level8_fine, 2)})
Vf1 f1 0 pwl(0 {vdd*bit(level1_fine, 1)}
+ change2 {vdd*bit(level1_fine, 1)} {change2+1n} {vdd*bit(level2_fine, 1)}
+ change3 {vdd*bit(level2_fine, 1)} {change3+1n} {vdd*bit(level3_fine, 1)}
+ change4 {vdd*bit(level3_fine, 1)} {change4+1n} {vdd*bit(level4_fine, 1)}
+ change5 {vdd*bit(level4_fine, 1)} {change5+1n} {vdd*bit(level5_fine, 1)}
+ change6 {vdd*bit(level5_fine, 1)} {change6+1n} {vdd*bit(level6_fine, 1)}
+ change7 {vdd*bit(level6_fine, 1)} {change7+1n} {vdd*bit(level7_fine, 1)}
+ change8 {vdd*bit(level7_fine, 1)} {change8+1n} {vdd*bit(level8_fine, 1)})
Vf0 f0 0 pwl(0 {vdd*bit(level1_fine, 0)}
+ change2 {vdd*bit(level1_fine, 0)} {change2+1n} {vdd*bit(level2_fine, 0)}
+ change3 {vdd*bit(level2_fine, 0)} {change3+1n} {vdd*bit(level3_fine, 0)}
+ change4 {vdd*bit(level3_fine, 0)} {change4+1n} {vdd*bit(level4_fine, 0)}
+ change5 {vdd*bit(level4_fine, 0)} {change5+1n} {vdd*bit(level5_fine, 0)}
+ change6 {vdd*bit(level5_fine, 0)} {change6+1n} {vdd*bit(level6_fine, 0)}
+ change7 {vdd*bit(level6_fine, 0)} {change7+1n} {vdd*bit(level7_fine, 0)}
+ change8 {vdd*bit(level7_fine, 0)} {change8+1n} {vdd*bit(level8_fine, 0)})

* Channel and receiver
Xchannel pd mclk c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 frame outp outn vdd 0 gostrel_channel
Rreceiver outp receiver 100
Lreceiver receiver outn 2m

.control
save vdd outp outn frame xchannel.reset xchannel.sump xchannel.sumn xchannel.ccp xchannel.ccn pd c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0
tran 5n 94.2u uic
let vout = v(outp) - v(outn)
let sump = v(xchannel.sump)
let sumn = v(xchannel.sumn)
let vccca = v(xchannel.ccp) - v(xchannel.ccn)
let half = 0.5 * v(vdd)
let mc = 32*(v(c5) gt half) + 16*(v(c4) gt half) + 8*(v(c3) gt half) + 4*(v(c2) gt half) + 2*(v(c1) gt half) + (v(c0) gt half)
let mf = 32*(v(f5) gt half) + 16*(v(f4) gt half) + 8*(v(f3) gt half) + 4*(v(f2) gt half) + 2*(v(f1) gt half) + (v(f0) gt half)
let pd = v(pd)
let reset = v(xchannel.reset)
let frame = v(frame)
set wr_singlescale
set wr_vecnames
wrdata full_scale.txt vout sump sumn mc mf pd reset frame vccca

* Report the simulator's CPU time
shell sh $ROOT/measure/cpu_time.sh
quit
.endc
.end
