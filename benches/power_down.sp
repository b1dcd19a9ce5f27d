Gostrel whole channel, power-down current
* MCLK is stopped low while PD is high, as the SoC gates it.

* Start from the operating point and settle for a second in steps of up to 20 ms
* A start from zero reads the charging of decoupling and floating nodes as supply
* current. The operating point is not the power-down state either, because the
* co-simulated logic drives reset and mute high only once the transient starts.
* Use Gear integration, because the trapezoidal rule rings on the stiff nodes at
* such steps and moved the current by 10%.
.option klu method=gear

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
save vdd vdd#branch outp outn xchannel.vcm xchannel.reset xchannel.mute
tran 1u 1 0 20m

* Compare two windows, failing where the current still moves
meas tran early avg i(vdd) from=0.5 to=0.75
meas tran late avg i(vdd) from=0.75 to=1
let start_ua = -vdd#branch[0] * 1e6
let early_ua = -early * 1e6
let pd_ua = -late * 1e6
let drift_ua = abs(early_ua - pd_ua)
let bound_ua = 0.001 * abs(pd_ua) + 0.001
echo "start_ua = $&start_ua"
echo "early_ua = $&early_ua"
echo "drift_ua = $&drift_ua"
echo "drift_bound_ua = $&bound_ua"

* Show that the logic holds reset and mute and the bridge holds both outputs low
meas tran reset_v avg v(xchannel.reset) from=0.75 to=1
meas tran mute_v avg v(xchannel.mute) from=0.75 to=1
meas tran outp_v avg v(outp) from=0.75 to=1
meas tran outn_v avg v(outn) from=0.75 to=1
meas tran vcm_v avg v(xchannel.vcm) from=0.75 to=1
echo "reset_v = $&reset_v"
echo "mute_v = $&mute_v"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "vcm_v = $&vcm_v"
let supply = v(vdd)[0]
if reset_v < 0.9 * supply or mute_v < 0.9 * supply
  echo "error: the logic does not hold reset and mute"
  quit 1
end
if outp_v > 0.1 * supply or outn_v > 0.1 * supply
  echo "error: the bridge does not hold both outputs low"
  quit 1
end
if drift_ua > bound_ua
  echo "error: the supply current still moves between the two windows"
  quit 1
end
echo "pd_ua = $&pd_ua"
quit
.endc
.end
