Gostrel whole channel, held +0.5 FS code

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

* Code +0.5 FS, m_c 24 and m_f 16
Vcode_high code_high 0 {vdd}
Vcode_low code_low 0 0

Xchannel pd mclk code_low code_high code_high code_low code_low code_low code_low code_high code_low code_low code_low code_low
+ frame outp outn vdd 0 gostrel_channel
Rreceiver outp receiver 100
Lreceiver receiver outn 2m

.control
save vdd outp outn frame pd xchannel.reset xchannel.sump xchannel.sumn
tran 5n 22.4u uic
let vout = v(outp) - v(outn)
let reset = v(xchannel.reset)
let frame = v(frame)
let mc = 24 + 0*time
let mf = 16 + 0*time
let pd = v(pd)
let sump = v(xchannel.sump)
let sumn = v(xchannel.sumn)
set wr_singlescale
set wr_vecnames
wrdata hold.txt vout sump sumn mc mf pd reset frame vdd

* Report the simulator's CPU time
shell sh $ROOT/measure/cpu_time.sh
quit
.endc
.end
