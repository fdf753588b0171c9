* regfile_latch delay
* clk is low for the first 4 ns, so the latch is transparent while d rises at 1 ns and
* falls at 2.5 ns. q carries about the decoder's address line. clkb falls as the latch
* closes after the rising edge at 4 ns, which bounds how soon d may change.
Xdut d clk q vdd vss regfile_latch
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 4n 100p 100p 4.9n 10n)
Vd d 0 PWL(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0)
Cq q 0 25f
.tran 5p 6n
.meas tran d_to_q_rise TRIG v(d) VAL={vdd/2} RISE=1 TARG v(q) VAL={vdd/2} RISE=1
.meas tran d_to_q_fall TRIG v(d) VAL={vdd/2} FALL=1 TARG v(q) VAL={vdd/2} FALL=1
.meas tran clk_to_closed TRIG v(clk) VAL={vdd/2} RISE=1 TARG v(xdut.clkb) VAL={vdd/2} FALL=1
.end
