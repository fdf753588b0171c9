* load schematic
.SUBCKT load vdd vss outp outn
XRL1_1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.97 m=1
XRL2_1 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=2.97 m=1
.ends
