* ota: two-stage OTA used open-loop as the comparator (thesis 2.3.1, fig. 2.4)
* out high while inm (V_CAP) < inp (V_REF).  pMOS input pair for the low common mode.
* tail = {{ d.k_tail }} unit(s), second-stage load M7 = {{ d.k_m7 }} units of the pMOS bias.
.subckt ota vdd vss inm inp out pbias run run_n
{{ kit.pfet('m5', 'tail', 'pbias', 'vdd', 'vdd', d.p_unit.w, d.p_unit.l, d.k_tail) }}
{{ kit.pfet('m1', 'x1', 'inm', 'tail', 'vdd', d.pair.w, d.pair.l, d.pair.m) }}
{{ kit.pfet('m2', 'x2', 'inp', 'tail', 'vdd', d.pair.w, d.pair.l, d.pair.m) }}
{{ kit.nfet('m3', 'x1', 'x1', 'vss', 'vss', d.load.w, d.load.l) }}
{{ kit.nfet('m4', 'x2', 'x1', 'vss', 'vss', d.load.w, d.load.l) }}
{{ kit.nfet('m6', 'out', 'x2', 'vss', 'vss', d.m6.w, d.m6.l) }}
{{ kit.pfet('m7', 'out', 'pbias', 'vdd', 'vdd', d.p_unit.w, d.p_unit.l, d.k_m7) }}
* power-down: out held high and the gate of M6 held low, so no node floats while off
{{ kit.pfet('moffo', 'out', 'run', 'vdd', 'vdd', d.en_p.w, d.en_p.l) }}
{{ kit.nfet('moffx', 'x2', 'run_n', 'vss', 'vss', d.en_n.w, d.en_n.l) }}
.ends ota
