* delay: propagation delay of each static gate driving four copies of itself
* Generated from benches/delay.sp.j2 by bakeplate.sweep. One input of each gate rises at 2 ns
* and falls at 7 ns, with {{ edge }} ns edges, while the others hold the output sensitive to it.
* The delays run from the input's half-supply crossing to the output's, and are named by the
* output's edge.
Vdd vdd 0 {vdd}
{% for g in gates %}
{% set index = loop.index -%}
* {{ g.name }}: input {{ g.input }}, {{ "inverting" if g.inverting else "non-inverting" }}
Vin{{ index }} in{{ index }} 0 PWL(0n 0 2n 0 {{ 2 + edge }}n {vdd} 7n {vdd} {{ 7 + edge }}n 0)
X{{ index }} {% for net in g.nets %}{{ "in%d" % index if net == "IN" else net }} {% endfor %}y{{ index }} vdd 0 {{ g.name }}
{% for load in range(4) -%}
Xload{{ index }}_{{ load }} y{{ index }} {% for tie in g.ties %}{{ tie }} {% endfor %}out{{ index }}_{{ load }} vdd 0 {{ g.name }}
{% endfor -%}
{% endfor %}
* A delay needs far less than the project's tolerances, which are set for current ratios.
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-14
.control
tran {{ step }}n 12n
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2
{% for g in gates -%}
{% set index = loop.index -%}
{% set early, late = ("fall", "rise") if g.inverting else ("rise", "fall") -%}
meas tran {{ early }}{{ index }} trig v(in{{ index }}) val=$&half rise=1 targ v(y{{ index }}) val=$&half {{ early }}=1 > /dev/null
meas tran {{ late }}{{ index }} trig v(in{{ index }}) val=$&half fall=1 targ v(y{{ index }}) val=$&half {{ late }}=1 > /dev/null
let delay_rise_ps = rise{{ index }} * 1e12
let delay_fall_ps = fall{{ index }} * 1e12
print delay_rise_ps
print delay_fall_ps
{% endfor -%}
.endc
.end
