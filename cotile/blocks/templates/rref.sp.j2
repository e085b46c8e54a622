* rref: reference resistor R_REF = 31 x 80 kOhm fixed + N x 20 kOhm (thesis eq. 5.2)
* Bit b of the ladder is a segment of 2^b x 20 kOhm built from ladder_unit
* (bit 0: 4 in parallel, bit 1: 2 in parallel, bit 2: 1, bit b>2: 2^(b-2) in series).
* Each segment is a 2:1 selector: a series switch (on when the bit is 1) and a bypass
* switch (on when the bit is 0), equal devices, so every code sees the same switch
* resistance and R_total(N) stays a straight line in N.
* Switches: {{ kit.nfet_name }} W={{ d.sw_ladder.w }} L={{ d.sw_ladder.l }}, {{ d.sw_stack }} in series.
{% if merged -%}
* BENCH VIEW: each run of units in series between two taps is one strip per flavour
* (same squares, the missing heads added as length); LVS uses the unit-by-unit view.
{% endif -%}
.subckt rref vref vss vdd {% for b in range(8) %}code{{ b }} {% endfor %}
* fixed string, vref down to n0
{% for item in fixed_string() -%}
{{ item }}
{% endfor -%}
{% for b in range(7, -1, -1) %}
* bit {{ b }}: {{ 2 ** b * 20 }} kOhm between s{{ b }}_top = {{ seg_top(b) }} and {{ seg_bot(b) }}
{{ kit.cell('inv', 'inv_code%d' % b, 'vdd', 'vss', a='code%d' % b, y='code%d_n' % b) }}
{% for item in segment(b) -%}
{{ item }}
{% endfor -%}
{{ switch('sel%d' % b, 's%d_end' % b, 'code%d' % b, seg_bot(b)) }}
{{ switch('byp%d' % b, seg_top(b), 'code%d_n' % b, seg_bot(b)) }}
{% endfor %}
.ends rref
