* Extracted CCCA netlist without the bias element's inner nodes, for
* tests/test_replica_caps.py: the generator must refuse it.
.subckt gostrel_ccca sump sumn outp outn chop hold reset ibias vcm vdd vss
Cw0 sump vss 1.0e-15
Cw1 gainp rawp 2.0e-15
.ends gostrel_ccca
