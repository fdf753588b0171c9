* comparator kickback onto floating bitlines

* Supply and clock, one warm-up decision at 1 ns and the measured one at 3 ns
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)

* Precharged bitlines, 5 mV apart at vdd - 0.1 V, left floating 0.5 ns before the measured edge
vbitp bitp 0 {vdd - 0.1 + 0.0025}
vbitn bitn 0 {vdd - 0.1 - 0.0025}
vfloat float 0 pwl(0 1 2.49n 1 2.5n 0)
sp inp bitp float 0 precharge
sn inn bitn float 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e13
cbitp inp 0 100f
cbitn inn 0 100f

xdut vdd vss clk inp inn q qb comparator

* Load q and qb as the overdrive bench does
cq q 0 5f
cqb qb 0 5f

* Take the differential bitline voltage
bsplit split 0 v = v(inp) - v(inn)

* Use KLU with a pivot tolerance of 0.1, as the regen bench does, and cap the step at
* 5 ps. A 2 ps cap moved vdiff_mv by less than 0.03 mV at every corner.
.option klu pivrel=0.1
.tran 5p 5n 0 5p
.meas tran start find v(split) at=2.99n
.meas tran highest max v(split) from=2.99n to=4.99n
.meas tran lowest min v(split) from=2.99n to=4.99n
.meas tran vdiff_mv param='1000 * max(abs(highest - start), abs(lowest - start))'
.end
