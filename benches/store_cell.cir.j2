* store_cell: the 8T cell alone at {{ temps|join(', ') }} C, corner {{ corner }}{% if seed %}, mismatch sample seed {{ seed }}{% endif %}.
* For each array supply: (1) butterfly of two different half-cells (hold SNM, DRV) and
* (2) leakage of whole cells, one holding q=1 and one q=0, in standby: write wordline and
* write bitlines low, read wordline low; the read bitline at the array supply (awake: the
* precharge holds it at vdd_p) for X1/X0, at 0 V (retention: periphery off) for X1r/X0r.
{% for line in models %}{{ line }}
{% endfor %}
.include {{ cell_netlist }}
* ---- butterfly: both half-cells on one swept input
Vh vh 0 {{ supplies[0] }}
Vin vin 0 0
Xha vin outa vh 0 sram8t_half
Xhb vin outb vh 0 sram8t_half
* ---- leakage: array supply and read bitline on their own sources (ammeters)
{% for s in (1, 0) %}Vc{{ s }} vc{{ s }} 0 {{ supplies[0] }}
Vrbl{{ s }} rbl{{ s }} 0 {{ supplies[0] }}
X{{ s }} 0 0 0 0 rbl{{ s }} vc{{ s }} 0 sram8t
Vcr{{ s }} vcr{{ s }} 0 {{ supplies[0] }}
X{{ s }}r 0 0 0 0 0 vcr{{ s }} 0 sram8t
{% endfor %}.nodeset v(x1.q)={{ supplies|max }} v(x1.qb)=0 v(x0.q)=0 v(x0.qb)={{ supplies|max }}
.nodeset v(x1r.q)={{ supplies|max }} v(x1r.qb)=0 v(x0r.q)=0 v(x0r.qb)={{ supplies|max }}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{% for t in temps %}{% set tk = '%g' % t %}
* ======== {{ tk }} C
option temp={{ t }}
{% for v in supplies %}
* -- array supply {{ v }} V, {{ tk }} C
alter Vh dc = {{ v }}
alter Vc1 dc = {{ v }}
alter Vc0 dc = {{ v }}
alter Vcr1 dc = {{ v }}
alter Vcr0 dc = {{ v }}
alter Vrbl1 dc = {{ v }}
alter Vrbl0 dc = {{ v }}
dc Vin 0 {{ v }} {{ '%.5g' % (v / 150) }}
wrdata vtc_{{ tk }}_{{ loop.index0 }}.txt v(outa) v(outb)
destroy all
op
* leakage per cell and state: array supply plus read bitline (both sources deliver it)
let ileak1 = -i(Vc1) - i(Vrbl1)
let ileak0 = -i(Vc0) - i(Vrbl0)
echo RESULT leak1@{{ tk }}@{{ loop.index0 }} $&ileak1
echo RESULT leak0@{{ tk }}@{{ loop.index0 }} $&ileak0
let ileakr1 = -i(Vcr1)
let ileakr0 = -i(Vcr0)
echo RESULT leakr1@{{ tk }}@{{ loop.index0 }} $&ileakr1
echo RESULT leakr0@{{ tk }}@{{ loop.index0 }} $&ileakr0
echo RESULT q1@{{ tk }}@{{ loop.index0 }} $&v(x1.q)
echo RESULT q0@{{ tk }}@{{ loop.index0 }} $&v(x0.q)
echo RESULT qr1@{{ tk }}@{{ loop.index0 }} $&v(x1r.q)
echo RESULT qr0@{{ tk }}@{{ loop.index0 }} $&v(x0r.q)
destroy all
{% endfor %}{% endfor %}
.endc
.end
