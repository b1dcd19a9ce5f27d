Gostrel loop filter stability

.include spice/gostrel_filter.spice
.include spice/gostrel_triangle.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* Load the filter outputs with both comparators
* Hold the triangle away from the crossing so that both comparators have decided,
* as they have for most of each period, and the operating point has no
* balanced high-gain node.
.subckt comparator_load lfp lfn vcm vdd vss
Ibiasa vdd iba 10u
Ibiasb vdd ibb 10u
Vtrip trip vcm 0.1
Vtrin vcm trin 0.1
Xcmpa lfp lfn trip trin pwma iba vdd vss gostrel_comparator
Xcmpb lfn lfp trip trin pwmb ibb vdd vss gostrel_comparator
Cwire_lfp lfp vss 60f
Cwire_lfn lfn vss 60f
.ends comparator_load

* Break the loops on copies of the product's filter network
* Each copy holds both amplifiers. The CCCA and bridge ends of the resistors are
* held at VCM, as the held CCCA output and the bridge switches are low impedance
* at the amplifier crossovers.

* Inject a voltage at the first integrator inputs
Ib1a vdd ib1a 10u
Ib2a vdd ib2a 10u
Xneta vcm vcm vcm vcm sap san oap oan s2ap s2an lfap lfan 0 vdd 0 gostrel_filter_network
Xamp1a aap aan oap oan ib1a vcm vdd 0 gostrel_opamp
Xamp2a s2ap s2an lfap lfan ib2a vcm vdd 0 gostrel_opamp
Xloada lfap lfan vcm vdd 0 comparator_load
Vinjap sap aap dc 0 ac -0.5
Vinjan san aan dc 0 ac 0.5

* Inject a current at the first integrator inputs
Ib1ai vdd ib1ai 10u
Ib2ai vdd ib2ai 10u
Xnetai vcm vcm vcm vcm saip sain oaip oain s2aip s2ain lfaip lfain 0 vdd 0 gostrel_filter_network
Xamp1ai aaip aain oaip oain ib1ai vcm vdd 0 gostrel_opamp
Xamp2ai s2aip s2ain lfaip lfain ib2ai vcm vdd 0 gostrel_opamp
Xloadai lfaip lfain vcm vdd 0 comparator_load
Vyaip saip jaip 0
Vyain sain jain 0
Vxaip jaip aaip 0
Vxain jain aain 0
Iinjaip 0 jaip dc 0 ac 0.5
Iinjain 0 jain dc 0 ac -0.5

* Drive the first integrator outputs in common mode, loop closed
Ib1ac vdd ib1ac 10u
Ib2ac vdd ib2ac 10u
Xnetac vcm vcm vcm vcm sacp sacn oacp oacn s2acp s2acn lfacp lfacn 0 vdd 0 gostrel_filter_network
Xamp1ac sacp sacn oacp oacn ib1ac vcm vdd 0 gostrel_opamp
Xamp2ac s2acp s2acn lfacp lfacn ib2ac vcm vdd 0 gostrel_opamp
Xloadac lfacp lfacn vcm vdd 0 comparator_load
Icmacp 0 oacp dc 0 ac 0.5
Icmacn 0 oacn dc 0 ac 0.5

* Drive the first integrator outputs in common mode, loop with its control node grounded for AC
Ib1ao vdd ib1ao 10u
Ib2ao vdd ib2ao 10u
Xnetao vcm vcm vcm vcm saop saon oaop oaon s2aop s2aon lfaop lfaon 0 vdd 0 gostrel_filter_network
Xamp1ao saop saon oaop oaon ib1ao vcm vdd 0 gostrel_opamp
Xamp2ao s2aop s2aon lfaop lfaon ib2ao vcm vdd 0 gostrel_opamp
Xloadao lfaop lfaon vcm vdd 0 comparator_load
Icmaop 0 oaop dc 0 ac 0.5
Icmaon 0 oaon dc 0 ac 0.5
Ckillao xamp1ao.cmc vdd 1

* Inject a voltage at the second integrator inputs
Ib1b vdd ib1b 10u
Ib2b vdd ib2b 10u
Xnetb vcm vcm vcm vcm s1bp s1bn o1bp o1bn sbp sbn obp obn 0 vdd 0 gostrel_filter_network
Xamp1b s1bp s1bn o1bp o1bn ib1b vcm vdd 0 gostrel_opamp
Xamp2b abp abn obp obn ib2b vcm vdd 0 gostrel_opamp
Xloadb obp obn vcm vdd 0 comparator_load
Vinjbp sbp abp dc 0 ac -0.5
Vinjbn sbn abn dc 0 ac 0.5

* Inject a current at the second integrator inputs
Ib1bi vdd ib1bi 10u
Ib2bi vdd ib2bi 10u
Xnetbi vcm vcm vcm vcm s1bip s1bin o1bip o1bin sbip sbin obip obin 0 vdd 0 gostrel_filter_network
Xamp1bi s1bip s1bin o1bip o1bin ib1bi vcm vdd 0 gostrel_opamp
Xamp2bi abip abin obip obin ib2bi vcm vdd 0 gostrel_opamp
Xloadbi obip obin vcm vdd 0 comparator_load
Vybip sbip jbip 0
Vybin sbin jbin 0
Vxbip jbip abip 0
Vxbin jbin abin 0
Iinjbip 0 jbip dc 0 ac 0.5
Iinjbin 0 jbin dc 0 ac -0.5

* Drive the second integrator outputs in common mode, loop closed
Ib1bc vdd ib1bc 10u
Ib2bc vdd ib2bc 10u
Xnetbc vcm vcm vcm vcm s1bcp s1bcn o1bcp o1bcn sbcp sbcn obcp obcn 0 vdd 0 gostrel_filter_network
Xamp1bc s1bcp s1bcn o1bcp o1bcn ib1bc vcm vdd 0 gostrel_opamp
Xamp2bc sbcp sbcn obcp obcn ib2bc vcm vdd 0 gostrel_opamp
Xloadbc obcp obcn vcm vdd 0 comparator_load
Icmbcp 0 obcp dc 0 ac 0.5
Icmbcn 0 obcn dc 0 ac 0.5

* Drive the second integrator outputs in common mode, loop with its control node grounded for AC
Ib1bo vdd ib1bo 10u
Ib2bo vdd ib2bo 10u
Xnetbo vcm vcm vcm vcm s1bop s1bon o1bop o1bon sbop sbon obop obon 0 vdd 0 gostrel_filter_network
Xamp1bo s1bop s1bon o1bop o1bon ib1bo vcm vdd 0 gostrel_opamp
Xamp2bo sbop sbon obop obon ib2bo vcm vdd 0 gostrel_opamp
Xloadbo obop obon vcm vdd 0 comparator_load
Icmbop 0 obop dc 0 ac 0.5
Icmbon 0 obon dc 0 ac 0.5
Ckillbo xamp2bo.cmc vdd 1

* Inject a voltage at the triangle integrator inputs
Ibc vdd ibc 10u
Xc acp acn ocp ocn ibc vcm vdd 0 gostrel_opamp
Vinjcp scp acp dc 0 ac -0.5
Vinjcn scn acn dc 0 ac 0.5
Xnettc vcm vcm scp scn ocp ocn 0 gostrel_triangle_network
XCloadcp ocp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadcn ocn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Inject a current at the triangle integrator inputs
Ibci vdd ibci 10u
Xci acip acin ocip ocin ibci vcm vdd 0 gostrel_opamp
Vycip scip jcip 0
Vycin scin jcin 0
Vxcip jcip acip 0
Vxcin jcin acin 0
Iinjcip 0 jcip dc 0 ac 0.5
Iinjcin 0 jcin dc 0 ac -0.5
Xnettci vcm vcm scip scin ocip ocin 0 gostrel_triangle_network
XCloadcip ocip 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadcin ocin 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Drive the triangle integrator outputs in common mode, loop closed
Ibcc vdd ibcc 10u
Xcc sccp sccn occp occn ibcc vcm vdd 0 gostrel_opamp
Icmccp 0 occp dc 0 ac 0.5
Icmccn 0 occn dc 0 ac 0.5
Xnettcc vcm vcm sccp sccn occp occn 0 gostrel_triangle_network
XCloadccp occp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadccn occn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Drive the triangle integrator outputs in common mode, loop with its control node grounded for AC
Ibco vdd ibco 10u
Xco scop scon ocop ocon ibco vcm vdd 0 gostrel_opamp
Icmcop 0 ocop dc 0 ac 0.5
Icmcon 0 ocon dc 0 ac 0.5
Ckillco xco.cmc vdd 1
Xnettco vcm vcm scop scon ocop ocon 0 gostrel_triangle_network
XCloadcop ocop 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadcon ocon 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Close the class-D loop through an ideal PWM gain of 2
Ibf1 vdd ibf1 10u
Ibf2 vdd ibf2 10u
Xfilter vcm vcm fbp fbn lfp lfn 0 ibf1 ibf2 vcm vdd 0 gostrel_filter
Xloadf lfp lfn vcm vdd 0 comparator_load
Epwmp pwmp vcm lfp lfn 1
Epwmn pwmn vcm lfn lfp 1
Vclassdp fbp pwmp dc 0 ac 0.5
Vclassdn fbn pwmn dc 0 ac -0.5

.ac dec 40 10k 1g

.control

* Check that every amplifier output sits at VCM
* An amplifier with no DC feedback here that sat on a rail would still print a
* loop gain, from a wrong operating point.
op
let worst_dc_mv = 0
foreach node oap oan lfap lfan oaip oain lfaip lfain oacp oacn lfacp lfacn oaop oaon lfaop lfaon o1bp o1bn obp obn o1bip o1bin obip obin o1bcp o1bcn obcp obcn o1bop o1bon obop obon ocp ocn ocip ocin occp occn ocop ocon lfp lfn
  let deviation = 1000 * abs(v($node) - v(vcm))
  if deviation > worst_dc_mv
    let worst_dc_mv = deviation
  end
end
echo "worst_dc_mv = $&worst_dc_mv"
if worst_dc_mv > 50
  echo "error: an amplifier output is more than 50 mV from VCM"
  quit 1
end

run

* Combine both injections into each differential loop gain
let pm_deg = 360
let tva = -(v(sap) - v(san)) / (v(aap) - v(aan))
let tia = -(i(Vyaip) - i(Vyain)) / (i(Vxaip) - i(Vxain))
let ta = (tva * tia - 1) / (tva + tia + 2)
let ma = db(ta)
let pa = 180 / pi * cph(ta)
meas ac ugf_a when ma=0 fall=1
meas ac ph_a find pa at=ugf_a
let pm_a = 180 + ph_a
if pm_a > 180
  let pm_a = pm_a - 360
end
let ugf_a_mhz = ugf_a / 1e6
echo "ugf_int1_mhz = $&ugf_a_mhz"
echo "pm_int1_deg = $&pm_a"
if pm_a < pm_deg
  let pm_deg = pm_a
end
let tvb = -(v(sbp) - v(sbn)) / (v(abp) - v(abn))
let tib = -(i(Vybip) - i(Vybin)) / (i(Vxbip) - i(Vxbin))
let tb = (tvb * tib - 1) / (tvb + tib + 2)
let mb = db(tb)
let pb = 180 / pi * cph(tb)
meas ac ugf_b when mb=0 fall=1
meas ac ph_b find pb at=ugf_b
let pm_b = 180 + ph_b
if pm_b > 180
  let pm_b = pm_b - 360
end
let ugf_b_mhz = ugf_b / 1e6
echo "ugf_int2_mhz = $&ugf_b_mhz"
echo "pm_int2_deg = $&pm_b"
if pm_b < pm_deg
  let pm_deg = pm_b
end
let tvc = -(v(scp) - v(scn)) / (v(acp) - v(acn))
let tic = -(i(Vycip) - i(Vycin)) / (i(Vxcip) - i(Vxcin))
let tc = (tvc * tic - 1) / (tvc + tic + 2)
let mc = db(tc)
let pc = 180 / pi * cph(tc)
meas ac ugf_c when mc=0 fall=1
meas ac ph_c find pc at=ugf_c
let pm_c = 180 + ph_c
if pm_c > 180
  let pm_c = pm_c - 360
end
let ugf_c_mhz = ugf_c / 1e6
echo "ugf_tri_mhz = $&ugf_c_mhz"
echo "pm_tri_deg = $&pm_c"
if pm_c < pm_deg
  let pm_deg = pm_c
end
echo "pm_deg = $&pm_deg"

* Find each common-mode loop's phase margin from the output impedances
let cm_pm_deg = 360
let zca = v(oacp) + v(oacn)
let zoa = v(oaop) + v(oaon)
let tcma = zoa / zca - 1
let mcma = db(tcma)
let pcma = 180 / pi * cph(tcma)
meas ac ugfcm_a when mcma=0 fall=1
meas ac phcm_a find pcma at=ugfcm_a
let pmcm_a = 180 + phcm_a
if pmcm_a > 180
  let pmcm_a = pmcm_a - 360
end
let ugfcm_a_mhz = ugfcm_a / 1e6
echo "cm_ugf_int1_mhz = $&ugfcm_a_mhz"
echo "cm_pm_int1_deg = $&pmcm_a"
if pmcm_a < cm_pm_deg
  let cm_pm_deg = pmcm_a
end
let zcb = v(obcp) + v(obcn)
let zob = v(obop) + v(obon)
let tcmb = zob / zcb - 1
let mcmb = db(tcmb)
let pcmb = 180 / pi * cph(tcmb)
meas ac ugfcm_b when mcmb=0 fall=1
meas ac phcm_b find pcmb at=ugfcm_b
let pmcm_b = 180 + phcm_b
if pmcm_b > 180
  let pmcm_b = pmcm_b - 360
end
let ugfcm_b_mhz = ugfcm_b / 1e6
echo "cm_ugf_int2_mhz = $&ugfcm_b_mhz"
echo "cm_pm_int2_deg = $&pmcm_b"
if pmcm_b < cm_pm_deg
  let cm_pm_deg = pmcm_b
end
let zcc = v(occp) + v(occn)
let zoc = v(ocop) + v(ocon)
let tcmc = zoc / zcc - 1
let mcmc = db(tcmc)
let pcmc = 180 / pi * cph(tcmc)
meas ac ugfcm_c when mcmc=0 fall=1
meas ac phcm_c find pcmc at=ugfcm_c
let pmcm_c = 180 + phcm_c
if pmcm_c > 180
  let pmcm_c = pmcm_c - 360
end
let ugfcm_c_mhz = ugfcm_c / 1e6
echo "cm_ugf_tri_mhz = $&ugfcm_c_mhz"
echo "cm_pm_tri_deg = $&pmcm_c"
if pmcm_c < cm_pm_deg
  let cm_pm_deg = pmcm_c
end
echo "cm_pm_deg = $&cm_pm_deg"

* Find the class-D loop crossover
let tclassd = -(v(pwmp) - v(pwmn)) / (v(fbp) - v(fbn))
let mclassd = db(tclassd)
let pclassd = 180 / pi * cph(-tclassd)
meas ac ugf_classd when mclassd=0 fall=1
meas ac ph_classd find pclassd at=ugf_classd
let classd_ugf_mhz = ugf_classd / 1e6
let classd_pm_deg = ph_classd
echo "classd_ugf_mhz = $&classd_ugf_mhz"
echo "classd_pm_deg = $&classd_pm_deg"
quit
.endc
.end
