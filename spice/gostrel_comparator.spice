* Gostrel PWM comparator

.subckt gostrel_comparator inp inn refp refn out ibias vdd vss

* Bias mirror
XMBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the 10 uA reference
XMBP pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA leg for the p-pair tails
XMBD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p-tail reference

* N input pairs
* Both pairs see one input and its reference, so each stays balanced at the
* crossing. The n and p pairs together cover a common mode from 0.45 V to
* 1.15 V at 1.62 V, which the full-scale crossing needs.
XMTN1 tailn1 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail
XMTN2 tailn2 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail
XMN1 suma inp tailn1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for the low common mode
XMN2 sumb refp tailn1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMN1
XMN3 sumb inn tailn2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for the low common mode
XMN4 suma refn tailn2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMN3

* P input pairs
XMTP1 tailp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
XMTP2 tailp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
XMP1 foldb inp tailp1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for the high common mode
XMP2 folda refp tailp1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP1
XMP3 folda inn tailp2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for the high common mode
XMP4 foldb refn tailp2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP3

* Fold the p-pair currents up
XMFA folda folda vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the p-pair a side
XMFB foldb foldb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the p-pair b side
XMFA2 suma folda vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the p-pair a side 1:1
XMFB2 sumb foldb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the p-pair b side 1:1

* Summing loads
* Use low-threshold diodes. A standard pfet diode needs about 1.26 V at sf and -20 C,
* which puts the summing nodes near 0.36 V, leaves the n pair at a high common mode
* in triode and cuts the input stage's gain at full scale to a tenth.
XMLA suma suma vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for 20 uA, low threshold keeps the n pairs saturated
XMLB sumb sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for 20 uA, low threshold keeps the n pairs saturated

* Gain stage
XMOA gain suma vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the a sum, matches XMLA
XMOB turn sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the b sum, matches XMLB
XMOT turn turn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the b sum round
XMOS gain turn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the b sum against the a sum

* Output buffer
XMI1N gainb gain vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the gain node
XMI1P gainb gain vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the gain node
XMI2N out gainb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bridge input
XMI2P out gainb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the bridge input

.ends gostrel_comparator
