* comparator offset on a slow ramp, {{ name }}
.include models.spice
.include {{ netlist }}
.temp {{ corner.temp }}
.option seed={{ seed }}
.option klu
.param vdd={{ corner.vdd }}

* Supply and the bench's clock, rising through vdd/2 at 0.2 ns + 2k ns
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.19n 20p 20p 0.98n 2n)

* Hold the start for the warm-up decision and the first decision at 2.2 ns, then ramp
* the split by {{ step_mv }} mV a cycle to {{ stop_mv }} mV at the last edge
vcm cm 0 {vdd - 0.1}
vinp inp cm pwl(0 {{ start_mv / 2000 }} 2.2n {{ start_mv / 2000 }} {{ last_edge_ns }}n {{ stop_mv / 2000 }})
vinn inn cm pwl(0 {{ -start_mv / 2000 }} 2.2n {{ -start_mv / 2000 }} {{ last_edge_ns }}n {{ -stop_mv / 2000 }})

xdut vdd vss clk inp inn q qb comparator

.control
tran {{ max_step }} {{ stop_ns }}n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(clk) v(q) v(qb) v(vdd) v(inp) v(inn)
.endc
.end
