* res_unit: resistance against temperature of the two resistor flavours and of the
* ladder_unit as drawn; 0.1 V across each, body at vss.  Kit {{ kit.name }}, tc_mode {{ tc_mode }}.
{% for line in models %}{{ line }}
{% endfor %}
{% if unit_netlist %}{{ unit_netlist }}{% endif %}
{% for r in resistors -%}
V{{ r.name }} {{ r.name }} 0 0.1
{{ kit.resistor(r.name, r.kind, r.name, '0', '0', r.l) }}
{% endfor -%}
{% if unit_netlist -%}
Vunit unit 0 0.1
Xunit unit 0 0 ladder_unit
{% endif %}
.control
foreach t {{ temps|join(' ') }}
  option temp=$t
  op
{% for r in resistors %}  let r = -0.1/i(V{{ r.name }})
  echo RESULT {{ r.name }}@$t $&r
{% endfor %}{% if unit_netlist %}  let r = -0.1/i(Vunit)
  echo RESULT unit@$t $&r
{% endif %}end
.endc
.end
