* Gostrel loop amplifier
.subckt gostrel_opamp inp inn outp outn ibias vcm vdd vss

* Bias input
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, 10 uA

* First stage tail
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6 mult=6 $ six units give 60 uA

* Input pair
XMinp0 x1n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area for 1/f noise, weak inversion at VDD/2
XMinp1 x1n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area for 1/f noise, weak inversion at VDD/2
XMinn0 x1p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area for 1/f noise, weak inversion at VDD/2
XMinn1 x1p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area for 1/f noise, weak inversion at VDD/2

* First stage loads
XMfixsink pfix ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, 10 uA
XMfix pfix pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ large area for 1/f noise
XMloadp0 x1n pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ large area for 1/f noise
XMloadp1 x1n pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ large area for 1/f noise
XMloadn0 x1p pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ large area for 1/f noise
XMloadn1 x1p pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ large area for 1/f noise
* Keep the controlled third of the loads small so the common-mode pole stays high.
XMctlp x1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the control diode
XMctln x1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the control diode

* Output stage
XMoutp outp x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.0 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm2 sets the second pole
XMoutn outn x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.0 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm2 sets the second pole
XMsinkp outp ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6 mult=6 $ six units give 60 uA
XMsinkn outn ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6 mult=6 $ six units give 60 uA

* Miller compensation
XRzp x1n zp vss sky130_fd_pr__res_high_po w=0.35 l=4.0 $ nulls the right-half-plane zero
XCcp zp outp sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ sets the unity-gain frequency
XRzn x1p zn vss sky130_fd_pr__res_high_po w=0.35 l=4.0 $ nulls the right-half-plane zero
XCcn zn outn sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ sets the unity-gain frequency

* Common-mode sense
XRsp0 outp sp1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsp1 sp1 sp2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsp2 sp2 sp3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsp3 sp3 sp4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsp4 sp4 sp5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsp5 sp5 sp6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsp6 sp6 sp7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsp7 sp7 sp8 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsp8 sp8 sp9 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsp9 sp9 cms vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn0 outn sn1 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn1 sn1 sn2 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn2 sn2 sn3 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn3 sn3 sn4 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn4 sn4 sn5 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn5 sn5 sn6 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn6 sn6 sn7 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn7 sn7 sn8 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn8 sn8 sn9 vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XRsn9 sn9 cms vss sky130_fd_pr__res_high_po w=0.35 l=47.3 $ 48 kOhm unit
XCsp outp cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ bypasses the sense resistors at high frequency
XCsn outn cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ bypasses the sense resistors at high frequency

* Common-mode error amplifier
XMetail etail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ two units give 20 uA
XMeref eref vcm etail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
XMesen cmc cms etail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
XMedum eref eref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ balances the reference side
XMectl cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ control diode

.ends gostrel_opamp
