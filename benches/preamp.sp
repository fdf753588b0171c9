* comparator preamplifier tracking time constant

* Supply, the clock held low so the comparator tracks, and a 10 mV differential step
* at 0.5 ns about vdd - cm_drop
.param cm_drop = 0.1
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 0
vstep step 0 pwl(0 -5m 0.495n -5m 0.505n 5m)
binp inp 0 v = {vdd - cm_drop} + 0.5*v(step)
binn inn 0 v = {vdd - cm_drop} - 0.5*v(step)

xdut vdd vss clk inp inn q qb comparator

* Load q and qb as the overdrive bench does
cq q 0 5f
cqb qb 0 5f

* Use KLU with a pivot tolerance of 0.1, as the regen bench does, and cap the step at
* 2 ps for the fit
.option klu pivrel=0.1

.control
tran 2p 3.5n 0 2p
set wr_singlescale
set wr_vecnames
wrdata preamp.txt v(inp) v(inn) v(xdut.outp) v(xdut.outn)
.endc
.end
