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
* Both points at a temperature come from one DC sweep of Vmid in {{ gain_substeps }} steps: the first point is
* the operating point (solved from scratch, as `op` does), each later one starts from the one
* before, so the second point costs a few Newton iterations instead of a second operating point
* from scratch (gmin stepping: ~800 iterations on sg13g2).  The steps are small so that each
* continued point converges as tightly as a fresh op: measured (2026-12-17, sg13g2 and sky130,
* 10 instances, 20/37/42 C), the offsets equal the two-op bench's to the printed digit and the
* second point's to 0.08 uV (a single 0.1 V step left it 2 uV off, 5 % of V_out - Vmid's
* change, ~GAIN_STEP / A).  A sweep over the temperatures as well (TEMP as a DC sweep variable)
* was not used: on sky130 each temperature step cost a solve from scratch, and a temperature-inner
* sweep moved V_REF by up to 18 uV from the op's.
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
dc Vmid {{ vdd / 2 }} {{ vdd / 2 + gain_step }} {{ gain_step / gain_substeps }}
let vm0 = v(vmid)[0]
let vmg = v(vmid)[{{ gain_substeps }}]
echo RESULT vmid@{{ t }} $&vm0
echo RESULT vmidg@{{ t }} $&vmg
{% for k in range(n_inst) -%}
let off{{ k }} = v(vin{{ k }})[0] - v(vref{{ k }})[0]
let vr{{ k }} = v(vref{{ k }})[0]
let offg{{ k }} = v(vin{{ k }})[{{ gain_substeps }}] - v(vref{{ k }})[{{ gain_substeps }}]
echo RESULT off{{ k }}@{{ t }} $&off{{ k }}
echo RESULT vref{{ k }}@{{ t }} $&vr{{ k }}
echo RESULT offg{{ k }}@{{ t }} $&offg{{ k }}
{% endfor -%}
{% endfor %}
.endc
.end
