* behavioural comparator stand-in for the merit bench, wrong on large inputs

.subckt comparator vdd vss clk inp inn q qb

* Scale the clock to 1 V logic and take the sign of the input, inverted beyond 50 mV
bclock clock 0 v = v(clk, vss) / v(vdd, vss)
bsense sense 0 v = abs(v(inp, inn)) > 0.05 ? (v(inp) > v(inn) ? 0 : 1) : (v(inp) > v(inn) ? 1 : 0)

* Sample the sign at the rising edge of clk, 600 ps to q
abridge [clock sense] [dclock dsense] tobits
aflop dsense dclock null null dq dqb flop
aout [dq dqb] [qlevel qblevel] levels
.model tobits adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=600p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model levels dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

* Drive q and qb between the rails
bq q vss v = v(qlevel) * v(vdd, vss)
bqb qb vss v = v(qblevel) * v(vdd, vss)

* Draw 1 mA from a 1.8 V supply
rsupply vdd vss 1.8k
.ends
