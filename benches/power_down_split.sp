Gostrel channel blocks in power-down, supply current by block

* Method as in the whole-channel power-down bench
* Start from the operating point and settle in steps of up to 20 ms, with Gear
* integration, because the trapezoidal rule rings on the stiff nodes. Settle for
* two seconds, not one, because at tt the operating point here put VCM and the
* triangle amplifier's floating nodes hundreds of millivolts from the channel's,
* and the triangle's current comes back with a time constant of about 0.2 s.
.option klu method=gear

.include spice/gostrel_filter.spice
.include spice/gostrel_triangle.spice

* One supply per block
* Give each block its own source at VDD. With 0 V sources in series from one
* supply the operating point did not converge at ff_hot and the transient
* crawled. The logic is digital and co-simulated in the channel, so it draws
* nothing from VDD in ngspice and has no supply here. A current that leaves one
* block's supply and reaches ground through another block is counted where it
* leaves.
Vclock vdd_clock 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vcdac vdd_cdac 0 {vdd}
Vccca vdd_ccca 0 {vdd}
Vfilter vdd_filter 0 {vdd}
Vtriangle vdd_triangle 0 {vdd}
Vcomparator vdd_comparator 0 {vdd}
Vbridge vdd_bridge 0 {vdd}

* Power-down high, MCLK stopped low
Vpd pd 0 {vdd}
Vmclk mclk_source 0 0
Rmclk mclk_source mclk 50

* Logic outputs in their reset state through 50 ohm
* Reset and mute are high, hold, chop and the triangle clock low, and every
* sub-DAC holds the idle code of 16 ones with chop 0 (bits 0-15 and 32-47 high).
* The rising outputs start low and rise in 0.2 ns at the start of the transient,
* as the co-simulated logic's do in the channel, so the operating point is solved
* in the channel's conditions. The clock's outputs and the frame pin load only the
* co-simulation bridges, which draw no current.
Vreset reset_source 0 PWL(0 0 0.2n {vdd})
Rreset reset_source reset 50
Vmute mute_source 0 PWL(0 0 0.2n {vdd})
Rmute mute_source mute 50
Vhold hold_source 0 0
Rhold hold_source hold 50
Vchop chop_source 0 0
Rchop chop_source chop 50
Vtriclk triclk_source 0 0
Rtriclk triclk_source triclk 50
Vone one_source 0 PWL(0 0 0.2n {vdd})
Rone one_source one 50
Vzero zero_source 0 0
Rzero zero_source zero 50

* Estimated wire loads of the logic's outputs
Cwire_chop chop 0 60f $ chop line across the CCCA
Cwire_hold hold 0 60f $ hold line across the CCCA
Cwire_reset reset 0 100f $ reset runs to the CCCA and the filter
Cwire_mute mute 0 40f
Cwire_triclk triclk 0 40f

* Clock buffer and register delay
Xclock mclk mclk_i mclk_late vdd_clock 0 gostrel_clock

* Bias and references
Xbias pd ib_ccca ib_op1 ib_op2 ib_op3 ib_cmpa ib_cmpb vcm vdd_bias 0 gostrel_bias
Cwire_vcm vcm 0 150f $ VCM runs to every block

* Capacitive DAC and CCCA
Xcdac one one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ one one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sump sumn vdd_cdac 0 gostrel_cdac
Xccca sump sumn ccp ccn chop hold reset ib_ccca vcm vdd_ccca 0 gostrel_ccca

* Loop filter, triangle and comparators
Xfilter ccp ccn outp outn lfp lfn reset ib_op1 ib_op2 vcm vdd_filter 0 gostrel_filter
Xtriangle triclk trip trin ib_op3 vcm vdd_triangle 0 gostrel_triangle
Xcmpa lfp lfn trip trin pwma ib_cmpa vdd_comparator 0 gostrel_comparator
Xcmpb lfn lfp trip trin pwmb ib_cmpb vdd_comparator 0 gostrel_comparator
Cwire_ccp ccp 0 80f $ CCCA output to the filter
Cwire_ccn ccn 0 80f
Cwire_lfp lfp 0 60f $ filter output to both comparators
Cwire_lfn lfn 0 60f
Cwire_trip trip 0 60f $ triangle to both comparators
Cwire_trin trin 0 60f

* H-bridge and receiver
Xbridge pwma pwmb mute outp outn vdd_bridge 0 gostrel_bridge
Cwire_outp outp 0 150f $ bridge output back to R_fb
Cwire_outn outn 0 150f
Rreceiver outp receiver 100
Lreceiver receiver outn 2m

.control
save outp outn reset mute vcm vdd_bridge
save vclock#branch vbias#branch vcdac#branch vccca#branch vfilter#branch
save vtriangle#branch vcomparator#branch vbridge#branch

* Save the bridge's high-side switches and every plate driver's nfet
* Each driver's two devices are in series with no other path to ground in
* power-down, so the nfet carries the driver's whole supply current.
save @m.xbridge.xswap.msky130_fd_pr__pfet_01v8[id] @m.xbridge.xswbp.msky130_fd_pr__pfet_01v8[id]
let element = 0
while element < 64
  set index = "$&element"
  save @m.xcdac.xn{$index}n.msky130_fd_pr__nfet_01v8[id] @m.xcdac.xp{$index}n.msky130_fd_pr__nfet_01v8[id]
  let element = element + 1
end

tran 1u 2 0 20m
echo "split: transient done"

* Compare two windows for every block, failing where a current still moves
let start_ua = 0
let early_ua = 0
let total_ua = 0
foreach block clock bias cdac ccca filter triangle comparator bridge
  meas tran early_$block avg i(v$block) from=1.5 to=1.75
  meas tran late_$block avg i(v$block) from=1.75 to=2
  let current = i(v$block)
  let block_start_ua = -current[0] * 1e6
  let block_early_ua = -early_$block * 1e6
  let block_ua = -late_$block * 1e6
  let block_drift_ua = abs(block_early_ua - block_ua)
  let block_bound_ua = 0.001 * abs(block_ua) + 0.001
  echo "{$block}_ua = $&block_ua"
  if block_drift_ua > block_bound_ua
    echo "error: the $block supply current moves by $&block_drift_ua uA between the two windows"
    quit 1
  end
  let {$block}_ua = block_ua
  let start_ua = start_ua + block_start_ua
  let early_ua = early_ua + block_early_ua
  let total_ua = total_ua + block_ua
end
let drift_ua = abs(early_ua - total_ua)
let bound_ua = 0.001 * abs(total_ua) + 0.001
echo "start_ua = $&start_ua"
echo "early_ua = $&early_ua"
echo "drift_ua = $&drift_ua"
echo "drift_bound_ua = $&bound_ua"
if drift_ua > bound_ua
  echo "error: the supply current still moves between the two windows"
  quit 1
end

* Split the bridge and the DAC by device
let high_side = abs(@m.xbridge.xswap.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbridge.xswbp.msky130_fd_pr__pfet_01v8[id])
let n_drivers = 0 * high_side
let p_drivers = 0 * high_side
let element = 0
while element < 64
  set index = "$&element"
  let n_drivers = n_drivers + abs(@m.xcdac.xn{$index}n.msky130_fd_pr__nfet_01v8[id])
  let p_drivers = p_drivers + abs(@m.xcdac.xp{$index}n.msky130_fd_pr__nfet_01v8[id])
  let element = element + 1
end
meas tran high_side_late avg high_side from=1.75 to=2
meas tran n_drivers_late avg n_drivers from=1.75 to=2
meas tran p_drivers_late avg p_drivers from=1.75 to=2
let bridge_switches_ua = high_side_late * 1e6
let cdac_n_drivers_ua = n_drivers_late * 1e6
let cdac_p_drivers_ua = p_drivers_late * 1e6
echo "bridge_switches_ua = $&bridge_switches_ua"
echo "cdac_n_drivers_ua = $&cdac_n_drivers_ua"
echo "cdac_p_drivers_ua = $&cdac_p_drivers_ua"
if bridge_switches_ua > 1.001 * bridge_ua
  echo "error: the high-side switches carry more than the bridge draws"
  quit 1
end

* Check that the plate drivers carry most of the DAC's current
* Channel currents leave out junction and gmin currents, 8% of the DAC's current
* at tt, so this only rules out a wrong device or multiplier.
let driver_share = (cdac_n_drivers_ua + cdac_p_drivers_ua) / cdac_ua
echo "cdac_driver_share = $&driver_share"
if driver_share < 0.8 or driver_share > 1.001
  echo "error: the plate drivers do not carry the DAC's supply current"
  quit 1
end

* Show that reset and mute are high and the bridge holds both outputs low
meas tran reset_v avg v(reset) from=1.75 to=2
meas tran mute_v avg v(mute) from=1.75 to=2
meas tran outp_v avg v(outp) from=1.75 to=2
meas tran outn_v avg v(outn) from=1.75 to=2
meas tran vcm_v avg v(vcm) from=1.75 to=2
echo "reset_v = $&reset_v"
echo "mute_v = $&mute_v"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "vcm_v = $&vcm_v"
let supply = v(vdd_bridge)[0]
if reset_v < 0.9 * supply or mute_v < 0.9 * supply
  echo "error: reset and mute are not held high"
  quit 1
end
if outp_v > 0.1 * supply or outn_v > 0.1 * supply
  echo "error: the bridge does not hold both outputs low"
  quit 1
end
echo "total_ua = $&total_ua"
quit
.endc
.end
