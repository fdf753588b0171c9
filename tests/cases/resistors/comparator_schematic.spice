* comparator schematic
* Resistor lines of the comparator schematic, plus one MOS line that the check skips
.SUBCKT comparator vdd vss clk inp inn q qb
XM1 dn inp sp vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=16 m=1
XRL1_1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.97 m=1
XRL2_1 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=2.97 m=1
XRB_1 vdd rb_1 vss sky130_fd_pr__res_high_po_0p69 l=2.96 m=1
XRB_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po_0p69 l=2.96 m=1
XRB_3 rb_2 rb_3 vss sky130_fd_pr__res_high_po_0p69 l=2.96 m=1
XRB_4 rb_3 rb_4 vss sky130_fd_pr__res_high_po_0p69 l=2.96 m=1
XRB_5 rb_4 rb_5 vss sky130_fd_pr__res_high_po_0p69 l=2.96 m=1
XRB_6 rb_5 bias vss sky130_fd_pr__res_high_po_0p69 l=2.96 m=1
.ends
