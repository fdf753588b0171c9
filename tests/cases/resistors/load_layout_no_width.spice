* load, extracted by Magic
.subckt load vdd vss outp outn
X0 vdd__label0xt1 outp__label2xt4 vss__label1xt7 sky130_fd_pr__res_high_po l=2.97
X1 vdd__label0xt2 outn__label3xt4 vss__label1xt8 sky130_fd_pr__res_high_po_1p41 l=2.97
.ends load
