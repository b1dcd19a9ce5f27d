Gostrel whole channel, power-down current
* MCLK is stopped low while PD is high, as the SoC gates it.

* Speed options for the whole channel
* KLU and looser truncation and convergence tolerances cut the run time by more than half,
* and the start from zero skips an operating point that needs minutes of gmin stepping.
.option klu trtol=40 xtrtol=40 reltol=2e-3

.include spice/gostrel_filter.spice
.include spice/gostrel_triangle.spice
.include spice/gostrel_channel.spice

Vdd vdd 0 {vdd}
Vpd pd 0 {vdd}
Vmclk mclk_source 0 0
Rmclk mclk_source mclk 50
Vc4 c4 0 {vdd}
Vf4 f4 0 {vdd}
Vcode_low code_low 0 0

Xchannel pd mclk code_low c4 code_low code_low code_low code_low code_low f4 code_low code_low code_low code_low
+ frame outp outn vdd 0 gostrel_channel
Rreceiver outp receiver 100
Lreceiver receiver outn 2m

.control
save vdd#branch
tran 10n 3u uic
meas tran isup avg i(vdd) from=2u to=3u
let pd_ua = -isup * 1e6
echo "pd_ua = $&pd_ua"
quit
.endc
.end
