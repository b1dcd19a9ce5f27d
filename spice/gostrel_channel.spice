* Gostrel audio output channel
.subckt gostrel_channel pd mclk c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 frame outp outn vdd vss

* Clock buffer and register delay
Xclock mclk mclk_i mclk_late vdd vss gostrel_clock

* Logic, co-simulated in Icarus
Ain [mclk_i mclk_late pd c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0] [d_mclk d_late d_pd d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] gostrel_logic_in
Alogic [d_mclk d_late d_pd d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [d_frame d_triclk d_mute d_reset d_hold d_chop d_b63 d_b62 d_b61 d_b60 d_b59 d_b58 d_b57 d_b56 d_b55 d_b54 d_b53 d_b52 d_b51 d_b50 d_b49 d_b48 d_b47 d_b46 d_b45 d_b44 d_b43 d_b42 d_b41 d_b40 d_b39 d_b38 d_b37 d_b36 d_b35 d_b34 d_b33 d_b32 d_b31 d_b30 d_b29 d_b28 d_b27 d_b26 d_b25 d_b24 d_b23 d_b22 d_b21 d_b20 d_b19 d_b18 d_b17 d_b16 d_b15 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] gostrel_logic_core
Aout [d_frame d_triclk d_mute d_reset d_hold d_chop d_b63 d_b62 d_b61 d_b60 d_b59 d_b58 d_b57 d_b56 d_b55 d_b54 d_b53 d_b52 d_b51 d_b50 d_b49 d_b48 d_b47 d_b46 d_b45 d_b44 d_b43 d_b42 d_b41 d_b40 d_b39 d_b38 d_b37 d_b36 d_b35 d_b34 d_b33 d_b32 d_b31 d_b30 d_b29 d_b28 d_b27 d_b26 d_b25 d_b24 d_b23 d_b22 d_b21 d_b20 d_b19 d_b18 d_b17 d_b16 d_b15 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [frame triclk mute reset hold chop b63 b62 b61 b60 b59 b58 b57 b56 b55 b54 b53 b52 b51 b50 b49 b48 b47 b46 b45 b44 b43 b42 b41 b40 b39 b38 b37 b36 b35 b34 b33 b32 b31 b30 b29 b28 b27 b26 b25 b24 b23 b22 b21 b20 b19 b18 b17 b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] gostrel_logic_out
* Give the input bridge one threshold and a short delay. With an undefined band and
* the default 1 ns delay, ngspice 45 dropped some input changes on their way to Icarus.
.model gostrel_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model gostrel_logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/gostrel_logic.vvp"]
.model gostrel_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* Estimated wire loads of the logic's outputs
Cwire_chop chop vss 60f $ chop line across the CCCA
Cwire_hold hold vss 60f $ hold line across the CCCA
Cwire_reset reset vss 100f $ reset runs to the CCCA and the filter
Cwire_mute mute vss 40f
Cwire_triclk triclk vss 40f

* Bias and references
Xbias pd ib_ccca ib_op1 ib_op2 ib_op3 ib_cmpa ib_cmpb vcm vdd vss gostrel_bias
Cwire_vcm vcm vss 150f $ VCM runs to every block

* Capacitive DAC and CCCA
Xcdac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56 b57 b58 b59 b60 b61 b62 b63 sump sumn vdd vss gostrel_cdac
Xccca sump sumn ccp ccn chop hold reset ib_ccca vcm vdd vss gostrel_ccca

* Loop filter, triangle and comparators
Xfilter ccp ccn outp outn lfp lfn reset ib_op1 ib_op2 vcm vdd vss gostrel_filter
Xtriangle triclk trip trin ib_op3 vcm vdd vss gostrel_triangle
Xcmpa lfp lfn trip trin pwma ib_cmpa vdd vss gostrel_comparator
Xcmpb lfn lfp trip trin pwmb ib_cmpb vdd vss gostrel_comparator
Cwire_ccp ccp vss 80f $ CCCA output to the filter
Cwire_ccn ccn vss 80f
Cwire_lfp lfp vss 60f $ filter output to both comparators
Cwire_lfn lfn vss 60f
Cwire_trip trip vss 60f $ triangle to both comparators
Cwire_trin trin vss 60f

* H-bridge
Xbridge pwma pwmb mute outp outn vdd vss gostrel_bridge
Cwire_outp outp vss 150f $ bridge output back to R_fb
Cwire_outn outn vss 150f
.ends gostrel_channel
