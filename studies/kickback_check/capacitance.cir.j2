* input pair capacitances before the falling clock edge, {{ corner.name }}
.include models.spice
.temp {{ corner.temp }}
.option seed=1

* Bias each half at the node voltages of the transient
vsource source 0 {{ source_v }}
{% for half in halves %}
vgate_{{ half.name }} gate_{{ half.name }} 0 dc {{ half.gate_v }} ac 0
vdrain_{{ half.name }} drain_{{ half.name }} 0 dc {{ half.drain_v }} ac 0
{% for finger in half.fingers %}
x{{ half.name }}_{{ finger.name | lower }} drain_{{ half.name }} gate_{{ half.name }} source 0 {{ finger.model }} {{ finger.parameters.items() | map("join", "=") | join(" ") }}
{% endfor %}
{% endfor %}

.control
set num_threads=1

* Read the charge derivatives and overlaps of every finger
op
{% for half in halves %}
{% for finger in half.fingers %}
{% set path = "@m.x" ~ half.name ~ "_" ~ (finger.name | lower) ~ ".m" ~ finger.model %}
{% for key in keys %}
echo "{{ half.name }}_{{ finger.name | lower }}_{{ key }} = $&{{ path }}[{{ key }}]"
{% endfor %}
{% endfor %}
{% endfor %}

* Drive the drains and read the gate currents
{% for half in halves %}
alter vdrain_{{ half.name }} ac = 1
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for half in halves %}
let {{ half.name }}_cgd_ac = imag(i(vgate_{{ half.name }})) / (2 * pi * {{ frequency }})
echo "{{ half.name }}_cgd_ac = $&{{ half.name }}_cgd_ac"
{% endfor %}

* Drive the gates with the drains held
{% for half in halves %}
alter vdrain_{{ half.name }} ac = 0
alter vgate_{{ half.name }} ac = 1
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for half in halves %}
let {{ half.name }}_cgg_ac = -imag(i(vgate_{{ half.name }})) / (2 * pi * {{ frequency }})
echo "{{ half.name }}_cgg_ac = $&{{ half.name }}_cgg_ac"
{% endfor %}
.endc
.end
