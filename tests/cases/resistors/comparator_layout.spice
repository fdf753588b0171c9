* comparator, extracted by Magic
* Resistor lines of the extracted comparator, plus one MOS, one R and one C line that the check skips
.subckt comparator vdd vss clk inp inn q qb
X13 vss__label6xt21 vss__label6xt22 vss__label6xt20 sky130_fd_pr__res_high_po_0p69 l=2.96
X14 sp__label11xt25 inn__label1xt4 dp__label10xt21 vss__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.1875 pd=1.55 as=0.1875 ps=1.55 w=1.25 l=0.18
X18 bias__label14xt0 net_3_6_36_85__a_720_7370t0 vss__label6xt23 sky130_fd_pr__res_high_po_0p69 l=2.96
X19 net_n4_29_41_81 net_n5_58_36_85__a_n1116_7370t0 vss__label6xt9 sky130_fd_pr__res_high_po_0p69 l=2.96
X22 net_n4_29_41_81__a_n858_8362t0 net_n3_36_85__a_n600_7370t0 vss__label6xt5 sky130_fd_pr__res_high_po_0p69 l=2.96
X23 net_2_31_41_81 net_3_6_36_85 vss__label6xt25 sky130_fd_pr__res_high_po_0p69 l=2.96
X28 vdd__label2xt30 net_n5_58_36_85 vss__label6xt11 sky130_fd_pr__res_high_po_0p69 l=2.96
X30 vdd__label2xt31 outn__label8xt9 vss__label6xt17 sky130_fd_pr__res_high_po_1p41 l=2.97
X31 net_2_31_41_81__a_462_8362t0 net_n3_36_85 vss__label6xt24 sky130_fd_pr__res_high_po_0p69 l=2.96
X53 vdd__label2xt35 outp__label7xt16 vss__label6xt26 sky130_fd_pr__res_high_po_1p41 l=2.97
X62 vss__label6xt13 vss__label6xt14 vss__label6xt12 sky130_fd_pr__res_high_po_0p69 l=2.96
Rw0 tail__label13xn9 tail__label13xt15 43.7757
Cw0 bias__label14xn24 clk__label5xn10 1.65775e-17
.ends comparator
