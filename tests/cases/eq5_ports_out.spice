* latch with outp and outn as ports, pieces named as the extraction names them
.subckt comparator vdd vss clk inp inn outp outn
X1 outp__a1 outn__b1 sl__c1 vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.18
X2 sl__c2 outn__b2 outp__a2 vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3
+ as=0.15 ps=1.3 w=1 l=0.18
X3 outn__b3 outp__a3 sl__c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
X4 sl__c4 outp__a4 outn__b4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
X5 outp__a5 outn__b5 outp__a6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
X6 outp__a7 clk dp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X7 outn__b7 clk dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X8 vdd__d1 outp__a8 vss sky130_fd_pr__res_high_po_1p41 l=3.8
X9 outn__b8 vdd__d2 vss sky130_fd_pr__res_high_po_1p41 l=3.8
X10 outpx__e1 outn__b9 sl vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
Rw1 outp outp__a1 5.0
Rw2 outn outn__b1 5.0
Cw1 outp outn 1e-16
.ends comparator
