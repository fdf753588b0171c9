* latch with q and qb as ports, outp and outn inner nets
.subckt comparator vdd vss clk inp inn q qb
X1 outp__a1 outn__b1 sl vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
X2 outn__b2 outp__a2 sl vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
X3 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=3.8
X4 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=3.8
X5 q outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 qb outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw1 outp outp__a1 5.0
Rw2 outp outp__a2 5.0
Rw3 outn outn__b1 5.0
Rw4 outn outn__b2 5.0
.ends comparator
