* ptat_op: the PTAT block alone, running, at {{ temp }} C ({{ corner }}): unit current and V_S2.
* Used by the compile step to correct R_PTAT once against the hand value (eq. 2.10).
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
.option temp={{ temp }}
Vdd vdd 0 {{ vdd }}
Vrun run 0 PWL(0 0 1u 0 1.01u {{ vdd }})
Vrunn run_n 0 PWL(0 {{ vdd }} 1u {{ vdd }} 1.01u 0)
Xp vdd 0 run run_n pbias nbias ptat
* one pMOS unit copy into a diode-free sink at mid supply measures the unit current
{{ kit.pfet('mcopy', 'sink', 'pbias', 'vdd', 'vdd', d.p_unit.w, d.p_unit.l) }}
Vsink sink 0 {{ vdd / 2 }}
.control
tran 20n 40u 0 100n
let iu = i(Vsink)
meas tran iunit avg iu from=30u to=40u
meas tran vs2 avg v(xp.rs) from=30u to=40u
echo RESULT iunit $&iunit
echo RESULT vs2 $&vs2
.endc
.end
