* regfile_delay_chain delay
* clk rises at 1 ns and falls at 3 ns. sense carries the clk inputs of eight comparators,
* taken as 200 fF.
Xdut clk sense vdd vss regfile_delay_chain
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 10n)
Cs sense 0 200f
.tran 5p 4.5n
.meas tran clk_to_sense_rise TRIG v(clk) VAL={vdd/2} RISE=1 TARG v(sense) VAL={vdd/2} RISE=1
.meas tran clk_to_sense_fall TRIG v(clk) VAL={vdd/2} FALL=1 TARG v(sense) VAL={vdd/2} FALL=1
.meas tran sense_rise_time TRIG v(sense) VAL={0.1*vdd} RISE=1 TARG v(sense) VAL={0.9*vdd} RISE=1
.end
