* rref_dc: R_REF(N) of the reference resistor alone, {{ view }}, at {{ temps|join(', ') }} C ({{ corner }}).
* V_REF held at {{ v_ref }} V (its operating level), R = V / I.  Code bits from bench sources,
* changed with alter between operating points (no re-parse: a Monte Carlo draw stays the same
* for every code of one run).  Kit {{ kit.name }}.
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
Vref vref 0 {{ v_ref }}
Vdd vdd 0 {{ vdd }}
{% for b in range(8) -%}
Vcode{{ b }} code{{ b }} 0 0
{% endfor -%}
Xr vref 0 vdd {% for b in range(8) %}code{{ b }} {% endfor %}rref
.control
{% for t in temps %}
option temp={{ t }}
{% for n, bits in codes -%}
{% for b in range(8) %}alter Vcode{{ b }} dc={{ vdd if bits[b] else 0 }}
{% endfor -%}
op
let r = -{{ v_ref }}/i(Vref)
echo RESULT r_{{ n }}@{{ t }} $&r
{% endfor -%}
{% endfor %}
.endc
.end
