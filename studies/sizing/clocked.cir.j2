* comparator clocked at 500 MHz, {{ corner.name }}
.include models.spice
.include {{ netlist }}
.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
vclk clk 0 pulse(0 {{ corner.vdd }} {{ half_period }} 20p 20p {{ half_period - 20e-12 }} {{ 2 * half_period }})
vinp inp 0 {{ common_mode + overdrive / 2 }}
vinn inn 0 {{ common_mode - overdrive / 2 }}
xdut vdd 0 clk inp inn outp outn comparator

.control
set num_threads=1
tran 0.5p {{ (2 * cycles + 1) * half_period }}
linearize v(outp) v(outn) v(clk) i(vdd)
wrdata clocked.txt v(outp) v(outn) v(clk) i(vdd)
.endc
.end
