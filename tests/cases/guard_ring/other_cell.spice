* mirror_small, extracted
.subckt mirror_small in out vss
X1 in in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X2 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends mirror_small
