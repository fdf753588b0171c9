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

.tran 0.5p 2.2n
.meas tran t_low when v(split)=0.03 rise=1 td=1n
.meas tran t_high when v(split)=0.3 rise=1 td=1n
.meas tran tau_ps param='(t_high - t_low) / log(10) * 1e12'
.end
