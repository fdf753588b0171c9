* load of two segments in series, which the study refuses
.subckt comparator vdd vss clk inp inn outp outn
X1 outp outn sl vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
X2 outn outp sl vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
X3 vdd mid vss sky130_fd_pr__res_high_po_1p41 l=1.9
X4 mid outp vss sky130_fd_pr__res_high_po_1p41 l=1.9
X5 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=3.8
.ends comparator
