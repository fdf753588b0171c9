* output stage gate load on outp and outn, {{ corner.name }}
.include models.spice
.include output_stage.spice
.temp {{ corner.temp }}

* outp and outn sit at the core's {{ state }} levels, with a small-signal source
* on {{ side }}
vdd vdd 0 {{ corner.vdd }}
vclkb clkb 0 {{ clkb }}
vp outp 0 dc {{ level_p }} ac {{ 1 if side == "outp" else 0 }}
vn outn 0 dc {{ level_n }} ac {{ 1 if side == "outn" else 0 }}
xdut vdd 0 clkb outp outn q qb output_stage

.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
let farad = -imag(i(v{{ side[-1] }})) / (2 * pi * {{ frequency }})
print farad
.endc
.end
