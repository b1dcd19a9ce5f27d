Gostrel loop filter stability

.include spice/gostrel_filter.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* Inject a voltage at the first integrator inputs
Iba vdd iba 10u
Xa aap aan oap oan iba vcm vdd 0 gostrel_opamp
Vinjap sap aap dc 0 ac -0.5
Vinjan san aan dc 0 ac 0.5
XRinap0 vcm Rinap_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinap1 Rinap_1 Rinap_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinap2 Rinap_2 Rinap_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinap3 Rinap_3 Rinap_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinap4 Rinap_4 sap 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinan0 vcm Rinan_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinan1 Rinan_1 Rinan_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinan2 Rinan_2 Rinan_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinan3 Rinan_3 Rinan_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinan4 Rinan_4 san 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbap0 vcm Rfbap_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbap1 Rfbap_1 Rfbap_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbap2 Rfbap_2 Rfbap_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbap3 Rfbap_3 Rfbap_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbap4 Rfbap_4 Rfbap_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbap5 Rfbap_5 Rfbap_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbap6 Rfbap_6 Rfbap_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbap7 Rfbap_7 sap 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfban0 vcm Rfban_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfban1 Rfban_1 Rfban_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfban2 Rfban_2 Rfban_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfban3 Rfban_3 Rfban_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfban4 Rfban_4 Rfban_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfban5 Rfban_5 Rfban_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfban6 Rfban_6 Rfban_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfban7 Rfban_7 san 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XC1ap sap oan sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC1an san oap sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
Cwireap sap 0 40f
Cwirean san 0 40f
XRloadap0 oap Rloadap_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadap1 Rloadap_1 Rloadap_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadap2 Rloadap_2 Rloadap_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadap3 Rloadap_3 Rloadap_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadap4 Rloadap_4 Rloadap_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadap5 Rloadap_5 Rloadap_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadap6 Rloadap_6 Rloadap_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadap7 Rloadap_7 Rloadap_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadap8 Rloadap_8 Rloadap_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadap9 Rloadap_9 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan0 oan Rloadan_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan1 Rloadan_1 Rloadan_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan2 Rloadan_2 Rloadan_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan3 Rloadan_3 Rloadan_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan4 Rloadan_4 Rloadan_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan5 Rloadan_5 Rloadan_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan6 Rloadan_6 Rloadan_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan7 Rloadan_7 Rloadan_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan8 Rloadan_8 Rloadan_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadan9 Rloadan_9 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCloadap0 oap vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadap1 oap vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadap2 oap vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadap3 oap vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadap4 oap vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadap5 oap vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadap6 oap vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadan0 oan vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadan1 oan vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadan2 oan vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadan3 oan vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadan4 oan vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadan5 oan vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadan6 oan vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* Inject a current at the first integrator inputs
Ibai vdd ibai 10u
Xai aaip aain oaip oain ibai vcm vdd 0 gostrel_opamp
Vyaip saip jaip 0
Vyain sain jain 0
Vxaip jaip aaip 0
Vxain jain aain 0
Iinjaip 0 jaip dc 0 ac 0.5
Iinjain 0 jain dc 0 ac -0.5
XRinaip0 vcm Rinaip_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaip1 Rinaip_1 Rinaip_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaip2 Rinaip_2 Rinaip_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaip3 Rinaip_3 Rinaip_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaip4 Rinaip_4 saip 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinain0 vcm Rinain_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinain1 Rinain_1 Rinain_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinain2 Rinain_2 Rinain_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinain3 Rinain_3 Rinain_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinain4 Rinain_4 sain 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaip0 vcm Rfbaip_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaip1 Rfbaip_1 Rfbaip_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaip2 Rfbaip_2 Rfbaip_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaip3 Rfbaip_3 Rfbaip_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaip4 Rfbaip_4 Rfbaip_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaip5 Rfbaip_5 Rfbaip_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaip6 Rfbaip_6 Rfbaip_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaip7 Rfbaip_7 saip 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbain0 vcm Rfbain_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbain1 Rfbain_1 Rfbain_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbain2 Rfbain_2 Rfbain_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbain3 Rfbain_3 Rfbain_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbain4 Rfbain_4 Rfbain_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbain5 Rfbain_5 Rfbain_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbain6 Rfbain_6 Rfbain_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbain7 Rfbain_7 sain 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XC1aip saip oain sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC1ain sain oaip sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
Cwireaip saip 0 40f
Cwireain sain 0 40f
XRloadaip0 oaip Rloadaip_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaip1 Rloadaip_1 Rloadaip_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaip2 Rloadaip_2 Rloadaip_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaip3 Rloadaip_3 Rloadaip_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaip4 Rloadaip_4 Rloadaip_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaip5 Rloadaip_5 Rloadaip_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaip6 Rloadaip_6 Rloadaip_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaip7 Rloadaip_7 Rloadaip_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaip8 Rloadaip_8 Rloadaip_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaip9 Rloadaip_9 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain0 oain Rloadain_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain1 Rloadain_1 Rloadain_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain2 Rloadain_2 Rloadain_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain3 Rloadain_3 Rloadain_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain4 Rloadain_4 Rloadain_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain5 Rloadain_5 Rloadain_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain6 Rloadain_6 Rloadain_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain7 Rloadain_7 Rloadain_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain8 Rloadain_8 Rloadain_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadain9 Rloadain_9 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCloadaip0 oaip vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaip1 oaip vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaip2 oaip vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaip3 oaip vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaip4 oaip vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaip5 oaip vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaip6 oaip vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadain0 oain vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadain1 oain vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadain2 oain vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadain3 oain vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadain4 oain vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadain5 oain vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadain6 oain vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* Drive the first integrator outputs in common mode, loop closed
Ibac vdd ibac 10u
Xac sacp sacn oacp oacn ibac vcm vdd 0 gostrel_opamp
Icmacp 0 oacp dc 0 ac 0.5
Icmacn 0 oacn dc 0 ac 0.5
XRinacp0 vcm Rinacp_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinacp1 Rinacp_1 Rinacp_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinacp2 Rinacp_2 Rinacp_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinacp3 Rinacp_3 Rinacp_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinacp4 Rinacp_4 sacp 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinacn0 vcm Rinacn_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinacn1 Rinacn_1 Rinacn_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinacn2 Rinacn_2 Rinacn_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinacn3 Rinacn_3 Rinacn_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinacn4 Rinacn_4 sacn 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacp0 vcm Rfbacp_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacp1 Rfbacp_1 Rfbacp_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacp2 Rfbacp_2 Rfbacp_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacp3 Rfbacp_3 Rfbacp_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacp4 Rfbacp_4 Rfbacp_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacp5 Rfbacp_5 Rfbacp_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacp6 Rfbacp_6 Rfbacp_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacp7 Rfbacp_7 sacp 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacn0 vcm Rfbacn_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacn1 Rfbacn_1 Rfbacn_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacn2 Rfbacn_2 Rfbacn_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacn3 Rfbacn_3 Rfbacn_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacn4 Rfbacn_4 Rfbacn_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacn5 Rfbacn_5 Rfbacn_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacn6 Rfbacn_6 Rfbacn_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbacn7 Rfbacn_7 sacn 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XC1acp sacp oacn sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC1acn sacn oacp sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
Cwireacp sacp 0 40f
Cwireacn sacn 0 40f
XRloadacp0 oacp Rloadacp_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacp1 Rloadacp_1 Rloadacp_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacp2 Rloadacp_2 Rloadacp_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacp3 Rloadacp_3 Rloadacp_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacp4 Rloadacp_4 Rloadacp_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacp5 Rloadacp_5 Rloadacp_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacp6 Rloadacp_6 Rloadacp_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacp7 Rloadacp_7 Rloadacp_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacp8 Rloadacp_8 Rloadacp_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacp9 Rloadacp_9 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn0 oacn Rloadacn_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn1 Rloadacn_1 Rloadacn_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn2 Rloadacn_2 Rloadacn_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn3 Rloadacn_3 Rloadacn_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn4 Rloadacn_4 Rloadacn_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn5 Rloadacn_5 Rloadacn_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn6 Rloadacn_6 Rloadacn_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn7 Rloadacn_7 Rloadacn_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn8 Rloadacn_8 Rloadacn_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadacn9 Rloadacn_9 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCloadacp0 oacp vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacp1 oacp vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacp2 oacp vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacp3 oacp vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacp4 oacp vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacp5 oacp vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacp6 oacp vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacn0 oacn vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacn1 oacn vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacn2 oacn vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacn3 oacn vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacn4 oacn vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacn5 oacn vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadacn6 oacn vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* Drive the first integrator outputs in common mode, loop with its control node grounded for AC
Ibao vdd ibao 10u
Xao saop saon oaop oaon ibao vcm vdd 0 gostrel_opamp
Icmaop 0 oaop dc 0 ac 0.5
Icmaon 0 oaon dc 0 ac 0.5
Ckillao xao.cmc vdd 1
XRinaop0 vcm Rinaop_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaop1 Rinaop_1 Rinaop_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaop2 Rinaop_2 Rinaop_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaop3 Rinaop_3 Rinaop_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaop4 Rinaop_4 saop 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaon0 vcm Rinaon_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaon1 Rinaon_1 Rinaon_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaon2 Rinaon_2 Rinaon_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaon3 Rinaon_3 Rinaon_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRinaon4 Rinaon_4 saon 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaop0 vcm Rfbaop_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaop1 Rfbaop_1 Rfbaop_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaop2 Rfbaop_2 Rfbaop_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaop3 Rfbaop_3 Rfbaop_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaop4 Rfbaop_4 Rfbaop_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaop5 Rfbaop_5 Rfbaop_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaop6 Rfbaop_6 Rfbaop_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaop7 Rfbaop_7 saop 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaon0 vcm Rfbaon_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaon1 Rfbaon_1 Rfbaon_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaon2 Rfbaon_2 Rfbaon_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaon3 Rfbaon_3 Rfbaon_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaon4 Rfbaon_4 Rfbaon_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaon5 Rfbaon_5 Rfbaon_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaon6 Rfbaon_6 Rfbaon_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRfbaon7 Rfbaon_7 saon 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XC1aop saop oaon sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC1aon saon oaop sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
Cwireaop saop 0 40f
Cwireaon saon 0 40f
XRloadaop0 oaop Rloadaop_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaop1 Rloadaop_1 Rloadaop_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaop2 Rloadaop_2 Rloadaop_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaop3 Rloadaop_3 Rloadaop_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaop4 Rloadaop_4 Rloadaop_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaop5 Rloadaop_5 Rloadaop_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaop6 Rloadaop_6 Rloadaop_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaop7 Rloadaop_7 Rloadaop_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaop8 Rloadaop_8 Rloadaop_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaop9 Rloadaop_9 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon0 oaon Rloadaon_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon1 Rloadaon_1 Rloadaon_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon2 Rloadaon_2 Rloadaon_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon3 Rloadaon_3 Rloadaon_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon4 Rloadaon_4 Rloadaon_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon5 Rloadaon_5 Rloadaon_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon6 Rloadaon_6 Rloadaon_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon7 Rloadaon_7 Rloadaon_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon8 Rloadaon_8 Rloadaon_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRloadaon9 Rloadaon_9 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCloadaop0 oaop vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaop1 oaop vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaop2 oaop vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaop3 oaop vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaop4 oaop vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaop5 oaop vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaop6 oaop vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaon0 oaon vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaon1 oaon vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaon2 oaon vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaon3 oaon vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaon4 oaon vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaon5 oaon vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCloadaon6 oaon vcm sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* Inject a voltage at the second integrator inputs
Ibb vdd ibb 10u
Xb abp abn obp obn ibb vcm vdd 0 gostrel_opamp
Vinjbp sbp abp dc 0 ac -0.5
Vinjbn sbn abn dc 0 ac 0.5
XR2bp0 vcm R2bp_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bp1 R2bp_1 R2bp_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bp2 R2bp_2 R2bp_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bp3 R2bp_3 R2bp_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bp4 R2bp_4 R2bp_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bp5 R2bp_5 R2bp_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bp6 R2bp_6 R2bp_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bp7 R2bp_7 R2bp_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bp8 R2bp_8 R2bp_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bp9 R2bp_9 sbp 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn0 vcm R2bn_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn1 R2bn_1 R2bn_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn2 R2bn_2 R2bn_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn3 R2bn_3 R2bn_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn4 R2bn_4 R2bn_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn5 R2bn_5 R2bn_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn6 R2bn_6 R2bn_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn7 R2bn_7 R2bn_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn8 R2bn_8 R2bn_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bn9 R2bn_9 sbn 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCffbp0 vcm sbp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbp1 vcm sbp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbp2 vcm sbp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbp3 vcm sbp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbp4 vcm sbp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbp5 vcm sbp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbp6 vcm sbp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbn0 vcm sbn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbn1 vcm sbn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbn2 vcm sbn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbn3 vcm sbn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbn4 vcm sbn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbn5 vcm sbn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbn6 vcm sbn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bp0 sbp obn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bp1 sbp obn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bn0 sbn obp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bn1 sbn obp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
Cwirebp sbp 0 40f
Cwirebn sbn 0 40f
XCloadbp obp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadbn obn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Inject a current at the second integrator inputs
Ibbi vdd ibbi 10u
Xbi abip abin obip obin ibbi vcm vdd 0 gostrel_opamp
Vybip sbip jbip 0
Vybin sbin jbin 0
Vxbip jbip abip 0
Vxbin jbin abin 0
Iinjbip 0 jbip dc 0 ac 0.5
Iinjbin 0 jbin dc 0 ac -0.5
XR2bip0 vcm R2bip_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bip1 R2bip_1 R2bip_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bip2 R2bip_2 R2bip_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bip3 R2bip_3 R2bip_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bip4 R2bip_4 R2bip_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bip5 R2bip_5 R2bip_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bip6 R2bip_6 R2bip_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bip7 R2bip_7 R2bip_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bip8 R2bip_8 R2bip_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bip9 R2bip_9 sbip 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin0 vcm R2bin_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin1 R2bin_1 R2bin_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin2 R2bin_2 R2bin_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin3 R2bin_3 R2bin_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin4 R2bin_4 R2bin_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin5 R2bin_5 R2bin_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin6 R2bin_6 R2bin_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin7 R2bin_7 R2bin_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin8 R2bin_8 R2bin_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bin9 R2bin_9 sbin 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCffbip0 vcm sbip sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbip1 vcm sbip sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbip2 vcm sbip sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbip3 vcm sbip sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbip4 vcm sbip sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbip5 vcm sbip sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbip6 vcm sbip sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbin0 vcm sbin sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbin1 vcm sbin sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbin2 vcm sbin sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbin3 vcm sbin sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbin4 vcm sbin sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbin5 vcm sbin sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbin6 vcm sbin sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bip0 sbip obin sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bip1 sbip obin sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bin0 sbin obip sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bin1 sbin obip sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
Cwirebip sbip 0 40f
Cwirebin sbin 0 40f
XCloadbip obip 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadbin obin 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Drive the second integrator outputs in common mode, loop closed
Ibbc vdd ibbc 10u
Xbc sbcp sbcn obcp obcn ibbc vcm vdd 0 gostrel_opamp
Icmbcp 0 obcp dc 0 ac 0.5
Icmbcn 0 obcn dc 0 ac 0.5
XR2bcp0 vcm R2bcp_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcp1 R2bcp_1 R2bcp_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcp2 R2bcp_2 R2bcp_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcp3 R2bcp_3 R2bcp_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcp4 R2bcp_4 R2bcp_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcp5 R2bcp_5 R2bcp_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcp6 R2bcp_6 R2bcp_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcp7 R2bcp_7 R2bcp_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcp8 R2bcp_8 R2bcp_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcp9 R2bcp_9 sbcp 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn0 vcm R2bcn_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn1 R2bcn_1 R2bcn_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn2 R2bcn_2 R2bcn_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn3 R2bcn_3 R2bcn_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn4 R2bcn_4 R2bcn_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn5 R2bcn_5 R2bcn_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn6 R2bcn_6 R2bcn_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn7 R2bcn_7 R2bcn_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn8 R2bcn_8 R2bcn_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bcn9 R2bcn_9 sbcn 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCffbcp0 vcm sbcp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcp1 vcm sbcp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcp2 vcm sbcp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcp3 vcm sbcp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcp4 vcm sbcp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcp5 vcm sbcp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcp6 vcm sbcp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcn0 vcm sbcn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcn1 vcm sbcn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcn2 vcm sbcn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcn3 vcm sbcn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcn4 vcm sbcn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcn5 vcm sbcn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbcn6 vcm sbcn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bcp0 sbcp obcn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bcp1 sbcp obcn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bcn0 sbcn obcp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bcn1 sbcn obcp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
Cwirebcp sbcp 0 40f
Cwirebcn sbcn 0 40f
XCloadbcp obcp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadbcn obcn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Drive the second integrator outputs in common mode, loop with its control node grounded for AC
Ibbo vdd ibbo 10u
Xbo sbop sbon obop obon ibbo vcm vdd 0 gostrel_opamp
Icmbop 0 obop dc 0 ac 0.5
Icmbon 0 obon dc 0 ac 0.5
Ckillbo xbo.cmc vdd 1
XR2bop0 vcm R2bop_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bop1 R2bop_1 R2bop_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bop2 R2bop_2 R2bop_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bop3 R2bop_3 R2bop_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bop4 R2bop_4 R2bop_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bop5 R2bop_5 R2bop_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bop6 R2bop_6 R2bop_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bop7 R2bop_7 R2bop_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bop8 R2bop_8 R2bop_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bop9 R2bop_9 sbop 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon0 vcm R2bon_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon1 R2bon_1 R2bon_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon2 R2bon_2 R2bon_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon3 R2bon_3 R2bon_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon4 R2bon_4 R2bon_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon5 R2bon_5 R2bon_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon6 R2bon_6 R2bon_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon7 R2bon_7 R2bon_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon8 R2bon_8 R2bon_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XR2bon9 R2bon_9 sbon 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCffbop0 vcm sbop sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbop1 vcm sbop sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbop2 vcm sbop sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbop3 vcm sbop sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbop4 vcm sbop sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbop5 vcm sbop sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbop6 vcm sbop sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbon0 vcm sbon sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbon1 vcm sbon sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbon2 vcm sbon sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbon3 vcm sbon sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbon4 vcm sbon sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbon5 vcm sbon sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCffbon6 vcm sbon sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bop0 sbop obon sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bop1 sbop obon sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bon0 sbon obop sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XC2bon1 sbon obop sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
Cwirebop sbop 0 40f
Cwirebon sbon 0 40f
XCloadbop obop 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadbon obon 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Inject a voltage at the triangle integrator inputs
Ibc vdd ibc 10u
Xc acp acn ocp ocn ibc vcm vdd 0 gostrel_opamp
Vinjcp scp acp dc 0 ac -0.5
Vinjcn scn acn dc 0 ac 0.5
XRtcp0 vcm Rtcp_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtcp1 Rtcp_1 scp 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtcn0 vcm Rtcn_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtcn1 Rtcn_1 scn 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCtcp scp ocn sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
XCtcn scn ocp sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
Cwirecp scp 0 20f
Cwirecn scn 0 20f
XCloadcp ocp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadcn ocn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRhcp0 scp Rhcp_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp1 Rhcp_1 Rhcp_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp2 Rhcp_2 Rhcp_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp3 Rhcp_3 Rhcp_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp4 Rhcp_4 Rhcp_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp5 Rhcp_5 Rhcp_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp6 Rhcp_6 Rhcp_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp7 Rhcp_7 Rhcp_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp8 Rhcp_8 Rhcp_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp9 Rhcp_9 Rhcp_10 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp10 Rhcp_10 Rhcp_11 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp11 Rhcp_11 Rhcp_12 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp12 Rhcp_12 Rhcp_13 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp13 Rhcp_13 Rhcp_14 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp14 Rhcp_14 Rhcp_15 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp15 Rhcp_15 Rhcp_16 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp16 Rhcp_16 Rhcp_17 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp17 Rhcp_17 Rhcp_18 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp18 Rhcp_18 Rhcp_19 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcp19 Rhcp_19 ocn 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn0 scn Rhcn_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn1 Rhcn_1 Rhcn_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn2 Rhcn_2 Rhcn_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn3 Rhcn_3 Rhcn_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn4 Rhcn_4 Rhcn_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn5 Rhcn_5 Rhcn_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn6 Rhcn_6 Rhcn_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn7 Rhcn_7 Rhcn_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn8 Rhcn_8 Rhcn_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn9 Rhcn_9 Rhcn_10 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn10 Rhcn_10 Rhcn_11 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn11 Rhcn_11 Rhcn_12 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn12 Rhcn_12 Rhcn_13 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn13 Rhcn_13 Rhcn_14 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn14 Rhcn_14 Rhcn_15 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn15 Rhcn_15 Rhcn_16 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn16 Rhcn_16 Rhcn_17 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn17 Rhcn_17 Rhcn_18 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn18 Rhcn_18 Rhcn_19 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcn19 Rhcn_19 ocp 0 sky130_fd_pr__res_high_po w=0.35 l=47.3

* Inject a current at the triangle integrator inputs
Ibci vdd ibci 10u
Xci acip acin ocip ocin ibci vcm vdd 0 gostrel_opamp
Vycip scip jcip 0
Vycin scin jcin 0
Vxcip jcip acip 0
Vxcin jcin acin 0
Iinjcip 0 jcip dc 0 ac 0.5
Iinjcin 0 jcin dc 0 ac -0.5
XRtcip0 vcm Rtcip_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtcip1 Rtcip_1 scip 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtcin0 vcm Rtcin_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtcin1 Rtcin_1 scin 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCtcip scip ocin sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
XCtcin scin ocip sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
Cwirecip scip 0 20f
Cwirecin scin 0 20f
XCloadcip ocip 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadcin ocin 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRhcip0 scip Rhcip_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip1 Rhcip_1 Rhcip_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip2 Rhcip_2 Rhcip_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip3 Rhcip_3 Rhcip_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip4 Rhcip_4 Rhcip_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip5 Rhcip_5 Rhcip_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip6 Rhcip_6 Rhcip_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip7 Rhcip_7 Rhcip_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip8 Rhcip_8 Rhcip_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip9 Rhcip_9 Rhcip_10 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip10 Rhcip_10 Rhcip_11 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip11 Rhcip_11 Rhcip_12 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip12 Rhcip_12 Rhcip_13 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip13 Rhcip_13 Rhcip_14 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip14 Rhcip_14 Rhcip_15 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip15 Rhcip_15 Rhcip_16 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip16 Rhcip_16 Rhcip_17 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip17 Rhcip_17 Rhcip_18 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip18 Rhcip_18 Rhcip_19 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcip19 Rhcip_19 ocin 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin0 scin Rhcin_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin1 Rhcin_1 Rhcin_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin2 Rhcin_2 Rhcin_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin3 Rhcin_3 Rhcin_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin4 Rhcin_4 Rhcin_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin5 Rhcin_5 Rhcin_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin6 Rhcin_6 Rhcin_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin7 Rhcin_7 Rhcin_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin8 Rhcin_8 Rhcin_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin9 Rhcin_9 Rhcin_10 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin10 Rhcin_10 Rhcin_11 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin11 Rhcin_11 Rhcin_12 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin12 Rhcin_12 Rhcin_13 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin13 Rhcin_13 Rhcin_14 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin14 Rhcin_14 Rhcin_15 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin15 Rhcin_15 Rhcin_16 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin16 Rhcin_16 Rhcin_17 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin17 Rhcin_17 Rhcin_18 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin18 Rhcin_18 Rhcin_19 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcin19 Rhcin_19 ocip 0 sky130_fd_pr__res_high_po w=0.35 l=47.3

* Drive the triangle integrator outputs in common mode, loop closed
Ibcc vdd ibcc 10u
Xcc sccp sccn occp occn ibcc vcm vdd 0 gostrel_opamp
Icmccp 0 occp dc 0 ac 0.5
Icmccn 0 occn dc 0 ac 0.5
XRtccp0 vcm Rtccp_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtccp1 Rtccp_1 sccp 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtccn0 vcm Rtccn_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtccn1 Rtccn_1 sccn 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCtccp sccp occn sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
XCtccn sccn occp sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
Cwireccp sccp 0 20f
Cwireccn sccn 0 20f
XCloadccp occp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadccn occn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRhccp0 sccp Rhccp_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp1 Rhccp_1 Rhccp_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp2 Rhccp_2 Rhccp_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp3 Rhccp_3 Rhccp_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp4 Rhccp_4 Rhccp_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp5 Rhccp_5 Rhccp_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp6 Rhccp_6 Rhccp_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp7 Rhccp_7 Rhccp_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp8 Rhccp_8 Rhccp_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp9 Rhccp_9 Rhccp_10 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp10 Rhccp_10 Rhccp_11 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp11 Rhccp_11 Rhccp_12 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp12 Rhccp_12 Rhccp_13 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp13 Rhccp_13 Rhccp_14 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp14 Rhccp_14 Rhccp_15 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp15 Rhccp_15 Rhccp_16 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp16 Rhccp_16 Rhccp_17 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp17 Rhccp_17 Rhccp_18 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp18 Rhccp_18 Rhccp_19 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccp19 Rhccp_19 occn 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn0 sccn Rhccn_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn1 Rhccn_1 Rhccn_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn2 Rhccn_2 Rhccn_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn3 Rhccn_3 Rhccn_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn4 Rhccn_4 Rhccn_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn5 Rhccn_5 Rhccn_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn6 Rhccn_6 Rhccn_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn7 Rhccn_7 Rhccn_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn8 Rhccn_8 Rhccn_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn9 Rhccn_9 Rhccn_10 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn10 Rhccn_10 Rhccn_11 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn11 Rhccn_11 Rhccn_12 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn12 Rhccn_12 Rhccn_13 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn13 Rhccn_13 Rhccn_14 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn14 Rhccn_14 Rhccn_15 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn15 Rhccn_15 Rhccn_16 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn16 Rhccn_16 Rhccn_17 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn17 Rhccn_17 Rhccn_18 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn18 Rhccn_18 Rhccn_19 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhccn19 Rhccn_19 occp 0 sky130_fd_pr__res_high_po w=0.35 l=47.3

* Drive the triangle integrator outputs in common mode, loop with its control node grounded for AC
Ibco vdd ibco 10u
Xco scop scon ocop ocon ibco vcm vdd 0 gostrel_opamp
Icmcop 0 ocop dc 0 ac 0.5
Icmcon 0 ocon dc 0 ac 0.5
Ckillco xco.cmc vdd 1
XRtcop0 vcm Rtcop_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtcop1 Rtcop_1 scop 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtcon0 vcm Rtcon_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRtcon1 Rtcon_1 scon 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XCtcop scop ocon sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
XCtcon scon ocop sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4
Cwirecop scop 0 20f
Cwirecon scon 0 20f
XCloadcop ocop 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadcon ocon 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRhcop0 scop Rhcop_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop1 Rhcop_1 Rhcop_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop2 Rhcop_2 Rhcop_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop3 Rhcop_3 Rhcop_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop4 Rhcop_4 Rhcop_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop5 Rhcop_5 Rhcop_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop6 Rhcop_6 Rhcop_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop7 Rhcop_7 Rhcop_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop8 Rhcop_8 Rhcop_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop9 Rhcop_9 Rhcop_10 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop10 Rhcop_10 Rhcop_11 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop11 Rhcop_11 Rhcop_12 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop12 Rhcop_12 Rhcop_13 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop13 Rhcop_13 Rhcop_14 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop14 Rhcop_14 Rhcop_15 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop15 Rhcop_15 Rhcop_16 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop16 Rhcop_16 Rhcop_17 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop17 Rhcop_17 Rhcop_18 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop18 Rhcop_18 Rhcop_19 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcop19 Rhcop_19 ocon 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon0 scon Rhcon_1 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon1 Rhcon_1 Rhcon_2 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon2 Rhcon_2 Rhcon_3 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon3 Rhcon_3 Rhcon_4 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon4 Rhcon_4 Rhcon_5 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon5 Rhcon_5 Rhcon_6 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon6 Rhcon_6 Rhcon_7 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon7 Rhcon_7 Rhcon_8 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon8 Rhcon_8 Rhcon_9 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon9 Rhcon_9 Rhcon_10 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon10 Rhcon_10 Rhcon_11 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon11 Rhcon_11 Rhcon_12 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon12 Rhcon_12 Rhcon_13 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon13 Rhcon_13 Rhcon_14 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon14 Rhcon_14 Rhcon_15 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon15 Rhcon_15 Rhcon_16 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon16 Rhcon_16 Rhcon_17 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon17 Rhcon_17 Rhcon_18 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon18 Rhcon_18 Rhcon_19 0 sky130_fd_pr__res_high_po w=0.35 l=47.3
XRhcon19 Rhcon_19 ocop 0 sky130_fd_pr__res_high_po w=0.35 l=47.3

* Close the class-D loop through an ideal PWM gain of 2
Ibf1 vdd ibf1 10u
Ibf2 vdd ibf2 10u
Xfilter vcm vcm fbp fbn lfp lfn 0 ibf1 ibf2 vcm vdd 0 gostrel_filter
Epwmp pwmp vcm lfp lfn 1
Epwmn pwmn vcm lfn lfp 1
Vclassdp fbp pwmp dc 0 ac 0.5
Vclassdn fbn pwmn dc 0 ac -0.5

.ac dec 40 10k 1g

.control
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
