* store_cell ({{ part }}): the 8T cell alone at {{ temps|join(', ') }} C, corner {{ corner }}{% if seed %}, mismatch sample seed {{ seed }}{% endif %}.
* Two parts, one deck each (every device of a deck is solved in every sweep point):
* butterfly: for each array supply, two different half-cells on one swept input (hold SNM, DRV);
* leak: leakage of whole cells, one holding q=1 and one q=0, in standby: write wordline and
* write bitlines low, read wordline low; the read bitline at the array supply (awake: the
* precharge holds it at vdd_p) for X1/X0, at 0 V (retention: periphery off) for X1r/X0r.
{% for line in models %}{{ line }}
{% endfor %}
.include {{ cell_netlist }}
{% if part == 'butterfly' -%}
* ---- butterfly: both half-cells on one swept input
Vh vh 0 {{ supplies[0] }}
Vin vin 0 0
Xha vin outa vh 0 sram8t_half
Xhb vin outb vh 0 sram8t_half
{% else -%}
* ---- leakage: one swept supply vsup feeds every cell through 0 V ammeters.  The sweep runs
* from the nominal supply down, each point starting from the last one's solution, so the
* nodeset state (q=1 in X1, q=0 in X0) is carried down the supplies (an op per supply
* either lands on the metastable point or needs a slow nodeset convergence each time).
Vs vsup 0 {{ supplies|max }}
{% for s in (1, 0) %}Vc{{ s }} vsup vc{{ s }} 0
Vrbl{{ s }} vsup rbl{{ s }} 0
X{{ s }} 0 0 0 0 rbl{{ s }} vc{{ s }} 0 sram8t
Vcr{{ s }} vsup vcr{{ s }} 0
X{{ s }}r 0 0 0 0 0 vcr{{ s }} 0 sram8t
{% endfor %}.nodeset v(x1.q)={{ supplies|max }} v(x1.qb)=0 v(x0.q)=0 v(x0.qb)={{ supplies|max }}
.nodeset v(x1r.q)={{ supplies|max }} v(x1r.qb)=0 v(x0r.q)=0 v(x0r.qb)={{ supplies|max }}
{% endif -%}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{% for t in temps %}{% set tk = '%g' % t %}
* ======== {{ tk }} C
option temp={{ t }}
{% if part == 'butterfly' -%}
{% for v in supplies %}
* -- array supply {{ v }} V, {{ tk }} C
alter Vh dc = {{ v }}
dc Vin 0 {{ v }} {{ '%.5g' % (v / butterfly_steps) }}
wrdata vtc_{{ tk }}_{{ loop.index0 }}.txt v(outa) v(outb)
destroy all
{% endfor %}
{%- else %}
* -- leakage per cell and state over the supplies, {{ tk }} C (X1/X0: read bitline at the
* supply; X1r/X0r: read bitline at 0 V); the array supply delivers it, plus the read bitline
dc Vs {{ supplies|max }} {{ supplies|min }} -{{ '%.4g' % step }}
let leak1 = i(Vc1) + i(Vrbl1)
let leak0 = i(Vc0) + i(Vrbl0)
let leakr1 = i(Vcr1)
let leakr0 = i(Vcr0)
* the same currents per source: the array supply (lc) and the read bitline (lb)
let lc1 = i(Vc1)
let lc0 = i(Vc0)
let lb1 = i(Vrbl1)
let lb0 = i(Vrbl0)
wrdata leak_{{ tk }}.txt leak1 leak0 leakr1 leakr0 lc1 lc0 lb1 lb0 v(x1.q) v(x0.q) v(x1r.q) v(x0r.q)
destroy all
{%- endif %}
{% endfor %}
.endc
.end
