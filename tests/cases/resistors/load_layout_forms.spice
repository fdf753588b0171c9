* load, extracted by Magic
.subckt load vdd vss outp outn
X0 vdd__label0xt1 outp__label2xt4 vss__label1xt7
+ sky130_fd_pr__res_high_po_1p41
+ l = 2.97u w=1.41 m=1
x1 vdd__label0xt2 outn__label3xt4 vss__label1xt8 SKY130_FD_PR__RES_HIGH_PO L=2.97E-6 W= 1.41um
.ends load
