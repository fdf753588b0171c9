* a truncated device line
.subckt comparator vdd vss clk inp inn outp outn
X1 outp outn sl vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
X2 outn sky130_fd_pr__nfet_01v8
.ends comparator
