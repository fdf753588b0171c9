* behavioural comparator stand-in for the merit bench, slow output

.subckt comparator vdd vss clk inp inn q qb

* Scale the clock to 1 V logic and take the sign of the input
bclock clock 0 v = v(clk, vss) / v(vdd, vss)
bsense sense 0 v = v(inp) > v(inn) ? 1 : 0

* Sample the sign at the rising edge of clk, 900 ps to q
abridge [clock sense] [dclock dsense] tobits
aflop dsense dclock null null dq dqb flop
aout [dq dqb] [qlevel qblevel] levels
.model tobits adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=900p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model levels dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

* Drive q and qb between the rails
bq q vss v = v(qlevel) * v(vdd, vss)
bqb qb vss v = v(qblevel) * v(vdd, vss)

* Track the input with a gain of 2 while clk is low. While it is high, regenerate with a
* 40 ps time constant (100 fF on 2.5 mS) up to a swing of 0.7 V.
csplit split 0 100f
bsplit 0 split i = v(clock) > 0.5 ? 2.5e-3 * v(split) * (1 - pow(abs(v(split)) / 0.7, 8))
+ : 1e-3 * (2 * v(inp, inn) - v(split))
boutp outp vss v = 1.4 + 0.5 * v(split)
boutn outn vss v = 1.4 - 0.5 * v(split)

* Draw 1 mA from a 1.8 V supply
rsupply vdd vss 1.8k
.ends
