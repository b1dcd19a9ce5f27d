Gostrel whole channel, full-scale staircase
* Levels from PD release: +FS (m_c 32, m_f 16) to 18 us, -FS (m_c 0, m_f 16)
* to 25 us, +0.5 FS (m_c 24, m_f 16) to 32 us.

* Speed options for the whole channel
* KLU and looser truncation and convergence tolerances cut the run time by more than half,
* and the start from zero skips an operating point that needs minutes of gmin stepping.
.option klu trtol=40 xtrtol=40 reltol=2e-3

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

* Code pins
Vc5 c5 0 pwl(0 {vdd} 18u {vdd} 18.001u 0)
Vc4 c4 0 pwl(0 0 25u 0 25.001u {vdd})
Vc3 c3 0 pwl(0 0 25u 0 25.001u {vdd})
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vf5 f5 0 0
Vf4 f4 0 {vdd}
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0

* Channel and receiver
Xchannel pd mclk c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 frame outp outn vdd 0 gostrel_channel
Rreceiver outp receiver 100
Lreceiver receiver outn 2m

.control
save vdd outp outn xchannel.sump xchannel.sumn pd c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0
tran 1n 32.2u uic
let vout = v(outp) - v(outn)
let sump = v(xchannel.sump)
let sumn = v(xchannel.sumn)
let half = 0.5 * v(vdd)
let mc = 32*(v(c5) gt half) + 16*(v(c4) gt half) + 8*(v(c3) gt half) + 4*(v(c2) gt half) + 2*(v(c1) gt half) + (v(c0) gt half)
let mf = 32*(v(f5) gt half) + 16*(v(f4) gt half) + 8*(v(f3) gt half) + 4*(v(f2) gt half) + 2*(v(f1) gt half) + (v(f0) gt half)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata function_full_scale.txt vout sump sumn mc mf pd
quit
.endc
.end
