* store_leak: leakage of the periphery of {{ store }} at corner {{ corner }}, {{ temps|join(', ') }} C.
* The array's leakage comes from the cell bench (store_cell: same bitline levels, per cell
* and state) times the cell count; this deck measures everything around it, inputs low:
*   awake:     vdd = vdd_p = {{ vdd }} V, rst_n high, precharge on (pre_n low): the
*              read bitlines sit at vdd_p, the write bitlines and wordlines low;
*   retention: vdd = {{ vdd }} V (output latches), vdd_p = 0 (periphery off).
* Current = what vdd, vdd_p and rst_n deliver (the other inputs sit at 0 V).
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Vp vdd_p 0 {{ vdd }}
Vrst rst_n 0 {{ vdd }}
Vlo lo 0 0
Xperiph vdd vdd_p 0 lo lo rst_n lo lo lo lo {% for k in range(abits) %}lo {% endfor %}
+ {% for r in range(words) %}wwl{{ r }} rwl{{ r }} {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} rbl{{ b }} {% endfor %}
+ {% for b in range(bits) %}dout{{ b }} {% endfor %}sdout store_periphery_{{ words }}x{{ bits }}
.control
option numdgt=7
{% for t, modes in points %}
* -- {{ t }} C
option temp={{ t }}
{% for mode in modes %}
alter Vp dc = {{ vdd if mode == 'awake' else 0 }}
alter Vrst dc = {{ vdd if mode == 'awake' else 0 }}
op
let i_vdd = -i(Vdd)
let i_p = -i(Vp) - i(Vrst)
echo RESULT {{ mode }}_vdd@{{ '%g' % t }} $&i_vdd
echo RESULT {{ mode }}_p@{{ '%g' % t }} $&i_p
destroy all
{% endfor %}{% endfor %}
.endc
.end
