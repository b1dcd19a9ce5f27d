Gostrel CCCA transfer, chop-edge loss and settling for the channel model

* Supply, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 10u

* Level timing
* Time runs in slots of 10 MCLK cycles, far beyond the CCCA's settling, and every
* slot opens with a one-cycle hold. Idle and reset take one slot. A code takes two:
* it arrives with the chopper in phase 0 and the chopper turns to phase 1 at the
* start of its second slot, so the chop edge meets the code held and settled. Idle
* follows every code and turns the chopper back. Bits and chop move 2 ns after the
* hold rises, as the logic orders them.
.param cycle=20.032n slot={10*cycle} start=100n edge=0.2n lag=2n
.param s1={start+1*slot+lag} s2={start+2*slot+lag} s3={start+3*slot+lag}
.param s4={start+4*slot+lag} s5={start+5*slot+lag} s6={start+6*slot+lag}
.param s7={start+7*slot+lag} s8={start+8*slot+lag} s9={start+9*slot+lag}
.param s10={start+10*slot+lag} s11={start+11*slot+lag} s12={start+12*slot+lag}
.param s13={start+13*slot+lag} s14={start+14*slot+lag} s15={start+15*slot+lag}
.param s16={start+16*slot+lag} s17={start+17*slot+lag} s18={start+18*slot+lag}
.param s19={start+19*slot+lag} s20={start+20*slot+lag} s21={start+21*slot+lag}
.param s22={start+22*slot+lag} s23={start+23*slot+lag} s24={start+24*slot+lag}
.param s25={start+25*slot+lag} s26={start+26*slot+lag} s27={start+27*slot+lag}
.param s28={start+28*slot+lag} s29={start+29*slot+lag} s30={start+30*slot+lag}
.param s31={start+31*slot+lag}

* Hold, reset and chop through 50 ohm
* Reset clears C_GAIN at idle code through slot 0, so the run starts settled
* whatever the operating point left on the summing-node bias element.
Vhold hold_source 0 PULSE(0 {vdd} {start} {edge} {edge} {cycle-edge} {slot})
Rhold hold_source hold 50
Vreset reset_source 0 PWL(0 {vdd} {start+slot} {vdd} {start+slot+edge} 0)
Rreset reset_source reset 50
Vchop chop_source 0 PULSE(0 {vdd} {s3} {edge} {edge} {slot-edge} {3*slot})
Rchop chop_source chop 50

* Element bits, register bit XOR chop
* Codes sit in slots 2, 5, 8 and on every third slot to 29, with m_c 32 28 24 20 12
* 8 4 0 16 16 and m_f 16 16 16 16 16 16 16 16 32 0, and idle (16, 16) everywhere
* else. Coarse groups g0 to g3 and fine half fa are on at idle. Each bit leaves its
* idle value for exactly one slot of every code: the first if the code turns its
* register bit, the second, under chop, if not. With the chopper stopped the
* summing-node bias element passes DC while a code is held (0.3 % FS over 2 us at
* ff_hot). The offset that a code leaves behind reads on the idle level after it
* and is taken off.
Vg0 g0_source 0 PWL(0 {vdd} {s3} {vdd} {s3+edge} 0 {s4} 0 {s4+edge} {vdd}
+ {s6} {vdd} {s6+edge} 0 {s7} 0 {s7+edge} {vdd} {s9} {vdd} {s9+edge} 0 {s10} 0 {s10+edge} {vdd}
+ {s12} {vdd} {s12+edge} 0 {s13} 0 {s13+edge} {vdd} {s15} {vdd} {s15+edge} 0 {s16} 0 {s16+edge} {vdd}
+ {s18} {vdd} {s18+edge} 0 {s19} 0 {s19+edge} {vdd} {s21} {vdd} {s21+edge} 0 {s22} 0 {s22+edge} {vdd}
+ {s23} {vdd} {s23+edge} 0 {s24} 0 {s24+edge} {vdd} {s27} {vdd} {s27+edge} 0 {s28} 0 {s28+edge} {vdd}
+ {s30} {vdd} {s30+edge} 0 {s31} 0 {s31+edge} {vdd})
Vg1 g1_source 0 PWL(0 {vdd} {s3} {vdd} {s3+edge} 0 {s4} 0 {s4+edge} {vdd}
+ {s6} {vdd} {s6+edge} 0 {s7} 0 {s7+edge} {vdd} {s9} {vdd} {s9+edge} 0 {s10} 0 {s10+edge} {vdd}
+ {s12} {vdd} {s12+edge} 0 {s13} 0 {s13+edge} {vdd} {s15} {vdd} {s15+edge} 0 {s16} 0 {s16+edge} {vdd}
+ {s18} {vdd} {s18+edge} 0 {s19} 0 {s19+edge} {vdd} {s20} {vdd} {s20+edge} 0 {s21} 0 {s21+edge} {vdd}
+ {s23} {vdd} {s23+edge} 0 {s24} 0 {s24+edge} {vdd} {s27} {vdd} {s27+edge} 0 {s28} 0 {s28+edge} {vdd}
+ {s30} {vdd} {s30+edge} 0 {s31} 0 {s31+edge} {vdd})
Vg2 g2_source 0 PWL(0 {vdd} {s3} {vdd} {s3+edge} 0 {s4} 0 {s4+edge} {vdd}
+ {s6} {vdd} {s6+edge} 0 {s7} 0 {s7+edge} {vdd} {s9} {vdd} {s9+edge} 0 {s10} 0 {s10+edge} {vdd}
+ {s12} {vdd} {s12+edge} 0 {s13} 0 {s13+edge} {vdd} {s15} {vdd} {s15+edge} 0 {s16} 0 {s16+edge} {vdd}
+ {s17} {vdd} {s17+edge} 0 {s18} 0 {s18+edge} {vdd} {s20} {vdd} {s20+edge} 0 {s21} 0 {s21+edge} {vdd}
+ {s23} {vdd} {s23+edge} 0 {s24} 0 {s24+edge} {vdd} {s27} {vdd} {s27+edge} 0 {s28} 0 {s28+edge} {vdd}
+ {s30} {vdd} {s30+edge} 0 {s31} 0 {s31+edge} {vdd})
Vg3 g3_source 0 PWL(0 {vdd} {s3} {vdd} {s3+edge} 0 {s4} 0 {s4+edge} {vdd}
+ {s6} {vdd} {s6+edge} 0 {s7} 0 {s7+edge} {vdd} {s9} {vdd} {s9+edge} 0 {s10} 0 {s10+edge} {vdd}
+ {s12} {vdd} {s12+edge} 0 {s13} 0 {s13+edge} {vdd} {s14} {vdd} {s14+edge} 0 {s15} 0 {s15+edge} {vdd}
+ {s17} {vdd} {s17+edge} 0 {s18} 0 {s18+edge} {vdd} {s20} {vdd} {s20+edge} 0 {s21} 0 {s21+edge} {vdd}
+ {s23} {vdd} {s23+edge} 0 {s24} 0 {s24+edge} {vdd} {s27} {vdd} {s27+edge} 0 {s28} 0 {s28+edge} {vdd}
+ {s30} {vdd} {s30+edge} 0 {s31} 0 {s31+edge} {vdd})
Vg4 g4_source 0 PWL(0 0 {s2} 0 {s2+edge} {vdd} {s3} {vdd} {s3+edge} 0
+ {s5} 0 {s5+edge} {vdd} {s6} {vdd} {s6+edge} 0 {s8} 0 {s8+edge} {vdd} {s9} {vdd} {s9+edge} 0
+ {s11} 0 {s11+edge} {vdd} {s12} {vdd} {s12+edge} 0 {s15} 0 {s15+edge} {vdd} {s16} {vdd} {s16+edge} 0
+ {s18} 0 {s18+edge} {vdd} {s19} {vdd} {s19+edge} 0 {s21} 0 {s21+edge} {vdd} {s22} {vdd} {s22+edge} 0
+ {s24} 0 {s24+edge} {vdd} {s25} {vdd} {s25+edge} 0 {s27} 0 {s27+edge} {vdd} {s28} {vdd} {s28+edge} 0
+ {s30} 0 {s30+edge} {vdd} {s31} {vdd} {s31+edge} 0)
Vg5 g5_source 0 PWL(0 0 {s2} 0 {s2+edge} {vdd} {s3} {vdd} {s3+edge} 0
+ {s5} 0 {s5+edge} {vdd} {s6} {vdd} {s6+edge} 0 {s8} 0 {s8+edge} {vdd} {s9} {vdd} {s9+edge} 0
+ {s12} 0 {s12+edge} {vdd} {s13} {vdd} {s13+edge} 0 {s15} 0 {s15+edge} {vdd} {s16} {vdd} {s16+edge} 0
+ {s18} 0 {s18+edge} {vdd} {s19} {vdd} {s19+edge} 0 {s21} 0 {s21+edge} {vdd} {s22} {vdd} {s22+edge} 0
+ {s24} 0 {s24+edge} {vdd} {s25} {vdd} {s25+edge} 0 {s27} 0 {s27+edge} {vdd} {s28} {vdd} {s28+edge} 0
+ {s30} 0 {s30+edge} {vdd} {s31} {vdd} {s31+edge} 0)
Vg6 g6_source 0 PWL(0 0 {s2} 0 {s2+edge} {vdd} {s3} {vdd} {s3+edge} 0
+ {s5} 0 {s5+edge} {vdd} {s6} {vdd} {s6+edge} 0 {s9} 0 {s9+edge} {vdd} {s10} {vdd} {s10+edge} 0
+ {s12} 0 {s12+edge} {vdd} {s13} {vdd} {s13+edge} 0 {s15} 0 {s15+edge} {vdd} {s16} {vdd} {s16+edge} 0
+ {s18} 0 {s18+edge} {vdd} {s19} {vdd} {s19+edge} 0 {s21} 0 {s21+edge} {vdd} {s22} {vdd} {s22+edge} 0
+ {s24} 0 {s24+edge} {vdd} {s25} {vdd} {s25+edge} 0 {s27} 0 {s27+edge} {vdd} {s28} {vdd} {s28+edge} 0
+ {s30} 0 {s30+edge} {vdd} {s31} {vdd} {s31+edge} 0)
Vg7 g7_source 0 PWL(0 0 {s2} 0 {s2+edge} {vdd} {s3} {vdd} {s3+edge} 0
+ {s6} 0 {s6+edge} {vdd} {s7} {vdd} {s7+edge} 0 {s9} 0 {s9+edge} {vdd} {s10} {vdd} {s10+edge} 0
+ {s12} 0 {s12+edge} {vdd} {s13} {vdd} {s13+edge} 0 {s15} 0 {s15+edge} {vdd} {s16} {vdd} {s16+edge} 0
+ {s18} 0 {s18+edge} {vdd} {s19} {vdd} {s19+edge} 0 {s21} 0 {s21+edge} {vdd} {s22} {vdd} {s22+edge} 0
+ {s24} 0 {s24+edge} {vdd} {s25} {vdd} {s25+edge} 0 {s27} 0 {s27+edge} {vdd} {s28} {vdd} {s28+edge} 0
+ {s30} 0 {s30+edge} {vdd} {s31} {vdd} {s31+edge} 0)
Rg0 g0_source g0 50
Rg1 g1_source g1 50
Rg2 g2_source g2 50
Rg3 g3_source g3 50
Rg4 g4_source g4 50
Rg5 g5_source g5 50
Rg6 g6_source g6 50
Rg7 g7_source g7 50

* Fine elements in two halves
Vfa fa_source 0 PWL(0 {vdd} {s3} {vdd} {s3+edge} 0 {s4} 0 {s4+edge} {vdd}
+ {s6} {vdd} {s6+edge} 0 {s7} 0 {s7+edge} {vdd} {s9} {vdd} {s9+edge} 0 {s10} 0 {s10+edge} {vdd}
+ {s12} {vdd} {s12+edge} 0 {s13} 0 {s13+edge} {vdd} {s15} {vdd} {s15+edge} 0 {s16} 0 {s16+edge} {vdd}
+ {s18} {vdd} {s18+edge} 0 {s19} 0 {s19+edge} {vdd} {s21} {vdd} {s21+edge} 0 {s22} 0 {s22+edge} {vdd}
+ {s24} {vdd} {s24+edge} 0 {s25} 0 {s25+edge} {vdd} {s27} {vdd} {s27+edge} 0 {s28} 0 {s28+edge} {vdd}
+ {s29} {vdd} {s29+edge} 0 {s30} 0 {s30+edge} {vdd})
Vfb fb_source 0 PWL(0 0 {s3} 0 {s3+edge} {vdd} {s4} {vdd} {s4+edge} 0
+ {s6} 0 {s6+edge} {vdd} {s7} {vdd} {s7+edge} 0 {s9} 0 {s9+edge} {vdd} {s10} {vdd} {s10+edge} 0
+ {s12} 0 {s12+edge} {vdd} {s13} {vdd} {s13+edge} 0 {s15} 0 {s15+edge} {vdd} {s16} {vdd} {s16+edge} 0
+ {s18} 0 {s18+edge} {vdd} {s19} {vdd} {s19+edge} 0 {s21} 0 {s21+edge} {vdd} {s22} {vdd} {s22+edge} 0
+ {s24} 0 {s24+edge} {vdd} {s25} {vdd} {s25+edge} 0 {s26} 0 {s26+edge} {vdd} {s27} {vdd} {s27+edge} 0
+ {s30} 0 {s30+edge} {vdd} {s31} {vdd} {s31+edge} 0)
Rfa fa_source fa 50
Rfb fb_source fb 50

Xdac g0 g0 g0 g0 g1 g1 g1 g1 g2 g2 g2 g2 g3 g3 g3 g3
+ g4 g4 g4 g4 g5 g5 g5 g5 g6 g6 g6 g6 g7 g7 g7 g7
+ fa fa fa fa fa fa fa fa fa fa fa fa fa fa fa fa
+ fb fb fb fb fb fb fb fb fb fb fb fb fb fb fb fb
+ sump sumn vdd vss gostrel_cdac

Xccca sump sumn outp outn chop hold reset ibias vcm vdd vss gostrel_ccca

* Filter input resistors, five 48 kohm units a side, returned to VCM
XRP1 outp rp1 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRP4 rp3 rp4 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRP5 rp4 vcm vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN1 outn rn1 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN4 rn3 rn4 vss sky130_fd_pr__res_high_po W=0.35 L=47.3
XRN5 rn4 vcm vss sky130_fd_pr__res_high_po W=0.35 L=47.3
Cload_p outp vss 0.3p
Cload_n outn vss 0.3p

* Keep gmin far below the summing-node bias conductance
.option gmin=1e-18

.control
let cycle = 20.032e-9
let slot = 10*cycle
let start = 100e-9
let stop = start + 32*slot
save outp outn sump sumn xccca.rawp xccca.rawn vdd
tran 1n $&stop 0 1n
rusage totiter

let supply = v(vdd)[0]
let out = v(outp) - v(outn)
let raw = v(xccca.rawn) - v(xccca.rawp)
let frame_s = 65*cycle
echo "frame_s = $&frame_s"

* Check the reset state at the end of slot 0
let reset_end = start + slot - 1e-9
meas tran sum_p find v(sump) at=$&reset_end
meas tran raw_p find v(xccca.rawp) at=$&reset_end
meas tran sum_n find v(sumn) at=$&reset_end
meas tran raw_n find v(xccca.rawn) at=$&reset_end
let reset_residual_mv = 1e3*max(abs(sum_p - raw_p), abs(sum_n - raw_n))
echo "reset_residual_mv = $&reset_residual_mv"

* Check that idle holds still after reset
let early_from = start + slot + 100e-9
let early_to = start + slot + 140e-9
meas tran idle_early avg out from=$&early_from to=$&early_to

* Average the last 40 ns of the first slot of every level
* Codes also report the chop edge that opens their second slot: the level settled
* in phase 1 over its last 40 ns, the 40 ns before, and the area between the
* output and that level from the edge's hold to the end of the slot.
compose mc values 16 16 32 16 28 16 24 16 20 16 12 16 8 16 4 16 0 16 16 16 16 16
compose mf values 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 32 16 0 16
compose first values 0 1 2 4 5 7 8 10 11 13 14 16 17 19 20 22 23 25 26 28 29 31
let k = 1
while k <= 21
  let from = start + (first[k] + 1)*slot - 41e-9
  let to = start + (first[k] + 1)*slot - 1e-9
  meas tran level_out avg out from=$&from to=$&to
  meas tran level_raw avg raw from=$&from to=$&to
  let level_mc = mc[k]
  let level_mf = mf[k]
  echo "ccca_level = $&level_mc $&level_mf $&level_out $&level_raw"
  if k = 1
    let idle_moved_v = level_out - idle_early
    echo "idle_moved_v = $&idle_moved_v"
  end
  let level_out = 1e9
  let level_raw = 1e9
  if k % 2 = 0
    let edge_from = start + (first[k] + 1)*slot
    let end_to = start + (first[k] + 2)*slot - 1e-9
    let late_from = end_to - 40e-9
    let earlier_from = end_to - 80e-9
    meas tran after_out avg out from=$&late_from to=$&end_to
    meas tran earlier_out avg out from=$&earlier_from to=$&late_from
    meas tran edge_area integ out from=$&edge_from to=$&end_to
    let dip_vs = edge_area - after_out*(end_to - edge_from)
    echo "ccca_chop = $&level_mc $&level_mf $&after_out $&earlier_out $&dip_vs"
    let after_out = 1e9
    let earlier_out = 1e9
    let edge_area = 1e9
  end
  let k = k + 1
end

* Time the 0 to +FS step after the hold opens
* The error falls from 10 % to 1 % of the step in ln(10) time constants, which
* leaves out the slewing and charge sharing at the start.
let step_from = start + 2*slot - 41e-9
let step_to = start + 2*slot - 1e-9
let final_from = start + 3*slot - 41e-9
let final_to = start + 3*slot - 1e-9
meas tran before avg out from=$&step_from to=$&step_to
meas tran final avg out from=$&final_from to=$&final_to
let release = start + 2*slot + cycle
let ten = final - 0.1*(final - before)
let one = final - 0.01*(final - before)
meas tran cross_ten when out=$&ten rise=last from=$&release to=$&final_to
meas tran cross_one when out=$&one rise=last from=$&release to=$&final_to
let tau = (cross_one - cross_ten)/ln(10)
let settle_one_ns = (cross_one - release)*1e9
echo "ccca_step_v = $&before $&final"
echo "ccca_one_pct_ns = $&settle_one_ns"
echo "ccca_tau_s = $&tau"
echo "supply_v = $&supply"
quit
.endc
.end
