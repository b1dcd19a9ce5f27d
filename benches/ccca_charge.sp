Gostrel CCCA summing-node charge per chop period with full scale held

* Supply, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 10u

* Frame timing: MCLK 49.92 MHz, 65 cycles a frame
.param cycle=20.032n frame={65*cycle} start=100n edge=0.2n
.param frame1={start+frame} frame2={start+2*frame}

* Bits and chop leave the logic's registers 2 ns after the edge that asserts hold
.param lag=2n

* Reset through frame 0, chop toggles at every frame start from frame 1
Vreset reset_source 0 PWL(0 {vdd} {frame1} {vdd} {frame1+edge} 0)
Rreset reset_source reset 50
Vchop chop_source 0 PULSE(0 {vdd} {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rchop chop_source chop 50
Vhold hold_source 0 PULSE(0 {vdd} {start} {edge} {edge} {cycle-edge} {frame})
Rhold hold_source hold 50

* Element bits, register bit XOR chop
* Idle through frame 1, the frame that releases reset, then m_c 32 and m_f 16
* (code 1) from frame 2 on. Coarse 16-31 are driven by two sources in series,
* one for frame 1, where chop is high and their bits are still off, and one
* for frame 2 on.
Vone one_source 0 PULSE({vdd} 0 {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rone one_source one 50
Vzero zero_source 0 PULSE(0 {vdd} {frame1+lag} {edge} {edge} {frame-edge} {2*frame})
Rzero zero_source zero 50
Vstep_idle step_idle 0 PULSE(0 {vdd} {frame1+lag} {edge} {edge} {frame-edge} {1000*frame})
Vstep step_source step_idle PULSE(0 {vdd} {frame2+lag} {edge} {edge} {frame-edge} {2*frame})
Rstep step_source step 50

Xdac one one one one one one one one one one one one one one one one
+ step step step step step step step step step step step step step step step step
+ one one one one one one one one one one one one one one one one
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sump sumn vdd vss gostrel_cdac

Xccca sump sumn outp outn chop hold reset ibias vcm vdd vss gostrel_ccca

* Loop filter with its integrators held in reset, bridge inputs at VCM
.include spice/gostrel_filter.spice
Ifilter1 vdd ib1 10u
Ifilter2 vdd ib2 10u
Rfilter_reset vdd filter_reset 50
Rbridge_p vcm bridge_p 50
Rbridge_n vcm bridge_n 50
Xfilter outp outn bridge_p bridge_n lfp lfn filter_reset ib1 ib2 vcm vdd vss gostrel_filter

* Sign probes, each drain fed through an ammeter
* Bias element channel in both directions, reset switch channel in both
* directions, and a forward drain junction of each type with its channel off.
Vprobe_ref probe_ref 0 0.9
Vprobe_up probe_up 0 0.92
Vprobe_down probe_down 0 0.88
Vprobe_high probe_high 0 1.6
Vprobe_source probe_source 0 0.3
Vprobe_gate probe_gate 0 0.6
Vprobe_above probe_above 0 0.32
Vprobe_below probe_below 0 0.28
Vprobe_low probe_low 0 -0.5
Vprobe1 probe_up probe_d1 0
Vprobe2 probe_down probe_d2 0
Vprobe3 probe_high probe_d3 0
Vprobe4 probe_above probe_d4 0
Vprobe5 probe_below probe_d5 0
Vprobe6 probe_low probe_d6 0
Xprobe1 probe_d1 probe_ref probe_ref probe_ref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprobe2 probe_d2 probe_ref probe_ref probe_ref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprobe3 probe_d3 probe_high probe_ref probe_ref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprobe4 probe_d4 probe_gate probe_source vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprobe5 probe_d5 probe_gate probe_source vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprobe6 probe_d6 probe_low probe_source vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias element copy with 300 mV across it
* Its current is the most that either outer terminal can feed into the
* midpoint, which bounds the element's net charge per chop period once the
* midpoint is periodic.
Vprobe_wide probe_wide 0 1.2
Vprobe7 probe_wide probe_d7 0
Xprobe7 probe_mid probe_ref probe_ref probe_ref sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprobe8 probe_mid probe_d7 probe_d7 probe_d7 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Replicas of every path into the summing nodes
* Controlled sources sense each summing node, its raw output and the reset
* lines, so the replicas load nothing. Each replica sees its summing node moved
* by a fixed DC offset from -250 mV to +100 mV, which maps the charge per chop
* period against a common-mode walk that leaves the kicks' shape alone. The
* bias element's midpoint carries the wiring that the drawn CCCA's extraction
* gives pseudoa and pseudob, lumped onto the raw output, the summing node and
* ground.
.subckt summing_paths node raw resetd resetb vdd vss c_raw=1f c_node=1f c_static=1f
XZn node resetd raw vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMZAn
XZp node resetb raw vdd sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMZAp
XR1 mid node node node sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA1
XR2 mid raw raw raw sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA2
Craw mid raw {c_raw}
Cnode mid node {c_node}
Cstatic mid vss {c_static}
.ends summing_paths

Ecopy_sump copy_sump 0 sump 0 1
Ecopy_sumn copy_sumn 0 sumn 0 1
Ecopy_rawp copy_rawp 0 xccca.rawp 0 1
Ecopy_rawn copy_rawn 0 xccca.rawn 0 1
Ecopy_resetd copy_resetd 0 xccca.resetd 0 1
Ecopy_resetb copy_resetb 0 xccca.resetb 0 1

Voffset_a1 copy_sump offset_a1 0.25
Voffset_a2 copy_sump offset_a2 0.2
Voffset_a3 copy_sump offset_a3 0.15
Voffset_a4 copy_sump offset_a4 0.125
Voffset_a5 copy_sump offset_a5 0.1
Voffset_a6 copy_sump offset_a6 0.075
Voffset_a7 copy_sump offset_a7 0.05
Voffset_a8 copy_sump offset_a8 0.025
Voffset_a9 copy_sump offset_a9 0
Voffset_a10 copy_sump offset_a10 -0.05
Voffset_a11 copy_sump offset_a11 -0.1
Xpaths_a1 offset_a1 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a2 offset_a2 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a3 offset_a3 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a4 offset_a4 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a5 offset_a5 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a6 offset_a6 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a7 offset_a7 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a8 offset_a8 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a9 offset_a9 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a10 offset_a10 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f
Xpaths_a11 offset_a11 copy_rawp copy_resetd copy_resetb vdd vss summing_paths c_raw=1.19f c_node=0.57f c_static=3.53f

Voffset_b1 copy_sumn offset_b1 0.25
Voffset_b2 copy_sumn offset_b2 0.2
Voffset_b3 copy_sumn offset_b3 0.15
Voffset_b4 copy_sumn offset_b4 0.125
Voffset_b5 copy_sumn offset_b5 0.1
Voffset_b6 copy_sumn offset_b6 0.075
Voffset_b7 copy_sumn offset_b7 0.05
Voffset_b8 copy_sumn offset_b8 0.025
Voffset_b9 copy_sumn offset_b9 0
Voffset_b10 copy_sumn offset_b10 -0.05
Voffset_b11 copy_sumn offset_b11 -0.1
Xpaths_b1 offset_b1 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b2 offset_b2 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b3 offset_b3 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b4 offset_b4 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b5 offset_b5 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b6 offset_b6 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b7 offset_b7 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b8 offset_b8 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b9 offset_b9 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b10 offset_b10 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f
Xpaths_b11 offset_b11 copy_rawn copy_resetd copy_resetb vdd vss summing_paths c_raw=2.06f c_node=0.62f c_static=3.21f

* Keep gmin far below the summing-node bias conductance
* ngspice puts gmin across every junction, and at the default 1e-12 S a 0.9 V
* kick would pass more charge through it than the bias element returns.
.option gmin=1e-18

* Resolve the kicks' peaks
* The switches' charge grows exponentially with the sub-nanosecond peaks. At
* the default truncation tolerance the sampled peaks moved by 7 mV from one
* chop period to the next at tt, and their charge by 9 %. With trtol=1 the step
* can be capped at 4 ns between edges.
.option trtol=1

.control
set periods = 6
set offsets = ( 1 2 3 4 5 6 7 8 9 10 11 )
set failed = 0

* Drain current of a device from its asked values
* @m[id] is the channel current's magnitude in either direction, so the sign
* comes from vd - vs. @m[ibd] enters the drain of a pfet and leaves the drain
* of an nfet.
define direction(x) (x gt 0) - (x lt 0)
define pdrain(vd, vs, id, ibd) direction(vd - vs)*id + ibd
define ndrain(vd, vs, id, ibd) direction(vd - vs)*id - ibd
define larger(x, y) (x + y + abs(x - y))/2

op

* Check the drain formulas against the probes' ammeters
let probe_meter = vector(6)*0
let probe_formula = vector(6)*0
let probe_junction = vector(6)*0
let probe_meter[0] = i(vprobe1)
let probe_meter[1] = i(vprobe2)
let probe_meter[2] = i(vprobe3)
let probe_meter[3] = i(vprobe4)
let probe_meter[4] = i(vprobe5)
let probe_meter[5] = i(vprobe6)
let probe_formula[0] = pdrain(v(probe_d1), v(probe_ref), @m.xprobe1.msky130_fd_pr__pfet_01v8_lvt[id], @m.xprobe1.msky130_fd_pr__pfet_01v8_lvt[ibd])
let probe_formula[1] = pdrain(v(probe_d2), v(probe_ref), @m.xprobe2.msky130_fd_pr__pfet_01v8_lvt[id], @m.xprobe2.msky130_fd_pr__pfet_01v8_lvt[ibd])
let probe_formula[2] = pdrain(v(probe_d3), v(probe_ref), @m.xprobe3.msky130_fd_pr__pfet_01v8_lvt[id], @m.xprobe3.msky130_fd_pr__pfet_01v8_lvt[ibd])
let probe_formula[3] = ndrain(v(probe_d4), v(probe_source), @m.xprobe4.msky130_fd_pr__nfet_01v8[id], @m.xprobe4.msky130_fd_pr__nfet_01v8[ibd])
let probe_formula[4] = ndrain(v(probe_d5), v(probe_source), @m.xprobe5.msky130_fd_pr__nfet_01v8[id], @m.xprobe5.msky130_fd_pr__nfet_01v8[ibd])
let probe_formula[5] = ndrain(v(probe_d6), v(probe_source), @m.xprobe6.msky130_fd_pr__nfet_01v8[id], @m.xprobe6.msky130_fd_pr__nfet_01v8[ibd])
let probe_junction[2] = @m.xprobe3.msky130_fd_pr__pfet_01v8_lvt[ibd]
let probe_junction[5] = -@m.xprobe6.msky130_fd_pr__nfet_01v8[ibd]
let sign_check_error = 0
let k = 0
while k < 6
  let meter = probe_meter[k]
  let formula = probe_formula[k]
  let share = probe_junction[k]/meter
  let error = abs(formula - meter)/abs(meter)
  echo "probe $&k: ammeter $&meter A, from id and ibd $&formula A, junction share $&share"
  let sign_check_error = larger(sign_check_error, error)
  let k = k + 1
end
echo "sign_check_error = $&sign_check_error"
if sign_check_error > 0.01
  echo "drain currents disagree with the probes' ammeters"
  set failed = 1
end

* Check that the operating point holds each summing node at its raw output
* Reset is asserted at the operating point. An operating point that fell back
* to a transient one leaves the summing nodes where they started.
let op_residual_mv = larger(abs(v(sump) - v(xccca.rawp)), abs(v(sumn) - v(xccca.rawn)))*1e3
echo "op_residual_mv = $&op_residual_mv"
if op_residual_mv > 1
  echo "summing nodes away from their raw outputs at the operating point"
  set failed = 1
end

* Record the bias element's conductance and capacity at the operating point
let g_a1 = @m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[gds]
let g_a2 = @m.xccca.xmra2.msky130_fd_pr__pfet_01v8_lvt[gds]
let g_b1 = @m.xccca.xmrb1.msky130_fd_pr__pfet_01v8_lvt[gds]
let g_b2 = @m.xccca.xmrb2.msky130_fd_pr__pfet_01v8_lvt[gds]
let g_a = g_a1*g_a2/(g_a1 + g_a2)
let g_b = g_b1*g_b2/(g_b1 + g_b2)
let bias_conductance_s = (g_a + g_b)/2
let bias_to_gmin = (g_a + g_b - abs(g_a - g_b))/2/$gmin
let element_capacity = abs(i(vprobe7))*2*65*20.032e-9
let element_capacity_fc = element_capacity*1e15
echo "bias_conductance_s = $&bias_conductance_s"
echo "bias_to_gmin = $&bias_to_gmin"
echo "element_capacity_fc = $&element_capacity_fc"
if bias_to_gmin < 1e3
  echo "bias element conductance within a factor 1000 of gmin"
  set failed = 1
end
set g_a = "$&g_a"
set g_b = "$&g_b"
set capacity = "$&element_capacity"

* Estimate the summing node's capacitance from the kit's values at this corner
* C_GAIN, the DAC elements and the DAC's contact and wire estimates. The drawn
* CCCA's own wiring (about 0.3 pF) and the pair's gates are left out, which
* overstates the drift by a few percent.
let c_gain_unit = @c.xccca.xcgp0.c1[capacitance]
let c_coarse_unit = @c.xdac.xcp0.c1[capacitance]
let c_fine_unit = @c.xdac.xcp32.c1[capacitance]
let c_node = 64*c_gain_unit + 32*c_coarse_unit + 32*c_fine_unit + 32*(1.7e-15 + 0.19e-15) + 60e-15
let c_node_pf = c_node*1e12
echo "c_node_pf = $&c_node_pf"
set c_node = "$&c_node"

* Save the summing nodes and every asked current
save sump sumn xccca.rawp xccca.rawn xccca.pseudoa xccca.pseudob
save @m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[ibd]
save @m.xccca.xmrb1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xccca.xmrb1.msky130_fd_pr__pfet_01v8_lvt[ibd]
save @m.xccca.xmzan.msky130_fd_pr__nfet_01v8[id] @m.xccca.xmzan.msky130_fd_pr__nfet_01v8[ibd]
save @m.xccca.xmzap.msky130_fd_pr__pfet_01v8_hvt[id] @m.xccca.xmzap.msky130_fd_pr__pfet_01v8_hvt[ibd]
save @m.xccca.xmzbn.msky130_fd_pr__nfet_01v8[id] @m.xccca.xmzbn.msky130_fd_pr__nfet_01v8[ibd]
save @m.xccca.xmzbp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xccca.xmzbp.msky130_fd_pr__pfet_01v8_hvt[ibd]
foreach side a b
  foreach index $offsets
    save offset_{$side}{$index} xpaths_{$side}{$index}.mid
    save @m.xpaths_{$side}{$index}.xzn.msky130_fd_pr__nfet_01v8[id] @m.xpaths_{$side}{$index}.xzn.msky130_fd_pr__nfet_01v8[ibd]
    save @m.xpaths_{$side}{$index}.xzp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xpaths_{$side}{$index}.xzp.msky130_fd_pr__pfet_01v8_hvt[ibd]
    save @m.xpaths_{$side}{$index}.xr1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpaths_{$side}{$index}.xr1.msky130_fd_pr__pfet_01v8_lvt[ibd]
  end
end

* Hold full scale for the idle frame and the chop periods
let t_stop = 100e-9 + (2 + 2*$periods)*65*20.032e-9 + 40e-9
tran 1n $&t_stop 0 4n

* Find the last two chop periods
let frame = 65*20.032e-9
let period = 2*frame
let t_end = 100e-9 + (2 + 2*$periods)*frame
let n_end = floor(mean(time lt t_end)*length(time) + 0.5)
let n_mid = floor(mean(time lt (t_end - period))*length(time) + 0.5)
let n_first = floor(mean(time lt (t_end - 2*period))*length(time) + 0.5)

* Check that every asked current was saved and moved
* An asked value that was not saved reads as the instance's last value, a
* single number that the formulas below would spread over the whole run.
let missing = 0
foreach device xccca.xmra1 xccca.xmrb1
  foreach value id ibd
    let asked = @m.{$device}.msky130_fd_pr__pfet_01v8_lvt[{$value}]
    let missing = missing + (length(asked) ne length(time)) + (vecmax(abs(asked)) eq 0)
  end
end
foreach device xccca.xmzap xccca.xmzbp
  foreach value id ibd
    let asked = @m.{$device}.msky130_fd_pr__pfet_01v8_hvt[{$value}]
    let missing = missing + (length(asked) ne length(time)) + (vecmax(abs(asked)) eq 0)
  end
end
foreach device xccca.xmzan xccca.xmzbn
  foreach value id ibd
    let asked = @m.{$device}.msky130_fd_pr__nfet_01v8[{$value}]
    let missing = missing + (length(asked) ne length(time)) + (vecmax(abs(asked)) eq 0)
  end
end

* Check that the kicks are there and repeat
let sa = v(sump)
let sb = v(sumn)
let ra = v(xccca.rawp)
let rb = v(xccca.rawn)
let last_a = sa[n_mid,n_end]
let last_b = sb[n_mid,n_end]
let earlier_a = sa[n_first,n_mid]
let earlier_b = sb[n_first,n_mid]
let swing_a = vecmax(last_a) - vecmin(last_a)
let swing_b = vecmax(last_b) - vecmin(last_b)
let kick_mv = (swing_a + swing_b - abs(swing_a - swing_b))/2*1e3
let repeat_a = larger(larger(abs(vecmax(last_a) - vecmax(earlier_a)), abs(vecmin(last_a) - vecmin(earlier_a))), abs(sa[n_end] - sa[n_mid]))
let repeat_b = larger(larger(abs(vecmax(last_b) - vecmax(earlier_b)), abs(vecmin(last_b) - vecmin(earlier_b))), abs(sb[n_end] - sb[n_mid]))
let kick_repeat_mv = larger(repeat_a, repeat_b)*1e3
echo "kick_mv = $&kick_mv"
echo "kick_repeat_mv = $&kick_repeat_mv"
if kick_mv < 1000
  echo "no chop-edge kicks on the summing nodes"
  set failed = 1
end
if kick_repeat_mv > 5
  echo "the kicks still change between the last two chop periods"
  set failed = 1
end

* Currents into each summing node through every path that is not a capacitor
let element_a = pdrain(v(xccca.pseudoa), sa, @m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[id], @m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[ibd])
let element_b = pdrain(v(xccca.pseudob), sb, @m.xccca.xmrb1.msky130_fd_pr__pfet_01v8_lvt[id], @m.xccca.xmrb1.msky130_fd_pr__pfet_01v8_lvt[ibd])
let reset_n_a = -ndrain(sa, ra, @m.xccca.xmzan.msky130_fd_pr__nfet_01v8[id], @m.xccca.xmzan.msky130_fd_pr__nfet_01v8[ibd])
let reset_p_a = -pdrain(sa, ra, @m.xccca.xmzap.msky130_fd_pr__pfet_01v8_hvt[id], @m.xccca.xmzap.msky130_fd_pr__pfet_01v8_hvt[ibd])
let reset_n_b = -ndrain(sb, rb, @m.xccca.xmzbn.msky130_fd_pr__nfet_01v8[id], @m.xccca.xmzbn.msky130_fd_pr__nfet_01v8[ibd])
let reset_p_b = -pdrain(sb, rb, @m.xccca.xmzbp.msky130_fd_pr__pfet_01v8_hvt[id], @m.xccca.xmzbp.msky130_fd_pr__pfet_01v8_hvt[ibd])

* Integrate each path over the last two chop periods
let charges = vector(12)*0
let k = 0
foreach path element_a reset_n_a reset_p_a element_b reset_n_b reset_p_b
  let running = integ({$path})
  let charges[k] = running[n_end] - running[n_mid]
  let charges[k + 6] = running[n_mid] - running[n_first]
  let path_fc = charges[k]*1e15
  echo "charge_{$path}_fc = $&path_fc"
  let k = k + 1
end
let switches_a = charges[1] + charges[2]
let switches_b = charges[4] + charges[5]
let charge_a_fc = (charges[0] + switches_a)*1e15
let charge_b_fc = (charges[3] + switches_b)*1e15
echo "charge_a_fc = $&charge_a_fc"
echo "charge_b_fc = $&charge_b_fc"

* Compare the charge with the summing nodes' own common-mode drift
* The node voltages resolve a drift of a few microvolts per period at best, so
* only a drift above 50 uV per period must agree within a factor of 2.
let c_node = $c_node
let predicted_drift_uv = (charge_a_fc + charge_b_fc)/2*1e-15/c_node*1e6
let node_drift_uv = ((sa[n_end] + sb[n_end]) - (sa[n_mid] + sb[n_mid]))/2*1e6
echo "predicted_drift_uv = $&predicted_drift_uv"
echo "node_drift_uv = $&node_drift_uv"
if abs(predicted_drift_uv) > 50
  let ratio = node_drift_uv/predicted_drift_uv
  if ratio < 0.5
    echo "the summing nodes do not drift as the charge says"
    set failed = 1
  end
  if ratio > 2
    echo "the summing nodes do not drift as the charge says"
    set failed = 1
  end
end

* Compare the last two chop periods
* The element's midpoint settles over many periods (seconds at ss_cold), so
* its share is printed but only the switches' share must repeat.
let switch_change_pct = larger(abs(switches_a/(charges[7] + charges[8]) - 1), abs(switches_b/(charges[10] + charges[11]) - 1))*100
let element_change_fc = larger(abs(charges[0] - charges[6]), abs(charges[3] - charges[9]))*1e15
echo "switch_change_pct = $&switch_change_pct"
echo "element_change_fc = $&element_change_fc"
if switch_change_pct > 2
  echo "the switches' charge still changes between the last two chop periods"
  set failed = 1
end

* Integrate the replicas at each offset
let offsets = vector(11)*0
let switches_sweep_a = vector(11)*0
let switches_sweep_b = vector(11)*0
let element_sweep_a = vector(11)*0
let element_sweep_b = vector(11)*0
let raw_a = ra
let raw_b = rb
let sum_a = sa
let sum_b = sb
foreach side a b
  let k = 0
  foreach index $offsets
    let node = v(offset_{$side}{$index})
    let raw = raw_{$side}
    foreach value id ibd
      let missing = missing + (length(@m.xpaths_{$side}{$index}.xzn.msky130_fd_pr__nfet_01v8[{$value}]) ne length(time))
      let missing = missing + (length(@m.xpaths_{$side}{$index}.xzp.msky130_fd_pr__pfet_01v8_hvt[{$value}]) ne length(time))
      let missing = missing + (length(@m.xpaths_{$side}{$index}.xr1.msky130_fd_pr__pfet_01v8_lvt[{$value}]) ne length(time))
    end
    let paths = -ndrain(node, raw, @m.xpaths_{$side}{$index}.xzn.msky130_fd_pr__nfet_01v8[id], @m.xpaths_{$side}{$index}.xzn.msky130_fd_pr__nfet_01v8[ibd])
    let paths = paths - pdrain(node, raw, @m.xpaths_{$side}{$index}.xzp.msky130_fd_pr__pfet_01v8_hvt[id], @m.xpaths_{$side}{$index}.xzp.msky130_fd_pr__pfet_01v8_hvt[ibd])
    let running = integ(paths)
    let switches_sweep_{$side}[k] = running[n_end] - running[n_mid]
    let paths = pdrain(v(xpaths_{$side}{$index}.mid), node, @m.xpaths_{$side}{$index}.xr1.msky130_fd_pr__pfet_01v8_lvt[id], @m.xpaths_{$side}{$index}.xr1.msky130_fd_pr__pfet_01v8_lvt[ibd])
    let running = integ(paths)
    let element_sweep_{$side}[k] = running[n_end] - running[n_mid]
    let offsets[k] = node[0] - sum_{$side}[0]
    let k = k + 1
  end
end

echo "missing_currents = $&missing"
if missing > 0
  echo "an asked current is missing or zero throughout the run"
  set failed = 1
end

* Check the replicas at zero offset against the paths themselves
* The switches' replicas see exactly the real terminal voltages. The element's
* replica has the midpoint's wiring only lumped, so its sweep is moved to meet
* the element itself at zero offset.
let replica_error_pct = larger(abs(switches_sweep_a[8]/switches_a - 1), abs(switches_sweep_b[8]/switches_b - 1))*100
let element_replica_error_pct = larger(abs(element_sweep_a[8]/charges[0] - 1), abs(element_sweep_b[8]/charges[3] - 1))*100
echo "replica_error_pct = $&replica_error_pct"
echo "element_replica_error_pct = $&element_replica_error_pct"
if replica_error_pct > 1
  echo "the replicas do not reproduce the reset switches"
  set failed = 1
end
let k = 0
while k < 11
  let offset_mv = offsets[k]*1e3
  let switches_fc = (switches_sweep_a[k] + switches_sweep_b[k])/2*1e15
  let element_fc = (element_sweep_a[k] + element_sweep_b[k])/2*1e15
  echo "offset $&offset_mv mV: switches $&switches_fc fC, element $&element_fc fC per node and chop period"
  let k = k + 1
end

* Bound the steady charge per chop period
* Where the element's charge repeats, its midpoint has settled and its share is
* taken as measured. Elsewhere it adds at most its capacity either way, and the
* worse end is the switches' charge grown by the capacity.
let capacity = $capacity
let element_settled = 0
if element_change_fc < 0.05*larger(abs(charges[0]), abs(charges[3]))*1e15
  let element_settled = 1
end
echo "element_settled = $&element_settled"
if element_settled
  if element_replica_error_pct > 25
    echo "the replicas do not reproduce the settled bias element"
    set failed = 1
  end
end
let steady = vector(3)*0
let steady[0] = switches_a + capacity*direction(switches_a)
let steady[1] = switches_b + capacity*direction(switches_b)
if element_settled
  let steady[0] = switches_a + charges[0]
  let steady[1] = switches_b + charges[3]
end
let steady[2] = (steady[0] + steady[1])/2
let steady_a_fc = steady[0]*1e15
let steady_b_fc = steady[1]*1e15
let steady_cm_fc = steady[2]*1e15
echo "steady_a_fc = $&steady_a_fc"
echo "steady_b_fc = $&steady_b_fc"
echo "steady_cm_fc = $&steady_cm_fc"

* Turn the charge into a walk
* With the bias element's small-signal conductance alone each node settles
* where the element returns the charge, Q/(G T). The replicas give the offset
* where the net charge per period crosses zero, which counts the switches'
* exponential growth with the walk and, once settled, the element's own.
let g_a = $g_a
let g_b = $g_b
let walk_a_mv = steady[0]/(g_a*period)*1e3
let walk_b_mv = steady[1]/(g_b*period)*1e3
let cm_walk_bound_mv = steady[2]/((g_a + g_b)/2*period)*1e3
let cm_drift_frame_uv = steady[2]/2/c_node*1e6
let sweep_a = switches_sweep_a + element_settled*(element_sweep_a - element_sweep_a[8] + charges[0])
let sweep_b = switches_sweep_b + element_settled*(element_sweep_b - element_sweep_b[8] + charges[3])
let sweep_cm = (sweep_a + sweep_b)/2
let signs = (vector(2)*2 - 1)*(1 - element_settled)
let settled = vector(6)*0 + 1000
let j = 0
foreach sweep sweep_a sweep_b sweep_cm
  let m = 0
  while m < 2
    let q = {$sweep} + signs[m]*capacity
    let k = 0
    while k < 10
      if q[k] > 0
        if q[k + 1] <= 0
          if settled[j] = 1000
            let settled[j] = offsets[k] + (offsets[k + 1] - offsets[k])*q[k]/(q[k] - q[k + 1])
          end
        end
      end
      let k = k + 1
    end
    let j = j + 1
    let m = m + 1
  end
end
let k = 0
foreach node sump sumn common
  let low_mv = settled[k]*1e3
  let high_mv = settled[k + 1]*1e3
  echo "$node settles between $&low_mv and $&high_mv mV"
  let k = k + 2
end
let worst = vector(3)*0
let j = 0
while j < 3
  let low = settled[2*j]
  let high = settled[2*j + 1]
  let worst[j] = low
  if abs(high) > abs(low)
    let worst[j] = high
  end
  if larger(low, high) = 1000
    let worst[j] = 1000
  end
  let j = j + 1
end
let walk_settled_a_mv = worst[0]*1e3
let walk_settled_b_mv = worst[1]*1e3
let cm_walk_settled_mv = worst[2]*1e3
if worst[2] = 1000
  echo "the net charge does not cross zero between -250 mV and +100 mV"
  set failed = 1
end
if $failed
  echo "check failed: the walk figures are printed as 1000"
  let walk_a_mv = 1000
  let walk_b_mv = 1000
  let cm_walk_bound_mv = 1000
  let cm_drift_frame_uv = 1000
  let walk_settled_a_mv = 1000
  let walk_settled_b_mv = 1000
  let cm_walk_settled_mv = 1000
end
echo "walk_a_mv = $&walk_a_mv"
echo "walk_b_mv = $&walk_b_mv"
echo "cm_walk_bound_mv = $&cm_walk_bound_mv"
echo "cm_drift_frame_uv = $&cm_drift_frame_uv"
echo "walk_settled_a_mv = $&walk_settled_a_mv"
echo "walk_settled_b_mv = $&walk_settled_b_mv"
echo "cm_walk_settled_mv = $&cm_walk_settled_mv"
quit
.endc
.end
