* osc_noise: input-referred noise of the comparator front end at its switching point
* (static bias case).  The whole oscillator runs (en high) with the OTA's V_CAP input on a
* source: first a DC sweep finds the input where the OTA output sits at VDD/2, then .noise
* refers the output noise (OTA, V_REF through R_REF and I_REF, bias) to that input.
* Kit {{ kit.name }}, corner {{ corner }}, {{ temp }} C, VDD {{ vdd }} V, code {{ code }}.
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
.include {{ netlist_front }}
.option temp={{ temp }}
Vvdd vdd 0 {{ vdd }}
Vss vss 0 0
Vrun run 0 {{ vdd }}
Vrunn run_n 0 0
{% for b in range(8) -%}
Vcode{{ b }} code{{ b }} 0 {{ vdd if bits[b] else 0 }}
{% endfor -%}
Vin vin 0 dc 0.15 ac 1
Xosc vdd vss run run_n {% for b in range(8) %}code{{ b }} {% endfor %}vin cmp vref front
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vr = v(vref)
echo RESULT vref $&vr
* bisection on the input for OTA output = VDD/2 (a DC sweep would need ~uV steps)
set lo = {{ vlo }}
set hi = {{ vhi }}
repeat {{ n_iter }}
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  alter Vin dc = $midv
  op
  let vc = v(cmp)
  if vc > {{ vdd / 2 }}
    set lo = $midv
  else
    set hi = $midv
  end
end
echo RESULT vsw $midv
echo RESULT vcmp $&vc
noise v(cmp) Vin dec 10 10 100Meg
* plots are numbered on: {{ n_iter + 1 }} operating points came before
setplot noise{{ n_iter + 1 }}
wrdata noise.txt inoise_spectrum
setplot noise{{ n_iter + 2 }}
echo RESULT inoise_total $&inoise_total
.endc
.end
