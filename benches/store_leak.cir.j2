* store_leak: leakage of the periphery of {{ store }} at corner {{ corner }}, {{ temps|join(', ') }} C.
* The array's leakage comes from the cell bench (store_cell: same bitline levels, per cell
* and state) times the cell count; this deck measures everything around it, inputs low:
*   awake:     vdd = vdd_p = {{ vdd }} V, rst_n high, precharge on (pre_n low): the
*              read bitlines sit at vdd_p, the write bitlines and wordlines low;
*   retention: vdd = {{ vdd }} V (output latches), vdd_p = 0 (periphery off, so it delivers
*              no power: the count is what vdd delivers).  Reached by a transient from the
*              awake state (vdd_p and rst_n fall in 10 ns at 20 ns) so every latch keeps a
*              real state: a fresh op landed output latches on their metastable point at
*              ff/55 C (608 uA of crowbar current reported as leakage).  Measured as the
*              average over the last 30 ns of 150 ns.
* Nodesets put every loader stage and output latch at 0 for the awake op.
* Current = what vdd, vdd_p and rst_n deliver (the other inputs sit at 0 V).
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Vp vdd_p 0 PWL(0 {{ vdd }} 20n {{ vdd }} 30n 0)
Vrst rst_n 0 PWL(0 {{ vdd }} 20n {{ vdd }} 30n 0)
Vlo lo 0 0
Xperiph vdd vdd_p 0 lo lo rst_n lo lo lo lo {% for k in range(abits) %}lo {% endfor %}
+ {% for r in range(words) %}wwl{{ r }} rwl{{ r }} {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} rbl{{ b }} {% endfor %}
+ {% for b in range(bits) %}dout{{ b }} {% endfor %}sdout store_periphery_{{ words }}x{{ bits }}
.nodeset {% for b in range(bits) %}v(dout{{ b }})=0 v(xperiph.sq{{ b }})=0 {% endfor %}
.control
option numdgt=7
{% for t, modes in points %}
* -- {{ t }} C
option temp={{ t }}
{% if 'awake' in modes %}
op
let i_vdd = -i(Vdd)
let i_p = -i(Vp) - i(Vrst)
echo RESULT awake_vdd@{{ '%g' % t }} $&i_vdd
echo RESULT awake_p@{{ '%g' % t }} $&i_p
destroy all
{% endif %}{% if 'ret' in modes %}
{{ options }}
tran 0.5n 150n 0 1n
let i_vdd = -i(Vdd)
meas tran ret_vdd avg i_vdd from=120n to=150n
echo RESULT ret_vdd@{{ '%g' % t }} $&ret_vdd
echo RESULT ret_p@{{ '%g' % t }} 0
destroy all
{% endif %}{% endfor %}
.endc
.end
