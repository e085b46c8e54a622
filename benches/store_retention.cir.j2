* store_retention: {{ title }}
* The {{ words }} x {{ bits }} array of sram8t alone (no periphery), corner {{ corner }}{% if seed %} with the kit's
* Monte Carlo mismatch (every transistor its own draw), seed {{ seed }}{% endif %}, {{ temp }} C.
* Per round: every row written through its write port at {{ vdd }} V (wwl pulse, write bitlines
* driven), bitlines and wordlines back to 0 V, vdd_cell ramped to the hold supply, held, ramped
* back to {{ vdd }} V; Python reads q of every cell at the sample times in stim.sp's header.
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
.include stim.sp
.temp {{ temp }}
Xarr {% for r in range(words) %}wwl{{ r }} 0 {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} 0 {% endfor %}vdd_cell 0 sram_array_{{ words }}x{{ bits }}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{{ options }}
tran {{ '%.6g' % t_step }} {{ '%.12g' % t_stop }} 0 {{ '%.6g' % t_max }}
wrdata wave.txt v(vdd_cell) {% for r in range(words) %}{% for b in range(bits) %}v(xarr.xc{{ r }}_{{ b }}.q) {% endfor %}{% endfor %}
.endc
.end
