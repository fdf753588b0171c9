* behavioural comparator stand-in whose outputs stay at half supply

.subckt comparator vdd vss clk inp inn q qb

* Hold q and qb at vdd/2 but lean q towards the decision by 10 mV
bq q vss v = v(vdd, vss) / 2 + (v(inp, inn) > threshold ? 0.01 : -0.01)
bqb qb vss v = v(vdd, vss) / 2
.ends
