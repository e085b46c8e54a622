* store_array: {{ title }}
* {{ store }} at {{ temp }} C, corner {{ corner }}, nominal supply {{ vdd }} V{% if v_ret is not none %}, retention supply {{ v_ret }} V{% endif %}.
* The stimulus (stim.sp) drives the serial loader, write, retention and read pins; its
* header lists the schedule.  Python samples {{ 'the output latches dout and the loader stages' if probe == 'dout' else 'the loader stages' }} at the times it recorded.
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
.include stim.sp
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
{% if probe == 'dout' -%}
Xstore vdd vdd_p vdd_cell 0 sclk sdin sdout rst_n we re pre_n le {% for k in range(abits) %}a{{ k }} {% endfor %}
+ {% for b in range(bits) %}dout{{ b }} {% endfor %}{{ store }}
{%- else -%}
* the loader bench needs no array: the periphery alone, its array-side pins left open
Xstore vdd vdd_p 0 sclk sdin rst_n we re pre_n le {% for k in range(abits) %}a{{ k }} {% endfor %}
+ {% for r in range(words) %}wwl{{ r }} rwl{{ r }} {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} rbl{{ b }} {% endfor %}
+ {% for b in range(bits) %}dout{{ b }} {% endfor %}sdout store_periphery_{{ words }}x{{ bits }}
{%- endif %}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* max step 1 ns: the flip-flops capture correctly (a looser step did not at ff/55 C)
{{ options }}
tran 0.2n {{ '%.12g' % t_stop }} 0 {{ t_max }}
{% if probe == 'dout' -%}
wrdata wave.txt {% for b in range(bits) %}v(dout{{ b }}) {% endfor %}v(vdd_cell) {% for b in range(bits) %}v(xstore.xperiph.sq{{ b }}) {% endfor %}
{%- else -%}
wrdata wave.txt {% for b in range(bits) %}v(xstore.sq{{ b }}) {% endfor %}v(sdout)
{%- endif %}
.endc
.end
