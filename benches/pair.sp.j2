* pair: drain-current balance of each matched pair
* Generated from benches/pair.sp.j2 by bakeplate.sweep. Both gates sit 0.8 V from the pair's
* own rail, both drains are held at half the supply, and S carries 10 uA for every active unit.
Vdd vdd 0 {vdd}
{% for p in pairs %}
{% set index = loop.index -%}
* {{ p.name }}: {{ p.ratio }}:1, {{ p.units }} active units
{% if p.polarity == "n" -%}
Vg{{ index }} g{{ index }} 0 0.8
Vda{{ index }} d1_{{ index }} 0 {vdd / 2}
Vdb{{ index }} d2_{{ index }} 0 {vdd / 2}
Is{{ index }} s{{ index }} 0 {{ 10 * p.units }}u
X{{ index }} d1_{{ index }} d2_{{ index }} g{{ index }} g{{ index }} s{{ index }} 0 {{ p.name }}
{% else -%}
Vg{{ index }} vdd g{{ index }} 0.8
Vda{{ index }} vdd d1_{{ index }} {vdd / 2}
Vdb{{ index }} vdd d2_{{ index }} {vdd / 2}
Is{{ index }} vdd s{{ index }} {{ 10 * p.units }}u
X{{ index }} d1_{{ index }} d2_{{ index }} g{{ index }} g{{ index }} s{{ index }} vdd {{ p.name }}
{% endif -%}
{% endfor %}
.control
op
{% for p in pairs -%}
let imbalance_pct = abs(abs(i(vda{{ loop.index }})) / ({{ p.ratio }} * abs(i(vdb{{ loop.index }}))) - 1) * 100
print imbalance_pct
{% endfor -%}
.endc
.end
