* comparator metastable point for equation (5), {{ corner.name }}
.include models.spice
.include {{ netlist }}
.temp {{ corner.temp }}
.option seed=1

* Hold clk high and both inputs at vdd - 0.1 V
vdd vdd 0 {{ corner.vdd }}
vss vss 0 0
vclk clk 0 {{ corner.vdd }}
vinp inp 0 {{ common_mode }}
vinn inn 0 {{ common_mode }}
xdut {{ ports | join(" ") }} comparator

* Drive 1 A of AC current into outp and out of outn
itest {{ outn }} {{ outp }} dc 0 ac 1

.control
set num_threads=1

* Solve the balanced point
op
echo "outp_v = $&v({{ outp }})"
echo "outn_v = $&v({{ outn }})"
{% for device in mos %}
echo "{{ device.name | lower }}_gm = $&@m.xdut.{{ device.name | lower }}.m{{ device.model }}[gm]"
echo "{{ device.name | lower }}_gds = $&@m.xdut.{{ device.name | lower }}.m{{ device.model }}[gds]"
echo "{{ device.name | lower }}_id = $&@m.xdut.{{ device.name | lower }}.m{{ device.model }}[id]"
{% endfor %}
{% for device in resistors %}
echo "{{ device.name | lower }}_v0 = $&v({{ nodes[device.terminals[0]] }})"
echo "{{ device.name | lower }}_v1 = $&v({{ nodes[device.terminals[1]] }})"
echo "{{ device.name | lower }}_i = $&@r.xdut.{{ device.name | lower }}.x0.rbody[i]"
{% endfor %}

* Sweep the differential admittance
ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
let vdiff = v({{ outp }}) - v({{ outn }})
let yre = real(2 / vdiff)
let yim = imag(2 / vdiff)
wrdata admittance.txt yre yim
.endc
.end
