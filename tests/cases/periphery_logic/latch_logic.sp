* regfile_latch logic
* clk is high from 2 to 4 ns and from 6 to 8 ns. d changes while clk is low, when q
* must follow it, and while clk is high, when q must hold the value of the rising edge.
Xdut d clk q vdd vss regfile_latch
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Vd d 0 PWL(0 0 0.5n 0 0.55n {vdd} 1.2n {vdd} 1.25n 0 1.6n 0 1.65n {vdd} 2.6n {vdd} 2.65n 0
+ 3.2n 0 3.25n {vdd} 3.5n {vdd} 3.55n 0 6.5n 0 6.55n {vdd})
Cq q 0 10f
.control
tran 10p 10n
linearize
set wr_singlescale
set wr_vecnames
wrdata latch_logic.txt v(clk) v(d) v(q)
.endc
.end
