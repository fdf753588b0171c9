* load, extracted by Magic
.subckt load vdd vss outp outn
X2 outp__label2xt1 outn__label3xt2 vss__label1xt3 vss__label1xt4 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
Rw0 outp__label2xn1 outp__label2xt1 43.7757
.ends load
