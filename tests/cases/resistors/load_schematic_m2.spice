* load schematic with both segments in one instance
.SUBCKT load vdd vss outp outn
XRL vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.97 m=2
.ends
