* comparator overdrive at nyquist

* Supply and a 500 MHz clock, rising through vdd/2 at 1 ns + 2k ns
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.99n 20p 20p 0.98n 2n)

* Differential input, offset plus a 250 MHz cosine that peaks on every rising edge.
* The four patterns sample +200/+5, +200/-5, -200/-5 and -200/+5 mV. Each change of
* offset and amplitude falls on a peak where both patterns have the same value and
* zero slope, at 21 ns, 35 ns and 53 ns, so the input stays smooth. The common mode
* sits cm_drop below vdd.
.param cm_drop = 0.1
bdiff diff 0 v = (0.1025 - 0.005*u(time - 21n) - 0.2*u(time - 35n) + 0.005*u(time - 53n))
+ + (0.0975 + 0.005*u(time - 21n) - 0.2*u(time - 35n) - 0.005*u(time - 53n))
+ * cos(2*pi*250e6*(time - 1n))
binp inp 0 v = {vdd - cm_drop} + 0.5*v(diff)
binn inn 0 v = {vdd - cm_drop} - 0.5*v(diff)

xdut vdd vss clk inp inn q qb comparator

* Load each output with 5 fF, a stand-in for the input of a register file
* column's output inverter and its route to the dout pin
cq q 0 5f
cqb qb 0 5f

* Use KLU with a pivot tolerance of 0.1, as the regen bench does. With the default
* tolerance of 0.001 the run at tt took eight times as long as with Sparse 1.3.
.option klu pivrel=0.1

* Run two warm-up cycles and 32 decisions, stop 10 ps before the next edge, and
* average the supply over the 32 decision cycles. The measure sits in the control
* block because a .meas line beside it makes batch ngspice run the analysis twice.
.control
tran 50p 68.99n
meas tran supply_avg avg i(vdd) from=4.99n to=68.99n
let supply_ma = -supply_avg * 1e3
echo "supply_ma = $&supply_ma"
set wr_singlescale
set wr_vecnames
wrdata overdrive.txt v(clk) v(q) v(qb) v(vdd) v(inp) v(inn)
.endc
.end
