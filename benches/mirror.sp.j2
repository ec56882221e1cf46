* mirror: ratio error of each mirror, and output change over a drain swing of each cascode mirror
* Generated from benches/mirror.sp.j2 by bakeplate.sweep. Each input finger takes 10 uA and each
* output drain is held at its own input's drain voltage. Each cascode mirror is placed twice more,
* with its output 0.4 V and 0.8 V from its rail, and its cascode gate is held at its bias from that rail.
* An input that would leave the rails to carry its current is clamped there through 1 kohm,
* so a mirror that cannot take its input reads short of its current instead of exact.
Vdd vdd 0 {vdd}
{% for m in mirrors %}
{% set index = loop.index -%}
{% set current = 10 * m.fingers -%}
{% set cascode = m.cascode | default(false) -%}
{% set casc = "casc%d " % index if cascode else "" -%}
{% if cascode -%}
* {{ m.name }}: cascode 1:{{ m.ratio }}, {{ m.fingers }} input finger(s), cascode gate {{ m.bias }} V from its rail
{% else -%}
* {{ m.name }}: 1:{{ m.ratio }}, {{ m.fingers }} input finger(s)
{% endif -%}
{% if m.polarity == "n" -%}
Iin{{ index }} vdd in{{ index }} {{ current }}u
Bclamp{{ index }} in{{ index }} vdd I = max(v(in{{ index }}) - v(vdd), 0) / 1k
X{{ index }} in{{ index }} out{{ index }} {{ casc }}0 0 {{ m.name }}
{% else -%}
Iin{{ index }} in{{ index }} 0 {{ current }}u
Bclamp{{ index }} 0 in{{ index }} I = max(-v(in{{ index }}), 0) / 1k
X{{ index }} in{{ index }} out{{ index }} {{ casc }}vdd vdd {{ m.name }}
{% endif -%}
Eh{{ index }} hold{{ index }} 0 in{{ index }} 0 1
Vs{{ index }} hold{{ index }} out{{ index }} 0
{% if cascode -%}
{% if m.polarity == "n" -%}
Vc{{ index }} casc{{ index }} 0 {{ m.bias }}
{% else -%}
Vc{{ index }} vdd casc{{ index }} {{ m.bias }}
{% endif -%}
{% for swing, drain in (("low", 0.4), ("high", 0.8)) -%}
{% if m.polarity == "n" -%}
Iin{{ index }}_{{ swing }} vdd in{{ index }}_{{ swing }} {{ current }}u
Bclamp{{ index }}_{{ swing }} in{{ index }}_{{ swing }} vdd I = max(v(in{{ index }}_{{ swing }}) - v(vdd), 0) / 1k
X{{ index }}_{{ swing }} in{{ index }}_{{ swing }} out{{ index }}_{{ swing }} casc{{ index }} 0 0 {{ m.name }}
V{{ swing }}{{ index }} out{{ index }}_{{ swing }} 0 {{ drain }}
{% else -%}
Iin{{ index }}_{{ swing }} in{{ index }}_{{ swing }} 0 {{ current }}u
Bclamp{{ index }}_{{ swing }} 0 in{{ index }}_{{ swing }} I = max(-v(in{{ index }}_{{ swing }}), 0) / 1k
X{{ index }}_{{ swing }} in{{ index }}_{{ swing }} out{{ index }}_{{ swing }} casc{{ index }} vdd vdd {{ m.name }}
V{{ swing }}{{ index }} vdd out{{ index }}_{{ swing }} {{ drain }}
{% endif -%}
{% endfor -%}
{% endif -%}
{% endfor %}
{% if mirrors | map(attribute="cascode", default=false) | select | list -%}
* Start the operating point from gmin stepping. From a plain Newton start the input of a
* pfet cascode can settle on a false solution tens of volts below ground.
.options noopiter
{% endif -%}
.control
op
{% for m in mirrors -%}
let ratio_error_pct = abs(abs(i(vs{{ loop.index }})) / ({{ m.ratio }} * {{ 10 * m.fingers }}e-6) - 1) * 100
print ratio_error_pct
{% endfor -%}
{% for m in mirrors -%}
{% if m.cascode | default(false) -%}
let cascode_change_pct = abs(abs(i(vhigh{{ loop.index }})) - abs(i(vlow{{ loop.index }}))) / abs(i(vhigh{{ loop.index }})) * 100
print cascode_change_pct
{% endif -%}
{% endfor -%}
.endc
.end
