* comparator with its output stage, 500 MHz, {{ corner.name }}
.include models.spice
.include comparator.spice
.temp {{ corner.temp }}

* The comparator subcircuit in comparator.spice carries an ideal {{ wiring_ff }} fF
* capacitor from each of outp and outn to vss, added by the study as a
* stand-in for the extracted wiring. It is not part of the schematic.

vdd vdd 0 {{ corner.vdd }}
vclk clk 0 pulse(0 {{ corner.vdd }} {{ half_period }} 20p 20p {{ half_period - 20e-12 }} {{ 2 * half_period }})

* The split changes sign at every falling clock edge, starting negative
vinp inp 0 pulse({{ common_mode - overdrive / 2 }} {{ common_mode + overdrive / 2 }} {{ 2 * half_period }} 20p 20p {{ 2 * half_period - 20e-12 }} {{ 4 * half_period }})
vinn inn 0 pulse({{ common_mode + overdrive / 2 }} {{ common_mode - overdrive / 2 }} {{ 2 * half_period }} 20p 20p {{ 2 * half_period - 20e-12 }} {{ 4 * half_period }})
xdut vdd 0 clk inp inn q qb comparator

* 5 fF on each output, standing in for an output inverter and its route
cq q 0 {{ load_ff }}f
cqb qb 0 {{ load_ff }}f

.control
set num_threads=1
save v(clk) v(q) v(qb) v(xdut.outp) v(xdut.outn) v(xdut.xoutput.clkd) v(xdut.xoutput.sb) v(xdut.xoutput.rb) i(vdd){% for name in pfets %} @m.xdut.xoutput.x{{ name }}.msky130_fd_pr__pfet_01v8[id]{% endfor %}

tran 0.5p {{ 2 * cycles * half_period + half_period }}
linearize
wrdata decide.txt v(clk) v(q) v(qb) v(xdut.outp) v(xdut.outn) v(xdut.xoutput.clkd) v(xdut.xoutput.sb) v(xdut.xoutput.rb) i(vdd){% for name in pfets %} @m.xdut.xoutput.x{{ name }}.msky130_fd_pr__pfet_01v8[id]{% endfor %}

.endc
.end
