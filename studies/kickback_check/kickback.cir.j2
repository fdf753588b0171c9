* comparator kickback waveforms, {{ corner.name }}
.include models.spice
.include {{ netlist }}
.temp {{ corner.temp }}
.option seed=1

* Supply and clock, one warm-up decision at 1 ns and the measured one at 3 ns
vdd vdd 0 {{ corner.vdd }}
vss vss 0 0
vclk clk 0 pulse(0 {{ corner.vdd }} 1n 20p 20p 0.98n 2n)

* Precharge the bitlines 5 mV apart at vdd - 0.1 V and float them at 2.5 ns
vbitp bitp 0 {{ bitline_p }}
vbitn bitn 0 {{ bitline_n }}
vfloat float 0 pwl(0 1 2.49n 1 2.5n 0)
sp inp bitp float 0 precharge
sn inn bitn float 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e13
cbitp inp 0 {{ bitline_f }}f
cbitn inn 0 {{ bitline_f }}f

xdut {{ ports | join(" ") }} comparator

* Load q and qb as the kickback bench does
cq {{ q }} 0 5f
cqb {{ qb }} 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 5n
wrdata waveforms.txt v(inp) v(inn) v({{ dp }}) v({{ dn }}) v({{ sp }}) v(clk)
.endc
.end
