* mc_offset: comparator input offset, Monte Carlo.  Kit {{ kit.name }}, {{ draw }}, VDD {{ vdd }} V.
* {{ n_inst }} comparator front ends (PTAT bias, I_REF into R_REF at code {{ code }}, the two-stage
* OTA), each its own mismatch draw (instance k is sample k), each with its V_CAP input driven by
* a bench feedback source that holds the OTA output at VDD/2:
*   V_in = V_REF + (V_out - VDD/2)
* (negative feedback: the OTA output falls as V_CAP rises).  At the solution
* V_out - VDD/2 = V_in - V_REF = offset, and V_in misses the switching point by
* offset / A_OTA.  offset = V_in - V_REF at {{ temps|join(', ') }} C.
* The OTA's DC gain at its switching point, from a second operating point with the set point
* (Vmid) raised by {{ gain_step }} V: V_out = c - A (V_in - V_REF), V_in - V_REF = V_out - Vmid, so
*   A = dV_out / (dVmid - dV_out)
* read from V_out - Vmid (= V_in - V_REF) at both points, not from V_out itself: echo prints six
* digits, 10 uV at 1 V, while dVmid - dV_out is ~ dVmid / A, tens of uV (an OTA stuck at a rail
* does not move: A = 0; cotile/mc.py ota_gain, held against its limit).
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
.include {{ netlist_front }}
Vvdd vdd 0 {{ vdd }}
Vss vss 0 0
Vrun run 0 {{ vdd }}
Vrunn run_n 0 0
Vmid vmid 0 {{ vdd / 2 }}
{% for b in range(8) -%}
Vcode{{ b }} code{{ b }} 0 {{ vdd if bits[b] else 0 }}
{% endfor -%}
{% for k in range(n_inst) -%}
Ein{{ k }} vin{{ k }} 0 vol='v(vref{{ k }}) + v(cmp{{ k }}) - v(vmid)'
Xf{{ k }} vdd vss run run_n {% for b in range(8) %}code{{ b }} {% endfor %}vin{{ k }} cmp{{ k }} vref{{ k }} front
{% endfor -%}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{% for t in temps %}
option temp={{ t }}
alter vmid dc = {{ vdd / 2 }}
op
{% for k in range(n_inst) -%}
let off{{ k }} = v(vin{{ k }}) - v(vref{{ k }})
let vr{{ k }} = v(vref{{ k }})
echo RESULT off{{ k }}@{{ t }} $&off{{ k }}
echo RESULT vref{{ k }}@{{ t }} $&vr{{ k }}
{% endfor -%}
alter vmid dc = {{ vdd / 2 + gain_step }}
op
{% for k in range(n_inst) -%}
let offg{{ k }} = v(vin{{ k }}) - v(vref{{ k }})
echo RESULT offg{{ k }}@{{ t }} $&offg{{ k }}
{% endfor -%}
{% endfor %}
.endc
.end
