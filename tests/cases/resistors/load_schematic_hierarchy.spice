* load schematic built from one leg placed twice
.SUBCKT leg vdd vss out
XR vdd out vss sky130_fd_pr__res_high_po_1p41 l=2.97 m=1
.ends
.SUBCKT load vdd vss outp outn
Xleft vdd vss outp leg
Xright vdd vss outn leg
.ends
