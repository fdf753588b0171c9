* Fig. 8 latch model, C = {{ "%g" % (capacitance * 1e15) }} fF, L = {{ "%g" % (inductance * 1e9) }} nH
* Generated from studies/fig8/fig8.cir.j2 by studies/fig8/run.py
.param g={{ transconductance }} r={{ resistance }} c={{ capacitance }}

* Side p, sunk by g v(n)
Rp p xp {r}
{% if inductance > 0 %}Lp xp 0 {{ inductance }} ic=0{% else %}Vp xp 0 0{% endif %}
Cp p 0 {c} ic={{ start / 2 }}
Gp p 0 n 0 {g}

* Side n, sunk by g v(p)
Rn n xn {r}
{% if inductance > 0 %}Ln xn 0 {{ inductance }} ic=0{% else %}Vn xn 0 0{% endif %}
Cn n 0 {c} ic={{ -start / 2 }}
Gn n 0 p 0 {g}

.options reltol=1e-6
.tran {{ step }} {{ stop }} 0 {{ step }} uic
.control
run
write fig8.raw v(p) v(n)
.endc
.end
