* regfile_write_enable delay
* we_q is held high and clk rises at 1 ns and falls at 3 ns. wen carries the gates of the
* eight write drivers, 16 nfets of 1 um with their drains at vdd, and 2 fF of met1.
Xdut we_q clk wen vdd vss regfile_write_enable
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwe we_q 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 10n)
XL vdd wen 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=16
Cw wen 0 2f
.tran 5p 4.5n
.meas tran clk_to_wen_rise TRIG v(clk) VAL={vdd/2} RISE=1 TARG v(wen) VAL={vdd/2} RISE=1
.meas tran clk_to_wen_fall TRIG v(clk) VAL={vdd/2} FALL=1 TARG v(wen) VAL={vdd/2} FALL=1
.meas tran wen_rise_time TRIG v(wen) VAL={0.1*vdd} RISE=1 TARG v(wen) VAL={0.9*vdd} RISE=1
.end
