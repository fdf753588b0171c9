* input pair with split nets, two fingers a device
.subckt comparator vdd vss clk inp inn q qb
X1 dn__a inp__b sp__c vss__d sky130_fd_pr__nfet_01v8 ad=0.1875 pd=1.55 as=0.1875 ps=1.55 w=1.25 l=0.18
X2 sp__e inp__f dn vss sky130_fd_pr__nfet_01v8 ad=0.1875 pd=1.55 as=0.1875 ps=1.55 w=1.25 l=0.18
X3 dp__a inn__b sp__c vss__d sky130_fd_pr__nfet_01v8 ad=0.1875 pd=1.55 as=0.1875 ps=1.55 w=1.25 l=0.18
X4 tail inn dp__g vss sky130_fd_pr__nfet_01v8 ad=0.1875 pd=1.55 as=0.1875 ps=1.55 w=1.25 l=0.18
R1 inp inp__b 4.5
R2 dn dn__a 0.2
C1 inp__b dn__a 2e-16
C2 dn inp__f 1e-16
C3 inp dp__a 5e-17
C4 inp__b inp__f 3e-16
C5 clk inp 1.0e-15
C6 inp__f vss 4e-16
C7 inn dp 1.5e-16
.ends comparator
