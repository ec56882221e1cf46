* gates: output level of each static gate over every input combination
* Generated from benches/gates.sp.j2 by bakeplate.sweep. Each combination is entered from one
* whose output is the opposite, held for {{ hold }} ns, and read {{ (0.9 * hold) | round(3) }} ns into it, so an
* output that floats keeps the wrong level. Every output drives the first input of four copies
* of its own gate, whose other inputs are tied to a fixed level.
Vdd vdd 0 {vdd}
{% for g in gates %}
{% set index = loop.index -%}
* {{ g.name }}: {{ g.expected | length }} combinations in {{ g.steps }} steps
{% for wave in g.waves -%}
Vin{{ index }}_{{ loop.index0 }} in{{ index }}_{{ loop.index0 }} 0 PWL({{ wave }})
{% endfor -%}
X{{ index }} {% for wave in g.waves %}in{{ index }}_{{ loop.index0 }} {% endfor %}y{{ index }} vdd 0 {{ g.name }}
{% for load in range(4) -%}
Xload{{ index }}_{{ load }} y{{ index }} {% for tie in g.ties %}{{ tie }} {% endfor %}out{{ index }}_{{ load }} vdd 0 {{ g.name }}
{% endfor -%}
{% endfor %}
* The project's tolerances are set for current ratios near 1e-5. A logic level against a
* 10 % margin needs far less, and the tight set makes this transient several times slower.
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-14
.control
tran {{ step }}n {{ stop }}n
meas tran supply find v(vdd) at={{ step }}n > /dev/null
{% for g in gates -%}
{% set index = loop.index -%}
let wrong_outputs = 0
{% for level in g.expected -%}
meas tran y{{ index }}_{{ loop.index0 }} find v(y{{ index }}) at={{ ((g.samples[loop.index0] + 0.9) * hold) | round(3) }}n > /dev/null
let wrong_outputs = wrong_outputs + (abs(y{{ index }}_{{ loop.index0 }} - {{ level }} * supply) gt 0.1 * supply)
{% endfor -%}
print wrong_outputs
{% endfor -%}
.endc
.end
