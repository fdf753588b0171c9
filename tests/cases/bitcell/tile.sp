* behavioural bitcell tile stand-in with set inverter thresholds

.subckt bitcell_tile_small bla_0 bla_b_0 blb_b_0 blb_0 bla_1 bla_b_1 blb_b_1 blb_1 wla_0 wlb_0 vdd vss

* Drive qb from q and q from qb through steep inverters, thresholds t_one and t_two
* times the supply, each through 1 mS so the bench's 1 kS force overrides them
bqb vss xcell_r0_c0_qb i = 1e-3 * (max(0, min(v(vdd, vss), v(vdd, vss) / 2
+ - 1000 * (v(xcell_r0_c0_q, vss) - t_one * v(vdd, vss)))) - v(xcell_r0_c0_qb, vss))
bq vss xcell_r0_c0_q i = 1e-3 * (max(0, min(v(vdd, vss), v(vdd, vss) / 2
+ - 1000 * (v(xcell_r0_c0_qb, vss) - t_two * v(vdd, vss)))) - v(xcell_r0_c0_q, vss))

* Join each storage node to its bitlines while the wordline is on, through g_read
* while both wordlines are on and through g_write while one is
bport port 0 v = (v(wla_0, vss) > v(vdd, vss) / 2 ? 1 : 0) + (v(wlb_0, vss) > v(vdd, vss) / 2 ? 2 : 0)
baccessq vss xcell_r0_c0_q i = (v(port) > 2.5 ? g_read : g_write)
+ * ((v(port) == 1 || v(port) > 2.5 ? 1 : 0) * (v(bla_0) - v(xcell_r0_c0_q))
+ + (v(port) > 1.5 ? 1 : 0) * (v(blb_0) - v(xcell_r0_c0_q)))
baccessqb vss xcell_r0_c0_qb i = (v(port) > 2.5 ? g_read : g_write)
+ * ((v(port) == 1 || v(port) > 2.5 ? 1 : 0) * (v(bla_b_0) - v(xcell_r0_c0_qb))
+ + (v(port) > 1.5 ? 1 : 0) * (v(blb_b_0) - v(xcell_r0_c0_qb)))
.ends
