* comparator regeneration time constant

* Supply, clock and a 5 mV split at vdd - cm_drop
.param cm_drop = 0.1
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
vinp inp 0 {vdd - cm_drop + 0.0025}
vinn inn 0 {vdd - cm_drop - 0.0025}

xdut vdd vss clk inp inn q qb comparator

* Take the magnitude of the split for the crossings
bsplit split 0 v = abs(v(xdut.outp) - v(xdut.outn))

* Use KLU with a pivot tolerance of 0.1. With KLU's default of 0.001 the extracted
* comparator took about 25 Newton iterations a time point on the overdrive patterns,
* and Sparse 1.3 is about five times slower a point than KLU
.option klu pivrel=0.1

* Cap the step at 5 ps. A 0.5 ps step gave tau_ps within 0.1 % of this at every
* corner in about 25 times the run time.
.tran 5p 2.2n 0 5p
.meas tran t_low when v(split)=0.03 rise=1 td=1n
.meas tran t_high when v(split)=0.3 rise=1 td=1n
.meas tran tau_ps param='(t_high - t_low) / log(10) * 1e12'
.end
