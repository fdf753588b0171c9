* nfet_01v8 pair mismatch, seed {{ seed }}
.lib {{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.option seed={{ seed }}

vdrain drain 0 {{ drain }}
vgate gate 0 {{ common_mode }}

{% for shape in shapes %}
{% set s = loop.index0 %}
* shape {{ s }}: {{ shape.fingers }} x {{ shape.finger_width }} / {{ shape.length }}
{% for k in range(pairs) %}
va{{ s }}_{{ k }} drain da{{ s }}_{{ k }} 0
vb{{ s }}_{{ k }} drain db{{ s }}_{{ k }} 0
itail{{ s }}_{{ k }} src{{ s }}_{{ k }} 0 {{ current }}
xa{{ s }}_{{ k }} da{{ s }}_{{ k }} gate src{{ s }}_{{ k }} 0 sky130_fd_pr__nfet_01v8 w={{ shape.width }} l={{ shape.length }} nf={{ shape.fingers }}
xb{{ s }}_{{ k }} db{{ s }}_{{ k }} gb{{ s }}_{{ k }} src{{ s }}_{{ k }} 0 sky130_fd_pr__nfet_01v8 w={{ shape.width }} l={{ shape.length }} nf={{ shape.fingers }}
* Drive the second gate from the current difference, so the operating point is the balance point.
bservo{{ s }}_{{ k }} gb{{ s }}_{{ k }} gate v = 1e7*(i(va{{ s }}_{{ k }})-i(vb{{ s }}_{{ k }}))
{% endfor %}
{% endfor %}

.control
set num_threads=1
op
{% for shape in shapes %}
{% set s = loop.index0 %}
{% for k in range(pairs) %}
echo "offset {{ s }} {{ k }} $&v(gb{{ s }}_{{ k }}) $&v(gate) $&i(va{{ s }}_{{ k }}) $&i(vb{{ s }}_{{ k }})"
{% endfor %}
{% endfor %}
.endc
.end
