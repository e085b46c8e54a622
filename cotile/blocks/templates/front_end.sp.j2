{#- shared by osc.sp.j2 and front.sp.j2: bias, V_REF and the comparator -#}
* ---- bias
Xptat {{ sup('ptat') }} vss run run_n pbias nbias ptat
* ---- reference: I_REF into R_REF
{{ kit.pfet('mref', 'vref', 'pbias', sup('iref'), sup('iref'), d.p_unit.w, d.p_unit.l, d.k_ref) }}
Xrref vref vss {{ sup('logic') }} {% for b in range(8) %}code{{ b }} {% endfor %}rref
* ---- comparator
Xota {{ sup('ota') }} vss {{ ota_in }} vref cmp pbias run run_n ota
