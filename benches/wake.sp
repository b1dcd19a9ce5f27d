Gostrel whole channel, wake-up at idle code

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

* Idle code, m_c = m_f = 16
Vc4 c4 0 {vdd}
Vf4 f4 0 {vdd}
Vcode_low code_low 0 0

* Channel and receiver
Xchannel pd mclk code_low c4 code_low code_low code_low code_low code_low f4 code_low code_low code_low code_low
+ frame outp outn vdd 0 gostrel_channel
Rreceiver outp receiver 100
Lreceiver receiver outn 2m

.control
save outp outn pd vdd#branch xchannel.reset
tran 5n 36.2u uic
let vout = v(outp) - v(outn)
let isup = -i(vdd)
let pd = v(pd)
let reset = v(xchannel.reset)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vout outp outn isup pd reset

* Report the simulator's CPU time
shell sh $ROOT/measure/cpu_time.sh
quit
.endc
.end
