* behavioural bitcell tile stand-in, cut off inside an expression

.subckt bitcell_tile_small bla_0 bla_b_0 blb_b_0 blb_0 bla_1 bla_b_1 blb_b_1 blb_1 wla_0 wlb_0 vdd vss

* Drive qb from q and q from qb through steep inverters, thresholds t_one and t_two
* times the supply, each through 1 mS so the bench's 1 kS force overrides them
bqb vss xcell_r0_c0_qb i = 1e-3 * (max(0, min(v(vdd, vss), v(vdd, vss) / 2
+ - 1000 * (v(xcell_r0_c0_q, vss
.ends
