* behavioural comparator stand-in with q and qb exchanged

.subckt comparator vdd vss clk inp inn q qb

* Force a time point every 5 ps, so that the flop sees the input cross the
* threshold within 5 ps of the crossing
vgrid grid 0 pulse(0 1 0 5p 5p 5p 20p)

* Scale the clock to 1 V logic and compare the split with the threshold
bclock clock 0 v = v(clk, vss) / v(vdd, vss)
bsense sense 0 v = v(inp, inn) > threshold ? 1 : 0

* Sample the decision at the rising edge of clk plus the aperture delay
aclock [clock] [dclock] clockbridge
asense [sense] [dsense] sensebridge
aflop dsense dclock null null dq dqb flop
aout [dq dqb] [qlevel qblevel] levels
.model clockbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={aperture} fall_delay={aperture})
.model sensebridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model levels dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

* Drive q and qb between the rails, each from the other's flop output
bq q vss v = v(qblevel) * v(vdd, vss)
bqb qb vss v = v(qlevel) * v(vdd, vss)
.ends
