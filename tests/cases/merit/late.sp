* behavioural comparator stand-in for the merit bench, output at the falling edge

.subckt comparator vdd vss clk inp inn q qb

* Scale the clock to 1 V logic and take the sign of the input
bclock clock 0 v = v(clk, vss) / v(vdd, vss)
bclockb clockb 0 v = 1 - v(clock)
bsense sense 0 v = v(inp) > v(inn) ? 1 : 0

* Sample the sign at the rising edge of clk and pass it to q at the falling edge, so
* clock-to-Q is half the period
abridge [clock clockb sense] [dclock dclockb dsense] tobits
asample dsense dclock null null dheld null first
aflop dheld dclockb null null dq dqb second
aout [dq dqb] [qlevel qblevel] levels
.model tobits adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model first d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model second d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model levels dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

* Drive q and qb between the rails
bq q vss v = v(qlevel) * v(vdd, vss)
bqb qb vss v = v(qblevel) * v(vdd, vss)

* Track and regenerate as the sound stand-in does
csplit split 0 100f
bsplit 0 split i = v(clock) > 0.5 ? 2.5e-3 * v(split) * (1 - pow(abs(v(split)) / 0.7, 8))
+ : 1e-3 * (2 * v(inp, inn) - v(split))
boutp outp vss v = 1.4 + 0.5 * v(split)
boutn outn vss v = 1.4 - 0.5 * v(split)

* Draw 1 mA from a 1.8 V supply
rsupply vdd vss 1.8k
.ends
