* mirror: ratio error of each mirror in the primitive sweep
* Generated from benches/mirror.sp.j2 by bakeplate.sweep; each input finger takes 10 uA
* and each output drain is held at its own input's drain voltage.
Vdd vdd 0 {vdd}
{% for m in mirrors %}
* {{ m.name }}: 1:{{ m.ratio }}, {{ m.fingers }} input finger(s)
{% if m.polarity == "n" -%}
Iin{{ loop.index }} vdd in{{ loop.index }} {{ 10 * m.fingers }}u
X{{ loop.index }} in{{ loop.index }} out{{ loop.index }} 0 0 {{ m.name }}
{% else -%}
Iin{{ loop.index }} in{{ loop.index }} 0 {{ 10 * m.fingers }}u
X{{ loop.index }} in{{ loop.index }} out{{ loop.index }} vdd vdd {{ m.name }}
{% endif -%}
Eh{{ loop.index }} hold{{ loop.index }} 0 in{{ loop.index }} 0 1
Vs{{ loop.index }} hold{{ loop.index }} out{{ loop.index }} 0
{% endfor %}
.control
op
{% for m in mirrors -%}
let ratio_error_pct = abs(abs(i(vs{{ loop.index }})) / ({{ m.ratio }} * {{ 10 * m.fingers }}e-6) - 1) * 100
print ratio_error_pct
{% endfor -%}
.endc
.end
