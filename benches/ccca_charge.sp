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


* Replicas of every path into the summing nodes
* Controlled sources sense each summing node, its gain capacitor's far plate,
* its raw output, the other side's nodes, the choppers' outputs and the reset
* lines, so the replicas load nothing. Each replica sees its summing node moved
* by a fixed DC offset from -250 mV to +100 mV, which maps the charge per chop
* period against a common-mode walk that leaves the waveforms' shape alone. The
* inner nodes carry every coupling that the drawn CCCA's extraction gives
* biasa1 to biasa3 and biasb1 to biasb3, with the other side's inner nodes taken
* to ground. The two subcircuits are generated: scripts/replica_caps.py writes
* them from build/extracted/gostrel_ccca_named.spice, to be pasted here again
* whenever the layout changes.
.subckt summing_paths_a node gain raw other_sum other_gain other_raw demp demn phase0 phase1 resetd resetb vdd vss
XZn node resetd raw vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMZAn
XZp node resetb raw vdd sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMZAp
XE1 node e1 e1 e1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA1
XE2 e1 node node node sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA2
XE3 e1 e2 e2 e2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA3
XE4 e2 e1 e1 e1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA4
XE5 e2 e3 e3 e3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA5
XE6 e3 e2 e2 e2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA6
XE7 e3 gain gain gain sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA7
XE8 gain e3 e3 e3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA8
C1 e1 e2 4.1f
C2 e1 e3 0.405f
C3 e1 demn 0.424f
C4 e1 demp 0.422f
C5 e1 gain 0.423f
C6 e1 phase0 0.422f
C7 e1 phase1 0.42f
C8 e1 raw 0.442f
C9 e1 resetb 2.84f
C10 e1 resetd 0.422f
C11 e1 node 1.5f
C12 e1 vdd 0.715f
C13 e1 vss 9.48f
C14 e2 e3 4.16f
C15 e2 demn 0.412f
C16 e2 demp 0.41f
C17 e2 gain 0.656f
C18 e2 phase0 0.412f
C19 e2 phase1 0.41f
C20 e2 raw 0.41f
C21 e2 resetb 1.07f
C22 e2 resetd 0.41f
C23 e2 node 0.565f
C24 e2 vdd 0.411f
C25 e2 vss 9.3f
C26 e3 vss 0.445f
C27 e3 demn 0.41f
C28 e3 demp 0.419f
C29 e3 gain 2.07f
C30 e3 phase0 0.421f
C31 e3 phase1 0.419f
C32 e3 raw 0.419f
C33 e3 resetb 0.9f
C34 e3 resetd 0.419f
C35 e3 node 0.419f
C36 e3 vdd 0.421f
C37 e3 vss 10.2f
.ends summing_paths_a

.subckt summing_paths_b node gain raw other_sum other_gain other_raw demp demn phase0 phase1 resetd resetb vdd vss
XZn node resetd raw vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMZBn
XZp node resetb raw vdd sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMZBp
XE1 node e1 e1 e1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRB1
XE2 e1 node node node sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRB2
XE3 e1 e2 e2 e2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRB3
XE4 e2 e1 e1 e1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRB4
XE5 e2 e3 e3 e3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRB5
XE6 e3 e2 e2 e2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRB6
XE7 e3 gain gain gain sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRB7
XE8 gain e3 e3 e3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRB8
C1 e3 vss 0.445f
C2 e1 e2 4.67f
C3 e1 e3 0.464f
C4 e1 demn 0.423f
C5 e1 demp 0.419f
C6 e1 gain 1.16f
C7 e1 other_gain 0.422f
C8 e1 phase0 0.421f
C9 e1 phase1 0.419f
C10 e1 raw 0.102f
C11 e1 other_raw 0.419f
C12 e1 vss 0.00157f
C13 e1 resetb 0.84f
C14 e1 resetd 0.42f
C15 e1 node 1.52f
C16 e1 other_sum 0.419f
C17 e1 vdd 0.452f
C18 e1 vss 11.5f
C19 e2 e3 3.19f
C20 e2 demn 0.413f
C21 e2 demp 0.409f
C22 e2 gain 3.34f
C23 e2 other_gain 0.412f
C24 e2 phase0 0.411f
C25 e2 phase1 0.409f
C26 e2 other_raw 0.409f
C27 e2 resetb 0.489f
C28 e2 resetd 0.409f
C29 e2 node 0.187f
C30 e2 other_sum 0.419f
C31 e2 vdd 0.41f
C32 e2 vss 10.1f
C33 e3 demn 0.41f
C34 e3 demp 0.406f
C35 e3 gain 5.26f
C36 e3 other_gain 0.414f
C37 e3 phase0 0.408f
C38 e3 phase1 0.406f
C39 e3 other_raw 0.406f
C40 e3 resetb 1.08f
C41 e3 resetd 0.407f
C42 e3 other_sum 0.419f
C43 e3 vdd 0.407f
C44 e3 vss 9.31f
.ends summing_paths_b

Ecopy_sump copy_suma 0 sump 0 1
Ecopy_sumn copy_sumb 0 sumn 0 1
Ecopy_gainp copy_gainp 0 xccca.gainp 0 1
Ecopy_gainn copy_gainn 0 xccca.gainn 0 1
Ecopy_rawp copy_rawa 0 xccca.rawp 0 1
Ecopy_rawn copy_rawb 0 xccca.rawn 0 1
Ecopy_demp copy_demp 0 xccca.demp 0 1
Ecopy_demn copy_demn 0 xccca.demn 0 1
Ecopy_phase0 copy_phase0 0 xccca.phase0 0 1
Ecopy_phase1 copy_phase1 0 xccca.phase1 0 1
Ecopy_resetd copy_resetd 0 xccca.resetd 0 1
Ecopy_resetb copy_resetb 0 xccca.resetb 0 1

* Side A: index 0 keeps the kit's threshold and checks the replica against the element itself
Voffset_a0 copy_suma offset_a0 0
Xpaths_a0 offset_a0 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Voffset_a1 copy_suma offset_a1 0.25
Voffset_a2 copy_suma offset_a2 0.15
Voffset_a3 copy_suma offset_a3 0.1
Voffset_a4 copy_suma offset_a4 0.05
Voffset_a5 copy_suma offset_a5 0.025
Voffset_a6 copy_suma offset_a6 0.01
Voffset_a7 copy_suma offset_a7 0
Voffset_a8 copy_suma offset_a8 -0.01
Voffset_a9 copy_suma offset_a9 -0.025
Voffset_a10 copy_suma offset_a10 -0.05
Voffset_a11 copy_suma offset_a11 -0.1
Xpaths_a1 offset_a1 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a2 offset_a2 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a3 offset_a3 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a4 offset_a4 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a5 offset_a5 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a6 offset_a6 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a7 offset_a7 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a8 offset_a8 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a9 offset_a9 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a10 offset_a10 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a
Xpaths_a11 offset_a11 copy_gainp copy_rawa copy_sumb copy_gainn copy_rawb copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_a

* Side B: index 0 keeps the kit's threshold and checks the replica against the element itself
Voffset_b0 copy_sumb offset_b0 0
Xpaths_b0 offset_b0 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Voffset_b1 copy_sumb offset_b1 0.25
Voffset_b2 copy_sumb offset_b2 0.15
Voffset_b3 copy_sumb offset_b3 0.1
Voffset_b4 copy_sumb offset_b4 0.05
Voffset_b5 copy_sumb offset_b5 0.025
Voffset_b6 copy_sumb offset_b6 0.01
Voffset_b7 copy_sumb offset_b7 0
Voffset_b8 copy_sumb offset_b8 -0.01
Voffset_b9 copy_sumb offset_b9 -0.025
Voffset_b10 copy_sumb offset_b10 -0.05
Voffset_b11 copy_sumb offset_b11 -0.1
Xpaths_b1 offset_b1 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b2 offset_b2 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b3 offset_b3 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b4 offset_b4 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b5 offset_b5 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b6 offset_b6 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b7 offset_b7 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b8 offset_b8 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b9 offset_b9 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b10 offset_b10 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b
Xpaths_b11 offset_b11 copy_gainn copy_rawb copy_suma copy_gainp copy_rawa copy_demp copy_demn copy_phase0 copy_phase1 copy_resetd copy_resetb vdd vss summing_paths_b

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
set periods = 8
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

* Shift the sped-up replicas by 0.1 V to learn the current's slope
let base = @m.xpaths_a7.xe1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let trial = base + 0.1
foreach dev 1 2 3 4 5 6 7 8
  foreach side a b
    foreach index $offsets
      alter @m.xpaths_{$side}{$index}.xe{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = trial
    end
  end
end

* Series conductance of a four-stage element at zero bias
* Each stage's two devices sit in parallel, and each device's gate and source
* stay together, so each stage conducts the sum of its two devices' gds.
define stages(g1, g2, g3, g4, g5, g6, g7, g8) 1/(1/(g1 + g2) + 1/(g3 + g4) + 1/(g5 + g6) + 1/(g7 + g8))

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

* Record the bias element's conductance at the operating point
let g_a = stages(@m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra2.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra3.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra4.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra5.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra6.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra7.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra8.msky130_fd_pr__pfet_01v8_lvt[gds])
let g_b = stages(@m.xccca.xmrb1.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmrb2.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmrb3.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmrb4.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmrb5.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmrb6.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmrb7.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmrb8.msky130_fd_pr__pfet_01v8_lvt[gds])
let bias_conductance_s = (g_a + g_b)/2
let bias_to_gmin = (g_a + g_b - abs(g_a - g_b))/2/$gmin
echo "bias_conductance_s = $&bias_conductance_s"
echo "bias_to_gmin = $&bias_to_gmin"
if bias_to_gmin < 1e3
  echo "bias element conductance within a factor 1000 of gmin"
  set failed = 1
end
let g_trial = stages(@m.xpaths_a7.xe1.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe2.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe3.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe4.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe5.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe6.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe7.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe8.msky130_fd_pr__pfet_01v8_lvt[gds])

* Speed the replicas up to settle within the run
* The inner nodes carry about 22 fF each, and below about 20 nS the element
* would take longer than the run to reach its periodic state. A threshold shift
* of every device in the replicas multiplies every channel current by one factor
* while the devices stay in weak inversion (at most about 0.15 V per stage here),
* so the net charge per period divided by that factor is the element's own. The
* factor is the ratio of the replica's conductance to the element's at the
* operating point, where both sit at zero bias. The junction currents are not
* sped up and are counted too small by the same factor; with every well junction
* at most one stage's drop from zero bias they stay far below the channel's. The
* speed-up also shortens the inner nodes' time constants against the chop
* period; the shift is zero where the element is already that fast.
let slope_per_v = ln(g_trial/g_a)/0.1
let target_s = 2e-8
let shift = 0
if g_a < target_s
  let shift = ln(target_s/g_a)/slope_per_v
end
let shifted = base + shift
echo "threshold_slope_per_v = $&slope_per_v"
echo "replica_shift_v = $&shift"
foreach dev 1 2 3 4 5 6 7 8
  foreach side a b
    foreach index $offsets
      alter @m.xpaths_{$side}{$index}.xe{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = shifted
    end
  end
end
op
let g_replica = stages(@m.xpaths_a7.xe1.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe2.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe3.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe4.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe5.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe6.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe7.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xpaths_a7.xe8.msky130_fd_pr__pfet_01v8_lvt[gds])
let g_main = stages(@m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra2.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra3.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra4.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra5.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra6.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra7.msky130_fd_pr__pfet_01v8_lvt[gds], @m.xccca.xmra8.msky130_fd_pr__pfet_01v8_lvt[gds])
let speedup = g_replica/g_main
echo "replica_speedup = $&speedup"
if speedup < 0.999
  echo "the threshold shift did not speed the replicas up"
  set failed = 1
end
set speedup = "$&speedup"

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
save sump sumn xccca.rawp xccca.rawn xccca.gainp xccca.gainn xccca.biasa1 xccca.biasb1
foreach dev xmra1 xmra2 xmrb1 xmrb2
  save @m.xccca.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id] @m.xccca.{$dev}.msky130_fd_pr__pfet_01v8_lvt[ibd]
end
save @m.xccca.xmzan.msky130_fd_pr__nfet_01v8[id] @m.xccca.xmzan.msky130_fd_pr__nfet_01v8[ibd]
save @m.xccca.xmzap.msky130_fd_pr__pfet_01v8_hvt[id] @m.xccca.xmzap.msky130_fd_pr__pfet_01v8_hvt[ibd]
save @m.xccca.xmzbn.msky130_fd_pr__nfet_01v8[id] @m.xccca.xmzbn.msky130_fd_pr__nfet_01v8[ibd]
save @m.xccca.xmzbp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xccca.xmzbp.msky130_fd_pr__pfet_01v8_hvt[ibd]
save copy_suma copy_sumb copy_rawa copy_rawb
foreach side a b
  foreach index 0 $offsets
    save offset_{$side}{$index} xpaths_{$side}{$index}.e1
    save @m.xpaths_{$side}{$index}.xzn.msky130_fd_pr__nfet_01v8[id] @m.xpaths_{$side}{$index}.xzn.msky130_fd_pr__nfet_01v8[ibd]
    save @m.xpaths_{$side}{$index}.xzp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xpaths_{$side}{$index}.xzp.msky130_fd_pr__pfet_01v8_hvt[ibd]
    save @m.xpaths_{$side}{$index}.xe1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpaths_{$side}{$index}.xe1.msky130_fd_pr__pfet_01v8_lvt[ibd]
    save @m.xpaths_{$side}{$index}.xe2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpaths_{$side}{$index}.xe2.msky130_fd_pr__pfet_01v8_lvt[ibd]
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
foreach device xccca.xmra1 xccca.xmra2 xccca.xmrb1 xccca.xmrb2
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

* Check that the element sees the chopped output across the gain capacitor
* At full scale the far plate swings about 0.45 V either side of the summing node.
let across_a = v(xccca.gainp) - sa
let across_b = v(xccca.gainn) - sb
let element_swing_mv = (vecmax(across_a[n_mid,n_end]) - vecmin(across_a[n_mid,n_end]))*1e3
echo "element_swing_mv = $&element_swing_mv"
if element_swing_mv < 600
  echo "the gain capacitor's far plate does not carry the chopped output"
  set failed = 1
end

* Currents into each summing node through every path that is not a capacitor
* The element meets the summing node at XMRA1's drain and XMRA2's gate, source
* and well, so its current in is XMRA2's drain current less XMRA1's.
let element_a = pdrain(v(xccca.biasa1), sa, @m.xccca.xmra2.msky130_fd_pr__pfet_01v8_lvt[id], @m.xccca.xmra2.msky130_fd_pr__pfet_01v8_lvt[ibd]) - pdrain(sa, v(xccca.biasa1), @m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[id], @m.xccca.xmra1.msky130_fd_pr__pfet_01v8_lvt[ibd])
let element_b = pdrain(v(xccca.biasb1), sb, @m.xccca.xmrb2.msky130_fd_pr__pfet_01v8_lvt[id], @m.xccca.xmrb2.msky130_fd_pr__pfet_01v8_lvt[ibd]) - pdrain(sb, v(xccca.biasb1), @m.xccca.xmrb1.msky130_fd_pr__pfet_01v8_lvt[id], @m.xccca.xmrb1.msky130_fd_pr__pfet_01v8_lvt[ibd])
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

* The switches' charge must repeat between the last two chop periods
let switch_change_pct = larger(abs(switches_a/(charges[7] + charges[8]) - 1), abs(switches_b/(charges[10] + charges[11]) - 1))*100
echo "switch_change_pct = $&switch_change_pct"
if switch_change_pct > 2
  echo "the switches' charge still changes between the last two chop periods"
  set failed = 1
end

* Currents into each replica's node, from the same formulas
define switch_in(node, raw, n_id, n_ibd, p_id, p_ibd) -ndrain(node, raw, n_id, n_ibd) - pdrain(node, raw, p_id, p_ibd)
define element_in(node, e1, id1, ibd1, id2, ibd2) pdrain(e1, node, id2, ibd2) - pdrain(node, e1, id1, ibd1)

* Check the replicas that keep the kit's threshold against the paths themselves
* Both start from the same operating point and see the same waveforms, so the
* element's charge must agree even where it has not settled. The element's error
* is taken against the larger side's charge, because one side's charge can sit
* near zero while the element settles.
let replica_switch = vector(2)*0
let replica_element = vector(2)*0
let k = 0
foreach side a b
  let node = v(offset_{$side}0)
  let raw = v(copy_raw{$side})
  let running = integ(switch_in(node, raw, @m.xpaths_{$side}0.xzn.msky130_fd_pr__nfet_01v8[id], @m.xpaths_{$side}0.xzn.msky130_fd_pr__nfet_01v8[ibd], @m.xpaths_{$side}0.xzp.msky130_fd_pr__pfet_01v8_hvt[id], @m.xpaths_{$side}0.xzp.msky130_fd_pr__pfet_01v8_hvt[ibd]))
  let replica_switch[k] = running[n_end] - running[n_mid]
  let running = integ(element_in(node, v(xpaths_{$side}0.e1), @m.xpaths_{$side}0.xe1.msky130_fd_pr__pfet_01v8_lvt[id], @m.xpaths_{$side}0.xe1.msky130_fd_pr__pfet_01v8_lvt[ibd], @m.xpaths_{$side}0.xe2.msky130_fd_pr__pfet_01v8_lvt[id], @m.xpaths_{$side}0.xe2.msky130_fd_pr__pfet_01v8_lvt[ibd]))
  let replica_element[k] = running[n_end] - running[n_mid]
  let k = k + 1
end
let replica_error_pct = larger(abs(replica_switch[0]/switches_a - 1), abs(replica_switch[1]/switches_b - 1))*100
let element_replica_error_pct = larger(abs(replica_element[0] - charges[0]), abs(replica_element[1] - charges[3]))/larger(abs(charges[0]), abs(charges[3]))*100
let main_fc = charges[0]*1e15
let replica_fc = replica_element[0]*1e15
echo "element charge into sump in the last period: $&main_fc fC, its replica $&replica_fc fC"
let main_fc = charges[3]*1e15
let replica_fc = replica_element[1]*1e15
echo "element charge into sumn in the last period: $&main_fc fC, its replica $&replica_fc fC"
echo "replica_error_pct = $&replica_error_pct"
echo "element_replica_error_pct = $&element_replica_error_pct"
if replica_error_pct > 1
  echo "the replicas do not reproduce the reset switches"
  set failed = 1
end
if element_replica_error_pct > 10
  echo "the replicas do not reproduce the bias element"
  set failed = 1
end

* Integrate the sped-up replicas at each offset
* The element's charge is divided by the speed-up, and its change between the
* last two periods is kept to show how far the replicas are from settled.
let offsets = vector(11)*0
let sweep_a = vector(11)*0
let sweep_b = vector(11)*0
let change_a = vector(11)*0
let change_b = vector(11)*0
let speedup = $speedup
foreach side a b
  let sum = v(copy_sum{$side})
  let raw = v(copy_raw{$side})
  let k = 0
  foreach index $offsets
    let node = v(offset_{$side}{$index})
    let running = integ(switch_in(node, raw, @m.xpaths_{$side}{$index}.xzn.msky130_fd_pr__nfet_01v8[id], @m.xpaths_{$side}{$index}.xzn.msky130_fd_pr__nfet_01v8[ibd], @m.xpaths_{$side}{$index}.xzp.msky130_fd_pr__pfet_01v8_hvt[id], @m.xpaths_{$side}{$index}.xzp.msky130_fd_pr__pfet_01v8_hvt[ibd]))
    let switch_charge = running[n_end] - running[n_mid]
    let running = integ(element_in(node, v(xpaths_{$side}{$index}.e1), @m.xpaths_{$side}{$index}.xe1.msky130_fd_pr__pfet_01v8_lvt[id], @m.xpaths_{$side}{$index}.xe1.msky130_fd_pr__pfet_01v8_lvt[ibd], @m.xpaths_{$side}{$index}.xe2.msky130_fd_pr__pfet_01v8_lvt[id], @m.xpaths_{$side}{$index}.xe2.msky130_fd_pr__pfet_01v8_lvt[ibd]))
    let element_last = running[n_end] - running[n_mid]
    let element_before = running[n_mid] - running[n_first]
    let sweep_{$side}[k] = switch_charge + element_last/speedup
    let change_{$side}[k] = (element_last - element_before)/speedup
    let offsets[k] = node[0] - sum[0]
    let k = k + 1
  end
end
let sweep_cm = (sweep_a + sweep_b)/2
let change_cm = (change_a + change_b)/2
let k = 0
while k < 11
  let offset_mv = offsets[k]*1e3
  let a_fc = sweep_a[k]*1e15
  let b_fc = sweep_b[k]*1e15
  let change_fc = change_cm[k]*1e15
  echo "offset $&offset_mv mV: $&a_fc fC into sump, $&b_fc fC into sumn per chop period, element change $&change_fc fC"
  let k = k + 1
end

* Find where each net charge per period crosses zero
* The charge falls as the node rises, so the crossing is where it turns from
* positive to negative. The change between the last two periods, over the local
* slope, says how far the crossing may still move.
let settled = vector(3)*0 + 1000
let unsettled = vector(3)*0 + 1000
let j = 0
foreach sweep sweep_a sweep_b sweep_cm
  let q = {$sweep}
  let dq = change_cm
  let k = 0
  while k < 10
    if q[k] > 0
      if q[k + 1] <= 0
        if settled[j] = 1000
          let settled[j] = offsets[k] + (offsets[k + 1] - offsets[k])*q[k]/(q[k] - q[k + 1])
          let slope = (q[k] - q[k + 1])/(offsets[k + 1] - offsets[k])
          let unsettled[j] = larger(abs(dq[k]), abs(dq[k + 1]))/slope
        end
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
let walk_settled_a_mv = settled[0]*1e3
let walk_settled_b_mv = settled[1]*1e3
let cm_walk_settled_mv = settled[2]*1e3
let replica_settle_mv = unsettled[2]*1e3
echo "replica_settle_mv = $&replica_settle_mv"
if settled[2] = 1000
  echo "the net charge does not cross zero between -250 mV and +100 mV"
  set failed = 1
end
if replica_settle_mv > 1
  echo "the replicas have not settled: the crossing may still move by more than 1 mV"
  set failed = 1
end
echo "missing_currents = $&missing"
if missing > 0
  echo "an asked current is missing or zero throughout the run"
  set failed = 1
end
if $failed
  echo "check failed: the walk figures are printed as 1000"
  let walk_settled_a_mv = 1000
  let walk_settled_b_mv = 1000
  let cm_walk_settled_mv = 1000
end
echo "walk_settled_a_mv = $&walk_settled_a_mv"
echo "walk_settled_b_mv = $&walk_settled_b_mv"
echo "cm_walk_settled_mv = $&cm_walk_settled_mv"
quit
.endc
.end
