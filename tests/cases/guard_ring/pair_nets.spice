* pair_interdigitated_small, extracted
.subckt pair_interdigitated_small inp inn dp dn s vss
X1 dn inp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 s inp dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 dp inn s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 s inn dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 dn inp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 s inp dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 dp inn s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 s inn dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pair_interdigitated_small
