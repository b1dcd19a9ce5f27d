Gostrel loop filter transfer for the class-D loop margin

.include spice/gostrel_filter.spice

* Supply and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}

* Load the filter outputs with both comparators
* The triangle stands 0.1 V from the crossing, so both comparators have decided
* and the operating point has no balanced high-gain node.
.subckt comparator_load lfp lfn vcm vdd vss
Ibiasa vdd iba 10u
Ibiasb vdd ibb 10u
Vtrip trip_source vcm 0.1
Vtrin vcm trin_source 0.1
Rtrip trip_source trip 50
Rtrin trin_source trin 50
Xcmpa lfp lfn trip trin pwma iba vdd vss gostrel_comparator
Xcmpb lfn lfp trip trin pwmb ibb vdd vss gostrel_comparator
Cwire_lfp lfp vss 60f
Cwire_lfn lfn vss 60f
.ends comparator_load

* Close each integrator at DC only
* Two integrators rail open loop. A path from the filter outputs back to the
* bridge inputs would also close the common mode into integrator 1, which the
* bridge does not, and a short across an integrating capacitor ties each
* amplifier's input common mode to its output. From either the solver settles
* with every amplifier off. A 1 MH inductor in series with 10 Mohm across each
* integrating capacitor sets a DC gain of about 40 instead, leaves the input
* common mode to the resistors, and is open above a few hertz.
.subckt filter_dc_closed inp inn fbp fbn lfp lfn vcm vdd vss
Ib1 vdd ib1 10u
Ib2 vdd ib2 10u
Rreset vss reset 50
Xnetwork inp inn fbp fbn s1p s1n o1p o1n s2p s2n lfp lfn reset vdd vss gostrel_filter_network
Xamp1 s1p s1n o1p o1n ib1 vcm vdd vss gostrel_opamp
Xamp2 s2p s2n lfp lfn ib2 vcm vdd vss gostrel_opamp
Ldc1p s1p dc1p 1meg
Ldc1n s1n dc1n 1meg
Ldc2p s2p dc2p 1meg
Ldc2n s2n dc2n 1meg
Rdc1p dc1p o1n 10meg
Rdc1n dc1n o1p 10meg
Rdc2p dc2p lfn 10meg
Rdc2n dc2n lfp 10meg
.ends filter_dc_closed

* Drive at the bridge inputs, CCCA outputs held at VCM through 50 ohm
Rccp vcm ccp 50
Rccn vcm ccn 50
Vdrvp drvp vcm dc 0 ac 0.5
Vdrvn drvn vcm dc 0 ac -0.5
Rdrvp drvp fbp 2
Rdrvn drvn fbn 2
Xfilter ccp ccn fbp fbn lfp lfn vcm vdd vss filter_dc_closed
Xload lfp lfn vcm vdd vss comparator_load

* Drive at the CCCA outputs, bridge inputs held at VCM through a switch's 2 ohm
Vinp inp_source vcm dc 0 ac 0.5
Vinn inn_source vcm dc 0 ac -0.5
Rinp inp_source inp 50
Rinn inn_source inn 50
Rfbip vcm fbip 2
Rfbin vcm fbin 2
Xfilteri inp inn fbip fbin lfip lfin vcm vdd vss filter_dc_closed
Xloadi lfip lfin vcm vdd vss comparator_load

.control
op

* Check that every amplifier output sits near VCM
* An integrator left on a rail by a failed operating point would still give a
* transfer, from a wrong bias.
let worst_dc_mv = 0
foreach node lfp lfn lfip lfin xfilter.o1p xfilter.o1n xfilteri.o1p xfilteri.o1n xfilter.s1p xfilter.s1n
  let deviation = 1000*abs(v($node) - v(vcm))
  if deviation > worst_dc_mv
    let worst_dc_mv = deviation
  end
end
echo "filter_dc_mv = $&worst_dc_mv"

ac dec 40 1k 100meg

* Transfer from the bridge inputs to the filter outputs
let h = (v(lfp) - v(lfn))/(v(fbp) - v(fbn))
let h_re = real(h)
let h_im = imag(h)
set wr_singlescale
set wr_vecnames
wrdata loop_transfer.txt h_re h_im

* Ratio of the CCCA and bridge transfers, R_fb/R_in where the integrators dominate
let h_in = (v(lfip) - v(lfin))/(v(inp) - v(inn))
let ratio = mag(h_in/h)
meas ac dc_ratio find ratio at=10k
echo "loop_dc_ratio = $&dc_ratio"
quit
.endc
.end
