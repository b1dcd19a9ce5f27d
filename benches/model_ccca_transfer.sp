Gostrel CCCA static transfer and settling for the channel model

* Supply, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 10u

* Level timing
* Each code is held for 14 MCLK cycles, far beyond the CCCA's settling, and each
* change comes 2 ns after a one-cycle hold, as the logic orders them.
.param cycle=20.032n level={14*cycle} start=100n edge=0.2n lag=2n
.param t1={start+1*level+lag} t2={start+2*level+lag} t3={start+3*level+lag}
.param t4={start+4*level+lag} t5={start+5*level+lag} t6={start+6*level+lag}
.param t7={start+7*level+lag} t8={start+8*level+lag} t9={start+9*level+lag}
.param t10={start+10*level+lag} t11={start+11*level+lag} t12={start+12*level+lag}
.param t13={start+13*level+lag} t14={start+14*level+lag} t15={start+15*level+lag}
.param t16={start+16*level+lag} t17={start+17*level+lag} t18={start+18*level+lag}
.param t19={start+19*level+lag} t20={start+20*level+lag} t21={start+21*level+lag}

* Hold, reset and chop through 50 ohm
* Reset clears C_GAIN at idle code through level 0, so the run starts settled
* whatever the operating point left on the summing-node bias element. The chopper
* stays in phase 0.
Vhold hold_source 0 PULSE(0 {vdd} {start} {edge} {edge} {cycle-edge} {level})
Rhold hold_source hold 50
Vreset reset_source 0 PWL(0 {vdd} {start+level} {vdd} {start+level+edge} 0)
Rreset reset_source reset 50
Rchop vss chop 50

* Coarse elements in groups of four
* Levels 0 to 21 hold m_c 16 16 32 16 28 16 24 16 20 16 12 16 8 16 4 16 0 16 16 16 16 16
* and m_f 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 32 16 0 16. Idle
* follows every other code, because with the chopper stopped the summing-node
* bias element passes DC while a code is held (0.3 % FS over 2 us at ff_hot),
* which the chopper cancels in operation. The offset that a code leaves behind
* reads on the idle level after it and is taken off.
Vg0 g0_source 0 PWL(0 {vdd} {t16} {vdd} {t16+edge} 0 {t17} 0 {t17+edge} {vdd})
Vg1 g1_source 0 PWL(0 {vdd} {t14} {vdd} {t14+edge} 0 {t15} 0 {t15+edge} {vdd}
+ {t16} {vdd} {t16+edge} 0 {t17} 0 {t17+edge} {vdd})
Vg2 g2_source 0 PWL(0 {vdd} {t12} {vdd} {t12+edge} 0 {t13} 0 {t13+edge} {vdd}
+ {t14} {vdd} {t14+edge} 0 {t15} 0 {t15+edge} {vdd} {t16} {vdd} {t16+edge} 0
+ {t17} 0 {t17+edge} {vdd})
Vg3 g3_source 0 PWL(0 {vdd} {t10} {vdd} {t10+edge} 0 {t11} 0 {t11+edge} {vdd}
+ {t12} {vdd} {t12+edge} 0 {t13} 0 {t13+edge} {vdd} {t14} {vdd} {t14+edge} 0
+ {t15} 0 {t15+edge} {vdd} {t16} {vdd} {t16+edge} 0 {t17} 0 {t17+edge} {vdd})
Vg4 g4_source 0 PWL(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd}
+ {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t8} 0 {t8+edge} {vdd}
+ {t9} {vdd} {t9+edge} 0)
Vg5 g5_source 0 PWL(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd}
+ {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0)
Vg6 g6_source 0 PWL(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd}
+ {t5} {vdd} {t5+edge} 0)
Vg7 g7_source 0 PWL(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0)
Rg0 g0_source g0 50
Rg1 g1_source g1 50
Rg2 g2_source g2 50
Rg3 g3_source g3 50
Rg4 g4_source g4 50
Rg5 g5_source g5 50
Rg6 g6_source g6 50
Rg7 g7_source g7 50

* Fine elements in two halves
Vfa fa_source 0 PWL(0 {vdd} {t20} {vdd} {t20+edge} 0 {t21} 0 {t21+edge} {vdd})
Vfb fb_source 0 PWL(0 0 {t18} 0 {t18+edge} {vdd} {t19} {vdd} {t19+edge} 0)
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
let level = 14*cycle
let start = 100e-9
let stop = start + 22*level
save outp outn sump sumn xccca.rawp xccca.rawn vdd
tran 1n $&stop 0 1n
rusage totiter

let supply = v(vdd)[0]
let out = v(outp) - v(outn)
let raw = v(xccca.rawn) - v(xccca.rawp)

* Check the reset state at the end of level 0
let reset_end = start + level - 1e-9
meas tran sum_p find v(sump) at=$&reset_end
meas tran raw_p find v(xccca.rawp) at=$&reset_end
meas tran sum_n find v(sumn) at=$&reset_end
meas tran raw_n find v(xccca.rawn) at=$&reset_end
let reset_residual_mv = 1e3*max(abs(sum_p - raw_p), abs(sum_n - raw_n))
echo "reset_residual_mv = $&reset_residual_mv"

* Check that idle holds still after reset
let early_from = start + level + 100e-9
let early_to = start + level + 140e-9
meas tran idle_early avg out from=$&early_from to=$&early_to

* Average the last 40 ns of every level
compose mc values 16 16 32 16 28 16 24 16 20 16 12 16 8 16 4 16 0 16 16 16 16 16
compose mf values 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 32 16 0 16
let k = 1
while k <= 21
  let from = start + (k + 1)*level - 41e-9
  let to = start + (k + 1)*level - 1e-9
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
  let k = k + 1
end

* Time the 0 to +FS step after the hold opens
* The error falls from 10 % to 1 % of the step in ln(10) time constants, which
* leaves out the slewing and charge sharing at the start.
let step_from = start + 2*level - 41e-9
let step_to = start + 2*level - 1e-9
let final_from = start + 3*level - 41e-9
let final_to = start + 3*level - 1e-9
meas tran before avg out from=$&step_from to=$&step_to
meas tran final avg out from=$&final_from to=$&final_to
let release = start + 2*level + cycle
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
