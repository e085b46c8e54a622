* front: bench variant, the comparator front end alone (bias, V_REF, OTA), for the static
* bias case of the noise analysis; the same lines as in osc (front_end.sp.j2).
.subckt front vdd vss run run_n {% for b in range(8) %}code{{ b }} {% endfor %}vin cmp vref
{% set ota_in = 'vin' %}{% include 'front_end.sp.j2' %}
.ends front
