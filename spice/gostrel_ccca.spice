* Gostrel CCCA
.subckt gostrel_ccca sump sumn outp outn chop hold reset ibias vcm vdd vss

* Bias from ibias
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ terminates the 10 uA reference, wide so every mirror of it keeps a low saturation voltage
XMB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ copies the reference
XMB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9.4 L=1 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ reference for the folding sources
XMB3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9.4 L=1 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ 10 uA for the nmos cascode bias
XMB4 vcn vcn vcnx vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as the cascode
XMB5 vcnx vcn vss vss sky130_fd_pr__nfet_01v8 W=7 L=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sets the sink drain voltage, tuned on the swing at code 1.125
XMB6 vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 10 uA for the pmos cascode bias
XMB7 vcp vcp vcpx vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.7 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same density as the cascode
XMB8 vcpx vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=15 L=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ sets the source drain voltage, tuned on the swing at code 1.125

* Input pair
XMIA0 folda sump tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ quarter of a wide pair in weak inversion, short to keep the summing node light
XMIA1 folda sump tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ quarter of a wide pair in weak inversion, short to keep the summing node light
XMIA2 folda sump tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ quarter of a wide pair in weak inversion, short to keep the summing node light
XMIA3 folda sump tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ quarter of a wide pair in weak inversion, short to keep the summing node light
XMIB0 foldb sumn tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ quarter of a wide pair in weak inversion, short to keep the summing node light
XMIB1 foldb sumn tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ quarter of a wide pair in weak inversion, short to keep the summing node light
XMIB2 foldb sumn tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ quarter of a wide pair in weak inversion, short to keep the summing node light
XMIB3 foldb sumn tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ quarter of a wide pair in weak inversion, short to keep the summing node light
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 W=336 L=1 ad=97.44 as=97.44 pd=672.58 ps=672.58 $ tail of 540 uA, most of the budget in the pair for noise; wide for headroom under the pair

* Folding sources and cascodes
XMSA folda vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=308 L=1 ad=89.32 as=89.32 pd=616.58 ps=616.58 $ 320 uA, wide for headroom at 1.62 V, long for output resistance
XMSB foldb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=308 L=1 ad=89.32 as=89.32 pd=616.58 ps=616.58 $ 320 uA, wide for headroom at 1.62 V, long for output resistance
XMPA rawp vcp folda vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=0.7 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ wide for a low saturation voltage
XMPB rawn vcp foldb vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=0.7 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ wide for a low saturation voltage
XMNA rawp vcn sinka vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low saturation voltage
XMNB rawn vcn sinkb vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low saturation voltage
XMKA sinka ibias vss vss sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ small fixed share, so the CMFB share covers the branch current at every corner and under mismatch
XMKB sinkb ibias vss vss sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ small fixed share, so the CMFB share covers the branch current at every corner and under mismatch
XMCA sinka vcmfb vss vss sky130_fd_pr__nfet_01v8 W=38.4 L=2 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ share under CMFB, three times the diode
XMCB sinkb vcmfb vss vss sky130_fd_pr__nfet_01v8 W=38.4 L=2 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ share under CMFB, three times the diode

* Common-mode sense
XRSA rawp cms vss sky130_fd_pr__res_high_po W=0.35 L=2200 $ 2 Mohm keeps the load light
XCSA rawp cms sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ feeds the sense forward above the pole
XRSB rawn cms vss sky130_fd_pr__res_high_po W=0.35 L=2200 $ 2 Mohm keeps the load light
XCSB rawn cms sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ feeds the sense forward above the pole

* Common-mode amplifier
XMFA cma cms cmtail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.6 times its partner, so the output common mode sits below VCM where the pmos side needs it
XMFB cmb vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference side
XMFT cmtail ibias vss vss sky130_fd_pr__nfet_01v8 W=19.2 L=1 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ 30 uA tail
XMFC cma cma vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ load and mirror input
XMFD cmb cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ balances the pair
XMFE vcmfb cma vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ doubles the current for a fast pole
XMFG vcmfb ibias vss vss sky130_fd_pr__nfet_01v8 W=11.5 L=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 $ takes 18 uA of the amplifier current from the diode
XMFF vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 W=12.8 L=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ carries what the split leaves, so the sinks see three times its gain

* Summing node bias
* Return each summing node to its own gain capacitor's far plate, which sits at
* the raw output of its side at DC through the choppers, so the OTA offset is held
* at DC. Across the gain capacitor the element sees the chopped output as a clean
* square wave of about +-0.45 V at full scale, without the chop-edge kicks that the
* summing node takes alone. Four stages of anti-parallel diode-connected pfets make
* the element odd and memoryless in each stage: a square wave passes no net charge,
* and a common-mode offset x returns charge growing as exp(x/(4 n UT)), where the
* back-to-back pair it replaces saturated beyond a few UT and let its floating
* midpoint pump charge from the square wave. Each device sits in a well on its own
* gate terminal, so the two devices of a stage mirror each other.
* Each well's junction to the substrate leaks into its node (about 2e-13 A at
* 85 C). Magic extracts no such diode from the drawn layout, so LVS would refuse
* it here. scripts/ccca_extracted.tcl writes the wells, sized from the drawn
* cells, into an include file for the benches that judge leakage.
XMRA1 sump biasa1 biasa1 biasa1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1, tens of gigaohms near zero bias, about 0.11 V of the square wave
XMRA2 biasa1 sump sump sump sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMRA1
XMRA3 biasa1 biasa2 biasa2 biasa2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 2, four stages keep the full-scale current near 0.2 % of the signal charge at ff, 85 C
XMRA4 biasa2 biasa1 biasa1 biasa1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMRA3
XMRA5 biasa2 biasa3 biasa3 biasa3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 3, as stage 1
XMRA6 biasa3 biasa2 biasa2 biasa2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMRA5
XMRA7 biasa3 gainp gainp gainp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 4, as stage 1
XMRA8 gainp biasa3 biasa3 biasa3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMRA7
XMRB1 sumn biasb1 biasb1 biasb1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA1
XMRB2 biasb1 sumn sumn sumn sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA2
XMRB3 biasb1 biasb2 biasb2 biasb2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA3
XMRB4 biasb2 biasb1 biasb1 biasb1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA4
XMRB5 biasb2 biasb3 biasb3 biasb3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA5
XMRB6 biasb3 biasb2 biasb2 biasb2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA6
XMRB7 biasb3 gainn gainn gainn sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA7
XMRB8 gainn biasb3 biasb3 biasb3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRA8

* Reset switches
XMZAn sump resetd rawp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard threshold, so a chop-edge kick below ground barely opens it
XMZAp sump resetb rawp vdd sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high threshold, so a chop-edge kick above VDD does not open it
XMZBn sumn resetd rawn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard threshold, so a chop-edge kick below ground barely opens it
XMZBp sumn resetb rawn vdd sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high threshold, so a chop-edge kick above VDD does not open it

* Reset buffer
XMZI1n resetb reset vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the logic
XMZI1p resetb reset vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the logic
XMZI2n resetd resetb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four small gates
XMZI2p resetd resetb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four small gates

* Chop buffer
* The two phase lines switch the feedback chopper's nfets and pfets, so any skew
* between them lets the gain capacitor's far plate lag the DAC plates at a chop
* edge and throws the summing nodes. The taper is strong and the pfets wide to
* keep both lines together at ss, -20 C.
XMDTn chopmid chop vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the phase 1 driver and the taper
XMDTp chopmid chop vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the phase 1 driver and the taper
XMD1n phase1 chopmid vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives one clock line of the choppers
XMD1p phase1 chopmid vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ three times the nfet, so the line rises as fast as it falls at ss, -20 C
XMD2n chopbuf chopmid vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong taper, so phase 0 trails phase 1 by little
XMD2p chopbuf chopmid vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ strong taper, so phase 0 trails phase 1 by little
XMD3n phase0 chopbuf vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives one clock line of the choppers
XMD3p phase0 chopbuf vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ three times the nfet, so the line rises as fast as it falls at ss, -20 C

* Output chopper
XMOAn rawn phase0 demp vss sky130_fd_pr__nfet_01v8_lvt W=70 L=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMOAp rawn phase1 demp vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMOBn rawp phase0 demn vss sky130_fd_pr__nfet_01v8_lvt W=70 L=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMOBp rawp phase1 demn vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMOCn rawp phase1 demp vss sky130_fd_pr__nfet_01v8_lvt W=70 L=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMOCp rawp phase0 demp vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMODn rawn phase1 demn vss sky130_fd_pr__nfet_01v8_lvt W=70 L=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMODp rawn phase0 demn vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner

* Feedback chopper
* Each gain capacitor follows the demodulated output of its own phase, so at a
* chop edge it meets a plate that already holds the right charge.
XMGAn gainp phase0 demn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sub-ns time constant with C_GAIN
XMGAp gainp phase1 demn vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sub-ns time constant with C_GAIN
XMGBn gainn phase0 demp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sub-ns time constant with C_GAIN
XMGBp gainn phase1 demp vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sub-ns time constant with C_GAIN
XMGCn gainp phase1 demp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sub-ns time constant with C_GAIN
XMGCp gainp phase0 demp vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sub-ns time constant with C_GAIN
XMGDn gainn phase1 demn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sub-ns time constant with C_GAIN
XMGDp gainn phase0 demn vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sub-ns time constant with C_GAIN

* Hold buffer
XMHI1n holdb hold vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns the nfets off first
XMHI1p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ turns the nfets off first
XMHI2n holdd holdb vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pfet gates
XMHI2p holdd holdb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the pfet gates

* Hold switches
XMHAn demp holdb outp vss sky130_fd_pr__nfet_01v8_lvt W=70 L=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMHAp demp holdd outp vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMHBn demn holdb outn vss sky130_fd_pr__nfet_01v8_lvt W=70 L=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner
XMHBp demn holdd outn vdd sky130_fd_pr__pfet_01v8_lvt W=70 L=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ half of 300 ohm at the slow corner

* Hold and reservoir capacitors
XCHA outp vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 $ about 2 pF holds the filter input
XCHB outn vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 $ about 2 pF holds the filter input
XCDA demp vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ about 2.9 pF softens the chop-edge kick and sets the loop's margin with hold open
XCDB demn vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ about 2.9 pF softens the chop-edge kick and sets the loop's margin with hold open

* Gain capacitors
XCGP0 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP1 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP2 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP3 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP4 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP5 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP6 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP7 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP8 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP9 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP10 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP11 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP12 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP13 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP14 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP15 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP16 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP17 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP18 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP19 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP20 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP21 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP22 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP23 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP24 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP25 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP26 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP27 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP28 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP29 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP30 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP31 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP32 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP33 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP34 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP35 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP36 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP37 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP38 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP39 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP40 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP41 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP42 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP43 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP44 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP45 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP46 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP47 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP48 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP49 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP50 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP51 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP52 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP53 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP54 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP55 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP56 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP57 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP58 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP59 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP60 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP61 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP62 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGP63 sump gainp sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN0 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN1 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN2 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN3 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN4 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN5 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN6 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN7 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN8 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN9 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN10 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN11 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN12 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN13 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN14 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN15 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN16 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN17 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN18 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN19 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN20 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN21 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN22 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN23 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN24 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN25 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN26 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN27 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN28 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN29 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN30 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN31 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN32 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN33 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN34 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN35 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN36 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN37 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN38 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN39 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN40 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN41 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN42 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN43 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN44 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN45 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN46 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN47 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN48 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN49 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN50 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN51 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN52 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN53 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN54 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN55 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN56 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN57 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN58 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN59 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN60 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN61 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN62 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element
XCGN63 sumn gainn sky130_fd_pr__cap_mim_m3_1 W=5.93 L=5.93 $ one coarse element

.ends gostrel_ccca
